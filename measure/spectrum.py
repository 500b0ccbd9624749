# ==============================================================================
# spectrum.py  coherent FFT figures of the interpolated tone
# ==============================================================================
"""SFDR, gain, image and harmonic levels of a coherently sampled record.

The record holds a whole number of tone cycles, so every figure is one FFT
bin and no window is applied. Bin 0 is the offset and is never a spur.
"""

from dataclasses import dataclass

import numpy as np

from .wrdata import MeasureError, strictly_rising


@dataclass
class Spectrum:
    tone_bin: int
    tone_amplitude: float
    levels_dbc: np.ndarray

    def level_dbc(self, frequency_bin):
        return float(self.levels_dbc[frequency_bin])

    @property
    def worst_spur_bin(self):
        spurs = self.levels_dbc.copy()
        spurs[[0, self.tone_bin]] = -np.inf
        return int(np.argmax(spurs))

    @property
    def sfdr_dbc(self):
        return -self.level_dbc(self.worst_spur_bin)


def analyse(record, tone_bin):
    """Single-sided amplitude spectrum of a real record, in dBc of the tone."""
    record = np.asarray(record, dtype=float)
    points = len(record)
    if points < 8 or not np.all(np.isfinite(record)):
        raise MeasureError(f"record of {points} points is too short or holds nan")
    if not 0 < tone_bin < points // 2:
        raise MeasureError(f"tone bin {tone_bin} is outside 1..{points // 2 - 1}")
    amplitude = np.abs(np.fft.rfft(record)) * 2 / points
    amplitude[0] /= 2
    if points % 2 == 0:
        amplitude[-1] /= 2
    tone = amplitude[tone_bin]
    if tone <= 0:
        raise MeasureError("the tone bin is empty")
    if np.argmax(amplitude[1:]) + 1 != tone_bin:
        raise MeasureError(f"the largest line is bin {np.argmax(amplitude[1:]) + 1}, not the tone at bin {tone_bin}")
    with np.errstate(divide="ignore"):
        levels = 20 * np.log10(amplitude / tone)
    return Spectrum(tone_bin, float(tone), levels)


def sample_at(time, value, instants):
    """The waveform at the given instants, linearly between simulator points."""
    time, value, instants = (np.asarray(array, dtype=float) for array in (time, value, instants))
    strictly_rising(time, "waveform")
    if instants.min() < time[0] or instants.max() > time[-1]:
        raise MeasureError(f"instants {instants.min():.4g}..{instants.max():.4g} s lie outside the run {time[0]:.4g}..{time[-1]:.4g} s")
    return np.interp(instants, time, value)


def slot_averages(time, value, starts, width):
    """The mean of the waveform over each slot [start, start + width), trapezoidal."""
    time, value = np.asarray(time, dtype=float), np.asarray(value, dtype=float)
    strictly_rising(time, "waveform")
    starts = np.asarray(starts, dtype=float)
    if width <= 0:
        raise MeasureError("slot width must be positive")
    if starts.min() < time[0] or starts.max() + width > time[-1]:
        raise MeasureError("a slot lies outside the run")
    area = np.concatenate([[0.0], np.cumsum(np.diff(time) * (value[1:] + value[:-1]) / 2)])

    def integral(instant):
        index = np.clip(np.searchsorted(time, instant, side="right") - 1, 0, len(time) - 2)
        left = value[index] + (value[index + 1] - value[index]) * (instant - time[index]) / (time[index + 1] - time[index])
        return area[index] + (instant - time[index]) * (value[index] + left) / 2

    return (integral(starts + width) - integral(starts)) / width


def tone_fit(record, cycles, others=()):
    """Complex amplitude A of the tone, so that the record holds Re(A exp(j 2 pi cycles n)).

    Frequencies are in cycles per sample. The offset and the sinusoids at the
    other frequencies are fitted beside the tone by least squares, so a record
    of a few tone cycles needs no window.
    """
    record = np.asarray(record, dtype=float)
    frequencies = [cycles, *others]
    if record.ndim != 1 or not np.all(np.isfinite(record)):
        raise MeasureError("the record is not one row of numbers")
    if len(record) < 2 * len(frequencies) + 4:
        raise MeasureError(f"a record of {len(record)} points is too short to fit {len(frequencies)} sinusoids")
    for frequency in frequencies:
        if not 0 < frequency < 0.5:
            raise MeasureError(f"{frequency} cycles per sample lies outside 0..0.5")
    n = np.arange(len(record))
    basis = [np.ones(len(record))]
    for frequency in frequencies:
        basis += [np.cos(2 * np.pi * frequency * n), np.sin(2 * np.pi * frequency * n)]
    basis = np.array(basis).T
    if np.linalg.matrix_rank(basis) < basis.shape[1]:
        raise MeasureError("the fitted frequencies cannot be told apart in this record")
    solution, *_ = np.linalg.lstsq(basis, record, rcond=None)
    return complex(solution[1], -solution[2])
