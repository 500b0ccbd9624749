# ==============================================================================
# lines.py  non-overlap gap and advance of the phase lines
# ==============================================================================
"""Edge timing of the clock lines within each clk period.

Every line crosses half its own high level once per edge. The edges that follow
one clk rising edge (within half a clk period) form a cluster: advanced lines
fall, then the other lines fall, then lines rise. The gap is the time from the
last fall of a cluster to its first rise, and the advance the time from the
last advanced fall to the first normal fall.
"""

import numpy as np

from .record import falling_edges, rising_edges
from .wrdata import MeasureError

CLK_PERIOD = 50e-9 / 6


def edges(time, value):
    """Rising and falling crossings of half the line's high level."""
    high = float(np.max(value))
    if high < 0.3:
        raise MeasureError("a line never rises")
    return rising_edges(time, value, high / 2), falling_edges(time, value, high / 2)


def cluster_timing(time, clk, lines, advanced, after=0.0):
    """(least gap, least advance, clusters seen) over the clk edges after the given time.

    lines maps a name to its waveform; advanced names the lines that fall early.
    A cluster without a rise has no gap, and one without both kinds of fall has
    no advance.
    """
    unknown = set(advanced) - set(lines)
    if unknown:
        raise MeasureError(f"advanced lines {sorted(unknown)} are not in the table")
    clk_edges = rising_edges(time, clk, float(np.max(clk)) / 2)
    clk_edges = clk_edges[(clk_edges >= after) & (clk_edges + CLK_PERIOD / 2 <= time[-1])]
    if len(clk_edges) < 2:
        raise MeasureError("fewer than two clk edges lie in the run")
    crossings = {name: edges(time, value) for name, value in lines.items()}
    gaps, advances = [], []
    for edge in clk_edges:
        def inside(instants):
            return instants[(instants >= edge) & (instants < edge + CLK_PERIOD / 2)]
        rises = np.concatenate([inside(rise) for rise, _ in crossings.values()])
        normal = np.concatenate([inside(fall) for name, (_, fall) in crossings.items() if name not in advanced])
        early = np.concatenate([inside(fall) for name, (_, fall) in crossings.items() if name in advanced])
        falls = np.concatenate([normal, early])
        if len(rises) and len(falls):
            gaps.append(rises.min() - falls.max())
        if len(normal) and len(early):
            advances.append(normal.min() - early.max())
    if not gaps or not advances:
        raise MeasureError("no cluster holds both a fall and a rise, or both kinds of fall")
    return float(min(gaps)), float(min(advances)), len(clk_edges)
