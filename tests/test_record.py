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
