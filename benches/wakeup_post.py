#!/usr/bin/env python3
# ==============================================================================
# wakeup_post.py  figures of the wake-up bench run
# ==============================================================================
import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from measure import lines as line_levels  # noqa: E402
from measure import record, runlog, settling, soa, wrdata  # noqa: E402
from measure.wrdata import MeasureError  # noqa: E402

PD_FALL = 0.5e-6
RUN_END = 3e-6
PERIOD = 50e-9
CURRENT_TOLERANCE = 0.005
COMMON_MODE_TOLERANCE = 5e-3


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    columns = wrdata.drop_repeated_times(wrdata.read(folder / "wakeup.txt", ["time", "i(vdd)", "v(outp)", "v(outn)", "v(bias_ok)"]))
    time = columns["time"]
    current = -columns["i(vdd)"]
    common_mode = (columns["v(outp)"] + columns["v(outn)"]) / 2

    # supply current, powered down and running
    powered_down = settling.period_means(time, current, PD_FALL - 4 * PERIOD, PERIOD, 4)
    running = settling.period_means(time, current, RUN_END - 10 * PERIOD, PERIOD, 10)

    # wake-up: period means from the release of pd
    count = int(round((RUN_END - PD_FALL) / PERIOD)) - 1
    currents = settling.period_means(time, current, PD_FALL, PERIOD, count)
    modes = settling.period_means(time, common_mode, PD_FALL, PERIOD, count)
    ends = PD_FALL + PERIOD * np.arange(1, count + 1)
    settled = currents[-1]
    # a run that has not settled by its end gives no wake-up figure, so the
    # wakeup row fails; the supply and stress figures below still stand
    try:
        woken = settling.wake_time(ends, [currents, modes], [CURRENT_TOLERANCE * abs(settled), COMMON_MODE_TOLERANCE])
    except MeasureError as error:
        woken = None
        print(f"wakeup_post: no wake_us: {error}")

    # boosted line against the lowest switched node, from the waveforms
    nodes = ["v(inp)", "v(inn)", "v(outp)", "v(outn)"] + [f"v(xdut.{node})" for node in record.SWITCHED_NODES]
    lines = [f"v(xdut.{line})" for line in record.LINES]
    table = wrdata.drop_repeated_times(wrdata.read(folder / "stress.txt", ["time", *nodes, *lines]))
    stress, highest = record.stress(table, nodes, lines)
    level_min, level_max, _ = line_levels.level_range(table["time"], {name: table[name] for name in lines},
                                                      RUN_END - 10 * PERIOD)

    log = (folder / "run.log").read_text(errors="replace")
    seconds, _, _ = runlog.cost(log)
    reports, _, excess = soa.count(log, "xsoaprobe")

    figures = {} if woken is None else {"wake_us": (woken - PD_FALL) * 1e6}
    figures.update({
        "idd_run_ma": float(np.mean(running)) * 1e3,
        "idd_pd_ua": float(np.mean(powered_down)) * 1e6,
        "output_cm_v": float(modes[-1]),
        "output_cm_drift_mv": float(modes[-1] - modes[-11]) * 1e3,
        "soa_reports": reports,
        "line_high_v": highest,
        "line_level_min_v": level_min,
        "line_level_max_v": level_max,
        "switch_stress_v": stress,
        "soa_worst_excess_v": excess,
        "cpu_s_per_period": seconds / ((RUN_END - PD_FALL) / PERIOD),
    })
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main()
