#!/usr/bin/env python3
# ==============================================================================
# settle_post.py  accumulator step settling and branch reset
# ==============================================================================
import os
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from measure import settling, wrdata  # noqa: E402
from model import coeffs  # noqa: E402

# ------------------------------------------------------------------------------
# Bench timing
# ------------------------------------------------------------------------------
SLOT = 50e-9 / 6
RISE = 1.05e-9                  # line rise after its clk edge
FALL = 0.65e-9                  # normal line fall after its clk edge
ADVANCED_FALL = 0.35e-9
READ_EARLY = 0.2e-9             # the SFDR record reads 0.2 ns before a dump ends
TOLERANCE = 1e-3

DUMP_PERIOD = 150e-9            # branch 0 dumps the stepped sample from here
SAMPLE_END = DUMP_PERIOD + ADVANCED_FALL - 0.05e-9

# correct slot of branch 0: from the start of kc's rise to the record's read
SLOT_START = DUMP_PERIOD + SLOT + RISE
SLOT_READ = DUMP_PERIOD + 2 * SLOT + FALL - READ_EARLY
NEXT_READ = SLOT_READ + 50e-9

# branch and the nodes it samples the step on (bank e samples in even periods)
BRANCHES = [(0, "y0", "f0"), (1, "y1", "f1"), (2, "y2e", "f2e")]

COLUMNS = ["time", "v(outp)", "v(outn)"] + [
    f"v(xacc.{node}{side})" for _, y, f in BRANCHES for node in (y, f) for side in "pn"
]


def branch_units():
    """Tap total of each branch and C_F, in unit cells as drawn."""
    drawn = {cap.name: cap.units for cap in coeffs.capacitor_set()}
    taps = [sum(drawn[f"zp_cap_acc_b{p}{k}"] for k in range(5)) for p in range(3)]
    return taps, drawn["zp_cap_acc_cf"]


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    columns = wrdata.read(folder / "settle.txt", COLUMNS)
    time = columns["time"]
    wrdata.strictly_rising(time, "settle.txt")
    if time[-1] < NEXT_READ:
        raise wrdata.MeasureError(f"the run ends at {time[-1]:.4g} s, before {NEXT_READ:.4g} s")
    output = columns["v(outp)"] - columns["v(outn)"]

    # ---------------------------------------------------------------- step
    before = float(np.interp(SLOT_START - 0.1e-9, time, output))
    final = float(np.interp(SLOT_READ, time, output))
    step = final - before
    if not 0.4 < step < 0.6:
        raise wrdata.MeasureError(f"the output stepped {step:.4g} V, not about +0.5 V")
    found = settling.settle_time(time, output, SLOT_START, SLOT_READ, TOLERANCE * abs(step), final=final)
    tau = settling.decay_tau(time, output - final, SLOT_START + 0.3e-9, SLOT_READ)
    history = float(np.interp(NEXT_READ, time, output)) - final
    print(f"step_v = {step:.6g}")
    print(f"settle_ns = {found * 1e9:.6g}")
    print(f"correct_tau_ns = {tau * 1e9:.4g}")
    print(f"next_period_shift_pct = {100 * history / step:.4g}")

    # ---------------------------------------------------------------- reset
    taps, feedback = branch_units()
    for branch, y, f in BRANCHES:
        vy = np.interp(SAMPLE_END, time, columns[f"v(xacc.{y}p)"] - columns[f"v(xacc.{y}n)"])
        vf = np.interp(SAMPLE_END, time, columns[f"v(xacc.{f}p)"] - columns[f"v(xacc.{f}n)"])
        # charge left on the y node, as the output error it makes at the dump
        residual = (taps[branch] + feedback) / feedback * vy - vf
        print(f"reset_residual_b{branch}_pct = {100 * abs(residual) / step:.4g}")


if __name__ == "__main__":
    try:
        main()
    except wrdata.MeasureError as error:
        raise SystemExit(f"Error: {error}") from None
