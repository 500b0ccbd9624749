#!/usr/bin/env python3
# ==============================================================================
# stability_post.py  phase margins of the stability bench run
# ==============================================================================
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from measure import margin, wrdata  # noqa: E402

GROUPS = {
    "pm_sd_deg": ["sd_predict", "sd_correct"],
    "pm_adb_deg": ["adb_predict", "adb_correct"],
    "pm_acc_deg": ["acc_predict", "acc_correct"],
    "pm_cm_min_deg": ["cm_sd", "cm_adb", "cm_acc"],
}


def loop_margin(folder, loop):
    columns = wrdata.read(folder / f"loop_{loop}.txt", ["frequency", "loop_re", "loop_im"])
    loop_gain = columns["loop_re"] + 1j * columns["loop_im"]
    return margin.phase_margin(columns["frequency"], loop_gain)


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])

    # A loop that cannot be measured is reported and its group gets no figure,
    # so that row fails while the others are still judged.
    for group, loops in GROUPS.items():
        margins = []
        for loop in loops:
            try:
                phase, crossover, _ = loop_margin(folder, loop)
            except wrdata.MeasureError as error:
                print(f"Error: loop {loop}: {error}")
                continue
            margins.append(phase)
            print(f"pm_{loop}_deg = {phase:.4g}")
            print(f"fc_{loop}_mhz = {crossover / 1e6:.4g}")
        if len(margins) == len(loops):
            print(f"{group} = {min(margins):.4g}")



if __name__ == "__main__":
    main()
