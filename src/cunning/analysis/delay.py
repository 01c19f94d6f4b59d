"""Edge delay-line measures"""

import argparse
import math
import os
import re
import sys
from pathlib import Path

import numpy as np

VECTORS = ("v(in)", "v(out)")
CODES = 16
MID_CODE = 8
WAVE_FILE = "delay_wave.txt"
HISTORY_FILE = "history_wave.txt"
LOG_FILE = "run.log"

# Trim ladder of bt: 32 currents, linear, from 1/1.4 to 1/0.6 of nominal
LADDER_LOW = 1 / 1.4
LADDER_RUNG = (1 / 0.6 - 1 / 1.4) / 31
LADDER_RUNGS = 32
LADDER_STEP_MAX = 0.045
TRIM_TOLERANCE = 0.03
CONSTANT_TOLERANCE = 1e-6

# Strobes of the history run: gaps between rising edges, in ns
HISTORY_GAPS_NS = (5.0, 10.0, 20.0)
GAP_TOLERANCE_NS = 0.05

NUMBER = re.compile(r"[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?")


class WaveError(ValueError):
    """Missing or garbled waveform file or log."""


def read_blocks(path, vectors=VECTORS):
    """Return the wrdata blocks of a file as dicts of arrays, time in seconds; each header holds vectors."""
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
            missing = [vector for vector in vectors if vector not in fields]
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


def strobes(time, source, threshold, open_end=False):
    """Return (rise, fall) of each high pulse of the source; open_end lets the last one run past the end."""
    times, rising = crossings(time, source, threshold)
    if open_end and times.size % 2:
        times = np.append(times, math.inf)
        rising = np.append(rising, False)
    if times.size == 0 or not rising[0] or times.size % 2 or not np.all(rising[0::2]) or np.any(rising[1::2]):
        kind = "strobes from low" if open_end else "whole strobes from low"
        raise WaveError(f"v(in) crosses {times.size} times, {kind} expected")
    return list(zip(times[0::2], times[1::2]))


def edge_delays(time, source, response, threshold, open_end=False):
    """Return the rising delay and the reset delay of each strobe, nan where missing.

    The rising edge must come before the strobe ends, and the reset before the next strobe.
    """
    pulses = strobes(time, source, threshold, open_end)
    times, rising = crossings(time, response, threshold)
    rise_delays, reset_delays = [], []
    for index, (rise, fall) in enumerate(pulses):
        following = pulses[index + 1][0] if index + 1 < len(pulses) else math.inf
        up = times[(times >= rise) & (times < fall) & rising]
        down = times[(times >= fall) & (times < following) & ~rising]
        rise_delays.append(up[0] - rise if up.size else math.nan)
        reset_delays.append(down[0] - fall if down.size else math.nan)
    return rise_delays, reset_delays


def steps(delays):
    """Return the delay step from each code to the next."""
    delays = np.asarray(delays, dtype=float)
    return delays[1:] - delays[:-1]


def ladder_scale(rung):
    """Current scale of one rung of the trim ladder."""
    if not 0 <= rung < LADDER_RUNGS:
        raise WaveError(f"rung {rung} is off the ladder of {LADDER_RUNGS}")
    return LADDER_LOW + rung * LADDER_RUNG


def ladder_step_max():
    """Largest relative delay step between neighbouring rungs, with delay as the inverse of current."""
    scales = [ladder_scale(rung) for rung in range(LADDER_RUNGS)]
    return max(1 - low / high for low, high in zip(scales, scales[1:]))


def read_log(text):
    """Return the target and the nominal delay in seconds, the trials and the chosen rung of a run log."""
    constants, trials, chosen = {}, [], []
    for number, line in enumerate(text.splitlines(), start=1):
        fields = line.split()
        if not fields or fields[0] not in ("ladder", "target", "nominal", "trial", "chosen"):
            continue
        if not all(NUMBER.fullmatch(field) for field in fields[1:]):
            raise WaveError(f"log line {number}: '{line.strip()}' has a field that is not a number")
        expected = {"ladder": 3, "target": 2, "nominal": 2, "trial": 3, "chosen": 2}[fields[0]]
        if len(fields) != expected:
            raise WaveError(f"log line {number}: '{line.strip()}' has {len(fields)} fields, {expected} expected")
        values = [float(field) for field in fields[1:]]
        if fields[0] == "ladder":
            constants["low"], constants["rung"] = values
        elif fields[0] in ("target", "nominal"):
            if fields[0] in constants:
                raise WaveError(f"log line {number}: a second {fields[0]} line")
            constants[fields[0]] = values[0]
        elif fields[0] == "trial":
            if values[0] != int(values[0]):
                raise WaveError(f"log line {number}: rung {values[0]} is not whole")
            trials.append((int(values[0]), values[1]))
        else:
            chosen.append(values[0])
    for name, line in (("low", "ladder"), ("target", "target"), ("nominal", "nominal")):
        if name not in constants:
            raise WaveError(f"log has no {line} line")
    if not trials:
        raise WaveError("log has no trial of the trim")
    if len(chosen) != 1:
        raise WaveError(f"log has {len(chosen)} chosen lines, 1 expected")
    if abs(constants["low"] - LADDER_LOW) > CONSTANT_TOLERANCE or abs(constants["rung"] - LADDER_RUNG) > CONSTANT_TOLERANCE:
        raise WaveError(f"deck ladder {constants['low']} + k x {constants['rung']} differs from "
                        f"{LADDER_LOW:.7f} + k x {LADDER_RUNG:.7f}")
    for name in ("target", "nominal"):
        if not constants[name] > 0:
            raise WaveError(f"{name} delay {constants[name]} is not positive")
    return constants["target"], constants["nominal"], trials, int(chosen[0])


def nearest_rung(trials, target):
    """Rung whose delay is nearest the target; of two equally near, the lower rung."""
    if not trials:
        raise WaveError("no trial to choose from")
    for rung, delay in trials:
        ladder_scale(rung)
        if not (math.isfinite(delay) and delay > 0):
            raise WaveError(f"trial of rung {rung} has the delay {delay}")
    return min(trials, key=lambda trial: (abs(trial[1] / target - 1), trial[0]))[0]


def check_trim(trials, chosen, target):
    """Return the chosen rung and its error in percent, after checking the deck's choice."""
    best = nearest_rung(trials, target)
    if chosen != best:
        raise WaveError(f"deck chose rung {chosen}, but rung {best} of its trials is nearer the target")
    tried = {rung for rung, _ in trials}
    for neighbour in (chosen - 1, chosen + 1):
        if 0 <= neighbour < LADDER_RUNGS and neighbour not in tried:
            raise WaveError(f"rung {neighbour} beside the chosen rung {chosen} was not tried")
    delay = dict(trials)[chosen]
    return chosen, (delay / target - 1) * 100


def history_figures(time, source, response, threshold):
    """Return the signed history delays in ps against the edge from rest, and the reset delay.

    The last strobe may run past the end of the run.
    """
    pulses = strobes(time, source, threshold, open_end=True)
    if len(pulses) != len(HISTORY_GAPS_NS) + 1:
        raise WaveError(f"history v(in) has {len(pulses)} strobes, {len(HISTORY_GAPS_NS) + 1} expected")
    for index, gap in enumerate(HISTORY_GAPS_NS):
        seen = (pulses[index + 1][0] - pulses[index][0]) / 1000
        if abs(seen - gap) > GAP_TOLERANCE_NS:
            raise WaveError(f"history strobe {index + 2} follows the one before by {seen:.3f} ns, {gap} expected")
    rises, resets = edge_delays(time, source, response, threshold, open_end=True)
    rest = rises[0]
    return [rise - rest for rise in rises[1:]], rest, resets[0]


def measure(code_blocks, history_block, target, nominal, trials, chosen, vdd):
    """Return the figures as (name, value, notes) rows, in print order; times in ps."""
    if len(code_blocks) != CODES:
        raise WaveError(f"{len(code_blocks)} code blocks, {CODES} expected")
    threshold = vdd / 2

    # Trim step
    rung, error_pct = check_trim(trials, chosen, target)
    trim_notes = []
    if abs(error_pct) > TRIM_TOLERANCE * 100:
        trim_notes = [f"note: trim: the nearest rung is {error_pct:+.2f} % from the target, "
                      f"more than {TRIM_TOLERANCE * 100:g} %, so the code figures are not given"]

    # Rising delay of each code
    rise = np.full(CODES, math.nan)
    for code in range(CODES):
        block = code_blocks[code]
        time = block["time"] * 1e12
        try:
            delays, _ = edge_delays(time, block["v(in)"], block["v(out)"], threshold, open_end=True)
        except WaveError as error:
            raise WaveError(f"block {code}: {error}") from None
        if len(delays) != 1:
            raise WaveError(f"block {code}: {len(delays)} strobes, 1 expected")
        rise[code] = delays[0]
    missing = [f"note: code {code}: v(out) does not rise within the strobe" for code in range(CODES) if math.isnan(rise[code])]

    # History at code 8
    time = history_block["time"] * 1e12
    try:
        history, rest, reset = history_figures(time, history_block["v(in)"], history_block["v(out)"], threshold)
    except WaveError as error:
        raise WaveError(f"history: {error}") from None
    history_notes = [] if math.isfinite(rest) else ["note: history: the edge from rest does not rise within the strobe"]
    gap_notes = [[] if math.isfinite(value) or not math.isfinite(rest) else
                 [f"note: history: the edge {gap:g} ns after the one before does not rise within the strobe"]
                 for gap, value in zip(HISTORY_GAPS_NS, history)]

    # Blank the greatest history on any missing edge, because max() passes over a nan
    worst = math.nan if any(math.isnan(value) for value in history) else max(abs(value) for value in history)
    reset_notes = [] if math.isfinite(reset) else ["note: history: v(out) is not reset before the next strobe"]

    code_notes = trim_notes + missing
    blank = bool(trim_notes)
    every = steps(rise)

    def given(value, notes):
        return math.nan if blank else value, notes

    rows = [
        ("trim_rung", float(rung), []),
        ("trim_scale", ladder_scale(rung), []),
        ("trim_error_pct", error_pct, []),
        ("nominal_mid_ps", nominal * 1e12, []),
        ("min_step_ps", *given(np.min(every), code_notes)),
        ("max_step_ps", *given(np.max(every), code_notes)),
        ("span_ps", *given(rise[CODES - 1] - rise[0], code_notes)),
        ("mid_ps", *given(rise[MID_CODE], code_notes)),
        ("history_ps", *given(worst, trim_notes + history_notes + [note for notes in gap_notes for note in notes])),
    ]
    for gap, value, notes in zip(HISTORY_GAPS_NS, history, gap_notes):
        rows.append((f"history_{gap:g}_ps", *given(value, trim_notes + history_notes + notes)))
    rows.append(("reset_ps", reset, reset_notes))
    return [(name, float(value), notes) for name, value, notes in rows]


def format_value(value):
    """Return a figure with four decimals, or nan."""
    if math.isnan(value):
        return "nan"
    text = f"{value:.4f}"

    # Drop the sign of a rounded zero
    return "0.0000" if text == "-0.0000" else text


def print_rows(rows):
    """Print each figure as name = value, each note once ahead of the first figure it spoils."""
    printed = set()
    for name, value, notes in rows:
        for note in notes:
            if note not in printed:
                print(note)
                printed.add(note)
        print(f"{name} = {format_value(value)}")


def read_text(path):
    try:
        return Path(path).read_text()
    except OSError as error:
        raise WaveError(f"{path}: cannot read ({error.strerror})") from None
    except UnicodeDecodeError:
        raise WaveError(f"{path}: not a text file") from None


def run_inputs(arguments):
    """Return the supply in volts and the run folder, from the arguments or signoff's environment."""
    vdd_text = arguments.vdd if arguments.vdd is not None else os.environ.get("SIGNOFF_VDD")
    if vdd_text is None:
        raise WaveError("no supply, give --vdd or set SIGNOFF_VDD")
    try:
        vdd = float(vdd_text)
    except ValueError:
        raise WaveError(f"supply '{vdd_text}' is not a number") from None
    if not math.isfinite(vdd) or vdd <= 0:
        raise WaveError(f"supply {vdd_text} must be a positive number of volts")
    if arguments.folder is not None:
        return vdd, Path(arguments.folder)
    if os.environ.get("SIGNOFF_DIR"):
        return vdd, Path(os.environ["SIGNOFF_DIR"])
    raise WaveError("no run folder, give FOLDER or set SIGNOFF_DIR")


def read_one_block(path, vectors=VECTORS):
    """The single block of a wave file."""
    blocks = read_blocks(path, vectors)
    if len(blocks) != 1:
        raise WaveError(f"{path}: {len(blocks)} blocks, 1 expected")
    return blocks[0]


def run_measure(prog, description, measure_folder, argv=None):
    """Parse the command line, measure one run folder and print its figures; exit 2 on any WaveError."""
    parser = argparse.ArgumentParser(prog=prog, description=description)
    parser.add_argument("--vdd", help="supply in volts, else SIGNOFF_VDD")
    parser.add_argument("folder", nargs="?", help="run folder, else SIGNOFF_DIR")
    arguments = parser.parse_args(argv)
    try:
        vdd, folder = run_inputs(arguments)
        rows = measure_folder(folder, vdd)
    except WaveError as error:
        print(f"error: {error}", file=sys.stderr)
        return 2
    print_rows(rows)
    return 0


def measure_folder(folder, vdd):
    """Rows of one run folder of the delay bench."""
    target, nominal, trials, chosen = read_log(read_text(folder / LOG_FILE))
    code_blocks = read_blocks(folder / WAVE_FILE)
    history_block = read_one_block(folder / HISTORY_FILE)
    try:
        return measure(code_blocks, history_block, target, nominal, trials, chosen, vdd)
    except WaveError as error:
        raise WaveError(f"{folder}: {error}") from None


def main(argv=None):
    return run_measure("python -m cunning.analysis.delay",
                       "Measure the delay-line figures from the delay bench's log and waveforms.", measure_folder, argv)


if __name__ == "__main__":
    sys.exit(main())
