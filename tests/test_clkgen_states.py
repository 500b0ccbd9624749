# ============================================================================
# test_clkgen_states.py  --  divider start-up from all eight counter states
# ============================================================================
"""zp_clkgen must reach its six-state Johnson sequence from any start state."""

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
EDGES = 14
SETTLE_EDGES = 3
INVALID = {(0, 1, 0), (1, 0, 1)}
KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2"


def deck(work, state):
    """clk starts high, so the masters hold the preset state until its first fall."""
    bits = [(state >> 2) & 1, (state >> 1) & 1, state & 1]
    models = KIT / "libs.tech/ngspice/models"
    ics = []
    for index, bit in enumerate(bits):
        ics += [f"v(xgen.m{index})={SUPPLY * bit:g}", f"v(xgen.mq{index})={SUPPLY * (1 - bit):g}"]
    ics += ["v(xgen.mk)=0", f"v(xgen.mqk)={SUPPLY:g}", "v(xgen.mp)=0", f"v(xgen.mqp)={SUPPLY:g}"]
    outputs = " ".join(f"o{index}" for index in range(23))
    lines = ["* clkgen_state.sp  zp_clkgen from one preset counter state",
             f".lib {models}/cornerMOSlv.lib mos_tt",
             f".lib {models}/cornerRES.lib res_typ",
             f".lib {models}/cornerCAP.lib cap_typ",
             ".temp 27",
             ".include zp_clkgen.spice",
             f".include {KIT}/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice",
             ".option num_threads=1 method=gear",
             f"vdd vdd 0 {SUPPLY}",
             f"vclk clks 0 pulse({SUPPLY} 0 {TCLK / 2:g} 50p 50p {TCLK / 2 - 50e-12:g} {TCLK:g})",
             "rclk clks clk 50",
             "vpd pd 0 0",
             f"vbok bias_ok 0 {SUPPLY}",
             "vdl dl_rst 0 0",
             f"xgen vdd 0 clk pd bias_ok dl_rst {outputs} zp_clkgen",
             *[f"cl{index} o{index} 0 20f" for index in range(23)],
             ".ic " + " ".join(ics),
             ".control",
             "save v(xgen.m0) v(xgen.m1) v(xgen.m2)",
             f"tran 50p {(EDGES + 1) * TCLK:g} 0 0.2n",
             f"wrdata state{state}.txt v(xgen.m0) v(xgen.m1) v(xgen.m2)",
             "quit", ".endc", ".end"]
    (work / f"state{state}.sp").write_text("\n".join(lines) + "\n")


def simulate(work, state, env):
    deck(work, state)
    run = subprocess.run(["ngspice", "-b", f"state{state}.sp"], cwd=work, env=env,
                         capture_output=True, text=True, timeout=1800)
    table = work / f"state{state}.txt"
    if run.returncode != 0 or not table.is_file():
        return None, f"ngspice failed from state {state}:\n{run.stdout[-1500:]}\n{run.stderr[-1500:]}"
    data = np.loadtxt(table)
    if data.ndim != 2 or data.shape[1] != 6:
        return None, f"garbled ngspice output from state {state}"
    return (data[:, 0], [data[:, 1], data[:, 3], data[:, 5]]), None


@pytest.fixture(scope="module")
def waveforms(tmp_path_factory):
    work = tmp_path_factory.mktemp("clkgen_states")
    for tool in ("ngspice", "xschem"):
        if shutil.which(tool) is None:
            pytest.fail(f"{tool} is not installed")
    shutil.copy(KIT / "libs.tech/ngspice/.spiceinit", work / ".spiceinit")
    netlist("zp_clkgen", work)
    env = dict(os.environ, PDK="ihp-sg13g2", PDK_ROOT=str(KIT.parent))
    with ThreadPoolExecutor(max_workers=int(os.environ.get("SPICE_JOBS", "2"))) as pool:
        results = list(pool.map(lambda state: simulate(work, state, env), range(8)))
    errors = [error for _, error in results if error]
    if errors:
        pytest.fail("\n".join(errors))
    return [result for result, _ in results]


def states_before_edges(time, bits):
    """Master state just before each rising clk edge."""
    states = []
    for edge in range(1, EDGES + 1):
        index = np.searchsorted(time, edge * TCLK - 0.3e-9)
        states.append(tuple(int(bit[index] > SUPPLY / 2) for bit in bits))
    return states


def is_johnson_cycle(states):
    """Every state valid, one bit changing per edge, and a period of six edges."""
    if any(state in INVALID for state in states):
        return False
    if any(sum(a != b for a, b in zip(first, second)) != 1 for first, second in zip(states, states[1:])):
        return False
    return all(states[index] == states[index + 6] for index in range(len(states) - 6))


def test_checker_rejects_a_two_state_loop():
    assert not is_johnson_cycle([(0, 1, 0), (1, 0, 1)] * 5)
    assert is_johnson_cycle([(0, 0, 0), (1, 0, 0), (1, 1, 0), (1, 1, 1), (0, 1, 1), (0, 0, 1)] * 2)


@pytest.mark.parametrize("state", range(8))
def test_divider_reaches_its_sequence(waveforms, state):
    time, bits = waveforms[state]
    states = states_before_edges(time, bits)
    assert is_johnson_cycle(states[SETTLE_EDGES:]), f"from {state:03b}: {states}"
