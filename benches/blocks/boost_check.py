#!/usr/bin/env python3
# ============================================================================
# boost_check.py  --  runs boost_k.sp and tabulates each k
# ============================================================================
"""Rise and fall time, delay and boosted level of zp_boost per k."""

import argparse
import os
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np

HERE = Path(__file__).resolve().parent
sys.path.insert(0, str(HERE))
sys.path.insert(0, str(HERE.parents[1] / "tools"))

from phases_lines import CORNERS, crossings, read_raw  # noqa: E402
from netlist import netlist  # noqa: E402

CASES = [("o0", 0.3, "30f"), ("o1", 1, "100f"), ("o2", 3, "300f"), ("o3", 10, "1p"), ("o4", 15, "1.5p")]


def measure(work, corner):
    supply = CORNERS[corner][3]
    names, data = read_raw(Path(work) / "boost_k.raw")
    column = {name: data[:, i] for i, name in enumerate(names)}
    time = column["time"]
    start = 50e-9
    edges_in_rise = [t for t in crossings(time, column["v(inn)"], supply / 2, True) if t > start]
    edges_in_fall = [t for t in crossings(time, column["v(inn)"], supply / 2, False) if t > start]
    if not edges_in_rise or not edges_in_fall:
        raise ValueError("no input edge after the start-up")
    rows = []
    for node, k, load in CASES:
        wave = column[f"v({node})"]
        fall_at = edges_in_fall[0]
        high = np.interp(fall_at - 0.5e-9, time, wave)
        rise10 = [t for t in crossings(time, wave, 0.1 * high, True) if t > edges_in_rise[0] - 1e-9][0]
        rise90 = [t for t in crossings(time, wave, 0.9 * high, True) if t > rise10][0]
        fall90 = [t for t in crossings(time, wave, 0.9 * high, False) if t > fall_at - 1e-9][0]
        fall10 = [t for t in crossings(time, wave, 0.1 * high, False) if t > fall90][0]
        rows.append({"k": k, "load": load, "high_v": high, "boost_v": high - supply,
                     "peak_v": wave[time > start].max(),
                     "rise_ns": (rise90 - rise10) * 1e9, "fall_ns": (fall10 - fall90) * 1e9,
                     "delay_rise_ns": (rise10 - edges_in_rise[0]) * 1e9,
                     "delay_fall_ns": (fall10 - fall_at) * 1e9})
    return rows


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("corner", choices=sorted(CORNERS))
    parser.add_argument("work", help="run folder outside the repository")
    args = parser.parse_args()
    mos, cap, temp, supply, vicm = CORNERS[args.corner]
    work = Path(args.work)
    work.mkdir(parents=True, exist_ok=True)
    pdk_root = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
    shutil.copy(pdk_root / "ihp-sg13g2/libs.tech/ngspice/.spiceinit", work / ".spiceinit")
    shutil.copy(HERE / "boost_k.sp", work / "boost_k.sp")
    (work / "corner.inc").write_text(
        f".lib cornerMOSlv.lib {mos}\n.lib cornerCAP.lib {cap}\n.temp {temp}\n"
        f".param supply={supply} vicm_level={vicm}\n")
    netlist("zp_boost", work)
    raw = work / "boost_k.raw"
    if raw.exists():
        raw.unlink()
    result = subprocess.run(["ngspice", "-b", "boost_k.sp"], cwd=work, env=dict(os.environ, PDK="ihp-sg13g2"),
                            capture_output=True, text=True, timeout=3600)
    if result.returncode != 0 or not raw.exists():
        raise RuntimeError(f"ngspice failed in {work}")
    print(f"corner {args.corner}")
    print(f"{'k':>5} {'load':>6} {'high_v':>7} {'boost_v':>7} {'peak_v':>7} {'rise_ns':>7} {'fall_ns':>7} "
          f"{'t_r_ns':>7} {'t_f_ns':>7}")
    for row in measure(work, args.corner):
        print(f"{row['k']:>5} {row['load']:>6} {row['high_v']:7.3f} {row['boost_v']:7.3f} {row['peak_v']:7.3f} "
              f"{row['rise_ns']:7.3f} {row['fall_ns']:7.3f} {row['delay_rise_ns']:7.3f} {row['delay_fall_ns']:7.3f}")


if __name__ == "__main__":
    main()
