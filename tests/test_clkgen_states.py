# ============================================================================
# test_clkgen_states.py  --  divider start-up from all eight counter states
# ============================================================================
"""zp_clkgen must reach its six-state sequence from any start state."""

import os
import shutil
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tools"))

from netlist import netlist  # noqa: E402

SUPPLY = 1.2
TCLK = 8.3333e-9
PERIODS = 10
SETTLE_EDGES = 3

# Johnson sequence (q0 q1 q2) for slots c0 .. c5
SEQUENCE = [(1, 0, 0), (1, 1, 0), (1, 1, 1), (0, 1, 1), (0, 0, 1), (0, 0, 0)]


def _slave_ic(instance, flop, level):
    """Node set that holds a dfrbp_1 slave latch (and Q) at the given level."""
    high, low = (SUPPLY, 0.0) if level else (0.0, SUPPLY)
    path = f"{instance}.{flop}"
    return [f"v({path}.net5)={high:g}", f"v({path}.net2)={low:g}", f"v({path}.net1)={low:g}"]


def _deck(work, state):
    bits = [(state >> 2) & 1, (state >> 1) & 1, state & 1]
    inst = "xgen"
    outs = " ".join(["dac"] + [f"line{i}" for i in range(28)])
    ics = []
    for flop, bit in zip(("xq0", "xq1", "xq2"), bits):
        ics += _slave_ic(inst, flop, bit)
    ics += _slave_ic(inst, "xpf", 0)
    saves = [f"{inst}.q0", f"{inst}.q1", f"{inst}.q2"]
    lines = ["* ============================================================================",
             "* clkgen_state.sp  --  zp_clkgen from one preset counter state",
             "* ============================================================================",
             ".lib cornerMOSlv.lib mos_tt",
             ".temp 27",
             ".include zp_clkgen.spice",
             ".include sg13g2_stdcell.spice",
             ".option num_threads=1 method=gear",
             f"vdd vdd 0 {SUPPLY}",
             f"vclk clks 0 pulse(0 {SUPPLY} {TCLK:g} 50p 50p {TCLK / 2 - 50e-12:g} {TCLK:g})",
             "rclk clks clk 50",
             "vpd pds 0 0",
             "rpd pds pd 250",
             f"vbok boks 0 {SUPPLY}",
             "rbok boks bias_ok 250",
             f"{inst} vdd 0 clk pd bias_ok {outs} zp_clkgen",
             "cdac dac 0 50f",
             "* booster inputs, about 12 fF each",
             *[f"cl{i} line{i} 0 12f" for i in range(28)],
             ".ic " + " ".join(ics),
             ".control",
             "save " + " ".join(saves),
             f"tran 100p {(PERIODS + 1) * TCLK:g}",
             f"wrdata state{state}.txt " + " ".join(f"v({name})" for name in saves),
             "quit", ".endc", ".end"]
    (work / f"state{state}.sp").write_text("\n".join(lines) + "\n")
    return saves


def _simulate(work, state, env):
    saves = _deck(work, state)
    run = subprocess.run(["ngspice", "-b", f"state{state}.sp"], cwd=work, env=env,
                         capture_output=True, text=True, timeout=1800)
    table = work / f"state{state}.txt"
    if run.returncode != 0 or not table.is_file():
        return None, f"ngspice failed from state {state}:\n{run.stdout[-1500:]}\n{run.stderr[-1500:]}"
    data = np.loadtxt(table)
    if data.ndim != 2 or data.shape[1] != 2 * len(saves):
        return None, f"garbled ngspice output from state {state}"
    return (data[:, 0], {name.split(".")[-1]: data[:, 2 * i + 1] for i, name in enumerate(saves)}), None


@pytest.fixture(scope="module")
def waveforms(tmp_path_factory):
    work = tmp_path_factory.mktemp("clkgen_states")
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not installed")
    if shutil.which("xschem") is None:
        pytest.fail("xschem is not installed")
    pdk_root = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
    shutil.copy(pdk_root / "ihp-sg13g2/libs.tech/ngspice/.spiceinit", work / ".spiceinit")
    netlist("zp_clkgen", work)
    env = dict(os.environ, PDK="ihp-sg13g2", PDK_ROOT=str(pdk_root))

    # single-threaded runs, two at a time unless SPICE_JOBS says fewer
    with ThreadPoolExecutor(max_workers=int(os.environ.get("SPICE_JOBS", "2"))) as pool:
        results = list(pool.map(lambda state: _simulate(work, state, env), range(8)))
    errors = [error for _, error in results if error]
    if errors:
        pytest.fail("\n".join(errors))
    return [result for result, _ in results]


def _states_before_edges(time, wave):
    """Counter state just before each rising clk edge."""
    states = []
    for edge in range(1, PERIODS + 1):
        index = np.searchsorted(time, edge * TCLK - 0.3e-9)
        bits = tuple(int(wave[bit][index] > SUPPLY / 2) for bit in ("q0", "q1", "q2"))
        states.append(bits)
    return states


def _follows_sequence(states):
    if states[0] not in SEQUENCE:
        return False
    start = SEQUENCE.index(states[0])
    return all(state == SEQUENCE[(start + i) % 6] for i, state in enumerate(states))


@pytest.mark.parametrize("state", range(8))
def test_reaches_sequence(waveforms, state):
    time, wave = waveforms[state]
    states = _states_before_edges(time, wave)
    start = tuple((state >> shift) & 1 for shift in (2, 1, 0))
    assert states[0] == start, f"start state {start} not set, read {states[0]}"
    assert _follows_sequence(states[SETTLE_EDGES:]), f"from {start}: {states}"


def test_unused_states_leave():
    """Checker must reject a two-state loop and accept a valid run."""
    stuck = [(0, 1, 0), (1, 0, 1)] * 4
    assert not _follows_sequence(stuck)
    assert _follows_sequence(SEQUENCE[3:] + SEQUENCE[:4])
    assert not _follows_sequence(list(reversed(SEQUENCE)))
