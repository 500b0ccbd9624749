#!/usr/bin/env python3
# ==============================================================================
# plot_timing.py  timing diagram of the clock lines over two periods
# ==============================================================================
"""Draws doc/timing.png, the schedule of every boosted line over an even and an odd period."""

import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

# line: (slots, parity) with parity "" for every period, "e" or "o"
SCHEDULE = {
    "dac_clk": ((1, 2, 3), ""),
    "p1, p1a  CMFB, C_e reset": ((0, 1, 2), ""),
    "p2  CMFB": ((3, 4, 5), ""),
    "e2 / e2a  sample A, correct B": ((3, 4, 5), "e"),
    "o2 / o2a  sample B, correct A": ((3, 4, 5), "o"),
    "e1  predict B": ((0, 1, 2), "e"),
    "o1  predict A": ((0, 1, 2), "o"),
    "s0 / s0a  sample br0": ((3, 4, 5), ""),
    "s1 / s1a  sample br1": ((4, 5), ""),
    "d0  dump br0": ((0, 1), ""),
    "d1  dump br1": ((2, 3), ""),
    "d2o  dump br2 bank o": ((4, 5), "e"),
    "d2e  dump br2 bank e": ((4, 5), "o"),
    "kp / kpa  predict": ((0, 2, 4), ""),
    "kc  correct, pins": ((1, 3, 5), ""),
}


def high(slots, parity, period):
    if parity and parity != ("e", "o")[period % 2]:
        return []
    return [6 * period + slot for slot in slots]


def main(path):
    figure, axes = plt.subplots(figsize=(9, 5.5))
    for row, (name, (slots, parity)) in enumerate(SCHEDULE.items()):
        base = -1.5 * row
        on = set(high(slots, parity, 0) + high(slots, parity, 1))
        times, levels = [0], [base + (0 in on)]
        for slot in range(12):
            level = base + (slot in on)
            times += [slot, slot + 1]
            levels += [level, level]
        axes.plot(times, levels, color="black", linewidth=1)
        axes.text(-0.3, base + 0.3, name, ha="right", va="center", fontsize=8)
    for slot in range(13):
        axes.axvline(slot, color="0.85", linewidth=0.5, zorder=0)
    axes.set_xticks([slot + 0.5 for slot in range(12)], [f"c{slot % 6}" for slot in range(12)], fontsize=8)
    axes.text(3, 1.4, "even period n", ha="center", fontsize=9)
    axes.text(9, 1.4, "odd period n + 1", ha="center", fontsize=9)
    axes.set_yticks([])
    axes.set_xlim(-0.2, 12.2)
    for side in ("left", "right", "top"):
        axes.spines[side].set_visible(False)
    figure.tight_layout()
    figure.savefig(path, dpi=90)


if __name__ == "__main__":
    main(sys.argv[1] if len(sys.argv) > 1 else "doc/timing.png")
