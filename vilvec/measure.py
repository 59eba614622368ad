"""Figures taken from simulated complex outputs and waveforms."""

import math

import numpy as np


class MeasurementError(ValueError):
    pass


def wrap_deg(angle):
    return (np.asarray(angle, dtype=float) + 180.0) % 360.0 - 180.0


def _finite_complex(values, what):
    values = np.asarray(values, dtype=complex)
    if values.size == 0:
        raise MeasurementError(f"{what}: no values")
    if not np.all(np.isfinite(values)):
        raise MeasurementError(f"{what}: value that is not finite")
    if np.any(values == 0):
        raise MeasurementError(f"{what}: zero output, so no phase")
    return values


def state_errors(outputs, steps):
    """Phase and gain error of each state about the mean.

    outputs[k] is the complex output of state k, whose nominal phase is
    k * 360 / steps degrees. The mean phase offset is removed as a circular
    mean and the gain error is taken about the mean gain in dB.
    """
    outputs = _finite_complex(outputs, "states")
    nominal = np.arange(outputs.size) * 360.0 / steps
    raw = np.angle(outputs, deg=True) - nominal
    offset = np.angle(np.mean(np.exp(1j * np.radians(raw))), deg=True)
    phase_error = wrap_deg(raw - offset)
    gain_db = 20.0 * np.log10(np.abs(outputs))
    gain_error = gain_db - np.mean(gain_db)
    return phase_error, gain_error


def rms(values):
    values = np.asarray(values, dtype=float)
    return float(np.sqrt(np.mean(values ** 2)))


def phase_gain_rms(outputs, steps):
    phase_error, gain_error = state_errors(outputs, steps)
    return rms(phase_error), rms(gain_error)


def worst(figures):
    """Largest figure and its key from a mapping key -> value."""
    if not figures:
        raise MeasurementError("nothing to pick a worst from")
    key = max(figures, key=lambda k: figures[k])
    value = figures[key]
    if not math.isfinite(value):
        raise MeasurementError(f"figure for {key} is not finite")
    return key, value


def least(figures):
    key, value = worst({k: -v for k, v in figures.items()})
    return key, -value


def iq_vectors(i_pos, q_pos, i_neg, q_neg):
    """I and Q full-scale vectors from the four full-scale states."""
    i_pos, q_pos, i_neg, q_neg = _finite_complex([i_pos, q_pos, i_neg, q_neg], "full-scale states")
    return (i_pos - i_neg) / 2.0, (q_pos - q_neg) / 2.0


def quadrature_deg(i_vector, q_vector):
    """Angle by which Q leads I, less 90 degrees."""
    return float(wrap_deg(np.angle(q_vector / i_vector, deg=True) - 90.0))


def iq_gain_db(i_vector, q_vector):
    return float(20.0 * np.log10(abs(q_vector) / abs(i_vector)))


def tone(times, values, frequency, start, periods):
    """Complex amplitude of one tone over a whole number of periods.

    The waveform is resampled on a uniform grid (a transient's steps are not
    uniform) and correlated with exp(-j w t), so a cos(w t + phi) gives
    a exp(j phi).
    """
    times = np.asarray(times, dtype=float)
    values = np.asarray(values, dtype=float)
    if times.size < 2 or times.size != values.size:
        raise MeasurementError("waveform: times and values differ in length or are too short")
    if not (np.all(np.isfinite(times)) and np.all(np.isfinite(values))):
        raise MeasurementError("waveform: value that is not finite")
    if np.any(np.diff(times) < 0):
        raise MeasurementError("waveform: time runs backwards")
    if frequency <= 0 or periods < 1:
        raise MeasurementError("tone: frequency and periods must be positive")
    stop = start + periods / frequency
    if start < times[0] or stop > times[-1] * (1 + 1e-12):
        raise MeasurementError(f"tone: window {start:g} to {stop:g} s lies outside the waveform")
    points = 64 * int(periods)
    grid = start + np.arange(points) * (stop - start) / points
    samples = np.interp(grid, times, values)
    return complex(2.0 / points * np.sum(samples * np.exp(-2j * np.pi * frequency * grid)))
