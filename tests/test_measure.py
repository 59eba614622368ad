import numpy as np
import pytest

from vilvec.measure import (MeasurementError, iq_gain_db, iq_vectors, least, phase_gain_rms, quadrature_deg,
                            state_errors, tone, worst)


def states_with(phase_error_deg, gain_error_db, steps=32, offset_deg=37.0):
    nominal = np.arange(steps) * 360.0 / steps
    magnitude = 10 ** (np.asarray(gain_error_db) / 20.0) * 0.5
    return magnitude * np.exp(1j * np.radians(nominal + offset_deg + np.asarray(phase_error_deg)))


def test_ideal_states_have_no_error():
    phase, gain = phase_gain_rms(states_with(np.zeros(32), np.zeros(32)), 32)
    assert phase == pytest.approx(0, abs=1e-9)
    assert gain == pytest.approx(0, abs=1e-9)


def test_known_alternating_error():
    pattern = np.where(np.arange(32) % 2, 3.0, -3.0)
    phase, gain = phase_gain_rms(states_with(pattern, pattern / 10), 32)
    assert phase == pytest.approx(3.0, rel=1e-6)
    assert gain == pytest.approx(0.3, rel=1e-6)


def test_offset_and_mean_gain_are_removed_but_sign_is_kept():
    errors = np.zeros(32)
    errors[5] = 4.0
    phase_error, _ = state_errors(states_with(errors, np.zeros(32), offset_deg=-170.0), 32)
    assert phase_error[5] == pytest.approx(4.0 - 4.0 / 32, abs=1e-3)
    assert phase_error[6] == pytest.approx(-4.0 / 32, abs=1e-3)


def test_reversed_phase_order_is_an_error():
    outputs = states_with(np.zeros(32), np.zeros(32))[::-1]
    phase, _ = phase_gain_rms(outputs, 32)
    assert phase > 30


def test_missing_and_garbled_states_fail():
    with pytest.raises(MeasurementError):
        phase_gain_rms([], 32)
    outputs = states_with(np.zeros(32), np.zeros(32))
    outputs[3] = np.nan
    with pytest.raises(MeasurementError):
        phase_gain_rms(outputs, 32)
    outputs[3] = 0
    with pytest.raises(MeasurementError):
        phase_gain_rms(outputs, 32)


@pytest.mark.parametrize("figures, key, value", [
    ({"a": 1.0, "b": 2.5}, "b", 2.5),
    ({"b": 2.5, "a": 1.0}, "b", 2.5),
    ({"a": -1.0, "b": -0.5}, "b", -0.5),
])
def test_worst_in_either_order(figures, key, value):
    assert worst(figures) == (key, value)


def test_least_in_either_order():
    assert least({"x": 3.1, "y": 2.9}) == ("y", 2.9)
    assert least({"y": 2.9, "x": 3.1}) == ("y", 2.9)
    with pytest.raises(MeasurementError):
        worst({})
    with pytest.raises(MeasurementError):
        worst({"a": float("nan")})


@pytest.mark.parametrize("quadrature, gain_db", [(5.0, 0.5), (-5.0, -0.5), (5.0, -0.5), (-5.0, 0.5)])
def test_quadrature_and_gain_signs(quadrature, gain_db):
    i_vector = 0.8 * np.exp(1j * 0.3)
    q_vector = i_vector * 10 ** (gain_db / 20) * np.exp(1j * np.radians(90 + quadrature))
    offset = 0.01 + 0.02j
    i_found, q_found = iq_vectors(offset + i_vector, offset + q_vector, offset - i_vector, offset - q_vector)
    assert quadrature_deg(i_found, q_found) == pytest.approx(quadrature, abs=1e-9)
    assert iq_gain_db(i_found, q_found) == pytest.approx(gain_db, abs=1e-9)


def test_tone_known_answer_on_uneven_steps():
    frequency = 24.125e9
    rng = np.random.default_rng(7)
    times = np.sort(np.concatenate([[0.0, 2e-9], rng.uniform(0, 2e-9, 20000)]))
    values = 0.3 * np.cos(2 * np.pi * frequency * times + np.radians(40)) + 0.05
    amplitude = tone(times, values, frequency, start=0.5e-9, periods=12)
    assert abs(amplitude) == pytest.approx(0.3, rel=2e-3)
    assert np.angle(amplitude, deg=True) == pytest.approx(40, abs=0.3)
    negative = tone(times, -values, frequency, start=0.5e-9, periods=12)
    assert np.angle(negative, deg=True) == pytest.approx(-140, abs=0.3)


def test_tone_window_outside_waveform_fails():
    times = np.linspace(0, 1e-9, 1000)
    with pytest.raises(MeasurementError):
        tone(times, np.zeros(1000), 24e9, start=0.8e-9, periods=12)
    with pytest.raises(MeasurementError):
        tone(times, np.zeros(999), 24e9, start=0, periods=1)
