import json
import math
import shutil
from pathlib import Path

import numpy as np
import pytest

from vilvec.measure import MeasurementError
from vilvec.trim import largest_step, main, read_measurement, read_table, solve, steps

CASES = Path(__file__).parent / "cases"
FREQUENCIES = (24.0e9, 24.125e9, 24.25e9)


def nominal_table(path):
    """Nominal trim levels: (k - 7.5) x 4/3 deg of phase and 0.4 dB a gain step."""
    lines = ["trim,code,dphase_deg,dgain_db"]
    for code in range(16):
        lines.append(f"ptrim,{code},{(code - 7.5) * 4 / 3 - 0.5 * 4 / 3:.6f},{0.01 * (code - 8):.6f}")
    for code in range(8):
        lines.append(f"gtrim,{code},0,{0.4 * (code - 4):.6f}")
    path.write_text("\n".join(lines) + "\n")
    return path


def linear_table(path, phase_step, phase_gain, turn, gain_step):
    """Trim table with even steps about the reset codes: the phase trim's phase and gain, the gain trim's turn and gain."""
    lines = ["trim,code,dphase_deg,dgain_db"]
    lines += [f"ptrim,{code},{phase_step * (code - 8):.6f},{phase_gain * (code - 8):.6f}" for code in range(16)]
    lines += [f"gtrim,{code},{turn * (code - 4):.6f},{gain_step * (code - 4):.6f}" for code in range(8)]
    path.write_text("\n".join(lines) + "\n")
    return path


def measurement(path, quadrature, gain_db, null=0.002):
    i_vector = 0.9 * np.exp(1j * 1.1)
    q_vector = i_vector * 10 ** (gain_db / 20) * np.exp(1j * np.radians(90 + quadrature))
    offset = null * np.exp(0.4j)
    states = {"i_pos": offset + i_vector, "q_pos": offset + q_vector, "i_neg": offset - i_vector,
              "q_neg": offset - q_vector, "null": offset}
    lines = ["state,freq_hz,re,im"]
    for state, value in states.items():
        for freq in FREQUENCIES:
            lines.append(f"{state},{freq:.6g},{value.real:.9g},{value.imag:.9g}")
    path.write_text("\n".join(lines) + "\n")
    return path


@pytest.mark.parametrize("quadrature, gain_db", [(6.2, 0.75), (-6.2, -0.75), (6.2, -0.75), (-6.2, 0.75)])
def test_known_imbalance_both_signs(tmp_path, quadrature, gain_db):
    result = solve(read_measurement(measurement(tmp_path / "m.csv", quadrature, gain_db)),
                   *read_table(nominal_table(tmp_path / "t.csv")))
    assert result["quadrature_raw_deg"] == pytest.approx(quadrature, abs=1e-6)
    assert result["iq_gain_raw_db"] == pytest.approx(gain_db, abs=1e-6)
    assert abs(result["quadrature_left_deg"]) <= 4 / 6 + 1e-9
    assert abs(result["iq_gain_left_db"]) <= 0.2 + 1e-9
    step = round(-quadrature / (4 / 3))
    assert result["ptrim"] == 8 + step
    assert result["null_residual_db"] == pytest.approx(20 * math.log10(0.002 / 0.9 / ((1 + 10 ** (gain_db / 20)) / 2)),
                                                       abs=1e-6)
    assert result["in_range"]


def test_gain_of_the_phase_trim_is_applied_before_the_gain_trim(tmp_path):
    table = linear_table(tmp_path / "t.csv", 4 / 3, 0.1, 0, 0.4)
    result = solve(read_measurement(measurement(tmp_path / "m.csv", -8.0, 0.1)), *read_table(table))
    assert result["ptrim"] == 14
    assert result["gtrim"] == 2
    assert result["iq_gain_left_db"] == pytest.approx(-0.1, abs=1e-6)


@pytest.mark.parametrize("turn, ptrim", [(0.6, 7), (-0.6, 9)])
def test_the_gain_trims_turn_of_q_is_cancelled_by_the_phase_trim(tmp_path, turn, ptrim):
    # gain trim code 6 cancels the -0.8 dB but turns Q by 1.2 deg, which code 8 of the phase trim leaves
    table = linear_table(tmp_path / "t.csv", 4 / 3, 0.1, turn, 0.4)
    result = solve(read_measurement(measurement(tmp_path / "m.csv", 0.0, -0.8)), *read_table(table))
    assert (result["ptrim"], result["gtrim"]) == (ptrim, 6)
    assert result["quadrature_left_deg"] == pytest.approx(math.copysign(4 / 3 - 1.2, -turn), abs=1e-6)
    assert result["iq_gain_left_db"] == pytest.approx(math.copysign(0.1, -turn), abs=1e-6)
    assert result["in_range"]


def test_a_turn_beyond_the_phase_reach_is_out_of_range(tmp_path):
    # the gain trim's turn adds to a quadrature error near the end of the phase trim's reach
    table = linear_table(tmp_path / "t.csv", 4 / 3, 0, 1.0, 0.4)
    result = solve(read_measurement(measurement(tmp_path / "m.csv", 10.0, -1.2)), *read_table(table))
    assert (result["ptrim"], result["gtrim"]) == (0, 5)
    assert result["quadrature_left_deg"] == pytest.approx(10.0 + 1.0 - 32 / 3, abs=1e-6)
    assert not result["in_range"]


def test_the_quadrature_weighs_more_than_the_gain(tmp_path):
    # 0.35 dB of I/Q gain left spends less than the 0.6 deg of quadrature the gain trim code would add
    table = linear_table(tmp_path / "t.csv", 1.2, 0, 0.6, 0.6)
    result = solve(read_measurement(measurement(tmp_path / "m.csv", 0.0, -0.35)), *read_table(table))
    assert (result["ptrim"], result["gtrim"]) == (8, 4)
    result = solve(read_measurement(measurement(tmp_path / "m.csv", 0.0, 0.35)), *read_table(table))
    assert (result["ptrim"], result["gtrim"]) == (8, 4)


def test_out_of_range_is_flagged(tmp_path):
    result = solve(read_measurement(measurement(tmp_path / "m.csv", 15.0, 0.0)),
                   *read_table(nominal_table(tmp_path / "t.csv")))
    assert result["ptrim"] == 0
    assert not result["in_range"]


def test_command_line_writes_codes(tmp_path, capsys):
    code = main([str(measurement(tmp_path / "m.csv", 2.0, 0.3)), str(nominal_table(tmp_path / "t.csv")),
                 "-o", str(tmp_path / "codes.json")])
    assert code == 0
    assert json.loads((tmp_path / "codes.json").read_text())["gtrim"] == 3


@pytest.mark.parametrize("case", ["garbled_measurement.csv", "missing_null.csv", "mixed_frequencies.csv",
                                  "bad_header.csv"])
def test_garbled_measurement_fails(tmp_path, case, capsys):
    table = nominal_table(tmp_path / "t.csv")
    with pytest.raises(MeasurementError):
        read_measurement(CASES / case)
    assert main([str(CASES / case), str(table)]) == 2
    assert "trim:" in capsys.readouterr().err


def test_missing_files_fail(tmp_path):
    table = nominal_table(tmp_path / "t.csv")
    assert main([str(tmp_path / "absent.csv"), str(table)]) == 2
    shutil.copy(table, tmp_path / "short.csv")
    lines = (tmp_path / "short.csv").read_text().splitlines()
    (tmp_path / "short.csv").write_text("\n".join(lines[:-1]) + "\n")
    with pytest.raises(MeasurementError):
        read_table(tmp_path / "short.csv")


def phase_table(sizes):
    levels = np.concatenate([[0.0], np.cumsum(sizes)])
    return {code: (float(level - levels[8]), 0.02 * code) for code, level in enumerate(levels)}


@pytest.mark.parametrize("wide", [2, 7, 12])
def test_largest_step_is_found_wherever_it_is(wide):
    sizes = [1.5] * 15
    sizes[wide] = 2.68
    assert largest_step(phase_table(sizes)) == (wide, pytest.approx(2.68))


def test_largest_step_takes_magnitude_on_a_falling_table():
    sizes = [-1.6] * 15
    sizes[3], sizes[11] = -3.2, 1.0
    code, size = largest_step(phase_table(sizes))
    assert (code, size) == (3, pytest.approx(-3.2))


def test_largest_step_of_the_gain_column():
    table = {code: (1.5 * code, 0.1 * code * code) for code in range(16)}
    assert largest_step(table, 1) == (14, pytest.approx(2.9))
    assert [size for _, size in steps(table)] == pytest.approx([1.5] * 15)


def test_steps_need_every_code():
    table = phase_table([1.5] * 15)
    del table[9]
    with pytest.raises(MeasurementError):
        steps(table)
    with pytest.raises(MeasurementError):
        steps({0: (0.0, 0.0)})
