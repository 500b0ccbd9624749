# ==============================================================================
# compare.py  two runs of one bench sampled at the same instants
# ==============================================================================
"""Difference of two sampled output records after the best-fit gain is removed.

Used to choose the simulator tolerance: a looser run is kept only where its
samples, scaled by the one gain that fits them best to the reference run, stay
within a bound of the reference at every sample and in rms.
"""

import numpy as np

from .record import PERIOD, READ_EARLY, correct_slot_ends, rising_edges
from .spectrum import sample_at
from .wrdata import MeasureError


def samples(columns, threshold, start, periods):
    """Point-read output samples of the given number of periods from the first dac_clk rise after start."""
    time = columns["time"]
    edges = rising_edges(time, columns["v(dac_clk)"], threshold)
    edges = edges[edges >= start][:periods]
    if len(edges) < periods:
        raise MeasureError(f"only {len(edges)} input periods after {start:.4g} s, {periods} asked")
    ends = correct_slot_ends(time, columns["v(xdut.kc)"], edges)
    if ends[-1] - READ_EARLY > time[-1]:
        raise MeasureError("the run ends before the last sample")
    return ends - READ_EARLY, sample_at(time, columns["v(outp)"] - columns["v(outn)"], ends - READ_EARLY)


def gain_removed_difference(reference, trial):
    """(largest and rms difference of trial from reference after the best-fit gain, that gain)."""
    reference, trial = np.asarray(reference, dtype=float), np.asarray(trial, dtype=float)
    if reference.shape != trial.shape or reference.size < 3:
        raise MeasureError("the two records differ in length or are too short")
    if not (np.all(np.isfinite(reference)) and np.all(np.isfinite(trial))):
        raise MeasureError("a record holds nan")
    power = float(np.dot(trial, trial))
    if power == 0:
        raise MeasureError("the trial record is all zero")
    gain = float(np.dot(reference, trial)) / power
    error = reference - gain * trial
    return float(np.max(np.abs(error))), float(np.sqrt(np.mean(error ** 2))), gain
