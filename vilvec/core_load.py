"""Core load bench: wiring capacitance of the extracted core on the RF nets the trim and gain were sized for."""

import os
import re
import sys

from vilvec.netcap import NetlistError, net_caps

POLYPHASE = ("ip", "in", "qp", "qn")
SUMMING = ("outp", "outn")


def core_lines(text):
    """The lines of the core subcircuit, from its .subckt line to its .ends."""
    match = re.search(r"^\.subckt\s+core\b.*?^\.ends\b", text, flags=re.M | re.S | re.I)
    if not match:
        raise NetlistError("no core subcircuit in the netlist")
    return match.group(0).splitlines()


def main():
    try:
        path = os.environ["SIGNOFF_NETLIST"]
        with open(path) as handle:
            lines = core_lines(handle.read())
        totals = net_caps(lines, POLYPHASE + SUMMING)
    except KeyError:
        print("core_load: not run by signoff: SIGNOFF_NETLIST unset", file=sys.stderr)
        return 1
    except (OSError, NetlistError) as error:
        print(f"core_load: {error}", file=sys.stderr)
        return 1
    for net, total in totals.items():
        print(f"# {net}: {total * 1e15:.2f} fF")
    print(f"polyphase_load_ff = {max(totals[net] for net in POLYPHASE) * 1e15:.2f}")
    print(f"summing_load_ff = {max(totals[net] for net in SUMMING) * 1e15:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
