# ============================================================================
#  coeffs.py  --  interpolator coefficients and cap_cmim quantisation
# ============================================================================
"""Coefficients and capacitor sizes of the zanli-polyphase interpolator."""

import pathlib
import sys

import numpy as np
import scipy.signal as signal

# ---------------------------------------------------------------------------
#  Design constants
# ---------------------------------------------------------------------------
FS_OUT = 60e6
FS_IN = 20e6
F_TONE = 2.1875e6
F_IMAGE = FS_IN - F_TONE
IMAGE_BAND = (15e6, 25e6)

CAP_AREA_FF = 1.5           # fF/um2, cap_typ
CAP_EDGE_FF = 0.04          # fF/um of perimeter
UNIT_SIDE = 5.0             # um
MIN_SIDE = 1.14             # um, MIM.a
GRID = 0.005                # um

CF_ACC = 30                 # per accumulator branch
CF_SUM = 10
CS_ADB = 10
CE_ACC = 24
CE_SUM = 16
CE_ADB = 6
PREDICT = 1.0               # predict copy of a main capacitor
UNIT_BUDGET = 650           # unit cells per side

ROOT = pathlib.Path(__file__).resolve().parent.parent
XSCHEM = ROOT / "xschem"


def cell_ff(side_w, side_l=None):
    """Capacitance of one cap_cmim cell in fF at typical."""
    side_l = side_w if side_l is None else side_l
    return CAP_AREA_FF * side_w * side_l + 2 * CAP_EDGE_FF * (side_w + side_l)


UNIT_FF = cell_ff(UNIT_SIDE)
MIN_FRACTION = cell_ff(MIN_SIDE) / UNIT_FF


# ---------------------------------------------------------------------------
#  Transfer function
# ---------------------------------------------------------------------------
def prototype():
    """Prototype elliptic low-pass at the output rate, (b, a)."""
    return signal.ellip(4, 0.2, 66, 5e6, fs=FS_OUT)


def _rotate(poly, root):
    return poly * root ** np.arange(len(poly))


def decimated_denominator(b, a):
    """Numerator N(z) (13 taps) and a1..a4 of the z^-3 denominator."""
    w = np.exp(2j * np.pi / 3)
    extra = np.convolve(_rotate(a, w), _rotate(a, w * w))
    numerator = np.real(np.convolve(b, extra))
    denominator = np.real(np.convolve(a, extra))
    if np.max(np.abs(np.delete(denominator, np.arange(0, 13, 3)))) > 1e-12:
        raise ValueError("denominator is not a polynomial in z^-3")
    return numerator, denominator[3::3] / denominator[0]


def fold(numerator, a_taps):
    """b' taps, shape (3, 5): y_p = b'_p0 x + sum_k b'_pk w_h[n-k]."""
    taps = np.zeros((3, 5))
    for p in range(3):
        branch = np.zeros(5)
        phase = numerator[p::3]
        branch[:len(phase)] = phase
        taps[p, 0] = 3 * branch[0]
        taps[p, 1:] = 6 * (branch[1:] - branch[0] * a_taps)
    return taps


def design():
    """Unquantised b' taps and a taps."""
    b, a = prototype()
    numerator, a_taps = decimated_denominator(b, a)
    return fold(numerator, a_taps), a_taps


def response(bprime, a_taps, freqs, x_gain=0.5):
    """Interpolator response at output-rate frequencies (tone in, tone out).

    The state is w_h = x_gain x / D(z^3), and the output phase p is
    b'_p0 x + sum_k b'_pk w_h[n-k]; the zero-stuffing factor 1/3 is applied.
    """
    z = np.exp(2j * np.pi * np.asarray(freqs, dtype=float) / FS_OUT)
    z3 = z ** 3
    denominator = 1 + sum(a_taps[k] * z3 ** -(k + 1) for k in range(4))
    total = 0
    for p in range(3):
        branch = bprime[p, 0] + x_gain * sum(
            bprime[p, k] * z3 ** -k for k in range(1, 5)) / denominator
        total = total + z ** -p * branch
    return total / 3


def image_figures(bprime, a_taps, x_gain=0.5):
    """Least image-band attenuation and the 17.8125 MHz image, in dB."""
    band = np.linspace(*IMAGE_BAND, 2001)
    tone = abs(response(bprime, a_taps, [F_TONE], x_gain)[0])
    worst = np.max(np.abs(response(bprime, a_taps, band, x_gain)))
    image = abs(response(bprime, a_taps, [F_IMAGE], x_gain)[0])
    return {
        "gain_db": 20 * np.log10(tone),
        "image_band_db": 20 * np.log10(tone / worst),
        "image_17m8_db": 20 * np.log10(image / tone),
    }


# ---------------------------------------------------------------------------
#  Quantisation
# ---------------------------------------------------------------------------
def fraction_side(fraction):
    """Side of a square cell holding the given fraction of a unit, on grid."""
    target = fraction * UNIT_FF
    side = (-2 * CAP_EDGE_FF * 2 + np.sqrt(
        (4 * CAP_EDGE_FF) ** 2 + 4 * CAP_AREA_FF * target)) / (2 * CAP_AREA_FF)
    return round(side / GRID) * GRID


def quantise(units):
    """Whole unit cells plus at most one fractional cell, as (whole, side).

    A remainder below the smallest legal cell is merged with one unit into
    a single cell slightly larger than the unit, so no tap is dropped.
    """
    whole = int(np.floor(units + 1e-9))
    rest = units - whole
    if rest < 1e-3:
        return whole, None
    if rest < MIN_FRACTION:
        if whole == 0:
            raise ValueError(f"{units} units is below the smallest legal cell")
        whole -= 1
        rest += 1
    return whole, fraction_side(rest)


def realised(whole, side):
    """Value of a quantised capacitor in units."""
    extra = 0.0 if side is None else cell_ff(side) / UNIT_FF
    return whole + extra


class Capacitor:
    """One capacitor of one side, as drawn."""

    def __init__(self, name, units, block, role):
        self.name = name
        self.block = block
        self.role = role
        self.target = abs(units)
        self.whole, self.side = quantise(self.target)
        self.units = realised(self.whole, self.side)

    @property
    def cells(self):
        return self.whole + (self.side is not None)


def capacitor_set(bprime=None, a_taps=None):
    """Every capacitor of one side of the interpolator, with its instance count."""
    if bprime is None:
        bprime, a_taps = design()
    caps = []
    for p in range(3):
        for k in range(5):
            caps.append(Capacitor(f"zp_cap_acc_b{p}{k}", bprime[p, k] * CF_ACC,
                                  "zp_acc", f"b'{p}{k}"))
    caps.append(Capacitor("zp_cap_acc_cf", CF_ACC, "zp_acc", "C_F"))
    caps.append(Capacitor("zp_cap_acc_ce", CE_ACC, "zp_acc", "C_e"))
    caps.append(Capacitor("zp_cap_sd_cx", CF_SUM / 2, "zp_sumdelay", "C_x"))
    for k in range(4):
        caps.append(Capacitor(f"zp_cap_sd_a{k + 1}", a_taps[k] * CF_SUM,
                              "zp_sumdelay", f"a{k + 1}"))
    caps.append(Capacitor("zp_cap_sd_cf", CF_SUM, "zp_sumdelay", "C_F"))
    caps.append(Capacitor("zp_cap_sd_ce", CE_SUM, "zp_sumdelay", "C_e"))
    caps.append(Capacitor("zp_cap_adb_cs", CS_ADB, "zp_adb", "C_s"))
    caps.append(Capacitor("zp_cap_adb_ce", CE_ADB, "zp_adb", "C_e"))

    # predict copies, whose error the correct slot divides by A beta
    caps.append(Capacitor("zp_cap_sd_px", PREDICT * CF_SUM / 2, "zp_sumdelay", "P_x"))
    for k in range(4):
        caps.append(Capacitor(f"zp_cap_sd_pa{k + 1}", PREDICT * a_taps[k] * CF_SUM,
                              "zp_sumdelay", f"P_a{k + 1}"))
    caps.append(Capacitor("zp_cap_sd_pf", PREDICT * CF_SUM, "zp_sumdelay", "P_F"))
    caps.append(Capacitor("zp_cap_adb_cp", PREDICT * CS_ADB, "zp_adb", "P_s"))
    return caps


# Instances of each capacitor per side in the whole interpolator
def instances(cap):
    if cap.name.startswith("zp_cap_acc_b2"):
        return 2
    if cap.name.startswith("zp_cap_acc_b"):
        return 1
    if cap.name == "zp_cap_acc_cf":
        return 4
    if cap.name in ("zp_cap_acc_ce", "zp_cap_sd_ce"):
        return 1
    if cap.name.startswith("zp_cap_sd_"):
        return 2
    if cap.name in ("zp_cap_adb_cs", "zp_cap_adb_cp"):
        return 6
    if cap.name == "zp_cap_adb_ce":
        return 3
    raise KeyError(cap.name)


def quantised_coefficients(caps):
    """b' and a taps as realised by the capacitor ratios, signs restored."""
    bprime, a_taps = design()
    lookup = {cap.name: cap.units for cap in caps}
    qb = np.array([[np.sign(bprime[p, k]) * lookup[f"zp_cap_acc_b{p}{k}"] / CF_ACC
                    for k in range(5)] for p in range(3)])
    cf_sum = lookup["zp_cap_sd_cf"]
    qa = np.array([np.sign(a_taps[k]) * lookup[f"zp_cap_sd_a{k + 1}"] / cf_sum
                   for k in range(4)])
    x_gain = lookup["zp_cap_sd_cx"] / cf_sum
    return qb, qa, x_gain


def unit_count(caps):
    """Unit-cell instances per side (a fractional cell counts as one)."""
    return sum(cap.cells * instances(cap) for cap in caps)


# ---------------------------------------------------------------------------
#  Generated capacitor cells
# ---------------------------------------------------------------------------
GENERATED = "generated by model/coeffs.py, do not edit"


def schematic_text(cap):
    lines = [
        "v {xschem version=3.4.8RC file_version=1.3}",
        "G {}", "K {}", "V {}", "S {}", "E {}",
        "T {# ==========================================================} -200 -200 0 0 0.3 0.3 {}",
        f"T {{#  {cap.name}.sch  --  {cap.block} capacitor {cap.role}}} -200 -180 0 0 0.3 0.3 {{}}",
        "T {# ==========================================================} -200 -160 0 0 0.3 0.3 {}",
        f"T {{{GENERATED}}} -200 -130 0 0 0.3 0.3 {{}}",
        f"T {{{cap.role}: {cap.target:.4f} units wanted, {cap.units:.4f} drawn}} -200 -110 0 0 0.3 0.3 {{}}",
        "C {iopin.sym} -200 -60 0 0 {name=p1 lab=a}",
        "C {iopin.sym} -200 -40 0 0 {name=p2 lab=b}",
    ]
    x = 0
    if cap.whole:
        index = f"[{cap.whole - 1}:0]" if cap.whole > 1 else ""
        lines += [
            f"C {{sg13g2_pr/cap_cmim.sym}} {x} 0 0 0 {{name=C1{index} model=cap_cmim "
            f"w=5.0e-6 l=5.0e-6 m=1 spiceprefix=X}}",
            f"C {{lab_pin.sym}} {x} -30 0 0 {{name=l1 lab=b}}",
            f"C {{lab_pin.sym}} {x} 30 0 0 {{name=l2 lab=a}}",
            f"T {{unit cells}} {x + 40} -10 0 0 0.2 0.2 {{}}",
        ]
        x += 200
    if cap.side is not None:
        side = f"{cap.side:.3f}e-6"
        lines += [
            f"C {{sg13g2_pr/cap_cmim.sym}} {x} 0 0 0 {{name=C2 model=cap_cmim "
            f"w={side} l={side} m=1 spiceprefix=X}}",
            f"C {{lab_pin.sym}} {x} -30 0 0 {{name=l3 lab=b}}",
            f"C {{lab_pin.sym}} {x} 30 0 0 {{name=l4 lab=a}}",
            f"T {{fractional cell}} {x + 40} -10 0 0 0.2 0.2 {{}}",
        ]
    return "\n".join(lines) + "\n"


def symbol_text(cap):
    lines = [
        "v {xschem version=3.4.8RC file_version=1.3}",
        "G {}",
        "K {type=subcircuit",
        'format="@name @pinlist @symname"',
        'template="name=x1"',
        "}",
        "V {}", "S {}", "E {}",
        "T {# ==================================================} -60 -90 0 0 0.15 0.15 {layer=8}",
        f"T {{#  {cap.name}.sym  --  {cap.block} capacitor {cap.role}}} -60 -75 0 0 0.15 0.15 {{layer=8}}",
        "T {# ==================================================} -60 -60 0 0 0.15 0.15 {layer=8}",
        "L 4 0 -30 0 -5 {}",
        "L 4 -10 -5 10 -5 {}",
        "L 4 -10 5 10 5 {}",
        "L 4 0 5 0 30 {}",
        "B 5 -2.5 27.5 2.5 32.5 {name=a dir=inout}",
        "B 5 -2.5 -32.5 2.5 -27.5 {name=b dir=inout}",
        "T {a} 5 18.75 0 0 0.15 0.15 {}",
        "T {b} 5 -27.5 0 0 0.15 0.15 {}",
        "T {@name} 15 -20 0 0 0.2 0.2 {}",
        "T {@symname} 15 0 0 0 0.2 0.2 {}",
        f"T {{{cap.units:.3f} u}} 15 10 0 0 0.2 0.2 {{}}",
    ]
    return "\n".join(lines) + "\n"


def write_cells(caps, folder=XSCHEM):
    folder = pathlib.Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    for cap in caps:
        (folder / f"{cap.name}.sch").write_text(schematic_text(cap))
        (folder / f"{cap.name}.sym").write_text(symbol_text(cap))


# ---------------------------------------------------------------------------
#  Report
# ---------------------------------------------------------------------------
def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    caps = capacitor_set()
    bprime, a_taps = design()
    qb, qa, x_gain = quantised_coefficients(caps)
    ideal = image_figures(bprime, a_taps)
    drawn = image_figures(qb, qa, x_gain)

    print(f"{'capacitor':<16} {'block':<12} {'role':<5} {'wanted':>9} {'drawn':>9} "
          f"{'cells':>5} {'x':>2}")
    for cap in caps:
        print(f"{cap.name:<16} {cap.block:<12} {cap.role:<5} {cap.target:9.4f} "
              f"{cap.units:9.4f} {cap.cells:5d} {instances(cap):2d}")
    worst_tap = max(abs(cap.units - cap.target) for cap in caps
                    if cap.name.startswith("zp_cap_acc_b")) / CF_ACC
    print(f"units_per_side      = {unit_count(caps)}  (both banks of branch 2 and every copy; budget {UNIT_BUDGET})")
    print(f"tap_error_of_cf     = {worst_tap:.2e}")
    print(f"gain_db             = {drawn['gain_db']:.4f}")
    print(f"image_band_db       = {drawn['image_band_db']:.2f}")
    print(f"image_17m8_db       = {drawn['image_17m8_db']:.2f}")
    print(f"image_band_ideal_db = {ideal['image_band_db']:.2f}")
    if "--write" in argv:
        write_cells(caps)
        print(f"wrote {len(caps)} capacitor cells to {XSCHEM}")


if __name__ == "__main__":
    main()
