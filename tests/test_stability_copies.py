# ==============================================================================
# test_stability_copies.py  opamp copies of the stability bench match the cells
# ==============================================================================
"""The stability bench copies each opamp with its CMFB node split into the sense
node (cmfb) and the tail-half gate (cmg), both brought out as ports. Joined
again, the copy must hold exactly the cell's devices."""

import re
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]


def subcircuit(text, name):
    match = re.search(rf"(?ims)^\.subckt\s+{name}\s+(.*?)$(.*?)^\.ends", text)
    if not match:
        raise AssertionError(f"no subcircuit {name}")
    header = match[1].split()
    ports = [word for word in header if "=" not in word]
    devices = set()
    for line in match[2].splitlines():
        line = line.strip()
        if line and not line.startswith("*"):
            devices.add(" ".join(line.split()).lower())
    return ports, devices


@pytest.mark.parametrize("cell", ["zp_ota", "zp_ota_acc"])
def test_copy_joins_back_to_the_cell(cell):
    netlist = ROOT / "build/netlists" / f"{cell}.spice"
    if not netlist.is_file():
        raise AssertionError("build/netlists is missing: run make netlists first")
    cell_ports, cell_devices = subcircuit(netlist.read_text(), cell)
    copy_ports, copy_devices = subcircuit((ROOT / "benches/stability.sp").read_text(), f"{cell}_probe")
    assert copy_ports == cell_ports + ["cmfb", "cmg"]
    joined = {re.sub(r"\bcmg\b", "cmfb", device) for device in copy_devices}
    assert joined == cell_devices
    assert any(re.search(r"\bcmg\b", device) for device in copy_devices)
