#!/usr/bin/env python3
# ==============================================================================
# sfdr_post.py  figures of the SFDR bench run
# ==============================================================================
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from measure import lines, record, runlog, soa, wrdata  # noqa: E402
from model import coeffs  # noqa: E402

PD_FALL = 50e-9
RESET_RELEASE = 1.55e-6
RUNNING_PERIODS = 24
RUN_END = 6.05e-6


def design_gain_db():
    """Gain of the quantised coefficient set at the tone."""
    bprime, a_taps, x_gain = coeffs.quantised_coefficients(coeffs.capacitor_set())
    return coeffs.image_figures(bprime, a_taps, x_gain)["gain_db"]


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    vdd = float(os.environ["SIGNOFF_VDD"])

    # tone record, 24 periods after the stages leave reset
    names = ["time", "v(inp)", "v(inn)", "v(outp)", "v(outn)", "v(dac_clk)", "v(xdut.kc)"]
    columns = wrdata.drop_repeated_times(wrdata.read(folder / "sfdr.txt", names))
    after = RESET_RELEASE + RUNNING_PERIODS * record.PERIOD
    figures = record.tone_figures(columns, vdd / 2, after, design_gain_db())
    start = record.period_starts(columns["time"], columns["v(dac_clk)"], vdd / 2, after)[0]
    figures["record_start_us"] = start * 1e6
    figures["periods_before_record"] = (start - RESET_RELEASE) / record.PERIOD

    # boosted line levels over the record
    names = ["time", *(f"v(xdut.{line})" for line in record.LINES)]
    table = wrdata.drop_repeated_times(wrdata.read(folder / "lines.txt", names))
    least, greatest, _ = lines.level_range(table["time"], {name: table[name] for name in names[1:]}, start)
    figures["line_level_min_v"] = least
    figures["line_level_max_v"] = greatest

    # cost and stress from the log
    log = (folder / "run.log").read_text(errors="replace")
    seconds, points, _ = runlog.cost(log)
    periods = (RUN_END - PD_FALL) / record.PERIOD
    figures["cpu_s_per_period"] = seconds / periods
    figures["points_per_period"] = points / periods
    figures["soa_reports"], _, figures["soa_worst_excess_v"] = soa.count(log, "xsoaprobe")

    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main()
