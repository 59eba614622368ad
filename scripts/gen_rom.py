#!/usr/bin/env python3
"""Write rtl/vilvec_mag_rom.sv from the VGA gain against code at typical."""

import argparse
import os
import sys

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))

from vilvec.decoder_model import read_gain_curve, rom, write_rom  # noqa: E402
from vilvec.measure import MeasurementError  # noqa: E402


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("curve", help="code,gain_db,phase_deg from the vga_code bench")
    parser.add_argument("output", help="SystemVerilog file to write")
    arguments = parser.parse_args()
    try:
        curve = read_gain_curve(arguments.curve)
    except MeasurementError as error:
        print(f"gen_rom: {error}", file=sys.stderr)
        return 2
    write_rom(rom(curve), arguments.output, os.path.relpath(arguments.curve))
    return 0


if __name__ == "__main__":
    sys.exit(main())
