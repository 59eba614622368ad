"""Production trim: I/Q gain and quadrature error from five states, then codes.

The four full-scale states (p = 0, 16, 32 and 48 at m = 15) and the null
state are measured with the trims at their reset codes. I and Q are solved in
closed form, and the two codes are chosen together from the tables, since the
phase trim also moves the gain of Q and the gain trim turns Q by a few tenths
of a degree a code. The pair taken leaves the least of the two rows the I/Q
error spends: the quadrature error against its 2 deg limit, and the error of
the Q vector, which gives a phase RMS of |error| / (2 sqrt 2) over the
states, against the 4 deg phase RMS limit. Trimming each code alone on its
own quantity can cycle between two pairs.
"""

import argparse
import csv
import json
import math
import sys

import numpy as np

from vilvec.measure import MeasurementError, iq_gain_db, iq_vectors, quadrature_deg

STATES = ("i_pos", "q_pos", "i_neg", "q_neg", "null")
MEASUREMENT_COLUMNS = ["state", "freq_hz", "re", "im"]
TABLE_COLUMNS = ["trim", "code", "dphase_deg", "dgain_db"]
PTRIM_CODES = 16
GTRIM_CODES = 8
PTRIM_RESET = 8
GTRIM_RESET = 4
QUADRATURE_LIMIT_DEG = 2.0
PHASE_RMS_LIMIT_DEG = 4.0


def _number(text, where):
    try:
        value = float(text)
    except (TypeError, ValueError):
        raise MeasurementError(f"{where}: '{text}' is not a number") from None
    if not math.isfinite(value):
        raise MeasurementError(f"{where}: '{text}' is not finite")
    return value


def _rows(path, columns):
    try:
        with open(path, newline="") as handle:
            reader = csv.reader(handle)
            header = next(reader, None)
            if header != columns:
                raise MeasurementError(f"{path}: header {header} is not {columns}")
            rows = []
            for number, row in enumerate(reader, start=2):
                if not row:
                    continue
                if len(row) != len(columns):
                    raise MeasurementError(f"{path}:{number}: {len(row)} fields, {len(columns)} expected")
                rows.append((number, row))
    except OSError as error:
        raise MeasurementError(f"{path}: {error.strerror}") from None
    if not rows:
        raise MeasurementError(f"{path}: no data rows")
    return rows


def read_measurement(path):
    """state -> {freq_hz: complex output}, with every state at the same frequencies."""
    data = {state: {} for state in STATES}
    for number, (state, freq, real, imag) in _rows(path, MEASUREMENT_COLUMNS):
        where = f"{path}:{number}"
        if state not in data:
            raise MeasurementError(f"{where}: unknown state '{state}'")
        freq = _number(freq, where)
        if freq in data[state]:
            raise MeasurementError(f"{where}: state {state} at {freq:g} Hz given twice")
        data[state][freq] = complex(_number(real, where), _number(imag, where))
    frequencies = set(data["i_pos"])
    for state in STATES:
        if not data[state]:
            raise MeasurementError(f"{path}: state {state} is missing")
        if set(data[state]) != frequencies:
            raise MeasurementError(f"{path}: state {state} is not given at the same frequencies as i_pos")
    return data


def read_table(path):
    """(phase trim rows, gain trim rows): code -> (dphase_deg, dgain_db), relative to reset."""
    tables = {"ptrim": {}, "gtrim": {}}
    for number, (trim, code, dphase, dgain) in _rows(path, TABLE_COLUMNS):
        where = f"{path}:{number}"
        if trim not in tables:
            raise MeasurementError(f"{where}: unknown trim '{trim}'")
        code = int(_number(code, where))
        tables[trim][code] = (_number(dphase, where), _number(dgain, where))
    for trim, count, reset in (("ptrim", PTRIM_CODES, PTRIM_RESET), ("gtrim", GTRIM_CODES, GTRIM_RESET)):
        if sorted(tables[trim]) != list(range(count)):
            raise MeasurementError(f"{path}: {trim} needs codes 0 to {count - 1} once each")
        if tables[trim][reset] != (0.0, 0.0):
            raise MeasurementError(f"{path}: {trim} must be relative to its reset code {reset}")
    return tables["ptrim"], tables["gtrim"]


def steps(table, column=0):
    """Change from each code to the next: [(code, size)], column 0 for phase and 1 for gain."""
    codes = sorted(table)
    if len(codes) < 2 or codes != list(range(len(codes))):
        raise MeasurementError(f"trim table needs codes 0 to n once each, got {codes}")
    return [(code, table[code + 1][column] - table[code][column]) for code in codes[:-1]]


def largest_step(table, column=0):
    """(code, size) of the largest step between neighbouring codes, by magnitude."""
    return max(steps(table, column), key=lambda step: (abs(step[1]), -step[0]))


def imbalance(measurement):
    """Mean quadrature error and Q/I gain over the measured frequencies, and the null residual."""
    quadrature, gain, residual = [], [], []
    for freq in sorted(measurement["i_pos"]):
        i_vector, q_vector = iq_vectors(*(measurement[state][freq] for state in STATES[:4]))
        quadrature.append(quadrature_deg(i_vector, q_vector))
        gain.append(iq_gain_db(i_vector, q_vector))
        full_scale = (abs(i_vector) + abs(q_vector)) / 2.0
        residual.append(20.0 * math.log10(max(abs(measurement["null"][freq]), 1e-30) / full_scale))
    return float(np.mean(quadrature)), float(np.mean(gain)), max(residual)


def solve(measurement, ptrim_table, gtrim_table):
    quadrature, gain, residual = imbalance(measurement)

    def left(codes):
        ptrim, gtrim = codes
        return (quadrature + ptrim_table[ptrim][0] + gtrim_table[gtrim][0],
                gain + ptrim_table[ptrim][1] + gtrim_table[gtrim][1])

    def spent(codes):
        quadrature_left, gain_left = left(codes)
        error = abs(10 ** (gain_left / 20) * np.exp(1j * math.radians(quadrature_left)) - 1)
        phase_rms = math.degrees(error / (2 * math.sqrt(2)))
        return (quadrature_left / QUADRATURE_LIMIT_DEG) ** 2 + (phase_rms / PHASE_RMS_LIMIT_DEG) ** 2

    pairs = [(ptrim, gtrim) for ptrim in sorted(ptrim_table) for gtrim in sorted(gtrim_table)]
    ptrim, gtrim = min(pairs, key=lambda codes: (spent(codes), codes))
    quadrature_left, gain_left = left((ptrim, gtrim))

    # in range: each trim's own reach covers what the other leaves
    phase_steps = sorted(value[0] for value in ptrim_table.values())
    gain_steps = sorted(value[1] for value in gtrim_table.values())
    in_range = (
        phase_steps[0] <= -(quadrature + gtrim_table[gtrim][0]) <= phase_steps[-1]
        and gain_steps[0] <= -(gain + ptrim_table[ptrim][1]) <= gain_steps[-1]
    )
    return {
        "ptrim": ptrim,
        "gtrim": gtrim,
        "quadrature_raw_deg": quadrature,
        "iq_gain_raw_db": gain,
        "null_residual_db": residual,
        "quadrature_left_deg": quadrature_left,
        "iq_gain_left_db": gain_left,
        "in_range": in_range,
    }


def main(argv=None):
    parser = argparse.ArgumentParser(description="Solve the phase and gain trim codes.")
    parser.add_argument("measurement", help="CSV: state,freq_hz,re,im for i_pos q_pos i_neg q_neg null")
    parser.add_argument("table", help="CSV: trim,code,dphase_deg,dgain_db relative to the reset codes")
    parser.add_argument("-o", "--output", help="write the codes as JSON here")
    arguments = parser.parse_args(argv)
    try:
        result = solve(read_measurement(arguments.measurement), *read_table(arguments.table))
    except MeasurementError as error:
        print(f"trim: {error}", file=sys.stderr)
        return 2
    text = json.dumps(result, indent=2)
    if arguments.output:
        with open(arguments.output, "w") as handle:
            handle.write(text + "\n")
    print(text)
    if not result["in_range"]:
        print("trim: the imbalance lies outside the trim range; the nearest codes were taken", file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main())
