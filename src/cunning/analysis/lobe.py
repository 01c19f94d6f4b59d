"""Pulse-generator lobe measures"""

import argparse
import sys

import numpy as np

from cunning.analysis.delay import (
    NUMBER, WaveError, check_trim, crossings, format_value, ladder_scale, read_blocks, read_log, read_text,
    run_inputs,
)

CODES = 16
COPIES = 3
STROBE = "v(data)"
SWEEP_VECTORS = (STROBE, "v(lp1)", "v(ln1)")
COPY_VECTORS = (STROBE,) + tuple(f"v({lobe}{copy})" for copy in range(1, COPIES + 1) for lobe in ("lp", "ln"))
SWEEP_FILE = "lobe_wave.txt"
COPIES_FILE = "copies_wave.txt"
LOG_FILE = "run.log"

WIDTH_TARGET_PS = 100.0
SPACING_TARGET_PS = 125.0
TRIM_TOLERANCE = 0.03

# The deck picks from ngspice's own crossings of the same points, so only rounding may differ
PICK_TOLERANCE_PS = 0.01

# A repeated visit runs the same codes from the same operating point, so it too may differ only by rounding
REPEAT_TOLERANCE_PS = 0.01



def strobe_rise(time, strobe, threshold):
    """Return the time of the strobe's one rising crossing; it must stay high to the end."""
    times, rising = crossings(time, strobe, threshold)
    if times.size != 1 or not rising[0]:
        raise WaveError(f"{STROBE} crosses {times.size} times, one rising edge expected")
    return times[0]


def lobe_edges(time, strobe, lobe, threshold, name):
    """Return the rise and fall of the one lobe after the strobe's rise, in ps from it."""
    start = strobe_rise(time, strobe, threshold)
    if lobe[0] >= threshold:
        raise WaveError(f"{name} is high before the strobe")
    times, rising = crossings(time, lobe, threshold)
    if times.size == 0:
        raise WaveError(f"{name} has no lobe")
    if times.size != 2:
        raise WaveError(f"{name} crosses {times.size} times, one lobe expected")
    if not rising[0] or rising[1]:
        raise WaveError(f"{name} does not rise and fall once")
    if times[0] < start:
        raise WaveError(f"{name} rises before the strobe")
    return times[0] - start, times[1] - start


def nearest(misses):
    """Return the visited code of the least miss; of two equally near, the lower code."""
    return min(misses, key=lambda code: (misses[code], code))


def check_pick(name, picked, misses):
    """Hold the deck's pick to the visited code this script finds nearest the target."""
    if not 0 <= picked < CODES or picked != int(picked):
        raise WaveError(f"deck picked {name} code {picked}, which is not a code")
    picked = int(picked)
    if picked not in misses:
        raise WaveError(f"deck picked {name} code {picked}, which it did not visit")
    best = nearest(misses)
    if misses[picked] > misses[best] + PICK_TOLERANCE_PS:
        raise WaveError(f"deck picked {name} code {picked}, but code {best} is nearer the target")
    return picked


def read_picks(text):
    """Return the width code and the spacing code the deck picked, from its log."""
    picks = []
    for number, line in enumerate(text.splitlines(), start=1):
        fields = line.split()
        if not fields or fields[0] != "picked":
            continue
        if len(fields) != 3 or not all(NUMBER.fullmatch(field) for field in fields[1:]):
            raise WaveError(f"log line {number}: '{line.strip()}' is not two codes")
        picks.append((float(fields[1]), float(fields[2])))
    if len(picks) != 1:
        raise WaveError(f"log has {len(picks)} picked lines, 1 expected")
    return picks[0]


def read_visits(text):
    """Return the (pgc, c5) codes of each sweep run, in the order the deck ran them."""
    visits = []
    for number, line in enumerate(text.splitlines(), start=1):
        fields = line.split()
        if not fields or fields[0] != "visit":
            continue
        if len(fields) != 3 or not all(NUMBER.fullmatch(field) for field in fields[1:]):
            raise WaveError(f"log line {number}: '{line.strip()}' is not two codes")
        codes = [float(field) for field in fields[1:]]
        if not all(0 <= code < CODES and code == int(code) for code in codes):
            raise WaveError(f"log line {number}: '{line.strip()}' is not two codes from 0 to {CODES - 1}")
        visits.append((int(codes[0]), int(codes[1])))
    if not visits:
        raise WaveError("log has no visit lines")
    return visits


def read_sample(text):
    """Return True when the deck found itself in a mismatch sample, from its one 'sample' line."""
    flags = []
    for number, line in enumerate(text.splitlines(), start=1):
        fields = line.split()
        if not fields or fields[0] != "sample":
            continue
        if len(fields) != 2 or fields[1] not in ("0", "1"):
            raise WaveError(f"log line {number}: '{line.strip()}' is not 0 or 1")
        flags.append(fields[1] == "1")
    if len(flags) != 1:
        raise WaveError(f"log has {len(flags)} sample lines, 1 expected")
    return flags[0]


def sweep_figures(blocks, visits, threshold, spacing_pick):
    """Return the widths of both lobes of copy 1 by pgc code and its spacing D by c5 code, in ps.

    DL5's code moves the NMOS lobe's width a little through the edge it hands on, so widths come
    only from runs at the picked c5 code; with no picked code (a sample's short search), from every
    run. Each code keeps the figure of its last visit.
    """
    if len(blocks) != len(visits):
        raise WaveError(f"{len(blocks)} sweep blocks, but the log has {len(visits)} visit lines")

    # Measure each run
    runs = {}
    widths = {}
    spacing = {}
    for (width_code, spacing_code), block in zip(visits, blocks):
        time = block["time"] * 1e12
        try:
            p_rise, p_fall = lobe_edges(time, block[STROBE], block["v(lp1)"], threshold, "v(lp1)")
            n_rise, n_fall = lobe_edges(time, block[STROBE], block["v(ln1)"], threshold, "v(ln1)")
        except WaveError as error:
            raise WaveError(f"pgc {width_code} c5 {spacing_code}: {error}") from None
        width = (p_fall - p_rise, n_fall - n_rise)
        runs.setdefault((width_code, spacing_code), []).append((*width, n_rise - p_rise))
        if spacing_pick is None or spacing_code == spacing_pick:
            widths[width_code] = width
        spacing[spacing_code] = n_rise - p_rise

    # Require repeated visits to agree
    for (width_code, spacing_code), rows in runs.items():
        spread = np.max(np.ptp(np.array(rows), axis=0))
        if spread > REPEAT_TOLERANCE_PS:
            raise WaveError(f"pgc {width_code} c5 {spacing_code}: repeated visits differ by {spread:.3f} ps")
    if not widths:
        raise WaveError(f"no run at the picked c5 code {spacing_pick}")
    return widths, spacing


def width_step(widths, code):
    """Largest width step of either lobe between the code and its neighbours, which must have been visited."""
    neighbours = [other for other in (code - 1, code + 1) if 0 <= other < CODES]
    missing = [str(other) for other in neighbours if other not in widths]
    if missing:
        raise WaveError(f"deck picked width code {code} without visiting code {' or '.join(missing)}")
    return max(abs(widths[other][lobe] - widths[code][lobe]) for other in neighbours for lobe in (0, 1))


def copy_figures(block, threshold):
    """Return the (p_rise, p_fall, n_rise, n_fall) of each copy, in ps from the strobe."""
    time = block["time"] * 1e12
    edges = []
    for copy in range(1, COPIES + 1):
        row = []
        for lobe in ("lp", "ln"):
            name = f"v({lobe}{copy})"
            try:
                row.extend(lobe_edges(time, block[STROBE], block[name], threshold, name))
            except WaveError as error:
                raise WaveError(f"copies: {error}") from None
        edges.append(tuple(row))
    return edges


def measure(sweep_blocks, visits, copies_block, picks, trim, vdd, sample=False):
    """Return the figures as (name, value, notes) rows, in print order; times in ps.

    A mismatch sample visits only the codes either side of each target, so it gives the codes, the
    edges and the copies' figures, and leaves the reach, the step and the range of D to the corners.
    """
    threshold = vdd / 2

    # Trim step
    trim_rung, trim_error_pct = check_trim(*trim)
    trim_notes = []
    if abs(trim_error_pct) > TRIM_TOLERANCE * 100:
        trim_notes = [f"note: trim: the nearest rung is {trim_error_pct:+.2f} % from the target"]

    # Spacing over the visited codes, then the widths at the picked spacing code; a sample's two
    # runs differ in both codes, so it takes each width from its own run
    widths, spacing = sweep_figures(sweep_blocks, visits, threshold, None if sample else picks[1])
    spacing_misses = {code: abs(value - SPACING_TARGET_PS) for code, value in spacing.items()}
    spacing_code = check_pick("spacing", picks[1], spacing_misses)
    width_misses = {code: max(abs(value - WIDTH_TARGET_PS) for value in width) for code, width in widths.items()}
    width_code = check_pick("width", picks[0], width_misses)
    if not sample:
        step = width_step(widths, width_code)

        # Require both ends of the spacing range
        ends = [str(code) for code in (0, CODES - 1) if code not in spacing]
        if ends:
            raise WaveError(f"c5 code {' and '.join(ends)} not visited, the spacing range needs both ends")

    # Copies on the picked codes
    edges = copy_figures(copies_block, threshold)
    guard = min(n_rise - p_fall for _, p_fall, n_rise, _ in edges)
    first = edges[0]
    copy_error = max(
        abs((edge[fall] - edge[rise]) - (first[fall] - first[rise]))
        for edge in edges[1:]
        for rise, fall in ((0, 1), (2, 3))
    )

    rows = [
        ("trim_rung", float(trim_rung), trim_notes),
        ("trim_scale", ladder_scale(trim_rung), []),
        ("trim_error_pct", trim_error_pct, []),
    ]
    if not sample:
        rows += [
            ("width_reach_ps", min(width_misses.values()), []),
            ("width_step_ps", step, []),
        ]
    rows += [
        ("width_code", width_code, []),
        ("d_code", spacing_code, []),
    ]
    if not sample:
        rows += [
            ("d_min_ps", min(spacing.values()), []),
            ("d_max_ps", max(spacing.values()), []),
        ]
    rows += [
        ("p_rise_ps", first[0], []),
        ("p_fall_ps", first[1], []),
        ("n_rise_ps", first[2], []),
        ("n_fall_ps", first[3], []),
        ("guard_ps", guard, []),
        ("copy_width_err_ps", copy_error, []),
    ]
    return [(name, float(value), notes) for name, value, notes in rows]


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python -m cunning.analysis.lobe",
        description="Measure the pulse-generator figures from the lobe bench's log and waveforms.",
    )
    parser.add_argument("--vdd", help="supply in volts, else SIGNOFF_VDD")
    parser.add_argument("folder", nargs="?", help="run folder, else SIGNOFF_DIR")
    arguments = parser.parse_args(argv)

    try:
        # Resolve the supply and the folder
        vdd, folder = run_inputs(arguments)

        # Read the run
        log = read_text(folder / LOG_FILE)
        target, _, trials, chosen = read_log(log)
        picks = read_picks(log)
        visits = read_visits(log)
        sample = read_sample(log)
        sweep_blocks = read_blocks(folder / SWEEP_FILE, SWEEP_VECTORS)
        copies_blocks = read_blocks(folder / COPIES_FILE, COPY_VECTORS)
        if len(copies_blocks) != 1:
            raise WaveError(f"{folder / COPIES_FILE}: {len(copies_blocks)} blocks, 1 expected")
        try:
            rows = measure(sweep_blocks, visits, copies_blocks[0], picks, (trials, chosen, target), vdd, sample)
        except WaveError as error:
            raise WaveError(f"{folder}: {error}") from None
    except WaveError as error:
        print(f"error: {error}", file=sys.stderr)
        return 2

    # Print each note once, ahead of the first figure it spoils
    printed = set()
    for name, value, notes in rows:
        for note in notes:
            if note not in printed:
                print(note)
                printed.add(note)
        print(f"{name} = {format_value(value)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
