"""Core states bench: the drawn core alone, trimmed, over its 32 full-scale states."""

import sys

from vilvec import macro
from vilvec.measure import MeasurementError, phase_gain_rms, worst
from vilvec.spice import SimulationError
from vilvec.states import production_trim, simulate

# The netlist holds only the core, so the blocks around it come from their schematics.
BLOCKS = ["spice/bias.sp", "spice/inbuf.sp", "spice/driver.sp", "spice/inductor_q10.sp"]
PHASES = range(0, 64, 2)


def main():
    try:
        setup, work, table = macro.prepare()
        solved, _, _ = production_trim(setup, table, work, blocks=BLOCKS)
        points = [(f"s{phase}", macro.pin_levels(table[phase, 15], solved["ptrim"], solved["gtrim"]))
                  for phase in PHASES]
        bench = macro.testbench(setup["header"].read_text(), setup["netlist"], blocks=BLOCKS)
        current = macro.alter_lines(points[-1][1], setup["vdd_dig"]) + [
            "op", "let icc = -i(vcc) * 1000", 'echo "icc_ma = $&icc"']
        results, log = simulate(bench, points, work, "core_states", setup["vdd_dig"], extra=current)
        phase_rms, gain_rms = {}, {}
        for index, freq in enumerate(macro.FREQUENCIES):
            outputs = [results[f"s{phase}"][index][1] for phase in PHASES]
            phase_rms[freq], gain_rms[freq] = phase_gain_rms(outputs, 32)
        phase_where, phase_value = worst(phase_rms)
        gain_where, gain_value = worst(gain_rms)
    except (SimulationError, MeasurementError, OSError) as error:
        print(f"core_states: {error}", file=sys.stderr)
        return 1
    icc = [line for line in log.splitlines() if line.startswith("icc_ma")]
    print(icc[-1] if icc else "icc_ma = nan")
    print(f"ptrim_code = {solved['ptrim']}")
    print(f"gtrim_code = {solved['gtrim']}")
    print(f"# phase_rms worst at {phase_where / 1e9:.3f} GHz, gain_rms at {gain_where / 1e9:.3f} GHz")
    print(f"phase_rms_deg = {phase_value:.4f}")
    print(f"gain_rms_db = {gain_value:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
