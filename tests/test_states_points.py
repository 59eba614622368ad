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
