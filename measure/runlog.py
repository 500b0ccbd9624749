# ==============================================================================
# runlog.py  figures that ngspice prints into a run log
# ==============================================================================
"""CPU time and time points printed by `rusage time traniter tranpoints`."""

import re

from .wrdata import MeasureError

ANALYSIS = re.compile(r"^Total analysis time \(seconds\) = ([0-9.eE+-]+)", re.M)
POINTS = re.compile(r"^Transient timepoints = (\d+)", re.M)
ITERATIONS = re.compile(r"^Transient iterations = (\d+)", re.M)


def cost(text):
    """(CPU seconds of the analysis, transient time points, Newton iterations) from the last rusage print."""
    found = [pattern.findall(text) for pattern in (ANALYSIS, POINTS, ITERATIONS)]
    if not all(found):
        raise MeasureError("the run log holds no rusage print of time, traniter and tranpoints")
    seconds, points, iterations = float(found[0][-1]), int(found[1][-1]), int(found[2][-1])
    if seconds <= 0 or points <= 0:
        raise MeasureError("the rusage print shows no analysis")
    return seconds, points, iterations
