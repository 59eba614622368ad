#!/usr/bin/env python3
"""Write doc/datasheet.md and its plots from the last complete sign-off runs of vilvec and its core."""

import argparse
import csv
import hashlib
import json
import math
import re
import subprocess
import sys
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from vilvec import macro  # noqa: E402
from vilvec.compression import LEVELS_DBM  # noqa: E402
from vilvec.states import STATE_COLUMNS, TOP_MAGS  # noqa: E402

GENERATOR = "scripts/datasheet.py"
CIRCUIT_PATHS = ("spice", "layout", "rtl")
VALUE_COLUMNS = ["row", "where", "value", "unit", "netlist"]
MODEL_FIGURE_COLUMNS = ["figure", "corner", "value"]
SWEEP_COLUMNS = ["frequency_hz", "input_dbm", "output_dbm", "gain_db", "input_p1db_dbm", "output_p1db_dbm"]
SOURCES = ("schematic", "extracted", "model")
SOURCE_TITLES = {"schematic": "schematic", "extracted": "extracted core", "model": "model"}
PLOTS = {"iq": "datasheet_iq.png", "errors": "datasheet_errors.png", "compression": "datasheet_compression.png"}

# Benches that read the extracted wiring, which a schematic does not have
EXTRACTED_ONLY = {"core_load": "wiring exists only after extraction"}

# Footprint assumed for one lumped match inductor with its keep-out, since none is drawn yet
INDUCTOR_UM2 = 150.0 * 150.0

PINS = {
    "rf_in": ("RF input, differential", "100 ohm differential termination, 24.00 to 24.25 GHz; biased on chip "
              "near vcc; AC-couple the source (the testbenches use 20 pF a side)"),
    "rf_out": ("RF output, differential", "into 100 ohm differential"),
    "i_sign": ("I sign (from the decoder)", "CMOS on vdd_dig, read at vdd_dig / 2"),
    "i_mag": ("I magnitude word (from the decoder)", "CMOS on vdd_dig, read at vdd_dig / 2"),
    "q_sign": ("Q sign (from the decoder)", "CMOS on vdd_dig, read at vdd_dig / 2"),
    "q_mag": ("Q magnitude word (from the decoder)", "CMOS on vdd_dig, read at vdd_dig / 2"),
    "ptrim": ("phase trim code", f"CMOS on vdd_dig, reset code {macro.PTRIM_RESET}"),
    "gtrim": ("gain trim code of the Q path", f"CMOS on vdd_dig, reset code {macro.GTRIM_RESET}"),
    "vcc": ("analog supply", None),
    "vdd_dig": ("decoder and DAC switch supply", None),
    "vss": ("ground", "0 V"),
}


class DatasheetError(Exception):
    pass


@dataclass
class Value:
    row: str
    corner: str
    conditions: str
    sample: int | None
    value: float
    unit: str


@dataclass
class Row:
    name: str
    bench: str
    quantity: str
    unit: str
    about: str
    low: float | None
    high: float | None
    stretch: bool
    samples: int
    corners: list


@dataclass
class Run:
    label: str
    title: str
    folder: Path
    commit: str | None
    verdict: str | None = None
    current: bool = False
    values: list = field(default_factory=list)
    figures: dict = field(default_factory=dict)


# Reading the runs

def parse_where(text):
    """Corner, extra conditions and sample of a values.csv 'where' field ('typ', 'fast_hot vdd=2.625 temp=-40', 'typ sample 3')."""
    words = text.split()
    if not words or "=" in words[0]:
        raise DatasheetError(f"'{text}' names no corner")
    sample = None
    if len(words) >= 2 and words[-2] == "sample":
        if not words[-1].isdigit():
            raise DatasheetError(f"'{text}' has a sample that is not a number")
        sample = int(words[-1])
        words = words[:-2]
    changes = words[1:]
    if any(not re.fullmatch(r"\w+=\S+", change) for change in changes):
        raise DatasheetError(f"'{text}' is not a corner with name=value conditions")
    return words[0], " ".join(changes), sample


def csv_lines(path, columns, missing="missing"):
    """(line number, fields) of a CSV file with exactly this header and field count."""
    path = Path(path)
    if not path.is_file():
        raise DatasheetError(f"{path}: {missing}")
    with open(path, newline="") as stream:
        lines = list(csv.reader(stream))
    if not lines or lines[0] != columns:
        raise DatasheetError(f"{path}: the header is not {','.join(columns)}")
    for number, fields in enumerate(lines[1:], start=2):
        if len(fields) != len(columns):
            raise DatasheetError(f"{path}, line {number}: {len(fields)} fields")
        yield number, fields


def finite(path, number, text):
    try:
        value = float(text)
    except ValueError:
        raise DatasheetError(f"{path}, line {number}: '{text}' is not a number") from None
    if not math.isfinite(value):
        raise DatasheetError(f"{path}, line {number}: '{text}' is not finite")
    return value


def read_values(path):
    values = []
    for number, (row, where, text, unit, _) in csv_lines(path, VALUE_COLUMNS):
        value = finite(path, number, text)
        if not row:
            raise DatasheetError(f"{path}, line {number}: a value without its row")
        try:
            corner, conditions, sample = parse_where(where)
        except DatasheetError as error:
            raise DatasheetError(f"{path}, line {number}: {error}") from None
        values.append(Value(row, corner, conditions, sample, value, unit))
    return values


def read_model_figures(path, rows):
    """Values of the corner rows whose figures the model's records give (figure, corner, value)."""
    values = []
    for number, (figure, corner, text) in csv_lines(path, MODEL_FIGURE_COLUMNS,
                                                    "missing, so the model's records are incomplete"):
        value = finite(path, number, text)
        if not corner:
            raise DatasheetError(f"{path}, line {number}: a value without its corner")
        # mismatch rows share the figure, but the model has no samples
        values += [Value(row.name, corner, "", None, value, row.unit) for row in rows
                   if f"{row.bench}.{row.quantity}" == figure and not row.samples]
    return values


def read_report(folder):
    """report.json of a whole signoff run; a run that left checks out is refused."""
    path = Path(folder) / "report.json"
    if not path.is_file():
        raise DatasheetError(f"{path}: missing, so {folder} holds no complete signoff run")
    try:
        report = json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise DatasheetError(f"{path}: not JSON ({error})") from None
    if not isinstance(report, dict) or not isinstance(report.get("verdict"), str) \
            or not isinstance(report.get("inputs"), dict) or not isinstance(report.get("figures"), dict):
        raise DatasheetError(f"{path}: no verdict, inputs and figures")
    if report["verdict"] == "PARTIAL" or report.get("not_run") or report.get("early"):
        left = ", ".join(report.get("not_run") or []) or "some checks"
        raise DatasheetError(f"{path}: SIGNOFF PARTIAL, the run left out {left}; "
                             "a datasheet needs a whole signoff run (make layout leaves a PARTIAL core run)")
    if report["verdict"] not in ("PASS", "OPEN", "FAIL"):
        raise DatasheetError(f"{path}: verdict {report['verdict']}, so the run judged nothing")
    return report


def git(root, *arguments, check=True):
    done = subprocess.run(["git", "-C", str(root), *arguments], capture_output=True, text=True)
    if check and done.returncode:
        raise DatasheetError(f"git {' '.join(arguments)}: {done.stderr.strip()}")
    return done


def _blob_hashes(root, commit, cache):
    if commit not in cache:
        listing = git(root, "ls-tree", "-r", commit).stdout
        cache[commit] = {line.split("\t", 1)[1]: line.split()[2] for line in listing.splitlines()}
    return cache[commit]


def _matches(root, commit, inputs, cache):
    tree = _blob_hashes(root, commit, cache)
    for path, digest in inputs.items():
        if path.startswith("build/"):
            continue
        if path not in tree:
            return False
        blob = tree[path]
        if blob not in cache:
            cache[blob] = hashlib.sha256(git(root, "cat-file", "blob", blob).stdout.encode()).hexdigest()
        if cache[blob] != digest:
            return False
    return True


def run_commit(folder, report, root):
    """The commit whose files the run read, from the sha256 of each input in report.json.

    The checkout that holds the run folder is tried first, then the project's own
    history, newest first. A run of a tree with uncommitted changes matches none.
    """
    inputs = report["inputs"]
    if not any(not path.startswith("build/") for path in inputs):
        raise DatasheetError(f"{folder}: report.json lists no source file, so its commit can't be told")
    cache = {}
    own = git(folder, "rev-parse", "--show-toplevel", check=False)
    if own.returncode == 0:
        checkout = Path(own.stdout.strip())
        head = git(checkout, "rev-parse", "HEAD", check=False).stdout.strip()
        if head and _matches(checkout, head, inputs, cache):
            return head
    for commit in git(root, "rev-list", "--max-count=500", "HEAD").stdout.split():
        if _matches(root, commit, inputs, cache):
            return commit
    raise DatasheetError(f"{folder}: its input files match no commit, so it ran on uncommitted changes")


def circuit_commit(root):
    commit = git(root, "log", "-1", "--format=%H", "--", *CIRCUIT_PATHS).stdout.strip()
    if not commit:
        raise DatasheetError(f"no commit touches {', '.join(CIRCUIT_PATHS)}")
    return commit


def is_current(root, commit, circuit):
    """A run is current when the last commit to the circuit is in its history."""
    if not commit:
        return False
    known = git(root, "cat-file", "-e", f"{commit}^{{commit}}", check=False).returncode == 0
    return known and git(root, "merge-base", "--is-ancestor", circuit, commit, check=False).returncode == 0


def introduced(root, path, needle):
    """The first commit whose file writes needle, or None."""
    found = git(root, "log", "--format=%H", "--reverse", "-S", needle, "--", path, check=False).stdout.split()
    return found[0] if found else None


def lacking(root, run, path, needle, what):
    """Why a run folder has no such file: its bench did not write one yet, or wrote none."""
    first = introduced(root, path, needle)
    if first and git(root, "merge-base", "--is-ancestor", first, run.commit, check=False).returncode:
        return f"run {run.label} predates the {what} (first written at {short(first)})"
    return f"no {what} in run {run.label}"


def read_commit_file(folder):
    path = Path(folder) / "commit"
    if not path.is_file():
        raise DatasheetError(f"{path}: missing, so the run's commit is unknown")
    commit = path.read_text().strip()
    if not re.fullmatch(r"[0-9a-f]{40}", commit):
        raise DatasheetError(f"{path}: '{commit}' is not a commit")
    return commit


def read_states(path):
    """(phase, mag) -> {'trim': (ptrim, gtrim), 'freqs': {freq: (output, pe32, ge32, pe64, ge64)}}."""
    path = Path(path)
    if not path.is_file():
        raise DatasheetError(f"{path}: missing")
    with open(path, newline="") as stream:
        reader = csv.reader(stream)
        header = next(reader, None)
        if header != list(STATE_COLUMNS):
            raise DatasheetError(f"{path}: the header is not the states bench's")
        states = {}
        for number, fields in enumerate(reader, start=2):
            if len(fields) != len(STATE_COLUMNS):
                raise DatasheetError(f"{path}, line {number}: {len(fields)} fields")
            entry = dict(zip(STATE_COLUMNS, fields))
            try:
                phase, mag, ptrim, gtrim = (int(entry[name]) for name in ("phase_code", "mag_code", "ptrim", "gtrim"))
                freq = float(entry["frequency_hz"])
                output = complex(float(entry["out_re"]), float(entry["out_im"]))
                errors = [float(entry[name]) if entry[name] != "" else None
                          for name in ("phase_error_deg", "gain_error_db", "phase_error_64_deg", "gain_error_64_db")]
            except ValueError:
                raise DatasheetError(f"{path}, line {number}: a field is not a number") from None
            if not all(math.isfinite(number) for number in [output.real, output.imag, freq]
                       + [error for error in errors if error is not None]):
                raise DatasheetError(f"{path}, line {number}: a value is not finite")
            if phase % 2 == 0 and None in errors[:2]:
                raise DatasheetError(f"{path}, line {number}: a 32-state code without its errors")
            state = states.setdefault((phase, mag), {"trim": (ptrim, gtrim), "freqs": {}})
            if freq in state["freqs"]:
                raise DatasheetError(f"{path}, line {number}: state s{phase}_{mag} written twice at {freq:g} Hz")
            if state["trim"] != (ptrim, gtrim):
                raise DatasheetError(f"{path}, line {number}: state s{phase}_{mag} with two sets of trim codes")
            state["freqs"][freq] = (output, *errors)
    if not states:
        raise DatasheetError(f"{path}: no states")
    counts = {len(state["freqs"]) for state in states.values()}
    if counts != {len(macro.FREQUENCIES)}:
        raise DatasheetError(f"{path}: a state lacks one of the {len(macro.FREQUENCIES)} frequencies")
    for mag in {mag for _, mag in states}:
        even = [phase for phase in range(0, 64, 2) if (phase, mag) not in states]
        if even:
            raise DatasheetError(f"{path}: magnitude {mag} lacks phase code {even[0]}")
    return states


def read_sweep(path):
    """frequency -> (rows of (input dBm, output dBm), input P1dB, output P1dB)."""
    path = Path(path)
    if not path.is_file():
        raise DatasheetError(f"{path}: missing")
    with open(path, newline="") as stream:
        lines = list(csv.reader(stream))
    if not lines or lines[0] != SWEEP_COLUMNS:
        raise DatasheetError(f"{path}: the header is not the compression bench's")
    sweeps = {}
    for number, fields in enumerate(lines[1:], start=2):
        try:
            freq, pin, pout, _, pin_1db, pout_1db = (float(text) for text in fields)
        except ValueError:
            raise DatasheetError(f"{path}, line {number}: not six numbers") from None
        entry = sweeps.setdefault(freq, ([], pin_1db, pout_1db))
        entry[0].append((pin, pout))
    if not sweeps or any(len(entry[0]) < 5 for entry in sweeps.values()):
        raise DatasheetError(f"{path}: fewer than five levels")
    return sweeps


# Configuration

def load_config(path, root):
    path = Path(path)
    try:
        config = tomllib.loads(path.read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise DatasheetError(f"{path}: {error}") from None
    merged = {"spec": [], "corner": [], "bench": []}
    if "include" in config:
        included = load_config(Path(root) / config["include"], root)
        for key in merged:
            merged[key] += included[key]
    for key in merged:
        merged[key] += config.get(key, [])
    merged["name"] = config.get("name", path.stem)
    return merged


def rows_of(config):
    corners = [corner["name"] for corner in config["corner"]]
    rows = []
    for spec in config["spec"]:
        bench, _, quantity = spec["figure"].partition(".")
        samples = int(spec.get("samples", 0))
        where = spec.get("corners") or (corners[:1] if samples else corners)
        rows.append(Row(spec["name"], bench, quantity, spec.get("unit", ""), spec.get("about", spec["name"]),
                        spec.get("min"), spec.get("max"), bool(spec.get("stretch")), samples, list(where)))
    return rows


def bench_source(config, name, root):
    """Where a bench's figures come from in a run with layouts: extracted core, schematic or RTL."""
    entry = next((bench for bench in config["bench"] if bench["name"] == name), None)
    if entry is None:
        return None
    cells = entry.get("cell", [])
    cells = [cells] if isinstance(cells, str) else cells
    if "deck" in entry:
        cells = instances((root / entry["deck"]).read_text())
    if "core" in cells or "vilvec" in cells:
        return "extracted"
    return "schematic" if cells else "rtl"


def instances(text):
    """Subcircuit names of the X lines of a deck."""
    names = []
    for line in text.splitlines():
        if line[:1].lower() == "x":
            words = [word for word in line.split()[1:] if "=" not in word]
            names += words[-1:]
    return names


# Cells of the tables

def fmt(number):
    return f"{number:.4g}"


def signed(number, places):
    return f"{round(number, places) + 0.0:+.{places}f}"


def margin_of(row, value):
    parts = []
    if row.high is not None:
        parts.append(row.high - value)
    if row.low is not None:
        parts.append(value - row.low)
    return min(parts) if parts else None


def limit_text(row):
    if row.low is not None and row.high is not None:
        return f"{fmt(row.low)} to {fmt(row.high)} {row.unit}"
    if row.high is not None:
        return f"at most {fmt(row.high)} {row.unit}"
    if row.low is not None:
        return f"at least {fmt(row.low)} {row.unit}"
    return "none"


def worst_value(row, values):
    """The value of a row that lies closest to, or furthest past, its limit."""
    if not values:
        return None
    if row.high is None and row.low is None:
        return max(values, key=lambda item: item.value)
    return min(values, key=lambda item: margin_of(row, item.value))


def figure_cell(row, corner, run, missing):
    """Text of one cell and the worst value behind it, or the reason there is none."""
    if run is None:
        return missing, None
    if not run.current:
        return f"left out: run {run.label} is older than the circuit", None
    values = [value for value in run.values if value.row == row.name and value.corner == corner]
    chosen = worst_value(row, values)
    if chosen is None:
        return f"no figure in run {run.label}", None
    text = f"{fmt(chosen.value)} ({run.label})"
    if chosen.conditions:
        text = f"{fmt(chosen.value)} at {chosen.conditions} ({run.label})"
    if row.samples:
        count = len({value.sample for value in values})
        text = f"{fmt(chosen.value)}, worst of {count} samples ({run.label})"
    return text, chosen


@dataclass
class Sources:
    macro: Run
    core: Run
    schematic: Run | None
    model: Run | None
    schematic_reason: str
    model_reason: str


def pending_rows(root, name):
    """Rows of one configuration that stand in signoff/pending."""
    path = Path(root) / "signoff/pending"
    if not path.is_file():
        return set()
    keys = [line.split()[0] for line in path.read_text().splitlines() if line.strip() and not line.startswith("#")]
    return {key.split(":")[2] for key in keys if key.count(":") == 2 and key.split(":")[:2] == [name, "spec"]}


def row_lines(rows, config, runs, run_of_config, root):
    """Markdown rows of the specification table, one a row and corner."""
    lines = []
    pending = pending_rows(root, config["name"])
    for row in rows:
        main = run_of_config
        source = bench_source(config, row.bench, root)
        for corner in row.corners:
            cells = {}
            if source == "extracted":
                cells["extracted"] = figure_cell(row, corner, main, "")
                cells["schematic"] = (EXTRACTED_ONLY[row.bench], None) if row.bench in EXTRACTED_ONLY else \
                    figure_cell(row, corner, runs.schematic, runs.schematic_reason)
            elif source in ("schematic", "rtl"):
                text, chosen = figure_cell(row, corner, main, "")
                if chosen is not None and source == "rtl":
                    text = text.replace(f"({main.label})", f"(RTL, {main.label})")
                cells["schematic"] = (text, chosen)
                cells["extracted"] = ("not drawn", None)
            else:
                cells["extracted"] = (f"no bench {row.bench} in the configuration", None)
                cells["schematic"] = cells["extracted"]
            cells["model"] = figure_cell(row, corner, runs.model, runs.model_reason)
            judged = cells["extracted"][1] or cells["schematic"][1]
            margin = margin_of(row, judged.value) if judged else None
            margin_text = "" if margin is None else f"{margin:+.3g} {row.unit}"
            if margin is not None and margin < 0:
                margin_text = f"**{margin_text}**"
            name = row.name + " (stretch)" * row.stretch + " (pending)" * (row.name in pending)
            lines.append(f"| {name} | {limit_text(row)} | {corner} | {cells['schematic'][0]} | "
                         f"{cells['extracted'][0]} | {cells['model'][0]} | {margin_text} |")
    return lines


# States

def state_summary(states, mag, steps=32):
    """Per phase code: the largest phase and gain error over the frequencies, signed."""
    first, second, stride = (1, 2, 2) if steps == 32 else (3, 4, 1)
    result = {}
    for phase in range(0, 64, stride):
        freqs = states[phase, mag]["freqs"]
        result[phase] = (max((entry[first] for entry in freqs.values()), key=abs),
                         max((entry[second] for entry in freqs.values()), key=abs))
    return result


def has_64(states, mag):
    return all((phase, mag) in states and None not in (entry[3] for entry in states[phase, mag]["freqs"].values())
               for phase in range(64))


def state_tables(corners, state_runs, steps=32):
    """Per magnitude code, every state with its errors at each corner; the source and run head each column."""
    lines = []
    for mag in range(15, -1, -1):
        columns = []
        for corner in corners:
            chosen = None
            for source, (states, label) in state_runs.get(corner, {}).items():
                if any(key[1] == mag for key in states) and (steps == 32 or has_64(states, mag)):
                    chosen = (f"{SOURCE_TITLES[source]}, run {label}", state_summary(states, mag, steps))
                    break
            columns.append((corner, chosen))
        if not any(chosen for _, chosen in columns):
            continue
        title = f"Magnitude code {mag}" + (", 64 phase codes" if steps == 64 else "")
        lines += [f"{title} (phase error in deg, gain error in dB):", "",
                  "| state | phase code | " + " | ".join(
                      f"{corner} ({chosen[0]})" if chosen else corner for corner, chosen in columns) + " |",
                  "|---|---|" + "---|" * len(columns)]
        for phase in range(0, 64, 64 // steps):
            cells = [f"{signed(chosen[1][phase][0], 2)}, {signed(chosen[1][phase][1], 3)}" if chosen else "no data"
                     for _, chosen in columns]
            lines.append(f"| {phase * steps // 64} | {phase} | " + " | ".join(cells) + " |")
        lines.append("")
    return lines


def state_status(corners, state_runs, reasons):
    lines = ["| magnitude codes | " + " | ".join(corners) + " |", "|---|" + "---|" * len(corners)]
    for label, mags, source in (("8 to 15", TOP_MAGS, "extracted"), ("0 to 7", range(0, 8), "model")):
        cells = []
        for corner in corners:
            entry = state_runs.get(corner, {}).get(source)
            if entry and entry[0] and all(any(key[1] == mag for key in entry[0]) for mag in mags):
                cells.append(f"{SOURCE_TITLES[source]}, run {entry[1]}")
            else:
                cells.append(reasons.get((corner, source), "no data"))
        lines.append(f"| {label} | " + " | ".join(cells) + " |")
    return lines


# Plots

def plot_iq(path, corners, full_scale):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axes = plt.subplots(1, len(corners), figsize=(2.4 * len(corners), 2.6), dpi=80, squeeze=False)
    middle = macro.FREQUENCIES[len(macro.FREQUENCIES) // 2]
    for axis, corner in zip(axes[0], corners):
        axis.set_title(corner, fontsize=9)
        axis.set_aspect("equal")
        axis.tick_params(labelsize=7)
        states = full_scale.get(corner)
        if not states:
            axis.text(0.5, 0.5, "no per-state data", ha="center", va="center", transform=axis.transAxes, fontsize=7)
            axis.set_axis_off()
            continue
        nearest = min(states[0, 15]["freqs"], key=lambda freq: abs(freq - middle))
        gains = [2 * states[phase, 15]["freqs"][nearest][0] for phase in range(0, 64, 2)]
        nominal = [math.radians(phase * 360 / 64) for phase in range(0, 64, 2)]
        offset = sum(complex(math.cos(math.atan2(g.imag, g.real) - n), math.sin(math.atan2(g.imag, g.real) - n))
                     for g, n in zip(gains, nominal))
        turn = complex(math.cos(-math.atan2(offset.imag, offset.real)), math.sin(-math.atan2(offset.imag, offset.real)))
        turned = [g * turn for g in gains]
        radius = sum(abs(g) for g in gains) / len(gains)
        circle = [complex(math.cos(a / 50 * 2 * math.pi), math.sin(a / 50 * 2 * math.pi)) * radius for a in range(51)]
        axis.plot([c.real for c in circle], [c.imag for c in circle], ":", color="grey", linewidth=0.8)
        axis.plot([g.real for g in turned], [g.imag for g in turned], "o", markersize=2.5)
        axis.set_xlabel("I (V/V)", fontsize=7)
    axes[0][0].set_ylabel("Q (V/V)", fontsize=7)
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)


def plot_errors(path, corners, full_scale):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, (top, bottom) = plt.subplots(2, 1, figsize=(6, 4), dpi=80, sharex=True)
    for corner in corners:
        states = full_scale.get(corner)
        if not states:
            continue
        summary = state_summary(states, 15)
        codes = [phase // 2 for phase in summary]
        top.plot(codes, [value[0] for value in summary.values()], ".-", label=corner, linewidth=0.8)
        bottom.plot(codes, [value[1] for value in summary.values()], ".-", label=corner, linewidth=0.8)
    top.set_ylabel("phase error (deg)", fontsize=8)
    bottom.set_ylabel("gain error (dB)", fontsize=8)
    bottom.set_xlabel("state (magnitude code 15)", fontsize=8)
    top.legend(fontsize=7, ncol=4)
    for axis in (top, bottom):
        axis.grid(True, linewidth=0.3)
        axis.tick_params(labelsize=7)
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)


def plot_compression(path, sweeps):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axis = plt.subplots(figsize=(6, 3.6), dpi=80)
    for corner, by_freq in sweeps.items():
        freq = min(by_freq, key=lambda key: by_freq[key][2])
        levels, pin_1db, pout_1db = by_freq[freq]
        line, = axis.plot([pin for pin, _ in levels], [pout for _, pout in levels], ".-", linewidth=0.8,
                          label=f"{corner}, {freq / 1e9:.3f} GHz")
        gain = levels[0][1] - levels[0][0]
        axis.plot([levels[0][0], levels[-1][0]], [levels[0][0] + gain, levels[-1][0] + gain], ":",
                  color=line.get_color(), linewidth=0.6)
        axis.plot([pin_1db], [pout_1db], "x", color=line.get_color(), markersize=7)
        axis.annotate(f"{pout_1db:.2f} dBm", (pin_1db, pout_1db), textcoords="offset points", xytext=(6, -12),
                      fontsize=7, color=line.get_color())
    axis.set_xlabel("available input power (dBm)", fontsize=8)
    axis.set_ylabel("output power (dBm)", fontsize=8)
    axis.grid(True, linewidth=0.3)
    axis.tick_params(labelsize=7)
    axis.legend(fontsize=7)
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)


# Areas

def device_count(text):
    """Kit devices in a block's text, leaving out the inductors and the instances of its own subcircuits."""
    own = {name.lower() for name in re.findall(r"^\.subckt\s+(\S+)", text, flags=re.M | re.I)} | {"inductor_q10"}
    count = 0
    for line in text.splitlines():
        if line[:1].lower() == "x":
            count += instances(line)[-1:] != [] and instances(line)[-1].lower() not in own
        elif line[:1].lower() in "qmrc":
            count += 1
    return count


def macro_area(core_area, root):
    """Estimate of the whole macro: the other blocks at the core's area per device, and the inductors."""
    core_text = "".join((root / name).read_text() for name in ("spice/core.sp", "spice/polyphase.sp", "spice/vga.sp"))
    others = {name: (root / f"spice/{name}.sp").read_text() for name in ("inbuf", "driver", "bias")}
    per_device = core_area / device_count(core_text)
    blocks = {name: device_count(text) * per_device for name, text in others.items()}
    inductors = sum(len(re.findall(r"^x\S+\s.*\binductor_q10\b", text, flags=re.M | re.I)) for text in others.values())
    return blocks, inductors, inductors * INDUCTOR_UM2


# The document

def drive_limit(config):
    """The largest input power: the top of the compression sweep, where the Vce row is judged."""
    row = next((row for row in rows_of(config) if row.name == "vce_max"), None)
    if row is None or row.high is None:
        raise DatasheetError("the configuration has no vce_max row with a largest value")
    return (f"The available input power is at most {LEVELS_DBM[-1]:g} dBm, the top of the compression sweep where "
            f"vce_max is judged. Driven harder, the output does not grow, and the input buffer's current sinks go "
            f"past the {fmt(row.high)} {row.unit} Vce limit.")


def describe_pins(root, corners):
    text = (root / "spice/vilvec.sp").read_text()
    match = re.search(r"^\.subckt\s+vilvec\s+((?:.*\n\+.*)*.*)$", text, flags=re.M | re.I)
    if not match:
        raise DatasheetError("spice/vilvec.sp has no .subckt vilvec line")
    pins = match.group(1).replace("\n+", " ").split()
    groups = {}
    for pin in pins:
        base = re.sub(r"\d+$", "", pin) if re.search(r"(mag|trim)\d+$", pin) else re.sub(r"[pn]$", "", pin) \
            if pin.startswith("rf_") else pin
        groups.setdefault(base, []).append(pin)
    vcc = sorted({corner["vdd"] for corner in corners})
    dig = sorted({corner.get("params", {}).get("vdd_dig") for corner in corners} - {None})
    levels = {"vcc": f"{vcc[0]} to {vcc[-1]} V", "vdd_dig": f"{dig[0]} to {dig[-1]} V" if dig else "1.2 V"}
    lines = ["| pin | function | level |", "|---|---|---|"]
    for base, members in groups.items():
        if base not in PINS:
            raise DatasheetError(f"spice/vilvec.sp: pin {members[0]} has no description in {GENERATOR}")
        if base.startswith("rf_"):
            shown = "/".join(members)
        elif len(members) > 1:
            shown = f"{base}[{len(members) - 1}:0]"
        else:
            shown = base
        meaning, level = PINS[base]
        lines.append(f"| `{shown}` | {meaning} | {level or levels[base]} |")
    return lines


def conditions_table(corners):
    lines = ["| corner | process | vcc (V) | vdd_dig (V) | temperature (C) | passives and HBT |", "|---|---|---|---|---|---|"]
    for corner in corners:
        passives = ", ".join(f"{key} {corner[key]}" for key in ("res", "cap", "hbt") if key in corner) or "typical"
        lines.append(f"| {corner['name']} | {corner['process']} | {corner['vdd']} | "
                     f"{corner.get('params', {}).get('vdd_dig', '')} | {corner['temp']} | {passives} |")
    return lines


def by_reason(reasons, corners):
    """'at every corner: reason' or 'at typ and slow_cold: reason; ...', corners grouped by their reason."""
    grouped = {}
    for corner in corners:
        if corner in reasons:
            grouped.setdefault(reasons[corner], []).append(corner)
    parts = []
    for reason, where in grouped.items():
        named = "every corner" if len(where) == len(corners) else " and ".join([", ".join(where[:-1]), where[-1]] if len(where) > 1 else where)
        parts.append(f"at {named}: {reason}")
    return "; ".join(parts)


def shown_path(path, root):
    path = Path(path).resolve()
    return str(path.relative_to(root.resolve())) if path.is_relative_to(root.resolve()) else str(path)


def short(commit):
    return commit[:7] if commit else "unknown"


def find_schematic_run(root, folder):
    """The newest schematic run folder (make schematic-runs) of the project's history."""
    if folder:
        return Path(folder)
    found = sorted((root / "build/signoff").glob("schematic-*"))
    order = git(root, "rev-list", "--max-count=500", "HEAD").stdout.split()
    dated = []
    for path in found:
        try:
            commit = read_commit_file(path)
        except DatasheetError:
            continue
        if commit in order and (path / "spec/values.csv").is_file():
            dated.append((order.index(commit), path))
    return min(dated)[1] if dated else None


def open_runs(arguments, root):
    circuit = circuit_commit(root)
    runs = {}
    for label, title, folder in (("A", "signoff run signoff/vilvec.toml", arguments.macro),
                                 ("B", "signoff run signoff/core.toml", arguments.core)):
        folder = Path(folder)
        report = read_report(folder)
        commit = run_commit(folder, report, root)
        run = Run(label, title, folder, commit, report["verdict"], is_current(root, commit, circuit),
                  read_values(folder / "spec/values.csv"), report["figures"])
        runs[label] = run
    schematic, schematic_reason = None, "no schematic run"
    schematic_folder = find_schematic_run(root, arguments.schematic)
    if schematic_folder:
        commit = read_commit_file(schematic_folder)
        schematic = Run("S", "signoff sim signoff/vilvec.toml BENCH --schematic (make schematic-runs)",
                        schematic_folder, commit, None, is_current(root, commit, circuit),
                        read_values(schematic_folder / "spec/values.csv"))
    model, model_reason = None, "model not built yet"
    if arguments.model:
        commit = read_commit_file(arguments.model)
        rows = rows_of(load_config(root / "signoff/vilvec.toml", root))
        model = Run("M", "make model", Path(arguments.model), commit, None, is_current(root, commit, circuit),
                    read_model_figures(Path(arguments.model) / "figures.csv", rows))
        model_reason = "no model figure in run M"
    return runs, Sources(runs["A"], runs["B"], schematic, model, schematic_reason, model_reason), circuit


def collect_states(corners, sources, root):
    """corner -> {source: (states, run label)}, and the reason for each (corner, source) without data."""
    found, reasons = {}, {}
    for source, run in (("extracted", sources.macro), ("schematic", sources.schematic), ("model", sources.model)):
        for corner in corners:
            if run is None:
                reasons[corner, source] = sources.model_reason if source == "model" else sources.schematic_reason
                continue
            if not run.current:
                reasons[corner, source] = f"left out: run {run.label} is older than the circuit"
                continue
            path = run.folder / "spec/states" / corner / "states.csv"
            if not path.is_file():
                reasons[corner, source] = lacking(root, run, "vilvec/states.py", '"states.csv"', "per-state CSV")
                continue
            found.setdefault(corner, {})[source] = (read_states(path), run.label)
    return found, reasons


def collect_sweeps(corners, run, root):
    found, reasons = {}, {}
    for corner in corners:
        if not run.current:
            reasons[corner] = f"run {run.label} is older than the circuit"
            continue
        path = run.folder / "spec/compression" / corner / "compression.csv"
        if not path.is_file():
            reasons[corner] = lacking(root, run, "vilvec/compression.py", '"compression.csv"', "compression CSV")
            continue
        found[corner] = read_sweep(path)
    return found, reasons


def render(arguments, root):
    runs, sources, circuit = open_runs(arguments, root)
    macro_config = load_config(root / "signoff/vilvec.toml", root)
    core_config = load_config(root / "signoff/core.toml", root)
    corners = [corner["name"] for corner in macro_config["corner"]]
    plots = Path(arguments.plots)
    plots.mkdir(parents=True, exist_ok=True)

    out = [f"*Generated by `{GENERATOR}` (`make datasheet`) from the sign-off runs listed below. Edit the generator, not this file.*",
           "", "# vilvec datasheet", ""]
    out += ["vilvec is a 24 GHz Cartesian vector modulator hard macro on IHP SG13G2 for one element of a "
            "phased-array transmitter, with 5-bit phase (32 states, or 64 with bit 0 of the phase code in use) "
            "and 4-bit magnitude in 1 dB steps. Every figure below names its run and its source: the schematic, "
            "the extracted core (the drawn core extracted with capacitance only, with the input buffer, the driver "
            "and the bias as schematics), or the model.", ""]

    out += ["## Pins", ""] + describe_pins(root, macro_config["corner"]) + [""]
    out += ["## Operating conditions", "",
            "Every RF figure is the worst over 24.00, 24.125 and 24.25 GHz, from a 100 ohm differential source "
            "into a 100 ohm differential load. The corners are:", ""] + conditions_table(macro_config["corner"]) + [""]
    out += [drive_limit(macro_config), ""]

    out += ["## Runs", "", "| run | command | folder | commit | verdict | figures shown |", "|---|---|---|---|---|---|"]
    for run in [sources.macro, sources.core, sources.schematic, sources.model]:
        if run is None:
            continue
        shown = "yes" if run.current else f"no, older than the last circuit commit {short(circuit)}"
        out.append(f"| {run.label} | `{run.title}` | `{shown_path(run.folder, root)}` | {short(run.commit)} | "
                   f"{'SIGNOFF ' + run.verdict if run.verdict else ''} | {shown} |")
    out += ["", f"The last commit to the circuit ({', '.join(p + '/' for p in CIRCUIT_PATHS)}) is {short(circuit)}. "
            "A run made before it describes an older circuit, so its figures are left out. "
            + ("The schematic column comes from run S. " if sources.schematic else
               "No schematic run was found, so the schematic column is empty for every bench that simulates the core "
               "(`make schematic-runs` makes one). ")
            + ("The model column comes from run M." if sources.model else "The model is not built yet."), ""]

    out += ["## Specification rows", "",
            "Each row is shown at every corner it is judged at. A figure is the worst at that corner, and the margin "
            "is taken from the extracted core where the bench simulates it, otherwise from the schematic. "
            "A negative margin is a miss (in bold).", "",
            "| row | limit | corner | schematic | extracted core | model | margin |", "|---|---|---|---|---|---|---|"]
    out += row_lines(rows_of(macro_config), macro_config, sources, sources.macro, root)
    out += row_lines(rows_of(core_config), core_config, sources, sources.core, root)
    out += [""]
    about = [f"| {row.name} | {row.about} |" for row in rows_of(macro_config) + rows_of(core_config)]
    out += ["| row | what it measures |", "|---|---|"] + about + [""]

    state_runs, reasons = collect_states(corners, sources, root)
    out += ["## States", "",
            "Each state's phase error is taken after removing the mean phase offset over the 32 states, and its gain "
            "error about the mean gain, at the production trim codes. A cell shows the largest error over the three "
            "frequencies. The top eight magnitude codes are simulated on the extracted core by the states bench, the "
            "others come from the model.", ""] + state_status(corners, state_runs, reasons) + [""]
    trims = [f"{corner} ptrim {next(iter(entry[0].values()))['trim'][0]}, gtrim {next(iter(entry[0].values()))['trim'][1]}"
             for corner in corners for source, entry in state_runs.get(corner, {}).items() if source == "extracted"]
    if trims:
        out += ["Production trim codes of run A: " + "; ".join(trims) + ".", ""]
    tables = state_tables(corners, state_runs)
    if tables:
        out += ["### 32 states", ""] + tables
    tables = state_tables(corners, state_runs, 64)
    if tables:
        out += ["### 64 states (6-bit phase)", "",
                "With bit 0 of the phase code in use the states step by 5.625 deg; the errors are taken over the "
                "64 states.", ""] + tables

    out += ["## Area", ""]
    area = runs["B"].figures.get("core.area_um2") if runs["B"].current else None
    if area is None:
        reason = "run B is older than the circuit" if not runs["B"].current else "run B gives no core.area_um2"
        out += [f"The drawn core's area is left out: {reason}.", ""]
    else:
        blocks, count, inductor_area = macro_area(area, root)
        total = area + sum(blocks.values()) + inductor_area
        out += ["| part | area (um2) | source |", "|---|---|---|",
                f"| core (drawn) | {area:,.0f} | `core.area_um2`, run B |"]
        out += [f"| {name} | {value:,.0f} | estimate: its devices at the core's area per device |"
                for name, value in blocks.items()]
        out += [f"| {count} match inductors | {inductor_area:,.0f} | estimate: {INDUCTOR_UM2:,.0f} um2 each with keep-out |",
                f"| **macro (estimate)** | **{total:,.0f}** | estimate, without the decoder, whose flow has not been run |",
                "", "Only the core is drawn. The macro figure is an estimate and no layout backs it.", ""]

    out += ["## Plots", ""]
    full_scale = {corner: entry["extracted"][0] for corner, entry in state_runs.items()
                  if "extracted" in entry and any(key[1] == 15 for key in entry["extracted"][0])}
    written = set()
    missing_states = by_reason({corner: reasons.get((corner, "extracted"), "no data")
                                for corner in corners if corner not in full_scale}, corners)
    if full_scale:
        plot_iq(plots / PLOTS["iq"], corners, full_scale)
        plot_errors(plots / PLOTS["errors"], corners, full_scale)
        written |= {"iq", "errors"}
        out += [f"The 32 full-scale states in the I/Q plane at 24.125 GHz, as voltage gain, turned by the mean phase "
                f"offset (extracted core, run A):", "", f"![states in the I/Q plane]({PLOTS['iq']})", "",
                "Phase and gain error of each full-scale state, the largest over the three frequencies "
                "(extracted core, run A):", "", f"![state errors]({PLOTS['errors']})", ""]
    if missing_states:
        out += [f"The I/Q plane and the state errors are left out {missing_states}.", ""]
    sweeps, sweep_reasons = collect_sweeps(corners, sources.macro, root)
    if sweeps:
        plot_compression(plots / PLOTS["compression"], sweeps)
        written.add("compression")
        out += ["Output power against available input power at full scale, at the frequency with the lowest "
                "1 dB point of each corner, with the 1 dB point marked and the small-signal gain dotted "
                "(transient, extracted core, run A):", "", f"![compression]({PLOTS['compression']})", ""]
    if sweep_reasons:
        out += [f"The compression curve is left out {by_reason(sweep_reasons, corners)}.", ""]
    out += ["The drawn core, from `make layout`:", "", "![core layout](core_layout.png)", ""]
    for name, filename in PLOTS.items():
        if name not in written:
            (plots / filename).unlink(missing_ok=True)
    return "\n".join(out).rstrip() + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--macro", default=str(ROOT / "build/signoff/vilvec"), help="run folder of signoff/vilvec.toml")
    parser.add_argument("--core", default=str(ROOT / "build/signoff/core"), help="run folder of signoff/core.toml")
    parser.add_argument("--schematic", help="folder of make schematic-runs (default: the newest under build/signoff)")
    parser.add_argument("--model", help="folder of the model's records, with its commit file")
    parser.add_argument("--out", default=str(ROOT / "doc/datasheet.md"))
    parser.add_argument("--plots", help="folder for the PNG plots (default: the folder of --out)")
    parser.add_argument("--root", default=str(ROOT), help="project checkout whose circuit the runs must match")
    arguments = parser.parse_args(argv)
    arguments.plots = arguments.plots or str(Path(arguments.out).parent)
    try:
        text = render(arguments, Path(arguments.root))
    except (DatasheetError, OSError) as error:
        print(f"datasheet: {error}", file=sys.stderr)
        return 1
    Path(arguments.out).write_text(text)
    print(f"datasheet: wrote {arguments.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
