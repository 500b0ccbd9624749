#!/usr/bin/env python3
# ==============================================================================
# run_block.py  runs one block bench at one named corner
# ==============================================================================
"""Runs benches/blocks/BENCH.sp at a corner of signoff/zanli_polyphase.limits.toml.

The run folder build/blocks/BENCH/CORNER receives corner.inc (kit libraries,
temperature, supply and every leaf netlist), the kit's .spiceinit and a copy of
the deck, which includes corner.inc after its title line, with the block
benches' includes and the core netlists beside it.
"""

import argparse
import os
import re
import shutil
import subprocess
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2"
MODELS = KIT / "libs.tech/ngspice/models"
STDCELLS = KIT / "libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
LIBRARIES = {"mos": ("cornerMOSlv.lib", {"tt": "mos_tt", "ss": "mos_ss", "ff": "mos_ff", "sf": "mos_sf", "fs": "mos_fs"}),
             "res": ("cornerRES.lib", {"typ": "res_typ", "wcs": "res_wcs", "bcs": "res_bcs"}),
             "cap": ("cornerCAP.lib", {"typ": "cap_typ", "wcs": "cap_wcs", "bcs": "cap_bcs"}),
             "hbt": ("cornerHBT.lib", {"typ": "hbt_typ", "wcs": "hbt_wcs", "bcs": "hbt_bcs"})}


def corners():
    limits = tomllib.loads((ROOT / "signoff/zanli_polyphase.limits.toml").read_text())
    return {corner["name"]: corner for corner in limits["corner"]}


def cells_text(folder):
    """Every leaf netlist, each subcircuit once."""
    seen, parts = set(), []
    netlists = sorted(folder.glob("*.spice"))
    if not netlists:
        raise SystemExit(f"run_block: no netlists in {folder}; run make netlists")
    for path in netlists:
        for match in re.finditer(r"(?ims)^\.subckt\s+(\S+).*?^\.ends\b[^\n]*", path.read_text()):
            if match[1].lower() not in seen:
                seen.add(match[1].lower())
                parts.append(match[0])
    return "\n\n".join(parts) + "\n"


def corner_text(corner, vdd, temp):
    mos_file, mos_names = LIBRARIES["mos"]
    lines = [f".lib {MODELS / mos_file} {mos_names[corner['process']]}"]
    for key in ("res", "cap", "hbt"):
        library, names = LIBRARIES[key]
        lines.append(f".lib {MODELS / library} {names[corner.get(key, 'typ')]}")
    lines += [f".temp {temp}", f".param vdd={vdd}", ".option num_threads=1 method=gear reltol=1e-4",
              f".include {STDCELLS}", ".include cells.spice"]
    return "\n".join(lines) + "\n"


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("bench")
    parser.add_argument("corner")
    parser.add_argument("--vdd", type=float)
    parser.add_argument("--temp", type=float)
    parser.add_argument("--set", action="append", default=[], metavar="NAME=VALUE", help="a .param that overrides the deck's")
    parser.add_argument("--option", action="append", default=[], metavar="NAME=VALUE", help="an .option after the deck's own")
    parser.add_argument("--tag", default="", help="suffix of the run folder")
    parser.add_argument("--post", help="command run after the deck in the project root, with SIGNOFF_DIR, _CORNER, _VDD and _TEMP set")
    args = parser.parse_args()

    table = corners()
    if args.corner not in table:
        raise SystemExit(f"run_block: no corner {args.corner}; corners are {', '.join(table)}")
    corner = table[args.corner]
    # a block bench by name, or any deck by path (a sign-off bench run by hand)
    deck = ROOT / args.bench if args.bench.endswith(".sp") else ROOT / "benches/blocks" / f"{args.bench}.sp"
    if not deck.is_file():
        raise SystemExit(f"run_block: no bench {deck}")
    vdd = corner["vdd"] if args.vdd is None else args.vdd
    temp = corner["temp"] if args.temp is None else args.temp
    name = args.corner + (f"_{vdd:g}v" if args.vdd else "") + (f"_{temp:g}c" if args.temp is not None else "")
    folder = ROOT / "build/blocks" / deck.stem / (name + (f"_{args.tag}" if args.tag else ""))
    folder.mkdir(parents=True, exist_ok=True)

    (folder / "cells.spice").write_text(cells_text(ROOT / "build/netlists"))
    (folder / "corner.inc").write_text(corner_text(corner, vdd, temp))
    shutil.copy(KIT / "libs.tech/ngspice/.spiceinit", folder / ".spiceinit")
    # overrides go last, where ngspice lets the last .param and .option win
    text = re.sub(r"(?im)^(\.include\s+)(\.\./spice/|blocks/)", r"\1", deck.read_text())
    if "corner.inc" not in text:
        title, _, rest = text.partition("\n")
        text = f"{title}\n.include corner.inc\n{rest}"
    extra = [f".param vdd={vdd}"] + [f".param {item}" for item in args.set] + [f".option {item}" for item in args.option]
    text, ends = re.subn(r"(?im)^\.end\s*$", "\n".join(extra) + "\n.end", text)
    if ends != 1:
        raise SystemExit(f"run_block: {deck.name} needs exactly one .end line")
    (folder / deck.name).write_text(text)
    for helper in list((ROOT / "benches/blocks").glob("*.inc")) + list((ROOT / "spice").glob("*.spice")):
        shutil.copy(helper, folder / helper.name)

    environment = dict(os.environ, PDK="ihp-sg13g2", PDK_ROOT=str(KIT.parent))
    with open(folder / "run.log", "w") as log:
        done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, env=environment, stdout=log, stderr=subprocess.STDOUT)
    text = (folder / "run.log").read_text(errors="replace")
    print("\n".join(line for line in text.splitlines() if re.match(r"^\s*\w+\s*=\s*[-+0-9.eE]+", line) or "rror" in line))
    print(f"log: {folder / 'run.log'}")
    if done.returncode or re.search(r"(?m)^\s*Error", text):
        sys.exit(1)
    if args.post:
        settings = dict(environment, SIGNOFF_DIR=str(folder), SIGNOFF_CORNER=args.corner, SIGNOFF_VDD=f"{vdd:g}", SIGNOFF_TEMP=f"{temp:g}")
        sys.exit(subprocess.run(args.post, shell=True, cwd=ROOT, env=settings).returncode)


if __name__ == "__main__":
    main()
