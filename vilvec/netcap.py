"""Capacitance on a net of an extracted netlist: the sum of every capacitor with one end on it."""

import re
import sys

SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "a": 1e-18}
NUMBER = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)([a-zA-Z]*)$")


class NetlistError(ValueError):
    pass


def value(text):
    match = NUMBER.match(text)
    if not match:
        raise NetlistError(f"not a capacitance: {text}")
    number, suffix = match.groups()
    suffix = suffix.lower()
    if not suffix:
        return float(number)
    if suffix.startswith("meg") or suffix[0] not in SCALE:
        raise NetlistError(f"unknown unit in {text}")
    return float(number) * SCALE[suffix[0]]


def net_caps(lines, nets):
    """Total capacitance in farads on each of the nets; a net that no capacitor touches is an error."""
    totals = {net: 0.0 for net in nets}
    touched = set()
    for line in lines:
        fields = line.split()
        if not fields or fields[0][0] not in "cC":
            continue
        if len(fields) < 4:
            raise NetlistError(f"short capacitor line: {line.strip()}")
        a, b, amount = fields[1], fields[2], value(fields[3])
        for net in (a, b):
            if net in totals and a != b:
                totals[net] += amount
                touched.add(net)
    missing = [net for net in nets if net not in touched]
    if missing:
        raise NetlistError("no capacitor on " + ", ".join(missing))
    return totals


def main(argv):
    if len(argv) < 3:
        raise SystemExit("usage: python3 -m vilvec.netcap NETLIST NET ...")
    with open(argv[1]) as handle:
        totals = net_caps(handle, argv[2:])
    for net, total in totals.items():
        print(f"{net}_fF = {total * 1e15:.2f}")


if __name__ == "__main__":
    main(sys.argv)
