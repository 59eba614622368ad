"""Parallel MOS fingers of an extracted netlist merged into multi-finger devices.

Magic writes every 1.4 um DAC finger as a device of its own, so the extracted
core holds about six times the MOS instances of its schematic and each
operating point takes that much longer. Fingers with the same four nets,
model and length are one transistor: they become one instance with the
summed width and junctions and ng equal to the finger count, which keeps the
width a finger that the model's narrow-width terms see.
"""

import argparse
import re
import sys

MOS_MODELS = ("sg13_lv_nmos", "sg13_lv_pmos", "sg13_hv_nmos", "sg13_hv_pmos")
SUMMED = ("w", "ad", "as", "pd", "ps")
SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}


class NetlistError(ValueError):
    pass


def number(text):
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)([fpnum]?)", text)
    if not match:
        raise NetlistError(f"not a number: {text}")
    return float(match.group(1)) * SCALE.get(match.group(2), 1.0)


def parse_device(line):
    """(name, [d, g, s, b], model, {parameter: text}) of a MOS instance line, or None for any other line."""
    fields = line.split()
    if len(fields) < 6 or not fields[0][0] in "xX" or fields[5].lower() not in MOS_MODELS:
        return None
    parameters = {}
    for field in fields[6:]:
        key, equals, value = field.partition("=")
        if not equals:
            raise NetlistError(f"unreadable parameter '{field}' in: {line.strip()}")
        parameters[key.lower()] = value
    for key in ("w", "l"):
        if key not in parameters:
            raise NetlistError(f"no {key} in: {line.strip()}")
    return fields[0], fields[1:5], fields[5].lower(), parameters


def merge(lines):
    """The netlist lines with parallel fingers merged; other lines pass unchanged, in order."""
    groups, order, out = {}, [], []
    for line in lines:
        if line.startswith("+"):
            raise NetlistError("continuation lines are not handled: " + line.strip())
        device = parse_device(line)
        if device is None:
            out.append(line.rstrip("\n"))
            continue
        name, (drain, gate, source, bulk), model, parameters = device
        fixed = tuple(sorted((key, value) for key, value in parameters.items()
                             if key not in SUMMED and key not in ("ng", "m")))
        key = (model, gate, bulk, frozenset((drain, source)), fixed)
        if key not in groups:
            groups[key] = {"name": name, "nets": (drain, gate, source, bulk), "model": model, "fixed": fixed,
                           "sums": dict.fromkeys(SUMMED, 0.0), "fingers": 0}
            order.append(key)
            out.append(key)
        group = groups[key]
        swapped = drain != group["nets"][0] and drain != source
        for parameter in SUMMED:
            source_side = {"ad": "as", "as": "ad", "pd": "ps", "ps": "pd"}.get(parameter, parameter)
            text = parameters.get(source_side if swapped else parameter)
            if text is None:
                raise NetlistError(f"{name}: no {parameter}")
            group["sums"][parameter] += number(text)
        group["fingers"] += int(number(parameters.get("ng", "1"))) * int(number(parameters.get("m", "1")))
    result = []
    for item in out:
        if isinstance(item, str):
            result.append(item)
            continue
        group = groups[item]
        sums = group["sums"]
        fields = [group["name"], *group["nets"], group["model"],
                  f"w={sums['w'] * 1e6:.6g}u", f"ad={sums['ad'] * 1e12:.6g}p", f"as={sums['as'] * 1e12:.6g}p",
                  f"pd={sums['pd'] * 1e6:.6g}u", f"ps={sums['ps'] * 1e6:.6g}u", f"ng={group['fingers']}"]
        fields += [f"{key}={value}" for key, value in group["fixed"]]
        result.append(" ".join(fields))
    return result


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("extracted")
    parser.add_argument("merged")
    args = parser.parse_args(argv)
    try:
        with open(args.extracted) as handle:
            lines = handle.readlines()
        merged = merge(lines)
    except (OSError, NetlistError) as error:
        print(f"fingers: {error}", file=sys.stderr)
        return 1
    before = sum(1 for line in lines if parse_device(line))
    after = sum(1 for line in merged if parse_device(line))
    try:
        with open(args.merged, "w") as handle:
            handle.write("\n".join(merged) + "\n")
    except OSError as error:
        print(f"fingers: {error}", file=sys.stderr)
        return 1
    print(f"fingers: {before} MOS instances merged into {after}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
