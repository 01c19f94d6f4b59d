"""Primitive cell measures"""

import argparse
import math
import os
import re
import sys
from pathlib import Path

LOG_FILE = "run.log"
MIRROR_RATIO = 4
CODES = 16
UNITS = 4

SWEEP_FILE = "pair_sweep.txt"
SWEEP_VECTORS = ("v(ga)", "v(gb)", "i(vda)", "i(vdb)")

# Largest difference of the mirror's drain voltages, in volts
MIRROR_DRAIN_TOLERANCE = 1e-6

VALUE_LINE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(.*?)\s*$")
INDEX_LINE = re.compile(r"^\s*(code|unit)\s+(\S+)\s*$")
NUMBER = re.compile(r"[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?")
NOT_FINITE = re.compile(r"[-+]?(nan|inf|infinity)", re.IGNORECASE)
DATA_ROWS = re.compile(r"^No\. of Data Rows : (\d+)\s*$", re.M)


class MeasureError(ValueError):
    """Missing, garbled or unusable bench output."""


def read_text(path):
    try:
        return Path(path).read_text()
    except OSError as error:
        raise MeasureError(f"{path}: cannot read ({error.strerror})") from None
    except UnicodeDecodeError:
        raise MeasureError(f"{path}: not a text file") from None


def parse_value(name, text, where):
    """Return the float of a printed value, or fail on text that is not a finite number."""
    if NOT_FINITE.fullmatch(text):
        raise MeasureError(f"{where}: {name} is {text}, not a finite number")
    if not NUMBER.fullmatch(text):
        raise MeasureError(f"{where}: {name} = '{text}' is not a number")
    return float(text)


def read_values(text, names):
    """Return the named values of a log, each printed exactly once."""
    values = {}
    for number, line in enumerate(text.splitlines(), start=1):
        match = VALUE_LINE.match(line)
        if not match or match.group(1) not in names:
            continue
        name = match.group(1)
        if name in values:
            raise MeasureError(f"log line {number}: a second {name} line")
        values[name] = parse_value(name, match.group(2), f"log line {number}")
    missing = [name for name in names if name not in values]
    if missing:
        raise MeasureError(f"log has no {', '.join(missing)} line")
    return values


def read_indexed(text, label, name, count):
    """Return the values printed as 'LABEL k' then 'NAME = value', in order of k from 0."""
    found = []
    pending = None
    for number, line in enumerate(text.splitlines(), start=1):
        index_match = INDEX_LINE.match(line)
        if index_match and index_match.group(1) == label:
            if pending is not None:
                raise MeasureError(f"log line {number}: {label} {pending[0]} has no {name} line")
            field = index_match.group(2)
            if not re.fullmatch(r"\d+", field):
                raise MeasureError(f"log line {number}: {label} '{field}' is not a whole number")
            pending = (int(field), number)
            continue
        value_match = VALUE_LINE.match(line)
        if not value_match or value_match.group(1) != name:
            continue
        if pending is None:
            raise MeasureError(f"log line {number}: {name} line without a {label} line before it")
        value = parse_value(f"{name} of {label} {pending[0]}", value_match.group(2), f"log line {number}")
        found.append((pending[0], value))
        pending = None
    if pending is not None:
        raise MeasureError(f"log line {pending[1]}: {label} {pending[0]} has no {name} line")
    if len(found) != count:
        raise MeasureError(f"log has {len(found)} {label}s, {count} expected")
    order = [index for index, _ in found]
    if order != list(range(count)):
        raise MeasureError(f"log has the {label}s {order}, 0 to {count - 1} in order expected")
    return [value for _, value in found]


def mirror_figures(text):
    """Return the signed and the absolute ratio error in percent of the 1:4 mirror."""
    values = read_values(text, ("in_ua", "out_ua", "in_v", "out_v"))
    for name in ("in_ua", "out_ua"):
        if not values[name] > 0:
            raise MeasureError(f"{name} = {values[name]} is not a positive current")
    if abs(values["in_v"] - values["out_v"]) > MIRROR_DRAIN_TOLERANCE:
        raise MeasureError(f"drains at {values['in_v']} and {values['out_v']} V are not held equal")
    ratio_pct = 100 * (values["out_ua"] / values["in_ua"] / MIRROR_RATIO - 1)
    return [("ratio_pct", ratio_pct), ("ratio_err_pct", abs(ratio_pct))]


def read_sweep(text):
    """Return the columns of the pair's wrdata sweep as lists, by vector name."""
    if not text.strip():
        raise MeasureError("empty sweep file")
    names, rows = None, []
    for number, line in enumerate(text.splitlines(), start=1):
        fields = line.split()
        if not fields:
            continue

        # Take the one header
        if names is None:
            missing = [vector for vector in SWEEP_VECTORS if vector not in fields]
            if missing:
                raise MeasureError(f"sweep line {number}: header lacks {', '.join(missing)}")
            names = fields
            continue

        # Parse one row
        if len(fields) != len(names):
            raise MeasureError(f"sweep line {number}: {len(fields)} fields, {len(names)} expected")
        rows.append([parse_value(name, field, f"sweep line {number}") for name, field in zip(names, fields)])
    if len(rows) < 2:
        raise MeasureError(f"sweep has {len(rows)} rows, at least 2 needed")
    return {name: [row[column] for row in rows] for column, name in enumerate(names) if name in SWEEP_VECTORS}


def offset_figures(diff, source_a, source_b):
    """Return the gate difference A minus B in mV where the drain currents cross, and the drain current there.

    The sources' currents are minus the drain currents. The drain difference A minus B must rise
    with the gate difference at every step and cross zero inside the sweep.
    """
    if not len(diff) == len(source_a) == len(source_b):
        raise MeasureError("sweep columns differ in length")
    drain_a = [-value for value in source_a]
    drain_b = [-value for value in source_b]
    for index, (current_a, current_b) in enumerate(zip(drain_a, drain_b)):
        if not (current_a > 0 and current_b > 0):
            raise MeasureError(f"sweep row {index + 1}: drain currents {current_a} and {current_b} A "
                               "are not both positive")
    for index in range(1, len(diff)):
        if not diff[index] > diff[index - 1]:
            raise MeasureError(f"sweep row {index + 1}: gate difference does not rise")
    delta = [current_a - current_b for current_a, current_b in zip(drain_a, drain_b)]
    for index in range(1, len(delta)):
        if not delta[index] > delta[index - 1]:
            raise MeasureError(f"sweep row {index + 1}: drain difference does not rise with the gate difference")
    if not delta[0] <= 0 <= delta[-1]:
        raise MeasureError(f"drain currents do not cross between {diff[0] * 1000:g} and {diff[-1] * 1000:g} mV")

    # Interpolate across the step where the difference changes sign
    index = next(index for index in range(1, len(delta)) if delta[index] >= 0)
    fraction = -delta[index - 1] / (delta[index] - delta[index - 1])
    offset = diff[index - 1] + fraction * (diff[index] - diff[index - 1])
    drain = drain_a[index - 1] + fraction * (drain_a[index] - drain_a[index - 1])
    return [("offset_mv", offset * 1000), ("drain_ua", drain * 1e6)]


def pair_figures(text, folder):
    """Return the pair's figures from its sweep, whose length the log must confirm."""
    counts = [int(count) for count in DATA_ROWS.findall(text)]
    if len(counts) != 1:
        raise MeasureError(f"{Path(folder) / LOG_FILE}: log has {len(counts)} lines of data rows, 1 expected")
    path = Path(folder) / SWEEP_FILE
    sweep = read_text(path)
    try:
        columns = read_sweep(sweep)
        rows = len(columns["v(ga)"])
        if rows != counts[0]:
            raise MeasureError(f"{rows} rows, the log says {counts[0]}")
        diff = [gate_a - gate_b for gate_a, gate_b in zip(columns["v(ga)"], columns["v(gb)"])]
        return offset_figures(diff, columns["i(vda)"], columns["i(vdb)"])
    except MeasureError as error:
        raise MeasureError(f"{path}: {error}") from None


def dac_figures(currents):
    """Return the LSB, the largest DNL and INL in LSB, and the code where the worst step starts."""
    if len(currents) != CODES:
        raise MeasureError(f"{len(currents)} code currents, {CODES} expected")
    if currents[0] < 0:
        raise MeasureError(f"code 0 current {currents[0]} uA is negative")
    for code, current in enumerate(currents[1:], start=1):
        if not current > 0:
            raise MeasureError(f"code {code} current {current} uA is not positive")
    lsb = (currents[-1] - currents[0]) / (CODES - 1)
    if not lsb > 0:
        raise MeasureError(f"full-scale step {currents[-1] - currents[0]} uA is not positive")
    errors = [abs(after - before - lsb) / lsb for before, after in zip(currents, currents[1:])]
    worst = max(range(len(errors)), key=lambda code: errors[code])
    inl = max(abs(current - currents[0] - code * lsb) / lsb for code, current in enumerate(currents))
    return [("lsb_ua", lsb), ("dnl_lsb", errors[worst]), ("dnl_code", float(worst)), ("inl_lsb", inl)]


def idac_figures(text):
    return dac_figures(read_indexed(text, "code", "current", CODES))


def bank_figures(capacitances):
    """Return the mean unit in fF and the largest departure of a unit from it in percent."""
    if len(capacitances) != UNITS:
        raise MeasureError(f"{len(capacitances)} unit capacitances, {UNITS} expected")
    for unit, value in enumerate(capacitances):
        if not value > 0:
            raise MeasureError(f"unit {unit} capacitance {value} fF is not positive")
    mean = sum(capacitances) / len(capacitances)
    mismatch = max(abs(value - mean) for value in capacitances) / mean * 100
    return [("unit_ff", mean), ("unit_mismatch_pct", mismatch)]


def capbank_figures(text):
    return bank_figures(read_indexed(text, "unit", "capacitance", UNITS))


LOG_MEASURES = {"mirror": mirror_figures, "idac": idac_figures, "capbank": capbank_figures}
BENCHES = ("mirror", "pair", "idac", "capbank")


def measure(bench, folder):
    """Return the figures of a bench's run folder as (name, value) rows, in print order."""
    path = Path(folder) / LOG_FILE
    text = read_text(path)
    if bench == "pair":
        rows = pair_figures(text, folder)
    else:
        try:
            rows = LOG_MEASURES[bench](text)
        except MeasureError as error:
            raise MeasureError(f"{path}: {error}") from None
    for name, value in rows:
        if not math.isfinite(value):
            raise MeasureError(f"{path}: {name} is {value}")
    return rows


def format_value(value):
    """Return a figure with four decimals."""
    text = f"{value:.4f}"

    # Drop the sign of a rounded zero
    return "0.0000" if text == "-0.0000" else text


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python -m cunning.analysis.primitives",
        description="Measure the figures of a primitive cell's bench from its run log.",
    )
    parser.add_argument("bench", choices=BENCHES)
    parser.add_argument("folder", nargs="?", help="run folder, else SIGNOFF_DIR")
    arguments = parser.parse_args(argv)

    try:
        if arguments.folder is not None:
            folder = Path(arguments.folder)
        elif os.environ.get("SIGNOFF_DIR"):
            folder = Path(os.environ["SIGNOFF_DIR"])
        else:
            raise MeasureError("no run folder, give FOLDER or set SIGNOFF_DIR")

        rows = measure(arguments.bench, folder)
    except MeasureError as error:
        print(f"error: {error}", file=sys.stderr)
        return 2

    for name, value in rows:
        print(f"{name} = {format_value(value)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
