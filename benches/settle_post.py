#!/usr/bin/env python3
# ==============================================================================
# settle_post.py  accumulator step settling of the settle bench run
# ==============================================================================
import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from measure import settling, wrdata  # noqa: E402

SLOT = 50e-9 / 6
STEP_SLOT = 200e-9 + SLOT
FINAL_AT = 250e-9 + 2 * SLOT - 0.2e-9
READ_EARLY = 0.2e-9
TOLERANCE = 1e-3


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    columns = wrdata.read(folder / "settle.txt", ["time", "v(outp)", "v(outn)"])
    time = columns["time"]
    output = columns["v(outp)"] - columns["v(outn)"]
    before = float(np.interp(STEP_SLOT - READ_EARLY, time, output))
    final = float(np.interp(FINAL_AT, time, output))
    step = final - before
    if abs(step) < 0.4:
        raise SystemExit(f"Error: the output stepped {step:.4g} V, not the 0.5 V step")
    end = STEP_SLOT + SLOT - READ_EARLY
    residual = float(np.interp(end, time, output)) - final
    print(f"step_v = {step:.6g}")
    print(f"residual_at_slot_end_pct = {100 * residual / abs(step):.6g}")
    try:
        found = settling.settle_time(time, output, STEP_SLOT, end, TOLERANCE * abs(step), final=final)
    except wrdata.MeasureError as error:
        raise SystemExit(f"Error: the step does not settle to 0.1% within its correct slot ({error})") from None
    print(f"settle_ns = {found * 1e9:.6g}")


if __name__ == "__main__":
    main()
