"""Trim bench: production trim alone, at 27 C and 2.5 V with the corner's process."""

import sys

from vilvec import macro, trim
from vilvec.measure import MeasurementError
from vilvec.spice import SimulationError
from vilvec.states import production_trim


def main():
    try:
        setup, work, table = macro.prepare()
        solved, gtrim_steps, ptrim_table = production_trim(setup, table, work)
    except (SimulationError, MeasurementError, OSError) as error:
        print(f"trim: {error}", file=sys.stderr)
        return 1
    print(f"ptrim_code = {solved['ptrim']}")
    print(f"gtrim_code = {solved['gtrim']}")
    print(f"quadrature_raw_deg = {solved['quadrature_raw_deg']:.3f}")
    print(f"iq_gain_raw_db = {solved['iq_gain_raw_db']:.3f}")
    print(f"quadrature_left_deg = {solved['quadrature_left_deg']:.3f}")
    print(f"iq_gain_left_db = {solved['iq_gain_left_db']:.3f}")
    print(f"trim_in_range = {int(solved['in_range'])}")
    code, size = trim.largest_step(ptrim_table)
    print(f"# ptrim largest step from code {code} to {code + 1}")
    print(f"ptrim_step_max_deg = {abs(size):.3f}")
    for code in range(16):
        dphase, dgain = ptrim_table[code]
        print(f"# ptrim {code}: {dphase:+.2f} deg {dgain:+.3f} dB")
    for code in range(8):
        print(f"# gtrim {code}: {gtrim_steps[code]:+.3f} dB")
    return 0


if __name__ == "__main__":
    sys.exit(main())
