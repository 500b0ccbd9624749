#!/usr/bin/env python3
# ==============================================================================
# boost_level_post.py  line levels, vboost and stress of boost_level.sp
# ==============================================================================
import argparse
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))

from measure import lines, record, runlog, soa, wrdata  # noqa: E402
from measure.wrdata import MeasureError  # noqa: E402

PD_FALL = 0.3e-6
LINES_START = 1.5e-6
RECORD_START = 1.8e-6
SETTLE_TOLERANCE = 0.005
BOOTSTRAPS = [f"xlines.xb{name}.x" for name in ("p1a e1 o1 e2 o2 e2a o2a s0 s0a s1 s1a d0 d1 d2o d2e kp kpa kc").split()]


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("folder", type=Path, help="run folder of boost_level.sp")
    args = parser.parse_args()

    try:
        text = (args.folder / "run.log").read_text(errors="replace")
        names = ["time", "vboost", "pd", *record.LINES, *BOOTSTRAPS]
        table = wrdata.drop_repeated_times(wrdata.read(args.folder / "boost_level.txt", names))
        time, vboost = table["time"], table["vboost"]

        # idle level before the drives start, and its last exit from a 0.5% band
        idle = (time > LINES_START - 100e-9) & (time < LINES_START - 10e-9)
        idle_level = float(np.mean(vboost[idle]))
        outside = (np.abs(vboost - idle_level) > SETTLE_TOLERANCE * idle_level) & (time < LINES_START - 10e-9)
        settle_ns = (time[outside].max() - PD_FALL) * 1e9

        running = time >= RECORD_START
        least, greatest, each = lines.level_range(time, {name: table[name] for name in record.LINES}, RECORD_START)
        after = time >= LINES_START
        peak = max(float(table[name][after].max()) for name in (*record.LINES, *BOOTSTRAPS))
        design, probed, worst = soa.count(text, "xsoa")
        cpu, points, iterations = runlog.cost(text)
    except (MeasureError, OSError) as error:
        print(f"boost_level_post: {error}", file=sys.stderr)
        return 2

    for name, level in each.items():
        print(f"line_{name}_v = {level:.5g}")
    print(f"line_level_min_v   = {least:.5g}")
    print(f"line_level_max_v   = {greatest:.5g}")
    print(f"vboost_idle_v      = {idle_level:.5g}")
    print(f"vboost_settle_ns   = {settle_ns:.4g}")
    print(f"vboost_running_v   = {float(np.mean(vboost[running])):.5g}")
    print(f"vboost_droop_mv    = {1e3 * (float(np.mean(vboost[running])) - float(vboost[running].min())):.4g}")
    print(f"peak_v             = {peak:.5g}")
    print(f"soa_reports        = {design}")
    print(f"soa_probe          = {probed}")
    print(f"soa_worst_v        = {worst:.3f}")
    print(f"cpu_s              = {cpu:.1f}")
    print(f"time_points        = {points}")
    print(f"iterations         = {iterations}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
