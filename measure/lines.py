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


def high_levels(time, value, after, threshold=0.75, settle=1e-9, early=0.3e-9):
    """(least, greatest) level of a boosted line while it is high, over its high windows after the given time.

    A window opens settle after the line rises through the threshold and
    closes early before it falls through it again, so the edges and their
    ringing stay out.
    """
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if time.shape != value.shape or not np.all(np.isfinite(value)):
        raise MeasureError("a line waveform is missing samples or holds a non-number")
    rises, falls = crossings(time, value, threshold)
    lows, highs = [], []
    for rise in rises[rises >= after]:
        later = falls[falls > rise]
        if not len(later):
            break
        inside = (time >= rise + settle) & (time <= later[0] - early)
        if np.any(inside):
            lows.append(value[inside].min())
            highs.append(value[inside].max())
    if not lows:
        raise MeasureError(f"no whole high window after {after:.4g} s")
    return float(min(lows)), float(max(highs))


def level_range(time, lines, after):
    """Least and greatest high level over every line, and each line's least level."""
    if not lines:
        raise MeasureError("no lines to read")
    levels = {name: high_levels(time, value, after) for name, value in lines.items()}
    least = min(low for low, _ in levels.values())
    greatest = max(high for _, high in levels.values())
    return least, greatest, {name: low for name, (low, _) in levels.items()}
