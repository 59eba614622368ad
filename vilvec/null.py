"""Null bench: the residual vector with both words zero, relative to full scale, before trim."""

import math
import sys

from vilvec import macro
from vilvec.measure import MeasurementError, iq_vectors, worst
from vilvec.spice import SimulationError, nominal, read_values, run
from vilvec.states import full_scale_points, is_sample, simulate

# bias output devices, each output the sum of its devices' drain currents
BIAS_OUTPUTS = {
    "ib_inbuf": ["xp5a", "xp5b"],
    "ib_vga_i": ["xp6"],
    "ib_vga_q": ["xp7"],
    "ib_driver": ["xp8a", "xp8b"],
}


def current_lines(levels, vdd_dig):
    """Control lines that print the supply current and each bias output at the null state."""
    lines = macro.alter_lines(levels, vdd_dig) + ["op", "let icc = -i(vcc) * 1000", 'echo "icc_ma = $&icc"']
    for output, devices in BIAS_OUTPUTS.items():
        terms = " + ".join(f"abs(@n.xdut.xbias.xcore.{device}.nsg13_hv_pmos[ids])" for device in devices)
        lines += [f"let {output} = ({terms}) * 1e6", f'echo "{output}_ua = $&{output}"']
    return lines


def bias_currents(log):
    values = read_values(log, [f"{output}_ua" for output in BIAS_OUTPUTS])
    return {output: values[f"{output}_ua"] for output in BIAS_OUTPUTS}


def nominal_currents(setup, work, levels):
    """Bias outputs of the nominal circuit at the same corner, the design values a sample is held to."""
    bench = macro.testbench(nominal(setup["header"].read_text()), setup["netlist"])
    deck = bench + "\n".join([".control", *current_lines(levels, setup["vdd_dig"]), ".endc", ".end"]) + "\n"
    return bias_currents(run(deck, work, "null_nominal"))


def main():
    try:
        setup, work, table = macro.prepare()
        bench = macro.testbench(setup["header"].read_text(), setup["netlist"])
        points = full_scale_points(table, macro.PTRIM_RESET, macro.GTRIM_RESET)
        results, log = simulate(bench, points, work, "null", setup["vdd_dig"],
                                extra=current_lines(points[-1][1], setup["vdd_dig"]))
        residual = {}
        for index, freq in enumerate(macro.FREQUENCIES):
            states = [results[label][index][1] for label in ("i_pos", "q_pos", "i_neg", "q_neg")]
            i_vector, q_vector = iq_vectors(*states)
            full_scale = (abs(i_vector) + abs(q_vector)) / 2
            residual[freq] = 20 * math.log10(max(abs(results["null"][index][1]), 1e-30) / full_scale)
        where, value = worst(residual)
        currents = bias_currents(log)
        design = nominal_currents(setup, work, points[-1][1]) if is_sample(setup) else currents
        errors = {name: 100 * (currents[name] / design[name] - 1) for name in currents}
        spread_name, spread = worst({name: abs(error) for name, error in errors.items()})
    except (SimulationError, MeasurementError, OSError) as error:
        print(f"null: {error}", file=sys.stderr)
        return 1
    print([line for line in log.splitlines() if line.startswith("icc_ma")][-1])
    for name in BIAS_OUTPUTS:
        print(f"{name}_ua = {currents[name]:.2f}")
        print(f"# {name}: {errors[name]:+.2f}% against {design[name]:.2f} uA in the nominal circuit")
    print(f"# bias output furthest from its design value: {spread_name}")
    print(f"bias_error_pct = {spread:.3f}")
    print(f"# worst at {where / 1e9:.3f} GHz")
    print(f"residual_db = {value:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
