# ==============================================================================
# test_measure.py  known answers for the waveform measurements
# ==============================================================================
import numpy as np
import pytest

from measure import margin, settling, spectrum, wrdata
from measure.wrdata import MeasureError


# ------------------------------------------------------------------------------
# Spectrum
# ------------------------------------------------------------------------------
def record(lines, points=192, offset=0.0):
    n = np.arange(points)
    return offset + sum(amplitude * np.cos(2 * np.pi * k * n / points + 0.3 * k) for k, amplitude in lines.items())


def test_tone_amplitude_and_levels():
    result = spectrum.analyse(record({7: 0.3, 57: 0.3e-3, 71: 0.3 * 10 ** (-55 / 20)}), 7)
    assert result.tone_amplitude == pytest.approx(0.3, rel=1e-9)
    assert result.level_dbc(57) == pytest.approx(-60, abs=1e-6)
    assert result.sfdr_dbc == pytest.approx(55, abs=1e-6)
    assert result.worst_spur_bin == 71


def test_worst_image_either_order():
    result = spectrum.analyse(record({7: 0.3, 57: 0.3 * 10 ** (-55 / 20), 71: 0.3e-3}), 7)
    assert result.worst_spur_bin == 57
    assert result.sfdr_dbc == pytest.approx(55, abs=1e-6)


def test_offset_is_no_spur():
    result = spectrum.analyse(record({7: 0.3, 14: 0.3e-3}, offset=0.1), 7)
    assert result.worst_spur_bin == 14
    assert result.sfdr_dbc == pytest.approx(60, abs=1e-6)


def test_nyquist_bin_counts_once():
    nyquist = 0.3e-2 * (-1.0) ** np.arange(192)
    result = spectrum.analyse(record({7: 0.3}) + nyquist, 7)
    assert result.level_dbc(96) == pytest.approx(-40, abs=1e-6)


def test_garbled_record_fails():
    bad = record({7: 0.3})
    bad[5] = np.nan
    with pytest.raises(MeasureError):
        spectrum.analyse(bad, 7)
    with pytest.raises(MeasureError):
        spectrum.analyse(record({7: 0.01, 20: 0.3}), 7)
    with pytest.raises(MeasureError):
        spectrum.analyse(record({7: 0.3}), 0)


def test_sample_and_slot_average():
    time = np.array([0.0, 1.0, 2.0, 3.0])
    value = np.array([0.0, 0.0, 1.0, 1.0])
    assert spectrum.sample_at(time, value, [1.5, 0.5]) == pytest.approx([0.5, 0.0])
    assert spectrum.slot_averages(time, value, [0.0, 1.0, 2.0], 1.0) == pytest.approx([0.0, 0.5, 1.0])
    assert spectrum.slot_averages(time, value, [0.5], 2.0) == pytest.approx([0.5])
    with pytest.raises(MeasureError):
        spectrum.sample_at(time, value, [3.5])
    with pytest.raises(MeasureError):
        spectrum.slot_averages(time, value, [2.5], 1.0)


# ------------------------------------------------------------------------------
# Settling and wake-up
# ------------------------------------------------------------------------------
def exponential(sign):
    time = np.linspace(0, 40e-9, 40001)
    return time, sign * 0.5 * (1 - np.exp(-np.maximum(time - 5e-9, 0) / 1e-9))


@pytest.mark.parametrize("sign", [1, -1])
def test_settle_time_of_exponential(sign):
    time, value = exponential(sign)
    found = settling.settle_time(time, value, 5e-9, 40e-9, 0.5e-3, final=sign * 0.5)
    assert found == pytest.approx(np.log(1000) * 1e-9, rel=1e-3)


def test_settle_time_needs_settled_end():
    time, value = exponential(1)
    with pytest.raises(MeasureError):
        settling.settle_time(time, value, 5e-9, 8e-9, 0.5e-3, final=0.5)


def test_period_means():
    time = np.linspace(0, 4, 4001)
    value = np.where(time < 2, 1.0, 3.0)
    assert settling.period_means(time, value, 0.0, 1.0, 4) == pytest.approx([1, 1, 3, 3], abs=2e-3)
    with pytest.raises(MeasureError):
        settling.period_means(time, value, 0.0, 1.0, 5)


@pytest.mark.parametrize("order", [0, 1])
def test_wake_time_takes_the_later_series(order):
    ends = np.arange(1, 11) * 1.0
    early = np.array([0, 5, 9, 10, 10, 10, 10, 10, 10, 10], dtype=float)
    late = np.array([0, 0, 0, 0, 0, 3, 4.99, 5, 5, 5], dtype=float)
    series, tolerances = [early, late], [0.05, 0.05]
    if order:
        series, tolerances = series[::-1], tolerances[::-1]
    assert settling.wake_time(ends, series, tolerances) == 7.0


def test_wake_time_rejects_moving_end():
    with pytest.raises(MeasureError):
        settling.wake_time([1, 2, 3], [[0, 1, 2]], [0.1])


# ------------------------------------------------------------------------------
# Phase margin
# ------------------------------------------------------------------------------
def two_pole(frequency, gain=1000, first=1e5, second=1e8):
    s = 1j * frequency
    return gain / ((1 + s / first) * (1 + s / second))


def test_margin_of_two_pole_loop():
    frequency = np.logspace(3, 10, 2001)
    found, crossover, dc = margin.phase_margin(frequency, two_pole(frequency))
    exact = np.logspace(7, 9, 200001)
    magnitude = np.abs(two_pole(exact))
    f_c = exact[np.argmin(np.abs(magnitude - 1))]
    expected = 180 - np.degrees(np.arctan(f_c / 1e5) + np.arctan(f_c / 1e8))
    assert found == pytest.approx(expected, abs=0.2)
    assert crossover == pytest.approx(f_c, rel=0.01)
    assert dc == pytest.approx(60, abs=0.01)


def test_margin_of_single_pole_is_near_ninety():
    frequency = np.logspace(3, 10, 701)
    found, _, _ = margin.phase_margin(frequency, 1000 / (1 + 1j * frequency / 1e5))
    assert found == pytest.approx(90.06, abs=0.1)


def test_margin_rejects_positive_feedback_and_garbage():
    frequency = np.logspace(3, 10, 701)
    with pytest.raises(MeasureError):
        margin.phase_margin(frequency, -two_pole(frequency))
    with pytest.raises(MeasureError):
        margin.phase_margin(frequency[:-1], two_pole(frequency))
    gain = two_pole(frequency)
    gain[10] = np.nan
    with pytest.raises(MeasureError):
        margin.phase_margin(frequency, gain)


# ------------------------------------------------------------------------------
# Tables
# ------------------------------------------------------------------------------
def test_wrdata_reads_named_columns(tmp_path):
    path = tmp_path / "table.txt"
    path.write_text(" time  v(outp)  v(outn)\n 0 0.6 0.6\n 1e-9 0.7 0.5\n")
    columns = wrdata.read(path, ["time", "v(outn)"])
    assert columns["v(outn)"] == pytest.approx([0.6, 0.5])


@pytest.mark.parametrize("text", ["", " time v(outp)\n 0 0.6\n", " time v(outp)\n 0 0.6\n 1 x\n", " time v(a)\n 0 1\n 1 2\n"])
def test_wrdata_fails_on_bad_tables(tmp_path, text):
    path = tmp_path / "table.txt"
    path.write_text(text)
    with pytest.raises(MeasureError):
        wrdata.read(path, ["time", "v(outp)"])
    with pytest.raises(MeasureError):
        wrdata.read(tmp_path / "missing.txt", ["time"])
