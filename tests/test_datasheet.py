import hashlib
import importlib.util
import json
import math
import shutil
import subprocess
from pathlib import Path

import pytest

from vilvec import compression, macro, states

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests/cases/datasheet"

spec = importlib.util.spec_from_file_location("datasheet", ROOT / "scripts/datasheet.py")
datasheet = importlib.util.module_from_spec(spec)
spec.loader.exec_module(datasheet)


def macro_rows():
    config = datasheet.load_config(ROOT / "signoff/vilvec.toml", ROOT)
    return {row.name: row for row in datasheet.rows_of(config)}


def run_of(name, current=True):
    return datasheet.Run("A", "signoff run", CASES, "0" * 40, "OPEN", current, datasheet.read_values(CASES / name))


# values.csv and the cells made from it

def test_known_values_give_their_cells_and_margins():
    rows, run = macro_rows(), run_of("values.csv")
    text, chosen = datasheet.figure_cell(rows["phase_rms"], "slow_hot", run, "")
    assert text == "2.5 (A)"
    assert datasheet.margin_of(rows["phase_rms"], chosen.value) == pytest.approx(1.5)
    text, chosen = datasheet.figure_cell(rows["gain_fs"], "slow_hot", run, "")
    assert text == "3.4 (A)"
    assert datasheet.margin_of(rows["gain_fs"], chosen.value) == pytest.approx(0.4)
    _, chosen = datasheet.figure_cell(rows["settle"], "slow_cold", run, "")
    assert datasheet.margin_of(rows["settle"], chosen.value) == pytest.approx(-0.56)
    assert datasheet.limit_text(rows["gain_fs"]) == "at least 3 dB"
    assert datasheet.limit_text(rows["phase_rms"]) == "at most 4 deg"


@pytest.mark.parametrize("name", ["values.csv", "values_swapped.csv"])
def test_the_worst_is_picked_in_either_order(name):
    rows, run = macro_rows(), run_of(name)
    text, chosen = datasheet.figure_cell(rows["vce_max"], "fast_hot", run, "")
    assert chosen.value == 1.486 and text == "1.486 at vdd=2.625 temp=-40 (A)"
    text, chosen = datasheet.figure_cell(rows["residual"], "typ", run, "")
    assert chosen.value == -30.7 and chosen.sample == 2
    assert text.startswith("-30.7, worst of ")


def test_a_row_lines_up_with_its_source_and_run():
    config = datasheet.load_config(ROOT / "signoff/vilvec.toml", ROOT)
    rows = [row for row in datasheet.rows_of(config) if row.name in ("gain_fs", "startup", "decoder_bench")]
    run = run_of("values.csv")
    sources = datasheet.Sources(run, run, None, None, "no schematic run", "model not built yet")
    lines = datasheet.row_lines(rows, config, sources, run, ROOT)
    gain = [line for line in lines if line.startswith("| gain_fs |")]
    assert [line.split(" | ")[2] for line in gain] == ["typ", "slow_cold", "slow_hot", "fast_hot"]
    assert gain[2] == "| gain_fs | at least 3 dB | slow_hot | no schematic run | 3.4 (A) | model not built yet | +0.4 dB |"
    startup = next(line for line in lines if line.startswith("| startup | at most 5 us | typ |"))
    assert "| 0.84 (A) | not drawn |" in startup
    decoder = next(line for line in lines if line.startswith("| decoder_bench |"))
    assert "0 (RTL, A)" in decoder


def test_a_run_older_than_the_circuit_shows_no_figure():
    rows, run = macro_rows(), run_of("values.csv", current=False)
    text, chosen = datasheet.figure_cell(rows["phase_rms"], "typ", run, "")
    assert chosen is None and "older than the circuit" in text


@pytest.mark.parametrize("name", ["values_garbled.csv", "values_bad_header.csv", "values_bad_where.csv", "absent.csv"])
def test_garbled_or_missing_values_fail(name):
    with pytest.raises(datasheet.DatasheetError):
        datasheet.read_values(CASES / name)


# report.json

def test_a_partial_report_is_refused(tmp_path):
    shutil.copy(CASES / "report_partial.json", tmp_path / "report.json")
    with pytest.raises(datasheet.DatasheetError, match="PARTIAL"):
        datasheet.read_report(tmp_path)


@pytest.mark.parametrize("name", ["report_garbled.json", "report_no_verdict.json", None])
def test_a_garbled_or_missing_report_fails(tmp_path, name):
    if name:
        shutil.copy(CASES / name, tmp_path / "report.json")
    with pytest.raises(datasheet.DatasheetError):
        datasheet.read_report(tmp_path)


# Per-state and sweep files

def circle_states(path, error_at=6):
    phases = list(range(64))
    table = {(phase, mag): (0, 1, 0, 1) for phase in phases for mag in states.TOP_MAGS}
    results = {}
    for mag in states.TOP_MAGS:
        for phase in phases:
            angle = math.radians(phase * 360 / 64 + (3.0 if phase == error_at else 0.0))
            results[f"s{phase}_{mag}"] = [(freq, complex(math.cos(angle), math.sin(angle)) * 0.7)
                                          for freq in macro.FREQUENCIES]
    states.write_states(path, results, table, states.TOP_MAGS, phases, False, 7, 3)


def test_states_file_gives_each_state_its_errors(tmp_path):
    circle_states(tmp_path / "states.csv")
    found = datasheet.read_states(tmp_path / "states.csv")
    assert len(found) == 64 * 8 and found[0, 15]["trim"] == (7, 3)
    summary = datasheet.state_summary(found, 15)
    assert summary[6][0] == pytest.approx(3.0 - 3.0 / 32, abs=1e-4)
    assert summary[8][0] == pytest.approx(-3.0 / 32, abs=1e-4)
    assert datasheet.state_summary(found, 15, 64)[6][0] == pytest.approx(3.0 - 3.0 / 64, abs=1e-4)


def test_garbled_or_short_states_file_fails(tmp_path):
    with pytest.raises(datasheet.DatasheetError):
        datasheet.read_states(CASES / "states_garbled.csv")
    circle_states(tmp_path / "states.csv")
    lines = (tmp_path / "states.csv").read_text().splitlines()
    (tmp_path / "short.csv").write_text("\n".join(lines[:-1]) + "\n")
    with pytest.raises(datasheet.DatasheetError, match="frequencies"):
        datasheet.read_states(tmp_path / "short.csv")
    with pytest.raises(datasheet.DatasheetError):
        datasheet.read_states(tmp_path / "absent.csv")


def test_garbled_sweep_fails():
    with pytest.raises(datasheet.DatasheetError):
        datasheet.read_sweep(CASES / "compression_garbled.csv")


# The whole generator on a project of its own

def git(root, *arguments):
    subprocess.run(["git", "-C", str(root), "-c", "user.name=test", "-c", "user.email=test@example.invalid",
                    *arguments], check=True, capture_output=True)


def project(tmp_path):
    root = tmp_path / "project"
    for folder in ("signoff", "spice", "benches"):
        shutil.copytree(ROOT / folder, root / folder)
    git(root, "init", "-q")
    git(root, "add", ".")
    git(root, "commit", "-q", "-m", "circuit")
    return root


def run_folder(root, name, values, figures=None, verdict="OPEN"):
    folder = root / "build/signoff" / name
    (folder / "spec").mkdir(parents=True)
    shutil.copy(CASES / values, folder / "spec/values.csv")
    inputs = {str(path.relative_to(root)): hashlib.sha256(path.read_bytes()).hexdigest()
              for path in [*(root / "spice").glob("*.sp"), root / "signoff/vilvec.toml"]}
    inputs["build/layout/core.gds"] = "0" * 64
    (folder / "report.json").write_text(json.dumps({"verdict": verdict, "not_run": [], "inputs": inputs,
                                                    "figures": figures or {}, "checks": {}}))
    return folder


def generate(root, tmp_path):
    out = tmp_path / "doc/datasheet.md"
    status = datasheet.main(["--root", str(root), "--macro", str(root / "build/signoff/vilvec"),
                             "--core", str(root / "build/signoff/core"), "--out", str(out)])
    return status, out


def test_generator_writes_the_datasheet_with_states_and_plots(tmp_path):
    root = project(tmp_path)
    macro_run = run_folder(root, "vilvec", "values.csv")
    run_folder(root, "core", "values.csv", {"core.area_um2": 93450.0})
    for corner in ("typ", "slow_cold"):
        (macro_run / "spec/states" / corner).mkdir(parents=True)
        circle_states(macro_run / "spec/states" / corner / "states.csv")
    (macro_run / "spec/compression/typ").mkdir(parents=True)
    outputs = [level + 11.0 - max(0.0, level + 12.0) ** 2 / 10 for level in compression.LEVELS_DBM]
    compression.write_sweep(macro_run / "spec/compression/typ/compression.csv", {24e9: (outputs, -9.0, 1.0)})
    status, out = generate(root, tmp_path)
    assert status == 0
    text = out.read_text()
    assert text.splitlines()[0].startswith("*Generated by `scripts/datasheet.py`")
    assert (out.parent / "datasheet_compression.png").stat().st_size > 1000
    assert "The compression curve is left out at slow_cold, slow_hot and fast_hot: no compression CSV in run A." in text
    assert "| gain_fs | at least 3 dB | slow_hot | no schematic run | 3.4 (A) |" in text
    assert "| 8 to 15 | extracted core, run A | extracted core, run A | no per-state CSV in run A" in text
    assert "| 3 | 6 | +2.91, +0.000 | +2.91, +0.000 | no data | no data |" in text
    assert "| core (drawn) | 93,450 | `core.area_um2`, run B |" in text
    assert "macro (estimate)" in text
    assert (out.parent / "datasheet_iq.png").stat().st_size > 1000
    assert "left out at slow_hot and fast_hot: no per-state CSV in run A." in text
    assert "| polyphase_load (pending) | at most 42 fF | typ | wiring exists only after extraction |" in text


def test_generator_leaves_out_a_run_older_than_the_circuit(tmp_path):
    root = project(tmp_path)
    run_folder(root, "vilvec", "values.csv")
    run_folder(root, "core", "values.csv", {"core.area_um2": 93450.0})
    with open(root / "spice/driver.sp", "a") as handle:
        handle.write("* a later change\n")
    git(root, "commit", "-q", "-am", "driver")
    status, out = generate(root, tmp_path)
    assert status == 0
    text = out.read_text()
    assert "3.4 (A)" not in text
    assert "| gain_fs | at least 3 dB | slow_hot | no schematic run | " \
           "left out: run A is older than the circuit |" in text
    assert "The drawn core's area is left out" in text


def test_generator_refuses_a_partial_core_run(tmp_path, capsys):
    root = project(tmp_path)
    run_folder(root, "vilvec", "values.csv")
    run_folder(root, "core", "values.csv", verdict="PARTIAL")
    status, out = generate(root, tmp_path)
    assert status == 1 and not out.exists()
    assert "PARTIAL" in capsys.readouterr().err


def test_generator_refuses_a_run_of_uncommitted_files(tmp_path, capsys):
    root = project(tmp_path)
    (root / "spice/vilvec.sp").write_text((root / "spice/vilvec.sp").read_text() + "* not committed\n")
    run_folder(root, "vilvec", "values.csv")
    run_folder(root, "core", "values.csv")
    status, _ = generate(root, tmp_path)
    assert status == 1 and "uncommitted" in capsys.readouterr().err


def test_generator_reads_the_newest_schematic_run(tmp_path):
    root = project(tmp_path)
    run_folder(root, "vilvec", "values.csv")
    run_folder(root, "core", "values.csv", {"core.area_um2": 93450.0})
    head = subprocess.run(["git", "-C", str(root), "rev-parse", "HEAD"], capture_output=True, text=True).stdout.strip()
    schematic = root / "build/signoff" / f"schematic-{head[:12]}"
    (schematic / "spec").mkdir(parents=True)
    (schematic / "spec/values.csv").write_text("row,where,value,unit,netlist\ngain_fs,slow_hot,3.9,dB,schematic\n")
    (schematic / "commit").write_text(head + "\n")
    (root / "build/signoff/schematic-interrupted/spec").mkdir(parents=True)
    status, out = generate(root, tmp_path)
    assert status == 0
    assert "| gain_fs | at least 3 dB | slow_hot | 3.9 (S) | 3.4 (A) | model not built yet | +0.4 dB |" in out.read_text()


def test_the_model_column_holds_the_models_figures_at_each_corner():
    rows = macro_rows()
    values = datasheet.read_model_figures(CASES / "model_figures.csv", list(rows.values()))
    run = datasheet.Run("M", "make model", CASES, "0" * 40, None, True, values)
    assert datasheet.figure_cell(rows["phase_rms"], "slow_cold", run, "")[0] == "0.88 (M)"
    assert datasheet.figure_cell(rows["phase_rms"], "typ", run, "")[0] == "0.31 (M)"
    assert datasheet.figure_cell(rows["quadrature"], "typ", run, "")[0] == "no figure in run M"
    # the mismatch rows take the same figure from their samples, which the model has not
    assert not [value for value in values if rows[value.row].samples]


@pytest.mark.parametrize("name", ["model_figures_garbled.csv", "model_figures_header.csv", "absent.csv"])
def test_a_garbled_or_missing_model_figure_file_fails(name):
    with pytest.raises(datasheet.DatasheetError):
        datasheet.read_model_figures(CASES / name, list(macro_rows().values()))
