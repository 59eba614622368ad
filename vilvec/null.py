"""Null bench: the residual vector with both words zero, relative to full scale, before trim."""

import math
import sys

from vilvec import macro
from vilvec.measure import MeasurementError, iq_vectors, worst
from vilvec.spice import SimulationError
from vilvec.states import full_scale_points, simulate


def main():
    try:
        setup, work, table = macro.prepare()
        bench = macro.testbench(setup["header"].read_text(), setup["netlist"])
        points = full_scale_points(table, macro.PTRIM_RESET, macro.GTRIM_RESET)
        current = macro.alter_lines(points[-1][1], setup["vdd_dig"]) + [
            "op", "let icc = -i(vcc) * 1000", 'echo "icc_ma = $&icc"']
        results, log = simulate(bench, points, work, "null", setup["vdd_dig"], extra=current)
        residual = {}
        for index, freq in enumerate(macro.FREQUENCIES):
            states = [results[label][index][1] for label in ("i_pos", "q_pos", "i_neg", "q_neg")]
            i_vector, q_vector = iq_vectors(*states)
            full_scale = (abs(i_vector) + abs(q_vector)) / 2
            residual[freq] = 20 * math.log10(max(abs(results["null"][index][1]), 1e-30) / full_scale)
        where, value = worst(residual)
    except (SimulationError, MeasurementError, OSError) as error:
        print(f"null: {error}", file=sys.stderr)
        return 1
    print([line for line in log.splitlines() if line.startswith("icc_ma")][-1])
    print(f"# worst at {where / 1e9:.3f} GHz")
    print(f"residual_db = {value:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
