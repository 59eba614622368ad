"""Function bench: production trim, then the whole macro stepped through 32 states by the decoder."""

import subprocess
import sys

import numpy as np

from vilvec import macro
from vilvec.measure import MeasurementError, state_errors, tone, worst
from vilvec.spice import SimulationError, run
from vilvec.states import production_trim, simulate

FREQUENCY = 24.125e9
PERIODS = 12
SLOT = 1e-9
FIRST_SLOT = 1
SLOTS = 36
INPUT_PEAK = 0.01
MAX_STEP = 1e-12
RTL = [str(macro.ROOT / name) for name in ("rtl/vilvec_mag_rom.sv", "rtl/vilvec_decoder.sv", "benches/function_top.sv")]
# d_cosim output order: the module's outputs, each bus from its top bit down
COSIM_OUTPUTS = (["i_sign"] + [f"i_mag{bit}" for bit in reversed(range(7))] + ["q_sign"]
                 + [f"q_mag{bit}" for bit in reversed(range(7))] + [f"ptrim{bit}" for bit in reversed(range(4))]
                 + [f"gtrim{bit}" for bit in reversed(range(3))])
STATE_PINS = [pin for pin in macro.PINS if pin.startswith(("i_", "q_"))]


def transient_bench(setup, ptrim, gtrim):
    bench = macro.testbench(setup["header"].read_text(), setup["netlist"], drive="bridge",
                            source=f"sin(0 {INPUT_PEAK / 2} {FREQUENCY})")
    vdd_dig = setup["vdd_dig"]
    digital = " ".join(f"d_{pin}" for pin in COSIM_OUTPUTS)
    analog = " ".join(f"a_{pin}" if pin in STATE_PINS else f"t_{pin}" for pin in COSIM_OUTPUTS)
    levels = macro.pin_levels((0, 0, 0, 0), ptrim, gtrim)
    held = [f"va_{pin} a_{pin} 0 dc {vdd_dig if levels[pin] else 0}" for pin in macro.PINS if pin not in STATE_PINS]
    held += [f"rt_{pin} t_{pin} 0 1meg" for pin in macro.PINS if pin not in STATE_PINS]
    stop = (FIRST_SLOT + SLOTS) * SLOT
    pins = " ".join([f"v(a_{pin})" for pin in macro.PINS] + [f"v(t_{pin})" for pin in macro.PINS if pin not in STATE_PINS])
    lines = [
        "* decoder in Icarus, clocked at 1 GHz, reset released before the first falling edge",
        "* The clock is high for only 0.1 ns, because the simulator's step shrinks at each clock edge and",
        "* the 24 GHz phase moves with the step, so both edges fall where the state is still settling.",
        f"vclock clock_a 0 pulse(0 {vdd_dig} 0.5n 20p 20p 80p 1n)",
        f"vreset reset_a 0 pwl(0 0 0.8n 0 0.82n {vdd_dig})",
        "* The trim pins are held at the solved codes from the operating point on, because a gain trim",
        "* step moves the DAC gate line for tens of ns. The decoder's own trim outputs end on t_ nodes.",
        *held,
        "aclock [clock_a reset_a] [d_clk d_rst_n] to_digital",
        f".model to_digital adc_bridge in_low={vdd_dig / 2} in_high={vdd_dig / 2}",
        f"adecoder [d_clk d_rst_n] [{digital}] decoder",
        '.model decoder d_cosim simulation="ivlng" sim_args=["function_top.vvp"]',
        f"apins [{digital}] [{analog}] to_analog",
        f".model to_analog dac_bridge out_low=0 out_high={vdd_dig} t_rise=20p t_fall=20p",
        "",
        "* The XSPICE devices above make ngspice cut trtol from 7 to 1 for the whole circuit, which held",
        "* the step near 0.7 ps on the carrier and rejected a fifth of all steps. xtrtol puts back 7, so",
        "* the step stays at its 1 ps limit, where the trapezoidal rule is within 0.01 deg of a converged run.",
        ".options method=trap reltol=1e-4",
        ".control",
        "set xtrtol=7",
        "save v(rf_outp) v(rf_outn) v(src_p) v(src_n) i(vcc) i(vdig) " + pins,
        f"tran 0.5p {stop} 0 {MAX_STEP:g}",
        "let out = v(rf_outp) - v(rf_outn)",
        "let in = v(src_p) - v(src_n)",
        "set wr_singlescale",
        "set wr_vecnames",
        "wrdata waves.txt out in " + pins,
        f"meas tran icc avg i(vcc) from={FIRST_SLOT * SLOT} to={stop}",
        f"meas tran idig avg i(vdig) from={FIRST_SLOT * SLOT} to={stop}",
        f"let supply = -(icc * {setup['vdd']} + idig * {vdd_dig}) * 1000",
        'echo "supply_mw = $&supply"',
        "let icc_ma = -icc * 1000",
        'echo "icc_ma = $&icc_ma"',
        ".endc",
        ".end",
    ]
    return bench + "\n".join(lines) + "\n"


def read_waves(path):
    try:
        with open(path) as handle:
            names = handle.readline().split()
            data = np.loadtxt(handle)
    except ValueError as error:
        raise MeasurementError(f"{path}: {error}") from None
    if data.ndim != 2 or data.shape[1] != len(names) or names[0] != "time":
        raise MeasurementError(f"{path}: unreadable waveform file")
    return {name: data[:, index] for index, name in enumerate(names)}


def state_of_slot(waves, when, table, vdd_dig):
    """The five-bit phase code whose words sit on the pins at this time, or None."""
    index = np.searchsorted(waves["time"], when)
    levels = {pin: waves[f"v(a_{pin})"][index] > vdd_dig / 2 for pin in macro.PINS}
    word = (int(levels["i_sign"]), sum(levels[f"i_mag{bit}"] << bit for bit in range(7)),
            int(levels["q_sign"]), sum(levels[f"q_mag{bit}"] << bit for bit in range(7)))
    for phase in range(0, 64, 2):
        if table[phase, 15] == word:
            return phase
    return None


def state_windows(waves, table, vdd_dig):
    """Measuring window (start, stop) and output relative to the input of each of the 32 states."""
    windows = {}
    for slot in range(FIRST_SLOT, FIRST_SLOT + SLOTS):
        end = (slot + 0.48) * SLOT
        if end > waves["time"][-1]:
            break
        phase = state_of_slot(waves, end - 0.01 * SLOT, table, vdd_dig)
        if phase is None or phase in windows:
            continue
        start = end - PERIODS / FREQUENCY
        ratio = (tone(waves["time"], waves["out"], FREQUENCY, start, PERIODS)
                 / tone(waves["time"], waves["in"], FREQUENCY, start, PERIODS))
        windows[phase] = (start, end, ratio)
    return windows


def measure_states(waves, table, vdd_dig):
    """Output phase relative to the input for each of the 32 states, in phase order."""
    return {phase: ratio for phase, (_, _, ratio) in state_windows(waves, table, vdd_dig).items()}


def word_change(waves, before, vdd_dig):
    """Time of the last word change on the state pins before a time.

    The pins of one change cross within a few ps of each other, so the change is
    the first crossing of the last group that lies within a quarter slot.
    """
    times = waves["time"]
    crossings = []
    for pin in STATE_PINS:
        high = waves[f"v(a_{pin})"] > vdd_dig / 2
        edges = np.flatnonzero(high[1:] != high[:-1]) + 1
        crossings += [times[index] for index in edges if times[index] <= before]
    if not crossings:
        raise MeasurementError(f"no word change on the pins before {before:g} s")
    crossings.sort(reverse=True)
    change = crossings[0]
    for when in crossings[1:]:
        if change - when > SLOT / 4:
            break
        change = when
    return change


def sliding_ratio(times, output, source, frequency, start, stop):
    """Output over input at one frequency, over a one-period window ending at each time from start to stop."""
    times = np.asarray(times, dtype=float)
    period = 1.0 / frequency
    if times.size < 2 or not (np.all(np.isfinite(output)) and np.all(np.isfinite(source))):
        raise MeasurementError("waveform: too short or not finite")
    if start - period < times[0] or stop > times[-1] * (1 + 1e-12) or stop <= start:
        raise MeasurementError(f"sliding window {start:g} to {stop:g} s lies outside the waveform")
    points = 64
    step = period / points
    grid = start - period + step * np.arange(int(round((stop - start) / step)) + points + 1)
    rotation = np.exp(-2j * np.pi * frequency * grid)
    sums = []
    for values in (output, source):
        product = np.interp(grid, times, values) * rotation
        total = np.concatenate(([0], np.cumsum(product)))
        sums.append(total[points + 1:] - total[1:-points])
    return grid[points:], sums[0] / sums[1]


def settling(ends, ratios, reference, change, phase_tolerance=0.5, gain_tolerance=0.1):
    """Time from the change until the ratio stays within tolerance of the reference to the last window."""
    ratios = np.asarray(ratios, dtype=complex)
    if ratios.size == 0 or not np.all(np.isfinite(ratios)) or np.any(ratios == 0) or reference == 0:
        raise MeasurementError("settling: no usable windows")
    relative = ratios / reference
    outside = ((np.abs(np.angle(relative, deg=True)) > phase_tolerance)
               | (np.abs(20 * np.log10(np.abs(relative))) > gain_tolerance))
    if not outside.any():
        return max(ends[0] - change, 0.0)
    last = np.flatnonzero(outside)[-1]
    if last == len(ends) - 1:
        return ends[-1] - change
    return ends[last + 1] - change


def common_offset(transient, ac):
    """Mean ratio of transient to AC over the states: circular mean phase, mean gain in dB."""
    if sorted(transient) != sorted(ac) or not transient:
        raise MeasurementError("transient and AC states differ")
    ratios = np.array([transient[key] / ac[key] for key in sorted(transient)], dtype=complex)
    if not np.all(np.isfinite(ratios)) or np.any(ratios == 0):
        raise MeasurementError("transient or AC value that is not usable")
    phase = np.angle(np.mean(np.exp(1j * np.angle(ratios))))
    gain_db = np.mean(20 * np.log10(np.abs(ratios)))
    return 10 ** (gain_db / 20) * np.exp(1j * phase)


def settling_figures(waves, windows, ac, vdd_dig):
    """Settling time and largest transient-against-AC phase in the measuring window, for each state.

    windows maps a state to its measuring window (start, stop) and its complex
    output over that window, ac maps it to the AC output. The integration method
    shifts every state alike by a few degrees at 24 GHz, so the mean ratio over
    the states is removed before either figure is taken.
    """
    offset = common_offset({key: value for key, (_, _, value) in windows.items()}, ac)
    settle, difference = {}, {}
    for key, (start, stop, _) in windows.items():
        reference = ac[key] * offset
        change = word_change(waves, start, vdd_dig)
        ends, ratios = sliding_ratio(waves["time"], waves["out"], waves["in"], FREQUENCY, change, stop)
        settle[key] = settling(ends, ratios, reference, change)
        inside = ends >= start + 1 / FREQUENCY
        if not inside.any():
            raise MeasurementError(f"measuring window of p={key} is shorter than one period")
        difference[key] = float(np.max(np.abs(np.angle(ratios[inside] / reference, deg=True))))
    return settle, difference


def ac_states(setup, table, work, ptrim, gtrim):
    """AC output of the 32 states at the corner and trim, on the same circuit text."""
    bench = macro.testbench(setup["header"].read_text(), setup["netlist"])
    points = [(f"f{phase}", macro.pin_levels(table[phase, 15], ptrim, gtrim)) for phase in range(0, 64, 2)]
    results, _ = simulate(bench, points, work, "function_ac", setup["vdd_dig"])
    ac = {}
    for phase in range(0, 64, 2):
        found = [value for freq, value in results[f"f{phase}"] if abs(freq - FREQUENCY) < 1e3]
        if len(found) != 1:
            raise MeasurementError(f"no AC result at {FREQUENCY:g} Hz for p={phase}")
        ac[phase] = found[0]
    return ac


def main():
    try:
        setup, work, table = macro.prepare()
        solved, _, _ = production_trim(setup, table, work)
        ptrim, gtrim = solved["ptrim"], solved["gtrim"]
        subprocess.run(["iverilog", "-g2012", "-o", str(work / "function_top.vvp"),
                        f"-Pfunction_top.PTRIM={ptrim}", f"-Pfunction_top.GTRIM={gtrim}", *RTL], check=True)
        log = run(transient_bench(setup, ptrim, gtrim), work, "function", timeout=3000)
        waves = read_waves(work / "waves.txt")
        windows = state_windows(waves, table, setup["vdd_dig"])
        ac = ac_states(setup, table, work, ptrim, gtrim)
        settle, difference = settling_figures(waves, windows, {phase: ac[phase] for phase in windows},
                                              setup["vdd_dig"])
        decoder_trims = [int(waves[f"v(t_{pin})"][-1] > setup["vdd_dig"] / 2) for pin in macro.PINS
                         if pin not in STATE_PINS]
    except (SimulationError, MeasurementError, OSError, KeyError, subprocess.CalledProcessError) as error:
        print(f"function: {error}", file=sys.stderr)
        return 1

    held = macro.pin_levels((0, 0, 0, 0), ptrim, gtrim)
    if decoder_trims != [held[pin] for pin in macro.PINS if pin not in STATE_PINS]:
        print("function: the decoder's trim outputs differ from the held trim pins", file=sys.stderr)
        return 1
    phases = {phase: ratio for phase, (_, _, ratio) in windows.items()}
    for line in log.splitlines():
        if line.startswith(("supply_mw", "icc_ma")):
            print(line)
    print(f"ptrim_code = {ptrim}")
    print(f"gtrim_code = {gtrim}")
    print(f"states_seen = {len(phases)}")
    if len(phases) == 32:
        outputs = [phases[phase] for phase in range(0, 64, 2)]
        errors, gains = state_errors(outputs, 32)
        for phase, error in zip(range(0, 64, 2), errors):
            print(f"# state p={phase}: phase error {error:+.2f} deg, gain error {gains[phase // 2]:+.2f} dB, "
                  f"settled after {settle[phase] * 1e9:.3f} ns, {difference[phase]:.2f} deg from AC")
        print(f"states_ok = {int(np.sum(np.abs(errors) < 360.0 / 64))}")
        print(f"function_phase_rms_deg = {float(np.sqrt(np.mean(errors ** 2))):.3f}")
        ac_errors, _ = state_errors([ac[phase] for phase in range(0, 64, 2)], 32)
        print(f"ac_phase_rms_deg = {float(np.sqrt(np.mean(ac_errors ** 2))):.3f}")
    else:
        print(f"# only {len(phases)} of the 32 states appeared on the pins")
        print("states_ok = 0")
    where, value = worst(settle)
    print(f"# slowest state p={where}")
    print(f"settle_ns = {value * 1e9:.3f}")
    where, value = worst(difference)
    print(f"# furthest from AC p={where}")
    print(f"transient_ac_deg = {value:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
