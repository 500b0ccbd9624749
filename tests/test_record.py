# ==============================================================================
# test_record.py  known answers for the tone record of a whole-core run
# ==============================================================================
import numpy as np
import pytest

from measure import record
from measure.wrdata import MeasureError

STEP = 0.005e-9
START = 10e-9
AMPLITUDE = 0.3


KC_FALL = 0.45e-9
LINE_RISE = 1.1e-9


def bench_table(gain=0.5, image=0.0, image_upper=0.0, predict_error=0.0, predict_gain=1.0,
                settling_error=0.0, read_glitch=0.0, periods=70):
    """A run as the SFDR bench writes it: held input, held three-phase output, dac_clk at c1, kc in c1, c3, c5.

    The slots start at the rise of dac_clk, which lags the clk edge by LINE_RISE;
    kc falls KC_FALL after the next clk edge, so a correct slot ends
    LINE_RISE - KC_FALL before the nominal slot end.
    """
    time = np.arange(0, START + periods * record.PERIOD, STEP)
    period = np.floor((time - START) / record.PERIOD).astype(int)
    phase = (time - START) - period * record.PERIOD
    dac_clk = np.where((period >= 0) & (phase < 3 * record.SLOT), 1.2, 0.0)
    n = np.maximum(period, 0)
    x = AMPLITUDE * np.cos(2 * np.pi * 7 * n / 64 + 0.4)
    slot = np.minimum((phase // (2 * record.SLOT)).astype(int), 2)
    m = 3 * np.maximum(period - 1, 0) + slot
    y = (gain * AMPLITUDE * np.cos(2 * np.pi * 7 * m / 192 + 0.4) + image * AMPLITUDE * np.cos(2 * np.pi * 57 * m / 192)
         + image_upper * AMPLITUDE * np.cos(2 * np.pi * 71 * m / 192))
    within = phase - slot * 2 * record.SLOT
    slot_end = record.SLOT - (LINE_RISE - KC_FALL)
    in_predict = within > slot_end
    in_read = (within > slot_end - 0.5e-9) & ~in_predict
    early = within < record.SLOT / 2

    # errors that only one of the two records sees
    spur = np.cos(2 * np.pi * 20 * m / 192)
    y = y + np.where(in_predict, predict_error, 0.0) * spur
    y = np.where(in_predict, predict_gain * y, y)
    y = y + np.where(early, settling_error, 0.0) * spur + np.where(in_read, read_glitch, 0.0) * spur

    kc = np.where((period >= 0) & (within < slot_end) & (within >= 0), 1.5, 0.0)
    kc[period < 0] = 0.0
    return {"time": time, "v(dac_clk)": dac_clk, "v(inp)": 0.6 + x / 2, "v(inn)": 0.6 - x / 2,
            "v(outp)": 0.6 + y / 2, "v(outn)": 0.6 - y / 2, "v(xdut.kc)": kc}


def test_gain_and_image_of_known_run():
    figures = record.tone_figures(bench_table(gain=0.5, image=1e-3, image_upper=3e-4), 0.6, 0.0, design_gain_db=0.0)
    assert figures["gain_err_db"] == pytest.approx(20 * np.log10(0.5), abs=1e-3)
    assert figures["image_17m8_dbc"] == pytest.approx(20 * np.log10(2e-3), abs=0.05)
    assert figures["image_22m2_dbc"] == pytest.approx(20 * np.log10(6e-4), abs=0.2)
    assert figures["sfdr_dbc"] == pytest.approx(-20 * np.log10(2e-3), abs=0.05)
    assert figures["input_vpp_diff"] == pytest.approx(0.6, rel=1e-3)


def test_upper_image_is_bin_71():
    figures = record.tone_figures(bench_table(gain=1.0, image_upper=1e-3), 0.6, 0.0, design_gain_db=0.0)
    assert figures["image_22m2_dbc"] == pytest.approx(-60, abs=0.2)
    assert figures["image_17m8_dbc"] < -200


def test_sample_is_read_at_the_end_of_the_correct_slot():
    figures = record.tone_figures(bench_table(gain=1.0, settling_error=0.01), 0.6, 0.0, design_gain_db=0.0)
    assert figures["sfdr_point_dbc"] > 90


def test_gain_comes_from_the_point_record():
    figures = record.tone_figures(bench_table(gain=1.0, predict_gain=0.9), 0.6, 0.0, design_gain_db=0.0)
    assert figures["gain_err_db"] == pytest.approx(0.0, abs=1e-3)


def test_design_gain_is_subtracted():
    figures = record.tone_figures(bench_table(gain=1.0), 0.6, 0.0, design_gain_db=-0.5)
    assert figures["gain_err_db"] == pytest.approx(0.5, abs=1e-3)


def test_error_between_read_instants_shows_in_the_average():
    figures = record.tone_figures(bench_table(gain=1.0, predict_error=0.01), 0.6, 0.0, design_gain_db=0.0)
    assert figures["sfdr_point_dbc"] > 90
    assert figures["sfdr_dbc"] == figures["sfdr_average_dbc"]
    held = (record.SLOT + LINE_RISE - KC_FALL) / (2 * record.SLOT)
    assert figures["sfdr_average_dbc"] == pytest.approx(-20 * np.log10(0.01 * held / AMPLITUDE), abs=0.3)


def test_worse_record_counts_when_it_is_the_point_one():
    figures = record.tone_figures(bench_table(gain=1.0, read_glitch=0.01), 0.6, 0.0, design_gain_db=0.0)
    assert figures["sfdr_point_dbc"] < figures["sfdr_average_dbc"] - 10
    assert figures["sfdr_dbc"] == figures["sfdr_point_dbc"]


def test_missing_correct_slot_line_fails():
    table = bench_table()
    table["v(xdut.kc)"] = np.zeros_like(table["time"])
    with pytest.raises(MeasureError):
        record.tone_figures(table, 0.6, 0.0, design_gain_db=0.0)
    del table["v(xdut.kc)"]
    with pytest.raises(KeyError):
        record.tone_figures(table, 0.6, 0.0, design_gain_db=0.0)


def test_short_or_irregular_run_fails():
    table = bench_table(periods=40)
    with pytest.raises(MeasureError):
        record.tone_figures(table, 0.6, 0.0, design_gain_db=0.0)
    table = bench_table()
    table["v(dac_clk)"] = np.roll(table["v(dac_clk)"], 3) * (table["time"] < 1e-6) + table["v(dac_clk)"] * (table["time"] >= 1e-6)
    table["v(dac_clk)"][(table["time"] > 1.2e-6) & (table["time"] < 1.23e-6)] = 1.2
    with pytest.raises(MeasureError):
        record.tone_figures(table, 0.6, 0.0, design_gain_db=0.0)


@pytest.mark.parametrize("order", [1, -1])
def test_stress_takes_the_worst_instant(order):
    time = np.arange(4.0)
    columns = {"time": time, "a": np.array([1.6, 0.0, 1.7, 0.0])[::order], "b": np.array([0.0, 1.65, 0.0, 0.0])[::order],
               "n1": np.array([0.5, 0.3, 0.45, 0.0])[::order], "n2": np.array([0.7, 0.5, 0.4, 0.1])[::order]}
    worst, highest = record.stress(columns, ["n1", "n2"], ["a", "b"])
    assert worst == pytest.approx(1.35)
    assert highest == pytest.approx(1.7)


# ------------------------------------------------------------------------------
# Accumulator tone bench
# ------------------------------------------------------------------------------
BPRIME = np.array([[0.01, 0.6, 0.97, 0.28, 0.003],
                   [0.06, 0.9, 0.72, 0.15, -0.011],
                   [0.15, 1.15, 0.33, 0.12, -0.028]])


def accumulator_table(gains=(1.0, 1.0, 1.0), periods=30, predict=0.0, bprime=BPRIME):
    """A run as the accumulator tone bench writes it.

    The hold rises at each period start and the inputs change with it; branch p
    of period n is held on the output from the start of slot 2p + 1 of period
    n + 1, kc being high over slots 0, 2 and 4 and falling 0.4 ns before each
    slot ends. In the other slots the output is set to predict.
    """
    time = np.arange(0, START + periods * record.PERIOD, STEP)
    period = np.floor((time - START) / record.PERIOD).astype(int)
    phase = (time - START) - period * record.PERIOD
    n = np.maximum(period, 0)
    theta = 2 * np.pi * 2.1875 / 20
    inputs = [0.3 * np.cos(theta * n)] + [0.18 * np.cos(theta * (n - k) - 0.6) for k in range(1, 5)]
    table = {"time": time, "v(hold)": np.where((period >= 0) & (phase < 2e-9), 1.0, 0.0)}
    for name, value in zip(record.HELD_INPUTS, inputs):
        table[name] = value

    slot = np.clip((phase // record.SLOT).astype(int), 0, 5)
    branch = slot // 2
    previous = np.maximum(period - 1, 0)
    held = [0.3 * np.cos(theta * previous)] + [0.18 * np.cos(theta * (previous - k) - 0.6) for k in range(1, 5)]
    ideal = np.array([bprime[p] @ np.array(held) for p in range(3)])
    y = np.choose(branch, ideal) * np.choose(branch, np.asarray(gains))
    correcting = slot % 2 == 0
    y = np.where(correcting & (period >= 1), y, predict)
    table["v(kc)"] = np.where(correcting & (phase - slot * record.SLOT < record.SLOT - 0.4e-9) & (period >= 0), 1.5, 0.0)
    table["v(outp)"] = 0.6 + y / 2
    table["v(outn)"] = 0.6 - y / 2
    return table


def test_accumulator_gain_of_known_run():
    figures = record.accumulator_tone(accumulator_table(gains=(0.97, 0.97, 0.97)), 2 * record.PERIOD, 24, BPRIME)
    assert figures["gain_err_db"] == pytest.approx(20 * np.log10(0.97), abs=1e-4)
    assert figures["phase_err_deg"] == pytest.approx(0.0, abs=1e-3)
    for branch in range(3):
        assert figures[f"branch{branch}_gain_err"] == pytest.approx(-0.03, abs=1e-6)


def test_accumulator_gain_of_half():
    figures = record.accumulator_tone(accumulator_table(gains=(0.5, 0.5, 0.5)), 2 * record.PERIOD, 24, BPRIME)
    assert figures["gain_err_db"] == pytest.approx(20 * np.log10(0.5), abs=1e-4)


def test_accumulator_branches_in_either_order():
    first = record.accumulator_tone(accumulator_table(gains=(0.99, 1.0, 1.02)), 2 * record.PERIOD, 24, BPRIME)
    second = record.accumulator_tone(accumulator_table(gains=(1.02, 1.0, 0.99)), 2 * record.PERIOD, 24, BPRIME)
    assert first["branch0_gain_err"] == pytest.approx(-0.01, abs=1e-6)
    assert first["branch2_gain_err"] == pytest.approx(0.02, abs=1e-6)
    assert second["branch0_gain_err"] == pytest.approx(0.02, abs=1e-6)
    assert second["branch2_gain_err"] == pytest.approx(-0.01, abs=1e-6)


def test_accumulator_reads_before_kc_falls():
    figures = record.accumulator_tone(accumulator_table(predict=0.4), 2 * record.PERIOD, 24, BPRIME)
    assert figures["gain_err_db"] == pytest.approx(0.0, abs=1e-6)


def test_accumulator_rejects_inverted_short_and_garbled_runs():
    with pytest.raises(MeasureError):
        record.accumulator_tone(accumulator_table(gains=(-1.0, -1.0, -1.0)), 2 * record.PERIOD, 24, BPRIME)
    with pytest.raises(MeasureError):
        record.accumulator_tone(accumulator_table(periods=20), 2 * record.PERIOD, 24, BPRIME)
    with pytest.raises(MeasureError):
        record.accumulator_tone(accumulator_table(), 2 * record.PERIOD, 24, BPRIME[:2])
    table = accumulator_table()
    table["v(kc)"] = np.zeros_like(table["time"])
    with pytest.raises(MeasureError):
        record.accumulator_tone(table, 2 * record.PERIOD, 24, BPRIME)
