# ==============================================================================
# record.py  tone record of the interpolator from bench tables
# ==============================================================================
"""Cuts the coherent record out of a whole-core run and takes its figures.

Input period timing comes from dac_clk, which rises at the start of c1. The
input is read just before the summer's sampling closes at the end of c5. Each
output sample is read two ways: 0.2 ns before its correct slot's line kc falls,
and as the mean of the pin waveform over its whole 16.7 ns slot, so an output
that is only right at the read instant still shows in the second record.
"""

import numpy as np

from .spectrum import analyse, sample_at, slot_averages, tone_fit
from .wrdata import MeasureError

PERIOD = 50e-9
SLOT = PERIOD / 6
RECORD_PERIODS = 64
TONE_BIN = 7
READ_EARLY = 0.2e-9
INPUT_EARLY = 0.5e-9

HELD_INPUTS = ("v(xh)", "v(t1h)", "v(t2h)", "v(t3h)", "v(t4h)")
OUTPUT_SAMPLES = 3 * RECORD_PERIODS
TONE = TONE_BIN / OUTPUT_SAMPLES
IMAGES = ((RECORD_PERIODS - TONE_BIN) / OUTPUT_SAMPLES, (RECORD_PERIODS + TONE_BIN) / OUTPUT_SAMPLES)

LINES = ("p1a e1 o1 e2 o2 e2a o2a s0 s0a s1 s1a d0 d1 d2o d2e kp kpa kc").split()
SWITCHED_NODES = ("t1p t1n t2p t2n t3p t3n t4p t4n vicm vocm").split()


def rising_edges(time, value, threshold):
    above = value > threshold
    index = np.flatnonzero(~above[:-1] & above[1:])
    return time[index] + (threshold - value[index]) * (time[index + 1] - time[index]) / (value[index + 1] - value[index])


def falling_edges(time, value, threshold):
    return rising_edges(time, -np.asarray(value), -threshold)


def correct_slot_ends(time, kc, starts):
    """The fall of kc that ends each correct slot c1, c3, c5 after each period start."""
    high = np.max(kc)
    if high < 0.5:
        raise MeasureError("kc never rises; the correct slots cannot be found")
    falls = falling_edges(time, kc, high / 2)
    ends = []
    for start in starts:
        inside = falls[(falls > start) & (falls <= start + PERIOD)]
        if len(inside) != 3:
            raise MeasureError(f"kc falls {len(inside)} times in the period from {start:.5g} s, not 3")
        ends.append(inside)
    return np.array(ends).ravel()


def period_starts(time, clock, threshold, after, periods=RECORD_PERIODS):
    """c1 starts of a record of input periods, from the rising edges of a clock at c1, the first at or after the given time.

    One edge more than the record needs must follow, so that the last period
    is known to be whole.
    """
    edges = rising_edges(time, clock, threshold)
    edges = edges[edges >= after]
    if len(edges) < periods + 2:
        raise MeasureError(f"the clock has {len(edges)} rising edges after {after:.4g} s; the record needs {periods + 2}")
    spacing = np.diff(edges[:periods + 2])
    if np.any(np.abs(spacing - PERIOD) > 0.05e-9):
        raise MeasureError(f"the clock period runs {spacing.min():.5g} to {spacing.max():.5g} s, not {PERIOD:.4g} s")
    return edges[:periods + 1]


def tone_spectra(columns, threshold, after):
    """Spectra of the point-read output, the slot-averaged output and the input, for the record after the given time."""
    time = columns["time"]
    starts = period_starts(time, columns["v(dac_clk)"], threshold, after)
    inputs = sample_at(time, columns["v(inp)"] - columns["v(inn)"], starts[:-1] + 5 * SLOT - INPUT_EARLY)
    output = columns["v(outp)"] - columns["v(outn)"]
    # input period n comes out in period n + 1, branch p in slot 2p + 1
    slots = (starts[1:, None] + 2 * SLOT * np.arange(3)).ravel()
    ends = correct_slot_ends(time, columns["v(xdut.kc)"], starts[1:])
    point = analyse(sample_at(time, output, ends - READ_EARLY), TONE_BIN)
    average = analyse(slot_averages(time, output, slots, 2 * SLOT), TONE_BIN)
    return point, average, analyse(inputs, TONE_BIN)


def tone_figures(columns, threshold, after, design_gain_db):
    """SFDR, gain error and spur levels of the record that starts at the first input period after the given time."""
    point, average, source = tone_spectra(columns, threshold, after)
    worst = min(point, average, key=lambda spectrum: spectrum.sfdr_dbc)
    return {
        "sfdr_dbc": worst.sfdr_dbc,
        "sfdr_point_dbc": point.sfdr_dbc,
        "sfdr_average_dbc": average.sfdr_dbc,
        "gain_err_db": 20 * np.log10(point.tone_amplitude / source.tone_amplitude) - design_gain_db,
        "image_17m8_dbc": worst.level_dbc(57),
        "image_22m2_dbc": worst.level_dbc(71),
        "hd2_dbc": worst.level_dbc(2 * TONE_BIN),
        "hd3_dbc": worst.level_dbc(3 * TONE_BIN),
        "worst_spur_mhz": worst.worst_spur_bin / (RECORD_PERIODS * PERIOD) / 1e6,
        "input_vpp_diff": 2 * source.tone_amplitude,
    }


def stress(columns, node_names, line_names):
    """Largest voltage a boosted line puts across a switch: at each instant, the highest line less the lowest switched node."""
    if not node_names or not line_names:
        raise MeasureError("stress needs switched nodes and boosted lines")
    highest = np.max([columns[name] for name in line_names], axis=0)
    lowest = np.min([columns[name] for name in node_names], axis=0)
    return float(np.max(highest - lowest)), float(np.max(highest))


def accumulator_tone(columns, after, periods, bprime, threshold=0.5):
    """Gain of the accumulator at the tone against the b' sums of its held inputs.

    The inputs x and t1..t4 of a period are taken from their hold, which rises
    at the start of c1, and branch p of that period is read 0.2 ns before the
    kc fall that ends slot 2p + 1 of the next period. The gain is the tone of
    the read output over the tone of the b' sums; each branch's gain is its
    least-squares slope against its own sums.
    """
    time = columns["time"]
    bprime = np.asarray(bprime, dtype=float)
    if bprime.shape != (3, 5):
        raise MeasureError(f"b' has shape {bprime.shape}, not (3, 5)")
    starts = period_starts(time, columns["v(hold)"], threshold, after, periods)

    inputs = np.array([sample_at(time, columns[name], starts[:-1] + PERIOD / 2) for name in HELD_INPUTS]).T
    ideal = inputs @ bprime.T
    ends = correct_slot_ends(time, columns["v(kc)"], starts[1:])
    output = sample_at(time, columns["v(outp)"] - columns["v(outn)"], ends - READ_EARLY).reshape(periods, 3)

    ratio = tone_fit(output.ravel(), TONE, IMAGES) / tone_fit(ideal.ravel(), TONE, IMAGES)
    if ratio.real <= 0:
        raise MeasureError(f"the output tone is {np.degrees(np.angle(ratio)):.1f} deg from the b' sums; the output is inverted or garbled")
    figures = {"gain_err_db": 20 * np.log10(abs(ratio)), "phase_err_deg": float(np.degrees(np.angle(ratio)))}
    for branch in range(3):
        slope = np.polyfit(ideal[:, branch], output[:, branch], 1)[0]
        figures[f"branch{branch}_gain_err"] = slope - 1
    return figures
