"""Decoder flow bench: the ORFS flow, sign-off timing at the slow and fast corners, and the routed netlist in Icarus."""

import argparse
import math
import os
import re
import subprocess
import sys
from pathlib import Path

from vilvec.decoder_bench import write_vectors
from vilvec.decoder_model import read_gain_curve, rom
from vilvec.measure import MeasurementError, least

ROOT = Path(__file__).resolve().parents[1]
RESULTS = "results/ihp-sg13g2/decoder/base"
REPORTS = "reports/ihp-sg13g2/decoder/base"
LOGS = "logs/ihp-sg13g2/decoder/base"

# Liberty corners of the kit's standard cells
CORNERS = {
    "slow": "sg13g2_stdcell_slow_1p08V_125C.lib",
    "fast": "sg13g2_stdcell_fast_1p32V_m40C.lib",
}
DERATE_EARLY = 0.95
DERATE_LATE = 1.05
MAX_SLACK_NS = 1000.0

# OpenSTA takes one of -early and -late a command (STA-0110 otherwise), so the derate is two commands.
TIMING_TCL = """\
read_liberty {liberty}
read_db {odb}
read_sdc {sdc}
set_propagated_clock [all_clocks]
read_spef {spef}
set_cmd_units -time ns
set_timing_derate -early {early}
set_timing_derate -late {late}

report_checks -path_delay max -fields {{slew cap fanout}} -digits 3
report_checks -path_delay min -fields {{slew cap fanout}} -digits 3
puts "corner {corner}"
report_worst_slack -max -digits 4
report_worst_slack -min -digits 4
"""

CELLS_TCL = """\
read_db {odb}
set block [ord::get_db_block]
set cells 0
set area 0
foreach inst [$block getInsts] {{
  set master [$inst getMaster]
  if {{[$master isFiller]}} continue
  incr cells
  set area [expr {{$area + double([$master getWidth]) * [$master getHeight]}}]
}}
set dbu [$block getDbUnitsPerMicron]
puts "cells $cells"
puts "area_um2 [format %.2f [expr {{$area / $dbu / $dbu}}]]"
"""


def read_report(path, what):
    """The text of a report the flow or a tool wrote, or a clear error."""
    try:
        with open(path) as handle:
            return handle.read()
    except OSError as error:
        raise MeasurementError(f"{what}: cannot read {path}: {error.strerror}") from None
    except UnicodeDecodeError:
        raise MeasurementError(f"{what}: {path} is not a text report") from None


def require(path, what):
    if not (os.path.isfile(path) and os.access(path, os.R_OK) and os.path.getsize(path) > 0):
        raise MeasurementError(f"{what}: {path} is missing or empty")


def _number(text, what):
    try:
        value = float(text)
    except ValueError:
        raise MeasurementError(f"{what}: '{text}' is not a number") from None
    if not math.isfinite(value):
        raise MeasurementError(f"{what}: {text} is not finite")
    return value


def _one_line(text, pattern, what):
    """The value on the one line that starts with pattern; it must be a number."""
    lines = [line for line in text.splitlines() if re.match(pattern + r"(\s|$)", line.strip())]
    if len(lines) != 1:
        raise MeasurementError(f"{what}: {len(lines)} lines start with '{pattern}', expected one")
    rest = re.sub(pattern, "", lines[0].strip(), count=1).split()
    if len(rest) != 1:
        raise MeasurementError(f"{what}: unreadable line '{lines[0].strip()}'")
    return _number(rest[0], what)


def corner_slacks(text, corner):
    """Worst setup and hold slack (ns) from one corner's timing log."""
    what = f"timing at {corner}"
    named = [line.split()[1] for line in text.splitlines() if line.startswith("corner ") and len(line.split()) == 2]
    if named != [corner]:
        raise MeasurementError(f"{what}: the log is not of corner {corner} alone ({named or 'no corner line'})")
    for line in text.splitlines():
        if re.match(r"\[ERROR|Error:", line):
            raise MeasurementError(f"{what}: {line.strip()}")
    slacks = {
        "setup": _one_line(text, "worst slack max", what),
        "hold": _one_line(text, "worst slack min", what),
    }
    # OpenSTA gives a huge slack when no path is constrained
    for check, value in slacks.items():
        if abs(value) > MAX_SLACK_NS:
            raise MeasurementError(f"{what}: {check} slack {value:g} ns, so no path was timed")
    return slacks


def worst_slacks(by_corner):
    """Least setup and hold slack over the corners, each with the corner that sets it."""
    if not by_corner:
        raise MeasurementError("timing: no corner was timed")
    setup = least({corner: slacks["setup"] for corner, slacks in by_corner.items()})
    hold = least({corner: slacks["hold"] for corner, slacks in by_corner.items()})
    return setup, hold


def route_violations(report, log):
    """Violations in the detailed router's report, checked against the count in its log.

    The report lists each violation as a 'violation type:' line followed by its
    sources and a bbox line. Its final count in the route log must agree, so an
    empty report from a router that stopped early is not taken as clean.
    """
    count = 0
    expect_bbox = False
    for number, line in enumerate(report.splitlines(), 1):
        text = line.strip()
        if not text:
            continue
        if text.startswith("violation type:"):
            if expect_bbox:
                raise MeasurementError(f"route report: violation before line {number} has no bbox")
            count += 1
            expect_bbox = True
        elif text.startswith("srcs:") and expect_bbox:
            continue
        elif re.match(r"bbox\s*=\s*\(", text) and expect_bbox:
            expect_bbox = False
        else:
            raise MeasurementError(f"route report: unreadable line {number}: '{text}'")
    if expect_bbox:
        raise MeasurementError("route report: last violation has no bbox")
    finals = re.findall(r"Number of violations\s*=\s*(\S+)", log)
    if not finals:
        raise MeasurementError("route log: no violation count from the detailed router")
    final = _number(finals[-1].rstrip("."), "route log")
    if final != count:
        raise MeasurementError(f"route report lists {count} violations, the route log ends at {final:g}")
    return count


def cell_figures(text):
    cells = _one_line(text, "cells", "cell count")
    if cells != int(cells) or cells <= 0:
        raise MeasurementError(f"cell count: {cells:g} is not a positive whole number")
    return int(cells), _one_line(text, "area_um2", "cell area")


def gate_results(text, expected):
    """Failures and unknown outputs of the testbench on the routed netlist."""
    figures = {}
    for name in ("vectors", "failures", "unknown_outputs"):
        figures[name] = _one_line(text, name + " =", f"gate-level bench {name}")
    if figures["vectors"] != expected:
        raise MeasurementError(f"gate-level bench ran {figures['vectors']:g} of {expected} vectors")
    return int(figures["failures"]), int(figures["unknown_outputs"])


def run_logged(command, log_path, cwd=None):
    with open(log_path, "w") as log:
        return subprocess.run(command, stdout=log, stderr=subprocess.STDOUT, cwd=cwd).returncode


def openroad(script_text, script_path, log_path):
    script_path.write_text(script_text)
    status = run_logged(["openroad", "-no_init", "-no_splash", "-exit", str(script_path)], log_path)
    text = read_report(log_path, script_path.stem)
    if status != 0:
        tail = "\n".join(text.splitlines()[-5:])
        raise MeasurementError(f"openroad {script_path.name} exited with {status} ({log_path}):\n{tail}")
    return text


def time_corners(work, results):
    platform = Path(os.environ.get("FLOW_HOME", "/opt/orfs/flow")) / "platforms/ihp-sg13g2"
    by_corner = {}
    for corner, liberty in CORNERS.items():
        script = TIMING_TCL.format(liberty=platform / "lib" / liberty, odb=results / "6_final.odb",
                                   sdc=ROOT / "flow/decoder.sdc", spef=results / "6_final.spef",
                                   early=DERATE_EARLY, late=DERATE_LATE, corner=corner)
        for required in ("6_final.odb", "6_final.spef"):
            require(results / required, f"timing at {corner}")
        text = openroad(script, work / f"timing_{corner}.tcl", work / f"timing_{corner}.log")
        by_corner[corner] = corner_slacks(text, corner)
    return by_corner


def gate_level(work, netlist, curve):
    table = rom(read_gain_curve(curve))
    vectors = work / "vectors.txt"
    expected = write_vectors(table, vectors)
    cells = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog"
    require(netlist, "gate-level bench")
    binary = work / "decoder_gates.vvp"
    sources = [ROOT / "benches/decoder_tb.sv", netlist, cells / "sg13g2_stdcell.v", cells / "sg13g2_udp.v"]
    status = run_logged(["iverilog", "-g2012", "-o", str(binary), *map(str, sources)], work / "iverilog.log")
    if status != 0:
        raise MeasurementError(f"iverilog could not build the gate-level bench ({work / 'iverilog.log'})")
    status = run_logged(["vvp", "-n", str(binary), f"+vectors={vectors}"], work / "gates.log")
    text = read_report(work / "gates.log", "gate-level bench")
    if status != 0:
        raise MeasurementError(f"vvp exited with {status} ({work / 'gates.log'})")
    return gate_results(text, expected)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--work", default=os.path.join(os.environ.get("SIGNOFF_DIR", "build/decoder_flow"), "flow"))
    parser.add_argument("--curve", default=str(ROOT / "rtl/vga_gain_typ.csv"))
    parser.add_argument("--reuse", action="store_true", help="time an earlier flow run in --work again")
    arguments = parser.parse_args(argv)
    work = Path(arguments.work).resolve()
    work.mkdir(parents=True, exist_ok=True)
    results = work / RESULTS

    try:
        # flow
        if not arguments.reuse:
            status = run_logged(["bash", str(ROOT / "flow/decoder.sh"), str(work)], work / "flow.log")
            if status != 0:
                raise MeasurementError(f"flow/decoder.sh exited with {status} ({work / 'flow.log'})")

        # sign-off timing, one corner at a time
        by_corner = time_corners(work, results)
        (setup_corner, setup), (hold_corner, hold) = worst_slacks(by_corner)

        # routing and cells
        violations = route_violations(read_report(work / REPORTS / "5_route_drc.rpt", "route report"),
                                      read_report(work / LOGS / "5_2_route.log", "route log"))
        cells, area = cell_figures(openroad(CELLS_TCL.format(odb=results / "6_final.odb"),
                                            work / "cells.tcl", work / "cells.log"))

        # routed netlist against the reference model
        gate_failures, gate_unknown = gate_level(work, results / "6_final.v", arguments.curve)
    except MeasurementError as error:
        print(f"decoder_flow: {error}", file=sys.stderr)
        return 1

    for corner, slacks in by_corner.items():
        print(f"setup_slack_{corner}_ns = {slacks['setup']:.4f}")
        print(f"hold_slack_{corner}_ns = {slacks['hold']:.4f}")
    print(f"# worst setup at {setup_corner}, worst hold at {hold_corner}, derate {DERATE_EARLY}/{DERATE_LATE}")
    print(f"setup_slack_ns = {setup:.4f}")
    print(f"hold_slack_ns = {hold:.4f}")
    print(f"route_violations = {violations}")
    print(f"cells = {cells}")
    print(f"area_um2 = {area:.2f}")
    print(f"gate_unknown_outputs = {gate_unknown}")
    print(f"gate_failures = {gate_failures}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
