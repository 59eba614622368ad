import numpy as np
import pytest

from vilvec import macro
from vilvec.decoder_model import decode, linear_curve, rom
from vilvec.function import FIRST_SLOT, FREQUENCY, SLOT, measure_states

VDD_DIG = 1.2


def table():
    words = rom(linear_curve())
    return {(phase, mag): decode(words, phase, mag, 0) for phase in range(64) for mag in range(16)}


def waves_for(order, phase_error_deg):
    """Pins and output of a macro that holds state order[k] in slot FIRST_SLOT + 1 + k."""
    words = table()
    time = np.arange(0, (FIRST_SLOT + len(order) + 2) * SLOT, 0.5e-12)
    waves = {"time": time, "in": 0.01 * np.cos(2 * np.pi * FREQUENCY * time)}
    out = np.zeros_like(time)
    pins = {pin: np.zeros_like(time) for pin in macro.PINS}
    for k, phase in enumerate(order):
        held = (time >= (FIRST_SLOT + 0.55 + k) * SLOT) & (time < (FIRST_SLOT + 1.55 + k) * SLOT)
        angle = np.radians(phase * 5.625 + 30 + phase_error_deg.get(phase, 0))
        out[held] = 0.5 * np.cos(2 * np.pi * FREQUENCY * time[held] + angle)
        levels = macro.pin_levels(words[phase, 15], 8, 4)
        for pin in macro.PINS:
            pins[pin][held] = VDD_DIG * levels[pin]
    waves["out"] = out
    waves.update({f"v(a_{pin})": value for pin, value in pins.items()})
    return waves, words


def test_states_are_found_and_phased():
    order = list(range(0, 64, 2))
    waves, words = waves_for(order, {10: 8.0})
    found = measure_states(waves, words, VDD_DIG)
    assert sorted(found) == order
    relative = {phase: np.angle(found[phase] / found[0], deg=True) % 360 for phase in found}
    assert relative[2] == pytest.approx(11.25, abs=0.2)
    assert relative[10] == pytest.approx(56.25 + 8.0, abs=0.2)
    assert relative[40] == pytest.approx(225.0, abs=0.2)


def test_missing_state_is_not_invented():
    order = [phase for phase in range(0, 64, 2) if phase != 20]
    waves, words = waves_for(order, {})
    found = measure_states(waves, words, VDD_DIG)
    assert 20 not in found
    assert len(found) == 31
