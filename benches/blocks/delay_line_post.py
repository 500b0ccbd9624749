#!/usr/bin/env python3
# ==============================================================================
# delay_line_post.py  stage errors and slot common modes from delay_line.sp
# ==============================================================================
"""Reads an ngspice log of delay_line.sp (file argument or stdin).

Each stage is fitted over the run as y[m+1] = (1 + alpha) u[m] + beta u[m-1] + c,
where u is the stage input (for the summer, the ideal sum of its drawn taps), and
the error at the tone is alpha + beta exp(-j theta).
"""

import re
import sys

import numpy as np

TONE = 2.1875e6
INPUT_RATE = 20e6
PERIOD = 50e-9
# drawn ratios to C_F (model/coeffs.py), signs restored
TAPS = np.array([-4.4562, 6.0400, -2.9377, 0.9148]) / 10.0
X_GAIN = 5.0 / 10.0
FIRST = 16           # periods after the reset, left out of the fit


def fail(message):
    print(f"delay_line_post: {message}", file=sys.stderr)
    sys.exit(1)


def fit(stage_in, stage_out):
    """Least squares of out[m+1] on in[m], in[m-1] and a constant."""
    m = np.arange(FIRST, len(stage_in) - 1)
    rows = np.column_stack([stage_in[m], stage_in[m - 1], np.ones(len(m))])
    solution, *_ = np.linalg.lstsq(rows, stage_out[m + 1], rcond=None)
    gain, beta, _ = solution
    return gain - 1.0, beta


def main():
    text = open(sys.argv[1]).read() if len(sys.argv) > 1 else sys.stdin.read()
    rows = []
    for line in text.splitlines():
        if line.startswith("S "):
            fields = line.split()
            if len(fields) != 16:
                fail(f"garbled sample line: {line!r}")
            try:
                rows.append([float(v) for v in fields[1:]])
            except ValueError:
                fail(f"garbled sample line: {line!r}")
    if len(rows) < FIRST + 10:
        fail(f"only {len(rows)} sample lines")
    data = np.array(rows)
    x, taps = data[:, 1], data[:, 2:6]
    correct_cm, predict_cm = data[:, 6:10], data[:, 10:14]
    early = data[:, 14]

    # stage inputs at period m and outputs at m+1
    ideal = X_GAIN * x - taps @ TAPS
    stages = [("sum", ideal, taps[:, 0]), ("adb2", taps[:, 0], taps[:, 1]),
              ("adb3", taps[:, 1], taps[:, 2]), ("adb4", taps[:, 2], taps[:, 3])]
    theta = 2 * np.pi * TONE / INPUT_RATE
    for name, stage_in, stage_out in stages:
        alpha, beta = fit(stage_in, stage_out)
        tone = alpha + beta * np.exp(-1j * theta)
        print(f"{name}_err_steady = {alpha + beta:.3e}")
        print(f"{name}_err_alternating = {alpha - beta:.3e}")
        print(f"{name}_err_tone = {abs(tone):.3e}")
        print(f"{name}_err_tone_deg = {np.degrees(np.angle(tone)):.1f}")

    # t1 movement over the last 4 ns of phi2, relative to the 0.3 V peak
    drift = np.abs(taps[FIRST:, 0] - early[FIRST:]).max() / 0.3
    print(f"t1_last_4ns_rel = {drift:.2e}")

    # common mode over the last half of the run, each slot
    half = len(data) // 2
    for k in range(4):
        correct = correct_cm[half:, k].mean()
        predict = predict_cm[half:, k].mean()
        print(f"t{k + 1}_cm_correct_v = {correct:.4f}")
        print(f"t{k + 1}_cm_predict_v = {predict:.4f}")
        print(f"t{k + 1}_cm_slot_step_mv = {1e3 * (correct - predict):.2f}")

    cpu = re.search(r"Total analysis time \(seconds\) = ([0-9.eE+-]+)", text)
    if cpu is None:
        fail("no rusage time in the log")
    print(f"cpu_s_per_period = {float(cpu.group(1)) / (len(rows) + 1):.2f}")


if __name__ == "__main__":
    main()
