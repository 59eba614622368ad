import cmath
import math

import numpy as np
import pytest

from vilvec.measure import MeasurementError
from vilvec.model_fit import (FULL_CODE, agreement, block_gain, fit_compression, fit_core, fit_gain_trim, fit_polyphase,
                              fit_vga, law, model_parameters, termination)

WEIGHTS_I = [1.05, 1.96, 4.1, 7.8, 16.3, 31.5]
WEIGHTS_Q = [0.97, 2.08, 3.9, 8.25, 15.7, 32.6]
CODES = [1 << bit for bit in range(7)] + [52, 73, 111, 127]


def full(weights):
    return weights + [FULL_CODE - sum(weights)]


def vga_gains(scale, f0, k, f1, f2, weights):
    head = scale * cmath.exp(1j * math.radians(f0))
    return {code: head * law(code, full(weights), k, f1, f2) for code in CODES}


def test_vga_law_is_recovered():
    gains = vga_gains(0.031, -152.0, 0.72, 3.5, -1.2, WEIGHTS_I)
    fitted = fit_vga(gains)
    assert fitted["scale"] == pytest.approx(0.031, rel=1e-5)
    assert fitted["f0"] == pytest.approx(-152.0, abs=1e-4)
    assert fitted["k"] == pytest.approx(0.72, abs=1e-4)
    assert fitted["f1"] == pytest.approx(3.5, abs=1e-3)
    assert fitted["f2"] == pytest.approx(-1.2, abs=1e-3)
    assert fitted["weights"] == pytest.approx(full(WEIGHTS_I), abs=1e-3)


@pytest.mark.parametrize("k", [0.3, 0.9])
def test_vga_fit_tells_a_weaker_compression_from_a_stronger_one(k):
    assert fit_vga(vga_gains(0.02, 10.0, k, 0.0, 0.0, WEIGHTS_I))["k"] == pytest.approx(k, abs=1e-4)


def test_vga_fit_needs_every_bit_and_the_full_code():
    gains = vga_gains(0.02, 10.0, 0.8, 0.0, 0.0, WEIGHTS_I)
    del gains[8]
    with pytest.raises(MeasurementError, match="bits"):
        fit_vga(gains)
    gains = vga_gains(0.02, 10.0, 0.8, 0.0, 0.0, WEIGHTS_I)
    del gains[127]
    with pytest.raises(MeasurementError, match="full code"):
        fit_vga(gains)


def test_vga_fit_refuses_a_garbled_gain():
    gains = vga_gains(0.02, 10.0, 0.8, 0.0, 0.0, WEIGHTS_I)
    gains[73] = complex("nan")
    with pytest.raises(MeasurementError, match="not finite"):
        fit_vga(gains)


RBITS = (0.003, 0.0055, 0.012, 0.021)


def polyphase_ratios(r0, rbits, r2, e0, e1, e2):
    ratios = {}
    for code in range(16):
        k = code - 7.5
        r = r0 + sum(weight * (((code >> bit) & 1) - 0.5) for bit, weight in enumerate(rbits)) + r2 * k * k
        ratios[code] = r * cmath.exp(1j * math.radians(90 + e0 + e1 * k + e2 * k * k))
    return ratios


@pytest.mark.parametrize("e0, e1", [(3.2, -1.5), (-3.2, 1.5)])
def test_polyphase_is_recovered_with_either_sign(e0, e1):
    fitted = fit_polyphase(polyphase_ratios(0.92, RBITS, 0.0004, e0, e1, 0.015))
    assert fitted["r0"] == pytest.approx(0.92, abs=1e-9)
    assert [fitted[f"rbit{bit}"] for bit in range(4)] == pytest.approx(RBITS, abs=1e-9)
    assert fitted["r2"] == pytest.approx(0.0004, abs=1e-9)
    assert fitted["e0"] == pytest.approx(e0, abs=1e-9)
    assert fitted["e1"] == pytest.approx(e1, abs=1e-9)
    assert fitted["e2"] == pytest.approx(0.015, abs=1e-9)
    assert max(abs(value) for value in fitted["phase_residual_deg"].values()) < 1e-9


def test_polyphase_bits_are_told_apart_in_either_order():
    fitted = fit_polyphase(polyphase_ratios(1.0, RBITS[::-1], 0.0, 0.0, -1.5, 0.0))
    assert [fitted[f"rbit{bit}"] for bit in range(4)] == pytest.approx(RBITS[::-1], abs=1e-9)


def test_polyphase_fit_needs_every_code():
    ratios = polyphase_ratios(1, RBITS, 0, 0, -1.5, 0)
    del ratios[9]
    with pytest.raises(MeasurementError, match="codes 0 to 15"):
        fit_polyphase(ratios)


GBITS = (0.44, 0.84, 1.56)
PBITS = (0.41, -0.2, 1.7)


def trim_gains(gbits=GBITS, pbits=PBITS):
    gains = {}
    for code in range(8):
        offsets = [((code >> bit) & 1) - ((4 >> bit) & 1) for bit in range(3)]
        gain_db = sum(weight * offset for weight, offset in zip(gbits, offsets))
        phase = sum(weight * offset for weight, offset in zip(pbits, offsets))
        gains[code] = 0.5j * 10 ** (gain_db / 20) * cmath.exp(1j * math.radians(phase))
    return gains


def test_gain_trim_bits_are_recovered():
    fitted = fit_gain_trim(trim_gains())
    assert [fitted[f"gbit{bit}"] for bit in range(3)] == pytest.approx(GBITS, abs=1e-9)
    assert [fitted[f"pbit{bit}"] for bit in range(3)] == pytest.approx(PBITS, abs=1e-9)


def test_gain_trim_fit_needs_every_code():
    gains = trim_gains()
    del gains[4]
    with pytest.raises(MeasurementError, match="codes 0 to 7"):
        fit_gain_trim(gains)


def test_block_gain_and_its_disagreeing_points():
    inputs = [0.5, 0.4j, -0.3]
    gain, angle = block_gain([2.2 * cmath.exp(-0.7j) * x for x in inputs], inputs)
    assert gain == pytest.approx(2.2)
    assert angle == pytest.approx(math.degrees(-0.7))
    with pytest.raises(MeasurementError, match="differs"):
        block_gain([1.0, 1.1], [1.0, 1.0])
    with pytest.raises(MeasurementError, match="zero"):
        block_gain([1.0, 0.0], [1.0, 1.0])


def core_data():
    """Synthetic core gains with unequal I and Q laws, a polyphase imbalance, a gain trim and a leak."""
    head = 0.03 * cmath.exp(1j * math.radians(-150))
    i_law = (0.75, 2.0, -1.0, WEIGHTS_I)
    q_law = (0.85, 1.0, 0.5, WEIGHTS_Q)
    poly = (0.9, RBITS, 0.0002, 2.5, -1.45, 0.01)
    ratios = polyphase_ratios(*poly)
    i_gains = {code: head * law(code, full(i_law[3]), *i_law[:3]) for code in CODES}
    q_gains = {code: head * ratios[8] * law(code, full(q_law[3]), *q_law[:3]) for code in CODES}
    q_full = {code: head * ratios[code] * law(127, full(q_law[3]), *q_law[:3]) for code in range(16)}
    i_full = {code: head * law(127, full(i_law[3]), *i_law[:3]) for code in range(16)}
    q_ratios = {code: q_full[code] / i_full[code] for code in range(16)}
    trim = {code: q_gains[127] * gain / trim_gains()[4] for code, gain in trim_gains().items()}
    null = 0.0021 * cmath.exp(0.3j)
    return i_gains, q_gains, q_ratios, trim, null, head, i_law, q_law, poly


def test_core_parameters_keep_the_two_paths_apart():
    i_gains, q_gains, q_ratios, trim, null, head, i_law, q_law, poly = core_data()
    fitted = fit_core(i_gains, q_gains, q_ratios, trim, null)
    assert fitted["vga_i"]["k"] == pytest.approx(i_law[0], abs=1e-4)
    assert fitted["vga_q"]["k"] == pytest.approx(q_law[0], abs=1e-4)
    assert fitted["vga_q"]["weights"] == pytest.approx(full(WEIGHTS_Q), abs=1e-3)
    assert fitted["polyphase"]["e0"] == pytest.approx(poly[3], abs=1e-4)
    assert fitted["polyphase"]["e1"] == pytest.approx(poly[4], abs=1e-4)
    assert fitted["polyphase"]["r0"] == pytest.approx(poly[0], rel=1e-5)
    assert fitted["polyphase"]["rbit3"] == pytest.approx(RBITS[3], abs=1e-6)
    assert fitted["gain_trim"]["gbit2"] == pytest.approx(GBITS[2], abs=1e-9)
    assert fitted["leak"] == pytest.approx(null / 0.03, rel=1e-5)
    values = model_parameters(fitted, (0.9, -20.0), (6.0, 40.0))
    assert values["i_g"] == pytest.approx(0.03 / 90, rel=1e-5)
    assert values["q_g"] == values["i_g"] and values["q_f0"] == values["i_f0"]
    assert values["i_f0"] == pytest.approx(-150, abs=1e-3)
    assert values["g_d"] == 6.0 and values["t_in"] == -20.0


def test_core_fit_sees_the_paths_swapped():
    i_gains, q_gains, q_ratios, trim, null, *_ = core_data()
    swapped = fit_core(q_gains, i_gains, q_ratios, trim, null)
    assert swapped["vga_i"]["k"] == pytest.approx(0.85, abs=1e-4)
    assert swapped["vga_q"]["k"] == pytest.approx(0.75, abs=1e-4)


def states(quadrature_deg=0.0, q_gain=1.0):
    angles = np.radians(np.arange(32) * 11.25)
    q = q_gain * np.exp(1j * np.radians(90 + quadrature_deg))
    return 0.7 * np.exp(0.4j) * (np.cos(angles) + q * np.sin(angles))


def test_agreement_of_identical_states_is_zero_whatever_their_scale():
    phase, _, gain, _ = agreement(states(), 3.1 * np.exp(-1.2j) * states())
    assert phase == pytest.approx(0, abs=1e-9) and gain == pytest.approx(0, abs=1e-9)


@pytest.mark.parametrize("first, second", [(0.0, 3.0), (3.0, 0.0)])
def test_agreement_takes_the_largest_difference_in_either_order(first, second):
    phase, state, _, _ = agreement(states(first), states(second))
    assert phase == pytest.approx(3.0, abs=1e-6)
    assert state == 8


def test_agreement_sees_a_gain_and_a_sign():
    _, _, gain, state = agreement(states(), states(q_gain=10 ** (0.5 / 20)))
    assert gain == pytest.approx(0.5, abs=1e-6)
    assert state == 8
    flipped = states()
    flipped[16:] = -flipped[16:]
    phase, _, _, _ = agreement(states(), flipped)
    assert phase == pytest.approx(180, abs=1e-6)


def test_agreement_refuses_missing_states():
    with pytest.raises(MeasurementError, match="states"):
        agreement(states(), states()[:31])
    garbled = states()
    garbled[3] = complex("inf")
    with pytest.raises(MeasurementError, match="not finite"):
        agreement(states(), garbled)


AMPLITUDES = np.array([0.01, 0.1, 0.15, 0.2, 0.3])


def compressed(a_sat, power, alpha, beta, gain=3.0, angle=20.0):
    square = AMPLITUDES ** 2
    d = (1 + (square / a_sat ** 2) ** power) ** (1 / (2 * power))
    return gain * np.exp(1j * np.radians(angle + alpha * square / (1 + beta * square))) / d


@pytest.mark.parametrize("power", [1, 2, 3])
def test_compression_law_and_its_power_are_recovered(power):
    fitted = fit_compression(AMPLITUDES, compressed(0.25, power, 40.0, 5.0))
    assert fitted["n"] == power
    assert fitted["a_sat"] == pytest.approx(0.25, rel=1e-4)
    assert fitted["alpha"] == pytest.approx(40.0, rel=0.01)
    assert fitted["beta"] == pytest.approx(5.0, rel=0.03)


@pytest.mark.parametrize("a_sat", [0.15, 0.3])
def test_compression_tells_an_early_knee_from_a_late_one(a_sat):
    assert fit_compression(AMPLITUDES, compressed(a_sat, 2, 0.0, 0.0))["a_sat"] == pytest.approx(a_sat, rel=1e-4)


def test_compression_sees_the_sign_of_the_phase_shift():
    assert fit_compression(AMPLITUDES, compressed(0.25, 2, -30.0, 0.0))["alpha"] == pytest.approx(-30.0, rel=1e-3)


def test_a_linear_block_gets_a_knee_well_above_its_levels():
    fitted = fit_compression(AMPLITUDES, 2.0 * np.ones(AMPLITUDES.size))
    assert fitted["a_sat"] == pytest.approx(3.0)
    assert fitted["alpha"] == pytest.approx(0.0, abs=1e-12)


def test_compression_refuses_levels_out_of_order_or_garbled():
    with pytest.raises(MeasurementError, match="rise"):
        fit_compression(AMPLITUDES[::-1], compressed(0.25, 2, 0.0, 0.0))
    gains = compressed(0.25, 2, 0.0, 0.0)
    gains[2] = complex("nan")
    with pytest.raises(MeasurementError, match="not finite"):
        fit_compression(AMPLITUDES, gains)
    with pytest.raises(MeasurementError, match="three levels"):
        fit_compression(AMPLITUDES[:2], gains[:2])


def test_termination_of_a_resistor_with_a_capacitor():
    frequency = 24.125e9
    admittance = 1 / 107.7 + 2j * math.pi * frequency * 18e-15
    voltages = [0.5, 0.4 - 0.1j]
    resistance, capacitance = termination(voltages, [v * admittance for v in voltages], frequency)
    assert resistance == pytest.approx(107.7)
    assert capacitance == pytest.approx(18e-15)


def test_termination_refuses_an_inductive_or_missing_input():
    frequency = 24.125e9
    with pytest.raises(MeasurementError, match="no resistor"):
        termination([0.5], [0.5 * (0.01 - 0.002j)], frequency)
    with pytest.raises(MeasurementError, match="zero"):
        termination([0.5], [0.0], frequency)
