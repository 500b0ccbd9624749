#!/usr/bin/env python3
# ==============================================================================
# netlist.py  leaf-cell netlists from the xschem schematics
# ==============================================================================
"""Writes build/netlists/CELL.spice for each cell named.

A wrapper sheet places the cell's symbol once, so xschem writes the cell as a
.subckt carrying its symbol's default parameters. The file keeps the cell and
the subcircuits below it, less other leaf cells, which come from their own
files: a parent never redefines a child that is signed off on its own.
"""

import os
import re
import subprocess
import sys
import tempfile
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
SCHEMATICS = ROOT / "xschem"
LEAF_CELLS = ["zp_ota", "zp_ota_acc", "zp_bias", "zp_vboost", "zp_clkgen", "zp_boost", "zp_sumdelay", "zp_adb", "zp_acc"]


def subcircuits(text):
    """Each .subckt ... .ends block of a netlist by lower-case name, in order."""
    found = {}
    for match in re.finditer(r"(?ims)^\.subckt\s+(\S+).*?^\.ends\b[^\n]*", text):
        found.setdefault(match[1].lower(), match[0])
    return found


def netlist(cell, folder):
    if not (SCHEMATICS / f"{cell}.sch").is_file():
        raise SystemExit(f"netlist: no schematic xschem/{cell}.sch")
    rcfile = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/xschem/xschemrc"
    Path.home().joinpath(".xschem").mkdir(parents=True, exist_ok=True)
    with tempfile.TemporaryDirectory() as work:
        wrapper = Path(work) / f"wrap_{cell}.sch"
        wrapper.write_text("v {xschem version=3.4.8RC file_version=1.3}\nG {}\nK {}\nV {}\nS {}\nE {}\n"
                           f"C {{{cell}.sym}} 0 0 0 0 {{name=xwrap}}\n")
        command = ["xschem", "-n", "-s", "-q", "-x", "--tcl", f"set undo_type memory; append XSCHEM_LIBRARY_PATH :{SCHEMATICS}",
                   "--rcfile", str(rcfile), "-o", work, str(wrapper)]
        done = subprocess.run(command, capture_output=True, text=True, timeout=300)
        written = Path(work) / f"wrap_{cell}.spice"
        if not written.is_file():
            raise SystemExit(f"netlist: xschem failed on {cell}: {done.stdout[-400:]} {done.stderr[-400:]}")
        parts = subcircuits(written.read_text())
    if cell not in parts:
        raise SystemExit(f"netlist: xschem wrote no .subckt for {cell}")
    kept = [text for name, text in parts.items() if name == cell or name not in LEAF_CELLS]
    path = Path(folder) / f"{cell}.spice"
    path.write_text(f"* {cell}: written by tools/netlist.py from xschem/{cell}.sch\n" + "\n\n".join(kept) + "\n")
    return path


def main(folder, cells):
    Path(folder).mkdir(parents=True, exist_ok=True)
    for cell in cells:
        print(netlist(cell, folder))
        # xschem runs started in the same second can fail
        time.sleep(1.0)


if __name__ == "__main__":
    if len(sys.argv) < 3:
        sys.exit("usage: netlist.py FOLDER CELL...")
    main(sys.argv[1], sys.argv[2:])
