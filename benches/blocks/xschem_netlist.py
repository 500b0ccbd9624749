# ============================================================================
# xschem_netlist.py  --  netlist leaf schematics into a work folder
# ============================================================================
"""Netlist xschem leaf cells as plain .subckt blocks with their parameters."""

import os
import subprocess
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
XSCHEM_DIR = ROOT / "xschem"


def _rcfile():
    pdk_root = os.environ.get("PDK_ROOT", "/opt/pdk")
    return Path(pdk_root) / "ihp-sg13g2/libs.tech/xschem/xschemrc"


def netlist_cells(cells, out_dir):
    """Write OUT_DIR/CELL.spice for each cell and return the paths.

    A wrapper sheet places each symbol once, so xschem expands the cell as a
    .subckt that carries the parameters of its symbol template.
    """
    out_dir = Path(out_dir)
    out_dir.mkdir(parents=True, exist_ok=True)
    Path.home().joinpath(".xschem").mkdir(exist_ok=True)
    paths = []
    for cell in cells:
        if not (XSCHEM_DIR / f"{cell}.sch").is_file():
            raise FileNotFoundError(f"no schematic for {cell}")
        wrapper = out_dir / f"wrap_{cell}.sch"
        wrapper.write_text("v {xschem version=3.4.8RC file_version=1.3}\nG {}\nK {}\nV {}\nS {}\nE {}\n"
                           f"C {{{cell}.sym}} 0 0 0 0 {{name=xwrap}}\n")
        command = ["xschem", "-n", "-s", "-q", "-x", "--tcl", f"set undo_type memory; append XSCHEM_LIBRARY_PATH :{XSCHEM_DIR}",
                   "--rcfile", str(_rcfile()), "-o", str(out_dir), str(wrapper)]
        subprocess.run(command, capture_output=True, timeout=120)
        text = (out_dir / f"wrap_{cell}.spice").read_text()
        start = text.find(f".subckt {cell} ")
        end = text.find(".ends", start)
        if start < 0 or end < 0:
            raise RuntimeError(f"xschem gave no .subckt for {cell}")
        path = out_dir / f"{cell}.spice"
        path.write_text(f"* {cell} netlisted from xschem/{cell}.sch\n" + text[start:end + 5] + "\n")
        paths.append(path)

        # xschem must not be started many times in one second
        time.sleep(1.0)
    return paths


if __name__ == "__main__":
    import sys
    for item in netlist_cells(sys.argv[2:], sys.argv[1]):
        print(item)
