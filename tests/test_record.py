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


def bench_table(gain=0.5, image=0.0, predict_error=0.0, periods=70):
    """A run as the SFDR bench writes it: held input, held three-phase output, dac_clk at c1."""
    time = np.arange(0, START + periods * record.PERIOD, STEP)
    period = np.floor((time - START) / record.PERIOD).astype(int)
    phase = (time - START) - period * record.PERIOD
    dac_clk = np.where((period >= 0) & (phase < 3 * record.SLOT), 1.2, 0.0)
    n = np.maximum(period, 0)
    x = AMPLITUDE * np.cos(2 * np.pi * 7 * n / 64 + 0.4)
    slot = np.minimum((phase // (2 * record.SLOT)).astype(int), 2)
    m = 3 * np.maximum(period - 1, 0) + slot
    y = gain * AMPLITUDE * np.cos(2 * np.pi * 7 * m / 192 + 0.4) + image * AMPLITUDE * np.cos(2 * np.pi * 57 * m / 192)
    # error only in the second half of each slot's first 8.3 ns, the predict slot
    within = phase - slot * 2 * record.SLOT
    y = y + np.where(within > record.SLOT, predict_error, 0.0) * np.cos(2 * np.pi * 20 * m / 192)
    return {"time": time, "v(dac_clk)": dac_clk, "v(inp)": 0.6 + x / 2, "v(inn)": 0.6 - x / 2,
            "v(outp)": 0.6 + y / 2, "v(outn)": 0.6 - y / 2}


def test_gain_and_image_of_known_run():
    figures = record.tone_figures(bench_table(gain=0.5, image=1e-3), 0.6, 0.0, design_gain_db=0.0)
    assert figures["gain_err_db"] == pytest.approx(20 * np.log10(0.5), abs=1e-3)
    assert figures["image_17m8_dbc"] == pytest.approx(20 * np.log10(2e-3), abs=0.05)
    assert figures["sfdr_dbc"] == pytest.approx(-20 * np.log10(2e-3), abs=0.05)
    assert figures["input_vpp_diff"] == pytest.approx(0.6, rel=1e-3)


def test_design_gain_is_subtracted():
    figures = record.tone_figures(bench_table(gain=1.0), 0.6, 0.0, design_gain_db=-0.5)
    assert figures["gain_err_db"] == pytest.approx(0.5, abs=1e-3)


def test_error_between_read_instants_shows_in_the_average():
    figures = record.tone_figures(bench_table(gain=1.0, predict_error=0.01), 0.6, 0.0, design_gain_db=0.0)
    assert figures["sfdr_point_dbc"] > 90
    assert figures["sfdr_dbc"] == figures["sfdr_average_dbc"]
    assert figures["sfdr_average_dbc"] == pytest.approx(-20 * np.log10(0.005 / AMPLITUDE), abs=0.5)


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
