"""Production trim over drawn parts on the model, from the mismatch spread of a states bench run."""

import argparse
import math
import re
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from vilvec import macro, model, trim
from vilvec.measure import MeasurementError, iq_vectors, phase_gain_rms, quadrature_deg
from vilvec.spice import read_complex_blocks, run
from vilvec.states import FULL_SCALE_STATES, table_points, trim_tables

RAW_FIGURES = ("quadrature_raw_deg", "iq_gain_raw_db")
SAMPLE_FOLDER = re.compile(r"^(?P<corner>.+)_sample_(?P<number>\d+)$")
PARTS = 300
SEED = 1
STATES = range(0, 64, 2)
RESIDUAL_STATES = tuple(FULL_SCALE_STATES.values())
WORD_PINS = [pin for pin in macro.PINS if not pin.startswith(("ptrim", "gtrim"))]
TRIM_PINS = [pin for pin in macro.PINS if pin.startswith(("ptrim", "gtrim"))]

# the specification's limits on the trimmed part
LIMITS = {"phase_rms_deg": 4.0, "gain_rms_db": 0.7, "quadrature_deg": 2.0}

# the polyphase gain terms, all scaled by a part's I/Q gain offset
GAIN_TERMS = ("r0", "rbit0", "rbit1", "rbit2", "rbit3", "r2")
PART_TERMS = ("e0",) + GAIN_TERMS

CSV_COLUMNS = ["corner", "part", "quadrature_offset_deg", "gain_offset_db", "quadrature_raw_deg", "iq_gain_raw_db",
               "ptrim", "gtrim", "in_range", "phase_rms_deg", "gain_rms_db", "quadrature_deg"]


@dataclass
class Spread:
    run: Path
    samples: list
    quadrature: tuple
    gain: tuple


def raw_imbalance(log_path):
    """(quadrature_raw_deg, iq_gain_raw_db) that the states bench printed for one part."""
    try:
        text = Path(log_path).read_text()
    except OSError as error:
        raise MeasurementError(f"{log_path}: {error.strerror}") from None
    values = []
    for name in RAW_FIGURES:
        found = re.findall(rf"^{name} = (.*)$", text, flags=re.M)
        if len(found) != 1:
            raise MeasurementError(f"{log_path}: {len(found)} '{name}' lines, one expected")
        try:
            value = float(found[0])
        except ValueError:
            raise MeasurementError(f"{log_path}: {name} is '{found[0]}', not a number") from None
        if not math.isfinite(value):
            raise MeasurementError(f"{log_path}: {name} is '{found[0]}', not finite")
        values.append(value)
    return tuple(values)


def read_spread(run_folder):
    """Mean and sigma of the raw quadrature and I/Q gain over the mismatch samples, each less its nominal part.

    A sample folder CORNER_sample_N is taken against the folder CORNER of the
    same run. Sigma is the sample standard deviation (n - 1).
    """
    run_folder = Path(run_folder)
    states = run_folder / "spec/states"
    if not states.is_dir():
        raise MeasurementError(f"{run_folder}: no states bench folder (spec/states), so no signoff run")
    samples = sorted((folder for folder in states.iterdir() if SAMPLE_FOLDER.match(folder.name)),
                     key=lambda folder: (SAMPLE_FOLDER.match(folder.name)["corner"],
                                         int(SAMPLE_FOLDER.match(folder.name)["number"])))
    if len(samples) < 2:
        raise MeasurementError(f"{states}: {len(samples)} mismatch sample folders, at least 2 needed")
    nominal, offsets = {}, []
    for folder in samples:
        corner = SAMPLE_FOLDER.match(folder.name)["corner"]
        if corner not in nominal:
            nominal[corner] = raw_imbalance(states / corner / "command.log")
        quadrature, gain = raw_imbalance(folder / "command.log")
        offsets.append((quadrature - nominal[corner][0], gain - nominal[corner][1]))
    offsets = np.array(offsets)
    mean = offsets.mean(axis=0)
    sigma = offsets.std(axis=0, ddof=1)
    return Spread(run_folder.resolve(), [folder.name for folder in samples], (float(mean[0]), float(sigma[0])),
                  (float(mean[1]), float(sigma[1])))


def draw(spread, count=PARTS, seed=SEED):
    """count parts as rows of (quadrature offset deg, I/Q gain offset dB), each drawn normal and apart.

    Each column is scaled to the spread's mean and sigma exactly, so the draw
    adds no error of its own to an estimate from a few samples (at 300 parts a
    plain draw misses by about 6% of sigma).
    """
    if count < 3:
        raise MeasurementError(f"{count} parts asked for, at least 3 needed")
    normal = np.random.default_rng(seed).standard_normal((count, 2))
    normal = (normal - normal.mean(axis=0)) / normal.std(axis=0, ddof=1)
    return np.column_stack([spread.quadrature[0] + spread.quadrature[1] * normal[:, 0],
                            spread.gain[0] + spread.gain[1] * normal[:, 1]])


def part_parameters(parameters, quadrature, gain_db):
    """The fitted polyphase terms of one part: e(k) moved by its quadrature offset and r(k) scaled by its gain."""
    missing = [name for name in PART_TERMS if name not in parameters]
    if missing:
        raise MeasurementError(f"fitted parameters lack {', '.join(missing)}")
    part = {"e0": parameters["e0"] + quadrature}
    part.update({name: parameters[name] * 10 ** (gain_db / 20) for name in GAIN_TERMS})
    return part


def trim_levels(ptrim, gtrim, vdd_dig):
    levels = {}
    for name, value in (("ptrim", ptrim), ("gtrim", gtrim)):
        for bit in range(macro.BITS[name]):
            levels[f"{name}{bit}"] = vdd_dig if (value >> bit) & 1 else 0
    return levels


def parts_deck(parameters, conditions, parts, codes, vdd_dig):
    """Every part in one deck, each with its own source, load and trim pins, the word pins shared.

    parts holds the polyphase terms of each part, codes its (ptrim, gtrim).
    """
    common = {name: value for name, value in parameters.items() if name not in PART_TERMS}
    defaults = " ".join([f"{name}=0" for name in PART_TERMS] + [f"{pin}=0" for pin in TRIM_PINS])
    lines = ["* vilvec parts on the model", *conditions, f".include {model.TOP}", "",
             f".subckt part {' '.join(WORD_PINS)} vcc vdd_dig outp outn params: {defaults}",
             "vsrc_p src_p 0 dc 0 ac 0.5", "vsrc_n src_n 0 dc 0 ac 0.5 180",
             "rsrc_p src_p in_p 50", "rsrc_n src_n in_n 50", "cblock_p in_p rf_inp 20p", "cblock_n in_n rf_inn 20p",
             "xdut rf_inp rf_inn outp outn " + " ".join(macro.PINS) + " vcc vdd_dig 0 vilvec "
             + model.parameter_text(common) + " " + " ".join(f"{name}={{{name}}}" for name in PART_TERMS)]
    lines += [f"v{pin} {pin} 0 dc {{{pin}}}" for pin in TRIM_PINS]
    lines += ["rload outp outn 100", "rleak_p outp 0 1meg", "rleak_n outn 0 1meg", ".ends part", "",
              "vcc vcc 0 {vdd}", "vdig vdd_dig 0 {vdd_dig}"]
    lines += [f"va_{pin} {pin} 0 dc 0" for pin in WORD_PINS]
    for number, (terms, (ptrim, gtrim)) in enumerate(zip(parts, codes)):
        values = {**terms, **trim_levels(ptrim, gtrim, vdd_dig)}
        lines.append(f"xpart{number} {' '.join(WORD_PINS)} vcc vdd_dig out{number}_p out{number}_n part "
                     + model.parameter_text(values))

    # Only the outputs are kept. Every let searches the plot's vectors, and with the parts' inner nodes
    # saved the control section took about six times as long as the AC analyses.
    lines += [f".save v(out{number}_p) v(out{number}_n)" for number in range(len(parts))]
    return "\n".join(lines) + "\n"


def simulate_parts(deck, states, count, vdd_dig, work, name):
    """label -> part -> [(freq, output)] for each (label, word levels), every part in each AC."""
    control = [".control", "set wr_singlescale", "set wr_vecnames", "set appendwrite"]
    for label, levels in states:
        control += [f"alter va_{pin} dc={vdd_dig if levels[pin] else 0}" for pin in WORD_PINS]
        control.append("ac lin 3 24e9 24.25e9")
        for number in range(count):
            control += [f"let {label}_{number} = v(out{number}_p) - v(out{number}_n)",
                        f"wrdata results.txt {label}_{number}"]
        control.append("destroy all")
    (work / "results.txt").unlink(missing_ok=True)
    run(deck + "\n".join(control + [".endc", ".end"]) + "\n", work, name)
    found = read_complex_blocks(work / "results.txt",
                                [f"{label}_{number}" for label, _ in states for number in range(count)])
    (work / "results.txt").replace(work / f"{name}.txt")
    return {label: [found[f"{label}_{number}"] for number in range(count)] for label, _ in states}


def nominal_trim(deck, table, vdd_dig, work, name):
    """Trim tables and the nominal part's own trim, from the bench's points on the model."""
    points = table_points(table)
    points += [("i_neg", macro.pin_levels(table[32, 15], macro.PTRIM_RESET, macro.GTRIM_RESET)),
               ("q_neg", macro.pin_levels(table[48, 15], macro.PTRIM_RESET, macro.GTRIM_RESET))]
    control = [".control", "set wr_singlescale", "set wr_vecnames", "set appendwrite"]
    for label, levels in points:
        control += macro.alter_lines(levels, vdd_dig) + macro.ac_lines(label) + ["destroy all"]
    (work / "results.txt").unlink(missing_ok=True)
    run(deck + "\n".join(control + [".endc", ".end"]) + "\n", work, name)
    results = read_complex_blocks(work / "results.txt", [label for label, _ in points])
    (work / "results.txt").replace(work / f"{name}.txt")
    rows = trim_tables(results)
    ptrim_table = {code: (dphase, dgain) for kind, code, dphase, dgain in rows if kind == "ptrim"}
    gtrim_table = {code: (dphase, dgain) for kind, code, dphase, dgain in rows if kind == "gtrim"}
    five = {"i_pos": results[f"pi{macro.PTRIM_RESET}"], "q_pos": results[f"pq{macro.PTRIM_RESET}"],
            "i_neg": results["i_neg"], "q_neg": results["q_neg"], "null": results["null"]}
    return ptrim_table, gtrim_table, part_trim(five, ptrim_table, gtrim_table)


def part_trim(five, ptrim_table, gtrim_table):
    """trim.solve on one part's five states, state -> [(freq, output)]."""
    missing = [state for state in trim.STATES if state not in five]
    if missing:
        raise MeasurementError(f"part trim: no {', '.join(missing)}")
    return trim.solve({state: dict(five[state]) for state in trim.STATES}, ptrim_table, gtrim_table)


def trimmed_figures(states):
    """Phase RMS, gain RMS and quadrature of one part, worst over the frequencies.

    states holds the 32 full-scale states in order, each [(freq, output)].
    """
    phase, gain, quadrature = [], [], []
    for index in range(len(states[0])):
        outputs = [state[index][1] for state in states]
        phase_rms, gain_rms = phase_gain_rms(outputs, 32)
        phase.append(phase_rms)
        gain.append(gain_rms)
        full = [outputs[STATES.index(code)] for code in RESIDUAL_STATES]
        quadrature.append(abs(quadrature_deg(*iq_vectors(*full))))
    return {"phase_rms_deg": max(phase), "gain_rms_db": max(gain), "quadrature_deg": max(quadrature)}


def worst_and_percentile(values, percentile=99):
    values = np.asarray(values, dtype=float)
    if values.size == 0 or not np.all(np.isfinite(values)):
        raise MeasurementError("figures over parts: none, or one that is not finite")
    return float(values.max()), float(np.percentile(values, percentile))


def trim_parts(corner, parameters, conditions, vdd_dig, table, offsets, deck, work):
    """One row a part at one fitted corner, and the nominal part's trim on the model.

    deck is the model's records bench with the corner's fit, which holds the
    nominal part for the trim tables.
    """
    ptrim_table, gtrim_table, nominal = nominal_trim(deck, table, vdd_dig, work, f"parts_{corner}_nominal")

    terms = [part_parameters(parameters, quadrature, gain) for quadrature, gain in offsets]
    reset = [(macro.PTRIM_RESET, macro.GTRIM_RESET)] * len(terms)
    five_states = [(state, macro.pin_levels(table[phase, 15], 0, 0)) for state, phase in FULL_SCALE_STATES.items()]
    five_states.append(("null", macro.pin_levels((0, 0, 0, 0), 0, 0)))
    measured = simulate_parts(parts_deck(parameters, conditions, terms, reset, vdd_dig), five_states, len(terms),
                              vdd_dig, work, f"parts_{corner}_trim")
    solved = [part_trim({state: measured[state][number] for state in trim.STATES}, ptrim_table, gtrim_table)
              for number in range(len(terms))]

    codes = [(result["ptrim"], result["gtrim"]) for result in solved]
    states = [(f"s{phase}", macro.pin_levels(table[phase, 15], 0, 0)) for phase in STATES]
    after = simulate_parts(parts_deck(parameters, conditions, terms, codes, vdd_dig), states, len(terms), vdd_dig,
                           work, f"parts_{corner}_states")
    rows = []
    for number, ((quadrature, gain), result) in enumerate(zip(offsets, solved)):
        figures = trimmed_figures([after[label][number] for label, _ in states])
        rows.append({"corner": corner, "part": number, "quadrature_offset_deg": quadrature, "gain_offset_db": gain,
                     "quadrature_raw_deg": result["quadrature_raw_deg"], "iq_gain_raw_db": result["iq_gain_raw_db"],
                     "ptrim": result["ptrim"], "gtrim": result["gtrim"], "in_range": int(result["in_range"]),
                     **figures})
    return rows, nominal


def spread_lines(spread, seed, count):
    quadrature, gain = spread.quadrature, spread.gain
    return [f"# {count} parts drawn with seed {seed} from the states bench of the run {spread.run}",
            f"# {len(spread.samples)} mismatch samples ({', '.join(spread.samples)}), each less its nominal part",
            f"# quadrature offset mean {quadrature[0]:+.3f} deg, sigma {quadrature[1]:.3f} deg",
            f"# I/Q gain offset mean {gain[0]:+.3f} dB, sigma {gain[1]:.3f} dB"]


def summary(spread, seed, rows, nominal_trims):
    """Lines of the summary: the spread, then parts in range and the trimmed figures at each corner."""
    corners = list(dict.fromkeys(row["corner"] for row in rows))
    if not corners:
        raise MeasurementError("no parts to sum up")
    count = sum(1 for row in rows if row["corner"] == corners[0])
    lines = spread_lines(spread, seed, count)
    lines += ["", f"{'corner':<10}{'in range':>9}{'phase RMS (deg)':>18}{'gain RMS (dB)':>18}{'quadrature (deg)':>18}"
              f"{'over a limit':>14}",
              f"{'':<19}" + f"{'worst':>9}{'p99':>9}" * 3,
              f"{'limit':<19}{LIMITS['phase_rms_deg']:>9.2f}{'':>9}{LIMITS['gain_rms_db']:>9.3f}{'':>9}"
              f"{LIMITS['quadrature_deg']:>9.2f}"]
    notes = []
    for corner in corners:
        chosen = [row for row in rows if row["corner"] == corner]
        if len(chosen) != count:
            raise MeasurementError(f"{corner}: {len(chosen)} parts, {count} at {corners[0]}")
        line = f"{corner:<10}{sum(row['in_range'] for row in chosen):>9}"
        for name, digits in (("phase_rms_deg", 2), ("gain_rms_db", 3), ("quadrature_deg", 2)):
            highest, percentile = worst_and_percentile([row[name] for row in chosen])
            line += f"{highest:>9.{digits}f}{percentile:>9.{digits}f}"
        over = sum(1 for row in chosen if any(row[name] > limit for name, limit in LIMITS.items()))
        lines.append(line + f"{over:>14}")

        nominal, ptrim, gtrim = nominal_trims[corner]
        follow_quadrature = max(abs(row["quadrature_raw_deg"] - nominal["quadrature_raw_deg"]
                                    - row["quadrature_offset_deg"]) for row in chosen)
        follow_gain = max(abs(row["iq_gain_raw_db"] - nominal["iq_gain_raw_db"] - row["gain_offset_db"])
                          for row in chosen)
        notes += [f"# {corner}: nominal part raw {nominal['quadrature_raw_deg']:+.3f} deg and "
                  f"{nominal['iq_gain_raw_db']:+.3f} dB on the model, codes {nominal['ptrim']} / {nominal['gtrim']} "
                  f"(the bench's trim on the transistors {ptrim} / {gtrim})",
                  f"# {corner}: every part's raw figures lie within {follow_quadrature:.1e} deg and "
                  f"{follow_gain:.1e} dB of the nominal part's plus its offsets"]
    return lines + [""] + notes


def write_csv(path, spread, seed, rows):
    """Every part at every corner, after a comment line that names the spread's run."""
    count = len({row["part"] for row in rows})
    formats = {"quadrature_offset_deg": ".4f", "gain_offset_db": ".4f", "quadrature_raw_deg": ".4f",
               "iq_gain_raw_db": ".4f", "phase_rms_deg": ".4f", "gain_rms_db": ".4f", "quadrature_deg": ".4f"}
    lines = [f"# spread from the states bench of the run {spread.run} ({', '.join(spread.samples)}, each less its "
             f"nominal part), {count} parts drawn with seed {seed}", ",".join(CSV_COLUMNS)]
    for row in rows:
        lines.append(",".join(format(row[name], formats.get(name, "")) for name in CSV_COLUMNS))
    Path(path).write_text("\n".join(lines) + "\n")


def main(argv=None):
    parser = argparse.ArgumentParser(description="Mismatch spread of a signoff run's states bench.")
    parser.add_argument("run", help="signoff run folder holding spec/states")
    parser.add_argument("--parts", type=int, default=PARTS, help="parts to be drawn (default %(default)s)")
    parser.add_argument("--seed", type=int, default=SEED, help="seed of the draw (default %(default)s)")
    arguments = parser.parse_args(argv)
    try:
        spread = read_spread(arguments.run)
    except MeasurementError as error:
        print(f"model_parts: {error}", file=sys.stderr)
        return 1
    print("\n".join(spread_lines(spread, arguments.seed, arguments.parts)))
    return 0


if __name__ == "__main__":
    sys.exit(main())
