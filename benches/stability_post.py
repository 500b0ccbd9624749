#!/usr/bin/env python3
# ==============================================================================
# stability_post.py  phase margins of the stability bench run
# ==============================================================================
import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from measure import margin, wrdata  # noqa: E402

ROWS = {
    "pm_sd_deg": ["sd_predict", "sd_correct"],
    "pm_adb_deg": ["db2_predict", "db2_correct", "db3_predict", "db3_correct"],
    "pm_acc_deg": ["acc_predict", "acc_correct"],
    "pm_cm_min_deg": ["cm_sd", "cm_db2", "cm_db3", "cm_acc"],
}
GAIN_FREQUENCY = 100e3
COLUMNS = ["frequency", "vx_re", "vx_im", "ix_re", "ix_im", "vg_re", "vg_im", "vy_re", "vy_im"]


def runs(folder, loop):
    """Node voltage, source current and network gain of both injections."""
    tables = [wrdata.read(folder / f"{loop}_{run}.txt", COLUMNS) for run in ("v", "i")]
    if not np.allclose(tables[0]["frequency"], tables[1]["frequency"]):
        raise wrdata.MeasureError(f"{loop}: the two injection runs have different sweeps")
    v1, i1, v2, i2 = (table[f"{name}_re"] + 1j * table[f"{name}_im"] for table in tables for name in ("vx", "ix"))
    beta = (tables[0]["vg_re"] + 1j * tables[0]["vg_im"]) / (tables[0]["vy_re"] + 1j * tables[0]["vy_im"])
    return tables[0]["frequency"], margin.tian(v1, i1, v2, i2), beta


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    for row, loops in ROWS.items():
        margins = {}
        for loop in loops:
            try:
                frequency, loop_gain, beta = runs(folder, loop)
                phase, crossover, _ = margin.phase_margin(frequency, loop_gain)
            except wrdata.MeasureError as error:
                # a loop with no margin leaves its own row without a figure, and only that row fails
                print(f"loop {loop} has no margin: {error}")
                margins[loop] = None
                continue
            margins[loop] = phase
            print(f"pm_{loop}_deg = {phase:.4g}")
            print(f"fc_{loop}_mhz = {crossover / 1e6:.4g}")
            if not loop.startswith("cm_"):
                index = np.argmin(np.abs(frequency - GAIN_FREQUENCY))
                print(f"a0_{loop}_db = {20 * np.log10(abs(loop_gain[index] / beta[index])):.4g}")

        try:
            _, least = margin.least(margins)
        except wrdata.MeasureError as error:
            print(f"{row} has no figure: {error}")
            continue
        print(f"{row} = {least:.4g}")


if __name__ == "__main__":
    main()
