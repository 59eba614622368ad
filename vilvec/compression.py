"""Compression bench: the full-scale state at rising input levels, in transient."""

import math
import sys

import numpy as np

from vilvec import macro
from vilvec.function import read_waves
from vilvec.measure import MeasurementError, tone
from vilvec.netlist import devices
from vilvec.spice import SimulationError, read_values, run

LEVELS_DBM = [-40.0] + [float(level) for level in range(-29, -3, 3)]
PERIODS = 24
MEASURED_PERIODS = 12
SOURCE_OHMS = 100.0
LOAD_OHMS = 100.0
DRIVER_TAIL = "xdut.xdriver.tail"


def source_peak(level_dbm):
    """Open-circuit differential peak voltage of a 100 ohm source with this available power."""
    return math.sqrt(8 * SOURCE_OHMS * 1e-3 * 10 ** (level_dbm / 10))


def output_dbm(peak):
    return 10 * math.log10(abs(peak) ** 2 / (2 * LOAD_OHMS) / 1e-3)


def output_p1db(input_dbm, output_levels_dbm):
    """Output 1 dB compression point from a level sweep whose first point is linear.

    The sweep must reach at least 3 dB of input past the compression point.
    """
    pin = np.asarray(input_dbm, dtype=float)
    pout = np.asarray(output_levels_dbm, dtype=float)
    if pin.size < 5 or pin.size != pout.size or not np.all(np.isfinite(pout)):
        raise MeasurementError("compression: at least five finite levels are needed")
    if np.any(np.diff(pin) <= 0):
        raise MeasurementError("compression: input levels must rise")
    compression = (pout[0] - pin[0]) - (pout - pin)
    above = np.nonzero(compression >= 1.0)[0]
    if above.size == 0:
        raise MeasurementError(f"compression: only {compression.max():.2f} dB at the highest level")
    k = above[0]
    if k == 0:
        raise MeasurementError("compression: the lowest level is already compressed")
    fraction = (1.0 - compression[k - 1]) / (compression[k] - compression[k - 1])
    pin_1db = pin[k - 1] + fraction * (pin[k] - pin[k - 1])
    if pin[-1] < pin_1db + 3.0:
        raise MeasurementError("compression: the sweep stops less than 3 dB past compression")
    return pin_1db + (pout[0] - pin[0]) - 1.0


def deck(setup, table, npn):
    bench = macro.testbench(setup["header"].read_text(), setup["netlist"],
                            source=f"sin(0 0.001 {macro.FREQUENCIES[0]})")
    levels = macro.pin_levels(table[0, 15], macro.PTRIM_RESET, macro.GTRIM_RESET)
    control = [".options method=gear reltol=1e-4", ".control", "set wr_singlescale", "set wr_vecnames",
               "set appendwrite"]
    control += macro.alter_lines(levels, setup["vdd_dig"])
    control += ["op", "let icc_ma = -i(vcc) * 1000", 'echo "icc_ma = $&icc_ma"',
                f"let tail_v = v({DRIVER_TAIL})", 'echo "tail_v = $&tail_v"']
    for f_index, freq in enumerate(macro.FREQUENCIES):
        for l_index, level in enumerate(LEVELS_DBM):
            half = source_peak(level) / 2
            stop = (PERIODS + 0.5) / freq
            control += [
                f"alter @vsrc_p[sin] = [ 0 {half:.6g} {freq:.6g} ]",
                f"alter @vsrc_n[sin] = [ 0 {-half:.6g} {freq:.6g} ]",
                f"tran 0.5p {stop:.6g} 0 1p",
                f"let out_{f_index}_{l_index} = v(rf_outp) - v(rf_outn)",
                f"let in_{f_index}_{l_index} = v(src_p) - v(src_n)",
                f"wrdata waves_{f_index}_{l_index}.txt out_{f_index}_{l_index} in_{f_index}_{l_index}",
            ]
            if l_index == len(LEVELS_DBM) - 1:
                for n, (path, nodes) in enumerate(npn):
                    collector, emitter = (f"v({node})" if node != "0" else "0" for node in (nodes[0], nodes[2]))
                    control.append(f"let vce{n} = vecmax({collector} - {emitter})")
                    control.append(f'echo "vce_{f_index}_{n} = $&vce{n}"')
    control += [".endc", ".end"]
    return bench + "\n".join(control) + "\n"


def main():
    try:
        setup, work, table = macro.prepare()
        text = "\n".join(open(path).read() for path in
                         (setup["netlist"], macro.ROOT / "spice/core.sp", macro.ROOT / "spice/vilvec.sp"))
        pins = ["rf_inp", "rf_inn", "rf_outp", "rf_outn", *macro.PINS, "vcc", "vdd_dig", "0"]
        npn = devices(text, "vilvec", "xdut", pins, "npn13g2")
        if not npn:
            raise SimulationError("no npn13G2 found in the macro")
        for stale in work.glob("waves_*.txt"):
            stale.unlink()
        log = run(deck(setup, table, npn), work, "compression", timeout=3000)
        values = read_values(log, ["icc_ma", "tail_v"])
        vce = read_values(log, [f"vce_{f}_{n}" for f in range(len(macro.FREQUENCIES)) for n in range(len(npn))])
        p1db = {}
        for f_index, freq in enumerate(macro.FREQUENCIES):
            outputs = []
            for l_index in range(len(LEVELS_DBM)):
                waves = read_waves(work / f"waves_{f_index}_{l_index}.txt")
                start = (PERIODS - MEASURED_PERIODS) / freq
                outputs.append(output_dbm(tone(waves["time"], waves[f"out_{f_index}_{l_index}"], freq, start,
                                               MEASURED_PERIODS)))
            p1db[freq] = output_p1db(LEVELS_DBM, outputs)
            print(f"# {freq / 1e9:.3f} GHz: gain {outputs[0] - LEVELS_DBM[0]:.2f} dB, output P1dB {p1db[freq]:.2f} dBm")
    except (SimulationError, MeasurementError, OSError) as error:
        print(f"compression: {error}", file=sys.stderr)
        return 1

    worst_vce = max(vce.items(), key=lambda item: item[1])
    device = npn[int(worst_vce[0].split("_")[2])][0]
    print(f"icc_ma = {values['icc_ma']:.3f}")
    print(f"tail_v = {values['tail_v']:.3f}")
    print(f"# largest Vce in {device}")
    print(f"vce_max_v = {worst_vce[1]:.4f}")
    print(f"op1db_dbm = {min(p1db.values()):.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
