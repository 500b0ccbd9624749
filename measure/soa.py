# ==============================================================================
# soa.py  safe-operating-area reports of the kit's PSP model
# ==============================================================================
"""Counts the lines that PSP prints, with SWSOA = 1, for each terminal voltage past its limit.

Each report names the instance, for example
"OSDI(debug) n.xdut.xb1.xmp.nsg13_lv_pmos: PSP103VA: Vgb=1.607 has exceeded Vgb_max=1.6".
The bench drives one probe device past the limit on purpose, so a count of zero
from a check that never ran cannot pass. Only reports after the transient's
initial solution count: the Newton iterations of the operating point visit
voltages that the circuit never holds.
"""

import re

from .wrdata import MeasureError

START = "Initial Transient Solution"
REPORT = re.compile(r"^OSDI\(debug\)\s+(\S+):\s+\S+:\s+(\w+)=([-+0-9.eE]+) has exceeded (\w+)=([-+0-9.eE]+)", re.M)


def count(text, probe):
    """(reports from the design, reports from the probe, worst excess in volts over the design's reports)."""
    start = text.find(START)
    if start < 0:
        raise MeasureError("the log holds no initial transient solution, so no transient ran")
    design, probed, worst = 0, 0, 0.0
    for match in REPORT.finditer(text, start):
        instance, value, limit = match[1].lower(), float(match[3]), float(match[5])
        if f".{probe.lower()}." in f".{instance}":
            probed += 1
            continue
        design += 1
        worst = max(worst, abs(value) - abs(limit))
    if probed == 0:
        raise MeasureError(f"the probe {probe} reported nothing, so the SOA check did not run")
    return design, probed, worst
