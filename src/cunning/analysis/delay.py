"""Delay-line delay measure"""

import argparse
import math
import os
import re
import sys
from pathlib import Path

import numpy as np

VECTORS = ("v(in)", "v(out)")
CODES = 16
BLOCKS = CODES + 1
MID_CODE = 8
TRAIN_PULSES = 3
WAVE_FILE = "delay_wave.txt"

NUMBER = re.compile(r"[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?")


class WaveError(ValueError):
    """Missing or garbled waveform file."""


def read_blocks(path):
    """Return the wrdata blocks of a file as dicts of arrays, time in seconds."""
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise WaveError(f"{path}: cannot read ({error.strerror})") from None
    except UnicodeDecodeError:
        raise WaveError(f"{path}: not a text file") from None
    if not text.strip():
        raise WaveError(f"{path}: empty file")

    blocks = []
    names = None
    rows = []

    def close_block():
        if names is None:
            return
        if len(rows) < 2:
            raise WaveError(f"{path}: block {len(blocks)} has {len(rows)} rows, at least 2 needed")
        table = np.array([row for row, _ in rows])
        backward = np.flatnonzero(np.diff(table[:, 0]) < 0)
        if backward.size:
            line = rows[backward[0] + 1][1]
            raise WaveError(f"{path} line {line}: time goes backwards")
        blocks.append({name: table[:, column] for column, name in enumerate(names)})

    for number, line in enumerate(text.splitlines(), start=1):
        fields = line.split()
        if not fields:
            continue

        # Start a block at each header
        if fields[0].lower() == "time":
            close_block()
            missing = [vector for vector in VECTORS if vector not in fields]
            if missing:
                raise WaveError(f"{path} line {number}: header lacks {', '.join(missing)}")
            names = fields
            rows = []
            continue

        # Parse one row
        if names is None:
            raise WaveError(f"{path} line {number}: data before the first header")
        if len(fields) != len(names):
            raise WaveError(f"{path} line {number}: {len(fields)} fields, {len(names)} expected")
        for field in fields:
            if not NUMBER.fullmatch(field):
                raise WaveError(f"{path} line {number}: '{field}' is not a number")
        rows.append(([float(field) for field in fields], number))

    close_block()
    return blocks


def crossings(time, value, threshold):
    """Return the times and directions (True for rising) of threshold crossings."""
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    high = value >= threshold
    index = np.flatnonzero(high[1:] != high[:-1])
    before, after = value[index], value[index + 1]
    fraction = (threshold - before) / (after - before)
    times = time[index] + fraction * (time[index + 1] - time[index])
    return times, high[index + 1]


def edge_delays(time, source, response, threshold):
    """Return the rising and falling delays of response behind source, nan where missing."""
    source_times, source_rising = crossings(time, source, threshold)
    if source_times.size != 2 or not source_rising[0] or source_rising[1]:
        raise WaveError(f"input crosses {source_times.size} times, one rise then one fall expected")
    rise, fall = source_times
    response_times, response_rising = crossings(time, response, threshold)

    def first(start, stop, rising):
        found = response_times[
            (response_times >= start) & (response_times < stop) & (response_rising == rising)
        ]
        return found[0] - start if found.size else math.nan

    return first(rise, fall, True), first(fall, math.inf, False)


def steps(delays):
    """Return the delay step from each code to the next."""
    delays = np.asarray(delays, dtype=float)
    return delays[1:] - delays[:-1]


def pulse_widths(time, value, threshold):
    """Return the widths of the complete high pulses, rising to the next falling crossing."""
    times, rising = crossings(time, value, threshold)

    # Skip a leading fall, so that crossings pair as rise then fall
    if times.size and not rising[0]:
        times = times[1:]
    count = times.size // 2
    return times[1 : 2 * count : 2] - times[0 : 2 * count : 2]


def measure(blocks, vdd):
    """Return the figures in picoseconds as (name, value, notes) rows, in print order."""
    if len(blocks) != BLOCKS:
        raise WaveError(f"{len(blocks)} blocks, {BLOCKS} expected")
    threshold = vdd / 2

    # Measure each code
    rise = np.full(CODES, math.nan)
    fall = np.full(CODES, math.nan)
    for code in range(CODES):
        block = blocks[code]
        time = block["time"] * 1e12
        try:
            rise[code], fall[code] = edge_delays(time, block["v(in)"], block["v(out)"], threshold)
        except WaveError as error:
            raise WaveError(f"block {code}: v(in) {error}") from None

    def about(delays, codes, text):
        return [f"note: code {code}: v(out) {text}" for code in codes if math.isnan(delays[code])]

    # Collect the reasons for missing delays
    rise_text = "does not rise between the rise and the fall of v(in)"
    fall_text = "does not fall after the fall of v(in)"
    ends = (0, CODES - 1)
    every_code = about(rise, range(CODES), rise_text) + about(fall, range(CODES), fall_text)

    # Combine both edges
    every_step = np.concatenate([steps(rise), steps(fall)])
    rows = [
        ("min_step_ps", np.min(every_step), every_code),
        ("max_step_ps", np.max(every_step), every_code),
        ("span_rise_ps", rise[CODES - 1] - rise[0], about(rise, ends, rise_text)),
        ("span_fall_ps", fall[CODES - 1] - fall[0], about(fall, ends, fall_text)),
        ("mid_rise_ps", rise[MID_CODE], about(rise, [MID_CODE], rise_text)),
        ("mid_fall_ps", fall[MID_CODE], about(fall, [MID_CODE], fall_text)),
    ]

    # Measure the pulse train
    block = blocks[CODES]
    time = block["time"] * 1e12
    source_widths = pulse_widths(time, block["v(in)"], threshold)
    if source_widths.size != TRAIN_PULSES:
        raise WaveError(
            f"block {CODES}: v(in) has {source_widths.size} pulses, {TRAIN_PULSES} expected"
        )
    widths = pulse_widths(time, block["v(out)"], threshold)
    train_notes = []

    # Blank every width of a short train, because a lost pulse leaves the rest unmatched
    if widths.size < TRAIN_PULSES:
        train_notes = [f"note: train: v(out) has {widths.size} pulses, {TRAIN_PULSES} needed"]
        widths = np.full(TRAIN_PULSES, math.nan)
    for pulse in range(TRAIN_PULSES):
        rows.append((f"train_width_{pulse + 1}_ps", widths[pulse], train_notes))
    for pulse in range(TRAIN_PULSES):
        rows.append((f"train_in_width_{pulse + 1}_ps", source_widths[pulse], []))

    return [(name, float(value), reasons) for name, value, reasons in rows]


def format_value(value):
    """Return a figure with four decimals, or nan."""
    if math.isnan(value):
        return "nan"
    text = f"{value:.4f}"

    # Drop the sign of a rounded zero
    return "0.0000" if text == "-0.0000" else text


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python -m cunning.analysis.delay",
        description="Measure the delay-line figures from the delay bench waveforms.",
    )
    parser.add_argument("--vdd", help="supply in volts, else SIGNOFF_VDD")
    parser.add_argument("file", nargs="?", help=f"waveform file, else {WAVE_FILE} in SIGNOFF_DIR")
    arguments = parser.parse_args(argv)

    try:
        # Resolve the supply and the file
        vdd_text = arguments.vdd if arguments.vdd is not None else os.environ.get("SIGNOFF_VDD")
        if vdd_text is None:
            raise WaveError("no supply, give --vdd or set SIGNOFF_VDD")
        try:
            vdd = float(vdd_text)
        except ValueError:
            raise WaveError(f"supply '{vdd_text}' is not a number") from None
        if not math.isfinite(vdd) or vdd <= 0:
            raise WaveError(f"supply {vdd_text} must be a positive number of volts")
        if arguments.file is not None:
            path = Path(arguments.file)
        elif os.environ.get("SIGNOFF_DIR"):
            path = Path(os.environ["SIGNOFF_DIR"]) / WAVE_FILE
        else:
            raise WaveError("no waveform file, give FILE or set SIGNOFF_DIR")

        blocks = read_blocks(path)
        try:
            rows = measure(blocks, vdd)
        except WaveError as error:
            raise WaveError(f"{path}: {error}") from None
    except WaveError as error:
        print(f"error: {error}", file=sys.stderr)
        return 2

    # Print each note once, ahead of the first figure it spoils
    printed = set()
    for name, value, reasons in rows:
        for reason in reasons:
            if reason not in printed:
                print(reason)
                printed.add(reason)
        print(f"{name} = {format_value(value)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
