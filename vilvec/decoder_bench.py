"""Decoder bench: vectors from the reference model, the RTL in Icarus, figures out."""

import argparse
import itertools
import os
import subprocess
import sys
from pathlib import Path

from vilvec.decoder_model import decode, read_gain_curve, rom
from vilvec.measure import MeasurementError

ROOT = Path(__file__).resolve().parents[1]
SOURCES = [str(ROOT / name) for name in ("rtl/vilvec_mag_rom.sv", "rtl/vilvec_decoder.sv", "benches/decoder_tb.sv")]


def write_vectors(table, path):
    count = 0
    with open(path, "w") as handle:
        for mute, mag, phase in itertools.product((0, 1), range(16), range(64)):
            ptrim, gtrim = (phase * 7 + mag) % 16, (phase + mag * 3) % 8
            expected = decode(table, phase, mag, mute)
            handle.write(" ".join(str(value) for value in (phase, mag, mute, ptrim, gtrim, *expected)) + "\n")
            count += 1
    return count


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--curve", default=str(ROOT / "rtl/vga_gain_typ.csv"))
    parser.add_argument("--work", default=os.environ.get("SIGNOFF_DIR", "build/decoder"))
    arguments = parser.parse_args(argv)
    os.makedirs(arguments.work, exist_ok=True)
    try:
        table = rom(read_gain_curve(arguments.curve))
    except (MeasurementError, OSError) as error:
        print(f"decoder: {error}", file=sys.stderr)
        return 2
    vectors = os.path.join(arguments.work, "vectors.txt")
    expected = write_vectors(table, vectors)
    binary = os.path.join(arguments.work, "decoder_tb.vvp")
    subprocess.run(["iverilog", "-g2012", "-Wall", "-o", binary, *SOURCES], check=True)
    run = subprocess.run(["vvp", "-n", binary, f"+vectors={vectors}"], capture_output=True, text=True)
    print(run.stdout, end="")
    print(run.stderr, end="", file=sys.stderr)
    if run.returncode != 0 or f"vectors = {expected}" not in run.stdout:
        print(f"decoder: the bench did not run all {expected} vectors", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
