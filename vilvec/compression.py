"""Compression bench: the full-scale state at rising input levels, in transient."""

import math
import sys
from pathlib import Path

import numpy as np

from vilvec import macro
from vilvec.function import read_waves
from vilvec.measure import MeasurementError, tone, worst
from vilvec.netlist import devices, require_all
from vilvec.spice import SimulationError, read_values, run

# The first level is linear, the rest bracket the knee in 2 dB steps, which
# read P1dB within about 0.2 dB, and end 3 dB or more past it.
# The top level is the one the Vce row is judged at.
LEVELS_DBM = (-30.0, -15.0, -13.0, -11.0, -9.0, -7.0, -5.0, -3.0, -1.0)
SETTLE_PERIODS = 3
MEASURED_PERIODS = 4
LEVEL_PERIODS = SETTLE_PERIODS + MEASURED_PERIODS
SOURCE_OHMS = 100.0
LOAD_OHMS = 100.0
VCE_LIMIT = 1.5
DRIVER_TAIL = "xdut.xdriver.tail"
BLOCKS = ("xbias", "xinbuf", "xcore", "xdriver")
CORE_SCHEMATIC = ("spice/core.sp", "spice/polyphase.sp", "spice/vga.sp")

# stage name and the differential node at its output, in signal order
STAGES = (
    ("inbuf", "v(xdut.buf_p) - v(xdut.buf_n)"),
    ("core", "v(xdut.sum_p) - v(xdut.sum_n)"),
    ("driver", "v(rf_outp) - v(rf_outn)"),
)
FOLLOWERS = {
    "follower_p": "xdut.xinbuf.xqfollowp",
    "follower_n": "xdut.xinbuf.xqfollown",
    "sink_p": "xdut.xinbuf.xqsinkp",
    "sink_n": "xdut.xinbuf.xqsinkn",
}


def source_peak(level_dbm):
    """Open-circuit differential peak voltage of a 100 ohm source with this available power."""
    return math.sqrt(8 * SOURCE_OHMS * 1e-3 * 10 ** (level_dbm / 10))


def output_dbm(peak):
    return 10 * math.log10(abs(peak) ** 2 / (2 * LOAD_OHMS) / 1e-3)


def _sweep(input_dbm, output_levels_dbm):
    pin = np.asarray(input_dbm, dtype=float)
    pout = np.asarray(output_levels_dbm, dtype=float)
    if pin.size < 5 or pin.size != pout.size or not np.all(np.isfinite(pout)) or not np.all(np.isfinite(pin)):
        raise MeasurementError("compression: at least five finite levels are needed")
    if np.any(np.diff(pin) <= 0):
        raise MeasurementError("compression: input levels must rise")
    return pin, pout


def input_p1db(input_dbm, output_levels_dbm):
    """Input level at 1 dB of compression, from a sweep whose first point is linear.

    The sweep must reach at least 3 dB of input past the compression point.
    """
    pin, pout = _sweep(input_dbm, output_levels_dbm)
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
    return float(pin_1db)


def output_p1db(input_dbm, output_levels_dbm):
    """Output 1 dB compression point, with the same conditions as input_p1db."""
    pin, pout = _sweep(input_dbm, output_levels_dbm)
    return input_p1db(pin, pout) + (pout[0] - pin[0]) - 1.0


def at_level(input_dbm, values, level_dbm):
    """A figure taken at each input level, interpolated to one level inside the sweep."""
    pin = np.asarray(input_dbm, dtype=float)
    values = np.asarray(values, dtype=float)
    if pin.size < 2 or pin.size != values.size or not np.all(np.isfinite(values)):
        raise MeasurementError("interpolation: levels and values differ or are not finite")
    if np.any(np.diff(pin) <= 0):
        raise MeasurementError("interpolation: input levels must rise")
    if not pin[0] <= level_dbm <= pin[-1]:
        raise MeasurementError(f"interpolation: {level_dbm:.2f} dBm lies outside the sweep")
    return float(np.interp(level_dbm, pin, values))


def stage_compression(input_dbm, node_db, level_dbm):
    """Compression of each stage alone at one input level.

    node_db maps each stage, in signal order, to the level in dB at its output
    for every input level (any fixed reference). A stage's gain is its output
    over the previous stage's output, the first stage's over the input. Its
    compression is its gain at the lowest level less its gain at level_dbm, so
    the stages add up to the compression of the last node.
    """
    pin = np.asarray(input_dbm, dtype=float)
    if not node_db:
        raise MeasurementError("stage compression: no stages")
    previous = pin
    result = {}
    for name, levels in node_db.items():
        levels = np.asarray(levels, dtype=float)
        if levels.size != pin.size or not np.all(np.isfinite(levels)):
            raise MeasurementError(f"stage compression: {name} has no finite level for every input level")
        gain = levels - previous
        result[name] = at_level(pin, gain[0] - gain, level_dbm)
        previous = levels
    return result


def harmonics(times, values, frequency, start, periods):
    """DC, and peak amplitudes of the fundamental and the second harmonic, over whole periods."""
    times = np.asarray(times, dtype=float)
    values = np.asarray(values, dtype=float)
    first = abs(tone(times, values, frequency, start, periods))
    second = abs(tone(times, values, 2 * frequency, start, 2 * periods))
    stop = start + periods / frequency
    points = 64 * int(periods)
    grid = start + np.arange(points) * (stop - start) / points
    dc = float(np.mean(np.interp(grid, times, values)))
    return dc, first, second


def largest_by_block(vce, paths):
    """Largest Vce of each block and the device that has it.

    vce maps "vce_<frequency>_<device>" to a peak, and paths[device] is the
    device's instance path, whose second part names its block.
    """
    peaks = {}
    for key, value in vce.items():
        path = paths[int(key.split("_")[2])]
        block = path.split(".")[1]
        if not math.isfinite(value):
            raise MeasurementError(f"Vce of {path} is not finite")
        if block not in peaks or value > peaks[block][1]:
            peaks[block] = (path, value)
    if not peaks:
        raise MeasurementError("no Vce figures")
    return peaks


def envelope(levels_dbm):
    """Half of the source's peak voltage at each level, against time in periods, as PWL pairs."""
    pairs = []
    for index, level in enumerate(levels_dbm):
        half = source_peak(level) / 2
        pairs += [(index * LEVEL_PERIODS, half), ((index + 1) * LEVEL_PERIODS, half)]
    return pairs


def window(index, frequency):
    """Start time and periods of the measured part of one level."""
    return (index * LEVEL_PERIODS + SETTLE_PERIODS) / frequency, MEASURED_PERIODS


def deck(setup, table, npn):
    bench = macro.testbench(setup["header"].read_text(), setup["netlist"])

    # One transient a frequency carries every level. The source steps its
    # amplitude at whole periods, where the carrier crosses zero, so each level
    # starts from the settled state of the one below.
    steps = ", ".join(f"{time}, {value:.6g}" for time, value in envelope(LEVELS_DBM))
    stimulus = [
        "* stepped-level source of this bench",
        "vfreq carrier 0 dc 24e9",
        f"bdrive_p drive_p 0 v = pwl(time * v(carrier), {steps}) * sin(2 * pi * v(carrier) * time)",
        "bdrive_n drive_n 0 v = -v(drive_p)",
    ]
    for side in ("p", "n"):
        old = f"rsrc_{side} src_{side} in_{side} 50"
        if bench.count(old) != 1:
            raise SimulationError(f"testbench source line '{old}' not found once")
        bench = bench.replace(old, f"rsrc_{side} drive_{side} in_{side} 50")
    bench += "\n".join(stimulus) + "\n"

    levels = macro.pin_levels(table[0, 15], macro.PTRIM_RESET, macro.GTRIM_RESET)
    currents = {name: f"@q.{path}.qnpn13g2[ic]" for name, path in FOLLOWERS.items()}
    control = [".options method=gear reltol=1e-4", ".control", "set wr_singlescale", "set wr_vecnames",
               "save all " + " ".join(currents.values())]
    control += macro.alter_lines(levels, setup["vdd_dig"])
    control += ["op", "let icc_ma = -i(vcc) * 1000", 'echo "icc_ma = $&icc_ma"',
                f"let tail_v = v({DRIVER_TAIL})", 'echo "tail_v = $&tail_v"']
    for f_index, freq in enumerate(macro.FREQUENCIES):
        stop = (len(LEVELS_DBM) * LEVEL_PERIODS + 0.25) / freq
        top_start = (len(LEVELS_DBM) - 1) * LEVEL_PERIODS / freq
        control += [
            f"alter vfreq dc={freq:.6g}",
            f"tran 0.5p {stop:.12g} 0 1p",
            f"let in_{f_index} = v(drive_p) - v(drive_n)",
        ]
        columns = [f"in_{f_index}"]
        for name, node in STAGES:
            control.append(f"let {name}_{f_index} = {node}")
            columns.append(f"{name}_{f_index}")
        for name, vector in currents.items():
            control.append(f"let {name}_{f_index} = {vector}")
            columns.append(f"{name}_{f_index}")
        control.append(f"wrdata waves_{f_index}.txt " + " ".join(columns))

        # Vce of every npn13G2 over the top level, and the waveform of the largest in each block
        control.append(f"let top = time ge {top_start:.12g}")
        for block in BLOCKS:
            control += [f"let peak_{block} = -10", f"let index_{block} = -1", f"let wave_{block} = 0 * time"]
        for n, (path, nodes) in enumerate(npn):
            block = path.split(".")[1]
            collector, emitter = (f"v({node})" if node != "0" else "0" for node in (nodes[0], nodes[2]))
            control += [
                f"let wave = {collector} - {emitter}",
                "let peak = vecmax(wave * top - 10 * (1 - top))",
                f'echo "vce_{f_index}_{n} = $&peak"',
                f"if peak > peak_{block}",
                f"  let peak_{block} = peak",
                f"  let index_{block} = {n}",
                f"  let wave_{block} = wave",
                "end",
            ]
        for block in BLOCKS:
            control += [f"let vce_{block}_{f_index} = wave_{block}", f"let index_{block}_{f_index} = index_{block}",
                        f'echo "vce_index_{block}_{f_index} = $&index_{block}_{f_index}"']
        control.append(f"wrdata vce_{f_index}.txt " + " ".join(f"vce_{block}_{f_index}" for block in BLOCKS))
    control += [".endc", ".end"]
    return bench + "\n".join(control) + "\n"


def measure_frequency(waves, f_index, frequency):
    """Fundamental at each node and least follower and sink currents, level by level."""
    try:
        time = waves["time"]
        nodes = {name: waves[f"{name}_{f_index}"] for name, _ in STAGES}
        source = waves[f"in_{f_index}"]
        currents = {name: waves[f"{name}_{f_index}"] for name in FOLLOWERS}
    except KeyError as missing:
        raise MeasurementError(f"waveform {missing} missing") from None
    node_db = {name: [] for name in nodes}
    source_db, least_ma = [], {name: [] for name in currents}
    for index in range(len(LEVELS_DBM)):
        start, periods = window(index, frequency)
        source_db.append(20 * math.log10(abs(tone(time, source, frequency, start, periods))))
        for name, wave in nodes.items():
            node_db[name].append(20 * math.log10(abs(tone(time, wave, frequency, start, periods))))
        inside = (time >= start) & (time <= start + periods / frequency)
        for name, wave in currents.items():
            least_ma[name].append(1000 * float(np.min(wave[inside])))
    expected = [20 * math.log10(source_peak(level)) for level in LEVELS_DBM]
    if max(abs(a - b) for a, b in zip(source_db, expected)) > 0.05:
        raise MeasurementError("the source levels in the waveform are not the ones asked for")
    return node_db, least_ma


def write_sweep(path, sweeps):
    """Output against input level at each frequency; sweeps maps frequency -> (outputs, input P1dB, output P1dB)."""
    lines = ["frequency_hz,input_dbm,output_dbm,gain_db,input_p1db_dbm,output_p1db_dbm"]
    for freq, (outputs, pin_1db, pout_1db) in sweeps.items():
        if len(outputs) != len(LEVELS_DBM):
            raise MeasurementError(f"compression: {len(outputs)} output levels for {len(LEVELS_DBM)} input levels")
        for level, out in zip(LEVELS_DBM, outputs):
            lines.append(f"{freq:.6g},{level:.3f},{out:.4f},{out - level:.4f},{pin_1db:.4f},{pout_1db:.4f}")
    Path(path).write_text("\n".join(lines) + "\n")


def main():
    try:
        setup, work, table = macro.prepare()
        text = "\n".join(open(path).read() for path in (setup["netlist"], macro.ROOT / "spice/vilvec.sp"))
        pins = ["rf_inp", "rf_inn", "rf_outp", "rf_outn", *macro.PINS, "vcc", "vdd_dig", "0"]
        npn = devices(text, "vilvec", "xdut", pins, "npn13g2")
        empty = [block for block in BLOCKS if not any(path.startswith(f"xdut.{block}.") for path, _ in npn)]
        if empty:
            raise SimulationError("no npn13G2 found in " + ", ".join(empty))
        schematic = "\n".join((macro.ROOT / name).read_text() for name in CORE_SCHEMATIC)
        have, expected = require_all(npn, "xdut.xcore", schematic, "core", "npn13g2")
        print(f"# {have} npn13G2 in the simulated core, {expected} in its schematic")
        missing = [path for path in FOLLOWERS.values() if path not in {found for found, _ in npn}]
        if missing:
            raise SimulationError("input followers not found: " + ", ".join(missing))
        for stale in list(work.glob("waves_*.txt")) + list(work.glob("vce_*.txt")):
            stale.unlink()
        log = run(deck(setup, table, npn), work, "compression", timeout=3000)
        values = read_values(log, ["icc_ma", "tail_v"])
        count = len(macro.FREQUENCIES)
        vce = read_values(log, [f"vce_{f}_{n}" for f in range(count) for n in range(len(npn))])
        vce_index = read_values(log, [f"vce_index_{block}_{f}" for block in BLOCKS for f in range(count)])

        p1db, stages, least, sweeps = {}, {}, {}, {}
        for f_index, freq in enumerate(macro.FREQUENCIES):
            waves = read_waves(work / f"waves_{f_index}.txt")
            node_db, least_ma = measure_frequency(waves, f_index, freq)
            outputs = [output_dbm(10 ** (level / 20)) for level in node_db["driver"]]
            p1db[freq] = output_p1db(LEVELS_DBM, outputs)
            pin_1db = input_p1db(LEVELS_DBM, outputs)
            sweeps[freq] = (outputs, pin_1db, p1db[freq])
            stages[freq] = stage_compression(LEVELS_DBM, node_db, pin_1db)
            least[freq] = {name: at_level(LEVELS_DBM, values_ma, pin_1db) for name, values_ma in least_ma.items()}
            shares = ", ".join(f"{name} {value:.2f} dB" for name, value in stages[freq].items())
            print(f"# {freq / 1e9:.3f} GHz: gain {outputs[0] - LEVELS_DBM[0]:.2f} dB, output P1dB "
                  f"{p1db[freq]:.2f} dBm at {pin_1db:.2f} dBm in; stages at that point: {shares}")

        write_sweep(work / "compression.csv", sweeps)
        worst_freq = min(p1db, key=p1db.get)
        first, first_db = worst(stages[worst_freq])

        _, vce_max = worst(vce)
        by_block = largest_by_block(vce, [path for path, _ in npn])
        splits = {}
        for block, (path, value) in by_block.items():
            device = [found for found, _ in npn].index(path)
            f_index = next(f for f in range(count) if vce.get(f"vce_{f}_{device}") == value)
            if int(vce_index[f"vce_index_{block}_{f_index}"]) != device:
                raise MeasurementError(f"the saved Vce waveform of {block} is not that of its largest Vce")
            freq = macro.FREQUENCIES[f_index]
            wave = read_waves(work / f"vce_{f_index}.txt")
            start, periods = window(len(LEVELS_DBM) - 1, freq)
            if f"vce_{block}_{f_index}" not in wave:
                raise MeasurementError(f"vce_{f_index}.txt has no waveform for {block}")
            splits[block] = harmonics(wave["time"], wave[f"vce_{block}_{f_index}"], freq, start, periods)
        worst_block = max(by_block, key=lambda block: by_block[block][1])
    except (SimulationError, MeasurementError, OSError) as error:
        print(f"compression: {error}", file=sys.stderr)
        return 1

    print(f"icc_ma = {values['icc_ma']:.3f}")
    print(f"tail_v = {values['tail_v']:.3f}")
    print(f"# first stage to compress at {worst_freq / 1e9:.3f} GHz: {first}")
    for name, value in stages[worst_freq].items():
        print(f"stage_{name}_db = {value:.3f}")
    print(f"first_stage_db = {first_db:.3f}")
    for name, value in least[worst_freq].items():
        print(f"{name}_least_ma = {value:.3f}")
    dc, fundamental, second = splits[worst_block]
    print(f"# largest Vce in {by_block[worst_block][0]} at the top level, {LEVELS_DBM[-1]:.0f} dBm")
    print(f"vce_dc_v = {dc:.4f}")
    print(f"vce_fundamental_v = {fundamental:.4f}")
    print(f"vce_second_v = {second:.4f}")
    print(f"vce_max_v = {vce_max:.4f}")
    print(f"vce_margin_v = {VCE_LIMIT - vce_max:.4f}")
    for block, (path, value) in sorted(by_block.items()):
        name = block[1:]
        print(f"# largest Vce in {name}: {path}")
        print(f"vce_{name}_v = {value:.4f}")
        for label, part in zip(("dc", "fundamental", "second"), splits[block]):
            print(f"vce_{name}_{label}_v = {part:.4f}")
    print(f"op1db_dbm = {min(p1db.values()):.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
