import csv
import math
import re

import pytest

from vilvec import macro, states
from vilvec.spice import SimulationError


def fake_run(calls, answer):
    """A stand-in for ngspice: writes each point's output from its labelled alter lines."""
    def run(deck, work, name, tolerate=False):
        labels = re.findall(r"^echo point (\S+)$", deck, flags=re.M)
        calls.append(labels)
        blocks = []
        for section in re.split(r"^echo point \S+$", deck, flags=re.M)[1:]:
            levels = {pin: float(value) > 0 for pin, value in re.findall(r"^alter va_(\w+) dc=(\S+)$", section, flags=re.M)}
            blocks.append(levels)
        with open(work / "results.txt", "a") as handle:
            for label, levels in zip(labels, blocks):
                value = answer(levels)
                if value is None:
                    continue
                handle.write(f" frequency {label} {label}\n")
                for freq in macro.FREQUENCIES:
                    handle.write(f" {freq:.10e} {value.real:.10e} {value.imag:.10e}\n")
        return "".join(f"point {label}\n" for label in labels)
    return run


def word_value(levels):
    i_mag = sum(levels[f"i_mag{bit}"] << bit for bit in range(7))
    q_mag = sum(levels[f"q_mag{bit}"] << bit for bit in range(7))
    return complex(i_mag * (-1 if levels["i_sign"] else 1), q_mag * (-1 if levels["q_sign"] else 1))


def test_repeated_levels_are_simulated_once(tmp_path, monkeypatch):
    calls = []
    monkeypatch.setattr(states, "run", fake_run(calls, word_value))
    points = [("a", macro.pin_levels((0, 100, 0, 3), 8, 4)),
              ("b", macro.pin_levels((1, 5, 0, 7), 8, 4)),
              ("c", macro.pin_levels((0, 100, 0, 3), 8, 4)),
              ("d", macro.pin_levels((0, 100, 0, 3), 9, 4))]
    results, _ = states.simulate("* bench\n", points, tmp_path, "test", 1.2)
    assert calls == [["a", "b", "d"]]
    assert [value for _, value in results["c"]] == [complex(100, 3)] * 3
    assert [value for _, value in results["b"]] == [complex(-5, 7)] * 3
    assert results["d"] == results["a"]
    assert list(results) == ["a", "b", "c", "d"]


def test_a_repeat_of_a_failed_point_fails(tmp_path, monkeypatch):
    calls = []
    monkeypatch.setattr(states, "run", fake_run(calls, lambda levels: None if levels["i_sign"] else 1 + 1j))
    points = [("a", macro.pin_levels((0, 1, 0, 1), 8, 4)),
              ("b", macro.pin_levels((1, 1, 0, 1), 8, 4)),
              ("c", macro.pin_levels((1, 1, 0, 1), 8, 4))]
    with pytest.raises(SimulationError, match="b"):
        states.simulate("* bench\n", points, tmp_path, "test", 1.2)
    assert calls == [["a", "b"], ["b"]]


def read_states(path):
    with open(path) as handle:
        return list(csv.DictReader(handle))


def test_states_csv_holds_each_retried_point_once_with_its_retry(tmp_path, monkeypatch):
    table = {(phase, 15): (phase // 32, 10 + phase, (phase // 16) % 2, 100 - phase) for phase in range(0, 64, 2)}
    lost = word_value(macro.pin_levels(table[2, 15], 8, 4))
    fallback = word_value(macro.pin_levels(table[4, 15], 8, 4))
    calls = []

    # The first pass loses s2_15 and takes s4_15 from the transient fallback; the retry gives both new values.
    def answer(levels):
        value = word_value(levels)
        if len(calls) > 1:
            return {lost: complex(3, -4), fallback: complex(5, 6)}[value]
        return None if value == lost else value

    def run(deck, work, name, tolerate=False):
        log = fake_run(calls, answer)(deck, work, name, tolerate)
        return log.replace("point s4_15\n", "point s4_15\nnote: Transient op started\n") if len(calls) == 1 else log

    monkeypatch.setattr(states, "run", run)
    phases = list(range(0, 64, 2))
    points = [(f"s{phase}_15", macro.pin_levels(table[phase, 15], 8, 4)) for phase in phases]
    results, _ = states.simulate("* bench\n", points, tmp_path, "states", 1.2)
    assert calls[1] == ["s2_15", "s4_15"]

    states.write_states(tmp_path / "states.csv", results, table, [15], phases, True, 8, 4)
    rows = read_states(tmp_path / "states.csv")
    assert list(rows[0]) == list(states.STATE_COLUMNS)
    assert len(rows) == 32 * 3
    retried = [row for row in rows if row["state"] == "s2_15"]
    assert len(retried) == 3
    assert {(float(row["out_re"]), float(row["out_im"])) for row in retried} == {(3.0, -4.0)}
    again = [row for row in rows if row["state"] == "s4_15"]
    assert [(float(row["out_re"]), float(row["out_im"])) for row in again] == [(5.0, 6.0)] * 3
    assert {row["frequency_hz"] for row in retried} == {f"{freq:.6g}" for freq in macro.FREQUENCIES}
    assert (retried[0]["i_mag"], retried[0]["q_mag"], retried[0]["ptrim"], retried[0]["gtrim"]) == ("12", "98", "8", "4")
    assert all(row["phase_error_64_deg"] == "" for row in rows)


def test_states_csv_errors_are_those_of_the_figures(tmp_path):
    # 64 states on a circle with a known error on code 6, full scale only
    phases = list(range(64))
    table = {(phase, 15): (0, 1, 0, 1) for phase in phases}
    angles = [phase * 360 / 64 + (4.0 if phase == 6 else 0.0) for phase in phases]
    gains = [2.0 if phase == 10 else 1.0 for phase in phases]
    results = {f"s{phase}_15": [(freq, gains[phase] * complex(math.cos(math.radians(angles[phase])),
                                                              math.sin(math.radians(angles[phase]))))
                                for freq in macro.FREQUENCIES] for phase in phases}
    states.write_states(tmp_path / "states.csv", results, table, [15], phases, False, 3, 5)
    rows = {(row["state"], row["frequency_hz"]): row for row in read_states(tmp_path / "states.csv")}
    at = f"{macro.FREQUENCIES[1]:.6g}"
    five = [float(rows[f"s{phase}_15", at]["phase_error_deg"]) for phase in range(0, 64, 2)]
    assert five[3] == pytest.approx(4.0 - 4.0 / 32, abs=1e-4)
    assert five[0] == pytest.approx(-4.0 / 32, abs=1e-4)
    assert rows["s7_15", at]["phase_error_deg"] == ""
    assert float(rows["s6_15", at]["phase_error_64_deg"]) == pytest.approx(4.0 - 4.0 / 64, abs=1e-4)
    gain_10 = float(rows["s10_15", at]["gain_error_db"])
    assert gain_10 == pytest.approx(20 * math.log10(2) * 31 / 32, abs=1e-4)
    rms = states.phase_gain_rms([results[f"s{phase}_15"][1][1] for phase in range(0, 64, 2)], 32)
    assert math.sqrt(sum(value ** 2 for value in five) / 32) == pytest.approx(rms[0], abs=1e-5)


@pytest.mark.parametrize("turn", [0.5, -0.5])
def test_gain_trim_rows_carry_the_turn_of_q(turn):
    null = 0.01 + 0.02j
    i_vector, q_vector = 1.0 + 0.0j, 1.0j
    results = {"null": [(freq, null) for freq in macro.FREQUENCIES]}
    for code in range(16):
        results[f"pi{code}"] = [(freq, null + i_vector) for freq in macro.FREQUENCIES]
        results[f"pq{code}"] = [(freq, null + q_vector) for freq in macro.FREQUENCIES]
    for code in range(8):
        step = 10 ** (0.3 * (code - macro.GTRIM_RESET) / 20) * complex(math.cos(math.radians(turn * (code - 4))),
                                                                        math.sin(math.radians(turn * (code - 4))))
        results[f"gq{code}"] = [(freq, null + q_vector * step) for freq in macro.FREQUENCIES]
    rows = {(kind, code): (dphase, dgain) for kind, code, dphase, dgain in states.trim_tables(results)}
    assert rows["gtrim", 7] == pytest.approx((3 * turn, 0.9), abs=1e-9)
    assert rows["gtrim", 0] == pytest.approx((-4 * turn, -1.2), abs=1e-9)
    assert rows["gtrim", macro.GTRIM_RESET] == pytest.approx((0.0, 0.0), abs=1e-12)
