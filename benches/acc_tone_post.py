#!/usr/bin/env python3
# ==============================================================================
# acc_tone_post.py  figures of the accumulator tone bench run
# ==============================================================================
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from measure import lines, record, runlog, wrdata  # noqa: E402
from model import coeffs  # noqa: E402

RECORD_START = 1.9e-6
RECORD_PERIODS = 24
RUN_END = 3.25e-6


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])

    # gain at the tone
    names = ["time", "v(outp)", "v(outn)", "v(hold)", "v(kc)", *record.HELD_INPUTS]
    columns = wrdata.drop_repeated_times(wrdata.read(folder / "acc_tone.txt", names))
    bprime, _, _ = coeffs.quantised_coefficients(coeffs.capacitor_set())
    figures = record.accumulator_tone(columns, RECORD_START, RECORD_PERIODS, bprime)

    # boosted line levels over the record
    names = ["time", *(f"v({line})" for line in record.LINES)]
    table = wrdata.drop_repeated_times(wrdata.read(folder / "lines.txt", names))
    least, greatest, _ = lines.level_range(table["time"], {name: table[name] for name in names[1:]}, RECORD_START)
    figures["line_level_min_v"] = least
    figures["line_level_max_v"] = greatest

    # cost
    seconds, points, _ = runlog.cost((folder / "run.log").read_text(errors="replace"))
    figures["cpu_s_per_period"] = seconds / (RUN_END / record.PERIOD)
    figures["points_per_period"] = points / (RUN_END / record.PERIOD)

    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main()
