#!/usr/bin/env python3
# ============================================================================
# phases_check.py  runs phases.sp and checks every boosted line
# ============================================================================
"""Non-overlap, advance, levels, stress, currents and line patterns."""

import argparse
import os
import shutil
import subprocess
import sys
import time
from pathlib import Path

import numpy as np

HERE = Path(__file__).resolve().parent
sys.path.insert(0, str(HERE))
sys.path.insert(0, str(HERE.parents[1] / "tools"))

from phases_lines import (LINES, TCLK, FIRST_EDGE, read_raw, crossings, non_overlap, advance,  # noqa: E402
                          high_levels, transition_times, device_stress)
from netlist import netlist  # noqa: E402

CORNERS = {
    #  name         mos       cap       temp  supply  reference
    "tt":         ("mos_tt", "cap_typ",  27,  1.20,   0.50),
    "ss_cold":    ("mos_ss", "cap_wcs", -20,  1.08,   0.50),
    "ff_hot":     ("mos_ff", "cap_bcs",  85,  1.32,   0.50),
    "ss_cold_hv": ("mos_ss", "cap_wcs", -20,  1.32,   0.50),
}
BIAS_OK_TIME = 20e-9
STRESS_BOOSTERS = ["p1", "te", "e2", "d0", "kp", "kc", "o2a", "k5e"]
BOOSTER_NODES = ["inb", "d", "a", "m", "u", "x", "y", "n"]

# slots (c0 .. c5) in which each line is high, per period parity (even: pp high)
EVERY = {"p1": {0, 1, 2}, "p2": {3, 4, 5}, "p1a": {0, 1, 2}, "p2a": {3, 4, 5}, "s1": {4, 5}, "s1a": {4, 5},
         "k0": {0}, "k1": {1}, "k2": {2}, "k3": {3}, "d0": {0, 1}, "d1": {2, 3}, "kp": {0, 2, 4},
         "kc": {1, 3, 5}, "dac_clk": {1, 2, 3}}
EVEN = {"e1": {0, 1, 2}, "e2": {3, 4, 5}, "e2a": {3, 4, 5}, "te": set(range(6)), "k4e": {4}, "k5e": {5},
        "d2e": {4, 5}}
ODD = {"o1": {0, 1, 2}, "o2": {3, 4, 5}, "o2a": {3, 4, 5}, "to": set(range(6)), "k4o": {4}, "k5o": {5},
       "d2o": {4, 5}}
SLOT_OF_STATE = {(1, 0, 0): 0, (1, 1, 0): 1, (1, 1, 1): 2, (0, 1, 1): 3, (0, 0, 1): 4, (0, 0, 0): 5}


def expected(line, slot, even):
    if line in EVERY:
        return slot in EVERY[line]
    if line in EVEN:
        return even and slot in EVEN[line]
    return (not even) and slot in ODD[line]


# ---------------------------------------------------------------- checks
def patterns(time_axis, column, supply, start):
    """Compare every line at mid-slot with the table, and look for pulses in its low slots."""
    errors, glitch = [], (0.0, "")
    edges = FIRST_EDGE + TCLK * np.arange(int((time_axis[-1] - FIRST_EDGE) / TCLK))
    slots = []
    for edge in edges[edges >= start]:
        if edge + TCLK > time_axis[-1]:
            break
        index = np.searchsorted(time_axis, edge + 0.6 * TCLK)
        state = tuple(int(column[f"v(xgen.q{bit})"][index] > supply / 2) for bit in range(3))
        if state not in SLOT_OF_STATE:
            errors.append(f"unused state {state} at {edge * 1e9:.1f} ns")
            continue
        even = column["v(xgen.pp)"][index] > supply / 2
        slots.append((edge, SLOT_OF_STATE[state], even))
    for line in LINES + ["dac_clk"]:
        wave = column[f"v(b{line})"] if line != "dac_clk" else column["v(dac_clk)"]
        states = [expected(line, slot, even) for _, slot, even in slots]
        for position, (edge, slot, even) in enumerate(slots):
            level = np.interp(edge + 0.6 * TCLK, time_axis, wave)
            if (level > 0.9 * supply) != states[position] or (0.1 * supply < level < 0.9 * supply):
                errors.append(f"{line} at c{slot} ({'even' if even else 'odd'}) reads {level:.2f} V")
            # a slot that is low, with low neighbours, must stay low throughout
            if 0 < position < len(slots) - 1 and not any(states[position - 1:position + 2]):
                window = (time_axis >= edge) & (time_axis < edge + TCLK)
                peak = float(wave[window].max())
                if peak > glitch[0]:
                    glitch = (peak, f"{line} c{slot}")
    return slots, errors, glitch


def logic_glitch(time_axis, column, slots):
    """Largest pulse on a generator output within a slot where its boosted line stays low."""
    worst = (0.0, "")
    for line in LINES:
        states = [expected(line, slot, even) for _, slot, even in slots]
        for position, (edge, slot, _) in enumerate(slots[1:-1], start=1):
            if not any(states[position - 1:position + 2]):
                window = (time_axis >= edge) & (time_axis < edge + TCLK)
                peak = float(column[f"v({line})"][window].max())
                if peak > worst[0]:
                    worst = (peak, f"{line} c{slot}")
    return worst


# ---------------------------------------------------------------- run
def prepare(corner, work, stop_ns):
    mos, cap, temp, supply, reference = CORNERS[corner]
    work = Path(work)
    work.mkdir(parents=True, exist_ok=True)
    pdk_root = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
    shutil.copy(pdk_root / "ihp-sg13g2/libs.tech/ngspice/.spiceinit", work / ".spiceinit")
    shutil.copy(pdk_root / "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice", work)
    deck = (HERE / "phases.sp").read_text()
    if stop_ns:
        deck = deck.replace("tran 1n 1200n", f"tran 1n {stop_ns}n")
    (work / "phases.sp").write_text(deck)
    (work / "corner.inc").write_text(
        f".lib cornerMOSlv.lib {mos}\n.lib cornerCAP.lib {cap}\n.temp {temp}\n"
        f".param supply={supply} vicm_level={reference} tclk={TCLK:.5g}\n")
    for cell in ("zp_clkgen", "zp_boost"):
        netlist(cell, work)
    return work


def run(corner, work, stop_ns):
    work = prepare(corner, work, stop_ns)
    raw = work / "phases.raw"
    if raw.exists():
        raw.unlink()
    env = dict(os.environ, PDK="ihp-sg13g2")
    started = time.time()
    result = subprocess.run(["ngspice", "-b", "phases.sp"], cwd=work, env=env,
                            capture_output=True, text=True, timeout=7200)
    wall = time.time() - started
    (work / "ngspice.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0 or not raw.exists():
        raise RuntimeError(f"ngspice failed in {work}")
    figures = analyse(work, corner)
    figures["wall_s"] = wall
    return figures


def analyse(work, corner):
    supply = CORNERS[corner][3]
    names, data = read_raw(Path(work) / "phases.raw")
    column = {name: data[:, i] for i, name in enumerate(names)}
    time_axis = column["time"]
    start = FIRST_EDGE + 6 * TCLK
    lines = {name: column[f"v(b{name})"] for name in LINES}

    nodes = {}
    for line in STRESS_BOOSTERS:
        booster = f"xb_{line}"
        nodes[f"{booster}:vdd"] = np.full_like(time_axis, supply)
        nodes[f"{booster}:in"] = column[f"v({line})"]
        nodes[f"{booster}:out"] = column[f"v(b{line})"]
        nodes[f"{booster}:vicm"] = column["v(vicm)"]
        for node in BOOSTER_NODES:
            nodes[f"{booster}.{node}"] = column[f"v({booster}.{node})"]
    boost_text = (Path(work) / "zp_boost.spice").read_text()
    stress = max(device_stress(boost_text, nodes, f"xb_{line}") + (line,) for line in STRESS_BOOSTERS)

    window = (time_axis >= start) & (time_axis < start + 12 * TCLK)
    span = time_axis[window]
    current = {}
    for source in ("vddc", "vddb", "vref"):
        wave = -column[f"i({source})"][window]
        current[source] = np.trapezoid(wave, span) / (span[-1] - span[0])

    # lines must stay low through the supply ramp and while bias_ok is low
    quiet = time_axis < BIAS_OK_TIME
    powerup_peak = max(wave[quiet].max() for wave in lines.values())
    slots, errors, glitch = patterns(time_axis, column, supply, start)
    levels = high_levels(time_axis, lines, start)
    figures = {
        "corner": corner,
        "slots_checked": len(slots),
        "pattern_errors": len(errors),
        "gap_ns": non_overlap(time_axis, lines, supply, start, time_axis[-1]) * 1e9,
        "advance_ns": advance(time_axis, lines, supply, start) * 1e9,
        "high_max_v": max(v[1] for v in levels.values()),
        "high_min_v": min(v[0] for v in levels.values()),
        "boost_min_v": min(v[0] for v in levels.values()) - supply,
        "boost_max_v": max(v[1] for v in levels.values()) - supply,
        "stress_v": stress[0],
        "stress_at": f"xb_{stress[2]}.{stress[1]}",
        "stress_limit_v": supply + 0.1,
        "powerup_max_v": powerup_peak,
        "low_slot_peak_v": glitch[0],
        "low_slot_peak_at": glitch[1],
        "logic_pulse_v": logic_glitch(time_axis, column, slots)[0],
        "logic_pulse_at": logic_glitch(time_axis, column, slots)[1],
        "vicm_min_v": float(column["v(vicm)"][time_axis > start].min()),
        "idd_clkgen_ma": current["vddc"] * 1e3,
        "idd_boost_ma": current["vddb"] * 1e3,
        "iref_ua": current["vref"] * 1e6,
    }
    for name in ("p1", "d0", "kp"):
        rise, fall = transition_times(time_axis, lines[name], supply, start)
        figures[f"rise_{name}_ns"] = rise * 1e9
        figures[f"fall_{name}_ns"] = fall * 1e9
    for message in errors[:20]:
        print("pattern:", message)
    return figures


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("corner", choices=sorted(CORNERS))
    parser.add_argument("work", help="run folder outside the repository")
    parser.add_argument("--stop-ns", type=int, default=0, help="shorter run for a quick look")
    parser.add_argument("--analyse-only", action="store_true")
    args = parser.parse_args()
    if args.analyse_only:
        figures = analyse(args.work, args.corner)
    else:
        figures = run(args.corner, args.work, args.stop_ns)
    for key, value in figures.items():
        print(f"{key:18s} {value:.4g}" if isinstance(value, float) else f"{key:18s} {value}")
    return 1 if figures["pattern_errors"] else 0


if __name__ == "__main__":
    sys.exit(main())
