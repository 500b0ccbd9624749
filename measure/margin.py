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
