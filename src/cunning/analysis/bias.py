"""Reference trim and drift measure"""

import math
import sys

import numpy as np

from . import delay
from .delay import NUMBER, WaveError

STARTUP_FILE = "startup_wave.txt"
RAMP_FILE = "ramp_wave.txt"
STARTUP_VECTORS = ("v(pd)", "v(vref)")
RAMP_VECTORS = ("v(vdd)", "v(vref)")

TRIM_CODES = delay.LADDER_RUNGS
HELD_TEMPS = (-20.0, 27.0, 85.0)
HELD_SUPPLIES = (1.14, 1.2, 1.26)

# Settling band of vref, and the tail of a start-up run that must already lie inside a tenth of it
SETTLE_V = 1e-3
TAIL_FRACTION = 0.1
RAMP_END_FRACTION = 0.99

FIELDS = {"target": 2, "trial": 3, "chosen": 2, "current": 2, "held": 4}


def read_log(text):
    """Return the target delay, the trials, the chosen code, the supply current and the held delays."""
    target, trials, chosen, current, held = [], [], [], [], {}
    for number, line in enumerate(text.splitlines(), start=1):
        fields = line.split()
        if not fields or fields[0] not in FIELDS:
            continue
        if len(fields) != FIELDS[fields[0]]:
            raise WaveError(f"log line {number}: '{line.strip()}' has {len(fields)} fields, "
                            f"{FIELDS[fields[0]]} expected")
        if not all(NUMBER.fullmatch(field) for field in fields[1:]):
            raise WaveError(f"log line {number}: '{line.strip()}' has a field that is not a number")
        values = [float(field) for field in fields[1:]]
        if fields[0] == "target":
            target.append(values[0])
        elif fields[0] == "trial":
            if values[0] != int(values[0]) or not 0 <= values[0] < TRIM_CODES:
                raise WaveError(f"log line {number}: trim code {fields[1]} is not one of 0 to {TRIM_CODES - 1}")
            trials.append((int(values[0]), values[1]))
        elif fields[0] == "chosen":
            chosen.append(values[0])
        elif fields[0] == "current":
            current.append(values[0])
        else:
            key = (values[0], values[1])
            if key in held:
                raise WaveError(f"log line {number}: a second held delay at {key[0]:g} C and {key[1]:g} V")
            held[key] = values[2]
    for name, found in (("target", target), ("chosen", chosen), ("current", current)):
        if len(found) != 1:
            raise WaveError(f"log has {len(found)} {name} lines, 1 expected")
    if not trials:
        raise WaveError("log has no trial of the trim")
    grid = {(temp, supply) for temp in HELD_TEMPS for supply in HELD_SUPPLIES}
    missing = sorted(grid - set(held))
    if missing:
        raise WaveError(f"log has no held delay at {', '.join(f'{t:g} C and {v:g} V' for t, v in missing)}")
    extra = sorted(set(held) - grid)
    if extra:
        raise WaveError(f"log has a held delay off the grid, at {extra[0][0]:g} C and {extra[0][1]:g} V")
    if not target[0] > 0:
        raise WaveError(f"target delay {target[0]} is not positive")
    return target[0], trials, int(chosen[0]), current[0], held


def check_trim(trials, chosen, target):
    """Return the chosen code's delay and its signed error in percent, after checking the deck's pick.

    The 32 codes of bt are the 32 rungs of the delay bench's ladder, so its check of the pick serves.
    """
    delays = {}
    for code, value in trials:
        if code in delays and abs(delays[code] - value) > 1e-15:
            raise WaveError(f"code {code} was tried twice with different delays")
        delays[code] = value
    _, error_pct = delay.check_trim(trials, chosen, target)
    return delays[chosen], error_pct


def drift(held, reference):
    """Largest move of the held delays from the reference in percent, and where it lies."""
    worst = None
    for (temp, supply), value in sorted(held.items()):
        if not (math.isfinite(value) and value > 0):
            return math.nan, temp, supply
        move = abs(value / reference - 1) * 100
        if worst is None or move > worst[0]:
            worst = (move, temp, supply)
    return worst


def settle_time(time, value, start):
    """Time after start until value stays within the band of its final value, in ns."""
    end = time[-1]
    final = value[-1]
    tail = time >= end - TAIL_FRACTION * (end - start)
    if np.max(np.abs(value[tail] - final)) > SETTLE_V / 10:
        raise WaveError("vref still moves at the end of the run")
    outside = np.nonzero((np.abs(value - final) > SETTLE_V) & (time >= start))[0]
    if outside.size == 0:
        return 0.0
    return (time[outside[-1]] - start) * 1e9


def startup_figure(block, vdd):
    """Start-up time from pd falling through half the supply to vref settled, in ns."""
    time, pd = block["time"], block["v(pd)"]
    falls = np.nonzero((pd[:-1] >= vdd / 2) & (pd[1:] < vdd / 2))[0]
    if falls.size != 1:
        raise WaveError(f"pd falls {falls.size} times, once expected")
    k = falls[0]
    start = time[k] + (pd[k] - vdd / 2) / (pd[k] - pd[k + 1]) * (time[k + 1] - time[k])
    return settle_time(time, block["v(vref)"], start)


def ramp_figure(block, vdd):
    """Time from the supply reaching 99 % of the run's supply to vref settled, in ns."""
    time, supply = block["time"], block["v(vdd)"]
    if abs(supply[0]) > 0.01 * vdd:
        raise WaveError(f"the supply starts at {supply[0]:.3f} V, not from 0")
    above = np.nonzero(supply >= RAMP_END_FRACTION * vdd)[0]
    if above.size == 0:
        raise WaveError(f"the supply never reaches {RAMP_END_FRACTION * 100:g} % of {vdd:g} V")
    return settle_time(time, block["v(vref)"], time[above[0]])


def measure(target, trials, chosen, current, held, startup_block, ramp_block, vdd):
    """Return the figures as (name, value, notes) rows, in print order."""
    reference, error_pct = check_trim(trials, chosen, target)
    worst, temp, supply = drift(held, reference)
    notes = [] if math.isfinite(worst) else [f"note: held: no delay at {temp:g} C and {supply:g} V"]
    rows = [
        ("trim_code", float(chosen), []),
        ("trim_error_pct", error_pct, []),
        ("trim_residual_pct", abs(error_pct), []),
        ("trim_delay_ps", reference * 1e12, []),
        ("drift_pct", worst, notes),
        ("drift_temp_c", temp, notes),
        ("drift_vdd_v", supply, notes),
        ("idd_ua", current * 1e6, []),
    ]
    for name, block, figure in (("startup_ns", startup_block, startup_figure), ("ramp_startup_ns", ramp_block, ramp_figure)):
        try:
            rows.append((name, figure(block, vdd), []))
        except WaveError as error:
            raise WaveError(f"{name}: {error}") from None
    return [(name, float(value), row_notes) for name, value, row_notes in rows]


def measure_folder(folder, vdd):
    """Rows of one run folder of the bias bench."""
    target, trials, chosen, current, held = read_log(delay.read_text(folder / delay.LOG_FILE))
    startup_block = delay.read_one_block(folder / STARTUP_FILE, STARTUP_VECTORS)
    ramp_block = delay.read_one_block(folder / RAMP_FILE, RAMP_VECTORS)
    try:
        return measure(target, trials, chosen, current, held, startup_block, ramp_block, vdd)
    except WaveError as error:
        raise WaveError(f"{folder}: {error}") from None


def main(argv=None):
    return delay.run_measure("python -m cunning.analysis.bias",
                             "Measure the trim residual, the drift with the trim held and the start-up from the "
                             "bias bench.", measure_folder, argv)


if __name__ == "__main__":
    sys.exit(main())
