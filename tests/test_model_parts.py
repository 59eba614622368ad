import math
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from vilvec import macro, model_parts, model_records, trim
from vilvec.measure import MeasurementError
from vilvec.model_parts import (CSV_COLUMNS, Spread, draw, part_parameters, part_trim, raw_imbalance, read_spread,
                                summary, trimmed_figures, worst_and_percentile, write_csv)
from vilvec.spice import write_spiceinit

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).parent / "cases"
SPREAD_RUN = CASES / "parts_spread"
FREQUENCIES = (24.0e9, 24.125e9, 24.25e9)


def copied_run(tmp_path):
    return Path(shutil.copytree(SPREAD_RUN, tmp_path / "run"))


# spread reader

def test_spread_is_taken_over_the_samples_less_their_own_nominal_part():
    spread = read_spread(SPREAD_RUN)
    assert spread.run == SPREAD_RUN.resolve()
    assert spread.samples == [f"typ_sample_{number}" for number in range(1, 6)]
    # offsets 0.776, -0.085, 0.295, 0.106, -2.384 deg and 0.091, 0.232, -0.071, -0.528, -0.268 dB
    assert spread.quadrature[0] == pytest.approx(-0.2584, abs=1e-9)
    assert spread.quadrature[1] == pytest.approx(1.2305756, abs=1e-6)
    assert spread.gain[0] == pytest.approx(-0.1088, abs=1e-9)
    assert spread.gain[1] == pytest.approx(0.2994022, abs=1e-6)


def test_a_log_gives_its_two_raw_figures():
    assert raw_imbalance(SPREAD_RUN / "spec/states/typ_sample_4/command.log") == (1.171, -0.717)


@pytest.mark.parametrize("case, message", [("parts_log_garbled.log", "quadrature_raw_deg is '1.3a0'"),
                                           ("parts_log_missing.log", "0 'iq_gain_raw_db' lines")])
def test_a_garbled_or_short_sample_log_fails(tmp_path, case, message):
    run = copied_run(tmp_path)
    shutil.copy(CASES / case, run / "spec/states/typ_sample_3/command.log")
    with pytest.raises(MeasurementError, match=message) as error:
        read_spread(run)
    assert "typ_sample_3" in str(error.value)


def test_a_sample_without_its_log_or_its_nominal_part_fails(tmp_path):
    run = copied_run(tmp_path)
    (run / "spec/states/typ_sample_2/command.log").unlink()
    with pytest.raises(MeasurementError, match="typ_sample_2"):
        read_spread(run)
    run = copied_run(tmp_path / "again")
    shutil.rmtree(run / "spec/states/typ")
    with pytest.raises(MeasurementError, match="states/typ/command.log"):
        read_spread(run)


def test_a_run_without_samples_or_states_fails(tmp_path):
    run = copied_run(tmp_path)
    for number in range(1, 6):
        shutil.rmtree(run / f"spec/states/typ_sample_{number}")
    with pytest.raises(MeasurementError, match="0 mismatch sample folders"):
        read_spread(run)
    with pytest.raises(MeasurementError, match="no states bench"):
        read_spread(tmp_path / "nothing")


def test_a_doubled_line_fails(tmp_path):
    log = tmp_path / "command.log"
    log.write_text("quadrature_raw_deg = 1.0\niq_gain_raw_db = 0.1\nquadrature_raw_deg = 2.0\n")
    with pytest.raises(MeasurementError, match="2 'quadrature_raw_deg' lines"):
        raw_imbalance(log)


# draw

SPREAD = Spread(Path("run"), ["typ_sample_1", "typ_sample_2"], (-0.26, 1.23), (-0.11, 0.30))


def test_the_draw_is_seeded_and_keeps_each_column_to_its_spread():
    parts = draw(SPREAD, 300, 1)
    assert parts.shape == (300, 2)
    assert np.array_equal(parts, draw(SPREAD, 300, 1))
    assert not np.allclose(parts, draw(SPREAD, 300, 2))
    for column, (mean, sigma) in enumerate((SPREAD.quadrature, SPREAD.gain)):
        assert parts[:, column].mean() == pytest.approx(mean, abs=0.02 * sigma)
        assert parts[:, column].std(ddof=1) == pytest.approx(sigma, rel=0.02)
    # a normal draw, not a stretched uniform one: about 68% of the parts within one sigma
    inside = np.mean(np.abs(parts[:, 0] - SPREAD.quadrature[0]) < SPREAD.quadrature[1])
    assert 0.62 < inside < 0.74


def test_too_few_parts_fail():
    with pytest.raises(MeasurementError, match="at least 3"):
        draw(SPREAD, 2, 1)


def test_a_part_moves_e0_by_its_quadrature_and_scales_every_gain_term():
    fitted = {"e0": 0.31, "e1": 1.47, "e2": 0.002, "r0": 0.99, "rbit0": -0.007, "rbit1": -0.011, "rbit2": -0.024,
              "rbit3": -0.065, "r2": 1e-4, "q_g": 1.2e-4}
    part = part_parameters(fitted, 1.5, -6.0206)
    assert part["e0"] == pytest.approx(1.81)
    assert part["r0"] == pytest.approx(0.495, rel=1e-4)
    assert part["rbit3"] == pytest.approx(-0.0325, rel=1e-4)
    assert set(part) == {"e0", "r0", "rbit0", "rbit1", "rbit2", "rbit3", "r2"}
    del fitted["rbit2"]
    with pytest.raises(MeasurementError, match="rbit2"):
        part_parameters(fitted, 1.5, 0.2)


# trimmed figures

def full_scale_states(quadrature, gain_db):
    """32 states of ideal I and Q words on I = 1 and Q at its quadrature and gain, one list a frequency each."""
    states = []
    for phase in range(32):
        angle = 2 * math.pi * phase / 32
        outputs = []
        for error, gain in zip(quadrature, gain_db):
            q_vector = 10 ** (gain / 20) * 1j * np.exp(1j * math.radians(error))
            outputs.append(math.cos(angle) + math.sin(angle) * q_vector)
        states.append(list(zip(FREQUENCIES, outputs)))
    return states


def test_trimmed_figures_of_a_known_quadrature_and_gain():
    # to first order each error goes as sin 2 theta or cos 2 theta, so its RMS is the amplitude over sqrt(2)
    figures = trimmed_figures(full_scale_states((2.0, 2.0, 2.0), (0.0, 0.0, 0.0)))
    assert figures["quadrature_deg"] == pytest.approx(2.0, abs=1e-9)
    assert figures["phase_rms_deg"] == pytest.approx(2.0 / 2 / math.sqrt(2), rel=0.03)
    assert figures["gain_rms_db"] == pytest.approx(10 / math.log(10) * math.sin(math.radians(2.0)) / math.sqrt(2),
                                                   rel=0.03)
    figures = trimmed_figures(full_scale_states((0.0, 0.0, 0.0), (0.4, 0.4, 0.4)))
    assert figures["quadrature_deg"] == pytest.approx(0.0, abs=1e-9)
    assert figures["gain_rms_db"] == pytest.approx(0.4 / 2 / math.sqrt(2), rel=0.03)
    assert figures["phase_rms_deg"] == pytest.approx(math.degrees(10 ** (0.4 / 20) - 1) / 2 / math.sqrt(2), rel=0.03)


@pytest.mark.parametrize("quadrature", [(0.5, -2.5, 1.0), (1.0, 0.5, -2.5)])
def test_trimmed_figures_take_the_worst_frequency_in_either_order(quadrature):
    assert trimmed_figures(full_scale_states(quadrature, (0.0, 0.0, 0.0)))["quadrature_deg"] == pytest.approx(2.5)


@pytest.mark.parametrize("values", [list(range(1, 101)), list(range(100, 0, -1))])
def test_worst_and_99th_percentile_in_either_order(values):
    assert worst_and_percentile(values) == pytest.approx((100.0, 99.01))


def test_no_figures_or_one_not_finite_fails():
    with pytest.raises(MeasurementError):
        worst_and_percentile([])
    with pytest.raises(MeasurementError):
        worst_and_percentile([1.0, float("nan")])


# trim of one part

def nominal_tables(tmp_path):
    """Phase steps of 1.5 deg a code that move the gain 0.02 dB a code, gain steps of 0.35 dB."""
    lines = [",".join(trim.TABLE_COLUMNS)]
    lines += [f"ptrim,{code},{1.5 * (code - 8):.6f},{0.02 * (code - 8):.6f}" for code in range(16)]
    lines += [f"gtrim,{code},0,{0.35 * (code - 4):.6f}" for code in range(8)]
    path = tmp_path / "table.csv"
    path.write_text("\n".join(lines) + "\n")
    return trim.read_table(path)


def five_states(quadrature, gain_db):
    i_vector = 0.8 * np.exp(0.7j)
    q_vector = i_vector * 10 ** (gain_db / 20) * np.exp(1j * math.radians(90 + quadrature))
    leak = 0.003 * np.exp(-0.2j)
    values = {"i_pos": leak + i_vector, "q_pos": leak + q_vector, "i_neg": leak - i_vector, "q_neg": leak - q_vector,
              "null": leak}
    return {state: [(freq, value) for freq in FREQUENCIES] for state, value in values.items()}


@pytest.mark.parametrize("quadrature, gain_db, codes", [(3.65, 0.5, (6, 3)), (-3.65, -0.5, (10, 5))])
def test_a_part_gets_the_codes_trim_solve_gives_for_its_measurement(tmp_path, quadrature, gain_db, codes):
    ptrim_table, gtrim_table = nominal_tables(tmp_path)
    five = five_states(quadrature, gain_db)
    measurement = tmp_path / "measurement.csv"
    measurement.write_text(",".join(trim.MEASUREMENT_COLUMNS) + "\n" + "".join(
        f"{state},{freq:.6g},{value.real:.10g},{value.imag:.10g}\n" for state in trim.STATES
        for freq, value in five[state]))
    expected = trim.solve(trim.read_measurement(measurement), ptrim_table, gtrim_table)
    result = part_trim(five, ptrim_table, gtrim_table)
    assert (result["ptrim"], result["gtrim"]) == (expected["ptrim"], expected["gtrim"]) == codes
    assert result["quadrature_raw_deg"] == pytest.approx(quadrature, abs=1e-6)
    assert result["iq_gain_raw_db"] == pytest.approx(gain_db, abs=1e-6)


def test_a_part_without_its_null_state_fails(tmp_path):
    five = five_states(1.0, 0.1)
    del five["null"]
    with pytest.raises(MeasurementError, match="null"):
        part_trim(five, *nominal_tables(tmp_path))


# output

def rows_at(corner, phase_rms):
    return [{"corner": corner, "part": number, "quadrature_offset_deg": 0.1 * number, "gain_offset_db": 0.0,
             "quadrature_raw_deg": 1.0 + 0.1 * number, "iq_gain_raw_db": -0.2, "ptrim": 7, "gtrim": 4, "in_range": 1,
             "phase_rms_deg": value, "gain_rms_db": 0.1, "quadrature_deg": 0.5} for number, value in enumerate(phase_rms)]


def test_summary_and_csv_name_the_run_and_count_the_parts_over_a_limit(tmp_path):
    spread = read_spread(SPREAD_RUN)
    rows = rows_at("typ", [0.5, 4.2, 0.7]) + rows_at("slow_cold", [0.6, 0.8, 0.9])
    nominal = {"ptrim": 7, "gtrim": 4, "quadrature_raw_deg": 1.0, "iq_gain_raw_db": -0.2}
    lines = summary(spread, 1, rows, {"typ": (nominal, 7, 4), "slow_cold": (nominal, 8, 5)})
    assert str(SPREAD_RUN.resolve()) in lines[0] and "3 parts" in lines[0]
    table = {line.split()[0]: line.split() for line in lines if line.startswith(("typ ", "slow_cold "))}
    assert table["typ"][1:4] == ["3", "4.20", "4.13"] and table["typ"][-1] == "1"
    assert table["slow_cold"][2] == "0.90" and table["slow_cold"][-1] == "0"
    write_csv(tmp_path / "parts.csv", spread, 1, rows)
    text = (tmp_path / "parts.csv").read_text().splitlines()
    assert text[0].startswith("# spread from the states bench of the run " + str(SPREAD_RUN.resolve()))
    assert text[1] == ",".join(CSV_COLUMNS)
    assert len(text) == 2 + 6 and text[3].startswith("typ,1,0.1000,")


def test_records_stop_on_a_bad_spread_before_any_simulation(tmp_path, capsys):
    assert model_records.main([str(tmp_path / "out"), str(tmp_path / "model"), "--spread",
                               str(tmp_path / "nothing")]) == 1
    assert "no states bench" in capsys.readouterr().err
    assert not (tmp_path / "out/work/.spiceinit").exists()


# one part on the model in ngspice

TOOLS = all(shutil.which(tool) for tool in ("openvaf", "ngspice", "iverilog", "vvp"))


@pytest.mark.skipif(not TOOLS, reason="needs openvaf, ngspice and Icarus Verilog")
def test_a_part_on_the_model_measures_its_offset_and_trims_as_trim_solve(tmp_path):
    work = tmp_path / "work"
    work.mkdir()
    files = []
    for name in ("inbuf", "polyphase", "vga", "driver"):
        files.append(tmp_path / f"{name}.osdi")
        subprocess.run(["openvaf", str(ROOT / "model" / f"{name}.va"), "-o", str(files[-1])], check=True,
                       capture_output=True)
    write_spiceinit(work, extra_osdi=files)
    table = macro.decoder_table(work)
    fitted = {"e0": 0.0, "e1": 1.5, "e2": 0.0, "r0": 1.0, "rbit0": 0.0, "rbit1": 0.0, "rbit2": 0.0, "rbit3": 0.0,
              "r2": 0.0, "gbit0": 0.35, "gbit1": 0.7, "gbit2": 1.4, "i_g": 0.01, "q_g": 0.01}
    conditions = [".temp 27", ".param vdd=2.5", ".param vdd_dig=1.2"]
    deck = model_records.bench(fitted, conditions)
    rows, nominal = model_parts.trim_parts("typ", fitted, conditions, 1.2, table, np.array([[2.9, 0.5]]), deck, work)

    # e(8) = 0.75 deg on the nominal part, so the part is at 3.65 deg and 0.5 dB as in the test above
    assert nominal["quadrature_raw_deg"] == pytest.approx(0.75, abs=0.01)
    assert rows[0]["quadrature_raw_deg"] - nominal["quadrature_raw_deg"] == pytest.approx(2.9, abs=1e-3)
    assert rows[0]["iq_gain_raw_db"] - nominal["iq_gain_raw_db"] == pytest.approx(0.5, abs=1e-3)
    outputs = {}
    for line in (work / "parts_typ_trim.txt").read_text().splitlines():
        fields = line.split()
        if fields[0] == "frequency":
            state = fields[-1].rsplit("_", 1)[0]
        else:
            outputs.setdefault(state, []).append((float(fields[0]), complex(float(fields[1]), float(fields[2]))))
    measurement = tmp_path / "measurement.csv"
    measurement.write_text(",".join(trim.MEASUREMENT_COLUMNS) + "\n" + "".join(
        f"{state},{freq:.6g},{value.real:.10g},{value.imag:.10g}\n" for state in trim.STATES
        for freq, value in outputs[state]))
    ptrim_table, gtrim_table, _ = model_parts.nominal_trim(deck, table, 1.2, work, "tables_again")
    expected = trim.solve(trim.read_measurement(measurement), ptrim_table, gtrim_table)
    assert (rows[0]["ptrim"], rows[0]["gtrim"]) == (expected["ptrim"], expected["gtrim"]) == (6, 3)
    assert rows[0]["in_range"] == 1
    assert rows[0]["quadrature_deg"] < 0.8
