"""Running ngspice from command benches: decks, the run folder and result files."""

import os
import re
import subprocess
from pathlib import Path

from vilvec.measure import MeasurementError

OSDI = ["mosvar.osdi", "psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi"]


class SimulationError(RuntimeError):
    pass


def corner():
    """The corner's files and settings, as signoff hands them to a command bench."""
    needed = ["SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD", "SIGNOFF_TEMP", "SIGNOFF_VDD_DIG"]
    missing = [name for name in needed if not os.environ.get(name)]
    if missing:
        raise SimulationError("not run by signoff: " + ", ".join(missing) + " unset")
    return {
        "header": Path(os.environ["SIGNOFF_HEADER"]),
        "netlist": Path(os.environ["SIGNOFF_NETLIST"]),
        "dir": Path(os.environ["SIGNOFF_DIR"]),
        "vdd": float(os.environ["SIGNOFF_VDD"]),
        "temp": float(os.environ["SIGNOFF_TEMP"]),
        "vdd_dig": float(os.environ["SIGNOFF_VDD_DIG"]),
        "name": os.environ.get("SIGNOFF_CORNER", "corner"),
        "seed": os.environ.get("SIGNOFF_SEED", ""),
    }


def header_at(header_path, temp=None, vdd=None, vdd_dig=None):
    """The corner's header with the temperature and supplies replaced.

    Only the .temp and .param lines change, so a mismatch run keeps its models
    and seed and the trim sees the same devices as the sweep.
    """
    text = Path(header_path).read_text()
    for key, value in ((".temp ", temp), (".param vdd=", vdd), (".param vdd_dig=", vdd_dig)):
        if value is None:
            continue
        text, count = re.subn("^" + re.escape(key) + r"\S+", f"{key}{value}", text, flags=re.M)
        if count != 1:
            raise SimulationError(f"{header_path}: expected one '{key.strip()}' line, found {count}")
    return text


def nominal(header_text):
    """The same corner without mismatch: the kit's plain model sections and no seed.

    Production measures a part but takes its trim tables from the nominal
    circuit at the part's process corner, so a sample's run needs both.
    """
    lines, libraries = [], 0
    for line in header_text.splitlines():
        if line.lower().startswith(".lib "):
            libraries += 1
            line = re.sub(r"_mismatch\s*$", "", line.rstrip())
        elif line.lower().startswith(".option"):
            line = re.sub(r"\s+seed=\S+", "", line)
        lines.append(line)
    if not libraries:
        raise SimulationError("header has no .lib lines, so its nominal models are unknown")
    return "\n".join(lines) + "\n"


def write_spiceinit(folder, extra_osdi=()):
    kit = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/ngspice/osdi"
    lines = ["set num_threads=1", "set ng_nomodcheck", "set numdgt=10"]
    lines += [f"osdi {kit / name}" for name in OSDI]
    lines += [f"osdi {Path(path).resolve()}" for path in extra_osdi]
    Path(folder, ".spiceinit").write_text("\n".join(lines) + "\n")


def run(deck, folder, name, timeout=3600, tolerate=False):
    """Run one deck in batch mode; any ngspice error fails unless the caller checks the results itself."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / f"{name}.sp"
    path.write_text(deck)
    log = folder / f"{name}.log"
    with open(log, "w") as handle:
        result = subprocess.run(["ngspice", "-b", path.name], cwd=folder, stdout=handle, stderr=subprocess.STDOUT,
                                timeout=timeout)
    text = log.read_text(errors="replace")
    bad = [line for line in text.splitlines()
           if re.search(r"^\s*error\b|aborted|timestep too small|no such vector|could not be simulated", line, re.I)]
    if result.returncode < 0 or result.returncode > 1 or (not tolerate and (result.returncode or bad)):
        raise SimulationError(f"{path}: ngspice failed (exit {result.returncode}): " + " | ".join(bad[:5]))
    return text


def _is_number(text):
    try:
        float(text)
    except ValueError:
        return False
    return True


def read_complex_blocks(path, names, partial=False):
    """Complex vectors written by wrdata, one block a name, in the order given.

    A block whose scale is not frequency comes from a failed AC analysis (the
    vector was taken from an operating point plot). It counts as missing, as
    does a block without exactly three points.
    """
    path = Path(path)
    if not path.exists():
        if partial:
            return {}
        raise MeasurementError(f"{path}: missing")
    blocks, bad, current = {}, set(), None
    for line in path.read_text().splitlines():
        fields = line.split()
        if not fields:
            continue
        numeric = [_is_number(field) for field in fields]
        if any(numeric) and not all(numeric):
            raise MeasurementError(f"{path}: unreadable line '{line}'")
        values = [float(field) for field in fields] if all(numeric) else None
        if values is None:
            current = fields[-1]
            if current in blocks or current in bad:
                raise MeasurementError(f"{path}: block {current} written twice")
            if fields[0] == "frequency" and len(fields) == 3:
                blocks[current] = []
            else:
                bad.add(current)
            continue
        if current in bad:
            continue
        if current is None or len(values) != 3:
            raise MeasurementError(f"{path}: unreadable line '{line}'")
        if current in blocks:
            blocks[current].append((values[0], complex(values[1], values[2])))
    good = {name: points for name, points in blocks.items() if len(points) == 3}
    missing = [name for name in names if name not in good]
    if partial:
        return {name: good[name] for name in names if name in good}
    if missing:
        raise MeasurementError(f"{path}: no result for {', '.join(missing[:5])}")
    return {name: good[name] for name in names}


def read_values(text, names):
    """Numbers that a deck echoed as 'name = value'."""
    values = {}
    for name in names:
        found = re.findall(rf"^{re.escape(name)}\s*=\s*(\S+)", text, flags=re.M)
        if not found:
            raise MeasurementError(f"no '{name} =' line in the log")
        try:
            values[name] = float(found[-1])
        except ValueError:
            raise MeasurementError(f"'{name}' is '{found[-1]}', not a number") from None
    return values


def transient_op_points(log, labels):
    """Labels whose operating point came from ngspice's transient fallback or failed.

    Each point's commands are preceded by an 'echo point LABEL' line, so the log
    splits into one section a point.
    """
    sections = re.split(r"^point (\S+)$", log, flags=re.M)
    flagged = set()
    for label, text in zip(sections[1::2], sections[2::2]):
        if re.search(r"Transient op|operating point could not|aborted", text):
            flagged.add(label)
    return flagged & set(labels)
