"""Pulse-generator lobe measures"""

import argparse
import math
import sys

import numpy as np

from cunning.analysis.delay import (
    NUMBER, WaveError, check_trim, crossings, ladder_scale, print_rows, read_blocks, read_log,
    read_one_block, read_text, run_inputs,
)

MODES = ("lobe", "copies")
WIDTH_CODES = 32
SPACING_CODES = 16

# Visits of the lobe bench: both codes halved at once, then D around the halving's c5 at its pgc, then the widths
# around the halving's pgc at the picked c5, each code held at the end of its range
HALVING_VISITS = 5
SPACING_OFFSETS = (-1, 0, 1)
WIDTH_OFFSETS = (-2, -1, 0, 1)

COPIES = 3
STROBES = tuple(f"v(data{copy})" for copy in range(1, COPIES + 1))
STROBE = STROBES[0]
LOBES = tuple(f"v({lobe}{copy})" for copy in range(1, COPIES + 1) for lobe in ("lp", "ln"))
GATES = ("v(gp)", "v(gn)")
VISIT_VECTORS = (STROBE, "v(lp1)", "v(ln1)")
PICKED_VECTORS = VISIT_VECTORS + GATES
HISTORY_VECTORS = VISIT_VECTORS
COPY_VECTORS = STROBES + LOBES
VISITS_FILE = "lobe_wave.txt"
PICKED_FILE = "picked_wave.txt"
HISTORY_FILE = "history_wave.txt"
COPIES_FILE = "copies_wave.txt"
LOG_FILE = "run.log"

# Deck's targets, w = 0.4 T and D = T/2 at the centred T, and the width the reach row judges
PERIOD_PS = 245.0
WIDTH_TARGET_PS = 98.0
SPACING_TARGET_PS = 122.5
REACH_TARGET_PS = 100.0
TRIM_TOLERANCE = 0.03

# Strobes of the copies run and of the history run
STROBE_TOLERANCE_PS = 0.5
HISTORY_GAP_PS = 5000.0
GAP_TOLERANCE_PS = 50.0

# The deck picks from ngspice's own crossings of the same points, so only rounding may differ
PICK_TOLERANCE_PS = 0.01

# A repeated visit runs the same codes from the same operating point, so it too may differ only by rounding
REPEAT_TOLERANCE_PS = 0.01


class MissingLobe(WaveError):
    """Run without a whole lobe."""


def strobe_rises(time, strobe, threshold, name, count=1):
    """Return the rising crossings of count strobes from low; the last one stays high to the end."""
    times, _ = crossings(time, strobe, threshold)
    if strobe[0] >= threshold or times.size != 2 * count - 1:
        strobes = "one strobe" if count == 1 else f"{count} strobes"
        raise WaveError(f"{name} crosses {times.size} times, {strobes} from low expected")
    return list(times[0::2])


def lobe_edges(time, lobe, threshold, name, starts):
    """Return the rise and fall of the one lobe after each strobe, in ps from that strobe's rise."""
    if lobe[0] >= threshold:
        raise WaveError(f"{name} is high before the strobe")
    times, _ = crossings(time, lobe, threshold)
    if times.size and times[0] < starts[0]:
        raise WaveError(f"{name} rises before the strobe")

    # Take each strobe's crossings up to the next strobe
    edges = []
    for index, start in enumerate(starts):
        stop = starts[index + 1] if index + 1 < len(starts) else math.inf
        inside = times[(times >= start) & (times < stop)]
        label = name if len(starts) == 1 else f"{name} after strobe {index + 1}"
        if inside.size > 2:
            raise WaveError(f"{label} crosses {inside.size} times, one lobe expected")
        if inside.size == 0:
            raise MissingLobe(f"{label} has no lobe")
        if inside.size == 1:
            raise MissingLobe(f"{label} rises but does not fall")
        edges.append((inside[0] - start, inside[1] - start))
    return edges


def run_edges(block, threshold):
    """Return copy 1's (p_rise, p_fall, n_rise, n_fall) in ps from the strobe of a run with one strobe."""
    time = block["time"] * 1e12
    starts = strobe_rises(time, block[STROBE], threshold, STROBE)
    (p_rise, p_fall), = lobe_edges(time, block["v(lp1)"], threshold, "v(lp1)", starts)
    (n_rise, n_fall), = lobe_edges(time, block["v(ln1)"], threshold, "v(ln1)", starts)
    return p_rise, p_fall, n_rise, n_fall


def nearest(misses):
    """Return the code of the least miss; of two equally near, the lower code."""
    return min(misses, key=lambda code: (misses[code], code))


def check_pick(name, picked, misses, where):
    """Hold the deck's pick to the visited code nearest the target; misses are None without lobes."""
    if picked not in misses:
        raise WaveError(f"deck picked {name} code {picked}, which it did not visit {where}")
    if misses[picked] is None:
        raise WaveError(f"deck picked {name} code {picked}, whose visit {where} has no whole lobes")
    given = {code: miss for code, miss in misses.items() if miss is not None}
    best = nearest(given)
    if given[picked] > given[best] + PICK_TOLERANCE_PS:
        raise WaveError(f"deck picked {name} code {picked}, but code {best} is nearer the target {where}")
    return picked


def read_codes(text, keyword):
    """Return the (pgc, c5) codes of each log line that begins with the keyword, in log order."""
    codes = []
    for number, line in enumerate(text.splitlines(), start=1):
        fields = line.split()
        if not fields or fields[0] != keyword:
            continue
        if len(fields) != 3 or not all(NUMBER.fullmatch(field) for field in fields[1:]):
            raise WaveError(f"log line {number}: '{line.strip()}' is not two codes")
        values = [float(field) for field in fields[1:]]
        if not all(0 <= value < limit and value == int(value)
                   for value, limit in zip(values, (WIDTH_CODES, SPACING_CODES))):
            raise WaveError(f"log line {number}: '{line.strip()}' is not a pgc code from 0 to {WIDTH_CODES - 1} "
                            f"and a c5 code from 0 to {SPACING_CODES - 1}")
        codes.append((int(values[0]), int(values[1])))
    return codes


def read_one_codes(text, keyword):
    """Return the codes of the log's one line that begins with the keyword."""
    codes = read_codes(text, keyword)
    if len(codes) != 1:
        raise WaveError(f"log has {len(codes)} {keyword} lines, 1 expected")
    return codes[0]


def clamp(code, codes):
    return min(max(code, 0), codes - 1)


def describe(visits):
    return ", ".join(f"pgc {width_code} c5 {spacing_code}" for width_code, spacing_code in visits)


def visit_plan(visits):
    """Return the halving's pgc and the c5 of the width visits, after checking the order of the visits."""
    expected = HALVING_VISITS + len(SPACING_OFFSETS) + len(WIDTH_OFFSETS)
    if len(visits) != expected:
        raise WaveError(f"log has {len(visits)} visit lines, {expected} expected")
    first = HALVING_VISITS + 1
    last = HALVING_VISITS + len(SPACING_OFFSETS)

    # D visits at the halving's pgc
    spacing_visits = visits[first - 1:last]
    halving_pgc = spacing_visits[0][0]
    centre = spacing_visits[SPACING_OFFSETS.index(0)][1]
    if spacing_visits != [(halving_pgc, clamp(centre + offset, SPACING_CODES)) for offset in SPACING_OFFSETS]:
        raise WaveError(f"visits {first} to {last} ({describe(spacing_visits)}) are not one below to one above "
                        f"c5 {centre} at one pgc")

    # Width visits at one c5
    width_visits = visits[last:]
    spacing_code = width_visits[0][1]
    if width_visits != [(clamp(halving_pgc + offset, WIDTH_CODES), spacing_code) for offset in WIDTH_OFFSETS]:
        raise WaveError(f"visits {last + 1} to {expected} ({describe(width_visits)}) are not two below to one above "
                        f"pgc {halving_pgc} at one c5")
    return halving_pgc, spacing_code


def visit_runs(blocks, visits, threshold):
    """Return copy 1's (p width, n width, D) in ps by visited code pair, None for a run without a whole
    lobe, and a note for each such pair."""
    if len(blocks) != len(visits):
        raise WaveError(f"{len(blocks)} visit blocks, but the log has {len(visits)} visit lines")

    # Measure each run
    runs = {}
    notes = {}
    for (width_code, spacing_code), block in zip(visits, blocks):
        label = f"pgc {width_code} c5 {spacing_code}"
        try:
            p_rise, p_fall, n_rise, n_fall = run_edges(block, threshold)
            row = (p_fall - p_rise, n_fall - n_rise, n_rise - p_rise)
        except MissingLobe as missing:
            row = None
            notes[width_code, spacing_code] = f"note: {label}: {missing}, so the visit gives no width or D"
        except WaveError as error:
            raise WaveError(f"{label}: {error}") from None
        runs.setdefault((width_code, spacing_code), []).append(row)

    # Require repeated visits to agree
    figures = {}
    for (width_code, spacing_code), rows in runs.items():
        given = [row for row in rows if row is not None]
        if given and len(given) < len(rows):
            raise WaveError(f"pgc {width_code} c5 {spacing_code}: repeated visits differ, "
                            f"{len(rows) - len(given)} of {len(rows)} without a whole lobe")
        if given:
            spread = np.max(np.ptp(np.array(given), axis=0))
            if spread > REPEAT_TOLERANCE_PS:
                raise WaveError(f"pgc {width_code} c5 {spacing_code}: repeated visits differ by {spread:.3f} ps")
        figures[width_code, spacing_code] = rows[-1]
    return figures, notes


def width_misses(widths, target):
    """Worse lobe's distance from the target by code, None for a code without widths."""
    return {code: None if width is None else max(abs(value - target) for value in width)
            for code, width in widths.items()}


def neighbour_step(values, code, codes, kind, label, where):
    """Return the largest change from the code to its neighbours, or nan and notes when one has no figure."""
    neighbours = [other for other in (code - 1, code + 1) if 0 <= other < codes]
    notes = []
    for other in neighbours:
        if other not in values:
            notes.append(f"note: {label}: {kind} {other} beside {kind} {code} was not visited {where}")
        elif values[other] is None:
            notes.append(f"note: {label}: {kind} {other} beside {kind} {code} has no whole lobes {where}")
    if notes:
        return math.nan, notes
    return max(np.max(np.abs(np.subtract(values[other], values[code]))) for other in neighbours), []


def visit_figures(figures, notes, visits, picks):
    """Return the rows of the visits: D by c5 at the halving's pgc, widths by pgc at the picked c5."""
    halving_pgc, width_spacing = visit_plan(visits)
    width_pick, spacing_pick = picks

    # Sort the notes of runs without lobes by the figures they spoil
    width_notes = [note for (_, spacing_code), note in notes.items() if spacing_code == spacing_pick]
    spacing_notes = [note for (width_code, _), note in notes.items() if width_code == halving_pgc]
    halving_notes = [note for (width_code, spacing_code), note in notes.items()
                     if spacing_code != spacing_pick and width_code != halving_pgc]

    # D of the visits at the halving's pgc
    where = f"at pgc {halving_pgc}"
    spacing = {spacing_code: None if row is None else row[2]
               for (width_code, spacing_code), row in figures.items() if width_code == halving_pgc}
    misses = {code: None if value is None else abs(value - SPACING_TARGET_PS) for code, value in spacing.items()}
    spacing_code = check_pick("D", spacing_pick, misses, where)
    if spacing_code != width_spacing:
        raise WaveError(f"deck picked D code {spacing_code}, but its width visits ran at c5 {width_spacing}")
    spacing_step, spacing_step_notes = neighbour_step(spacing, spacing_code, SPACING_CODES, "c5", "D step", where)

    # Widths of the visits at the picked c5
    where = f"at c5 {spacing_code}"
    widths = {width_code: None if row is None else row[:2]
              for (width_code, code), row in figures.items() if code == spacing_code}
    width_code = check_pick("width", width_pick, width_misses(widths, WIDTH_TARGET_PS), where)

    # Reach and step judged at 100 ps, over the codes that have widths
    reach = {code: miss for code, miss in width_misses(widths, REACH_TARGET_PS).items() if miss is not None}
    reach_code = nearest(reach)
    width_step, width_step_notes = neighbour_step(widths, reach_code, WIDTH_CODES, "pgc", "width step", where)

    width_notes = halving_notes + width_notes
    spacing_notes = halving_notes + spacing_notes
    return [
        ("width_reach_ps", reach[reach_code], width_notes),
        ("reach_code", reach_code, width_notes),
        ("width_step_ps", width_step, width_notes + width_step_notes),
        ("width_code", width_code, width_notes),
        ("d_code", spacing_code, spacing_notes),
        ("d_step_ps", spacing_step, spacing_notes + spacing_step_notes),
    ]


def gate_pulse(time, gate, threshold, name, rest_high, start):
    """Return the width of the one pulse of an output gate away from its rest, after the strobe."""
    kind = "low" if rest_high else "high"
    if (gate[0] >= threshold) != rest_high:
        raise WaveError(f"{name} does not rest {'high' if rest_high else 'low'} before the strobe")
    times, _ = crossings(time, gate, threshold)
    if times.size % 2:
        raise WaveError(f"{name} is still {kind} when the run ends")
    if times.size != 2:
        raise WaveError(f"{name} has {times.size // 2} {kind} pulses, 1 expected")
    if times[0] < start:
        raise WaveError(f"{name} goes {kind} before {STROBE} rises")
    return times[1] - times[0]


def picked_figures(block, threshold):
    """Return copy 1's edges on the picked codes and the widths of the pulses of gp and gn, in ps."""
    edges = run_edges(block, threshold)
    time = block["time"] * 1e12
    start = strobe_rises(time, block[STROBE], threshold, STROBE)[0]
    gate_p = gate_pulse(time, block["v(gp)"], threshold, "v(gp)", True, start)
    gate_n = gate_pulse(time, block["v(gn)"], threshold, "v(gn)", False, start)
    return edges, gate_p, gate_n


def history_figure(block, threshold):
    """Return the largest change of either width or D after the second strobe against the first, in ps."""
    time = block["time"] * 1e12
    starts = strobe_rises(time, block[STROBE], threshold, STROBE, count=2)
    gap = starts[1] - starts[0]
    if abs(gap - HISTORY_GAP_PS) > GAP_TOLERANCE_PS:
        raise WaveError(f"{STROBE} strobes are {gap:.1f} ps apart, {HISTORY_GAP_PS:g} expected")
    pmos = lobe_edges(time, block["v(lp1)"], threshold, "v(lp1)", starts)
    nmos = lobe_edges(time, block["v(ln1)"], threshold, "v(ln1)", starts)
    first, second = [(p_fall - p_rise, n_fall - n_rise, n_rise - p_rise)
                     for (p_rise, p_fall), (n_rise, n_fall) in zip(pmos, nmos)]
    return max(abs(later - earlier) for earlier, later in zip(first, second))


def copy_edges(block, threshold):
    """Return each copy's (p_rise, p_fall, n_rise, n_fall) in ps from its own strobe."""
    time = block["time"] * 1e12
    starts = [strobe_rises(time, block[name], threshold, name)[0] for name in STROBES]
    for copy in range(1, COPIES):
        offset = starts[copy] - starts[0]
        if abs(offset - copy * PERIOD_PS) > STROBE_TOLERANCE_PS:
            raise WaveError(f"{STROBES[copy]} rises {offset:.2f} ps after {STROBE}, {copy * PERIOD_PS:g} expected")
    edges = []
    for copy, start in enumerate(starts, start=1):
        (p_rise, p_fall), = lobe_edges(time, block[f"v(lp{copy})"], threshold, f"v(lp{copy})", [start])
        (n_rise, n_fall), = lobe_edges(time, block[f"v(ln{copy})"], threshold, f"v(ln{copy})", [start])
        edges.append((p_rise, p_fall, n_rise, n_fall))
    return edges


def edge_rows(edges):
    return [("p_rise_ps", edges[0], []), ("p_fall_ps", edges[1], []), ("n_rise_ps", edges[2], []),
            ("n_fall_ps", edges[3], [])]


def measure_lobe(visit_blocks, visits, picked_block, history_block, picks, trim, vdd):
    """Return the lobe bench's figures as (name, value, notes) rows, in print order; times in ps."""
    threshold = vdd / 2

    # Trim step
    trim_rung, trim_error_pct = check_trim(*trim)
    trim_notes = []
    if abs(trim_error_pct) > TRIM_TOLERANCE * 100:
        trim_notes = [f"note: trim: the nearest rung is {trim_error_pct:+.2f} % from the target, "
                      f"more than {TRIM_TOLERANCE * 100:g} %, so the lobe figures are not given"]

    # Codes from the visits
    figures, notes = visit_runs(visit_blocks, visits, threshold)
    rows = visit_figures(figures, notes, visits, picks)

    # Lobes and output gates on the picked codes
    try:
        edges, gate_p, gate_n = picked_figures(picked_block, threshold)
    except WaveError as error:
        raise WaveError(f"picked: {error}") from None
    rows += edge_rows(edges) + [
        ("gate_p_width_ps", gate_p, []),
        ("gate_n_width_ps", gate_n, []),
        ("lobe_balance_ps", abs(gate_p - gate_n), []),
    ]

    # History over two strobes
    try:
        rows.append(("history_ps", history_figure(history_block, threshold), []))
    except WaveError as error:
        raise WaveError(f"history: {error}") from None

    # Blank every lobe figure of a trim that misses
    if trim_notes:
        rows = [(name, math.nan, trim_notes + notes) for name, _, notes in rows]
    rows = [
        ("trim_rung", float(trim_rung), []),
        ("trim_scale", ladder_scale(trim_rung), []),
        ("trim_error_pct", trim_error_pct, []),
    ] + rows
    return [(name, float(value), notes) for name, value, notes in rows]


def measure_copies(block, codes, vdd):
    """Return the lobe_copies bench's figures as (name, value, notes) rows, in print order; times in ps."""
    try:
        edges = copy_edges(block, vdd / 2)
    except WaveError as error:
        raise WaveError(f"copies: {error}") from None
    first = edges[0]
    guard_inside = min(n_rise - p_fall for _, p_fall, n_rise, _ in edges)

    # The next copy's PMOS lobe is taken to rise exactly T after this copy's, as the delay-line codes of
    # a tuned part place it, so the gap between copies comes from each copy's own edges
    guard_between = min(PERIOD_PS - (n_fall - p_rise) for p_rise, _, _, n_fall in edges[:-1])
    copy_error = max(
        abs((edge[fall] - edge[rise]) - (first[fall] - first[rise]))
        for edge in edges[1:]
        for rise, fall in ((0, 1), (2, 3))
    )
    rows = [("width_code", codes[0], []), ("d_code", codes[1], [])] + edge_rows(first) + [
        ("guard_inside_ps", guard_inside, []),
        ("guard_between_ps", guard_between, []),
        ("guard_ps", min(guard_inside, guard_between), []),
        ("copy_width_err_ps", copy_error, []),
    ]
    return [(name, float(value), notes) for name, value, notes in rows]


def measure_folder(mode, folder, vdd):
    """Return the rows of a run folder of the mode's bench."""
    log = read_text(folder / LOG_FILE)
    if mode == "copies":
        codes = read_one_codes(log, "codes")
        block = read_one_block(folder / COPIES_FILE, COPY_VECTORS)
        try:
            return measure_copies(block, codes, vdd)
        except WaveError as error:
            raise WaveError(f"{folder}: {error}") from None

    target, _, trials, chosen = read_log(log)
    visits = read_codes(log, "visit")
    picks = read_one_codes(log, "picked")
    visit_blocks = read_blocks(folder / VISITS_FILE, VISIT_VECTORS)
    picked_block = read_one_block(folder / PICKED_FILE, PICKED_VECTORS)
    history_block = read_one_block(folder / HISTORY_FILE, HISTORY_VECTORS)
    try:
        return measure_lobe(visit_blocks, visits, picked_block, history_block, picks, (trials, chosen, target), vdd)
    except WaveError as error:
        raise WaveError(f"{folder}: {error}") from None


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python -m cunning.analysis.lobe",
        description="Measure the pulse-generator figures from the log and waveforms of the lobe bench "
                    "or of the lobe_copies bench.",
    )
    parser.add_argument("--vdd", help="supply in volts, else SIGNOFF_VDD")
    parser.add_argument("mode", nargs="?", default="lobe", help="lobe (the default) or copies")
    parser.add_argument("folder", nargs="?", help="run folder, else SIGNOFF_DIR")
    arguments = parser.parse_args(argv)

    try:
        # Resolve the mode, the supply and the folder
        if arguments.mode not in MODES:
            raise WaveError(f"unknown mode '{arguments.mode}', {' or '.join(MODES)} expected")
        vdd, folder = run_inputs(arguments)

        # Read and measure the run
        rows = measure_folder(arguments.mode, folder, vdd)
    except WaveError as error:
        print(f"error: {error}", file=sys.stderr)
        return 2

    print_rows(rows)
    return 0


if __name__ == "__main__":
    sys.exit(main())
