# ==============================================================================
# test_measure.py  known answers for the waveform measurements
# ==============================================================================
import numpy as np
import pytest

from measure import compare, lines, margin, runlog, settling, soa, spectrum, wrdata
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


def test_tone_fit_of_a_short_record_beside_images():
    n = np.arange(50)
    tone, image = 7 / 192, 57 / 192
    samples = 0.05 + 0.2 * np.cos(2 * np.pi * tone * n + 0.7) + 0.02 * np.cos(2 * np.pi * image * n - 1.1)
    amplitude = spectrum.tone_fit(samples, tone, [image])
    assert abs(amplitude) == pytest.approx(0.2, rel=1e-9)
    assert np.angle(amplitude) == pytest.approx(0.7, abs=1e-9)


def test_tone_fit_tells_sine_from_cosine():
    n = np.arange(60)
    assert np.angle(spectrum.tone_fit(np.sin(2 * np.pi * 0.1 * n), 0.1)) == pytest.approx(-np.pi / 2, abs=1e-9)
    assert np.angle(spectrum.tone_fit(-np.sin(2 * np.pi * 0.1 * n), 0.1)) == pytest.approx(np.pi / 2, abs=1e-9)


@pytest.mark.parametrize("samples, cycles, others", [
    (np.ones(5), 0.1, ()),
    (np.r_[np.ones(40), np.nan], 0.1, ()),
    (np.ones(40), 0.6, ()),
    (np.ones(40), 0.1, (0.1,)),
])
def test_tone_fit_rejects_bad_input(samples, cycles, others):
    with pytest.raises(MeasureError):
        spectrum.tone_fit(samples, cycles, others)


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
    ends = np.arange(1, 17) * 1.0
    early = np.array([0, 5, 9] + [10] * 13, dtype=float)
    late = np.array([0, 0, 0, 0, 0, 3, 4.99] + [5] * 9, dtype=float)
    series, tolerances = [early, late], [0.05, 0.05]
    if order:
        series, tolerances = series[::-1], tolerances[::-1]
    assert settling.wake_time(ends, series, tolerances) == 7.0


def test_wake_time_rejects_moving_end():
    with pytest.raises(MeasureError):
        settling.wake_time([1, 2, 3], [[0, 1, 2]], [0.1])


def test_wake_time_rejects_a_slow_drift_at_the_end():
    # one tenth of the tolerance a period: the last two samples agree, the last eight do not
    ends = np.arange(1, 21) * 1.0
    drifting = np.concatenate([np.zeros(8), 0.01 * np.arange(12)])
    with pytest.raises(MeasureError):
        settling.wake_time(ends, [drifting], [0.05])
    settled = np.concatenate([np.zeros(8), [0.1, 0.2, 0.3, 0.3], np.full(8, 0.3)])
    assert settling.wake_time(ends, [settled], [0.05]) == 11.0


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


def test_repeated_time_points_are_dropped():
    columns = {"time": np.array([0.0, 1e-9, 1e-9, 2e-9]), "v(a)": np.array([0.0, 1.0, 1.5, 2.0])}
    kept = wrdata.drop_repeated_times(columns)
    assert kept["time"] == pytest.approx([0.0, 1e-9, 2e-9])
    assert kept["v(a)"] == pytest.approx([0.0, 1.0, 2.0])


def test_backward_time_fails():
    with pytest.raises(MeasureError):
        wrdata.drop_repeated_times({"time": np.array([0.0, 2e-9, 1e-9]), "v(a)": np.zeros(3)})


# ------------------------------------------------------------------------------
# Phase-line timing
# ------------------------------------------------------------------------------
def line(time, rises, falls, high):
    value = np.zeros_like(time)
    for rise, fall in zip(rises, falls):
        value[(time >= rise) & (time < fall)] = high
    return value


def known_lines(gap_shift=0.0):
    """Two clk periods: a falls normally at 0.7 ns, b falls early at 0.4 ns, c rises at 1.1 ns."""
    period = lines.CLK_PERIOD
    time = np.arange(0, 3 * period, 1e-12)
    clk = line(time, [0, period, 2 * period], [period / 2, 1.5 * period, 2.5 * period], 1.2)
    a = line(time, [-1.0], [period + 0.7e-9], 1.54)
    b = line(time, [-1.0], [period + 0.4e-9], 1.54)
    c = line(time, [period + 1.1e-9 + gap_shift], [2 * period + 0.7e-9], 1.2)
    return time, clk, {"a": a, "b": b, "c": c}


def test_gap_and_advance_of_known_lines():
    time, clk, waves = known_lines()
    gap, advance, _ = lines.cluster_timing(time, clk, waves, {"b": ["a"]}, 0.12)
    assert gap == pytest.approx(0.4e-9, abs=2e-12)
    assert advance == pytest.approx(0.3e-9, abs=2e-12)


def test_swapped_fall_order_gives_negative_advance():
    time, clk, waves = known_lines()
    gap, advance, _ = lines.cluster_timing(time, clk, waves, {"a": ["b"]}, 0.12)
    assert advance == pytest.approx(-0.3e-9, abs=2e-12)


def test_late_fall_shrinks_the_gap():
    time, clk, waves = known_lines(gap_shift=-0.5e-9)
    gap, _, _ = lines.cluster_timing(time, clk, waves, {"b": ["a"]}, 0.12)
    assert gap == pytest.approx(-0.1e-9, abs=2e-12)


def test_line_timing_rejects_bad_input():
    time, clk, waves = known_lines()
    with pytest.raises(MeasureError):
        lines.cluster_timing(time, clk, waves, {"nope": ["a"]}, 0.12)
    waves["a"] = np.zeros_like(time)
    with pytest.raises(MeasureError):
        lines.cluster_timing(time, clk, waves, {"b": ["a"]}, 0.12)


def test_gap_is_read_at_the_low_level():
    """A slow fall reads a shorter gap at a low crossing level than at half swing."""
    period = lines.CLK_PERIOD
    time = np.arange(0, 3 * period, 1e-12)
    clk = line(time, [0, period, 2 * period], [period / 2, 1.5 * period, 2.5 * period], 1.2)
    ramp = np.clip((period + 0.9e-9 - time) / 0.4e-9, 0, 1) * 1.54
    ramp[time < period] = 1.54
    early = line(time, [-1.0], [period + 0.2e-9], 1.54)
    rising = line(time, [period + 1.1e-9], [2 * period + 0.7e-9], 1.54)
    gap, _, _ = lines.cluster_timing(time, clk, {"a": ramp, "b": early, "c": rising}, {"b": ["a"]}, 0.12)
    assert gap == pytest.approx(1.1e-9 - (0.9e-9 - 0.4e-9 * 0.12 / 1.54), abs=3e-12)


@pytest.mark.parametrize("order", [1, -1])
def test_least_margin_in_either_order(order):
    names = ["predict", "correct"][::order]
    values = [62.0, 48.5][::order]
    loop, value = margin.least(dict(zip(names, values)))
    assert (loop, value) == ("correct", 48.5)


def test_least_margin_needs_every_loop():
    with pytest.raises(MeasureError):
        margin.least({})
    with pytest.raises(MeasureError):
        margin.least({"predict": 60.0, "correct": None})


# ------------------------------------------------------------------------------
# Safe operating area
# ------------------------------------------------------------------------------
PROBE_LINE = "OSDI(debug) n.xsoaprobe.nsg13_lv_nmos: PSP103VA: Vgs=1.70241 has exceeded Vgs_max=1.6\n"


def test_soa_count_excludes_the_probe():
    text = (PROBE_LINE.replace("Vgs=1.7", "Vgs=3.7") * 5 + "Initial Transient Solution\n" + PROBE_LINE * 3 + "Circuit: x\n"
            + "OSDI(debug) n.xdut.xb1.xmp.nsg13_lv_pmos: PSP103VA: Vgb=1.607 has exceeded Vgb_max=1.6\n"
            + "OSDI(debug) n.xdut.xb2.xmn.nsg13_lv_nmos: PSP103VA: Vds=-1.65 has exceeded Vds_max=1.6\n")
    design, probed, worst = soa.count(text, "xsoaprobe")
    assert (design, probed) == (2, 3)
    assert worst == pytest.approx(0.05)


def test_soa_count_without_probe_fails():
    with pytest.raises(MeasureError):
        soa.count("Initial Transient Solution\nno reports\n", "xsoaprobe")
    with pytest.raises(MeasureError):
        soa.count("Initial Transient Solution\n" + PROBE_LINE.replace("xsoaprobe", "xother"), "xsoaprobe")
    with pytest.raises(MeasureError):
        soa.count(PROBE_LINE * 2, "xsoaprobe")


def test_soa_count_skips_the_operating_point():
    text = PROBE_LINE.replace("xsoaprobe", "xdut.xm1") * 4 + "Initial Transient Solution\n" + PROBE_LINE
    assert soa.count(text, "xsoaprobe")[:2] == (0, 1)


def injection_runs(frequency, gm=1e-3, beta=0.3, loads=(50e3, 1e-12, 20e3, 0.5e-12)):
    """Node voltage and source current of both injections into a one-stage loop, solved exactly."""
    driving_r, driving_c, loaded_r, loaded_c = loads
    runs = []
    for source in ((1, 0), (0, 1)):
        values = []
        for f in frequency:
            s = 2j * np.pi * f
            matrix = np.array([[1 / driving_r + s * driving_c, gm * beta, 1],
                               [0, 1 / loaded_r + s * loaded_c, -1],
                               [1, -1, 0]], dtype=complex)
            values.append(np.linalg.solve(matrix, np.array([source[1], 0, source[0]], dtype=complex)))
        values = np.array(values)
        runs.append((values[:, 0], values[:, 2]))
    truth = [gm * beta / (1 / driving_r + 1 / loaded_r + 2j * np.pi * f * (driving_c + loaded_c)) for f in frequency]
    return runs, np.array(truth)


def test_tian_recovers_a_known_loop():
    frequency = np.logspace(3, 10, 40)
    (first, second), truth = injection_runs(frequency)
    loop = margin.tian(first[0], first[1], second[0], second[1])
    assert np.allclose(loop, truth, rtol=1e-9)


def test_tian_runs_swapped_give_a_wrong_loop():
    frequency = np.logspace(3, 10, 40)
    (first, second), truth = injection_runs(frequency)
    swapped = margin.tian(second[0], second[1], first[0], first[1])
    assert not np.allclose(swapped, truth, rtol=1e-2)


def test_tian_rejects_garbled_runs():
    with pytest.raises(MeasureError):
        margin.tian([1.0, np.nan], [1.0, 1.0], [1.0, 1.0], [1.0, 1.0])
    with pytest.raises(MeasureError):
        margin.tian([1.0], [1.0, 1.0], [1.0], [1.0])


# ------------------------------------------------------------------------------
# Run log
# ------------------------------------------------------------------------------
RUSAGE = """Note: something
Total analysis time (seconds) = 1.5

Total analysis time (seconds) = 1234.5

Transient iterations = 98765

Transient timepoints = 43210
"""


def test_cost_takes_the_last_print():
    assert runlog.cost(RUSAGE) == (1234.5, 43210, 98765)


def test_cost_needs_every_figure():
    with pytest.raises(MeasureError):
        runlog.cost(RUSAGE.replace("Transient timepoints", "Transient points"))
    with pytest.raises(MeasureError):
        runlog.cost("Total analysis time (seconds) = 0\nTransient iterations = 0\nTransient timepoints = 0\n")


# ------------------------------------------------------------------------------
# Tolerance comparison
# ------------------------------------------------------------------------------
def test_gain_is_removed_before_the_difference():
    reference = 0.3 * np.sin(np.arange(30) * 0.7)
    trial = reference / 1.01
    trial[5] += 1e-4
    largest, rms, gain = compare.gain_removed_difference(reference, trial)
    assert gain == pytest.approx(1.01, rel=1e-4)
    assert largest == pytest.approx(1.01e-4, rel=0.05)
    assert rms == pytest.approx(1.01e-4 / np.sqrt(30), rel=0.1)


def test_difference_is_symmetric_in_scale_only():
    reference = 0.3 * np.cos(np.arange(40) * 0.3)
    largest, _, _ = compare.gain_removed_difference(reference, 2 * reference)
    assert largest < 1e-12
    largest, _, _ = compare.gain_removed_difference(reference, -reference + 1e-3)
    assert largest > 1e-4


def test_comparison_rejects_bad_records():
    with pytest.raises(MeasureError):
        compare.gain_removed_difference([1.0, 2.0, 3.0], [1.0, 2.0])
    with pytest.raises(MeasureError):
        compare.gain_removed_difference([1.0, 2.0, 3.0], [0.0, 0.0, 0.0])
    with pytest.raises(MeasureError):
        compare.gain_removed_difference([1.0, np.nan, 3.0], [1.0, 2.0, 3.0])


@pytest.mark.parametrize("sign", [1, -1])
def test_decay_tau_of_known_exponential(sign):
    time = np.linspace(0, 10e-9, 2001)
    error = sign * 0.2 * np.exp(-time / 1.3e-9)
    assert settling.decay_tau(time, error, 0.0, 10e-9) == pytest.approx(1.3e-9, rel=1e-3)


def test_decay_tau_rejects_growth_and_flat_input():
    time = np.linspace(0, 10e-9, 2001)
    with pytest.raises(MeasureError):
        settling.decay_tau(time, 1e-3 * np.exp(time / 2e-9), 0.0, 10e-9)
    with pytest.raises(MeasureError):
        settling.decay_tau(time, np.full_like(time, 0.1), 0.0, 10e-9)


def boosted(time, level, droop=0.0, ring=0.0):
    """A line high at level from 10 to 18 ns and 60 to 68 ns, drooping linearly by droop over each
    window and ringing ring above level for the first 0.5 ns after each rise."""
    value = np.zeros_like(time)
    for rise in (10e-9, 60e-9):
        high = (time >= rise) & (time < rise + 8e-9)
        value[high] = level - droop * (time[high] - rise) / 8e-9
        value[high & (time < rise + 0.5e-9)] += ring
    return value


def test_high_level_of_known_line():
    time = np.arange(0, 80e-9, 5e-12)
    low, high = lines.high_levels(time, boosted(time, 1.54, droop=0.02, ring=0.1), 0.0)
    # the window closes 0.3 ns before the fall, where the droop has reached 0.02 * 7.7 / 8
    assert low == pytest.approx(1.54 - 0.02 * 7.7 / 8, abs=2e-4)
    assert high == pytest.approx(1.54 - 0.02 * 1.0 / 8, abs=2e-4)


def test_high_level_keeps_windows_after_the_given_time():
    time = np.arange(0, 80e-9, 5e-12)
    value = boosted(time, 1.54)
    value[(time > 10e-9) & (time < 18e-9)] = 1.30
    low, _ = lines.high_levels(time, value, 30e-9)
    assert low == pytest.approx(1.54, abs=1e-6)
    low, _ = lines.high_levels(time, value, 0.0)
    assert low == pytest.approx(1.30, abs=1e-6)


@pytest.mark.parametrize("order", [("a", "b"), ("b", "a")])
def test_level_range_takes_least_and_greatest_line(order):
    time = np.arange(0, 80e-9, 5e-12)
    levels = {"a": 1.51, "b": 1.56}
    least, greatest, each = lines.level_range(time, {name: boosted(time, levels[name]) for name in order}, 0.0)
    assert least == pytest.approx(1.51, abs=1e-6)
    assert greatest == pytest.approx(1.56, abs=1e-6)
    assert each == pytest.approx(levels, abs=1e-6)


def test_high_level_rejects_bad_input():
    time = np.arange(0, 80e-9, 5e-12)
    with pytest.raises(MeasureError):
        lines.high_levels(time, np.zeros_like(time), 0.0)
    value = boosted(time, 1.54)
    value[100] = np.nan
    with pytest.raises(MeasureError):
        lines.high_levels(time, value, 0.0)
    with pytest.raises(MeasureError):
        lines.high_levels(time, boosted(time, 1.54), 70e-9)
    with pytest.raises(MeasureError):
        lines.level_range(time, {}, 0.0)
