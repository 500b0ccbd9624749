#!/usr/bin/env python3
# ==============================================================================
# clock_post.py  figures of the clock bench from its wrdata output
# ==============================================================================
import argparse
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))

from measure import lines as line_timing  # noqa: E402
from measure import runlog, soa  # noqa: E402
from measure.record import falling_edges, rising_edges  # noqa: E402
from measure.wrdata import MeasureError  # noqa: E402

TCLK = 25e-9 / 3
PERIOD = 50e-9
WINDOW_START = 1550e-9
COLUMNS = ("p1 p2 dac_clk p1a e1 o1 e2 o2 e2a o2a s0 s0a s1 s1a d0 d1 d2o d2e kp kpa kc rst rst_b vboost clk "
           "i_ron pd xlines.xbe2.x xlines.xbe2.b xlines.xbe2.ia xlines.xbkc.x xlines.xbkc.b xlines.xbkc.ia "
           "xlines.xbkpa.x xlines.xbkpa.b xlines.xbkpa.ia xlines.xbs0a.x xlines.xbs0a.b xlines.xbs0a.ia e2_b kc_b kpa_b s0a_b").split()
BOOSTED = "p1a e1 o1 e2 o2 e2a o2a s0 s0a s1 s1a d0 d1 d2o d2e kp kpa kc".split()
SUPPLY_LINES = ("p1", "p2", "dac_clk")
ADVANCED = {"p1a": ("p1", "e1", "o1"), "e2a": ("e2", "s0"), "o2a": ("o2", "s0"), "s0a": ("s0",), "s1a": ("s1",),
            "kpa": ("kp",)}
PROBED = ("e2", "kc", "kpa", "s0a")

# slots high in the 12-slot frame
SLOTS = {"p1": {0, 1, 2, 6, 7, 8}, "p2": {3, 4, 5, 9, 10, 11}, "p1a": {0, 1, 2, 6, 7, 8}, "e1": {0, 1, 2},
         "o1": {6, 7, 8}, "e2": {3, 4, 5}, "o2": {9, 10, 11}, "e2a": {3, 4, 5}, "o2a": {9, 10, 11},
         "s0": {3, 4, 5, 9, 10, 11}, "s0a": {3, 4, 5, 9, 10, 11}, "s1": {4, 5, 10, 11}, "s1a": {4, 5, 10, 11},
         "d0": {0, 1, 6, 7}, "d1": {2, 3, 8, 9}, "d2o": {4, 5}, "d2e": {10, 11}, "kp": {0, 2, 4, 6, 8, 10},
         "kpa": {0, 2, 4, 6, 8, 10}, "kc": {1, 3, 5, 7, 9, 11}, "dac_clk": {1, 2, 3, 7, 8, 9}}


def fail(message):
    print(f"clock_post: {message}", file=sys.stderr)
    sys.exit(2)


def load(folder):
    path = folder / "clock.txt"
    if not path.is_file():
        fail(f"no {path}")
    try:
        data = np.loadtxt(path)
    except ValueError as error:
        fail(f"{path} is garbled: {error}")
    if data.ndim != 2 or data.shape[1] != 2 * len(COLUMNS) or len(data) < 100:
        fail(f"{path} has {data.shape} values, expected {2 * len(COLUMNS)} columns")
    if not np.all(np.isfinite(data)):
        fail(f"{path} holds non-finite values")
    time = data[:, 0]
    return time, {name: data[:, 2 * i + 1] for i, name in enumerate(COLUMNS)}


def edges(time, clk, vdd):
    rising = rising_edges(time, clk, 0.5 * vdd)
    return rising[(rising >= WINDOW_START) & (rising < time[-1] - TCLK)]


def pattern_errors(time, column, clock_edges, vdd):
    """Find the frame slot of the first edge, then compare every line at mid-slot with the table."""
    samples = {name: np.interp(clock_edges + 0.6 * TCLK, time, column[name]) for name in SLOTS}
    high = {name: samples[name] > (0.9 * vdd if name in SUPPLY_LINES else 1.2) for name in SLOTS}
    best = min(range(12), key=lambda start: sum(high[name][i] != (((start + i) % 12) in SLOTS[name])
                                                 for name in SLOTS for i in range(len(clock_edges))))
    errors = [f"{name} slot {(best + i) % 12}" for name in SLOTS for i in range(len(clock_edges))
              if high[name][i] != (((best + i) % 12) in SLOTS[name])]
    return errors


def stress(time, column, vdd):
    """Largest voltage across any terminal pair of the probed boosters, and the largest forward bias."""
    window = time >= WINDOW_START
    worst, forward = 0.0, -np.inf
    for name in PROBED:
        x, b, out, gate = (column[f"xlines.xb{name}.x"], column[f"xlines.xb{name}.b"], column[name],
                           column[f"xlines.xb{name}.ia"])
        supply, boost, ground = np.full_like(x, vdd), column["vboost"], np.zeros_like(x)
        devices = [(x, out, gate, x), (out, gate, ground, ground), (x, out, boost, x), (boost, gate, x, ground),
                   (b, gate, supply, supply), (b, gate, ground, ground)]
        for terminals in devices:
            for i in range(4):
                for j in range(i + 1, 4):
                    worst = max(worst, np.abs(terminals[i] - terminals[j])[window].max())
        forward = max(forward, (out - x)[window].max(), (boost - x)[window].max())
    return worst, forward


def log_text(folder):
    path = folder / "run.log"
    if not path.is_file():
        fail(f"no {path}")
    return path.read_text(errors="replace")


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("folder", type=Path)
    parser.add_argument("--vdd", type=float, required=True)
    parser.add_argument("--short", type=Path, help="the same bench stopped earlier, to time a window")
    args = parser.parse_args()

    time, column = load(args.folder)
    clock_edges = edges(time, column["clk"], args.vdd)
    if len(clock_edges) < 12:
        fail("fewer than twelve clk edges after start-up")
    errors = pattern_errors(time, column, clock_edges, args.vdd)
    try:
        lines = {name: column[name] for name in BOOSTED + list(SUPPLY_LINES)}
        gap, advance, _ = line_timing.cluster_timing(time, column["clk"], lines, ADVANCED, 0.1 * args.vdd, WINDOW_START)
    except MeasureError as error:
        fail(str(error))
    try:
        low, high, _ = line_timing.level_range(time, {name: column[name] for name in BOOSTED}, WINDOW_START)
    except MeasureError as error:
        fail(str(error))
    window = time >= WINDOW_START
    kc_rises = rising_edges(time, column["kc"], 0.75)
    kc_falls = falling_edges(time, column["kc"], 0.75)
    kc_high = np.zeros_like(window)
    for start in kc_rises[kc_rises >= WINDOW_START]:
        later = kc_falls[kc_falls > start]
        stop = later[0] if len(later) else time[-1]
        kc_high |= (time > start + 1e-9) & (time < stop - 0.3e-9)
    if not kc_high.any():
        fail("kc never settles high")
    resistance = 0.01 / np.abs(column["i_ron"][kc_high])
    boost = column["vboost"][window]
    worst, forward = stress(time, column, args.vdd)
    try:
        others, bench, _ = soa.count(log_text(args.folder), "xsoa")
        cpu, points, iterations = runlog.cost(log_text(args.folder))
        short = runlog.cost(log_text(args.short)) if args.short else None
    except MeasureError as error:
        fail(str(error))

    print(f"line pattern errors    = {len(errors)}" + (f"  ({', '.join(errors[:6])})" if errors else ""))
    print(f"least gap              = {gap * 1e9:.3f} ns")
    print(f"least advance          = {advance * 1e9:.3f} ns")
    print(f"boosted level          = {low:.3f} .. {high:.3f} V")
    print(f"switch on resistance   = {resistance.min():.0f} .. {resistance.max():.0f} ohm (10/0.13 um on kc, 0.8 V)")
    print(f"vboost                 = {boost.mean():.4f} V, droop {(boost.mean() - boost.min()) * 1e3:.1f} mV, "
          f"swing {(boost.max() - boost.min()) * 1e3:.1f} mV")
    print(f"largest device voltage = {worst:.3f} V (probed boosters, accepted points)")
    print(f"largest forward bias   = {forward:.3f} V (line or vboost over x)")
    print(f"SOA reports            = {others} (bench device {bench}, so the check is live)")
    print(f"run                    = {cpu:.1f} s CPU, {points} time points, {iterations} iterations")
    if args.short:
        short_cpu, short_points, short_iterations = short
        periods = (time[-1] - WINDOW_START) / PERIOD
        print(f"per input period       = {(cpu - short_cpu) / periods:.2f} s CPU, "
              f"{(points - short_points) / periods:.0f} time points, "
              f"{(iterations - short_iterations) / periods:.0f} iterations")
    return 1 if errors else 0


if __name__ == "__main__":
    sys.exit(main())
