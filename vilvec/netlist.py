"""Subcircuit hierarchy of a SPICE netlist, enough to find every device of one kind."""

import re

from vilvec.spice import SimulationError


def logical_lines(text):
    lines = []
    for raw in text.splitlines():
        line = re.split(r"\s[;$]", " " + raw)[0][1:].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.lstrip().startswith("+") and lines:
            lines[-1] += " " + line.lstrip()[1:]
        else:
            lines.append(line.strip())
    return lines


def subcircuits(text):
    """name -> (ports, [(instance, nodes, cell)]), for x lines only."""
    cells, current = {}, None
    for line in logical_lines(text):
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".subckt":
            name = words[1].lower()
            ports = [word.lower() for word in words[2:] if "=" not in word and word.lower() != "params:"]
            current = cells.setdefault(name, (ports, []))
            current[1].clear()
        elif keyword == ".ends":
            current = None
        elif current is not None and keyword.startswith("x"):
            fields = [word.lower() for word in re.sub(r"\s*=\s*", "=", line).split() if "=" not in word]
            current[1].append((fields[0], fields[1:-1], fields[-1]))
    return cells


def devices(text, top, instance, top_nodes, kind):
    """(path, nodes) of every instance of cell `kind` below `top` placed as `instance`."""
    cells = subcircuits(text)
    found = []

    def walk(cell, path, mapping):
        ports, children = cells[cell]
        for child, nodes, child_cell in children:
            names = [mapping.get(node, f"{path}.{node}") if node not in ("0", "gnd") else "0" for node in nodes]
            if child_cell == kind:
                found.append((f"{path}.{child}", names))
            elif child_cell in cells:
                child_ports = cells[child_cell][0]
                if len(child_ports) != len(names):
                    raise SimulationError(f"{path}.{child}: {len(names)} nodes for {len(child_ports)} ports")
                walk(child_cell, f"{path}.{child}", dict(zip(child_ports, names)))

    top = top.lower()
    if top not in cells:
        raise SimulationError(f"no subcircuit {top}")
    walk(top, instance, dict(zip(cells[top][0], top_nodes)))
    return found


def count_in(text, cell, kind):
    """Instances of cell `kind` anywhere below subcircuit `cell`."""
    cells = subcircuits(text)
    if cell.lower() not in cells:
        raise SimulationError(f"no subcircuit {cell}")
    ports = cells[cell.lower()][0]
    return len(devices(text, cell, cell.lower(), ports, kind))


def require_all(found, instance, schematic_text, cell, kind):
    """Fail unless the devices found below `instance` are at least as many as the schematic of `cell` holds."""
    expected = count_in(schematic_text, cell, kind)
    have = sum(1 for path, _ in found if path.startswith(instance + "."))
    if have < expected:
        raise SimulationError(f"{instance}: {have} {kind} found in the netlist, the schematic of {cell} has {expected}")
    return have, expected

