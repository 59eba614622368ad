import numpy as np
import pytest

from vilvec import macro
from vilvec.decoder_model import decode, linear_curve, rom
from pathlib import Path

from vilvec.function import (FIRST_SLOT, FREQUENCY, SLOT, measure_states, read_waves, settling, settling_figures,
                             sliding_ratio, transient_bench, word_change)
from vilvec.measure import MeasurementError, tone, worst

CASES = Path(__file__).parent / "cases"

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


# settling against AC

PERIOD = 1 / FREQUENCY


def settling_waves(changes, gain_step_db=0.0, offset_deg=0.0):
    """One pin toggling at each change; after it the output phase decays to 0 deg with time constant tau.

    changes maps a change time to (step_deg, tau) for the state that follows it.
    """
    time = np.arange(0, 4e-9, 0.5e-12)
    phase = np.zeros_like(time)
    gain = np.zeros_like(time)
    pin = np.zeros_like(time)
    level = 0
    for when in sorted(changes):
        step, constant = changes[when]
        after = time >= when
        decay = np.exp(-(time[after] - when) / constant)
        phase[after] = step * decay
        gain[after] = gain_step_db * decay
        level = 1 - level
        pin[after] = VDD_DIG * level
    waves = {"time": time, "in": 0.01 * np.cos(2 * np.pi * FREQUENCY * time),
             "out": 0.5 * 10 ** (gain / 20) * np.cos(2 * np.pi * FREQUENCY * time + np.radians(phase + offset_deg))}
    for name in macro.PINS:
        waves[f"v(a_{name})"] = pin if name == "q_mag5" else np.zeros_like(time)
    return waves


def expected_settle(step, tau, tolerance=0.5):
    # the last window that sees more than the tolerance ends about half a period after the error crossed it
    return tau * np.log(abs(step) / tolerance) + PERIOD / 2


@pytest.mark.parametrize("step", [5.0, -5.0])
def test_known_settling_is_measured(step):
    tau = 0.06e-9
    waves = settling_waves({1.0e-9: (step, tau)})
    ends, ratios = sliding_ratio(waves["time"], waves["out"], waves["in"], FREQUENCY, 1.0e-9, 1.9e-9)
    settle = settling(ends, ratios, 50.0, 1.0e-9)
    assert settle == pytest.approx(expected_settle(step, tau), abs=0.01e-9)


def test_slower_settling_is_twice_as_long():
    fast, slow = 0.05e-9, 0.1e-9
    results = []
    for tau in (fast, slow):
        waves = settling_waves({1.0e-9: (20.0, tau)})
        ends, ratios = sliding_ratio(waves["time"], waves["out"], waves["in"], FREQUENCY, 1.0e-9, 1.9e-9)
        results.append(settling(ends, ratios, 50.0, 1.0e-9) - PERIOD / 2)
    assert results[1] == pytest.approx(2 * results[0], rel=0.1)


def test_gain_alone_holds_settling():
    tau = 0.08e-9
    waves = settling_waves({1.0e-9: (0.0, tau)}, gain_step_db=1.0)
    ends, ratios = sliding_ratio(waves["time"], waves["out"], waves["in"], FREQUENCY, 1.0e-9, 1.9e-9)
    settle = settling(ends, ratios, 50.0, 1.0e-9)
    assert settle == pytest.approx(tau * np.log(1.0 / 0.1) + PERIOD / 2, abs=0.01e-9)


def test_late_excursion_counts_in_either_order():
    ends = np.arange(100) * 1e-11
    for first, second in ((10, 60), (60, 10)):
        ratios = np.ones(100, dtype=complex)
        ratios[:first] = np.exp(1j * np.radians(2.0))
        ratios[second] = np.exp(-1j * np.radians(1.0))
        assert settling(ends, ratios, 1.0, 0.0) == pytest.approx(ends[max(first - 1, second) + 1])


def test_word_change_is_the_edge_before_the_window():
    waves = settling_waves({1.0e-9: (5.0, 0.05e-9), 2.0e-9: (-5.0, 0.05e-9)})
    assert word_change(waves, 1.5e-9, VDD_DIG) == pytest.approx(1.0e-9, abs=1e-12)
    assert word_change(waves, 2.5e-9, VDD_DIG) == pytest.approx(2.0e-9, abs=1e-12)
    with pytest.raises(MeasurementError):
        word_change(waves, 0.5e-9, VDD_DIG)


def test_states_and_worst_in_both_orders():
    taus = {0: 0.04e-9, 2: 0.12e-9}
    for order in ((0, 2), (2, 0)):
        changes = {1.0e-9: (8.0, taus[order[0]]), 2.0e-9: (-8.0, taus[order[1]])}
        waves = settling_waves(changes, offset_deg=30.0)
        windows = {}
        for phase, change in zip(order, (1.0e-9, 2.0e-9)):
            start, stop = change + 0.48e-9, change + 0.98e-9
            windows[phase] = (start, stop, tone(waves["time"], waves["out"], FREQUENCY, start, 12)
                              / tone(waves["time"], waves["in"], FREQUENCY, start, 12))
        # AC agrees with the settled transient but for a common 30 deg, which is removed
        settle, difference = settling_figures(waves, windows, {0: 50.0, 2: 50.0}, VDD_DIG)
        for phase in (0, 2):
            assert settle[phase] == pytest.approx(expected_settle(8.0, taus[phase]), abs=0.01e-9)
        assert worst(settle)[0] == 2
        assert difference[2] > difference[0]
        assert difference[0] < 0.05


def test_difference_in_window_is_signed_either_way():
    for sign in (1, -1):
        waves = settling_waves({1.0e-9: (sign * 0.1, 10e-9)})
        start, stop = 1.5e-9, 1.98e-9
        value = 50.0 * np.exp(1j * np.radians(sign * 0.1))
        windows = {0: (start, stop, value), 2: (start, stop, 50.0 * np.exp(-1j * np.radians(sign * 0.1)))}
        _, difference = settling_figures(waves, windows, {0: 50.0, 2: 50.0}, VDD_DIG)
        # the common offset is zero, so state 0 keeps its own 0.1 deg
        assert difference[0] == pytest.approx(0.1, abs=0.02)


def test_missing_or_garbled_inputs_fail():
    waves = settling_waves({1.0e-9: (5.0, 0.05e-9)})
    window = {0: (1.5e-9, 1.98e-9, 50.0)}
    with pytest.raises(MeasurementError):
        settling_figures(waves, window, {2: 50.0}, VDD_DIG)
    with pytest.raises(MeasurementError):
        settling_figures(waves, window, {0: complex("nan")}, VDD_DIG)
    with pytest.raises(MeasurementError):
        sliding_ratio(waves["time"], waves["out"], waves["in"], FREQUENCY, 1.0e-9, 5e-9)
    broken = dict(waves, out=np.where(waves["time"] > 1.7e-9, np.nan, waves["out"]))
    with pytest.raises(MeasurementError):
        sliding_ratio(broken["time"], broken["out"], broken["in"], FREQUENCY, 1.0e-9, 1.9e-9)
    with pytest.raises(MeasurementError):
        settling(np.arange(3.0), np.array([1, 0, 1], dtype=complex), 1.0, 0.0)


def test_garbled_waveform_file_fails(tmp_path):
    path = tmp_path / "waves.txt"
    path.write_text((CASES / "function_waves_garbled.txt").read_text())
    with pytest.raises(MeasurementError):
        read_waves(path)


def test_window_shorter_than_a_period_fails():
    waves = settling_waves({1.0e-9: (5.0, 0.05e-9)})
    window = {0: (1.5e-9, 1.51e-9, 50.0)}
    with pytest.raises(MeasurementError):
        settling_figures(waves, window, {0: 50.0}, VDD_DIG)


def test_transient_keeps_its_step_with_the_xspice_devices(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text("* typ\n.param vdd=2.5\n.param vdd_dig=1.2\n")
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt sg13g2_buf_1 A X VDD VSS\n.ends\n")
    lines = transient_bench({"header": header, "netlist": netlist, "vdd": 2.5, "vdd_dig": 1.2}, 7, 4).splitlines()
    tran = [index for index, line in enumerate(lines) if line.startswith("tran ")]
    assert len(tran) == 1
    assert "set xtrtol=7" in lines[:tran[0]]
    assert float(lines[tran[0]].split()[4]) == pytest.approx(1e-12)
    assert ".options method=trap reltol=1e-4" in lines
