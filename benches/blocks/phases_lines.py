#!/usr/bin/env python3
# ============================================================================
# phases_lines.py  line table and edge measurements of the phase benches
# ============================================================================
"""Non-overlap, advance, boosted level, device stress and supply current."""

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

from netlist import netlist  # noqa: E402

CORNERS = {
    #  name          mos      cap       temp  supply  vicm
    "tt":          ("mos_tt", "cap_typ",  27,  1.20,  0.52),
    "ss_cold":     ("mos_ss", "cap_wcs", -20,  1.08,  0.60),
    "ff_hot":      ("mos_ff", "cap_bcs",  85,  1.32,  0.45),
    "ss_cold_hv":  ("mos_ss", "cap_wcs", -20,  1.32,  0.62),
}
TCLK = 8.3333e-9
FIRST_EDGE = 30e-9
LINES = ["p1", "p2", "p1a", "p2a", "e1", "o1", "e2", "o2", "e2a", "o2a", "te", "to", "s1", "s1a",
         "k0", "k1", "k2", "k3", "k4e", "k4o", "k5e", "k5o", "d0", "d1", "d2e", "d2o", "kp", "kc"]
ADVANCED = {"p1a": ["p1"], "p2a": ["p2"], "e2a": ["e2"], "o2a": ["o2"], "s1a": ["s1"],
            "kp": ["k0", "k2", "k4e", "k4o"]}
STRESS_BOOSTERS = ["xb_p1", "xb_te", "xb_kp"]
LOW_FRACTION = 0.1


# ---------------------------------------------------------------- raw file
def read_raw(path):
    """Read an ngspice binary raw file into (names, array)."""
    blob = Path(path).read_bytes()
    marker = blob.find(b"Binary:\n")
    if marker < 0:
        raise ValueError(f"{path}: not a binary raw file")
    header = blob[:marker].decode("latin-1").splitlines()
    count = points = None
    names = []
    for index, line in enumerate(header):
        if line.startswith("No. Variables:"):
            count = int(line.split(":")[1])
        elif line.startswith("No. Points:"):
            points = int(line.split(":")[1])
        elif line.startswith("Variables:"):
            for entry in header[index + 1:index + 1 + count]:
                names.append(entry.split()[1].lower())
    if not count or not points or len(names) != count:
        raise ValueError(f"{path}: garbled header")
    data = np.frombuffer(blob[marker + 8:], dtype=np.float64)
    if data.size < count * points:
        raise ValueError(f"{path}: truncated data")
    return names, data[:count * points].reshape(points, count)


def crossings(time, wave, level, rising):
    above = wave > level
    change = np.nonzero(above[1:] != above[:-1])[0]
    result = []
    for i in change:
        if above[i + 1] == rising:
            fraction = (level - wave[i]) / (wave[i + 1] - wave[i])
            result.append(time[i] + fraction * (time[i + 1] - time[i]))
    return np.array(result)


# ---------------------------------------------------------------- figures
def non_overlap(time, lines, supply, start, stop):
    """Least time from a line falling below 10% of vdd to another rising above it, per clk edge."""
    level = LOW_FRACTION * supply
    falls = {name: crossings(time, wave, level, False) for name, wave in lines.items()}
    rises = {name: crossings(time, wave, level, True) for name, wave in lines.items()}
    worst = np.inf
    edges = np.arange(FIRST_EDGE, stop, TCLK)
    for edge in edges[(edges >= start) & (edges < stop - TCLK)]:
        window = (edge, edge + 0.6 * TCLK)
        last_fall = max((t for f in falls.values() for t in f if window[0] <= t < window[1]), default=None)
        first_rise = min((t for r in rises.values() for t in r if window[0] <= t < window[1]), default=None)
        if last_fall is not None and first_rise is not None:
            worst = min(worst, first_rise - last_fall)
    if not np.isfinite(worst):
        raise ValueError("no clk edge with both a falling and a rising line")
    return worst


def advance(time, lines, supply, start):
    """Least lead of an advanced line's fall over the normal lines falling at the same edge (50% points)."""
    worst = np.inf
    for early, normals in ADVANCED.items():
        early_falls = crossings(time, lines[early], 0.5 * lines[early].max(), False)
        for name in normals:
            for t_normal in crossings(time, lines[name], 0.5 * lines[name].max(), False):
                if t_normal < start:
                    continue
                nearest = early_falls[np.argmin(np.abs(early_falls - t_normal))]
                if abs(nearest - t_normal) < 0.5 * TCLK:
                    worst = min(worst, t_normal - nearest)
    if not np.isfinite(worst):
        raise ValueError("no advanced edge found")
    return worst


def high_levels(time, lines, start):
    """Settled high level per line, read 1 ns before each fall."""
    result = {}
    for name, wave in lines.items():
        falls = crossings(time, wave, 0.5 * wave.max(), False)
        samples = [np.interp(t - 1e-9, time, wave) for t in falls if t > start]
        if samples:
            result[name] = (min(samples), max(samples))
    return result


def transition_times(time, wave, supply, start):
    """Mean 10-90% rise and 90-10% fall time of one line."""
    high = wave[time > start].max()
    low_level, high_level = 0.1 * high, 0.9 * high
    rise = [b - a for a, b in zip(crossings(time, wave, low_level, True), crossings(time, wave, high_level, True))
            if a > start and 0 < b - a < 3e-9]
    fall = [b - a for a, b in zip(crossings(time, wave, high_level, False), crossings(time, wave, low_level, False))
            if a > start and 0 < b - a < 3e-9]
    return (np.mean(rise) if rise else np.nan), (np.mean(fall) if fall else np.nan)


def device_stress(netlist_text, nodes, instance):
    """Largest terminal-to-terminal voltage over the MOS devices of one booster."""
    worst = (0.0, "")
    inside = False
    for line in netlist_text.splitlines():
        if line.startswith(".subckt zp_boost"):
            inside = True
            continue
        if line.startswith(".ends"):
            inside = False
        if not inside or not line.startswith("XM"):
            continue
        fields = line.split()
        device, terms, model = fields[0], fields[1:5], fields[5]

        def node(name):
            if name in ("vss", "0"):
                return 0.0
            return nodes[f"{instance}.{name}" if name not in ("vdd", "in", "out", "vicm") else f"{instance}:{name}"]

        try:
            d, g, s, b = (node(name) for name in terms)
        except KeyError as missing:
            raise ValueError(f"node {missing} of {instance} was not saved") from None
        pairs = {"gd": g - d, "gs": g - s, "ds": d - s}
        sign = 1.0 if model == "sg13_lv_nmos" else -1.0
        off = (sign * (g - s) < 0.3) & (sign * (g - d) < 0.3)
        pairs["gb"] = np.where(off, g - b, 0.0)
        for label, diff in pairs.items():
            peak = float(np.max(np.abs(diff)))
            if peak > worst[0]:
                worst = (peak, f"{device} {label}")
    return worst


# ---------------------------------------------------------------- run
def run(corner, work, keep):
    mos, cap, temp, supply, vicm = CORNERS[corner]
    work = Path(work)
    work.mkdir(parents=True, exist_ok=True)
    pdk_root = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
    shutil.copy(pdk_root / "ihp-sg13g2/libs.tech/ngspice/.spiceinit", work / ".spiceinit")
    shutil.copy(HERE / "phases.sp", work / "phases.sp")
    (work / "corner.inc").write_text(
        f".lib cornerMOSlv.lib {mos}\n.lib cornerCAP.lib {cap}\n.temp {temp}\n"
        f".param supply={supply} vicm_level={vicm} tclk={TCLK:.5g}\n")
    for cell in ("zp_clkgen", "zp_boost"):
        netlist(cell, work)
    raw = work / "phases.raw"
    if raw.exists():
        raw.unlink()
    if not keep or not raw.exists():
        env = dict(os.environ, PDK="ihp-sg13g2")
        result = subprocess.run(["ngspice", "-b", "phases.sp"], cwd=work, env=env,
                                capture_output=True, text=True, timeout=7200)
        if result.returncode != 0 or not raw.exists():
            raise RuntimeError(f"ngspice failed in {work}")
    return analyse(work, corner)


def analyse(work, corner):
    supply = CORNERS[corner][3]
    names, data = read_raw(Path(work) / "phases.raw")
    column = {name: data[:, i] for i, name in enumerate(names)}
    time = column["time"]
    if time[-1] < FIRST_EDGE + 12 * TCLK:
        raise ValueError("run too short")
    start = FIRST_EDGE + 6 * TCLK
    stop = time[-1]
    lines = {name: column[f"v(b{name})"] for name in LINES}

    nodes = {}
    for booster in STRESS_BOOSTERS:
        line = booster[3:]
        nodes[f"{booster}:vdd"] = np.full_like(time, supply)
        nodes[f"{booster}:in"] = column[f"v({line})"]
        nodes[f"{booster}:out"] = column[f"v(b{line})"]
        nodes[f"{booster}:vicm"] = np.full_like(time, CORNERS[corner][4])
        for name in names:
            if name.startswith(f"v({booster}."):
                nodes[name[2:-1]] = column[name]
    boost_text = (Path(work) / "zp_boost.spice").read_text()
    stress = max(device_stress(boost_text, nodes, booster) + (booster,) for booster in STRESS_BOOSTERS)

    window = (time >= start) & (time < start + 12 * TCLK)
    span = time[window]
    current = {}
    for source in ("vddc", "vddb", "vicm"):
        wave = -column[f"i({source})"][window]
        current[source] = np.trapezoid(wave, span) / (span[-1] - span[0])

    # lines must stay low through the supply ramp and the reset
    quiet = time < FIRST_EDGE
    powerup_peak = max(wave[quiet].max() for wave in lines.values())

    # dac_clk must rise at the clk edge that opens c1 (k1 rising)
    dac_rises = [t for t in crossings(time, column["v(dac_clk)"], supply / 2, True) if t > start]
    k1_rises = [t for t in crossings(time, lines["k1"], 0.5 * supply, True) if t > start]
    if not dac_rises or not k1_rises:
        raise ValueError("dac_clk or k1 never rises")
    clk_edges = crossings(time, column["v(clk)"], supply / 2, True)
    dac_edge = clk_edges[clk_edges < dac_rises[0]][-1]
    if not any(0 < k1 - dac_edge < TCLK for k1 in k1_rises):
        raise ValueError("dac_clk does not rise at the start of c1")
    dac_delay = dac_rises[0] - dac_edge

    levels = high_levels(time, lines, start)
    figures = {
        "corner": corner,
        "gap_ns": non_overlap(time, lines, supply, start, stop) * 1e9,
        "advance_ns": advance(time, lines, supply, start) * 1e9,
        "high_max_v": max(v[1] for v in levels.values()),
        "high_min_v": min(v[0] for v in levels.values()),
        "boost_max_v": max(v[1] for v in levels.values()) - supply,
        "stress_v": stress[0],
        "stress_at": f"{stress[2]}.{stress[1]}",
        "stress_limit_v": supply + 0.1,
        "powerup_max_v": powerup_peak,
        "dac_delay_ns": dac_delay * 1e9,
        "idd_clkgen_ma": current["vddc"] * 1e3,
        "idd_boost_ma": current["vddb"] * 1e3,
        "ivicm_ua": current["vicm"] * 1e6,
    }
    for name, k in (("p1", 10), ("kp", 3)):
        rise, fall = transition_times(time, lines[name], supply, start)
        figures[f"rise_k{k}_ns"] = rise * 1e9
        figures[f"fall_k{k}_ns"] = fall * 1e9
        figures[f"high_k{k}_v"] = levels[name][0]
    return figures


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("corner", choices=sorted(CORNERS))
    parser.add_argument("work", help="run folder outside the repository")
    parser.add_argument("--analyse-only", action="store_true")
    args = parser.parse_args()
    if args.analyse_only:
        figures = analyse(args.work, args.corner)
    else:
        figures = run(args.corner, args.work, keep=False)
    for key, value in figures.items():
        print(f"{key:16s} {value:.4g}" if isinstance(value, float) else f"{key:16s} {value}")


if __name__ == "__main__":
    main()
