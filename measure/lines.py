# ==============================================================================
# lines.py  non-overlap gap and advance of the phase lines
# ==============================================================================
"""Edge timing of the clock lines within each clk period.

The edges that follow one clk rising edge (within half a clk period) form a
cluster: advanced lines fall, then the other lines fall, then lines rise. The
gap is the time from the last fall of a cluster to its first rise, read where
each line crosses a low level (the falling switch is off, the rising one not
yet on). The advance is the time from an advanced line's fall to the fall of a
line it must precede, each read at half its own high level.
"""

import numpy as np

from .record import falling_edges, rising_edges
from .wrdata import MeasureError

CLK_PERIOD = 50e-9 / 6


def crossings(time, value, level):
    """Rising and falling crossings of the given level."""
    if float(np.max(value)) < level:
        raise MeasureError("a line never rises")
    return rising_edges(time, value, level), falling_edges(time, value, level)


def cluster_timing(time, clk, lines, pairs, gap_level, after=0.0):
    """(least gap, least advance, clusters seen) over the clk edges after the given time.

    lines maps a name to its waveform; pairs maps each advanced line to the
    lines that must fall after it; gap_level is the crossing level of the gap.
    """
    named = set(pairs) | {name for later in pairs.values() for name in later}
    unknown = named - set(lines)
    if unknown:
        raise MeasureError(f"lines {sorted(unknown)} are not in the table")
    clk_edges = rising_edges(time, clk, float(np.max(clk)) / 2)
    clk_edges = clk_edges[(clk_edges >= after) & (clk_edges + CLK_PERIOD / 2 <= time[-1])]
    if len(clk_edges) < 2:
        raise MeasureError("fewer than two clk edges lie in the run")

    def inside(instants, edge):
        return instants[(instants >= edge) & (instants < edge + CLK_PERIOD / 2)]

    low = {name: crossings(time, value, gap_level) for name, value in lines.items()}
    half = {name: crossings(time, value, float(np.max(value)) / 2)[1] for name, value in lines.items()}
    gaps, advances = [], []
    for edge in clk_edges:
        rises = np.concatenate([inside(rise, edge) for rise, _ in low.values()])
        falls = np.concatenate([inside(fall, edge) for _, fall in low.values()])
        if len(rises) and len(falls):
            gaps.append(rises.min() - falls.max())
        for early, later in pairs.items():
            first = inside(half[early], edge)
            if not len(first):
                continue
            for name in later:
                then = inside(half[name], edge)
                if len(then):
                    advances.append(then.min() - first.max())
    if not gaps or not advances:
        raise MeasureError("no cluster holds both a fall and a rise, or an advanced fall and its partner")
    return float(min(gaps)), float(min(advances)), len(clk_edges)
