#!/usr/bin/env python3
# ==============================================================================
# sfdr_post.py  figures of the SFDR bench run
# ==============================================================================
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from measure import record, wrdata  # noqa: E402
from model import coeffs  # noqa: E402

PD_FALL = 50e-9
RECORD_DELAY = 2e-6


def design_gain_db():
    """Gain of the quantised coefficient set at the tone."""
    bprime, a_taps, x_gain = coeffs.quantised_coefficients(coeffs.capacitor_set())
    return coeffs.image_figures(bprime, a_taps, x_gain)["gain_db"]


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    vdd = float(os.environ["SIGNOFF_VDD"])

    # tone record
    names = ["time", "v(inp)", "v(inn)", "v(outp)", "v(outn)", "v(dac_clk)"]
    columns = wrdata.read(folder / "sfdr.txt", names)
    figures = record.tone_figures(columns, vdd / 2, PD_FALL + RECORD_DELAY, design_gain_db())

    # boosted-switch stress
    nodes = ["v(inp)", "v(inn)", "v(outp)", "v(outn)"] + [f"v(xdut.{node})" for node in record.SWITCHED_NODES]
    lines = [f"v(xdut.{line})" for line in record.LINES]
    table = wrdata.read(folder / "stress.txt", ["time", *nodes, *lines])
    figures["stress_v"], figures["line_high_v"] = record.stress(table, nodes, lines)
    figures["stress_margin_v"] = vdd + 0.1 - figures["stress_v"]

    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main()
