"""Long records on the Verilog-A model: every state and the full-scale AM-AM and AM-PM at each fitted corner."""

import argparse
import csv
import math
import re
import sys
from pathlib import Path

import numpy as np

from vilvec import macro, model, model_parts, states
from vilvec.measure import MeasurementError, state_errors
from vilvec.spice import SimulationError, read_complex_blocks, run, write_spiceinit

FULL_SCALE = {"i_pos": 0, "q_pos": 16, "i_neg": 32, "q_neg": 48}
FIGURE_COLUMNS = ["figure", "corner", "value"]


def fitted_run(folder):
    """Parameters, trim codes and conditions of one model bench run folder."""
    folder = Path(folder)
    try:
        parameters = {}
        for line in (folder / "model_parameters.txt").read_text().splitlines():
            name, value = (part.strip() for part in line.split("="))
            parameters[name] = float(value)
        log = (folder / "command.log").read_text()
        header = (folder / "header.spice").read_text()
    except (OSError, ValueError) as error:
        raise MeasurementError(f"{folder}: not a model bench run ({error})") from None
    codes = {}
    for name in ("ptrim_code", "gtrim_code"):
        found = re.findall(rf"^{name} = (\d+)$", log, flags=re.M)
        if not found:
            raise MeasurementError(f"{folder}: no '{name}' in command.log")
        codes[name] = int(found[-1])
    conditions = [line for line in header.splitlines() if line.startswith((".temp", ".param"))]
    vdd_dig = re.findall(r"^\.param vdd_dig=(\S+)$", header, flags=re.M)
    if not vdd_dig:
        raise MeasurementError(f"{folder}: header has no vdd_dig")
    return parameters, codes["ptrim_code"], codes["gtrim_code"], conditions, float(vdd_dig[0])


def bench(parameters, conditions):
    """The model between a 100 ohm differential source and load, its pins on DC sources.

    The pins need no kit buffers here, since the model reads them as voltages,
    so the deck holds no kit device and each operating point is immediate.
    """
    lines = ["* vilvec model records", *conditions, f".include {model.TOP}", "",
             "xdut rf_inp rf_inn rf_outp rf_outn " + " ".join(macro.PINS) + " vcc vdd_dig 0 vilvec "
             + model.parameter_text(parameters),
             "vcc vcc 0 {vdd}", "vdig vdd_dig 0 {vdd_dig}",
             "vsrc_p src_p 0 dc 0 ac 0.5", "vsrc_n src_n 0 dc 0 ac 0.5 180",
             "rsrc_p src_p in_p 50", "rsrc_n src_n in_n 50", "cblock_p in_p rf_inp 20p", "cblock_n in_n rf_inn 20p",
             "rload rf_outp rf_outn 100", "rleak_p rf_outp 0 1meg", "rleak_n rf_outn 0 1meg"]
    lines += [f"va_{pin} {pin} 0 dc 0" for pin in macro.PINS]
    return "\n".join(lines) + "\n"


def every_state(deck, table, ptrim, gtrim, vdd_dig, work):
    """(phase, mag) -> [(freq, output)] for the 64 phase codes and 16 magnitude codes."""
    control = [".control", "set wr_singlescale", "set wr_vecnames", "set appendwrite"]
    labels = {}
    for phase in range(64):
        for mag in range(16):
            label = f"s{phase}_{mag}"
            labels[phase, mag] = label
            levels = macro.pin_levels(table[phase, mag], ptrim, gtrim)
            control += macro.alter_lines(levels, vdd_dig) + macro.ac_lines(label) + ["destroy all"]
    (work / "results.txt").unlink(missing_ok=True)
    run(deck + "\n".join(control + [".endc", ".end"]) + "\n", work, "records_states")
    found = read_complex_blocks(work / "results.txt", list(labels.values()))
    return {key: found[label] for key, label in labels.items()}


def full_scale_levels(deck, table, vdd_dig, work):
    """State -> level tones of the full-scale states at the reset trims, one transient each."""
    tones = {}
    for name, phase in FULL_SCALE.items():
        levels = macro.pin_levels(table[phase, 15], macro.PTRIM_RESET, macro.GTRIM_RESET)
        run(model.transient_deck(deck, levels, vdd_dig, f"records_{name}"), work, f"records_{name}", timeout=600)
        tones[name] = model.level_tones(work / f"records_{name}.txt")
    return tones


def main(argv=None):
    parser = argparse.ArgumentParser(description="Long records on the model from fitted model bench runs.")
    parser.add_argument("output", help="folder for the records")
    parser.add_argument("runs", nargs="+", help="model bench run folders (spec/model/CORNER)")
    parser.add_argument("--spread", help="signoff run whose states bench mismatch samples give the parts' spread")
    parser.add_argument("--parts", type=int, default=model_parts.PARTS, help="parts drawn (default %(default)s)")
    parser.add_argument("--seed", type=int, default=model_parts.SEED, help="seed of the draw (default %(default)s)")
    arguments = parser.parse_args(argv)
    output = Path(arguments.output)
    output.mkdir(parents=True, exist_ok=True)
    work = output / "work"
    work.mkdir(exist_ok=True)
    try:
        spread = offsets = None
        if arguments.spread:
            spread = model_parts.read_spread(arguments.spread)
            offsets = model_parts.draw(spread, arguments.parts, arguments.seed)
        write_spiceinit(work, extra_osdi=model.osdi_files())
        table = macro.decoder_table(work)
        state_rows, level_rows, part_rows, figure_rows, nominal_trims = [], [], [], [], {}
        for folder in arguments.runs:
            corner = Path(folder).name
            parameters, ptrim, gtrim, conditions, vdd_dig = fitted_run(folder)
            deck = bench(parameters, conditions)
            if spread is not None:
                rows, nominal = model_parts.trim_parts(corner, parameters, conditions, vdd_dig, table, offsets, deck,
                                                       work)
                part_rows += rows
                nominal_trims[corner] = (nominal, ptrim, gtrim)
            outputs = every_state(deck, table, ptrim, gtrim, vdd_dig, work)

            # the states bench's file and figures, for the datasheet's model column
            results = {f"s{phase}_{mag}": found for (phase, mag), found in outputs.items()}
            folder_out = output / "spec/states" / corner
            folder_out.mkdir(parents=True, exist_ok=True)
            states.write_states(folder_out / "states.csv", results, table, range(16), list(range(64)), False,
                                ptrim, gtrim)
            for name, (_, value) in states.figures(results, states.TOP_MAGS, list(range(64)), False).items():
                figure_rows.append([f"states.{name}", corner, f"{value:.6g}"])
            for index, freq in enumerate(macro.FREQUENCIES):
                worst = []
                for mag in range(16):
                    values = [outputs[phase, mag][index][1] for phase in range(64)]
                    phase_error, gain_error = state_errors(values, 64)
                    five_bit, _ = state_errors(values[::2], 32)
                    worst.append(float(np.sqrt(np.mean(five_bit ** 2))))
                    for phase in range(64):
                        gain_db = 20 * math.log10(2 * abs(values[phase]))
                        state_rows.append([corner, f"{freq:.6g}", phase, mag, f"{gain_db:.4f}",
                                           f"{phase_error[phase]:.4f}", f"{gain_error[phase]:.4f}"])
                print(f"# {corner} {freq / 1e9:.3f} GHz: 32-state phase RMS {worst[15]:.2f} deg at full scale, "
                      f"{max(worst):.2f} deg at worst (code {int(np.argmax(worst))})")
            for name, tones in full_scale_levels(deck, table, vdd_dig, work).items():
                reference = tones[0]["out"] / tones[0]["in"]
                for level, tone in zip(model.LEVELS_DBM, tones):
                    gain = (tone["out"] / tone["in"]) / reference
                    level_rows.append([corner, name, f"{level:.1f}",
                                       f"{10 * math.log10(abs(tone['out']) ** 2 / 200 / 1e-3):.3f}",
                                       f"{-20 * math.log10(abs(gain)):.4f}", f"{math.degrees(np.angle(gain)):.3f}"])
    except (SimulationError, MeasurementError, OSError) as error:
        print(f"model_records: {error}", file=sys.stderr)
        return 1
    with open(output / "states.csv", "w", newline="") as handle:
        writer = csv.writer(handle)
        # errors about the mean of the 64 states of one magnitude code
        writer.writerow(["corner", "freq_hz", "phase_code", "mag_code", "gain_db", "phase_error_deg", "gain_error_db"])
        writer.writerows(state_rows)
    with open(output / "full_scale_levels.csv", "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["corner", "state", "input_dbm", "output_dbm", "compression_db", "am_pm_deg"])
        writer.writerows(level_rows)
    with open(output / "figures.csv", "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(FIGURE_COLUMNS)
        writer.writerows(figure_rows)
    print(f"# {len(state_rows)} states and {len(level_rows)} levels in {output}")
    if spread is not None:
        try:
            summary = model_parts.summary(spread, arguments.seed, part_rows, nominal_trims)
        except MeasurementError as error:
            print(f"model_records: {error}", file=sys.stderr)
            return 1
        model_parts.write_csv(output / "parts.csv", spread, arguments.seed, part_rows)
        (output / "parts_summary.txt").write_text("\n".join(summary) + "\n")
        print("\n".join(summary))
        print(f"# {len(part_rows)} parts in {output / 'parts.csv'}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
