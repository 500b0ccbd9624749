#!/usr/bin/env python3
# ==============================================================================
# plot_spectrum.py  output spectrum of an SFDR bench run
# ==============================================================================
"""Plots the point-read and slot-averaged output spectra of one sfdr run folder."""

import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from measure import record, wrdata  # noqa: E402

RESET_RELEASE = 1.55e-6
RUNNING_PERIODS = 24


def main(run_folder, path, vdd=1.2):
    names = ["time", "v(inp)", "v(inn)", "v(outp)", "v(outn)", "v(dac_clk)", "v(xdut.kc)"]
    columns = wrdata.drop_repeated_times(wrdata.read(Path(run_folder) / "sfdr.txt", names))
    point, average, _ = record.tone_spectra(columns, vdd / 2, RESET_RELEASE + RUNNING_PERIODS * record.PERIOD)
    frequency = np.arange(len(point.levels_dbc)) / (record.RECORD_PERIODS * record.PERIOD) / 1e6
    figure, axes = plt.subplots(figsize=(7, 3.6))
    floor = -120
    for spectrum, label, color in ((average, "slot average", "0.6"), (point, "read 0.2 ns before kc falls", "black")):
        levels = np.maximum(spectrum.levels_dbc, floor)
        axes.vlines(frequency[1:], floor, levels[1:], color=color, linewidth=1.2, label=label)
    axes.set_xlabel("frequency (MHz)")
    axes.set_ylabel("level (dBc)")
    axes.set_xlim(0, 30)
    axes.set_ylim(floor, 5)
    axes.set_title(f"output spectrum, SFDR {min(point.sfdr_dbc, average.sfdr_dbc):.1f} dBc", fontsize=10)
    axes.legend(fontsize=8, loc="upper right")
    axes.grid(color="0.9")
    figure.tight_layout()
    figure.savefig(path, dpi=90)


if __name__ == "__main__":
    if len(sys.argv) < 3:
        sys.exit("usage: plot_spectrum.py RUN_FOLDER OUTPUT.png")
    main(sys.argv[1], sys.argv[2])
