"""States bench: production trim at 27 C and 2.5 V, then every state at the corner."""

import math
import sys
from pathlib import Path

import numpy as np

from vilvec import macro, trim
from vilvec.measure import (MeasurementError, iq_gain_db, iq_vectors, least, phase_gain_rms, quadrature_deg,
                            state_errors, worst)
from vilvec.spice import SimulationError, header_at, nominal, read_complex_blocks, run, transient_op_points

FULL_SCALE_STATES = {"i_pos": 0, "q_pos": 16, "i_neg": 32, "q_neg": 48}
TOP_MAGS = range(8, 16)
STATE_COLUMNS = ("state", "phase_code", "mag_code", "i_sign", "i_mag", "q_sign", "q_mag", "ptrim", "gtrim",
                 "frequency_hz", "out_re", "out_im", "phase_error_deg", "gain_error_db",
                 "phase_error_64_deg", "gain_error_64_db")


def simulate(bench, points, work, name, vdd_dig, extra=()):
    """AC at the three frequencies for each (label, pin levels); label -> [(freq, output)].

    The points run in one ngspice process. Gmin stepping clears the solution
    before every operating point, so a point depends on its pin levels alone and
    points with the same levels are simulated once. The few points whose
    operating point fails, or falls back to ngspice's transient operating point,
    are run again each after a reset. A point that fails both ways fails the bench.
    """
    def control(chosen, fresh):
        # The optran command overrides noopiter, so it skips the plain Newton attempt itself.
        # Its transient fallback is short, because a point that needs it is run again.
        lines = [".control", "optran 0 1 1 1n 10n 0", "set wr_singlescale", "set wr_vecnames", "set appendwrite",
                 *extra]
        for label, levels in chosen:
            lines.append(f"echo point {label}")
            if fresh:
                lines.append("reset")
            lines += macro.alter_lines(levels, vdd_dig) + macro.ac_lines(label) + ["destroy all"]
        return lines + [".endc", ".end"]

    first_of = {}
    for label, levels in points:
        first_of.setdefault(tuple(levels[pin] for pin in macro.PINS), label)
    same = {label: first_of[tuple(levels[pin] for pin in macro.PINS)] for label, levels in points}
    every = [label for label, _ in points]
    points = [(label, levels) for label, levels in points if same[label] == label]

    results_path = work / "results.txt"
    results_path.unlink(missing_ok=True)
    labels = [label for label, _ in points]
    log = run(bench + "\n".join(control(points, False)) + "\n", work, name, tolerate=True)
    found = read_complex_blocks(results_path, labels, partial=True)
    retry = [point for point in points
             if point[0] not in found or point[0] in transient_op_points(log, labels)]
    if retry:
        results_path.unlink()
        again = run(bench + "\n".join(control(retry, True)) + "\n", work, name + "_retry", tolerate=True)
        redone = read_complex_blocks(results_path, [label for label, _ in retry], partial=True)
        failed = [label for label, _ in retry
                  if label not in redone or label in transient_op_points(again, [label])]
        if failed:
            raise SimulationError(f"{name}: no DC operating point for {', '.join(failed[:5])}")
        found.update(redone)
        log += again
    print(f"# {name}: {len(every)} points, {len(every) - len(points)} of them repeats, "
          f"{len(retry)} run again from a fresh start")
    return {label: found[same[label]] for label in every}, log


def full_scale_points(table, ptrim, gtrim, suffix=""):
    points = [(label + suffix, macro.pin_levels(table[phase, 15], ptrim, gtrim))
              for label, phase in FULL_SCALE_STATES.items()]
    points.append(("null" + suffix, macro.pin_levels((0, 0, 0, 0), ptrim, gtrim)))
    return points


def trim_tables(results):
    """Phase trim and gain trim steps relative to the reset codes, from the nominal sweeps."""
    def vectors(i_label, q_label, index):
        null = results["null"][index][1]
        return results[i_label][index][1] - null, results[q_label][index][1] - null

    rows = []
    count = len(results["null"])
    reference = [vectors(f"pi{macro.PTRIM_RESET}", f"pq{macro.PTRIM_RESET}", n) for n in range(count)]
    for code in range(16):
        dphase, dgain = [], []
        for n in range(count):
            i_vector, q_vector = vectors(f"pi{code}", f"pq{code}", n)
            dphase.append(quadrature_deg(i_vector, q_vector) - quadrature_deg(*reference[n]))
            dgain.append(iq_gain_db(i_vector, q_vector) - iq_gain_db(*reference[n]))
        rows.append(("ptrim", code, np.mean(dphase), np.mean(dgain)))
    # the gain trim loads Q alone, so its turn of Q is its quadrature change
    for code in range(8):
        dphase, dgain = [], []
        for n in range(count):
            null = results["null"][n][1]
            ratio = (results[f"gq{code}"][n][1] - null) / (results[f"gq{macro.GTRIM_RESET}"][n][1] - null)
            dphase.append(math.degrees(np.angle(ratio)))
            dgain.append(20 * math.log10(abs(ratio)))
        rows.append(("gtrim", code, np.mean(dphase), np.mean(dgain)))
    return rows


def table_points(table):
    points = [("null", macro.pin_levels((0, 0, 0, 0), macro.PTRIM_RESET, macro.GTRIM_RESET))]
    for code in range(16):
        points.append((f"pi{code}", macro.pin_levels(table[0, 15], code, macro.GTRIM_RESET)))
        points.append((f"pq{code}", macro.pin_levels(table[16, 15], code, macro.GTRIM_RESET)))
    for code in range(8):
        points.append((f"gq{code}", macro.pin_levels(table[16, 15], macro.PTRIM_RESET, code)))
    return points


def is_sample(setup):
    return bool(setup["seed"]) and setup["seed"] != "0"


def production_trim(setup, table, work, blocks=()):
    """Trim codes from the five states, at 27 C and 2.5 V with the corner's process and seed.

    The part is measured on its five states only. Its trim tables come from
    the nominal circuit at the same process, as production would have them.
    """
    part_header = header_at(setup["header"], temp=27, vdd=2.5, vdd_dig=1.2)
    part = macro.testbench(part_header, setup["netlist"], blocks=blocks)
    five = full_scale_points(table, macro.PTRIM_RESET, macro.GTRIM_RESET)
    sweep = [point for point in table_points(table) if point[0] != "null"]
    if is_sample(setup):
        measured, _ = simulate(part, five, work, "trim", 1.2)
        swept, _ = simulate(macro.testbench(nominal(part_header), setup["netlist"], blocks=blocks),
                            table_points(table)[:1] + sweep, work, "trim_nominal", 1.2)
    else:
        measured, _ = simulate(part, five + sweep, work, "trim", 1.2)
        swept = measured

    measurement = work / "trim_measurement.csv"
    lines = [",".join(trim.MEASUREMENT_COLUMNS)]
    for state in trim.STATES:
        for freq, value in measured[state]:
            lines.append(f"{state},{freq:.6g},{value.real:.10g},{value.imag:.10g}")
    measurement.write_text("\n".join(lines) + "\n")
    table_path = work / "trim_table.csv"
    rows = trim_tables(swept)
    table_path.write_text(",".join(trim.TABLE_COLUMNS) + "\n"
                          + "".join(f"{kind},{code},{dphase:.6f},{dgain:.6f}\n" for kind, code, dphase, dgain in rows))
    solved = trim.solve(trim.read_measurement(measurement), *trim.read_table(table_path))
    gtrim_steps = {code: dgain for kind, code, _, dgain in rows if kind == "gtrim"}
    ptrim_table = {code: (dphase, dgain) for kind, code, dphase, dgain in rows if kind == "ptrim"}
    return solved, gtrim_steps, ptrim_table


def figures(results, mags, phases, samples):
    phase_rms, gain_rms, phase_rms_6bit = {}, {}, {}
    for mag in mags:
        for index, freq in enumerate(macro.FREQUENCIES):
            outputs = [results[f"s{phase}_{mag}"][index][1] for phase in phases]
            five_bit = outputs[::2] if not samples else outputs
            phase_rms[mag, freq], gain_rms[mag, freq] = phase_gain_rms(five_bit, 32)
            if not samples:
                phase_rms_6bit[mag, freq] = phase_gain_rms(outputs, 64)[0]
    quadrature, gain_fs = {}, {}
    for index, freq in enumerate(macro.FREQUENCIES):
        full = [results[f"s{phase}_15"][index][1] for phase in FULL_SCALE_STATES.values()]
        quadrature[freq] = abs(quadrature_deg(*iq_vectors(*full)))
        for phase in phases[::1 if samples else 2]:
            gain_fs[phase, freq] = 20 * math.log10(2 * abs(results[f"s{phase}_15"][index][1]))
    out = {
        "phase_rms_deg": worst(phase_rms),
        "gain_rms_db": worst(gain_rms),
        "quadrature_deg": worst(quadrature),
        "gain_fs_db": least(gain_fs),
    }
    if phase_rms_6bit:
        out["phase_rms_6bit_deg"] = worst(phase_rms_6bit)
    return out


def write_states(path, results, table, mags, phases, samples, ptrim, gtrim):
    """Every simulated state with the phase and gain error its figures were taken from.

    phase_code counts 64 steps, so the 32 states are the even codes. The 64-state
    errors are left empty on mismatch samples, which simulate the even codes only.
    """
    errors = {}
    for mag in mags:
        for index in range(len(macro.FREQUENCIES)):
            outputs = [results[f"s{phase}_{mag}"][index][1] for phase in phases]
            five_bit = phases if samples else phases[::2]
            for phase, phase_error, gain_error in zip(five_bit, *state_errors(outputs if samples else outputs[::2], 32)):
                errors[phase, mag, index, 32] = (phase_error, gain_error)
            if not samples:
                for phase, phase_error, gain_error in zip(phases, *state_errors(outputs, 64)):
                    errors[phase, mag, index, 64] = (phase_error, gain_error)

    def cell(key, part):
        return f"{errors[key][part]:.6f}" if key in errors else ""

    lines = [",".join(STATE_COLUMNS)]
    for mag in mags:
        for phase in phases:
            label = f"s{phase}_{mag}"
            words = ",".join(str(word) for word in table[phase, mag])
            for index, (freq, value) in enumerate(results[label]):
                lines.append(f"{label},{phase},{mag},{words},{ptrim},{gtrim},{freq:.6g},{value.real:.10g},"
                             f"{value.imag:.10g},{cell((phase, mag, index, 32), 0)},{cell((phase, mag, index, 32), 1)},"
                             f"{cell((phase, mag, index, 64), 0)},{cell((phase, mag, index, 64), 1)}")
    Path(path).write_text("\n".join(lines) + "\n")


def main():
    try:
        setup, work, table = macro.prepare()
        samples = is_sample(setup)

        solved, gtrim_steps, ptrim_table = production_trim(setup, table, work)
        ptrim, gtrim = solved["ptrim"], solved["gtrim"]

        phases = list(range(0, 64, 2) if samples else range(64))
        points = [(f"s{phase}_{mag}", macro.pin_levels(table[phase, mag], ptrim, gtrim))
                  for mag in TOP_MAGS for phase in phases]
        bench = macro.testbench(setup["header"].read_text(), setup["netlist"])
        bench += macro.bias_nodesets(bench, points[0][1], setup["vdd_dig"], work)
        current = [macro.alter_lines(points[-1][1], setup["vdd_dig"]), ["op", "let icc = -i(vcc) * 1000",
                                                                        'echo "icc_ma = $&icc"']]
        results, log = simulate(bench, points, work, "states", setup["vdd_dig"],
                                extra=[line for group in current for line in group])
        found = figures(results, TOP_MAGS, phases, samples)
        write_states(work / "states.csv", results, table, TOP_MAGS, phases, samples, ptrim, gtrim)
    except (SimulationError, MeasurementError, OSError) as error:
        print(f"states: {error}", file=sys.stderr)
        return 1

    icc = [line for line in log.splitlines() if line.startswith("icc_ma")]
    print(icc[-1] if icc else "icc_ma = nan")
    print(f"ptrim_code = {ptrim}")
    print(f"gtrim_code = {gtrim}")
    print(f"quadrature_raw_deg = {solved['quadrature_raw_deg']:.3f}")
    print(f"iq_gain_raw_db = {solved['iq_gain_raw_db']:.3f}")
    print(f"null_at_trim_db = {solved['null_residual_db']:.2f}")
    print(f"gtrim_low_db = {gtrim_steps[0]:.3f}")
    print(f"gtrim_high_db = {gtrim_steps[7]:.3f}")
    middle = (ptrim_table[7][0] + ptrim_table[8][0]) / 2
    print(f"ptrim_low_deg = {ptrim_table[0][0] - middle:.3f}")
    print(f"ptrim_high_deg = {ptrim_table[15][0] - middle:.3f}")
    code, size = trim.largest_step(ptrim_table)
    print(f"# ptrim largest step from code {code} to {code + 1}")
    print(f"ptrim_step_max_deg = {abs(size):.3f}")
    smallest = min(abs(step) for _, step in trim.steps(ptrim_table))
    print(f"ptrim_step_min_deg = {smallest:.3f}")
    coupling = max(ptrim_table.items(), key=lambda item: abs(item[1][1]))
    print(f"# ptrim gain coupling largest at code {coupling[0]}")
    print(f"ptrim_gain_max_db = {coupling[1][1]:.3f}")
    for name, (where, value) in found.items():
        print(f"# {name} worst at {where}")
        print(f"{name} = {value:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
