"""Fixed-delay measure"""

import math
import sys

import numpy as np

from . import delay
from .delay import WaveError

CODES_FILE = "fixed_codes_wave.txt"
FIXED_FILE = "fixed_wave.txt"
CODE_VECTORS = ("v(in)", "v(out)")
FIXED_VECTORS = ("v(data)", "v(t1)", "v(t2)")

# Timing plan's centred spacing, and the codes kept spare at each end of DL2 and DL3
T_TARGET_PS = 245.0
SPARE_CODES = 1

# DL1 leaves code 8 only for a spacing error smaller by more than this
MOVE_TOLERANCE_PS = 0.5


def reach_window(rise, target):
    """Return the fixed delays from which the spare-free codes of DL2 or DL3 reach the target beside DL1 at code 8.

    The spacing is the fixed delay plus the code's delay less DL1's code-8 delay, and the delay rises
    with the code, so the least fixed delay needs the highest usable code and the greatest the lowest.
    """
    top = delay.CODES - 1 - SPARE_CODES
    return target - (rise[top] - rise[delay.MID_CODE]), target + (rise[delay.MID_CODE] - rise[SPARE_CODES])


def room(value, window):
    """Least distance from a fixed delay to either end of its window; negative outside it."""
    low, high = window
    return min(value - low, high - value)


def nearest_codes(rise, fixed, targets):
    """Return the codes of the lines behind each fixed delay that bring its spacing nearest its target,
    DL1 at code 8, and the largest error left."""
    codes, errors = [], []
    for value, target in zip(fixed, targets):
        misses = np.abs(value + rise - rise[delay.MID_CODE] - target)
        code = int(np.argmin(misses))
        codes.append(code)
        errors.append(float(misses[code]))
    return codes, max(errors)


def moved_codes(rise, fixed, targets):
    """Return DL1's code and the codes behind each fixed delay that together bring every spacing nearest
    its target, every code one off the ends, and the largest error left. Of errors within the
    tolerance of the least, DL1's code nearest 8 is taken, and then the lowest."""
    usable = np.arange(SPARE_CODES, delay.CODES - SPARE_CODES)
    choices = []
    for first in usable:
        first = int(first)
        codes, error = [first], 0.0
        for value, target in zip(fixed, targets):
            misses = np.abs(value + rise[usable] - rise[first] - target)
            codes.append(int(usable[np.argmin(misses)]))
            error = max(error, float(np.min(misses)))
        choices.append((error, codes))
    least = min(error for error, _ in choices)
    error, codes = min((choice for choice in choices if choice[0] <= least + MOVE_TOLERANCE_PS),
                       key=lambda choice: (abs(choice[1][0] - delay.MID_CODE), choice[1][0]))
    return codes, error


def code_delays(blocks, threshold):
    """Rising delay of each code in ps, nan where the output does not rise within the strobe."""
    if len(blocks) != delay.CODES:
        raise WaveError(f"{len(blocks)} code blocks, {delay.CODES} expected")
    rise = np.full(delay.CODES, math.nan)
    for code, block in enumerate(blocks):
        time = block["time"] * 1e12
        try:
            delays, _ = delay.edge_delays(time, block["v(in)"], block["v(out)"], threshold, open_end=True)
        except WaveError as error:
            raise WaveError(f"code block {code}: {error}") from None
        if len(delays) != 1:
            raise WaveError(f"code block {code}: {len(delays)} strobes, 1 expected")
        rise[code] = delays[0]
    return rise


def fixed_delays(block, threshold):
    """T and 2T in ps from the strobe, nan for an output that does not rise within it."""
    time = block["time"] * 1e12
    values = []
    for name in ("v(t1)", "v(t2)"):
        try:
            delays, _ = delay.edge_delays(time, block["v(data)"], block[name], threshold, open_end=True)
        except WaveError as error:
            raise WaveError(f"{name}: {error}") from None
        if len(delays) != 1:
            raise WaveError(f"{name}: {len(delays)} strobes, 1 expected")
        values.append(delays[0])
    return values


def measure(code_blocks, fixed_block, target, trials, chosen, vdd):
    """Return the figures as (name, value, notes) rows, in print order; times in ps."""
    threshold = vdd / 2

    # Trim step
    rung, error_pct = delay.check_trim(trials, chosen, target)
    notes = []
    if abs(error_pct) > delay.TRIM_TOLERANCE * 100:
        notes.append(f"note: trim: the nearest rung is {error_pct:+.2f} % from the target, "
                     f"more than {delay.TRIM_TOLERANCE * 100:g} %, so the delays are not given")

    # Codes of the line and both fixed delays
    rise = code_delays(code_blocks, threshold)
    notes += [f"note: code {code}: v(out) does not rise within the strobe" for code in range(delay.CODES)
              if math.isnan(rise[code])]
    fixed = fixed_delays(fixed_block, threshold)
    notes += [f"note: {name} does not rise within the strobe" for name, value in zip(("t1", "t2"), fixed)
              if math.isnan(value)]
    targets = (T_TARGET_PS, 2 * T_TARGET_PS)

    # Least room to either end of the reach, over T and 2T
    if notes:
        margin, codes, moved = math.nan, [math.nan] * 2, [math.nan] * 3
        residual = moved_residual = math.nan
    else:
        margin = min(room(value, reach_window(rise, goal)) for value, goal in zip(fixed, targets))
        codes, residual = nearest_codes(rise, fixed, targets)
        moved, moved_residual = moved_codes(rise, fixed, targets)
    if notes:
        fixed = [math.nan, math.nan]

    rows = [
        ("trim_rung", float(rung), []),
        ("trim_error_pct", error_pct, []),
        ("t_ps", fixed[0], notes),
        ("t2_ps", fixed[1], notes),
        ("reach_margin_ps", margin, notes),
        ("dl2_code", codes[0], notes),
        ("dl3_code", codes[1], notes),
        ("residual_ps", residual, notes),
        ("moved_dl1_code", moved[0], notes),
        ("moved_dl2_code", moved[1], notes),
        ("moved_dl3_code", moved[2], notes),
        ("moved_residual_ps", moved_residual, notes),
    ]
    return [(name, float(value), row_notes) for name, value, row_notes in rows]


def measure_folder(folder, vdd):
    """Rows of one run folder of the fixed bench."""
    target, _, trials, chosen = delay.read_log(delay.read_text(folder / delay.LOG_FILE))
    code_blocks = delay.read_blocks(folder / CODES_FILE, CODE_VECTORS)
    fixed_block = delay.read_one_block(folder / FIXED_FILE, FIXED_VECTORS)
    try:
        return measure(code_blocks, fixed_block, target, trials, chosen, vdd)
    except WaveError as error:
        raise WaveError(f"{folder}: {error}") from None


def main(argv=None):
    return delay.run_measure("python -m cunning.analysis.fixed",
                             "Measure T, 2T and their room within the reach of the line codes from the fixed bench.",
                             measure_folder, argv)


if __name__ == "__main__":
    sys.exit(main())
