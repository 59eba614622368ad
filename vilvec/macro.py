"""Testbench text around the whole analog macro, and its control states."""

import os
import re
import subprocess
from pathlib import Path

from vilvec.spice import SimulationError, corner, run, write_spiceinit

BITS = {"i_mag": 7, "q_mag": 7, "ptrim": 4, "gtrim": 3}
PINS = (["i_sign"] + [f"i_mag{bit}" for bit in range(7)] + ["q_sign"] + [f"q_mag{bit}" for bit in range(7)]
        + [f"ptrim{bit}" for bit in range(4)] + [f"gtrim{bit}" for bit in range(3)])
FREQUENCIES = (24.0e9, 24.125e9, 24.25e9)
PTRIM_RESET = 8
GTRIM_RESET = 4
STDCELLS = "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
ROOT = Path(__file__).resolve().parents[1]


def decoder_table(work):
    """(phase, mag) -> (i_sign, i_mag, q_sign, q_mag), dumped from the RTL by Icarus."""
    binary = Path(work) / "decoder_dump.vvp"
    sources = [str(ROOT / name) for name in ("rtl/vilvec_mag_rom.sv", "rtl/vilvec_decoder.sv",
                                             "benches/decoder_dump_tb.sv")]
    subprocess.run(["iverilog", "-g2012", "-o", str(binary), *sources], check=True)
    run = subprocess.run(["vvp", "-n", str(binary)], capture_output=True, text=True, check=True)
    table = {}
    for line in run.stdout.splitlines():
        if line.startswith("word "):
            phase, mag, i_sign, i_mag, q_sign, q_mag = (int(field) for field in line.split()[1:])
            table[phase, mag] = (i_sign, i_mag, q_sign, q_mag)
    if len(table) != 64 * 16:
        raise SimulationError(f"decoder dump gave {len(table)} states, 1024 expected")
    return table


def prepare():
    """The corner's settings, its run folder made ready for ngspice, and the decoder's words."""
    setup = corner()
    write_spiceinit(setup["dir"])
    return setup, setup["dir"], decoder_table(setup["dir"])


def pin_levels(words, ptrim, gtrim):
    i_sign, i_mag, q_sign, q_mag = words
    levels = {"i_sign": i_sign, "q_sign": q_sign}
    for name, value in (("i_mag", i_mag), ("q_mag", q_mag), ("ptrim", ptrim), ("gtrim", gtrim)):
        for bit in range(BITS[name]):
            levels[f"{name}{bit}"] = (value >> bit) & 1
    return levels


def testbench(header, netlist, drive="dc", source="", blocks=(), top=None, parameters=""):
    """The macro between a 100 ohm differential source and load, its pins driven by kit buffers.

    drive="dc" puts a DC source at each buffer input, drive="bridge" leaves the
    buffer inputs a_<pin> to the caller. Either way the circuit text up to the
    buffers is the same, so a mismatch sample draws the same devices. blocks
    names schematic files to include beside the netlist, for a netlist that
    holds only some of the blocks. top replaces spice/vilvec.sp (model/vilvec.sp
    places the model), with parameters on its instance line, and netlist may
    then be None.
    """
    kit = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
    lines = ["* vilvec macro testbench", header.rstrip()]
    if netlist is not None:
        lines.append(f".include {netlist}")
    lines += [f".include {ROOT / block}" for block in blocks]
    if netlist is None or not re.search(r"^\.subckt\s+sg13g2_buf_1\b", Path(netlist).read_text(),
                                        flags=re.M | re.I):
        lines.append(f".include {kit / STDCELLS}")
    lines += [
        f".include {top or ROOT / 'spice/vilvec.sp'}",
        "",
        "xdut rf_inp rf_inn rf_outp rf_outn " + " ".join(PINS) + " vcc vdd_dig 0 vilvec"
        + (f" {parameters}" if parameters else ""),
        "vcc vcc 0 {vdd}",
        "vdig vdd_dig 0 {vdd_dig}",
        "vbuf vdd_buf 0 {vdd_dig}",
        "",
        "* 100 ohm differential source, AC-coupled",
        f"vsrc_p src_p 0 dc 0 ac 0.5 {source}",
        f"vsrc_n src_n 0 dc 0 ac 0.5 180 {source.replace('sin(0 ', 'sin(0 -')}",
        "rsrc_p src_p in_p 50",
        "rsrc_n src_n in_n 50",
        "cblock_p in_p rf_inp 20p",
        "cblock_n in_n rf_inn 20p",
        "",
        "* 100 ohm differential load",
        "rload rf_outp rf_outn 100",
        "rleak_p rf_outp 0 1meg",
        "rleak_n rf_outn 0 1meg",
        "",
        "* control pins from kit buffers on their own supply",
    ]
    for pin in PINS:
        if drive == "dc":
            lines.append(f"va_{pin} a_{pin} 0 dc 0")
        lines.append(f"xbuf_{pin} {pin} a_{pin} vdd_buf 0 sg13g2_buf_1")
    return "\n".join(lines) + "\n"


def alter_lines(levels, vdd_dig):
    return [f"alter va_{pin} dc={vdd_dig if levels[pin] else 0}" for pin in PINS]


def ac_lines(label):
    return [
        "ac lin 3 24e9 24.25e9",
        f"let {label} = v(rf_outp) - v(rf_outn)",
        f"wrdata results.txt {label}",
    ]


def bias_nets():
    """Every net named in the bias subcircuits, device terminals and ports alike."""
    nets = set()
    for line in (ROOT / "spice/bias.sp").read_text().splitlines():
        fields = line.split()
        if fields and fields[0][0].lower() == "x":
            nets.update(field.lower() for field in fields[1:] if "=" not in field)
    return nets


def read_operating_point(path):
    """Node name -> value from an ASCII raw file holding one operating point."""
    path = Path(path)
    if not path.exists():
        raise SimulationError(f"{path}: missing")
    lines = path.read_text(errors="replace").splitlines()
    try:
        count = int(next(line for line in lines if line.startswith("No. Variables:")).split(":")[1])
        start = lines.index("Variables:") + 1
        values_at = lines.index("Values:") + 1
    except (StopIteration, ValueError):
        raise SimulationError(f"{path}: not an ASCII raw file") from None
    names = [line.split()[1] for line in lines[start:start + count]]
    numbers = [line.split()[-1] for line in lines[values_at:] if line.strip()]
    if len(numbers) != count:
        raise SimulationError(f"{path}: {len(numbers)} values for {count} variables")
    try:
        return dict(zip(names, (float(number) for number in numbers)))
    except ValueError:
        raise SimulationError(f"{path}: unreadable value") from None


def bias_nodesets(bench, levels, vdd_dig, work, name="bias_probe"):
    """A .nodeset line holding every bias net at its value in one operating point of the bench.

    From zero the mirror gate starts at 0 V with every copy fully on, and at fast_hot the first
    gmin step then fails on the bias core (NaN on node_a in the HBT model's temperature
    limiting). ngspice holds a nodeset only through that first step, so it starts the bias at
    its own solution without moving the solution. The bias does not depend on the control
    word, so one operating point serves every state.
    """
    raw = Path(work) / f"{name}.raw"
    raw.unlink(missing_ok=True)
    control = [".control", "optran 0 1 1 1n 10n 0", "set filetype=ascii", *alter_lines(levels, vdd_dig),
               "op", f"write {raw.name}", ".endc", ".end"]
    log = run(bench + "\n".join(control) + "\n", work, name, tolerate=True)
    if re.search(r"Transient op|operating point could not|aborted", log):
        raise SimulationError(f"{name}: no DC operating point for the bias nodesets")
    nets = bias_nets()
    chosen = {}
    for vector, value in read_operating_point(raw).items():
        match = re.fullmatch(r"v\(xdut\.xbias\.(?:xcore\.)?([^.()]+)\)", vector, flags=re.I)
        if match and match.group(1).lower() in nets:
            chosen[vector] = value
    if not chosen:
        raise SimulationError(f"{raw}: no bias net in the operating point")
    return ".nodeset " + " ".join(f"{vector}={value:.6g}" for vector, value in chosen.items()) + "\n"
