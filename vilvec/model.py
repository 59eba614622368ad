"""Model bench: block parameters at the corner, production trim, then 32 states on the model and the transistors."""

import math
import sys

import numpy as np

from vilvec import macro, model_fit, trim
from vilvec.compression import source_peak
from vilvec.function import read_waves
from vilvec.measure import MeasurementError, tone
from vilvec.spice import (SimulationError, corner, read_complex_blocks, run, transient_op_points,
                          write_spiceinit)
from vilvec.states import simulate, trim_tables

MODULES = ("inbuf", "polyphase", "vga", "driver")
TOP = macro.ROOT / "model/vilvec.sp"
CENTRE = 1
PROBES = {"in": "v(rf_inp) - v(rf_inn)", "buf": "v(xdut.buf_p) - v(xdut.buf_n)",
          "sum": "v(xdut.sum_p) - v(xdut.sum_n)"}
INPUT_CURRENT = "-i(vsrc_p)"
LAW_CODES = (52, 73, 111)
STATES = range(0, 64, 2)

# a linear level, then the input levels around the macro's 1 dB point at every corner
LEVELS_DBM = (-25.0, -12.0, -9.0, -6.0, -3.0)
SETTLE_PERIODS = 2
MEASURED_PERIODS = 2
LEVEL_PERIODS = SETTLE_PERIODS + MEASURED_PERIODS


def osdi_files():
    files = [macro.ROOT / "build/model" / f"{name}.osdi" for name in MODULES]
    missing = [str(path) for path in files if not path.exists()]
    if missing:
        raise SimulationError("model not compiled (make osdi): " + ", ".join(missing))
    return files


def parameter_points(table):
    """Points on the macro: the trim tables, the null, the negative states, each DAC bit and a few codes."""
    reset = (macro.PTRIM_RESET, macro.GTRIM_RESET)
    i_full, q_full = table[0, 15], table[16, 15]
    points = [("null", macro.pin_levels((0, 0, 0, 0), *reset))]
    for code in range(16):
        points.append((f"pi{code}", macro.pin_levels(i_full, code, macro.GTRIM_RESET)))
        points.append((f"pq{code}", macro.pin_levels(q_full, code, macro.GTRIM_RESET)))
    for code in range(8):
        points.append((f"gq{code}", macro.pin_levels(q_full, macro.PTRIM_RESET, code)))
    points.append(("i_neg", macro.pin_levels(table[32, 15], *reset)))
    points.append(("q_neg", macro.pin_levels(table[48, 15], *reset)))
    for code in [1 << bit for bit in range(7)] + list(LAW_CODES):
        points.append((f"ic{code}", macro.pin_levels((0, code, 0, 0), *reset)))
        points.append((f"qc{code}", macro.pin_levels((0, 0, 0, code), *reset)))
    return points


def simulate_probed(bench, points, work, name, vdd_dig):
    """AC of each point with the block probes beside the output; label -> {probe: [(freq, value)]}.

    The points run in one ngspice process, as in the states bench: repeats run
    once and a point whose operating point fails runs again after a reset.
    """
    probes = {"out": "v(rf_outp) - v(rf_outn)", "current": INPUT_CURRENT, **PROBES}

    def control(chosen, fresh):
        lines = [".control", "optran 0 1 1 1n 10n 0", "set wr_singlescale", "set wr_vecnames", "set appendwrite"]
        for label, levels in chosen:
            lines.append(f"echo point {label}")
            if fresh:
                lines.append("reset")
            lines += macro.alter_lines(levels, vdd_dig) + ["ac lin 3 24e9 24.25e9"]
            for probe, expression in probes.items():
                lines += [f"let {label}_{probe} = {expression}", f"wrdata results.txt {label}_{probe}"]
            lines.append("destroy all")
        return lines + [".endc", ".end"]

    first_of = {}
    for label, levels in points:
        first_of.setdefault(tuple(levels[pin] for pin in macro.PINS), label)
    same = {label: first_of[tuple(levels[pin] for pin in macro.PINS)] for label, levels in points}
    every = [label for label, _ in points]
    points = [(label, levels) for label, levels in points if same[label] == label]

    def names(labels):
        return [f"{label}_{probe}" for label in labels for probe in probes]

    def complete(found, labels):
        return [label for label in labels if all(f"{label}_{probe}" in found for probe in probes)]

    results_path = work / "results.txt"
    results_path.unlink(missing_ok=True)
    labels = [label for label, _ in points]
    log = run(bench + "\n".join(control(points, False)) + "\n", work, name, tolerate=True)
    found = read_complex_blocks(results_path, names(labels), partial=True)
    good = set(complete(found, labels)) - transient_op_points(log, labels)
    retry = [point for point in points if point[0] not in good]
    if retry:
        results_path.unlink(missing_ok=True)
        again = run(bench + "\n".join(control(retry, True)) + "\n", work, name + "_retry", tolerate=True)
        retried = [label for label, _ in retry]
        redone = read_complex_blocks(results_path, names(retried), partial=True)
        failed = sorted(set(retried) - (set(complete(redone, retried)) - transient_op_points(again, retried)))
        if failed:
            raise SimulationError(f"{name}: no DC operating point for {', '.join(failed[:5])}")
        found.update(redone)
    print(f"# {name}: {len(every)} points, {len(every) - len(points)} of them repeats, "
          f"{len(retry)} run again from a fresh start")
    keep(work, name)
    return {label: {probe: found[f"{same[label]}_{probe}"] for probe in probes} for label in every}


def keep(work, name):
    """Keep a run's complex results beside its log, since the next run starts a new results file."""
    results = work / "results.txt"
    if results.exists():
        results.replace(work / f"{name}.txt")


def fit(results):
    """Block parameters at the centre frequency from the probed points."""
    def value(label, probe):
        return results[label][probe][CENTRE][1]

    def core(label):
        return value(label, "sum") / value(label, "buf")

    null = core("null")
    i_gains = {code: core(f"ic{code}") - null for code in [1 << bit for bit in range(7)] + list(LAW_CODES)}
    q_gains = {code: core(f"qc{code}") - null for code in [1 << bit for bit in range(7)] + list(LAW_CODES)}
    i_gains[model_fit.FULL_CODE] = core(f"pi{macro.PTRIM_RESET}") - null
    q_gains[model_fit.FULL_CODE] = core(f"pq{macro.PTRIM_RESET}") - null
    q_ratios = {code: (core(f"pq{code}") - null) / (core(f"pi{code}") - null) for code in range(16)}
    trim_gains = {code: core(f"gq{code}") - null for code in range(8)}
    fitted = model_fit.fit_core(i_gains, q_gains, q_ratios, trim_gains, null)

    labels = list(results)
    full_scale = [label for label in labels if label[:2] in ("pi", "pq", "gq")]
    inbuf = model_fit.block_gain([value(label, "buf") for label in labels], [value(label, "in") for label in labels])
    driver = model_fit.block_gain([value(label, "out") for label in full_scale],
                                  [value(label, "sum") for label in full_scale])
    input_rc = model_fit.termination([value(label, "in") for label in labels],
                                     [value(label, "current") for label in labels], macro.FREQUENCIES[CENTRE])
    return fitted, inbuf, driver, input_rc


def production_trim(results):
    """Trim codes from the five states and the tables, all taken from the points at the corner."""
    outputs = {label: data["out"] for label, data in results.items()}
    names = {"i_pos": f"pi{macro.PTRIM_RESET}", "q_pos": f"pq{macro.PTRIM_RESET}", "i_neg": "i_neg",
             "q_neg": "q_neg", "null": "null"}
    measurement = {state: {freq: value for freq, value in outputs[label]} for state, label in names.items()}
    rows = trim_tables(outputs)
    ptrim_table = {code: (dphase, dgain) for kind, code, dphase, dgain in rows if kind == "ptrim"}
    gtrim_table = {code: (dphase, dgain) for kind, code, dphase, dgain in rows if kind == "gtrim"}
    return trim.solve(measurement, ptrim_table, gtrim_table)


def envelope():
    """Half of the source's peak voltage at each level, against time in periods, as PWL pairs.

    Each level starts at a whole period, where the carrier crosses zero.
    """
    pairs = []
    for index, level in enumerate(LEVELS_DBM):
        half = source_peak(level) / 2
        pairs += [(index * LEVEL_PERIODS, half), ((index + 1) * LEVEL_PERIODS, half)]
    return pairs


def window(index, frequency):
    return (index * LEVEL_PERIODS + SETTLE_PERIODS) / frequency, MEASURED_PERIODS


def transient_deck(bench, levels, vdd_dig, name):
    """The full-scale I state at rising input levels in one transient at the centre frequency."""
    frequency = macro.FREQUENCIES[CENTRE]
    steps = ", ".join(f"{time}, {value:.6g}" for time, value in envelope())
    for side in ("p", "n"):
        old = f"rsrc_{side} src_{side} in_{side} 50"
        if bench.count(old) != 1:
            raise SimulationError(f"testbench source line '{old}' not found once")
        bench = bench.replace(old, f"rsrc_{side} drive_{side} in_{side} 50")
    bench += "\n".join([
        "* stepped-level source",
        f"bdrive_p drive_p 0 v = pwl(time * {frequency:.6g}, {steps}) * sin(2 * pi * {frequency:.6g} * time)",
        "bdrive_n drive_n 0 v = -v(drive_p)",
    ]) + "\n"
    stop = (len(LEVELS_DBM) * LEVEL_PERIODS + 0.25) / frequency
    control = [".options method=gear reltol=1e-4", ".control", "set wr_singlescale", "set wr_vecnames"]
    control += macro.alter_lines(levels, vdd_dig)
    control += [f"tran 0.5p {stop:.12g} 0 1p", "let level_out = v(rf_outp) - v(rf_outn)"]
    control += [f"let level_{probe} = {expression}" for probe, expression in PROBES.items()]
    control += [f"wrdata {name}.txt level_in level_buf level_sum level_out", ".endc", ".end"]
    return bench + "\n".join(control) + "\n"


def level_tones(path):
    """Complex fundamental at the input and at each block's output, for each level."""
    waves = read_waves(path)
    missing = [name for name in ("in", "buf", "sum", "out") if f"level_{name}" not in waves]
    if missing:
        raise MeasurementError(f"{path}: no waveform for {', '.join(missing)}")
    frequency = macro.FREQUENCIES[CENTRE]
    tones = []
    for index in range(len(LEVELS_DBM)):
        start, periods = window(index, frequency)
        tones.append({name: tone(waves["time"], waves[f"level_{name}"], frequency, start, periods)
                      for name in ("in", "buf", "sum", "out")})
    return tones


def compression(bench, levels, work, name, vdd_dig):
    """AM-AM and AM-PM of the input buffer and the driver at the levels they see in the macro."""
    (work / f"{name}.txt").unlink(missing_ok=True)
    run(transient_deck(bench, levels, vdd_dig, name), work, name, timeout=1800)
    tones = level_tones(work / f"{name}.txt")
    inbuf = model_fit.fit_compression([abs(level["in"]) for level in tones],
                                      [level["buf"] / level["in"] for level in tones])
    driver = model_fit.fit_compression([abs(level["sum"]) for level in tones],
                                       [level["out"] / level["sum"] for level in tones])
    return inbuf, driver, tones


def parameter_text(values):
    return " ".join(f"{name}={value:.9g}" for name, value in values.items())


def main():
    try:
        setup = corner()
        work = setup["dir"]
        write_spiceinit(work, extra_osdi=osdi_files())
        table = macro.decoder_table(work)
        header = setup["header"].read_text()
        transistors = macro.testbench(header, setup["netlist"])

        results = simulate_probed(transistors, parameter_points(table), work, "model_blocks", setup["vdd_dig"])
        solved = production_trim(results)
        fitted, inbuf, driver, input_rc = fit(results)
        values = model_fit.model_parameters(fitted, inbuf, driver, input_rc)
        full_scale = macro.pin_levels(table[0, 15], macro.PTRIM_RESET, macro.GTRIM_RESET)
        inbuf_law, driver_law, tones_t = compression(transistors, full_scale, work, "transistor_levels",
                                                     setup["vdd_dig"])
        for prefix, law in (("in", inbuf_law), ("d", driver_law)):
            values.update({f"{prefix}_sat": law["a_sat"], f"{prefix}_n": law["n"], f"{prefix}_alpha": law["alpha"],
                           f"{prefix}_beta": law["beta"]})
        (work / "model_parameters.txt").write_text("".join(f"{name} = {value:.9g}\n"
                                                           for name, value in values.items()))

        ptrim, gtrim = solved["ptrim"], solved["gtrim"]
        points = [(f"s{phase}", macro.pin_levels(table[phase, 15], ptrim, gtrim)) for phase in STATES]
        model = macro.testbench(header, None, top=TOP, parameters=parameter_text(values))
        on_model, _ = simulate(model, points, work, "model_states", setup["vdd_dig"])
        keep(work, "model_states")
        run(transient_deck(model, full_scale, setup["vdd_dig"], "model_levels"), work, "model_levels", timeout=600)
        tones_m = level_tones(work / "model_levels.txt")
        current = macro.alter_lines(points[0][1], setup["vdd_dig"]) + ["op", "let icc = -i(vcc) * 1000",
                                                                        'echo "icc_ma = $&icc"']
        on_transistors, log = simulate(transistors, points, work, "transistor_states", setup["vdd_dig"],
                                       extra=current)
        keep(work, "transistor_states")

        figures = {}
        for index, freq in enumerate(macro.FREQUENCIES):
            outputs_t = [on_transistors[label][index][1] for label, _ in points]
            outputs_m = [on_model[label][index][1] for label, _ in points]
            figures[freq] = model_fit.agreement(outputs_t, outputs_m)
        offset = {freq: on_model["s0"][index][1] / on_transistors["s0"][index][1]
                  for index, freq in enumerate(macro.FREQUENCIES)}
    except (SimulationError, MeasurementError, OSError) as error:
        print(f"model: {error}", file=sys.stderr)
        return 1

    icc = [line for line in log.splitlines() if line.startswith("icc_ma")]
    print(icc[-1] if icc else "icc_ma = nan")
    print(f"ptrim_code = {ptrim}")
    print(f"gtrim_code = {gtrim}")
    print(f"trim_in_range = {int(solved['in_range'])}")
    print(f"quadrature_raw_deg = {solved['quadrature_raw_deg']:.3f}")
    print(f"iq_gain_raw_db = {solved['iq_gain_raw_db']:.3f}")

    print("# fitted parameters at 24.125 GHz")
    for name, value in values.items():
        print(f"model_{name} = {value:.6g}")
    for side in ("i", "q"):
        vga = fitted[f"vga_{side}"]
        print(f"# vga_{side} law fit: worst {vga['gain_residual_db']:.3f} dB, {vga['phase_residual_deg']:.3f} deg")
    polyphase = fitted["polyphase"]
    print(f"# polyphase fit at the trim code {ptrim}: {polyphase['gain_residual_db'][ptrim]:+.3f} dB, "
          f"{polyphase['phase_residual_deg'][ptrim]:+.3f} deg; worst code "
          f"{max(abs(v) for v in polyphase['phase_residual_deg'].values()):.3f} deg")
    trim_fit = fitted["gain_trim"]
    print(f"# gain trim fit: worst {trim_fit['gain_residual_db']:.3f} dB, {trim_fit['phase_residual_deg']:.3f} deg")

    for name, law in (("inbuf", inbuf_law), ("driver", driver_law)):
        print(f"# {name} at the top level: {law['top_compression_db']:.3f} dB, {law['top_phase_deg']:+.2f} deg; "
              f"law fit worst {law['am_residual_db']:.3f} dB, {law['pm_residual_deg']:.3f} deg")
    print("# level dBm: transistors compression dB, phase deg; model compression dB, phase deg (input to output)")
    level_am, level_pm = [], []
    for level, t_level, m_level in zip(LEVELS_DBM, tones_t, tones_m):
        t_gain = (t_level["out"] / t_level["in"]) / (tones_t[0]["out"] / tones_t[0]["in"])
        m_gain = (m_level["out"] / m_level["in"]) / (tones_m[0]["out"] / tones_m[0]["in"])
        level_am.append(abs(20 * math.log10(abs(m_gain / t_gain))))
        level_pm.append(abs(math.degrees(np.angle(m_gain / t_gain))))
        print(f"# {level:+.0f}: {-20 * math.log10(abs(t_gain)):.3f} {math.degrees(np.angle(t_gain)):+.2f}; "
              f"{-20 * math.log10(abs(m_gain)):.3f} {math.degrees(np.angle(m_gain)):+.2f}")
    print(f"am_agreement_db = {max(level_am):.3f}")
    print(f"pm_agreement_deg = {max(level_pm):.3f}")

    print("# state: transistors phase deg, gain dB; model phase deg, gain dB (24.125 GHz, against state 0)")
    reference_t, reference_m = on_transistors["s0"][CENTRE][1], on_model["s0"][CENTRE][1]
    for label, _ in points:
        t = on_transistors[label][CENTRE][1] / reference_t
        m = on_model[label][CENTRE][1] / reference_m
        print(f"# {label}: {math.degrees(np.angle(t)):+8.2f} {20 * math.log10(abs(t)):+7.3f}; "
              f"{math.degrees(np.angle(m)):+8.2f} {20 * math.log10(abs(m)):+7.3f}")

    phase_freq = max(figures, key=lambda freq: figures[freq][0])
    gain_freq = max(figures, key=lambda freq: figures[freq][2])
    print(f"# phase agreement worst at state s{list(STATES)[figures[phase_freq][1]]}, {phase_freq / 1e9:.3f} GHz")
    print(f"phase_agreement_deg = {figures[phase_freq][0]:.4f}")
    print(f"# gain agreement worst at state s{list(STATES)[figures[gain_freq][3]]}, {gain_freq / 1e9:.3f} GHz")
    print(f"gain_agreement_db = {figures[gain_freq][2]:.4f}")
    print("# state 0, model against transistors, at 24.125 GHz")
    print(f"gain_offset_db = {20 * math.log10(abs(offset[macro.FREQUENCIES[CENTRE]])):.3f}")
    print(f"phase_offset_deg = {math.degrees(np.angle(offset[macro.FREQUENCIES[CENTRE]])):.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
