#!/usr/bin/env python3
# ============================================================================
# gen_clock.py  writes the zp_clkgen and zp_boost schematics
# ============================================================================
"""Write xschem/zp_boost.sch/.sym and xschem/zp_clkgen.sch/.sym."""

import argparse
from pathlib import Path

HEADER = "v {xschem version=3.4.8RC file_version=1.3}\n"
RULE = "=" * 60

BOOST_PORTS = [("vdd", "inout"), ("vss", "inout"), ("in", "in"), ("out", "out"), ("vicm", "in")]
LINES = ["p1", "p2", "p1a", "p2a", "e1", "o1", "e2", "o2", "e2a", "o2a", "te", "to", "s1", "s1a",
         "k0", "k1", "k2", "k3", "k4e", "k4o", "k5e", "k5o", "d0", "d1", "d2e", "d2o", "kp", "kc"]
CLKGEN_PORTS = ([("vdd", "inout"), ("vss", "inout"), ("clk", "in"), ("pd", "in"), ("bias_ok", "in"),
                 ("dac_clk", "out")] + [(name, "out") for name in LINES])

# mos pin offsets of sg13g2_pr/sg13_lv_nmos.sym and sg13_lv_pmos.sym
MOS_PINS = {"nmos": {"d": (20, -30), "g": (-20, 0), "s": (20, 30), "b": (20, 0)},
            "pmos": {"d": (20, 30), "g": (-20, 0), "s": (20, -30), "b": (20, 0)}}
CAP_PINS = {"a": (0, -30), "b": (0, 30)}

# stdcell pin offsets (sg13g2_stdcells symbols)
CELL_PINS = {
    "dfrbp_1":  {"CLK": (-90, -20), "D": (-90, 0), "RESET_B": (-90, 20), "Q": (90, -20), "Q_N": (90, 0)},
    "o21ai_1":  {"A1": (-80, -40), "A2": (-80, 0), "B1": (-80, 40), "Y": (80, 0)},
    "xor2_1":   {"A": (-60, -20), "B": (-60, 20), "X": (60, 0)},
    "nand2b_1": {"A_N": (-60, -20), "B": (-60, 20), "Y": (60, 0)},
    "nand2_2":  {"A": (-60, -20), "B": (-60, 20), "Y": (60, 0)},
    "nor2_1":   {"A": (-60, -20), "B": (-60, 20), "Y": (60, 0)},
    "dlhq_1":   {"GATE": (-90, -20), "D": (-90, 20), "Q": (90, -20)},
    "inv_1":    {"A": (-40, 0), "Y": (40, 0)},
    "inv_2":    {"A": (-40, 0), "Y": (40, 0)},
    "inv_4":    {"A": (-40, 0), "Y": (40, 0)},
}


# ---------------------------------------------------------------- sheet
class Sheet:
    """Collects xschem elements; every net is joined by lab_pin labels on the pins."""

    def __init__(self, title, description):
        self.items = []
        self.labels = 0
        self.count = 0
        self.items.append(f"T {{{RULE}\n{title}  --  {description}\n{RULE}}} -600 -700 0 0 0.4 0.4 {{}}")

    def text(self, body, x, y, size=0.25):
        self.items.append(f"T {{{body}}} {x} {y} 0 0 {size} {size} {{}}")

    def label(self, x, y, net, right):
        self.labels += 1
        self.items.append(f"C {{lab_pin.sym}} {x} {y} 0 {1 if right else 0} {{name=l{self.labels} lab={net}}}")

    def ports(self, ports):
        symbols = {"inout": "iopin.sym", "in": "ipin.sym", "out": "opin.sym"}
        for index, (net, direction) in enumerate(ports):
            self.items.append(f"C {{{symbols[direction]}}} -600 {-400 + 20 * index} 0 0 "
                              f"{{name=p_{net} lab={net}}}")

    def mos(self, x, y, name, kind, nets, w, l, ng, note):
        model = f"sg13_lv_{kind}"
        self.items.append(f"C {{sg13g2_pr/{model}.sym}} {x} {y} 0 0 {{name={name} l={l} w={w} ng={ng} m=1 "
                          f"model={model} spiceprefix=X}}")
        for pin, net in zip("dgsb", nets):
            dx, dy = MOS_PINS[kind][pin]
            self.label(x + dx, y + dy, net, pin != "g")
        self.text(note, x + 60, y - 20, 0.18)
        self.count += 1

    def cap(self, x, y, name, nets, w, l, note):
        self.items.append(f"C {{sg13g2_pr/cap_cmim.sym}} {x} {y} 0 0 {{name={name} model=cap_cmim w={w} l={l} "
                          f"m=1 spiceprefix=X}}")
        for pin, net in zip("ab", nets):
            dx, dy = CAP_PINS[pin]
            self.label(x + dx, y + dy, net, True)
        self.text(note, x + 60, y - 20, 0.18)

    def cell(self, x, y, name, cell, pins, note, devices):
        self.items.append(f"C {{sg13g2_stdcells/sg13g2_{cell}.sym}} {x} {y} 0 0 "
                          f"{{name={name} VDD=vdd VSS=vss prefix=sg13g2_ }}")
        for pin, net in pins.items():
            dx, dy = CELL_PINS[cell][pin]
            self.label(x + dx, y + dy, net, dx > 0)
        self.text(note, x + 100, y - 45, 0.18)
        self.count += devices

    def write(self, path):
        path.write_text(HEADER + "G {}\nK {}\nV {}\nS {}\nE {}\n" + "\n".join(self.items) + "\n")


def symbol(path, ports, parameter):
    """Box symbol with the pins in port order, inputs left and outputs right."""
    left = [p for p in ports if p[1] != "out"]
    right = [p for p in ports if p[1] == "out"]
    height = 20 * max(len(left), len(right)) + 20
    fmt = "@name @pinlist @symname k=@k" if parameter else "@name @pinlist @symname"
    template = "name=x1 k=3" if parameter else "name=x1"
    rows = [HEADER.rstrip("\n"), f'K {{type=subcircuit\nformat="{fmt}"\ntemplate="{template}"\n}}',
            "G {}", "V {}", "S {}", "E {}",
            f"L 4 -100 -20 100 -20 {{}}", f"L 4 -100 {height - 20} 100 {height - 20} {{}}",
            f"L 4 -100 -20 -100 {height - 20} {{}}", f"L 4 100 -20 100 {height - 20} {{}}"]
    positions = {}
    for index, port in enumerate(left):
        positions[port[0]] = (-120, 20 * index, -100)
    for index, port in enumerate(right):
        positions[port[0]] = (120, 20 * index, 100)
    for net, direction in ports:
        x, y, edge = positions[net]
        rows.append(f"L 7 {min(x, edge)} {y} {max(x, edge)} {y} {{}}")
        rows.append(f"B 5 {x - 2.5} {y - 2.5} {x + 2.5} {y + 2.5} {{name={net} dir={direction}}}")
        if x < 0:
            rows.append(f"T {{{net}}} -95 {y - 6} 0 0 0.15 0.15 {{}}")
        else:
            rows.append(f"T {{{net}}} 95 {y - 6} 0 1 0.15 0.15 {{}}")
    rows.append("T {@symname} 0 -40 0 0 0.25 0.25 {hcenter=true}")
    rows.append(f"T {{@name}} 0 {height - 15} 0 0 0.2 0.2 {{hcenter=true}}")
    path.write_text("\n".join(rows) + "\n")


def scaled(width, fingers_per_k, minimum="0.15u"):
    return f"'max({minimum},{width}*k)'", f"'max(1,floor({fingers_per_k}*k))'"


# ---------------------------------------------------------------- zp_boost
BOOST_DEVICES = [
    # name  kind   d      g      s      b     width   fingers/k  l                      note
    ("MPI", "pmos", "inb", "in",  "vdd", "vdd", "2u",   0.5,  "0.13u",                 "strong: inb rises at once, so the line falls first"),
    ("MNI", "nmos", "inb", "in",  "vss", "vss", "0.08u", 0.25, "'max(0.3u,0.56u/k)'", "weak, long L: holds the pre-drive off about 0.5 ns"),
    ("MPD", "pmos", "d",   "in",  "vdd", "vdd", "1.5u", 0.5,  "0.13u",                 "strong: kick node a falls with the line"),
    ("MND", "nmos", "d",   "in",  "vss", "vss", "0.05u", 0,   "'max(0.5u,1.5u/k)'",   "weak, long L: kick about 0.5 ns after the pre-drive"),
    ("MPK", "pmos", "a",   "d",   "vdd", "vdd", "12u",  3,    "0.13u",                 "charges CB in about 0.5 ns"),
    ("MNK", "nmos", "a",   "d",   "vss", "vss", "4u",   1,    "0.13u",                 "discharges CB as the line falls"),
    ("MEN", "pmos", "m",   "inb", "vdd", "vdd", "8u",   2,    "0.13u",                 "pre-drive, line near vdd before the kick at ss_cold"),
    ("MUP", "pmos", "out", "u",   "m",   "vdd", "8u",   2,    "0.13u",                 "pre-drive; gate u follows x and blocks back-flow"),
    ("MXU", "pmos", "u",   "vicm", "x",  "x",   "0.5u", 0.25, "0.13u",                 "lifts u with x above vdd"),
    ("MU",  "nmos", "u",   "vdd", "a",   "vss", "0.5u", 0.25, "0.13u",                 "holds u at a: low in the pre-drive, off once a nears vdd"),
    ("MC",  "nmos", "out", "vdd", "n",   "vss", "10u",  2.5,  "0.13u",                 "cascode 2.5 times MD, so n trails the line"),
    ("MD",  "nmos", "n",   "inb", "vss", "vss", "4u",   1,    "0.13u",                 "pull-down, fall 10-90% near 0.15 ns at 1 pF"),
    ("MX",  "pmos", "out", "vicm", "x",  "x",   "1.5u", 0.5,  "0.13u",                 "passes the boost charge from x to the line"),
    ("MP",  "nmos", "vicm", "y",  "x",   "vss", "0.5u", 0.25, "0.13u",                 "precharges x to vicm within one slot"),
]


def boost(folder):
    sheet = Sheet("zp_boost.sch", "bootstrapped phase-line driver, generated by tools/gen_clock.py")
    sheet.text("k = max(1, line load / 100 fF). The line is pre-driven to vdd, then CB "
               "(precharged to vicm) lifts it to about vdd + 0.8 vicm.", -600, -560)
    sheet.ports(BOOST_PORTS)
    for index, (name, kind, d, g, s, b, width, per_k, length, note) in enumerate(BOOST_DEVICES):
        if per_k:
            w, ng = scaled(width, per_k)
        else:
            w, ng = f"'max(0.15u,{width}*k)'", "1"
        sheet.mos(0, 250 * index, name, kind, (d, g, s, b), w, length, ng, note)
    row = 250 * len(BOOST_DEVICES)
    sheet.mos(0, row, "MY", "nmos", ("vicm", "x", "y", "vss"), "0.3u", "0.13u", "1",
              "holds y at vicm while x is boosted, minimum size")
    sheet.cap(0, row + 250, "CB", ("x", "a"), "'16u*sqrt(k)'", "'16u*sqrt(k)'",
              "about 3.8 pF at k = 10, CB/(CB+CL) near 0.8")
    sheet.cap(0, row + 500, "CS", ("y", "inb"), "'2.2u*sqrt(k)'", "'2.2u*sqrt(k)'",
              "lifts y above vicm + Vth to precharge x, yet below vdd + 0.1 V over x")
    sheet.write(folder / "zp_boost.sch")
    symbol(folder / "zp_boost.sym", BOOST_PORTS, True)
    return sheet.count


# ---------------------------------------------------------------- zp_clkgen
# every counter and parity output gets a delayed copy that is forced high in reset
FLOP_OUTPUTS = ["q0", "q0n", "q1", "q1n", "q2", "q2n", "pp", "ppn"]
DELAY_L = {"q": "0.9u", "pp": "1.3u"}

# line = NOR of the complements of its literals; "h" nets are the delayed copies.
# Second-half lines take the parity from pm, which follows pp in the clk-low half of c0,
# so no parity change meets a counter change on these lines.
DECODE = {
    "p1":  ["q0nh"],                "p2":  ["q0h"],
    "te":  ["ppnh"],                "to":  ["pph"],
    "dac_clk": ["q1nh"],
    "p1a": ["q0nh", "q0n"],         "p2a": ["q0h", "q0"],
    "e1":  ["q0nh", "ppn"],         "o1":  ["q0nh", "pp"],
    "e2":  ["q0h", "pmn"],          "o2":  ["q0h", "pm"],
    "e2a": ["q0h", "pmn", "q0"],    "o2a": ["q0h", "pm", "q0"],
    "s1":  ["q0h", "q1h"],          "s1a": ["q0h", "q1h", "q0"],
    "k0":  ["q0nh", "q1h"],         "k1":  ["q1nh", "q2h"],
    "k2":  ["q0nh", "q2nh"],        "k3":  ["q0h", "q1nh"],
    "k4e": ["q2nh", "q1h", "pmn"],  "k4o": ["q2nh", "q1h", "pm"],
    "k5e": ["q0h", "q2h", "pmn"],   "k5o": ["q0h", "q2h", "pm"],
    "d0":  ["q0nh", "q2h"],         "d1":  ["q1nh", "q2nh"],
    "d2e": ["q0h", "q1h", "pmn"],   "d2o": ["q0h", "q1h", "pm"],
}
HEAVY = {"p1", "p2", "te", "to"}


def nor_gate(sheet, x, y, out, inputs, heavy, label):
    """Static NOR, series PMOS from vdd down to the output."""
    count = len(inputs)
    wn = "2u" if heavy else "1u"
    wp = {1: "3u" if heavy else "2u", 2: "2u", 3: "3u"}[count]
    reason = {1: "inverter", 2: "NOR2", 3: "NOR3"}[count]
    above = "vdd"
    for index, net in enumerate(inputs):
        below = out if index == count - 1 else f"{out}_s{index}"
        note = (f"{reason} for {label}: series PMOS {wp}, a slow rise only adds to the booster's own delay"
                if index == 0 else "stack")
        sheet.mos(x, y + 250 * index, f"MP_{out}{index}", "pmos", (below, net, above, "vdd"), wp, "0.13u", "1", note)
        above = below
    for index, net in enumerate(inputs):
        note = (f"one NMOS pulls {label} low fast, {'1 pF' if heavy else '0.3 to 0.5 pF'} booster input"
                if index == 0 else "parallel")
        sheet.mos(x + 500, y + 250 * index, f"MN_{out}{index}", "nmos", (out, net, "vss", "vss"), wn, "0.13u",
                  "1", note)
    return 250 * count


def majority_inverted(sheet, x, y, out, a, b, c, note):
    """Mirror majority gate, out = !(ab + c(a + b))."""
    tag = out
    rows = [
        ("pmos", (f"{tag}_pa", a, "vdd", "vdd")), ("pmos", (out, b, f"{tag}_pa", "vdd")),
        ("pmos", (f"{tag}_pc", a, "vdd", "vdd")), ("pmos", (f"{tag}_pc", b, "vdd", "vdd")),
        ("pmos", (out, c, f"{tag}_pc", "vdd")),
        ("nmos", (f"{tag}_na", a, "vss", "vss")), ("nmos", (out, b, f"{tag}_na", "vss")),
        ("nmos", (f"{tag}_nc", a, "vss", "vss")), ("nmos", (f"{tag}_nc", b, "vss", "vss")),
        ("nmos", (out, c, f"{tag}_nc", "vss")),
    ]
    for index, (kind, nets) in enumerate(rows):
        width = "4u" if kind == "pmos" else "2u"
        if index == 0:
            text = note
        elif index in (1, 6):
            text = "two in series, sized to switch with the NOR lines"
        else:
            text = "mirror"
        sheet.mos(x + 500 * (index // 5), y + 250 * (index % 5), f"M{kind[0].upper()}_{out}{index}", kind, nets,
                  width, "0.13u", "1", text)
    return 250 * 5


def clkgen(folder):
    sheet = Sheet("zp_clkgen.sch", "six-slot clock phases, generated by tools/gen_clock.py")
    sheet.text("Johnson counter q0 q1 q2 (c0 = 100 ... c5 = 000) and period parity pp. "
               "Every line is a NOR of delayed copies that reset forces high, so rstn gates every line. Lines fall "
               "at the clk edge and rise after the boosters' own delay; advanced lines also see the undelayed state.",
               -600, -560)
    sheet.ports(CLKGEN_PORTS)
    y = 0

    # clock gate and reset
    sheet.cell(0, y, "xpdn", "inv_1", {"A": "pd", "Y": "pdn"}, "pd inverter, minimum", 2)
    sheet.cell(0, y + 200, "xclkg", "nand2_2", {"A": "clk", "B": "pdn", "Y": "ckb"},
               "first gate on clk, stops it in power-down", 4)
    sheet.cell(0, y + 400, "xck", "inv_2", {"A": "ckb", "Y": "ck"}, "drives the four flip-flop clocks", 2)
    sheet.cell(0, y + 600, "xrst", "nand2b_1", {"A_N": "pd", "B": "bias_ok", "Y": "rst"},
               "rst = pd or not bias_ok", 6)
    sheet.cell(0, y + 800, "xrstn", "inv_4", {"A": "rst", "Y": "rstn"},
               "rstn to four resets and eight delay gates", 2)
    y += 1100

    # counter and parity
    flops = [("xq0", "q2n", "q0", "q0n"), ("xq1", "q0", "q1", "q1n"), ("xq2", "d2", "q2", "q2n"),
             ("xpf", "dp", "pp", "ppn")]
    for index, (name, d, q, qn) in enumerate(flops):
        sheet.cell(0, y + 200 * index, name, "dfrbp_1",
                   {"CLK": "ck", "D": d, "RESET_B": "rstn", "Q": q, "Q_N": qn},
                   "kit flip-flop, reset state 0", 34)
    y += 900
    sheet.cell(0, y, "xd2n", "o21ai_1", {"A1": "q0", "A2": "q2", "B1": "q1", "Y": "d2n"},
               "D2 = q1 and (q0 or q2): leaves 010 and 101", 6)
    sheet.cell(0, y + 200, "xd2", "inv_1", {"A": "d2n", "Y": "d2"}, "minimum", 2)
    sheet.cell(0, y + 400, "xc5", "nor2_1", {"A": "q0", "B": "q2", "Y": "c5"}, "slot c5 (000)", 4)
    sheet.cell(0, y + 600, "xdp", "xor2_1", {"A": "pp", "B": "c5", "X": "dp"}, "parity toggles on c5 to c0", 10)
    sheet.cell(0, y + 800, "xpm", "dlhq_1", {"GATE": "ckb", "D": "pp", "Q": "pm"},
               "parity for c3 to c5 lines, changes mid-c0", 18)
    sheet.cell(0, y + 1000, "xpmn", "inv_1", {"A": "pm", "Y": "pmn"}, "minimum", 2)
    y += 1300

    # delayed copies, forced high by rst
    for net in FLOP_OUTPUTS:
        length = DELAY_L["pp" if net.startswith("pp") else "q"]
        sheet.mos(0, y, f"MP_{net}d", "pmos", (f"{net}b", net, "vdd", "vdd"), "0.4u", length, "1",
                  "weak, long L: the copy falls later than it rises, so lines rise after others fall")
        sheet.mos(500, y, f"MN_{net}d", "nmos", (f"{net}b", net, "vss", "vss"), "0.2u", length, "1",
                  "long L: copy rises about 0.45 ns late, so advanced lines lead. Parity copies are longer "
                  "because their load is light")
        sheet.mos(0, y + 250, f"MP_{net}h", "pmos", (f"{net}h", f"{net}b", "vdd", "vdd"), "3u", "0.13u", "1",
                  "NAND with rstn, drives up to 14 decode inputs")
        sheet.mos(500, y + 250, f"MQ_{net}h", "pmos", (f"{net}h", "rstn", "vdd", "vdd"), "1u", "0.13u", "1",
                  "forces the copy high in reset")
        sheet.mos(0, y + 500, f"MN_{net}h", "nmos", (f"{net}h", f"{net}b", f"{net}_hs", "vss"), "1.5u", "0.13u",
                  "1", "series pair, twice a single NMOS")
        sheet.mos(500, y + 500, f"MR_{net}h", "nmos", (f"{net}_hs", "rstn", "vss", "vss"), "1.5u", "0.13u", "1",
                  "series pair")
        y += 800

    # line decode
    for line, inputs in DECODE.items():
        y += nor_gate(sheet, 0, y, line, inputs, line in HEAVY, line) + 50

    # slot-parity lines: kc on even d-states, kp on odd d-state and odd undelayed state
    y += majority_inverted(sheet, 0, y, "kc", "q1nh", "q2h", "q0h",
                           "kc = even parity of the d-state, low in reset") + 50
    y += majority_inverted(sheet, 0, y, "evu", "q1n", "q2", "q0",
                           "even parity of the undelayed state, high in reset") + 50
    nor_gate(sheet, 0, y, "kp", ["evu", "kc"], False, "kp")

    sheet.write(folder / "zp_clkgen.sch")
    symbol(folder / "zp_clkgen.sym", CLKGEN_PORTS, False)
    return sheet.count


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("folder", nargs="?", default=str(Path(__file__).resolve().parents[1] / "xschem"))
    args = parser.parse_args()
    folder = Path(args.folder)
    folder.mkdir(parents=True, exist_ok=True)
    print(f"zp_boost   {boost(folder)} transistors")
    print(f"zp_clkgen  {clkgen(folder)} transistors")


if __name__ == "__main__":
    main()
