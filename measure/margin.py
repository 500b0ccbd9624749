# ==============================================================================
# margin.py  loop phase margin from a broken-loop AC sweep
# ==============================================================================
"""Phase margin of a loop gain L(f) = -returned / injected, positive at DC for negative feedback."""

import numpy as np

from .wrdata import MeasureError


def phase_margin(frequency, loop_gain):
    """(margin in degrees, crossover in Hz, low-frequency gain in dB) at the first unity crossing."""
    frequency = np.asarray(frequency, dtype=float)
    loop_gain = np.asarray(loop_gain, dtype=complex)
    if len(frequency) < 3 or len(frequency) != len(loop_gain) or np.any(np.diff(frequency) <= 0):
        raise MeasureError("the sweep needs three or more rising frequencies, one gain each")
    if not np.all(np.isfinite(loop_gain)):
        raise MeasureError("the loop gain holds nan")
    magnitude = np.abs(loop_gain)
    if np.real(loop_gain[0]) <= 0:
        raise MeasureError("the loop gain is not positive at the lowest frequency, so the feedback is not negative there")
    if magnitude[0] <= 1:
        raise MeasureError("the loop gain is below 1 at the lowest frequency")
    below = np.flatnonzero(magnitude <= 1)
    if not len(below):
        raise MeasureError("the loop gain never falls to 1 within the sweep")
    upper = below[0]
    lower = upper - 1
    # interpolate log magnitude against log frequency
    fraction = np.log(magnitude[lower]) / (np.log(magnitude[lower]) - np.log(magnitude[upper]))
    crossover = float(np.exp(np.log(frequency[lower]) + fraction * (np.log(frequency[upper]) - np.log(frequency[lower]))))
    phase = np.unwrap(np.angle(loop_gain))
    phase_at = phase[lower] + fraction * (phase[upper] - phase[lower])
    return float(180 + np.degrees(phase_at)), crossover, float(20 * np.log10(magnitude[0]))


def tian(v_voltage, i_voltage, v_current, i_current):
    """Loop gain from Tian's two injections at one break point.

    A voltage source from the driving node x to the loaded node y carries the
    current i; a current source injects into x. The first run drives the voltage
    source with 1 V, the second the current source with 1 A; v is the voltage of
    x. The loop gain is positive at low frequency for negative feedback.
    """
    arrays = [np.asarray(value, dtype=complex) for value in (v_voltage, i_voltage, v_current, i_current)]
    if len({len(array) for array in arrays}) != 1 or not all(np.all(np.isfinite(array)) for array in arrays):
        raise MeasureError("the two injection runs differ in length or hold nan")
    v1, i1, v2, i2 = arrays
    inner = 2 * (i1 * v2 - v1 * i2) + v1 + i2
    if np.any(np.abs(inner) < 1e-30) or np.any(np.abs(1 - 1 / inner) < 1e-30):
        raise MeasureError("the injection runs give no loop gain")
    return -1 / (1 - 1 / inner)


def least(margins):
    """(loop, margin) of the smallest margin among named loops; every loop must have one."""
    if not margins:
        raise MeasureError("no loop margin to compare")
    for loop, value in margins.items():
        if value is None or not np.isfinite(value):
            raise MeasureError(f"loop {loop} has no margin")
    loop = min(margins, key=margins.get)
    return loop, float(margins[loop])
