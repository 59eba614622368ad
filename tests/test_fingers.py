from pathlib import Path

import pytest

from vilvec.fingers import NetlistError, main, merge, parse_device

CASES = Path(__file__).parent / "cases"


def devices(lines):
    return {parsed[0]: parsed for parsed in map(parse_device, lines) if parsed}


def test_parallel_fingers_become_one_device():
    merged = merge((CASES / "fingers.spice").read_text().splitlines())
    found = devices(merged)
    assert sorted(found) == ["X0", "X3", "X4"]
    name, nets, model, parameters = found["X0"]
    assert nets == ["d", "g", "s", "vss"]
    assert float(parameters["w"].rstrip("u")) == pytest.approx(4.2)
    assert parameters["ng"] == "3"
    assert parameters["l"] == "1u"


def test_swapped_finger_adds_its_source_to_the_source():
    _, _, _, parameters = devices(merge((CASES / "fingers.spice").read_text().splitlines()))["X0"]
    assert float(parameters["ad"].rstrip("p")) == pytest.approx(0.6)
    assert float(parameters["as"].rstrip("p")) == pytest.approx(0.9)
    assert float(parameters["pd"].rstrip("u")) == pytest.approx(3.0)
    assert float(parameters["ps"].rstrip("u")) == pytest.approx(6.0)


def test_other_lines_pass_in_order():
    merged = merge((CASES / "fingers.spice").read_text().splitlines())
    assert merged[1].startswith(".subckt cell")
    assert "X5 d g s vss npn13g2 nx=4" in merged
    assert merged.index("C0 d vss 1.5f") > merged.index("X5 d g s vss npn13g2 nx=4")
    assert merged[-1] == ".ends cell"


def test_garbled_and_missing_inputs_fail(tmp_path):
    with pytest.raises(NetlistError):
        merge((CASES / "fingers_garbled.spice").read_text().splitlines())
    with pytest.raises(NetlistError):
        merge(["X0 d g s vss sg13_lv_nmos w=1u"])
    assert main([str(tmp_path / "none.spice"), str(tmp_path / "out.spice")]) == 1
    assert not (tmp_path / "out.spice").exists()
