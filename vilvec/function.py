"""Function bench: production trim, then the whole macro stepped through 32 states by the decoder."""

import subprocess
import sys

import numpy as np

from vilvec import macro
from vilvec.measure import MeasurementError, state_errors, tone
from vilvec.spice import SimulationError, run
from vilvec.states import production_trim

FREQUENCY = 24.125e9
PERIODS = 12
SLOT = 1e-9
FIRST_SLOT = 1
SLOTS = 36
INPUT_PEAK = 0.01
RTL = [str(macro.ROOT / name) for name in ("rtl/vilvec_mag_rom.sv", "rtl/vilvec_decoder.sv", "benches/function_top.sv")]
# d_cosim output order: the module's outputs, each bus from its top bit down
COSIM_OUTPUTS = (["i_sign"] + [f"i_mag{bit}" for bit in reversed(range(7))] + ["q_sign"]
                 + [f"q_mag{bit}" for bit in reversed(range(7))] + [f"ptrim{bit}" for bit in reversed(range(4))]
                 + [f"gtrim{bit}" for bit in reversed(range(3))])


def transient_bench(setup, ptrim, gtrim):
    bench = macro.testbench(setup["header"].read_text(), setup["netlist"], drive="bridge",
                            source=f"sin(0 {INPUT_PEAK / 2} {FREQUENCY})")
    vdd_dig = setup["vdd_dig"]
    digital = " ".join(f"d_{pin}" for pin in COSIM_OUTPUTS)
    analog = " ".join(f"a_{pin}" for pin in COSIM_OUTPUTS)
    stop = (FIRST_SLOT + SLOTS) * SLOT
    lines = [
        "* decoder in Icarus, clocked at 1 GHz, reset released before the first falling edge",
        f"vclock clock_a 0 pulse(0 {vdd_dig} 0.5n 20p 20p 480p 1n)",
        f"vreset reset_a 0 pwl(0 0 0.8n 0 0.82n {vdd_dig})",
        "aclock [clock_a reset_a] [d_clk d_rst_n] to_digital",
        f".model to_digital adc_bridge in_low={vdd_dig / 2} in_high={vdd_dig / 2}",
        f"adecoder [d_clk d_rst_n] [{digital}] decoder",
        '.model decoder d_cosim simulation="ivlng" sim_args=["function_top.vvp"]',
        f"apins [{digital}] [{analog}] to_analog",
        f".model to_analog dac_bridge out_low=0 out_high={vdd_dig} t_rise=20p t_fall=20p",
        "",
        ".options method=gear reltol=1e-4",
        ".control",
        "save v(rf_outp) v(rf_outn) v(src_p) v(src_n) i(vcc) i(vdig) " + " ".join(f"v(a_{pin})" for pin in macro.PINS),
        f"tran 0.5p {stop} 0 1.5p",
        "let out = v(rf_outp) - v(rf_outn)",
        "let in = v(src_p) - v(src_n)",
        "set wr_singlescale",
        "set wr_vecnames",
        "wrdata waves.txt out in " + " ".join(f"v(a_{pin})" for pin in macro.PINS),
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


def measure_states(waves, table, vdd_dig):
    """Output phase relative to the input for each of the 32 states, in phase order."""
    phases = {}
    for slot in range(FIRST_SLOT, FIRST_SLOT + SLOTS):
        end = (slot + 0.48) * SLOT
        if end > waves["time"][-1]:
            break
        phase = state_of_slot(waves, end - 0.01 * SLOT, table, vdd_dig)
        if phase is None or phase in phases:
            continue
        start = end - PERIODS / FREQUENCY
        ratio = (tone(waves["time"], waves["out"], FREQUENCY, start, PERIODS)
                 / tone(waves["time"], waves["in"], FREQUENCY, start, PERIODS))
        phases[phase] = ratio
    return phases


def main():
    try:
        setup, work, table = macro.prepare()
        solved, _, _ = production_trim(setup, table, work)
        subprocess.run(["iverilog", "-g2012", "-o", str(work / "function_top.vvp"),
                        f"-Pfunction_top.PTRIM={solved['ptrim']}", f"-Pfunction_top.GTRIM={solved['gtrim']}", *RTL],
                       check=True)
        log = run(transient_bench(setup, solved["ptrim"], solved["gtrim"]), work, "function", timeout=3000)
        waves = read_waves(work / "waves.txt")
        phases = measure_states(waves, table, setup["vdd_dig"])
    except (SimulationError, MeasurementError, OSError, subprocess.CalledProcessError) as error:
        print(f"function: {error}", file=sys.stderr)
        return 1

    for line in log.splitlines():
        if line.startswith(("supply_mw", "icc_ma")):
            print(line)
    print(f"ptrim_code = {solved['ptrim']}")
    print(f"gtrim_code = {solved['gtrim']}")
    print(f"states_seen = {len(phases)}")
    if len(phases) == 32:
        outputs = [phases[phase] for phase in range(0, 64, 2)]
        errors, gains = state_errors(outputs, 32)
        for phase, error in zip(range(0, 64, 2), errors):
            print(f"# state p={phase}: phase error {error:+.2f} deg, gain error {gains[phase // 2]:+.2f} dB")
        print(f"states_ok = {int(np.sum(np.abs(errors) < 360.0 / 64))}")
        print(f"function_phase_rms_deg = {float(np.sqrt(np.mean(errors ** 2))):.3f}")
    else:
        print(f"# only {len(phases)} of the 32 states appeared on the pins")
        print("states_ok = 0")
    return 0


if __name__ == "__main__":
    sys.exit(main())
