# ============================================================================
#  test_coeffs.py  --  coefficient design and capacitor cells
# ============================================================================
import numpy as np
import pytest
import scipy.signal as signal

from model import coeffs


def test_unquantised_set_matches_prototype():
    b, a = coeffs.prototype()
    bprime, a_taps = coeffs.design()
    freqs = np.linspace(0.1e6, 29.9e6, 300)
    _, proto = signal.freqz(b, a, worN=freqs, fs=coeffs.FS_OUT)
    built = coeffs.response(bprime, a_taps, freqs)
    assert np.max(np.abs(built - proto)) < 1e-9


def test_denominator_taps():
    _, a_taps = coeffs.design()
    assert np.allclose(a_taps, [-0.445583, 0.604020, -0.293831, 0.091511], atol=1e-6)


def test_perturbed_tap_moves_image():
    bprime, a_taps = coeffs.design()
    base = coeffs.image_figures(bprime, a_taps)["image_17m8_db"]
    bent = bprime.copy()
    bent[1, 2] += 1e-2
    moved = coeffs.image_figures(bent, a_taps)["image_17m8_db"]
    assert moved - base > 3


def test_quantised_set_meets_budgets():
    caps = coeffs.capacitor_set()
    qb, qa, x_gain = coeffs.quantised_coefficients(caps)
    figures = coeffs.image_figures(qb, qa, x_gain)
    assert figures["image_band_db"] > 63
    for cap in caps:
        assert abs(cap.units - cap.target) < 4e-4 * coeffs.CF_ACC
    assert coeffs.unit_count(caps) <= coeffs.UNIT_BUDGET


def test_count_holds_both_banks_and_copies():
    caps = {cap.name: cap for cap in coeffs.capacitor_set()}
    assert coeffs.instances(caps["zp_cap_acc_b21"]) == 2
    assert coeffs.instances(caps["zp_cap_adb_cp"]) == 6
    assert caps["zp_cap_adb_cp"].units == pytest.approx(caps["zp_cap_adb_cs"].units * coeffs.PREDICT)
    copies = [cap for cap in caps.values() if cap.role.startswith("P_")]
    assert len(copies) == 7
    without = [cap for cap in caps.values() if not cap.role.startswith("P_")]
    assert coeffs.unit_count(caps.values()) - coeffs.unit_count(without) == sum(cap.cells * coeffs.instances(cap) for cap in copies)
    assert sum(cap.cells * coeffs.instances(cap) for cap in copies) >= 2 * 25


def test_fractional_cell_is_legal():
    for units in (0.06, 0.5, 1.02, 3.02, 7.999):
        whole, side = coeffs.quantise(units)
        assert side is None or side >= coeffs.MIN_SIDE
        assert abs(coeffs.realised(whole, side) - units) < 3e-3


def test_too_small_capacitor_fails():
    with pytest.raises(ValueError):
        coeffs.quantise(0.02)


def test_cells_on_disk_are_current():
    for cap in coeffs.capacitor_set():
        sch = coeffs.XSCHEM / f"{cap.name}.sch"
        assert sch.read_text() == coeffs.schematic_text(cap)
        sym = coeffs.XSCHEM / f"{cap.name}.sym"
        assert sym.read_text() == coeffs.symbol_text(cap)
