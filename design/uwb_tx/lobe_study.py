#!/usr/bin/env python3
"""Lobe stage study"""

import argparse
import math
import shutil
import sys
import tempfile
import time
from concurrent.futures import ThreadPoolExecutor
from datetime import datetime, timezone
from pathlib import Path

import numpy as np

from cunning import ngspice
from cunning.analysis import delay

ROOT = Path(__file__).resolve().parents[2]
DESIGN = ROOT / "design" / "uwb_tx"
STUDY = DESIGN / "study"
REPORT = ROOT / "doc" / "lobe_study_runs.rst"
LIBRARY = "cornerMOSlv.lib"

# Conditions: corner, temperature in C, supply in V
CONDITIONS = (("mos_tt", 27, 1.2), ("mos_ss", 85, 1.2), ("mos_ff", -20, 1.2),
              ("mos_ss", -20, 1.14), ("mos_ff", -20, 1.26))
TYPICAL = CONDITIONS[0]
HISTORY_CONDITIONS = (CONDITIONS[0], CONDITIONS[1])
DRIFT_TEMPERATURES = (-20, 85)

# Reference branch and the trim ladder of bt
NOMINAL_CURRENT = 2.5632e-6
REFERENCE_DEVICE = "sg13_lv_nmos w=32u l=2u ng=16 mm_ok=0"
MID_CODE = 8

# Strobe and run windows in ps; lobes are looked for until the run ends, well before the strobe falls
STROBE_RISE_PS = 20
STROBE_EDGE_PS = 20
STROBE_WIDTH_PS = 2500
HISTORY_GAP_PS = 5000
STOP_PS = 1500
MAX_STEP_PS = 2

# Mismatch samples
SEEDS = range(1, 41)
COPIES = 3

# The D candidates' lobes come from lobe_gate at this width code, near 100 ps at mos_tt
HELD_PGC = 16

CANDIDATES = {
    "W1": {"kind": "width", "bits": 4, "target": 100e-12, "include": STUDY / "lobe_starved.spice",
           "stage": "lean starved stage on a mirror of ratio 7, 4-bit current DAC"},
    "W2": {"kind": "width", "bits": 5, "target": 100e-12, "include": DESIGN / "lobe_gate.spice",
           "stage": "unstarved inverter into 5-bit switched capacitors (lobe_gate)"},
    "D1": {"kind": "spacing", "bits": 4, "target": 122.5e-12, "include": STUDY / "delay_gain5.spice",
           "stage": "delay_line stage with a PMOS copy of gain 5"},
    "D2": {"kind": "spacing", "bits": 4, "target": 122.5e-12, "include": DESIGN / "delay_lobe.spice",
           "stage": "clamped cascoded ramp (delay_lobe on lobe_bias)"},
}
CODE_CHUNK = 8

# Stands for the figures of a run that failed
FAILED = "failed"


class StudyError(RuntimeError):
    """A run of the study that failed or gave no figure."""


def log(message):
    print(f"lobe_study: {message}", flush=True)


def label(condition):
    corner, temperature, supply = condition
    return f"{corner} {temperature} C {supply:g} V"


def bits_of(code, count):
    return [(code >> bit) & 1 for bit in range(count)]


# Decks


def strobe(supply, history=False):
    rise, edge, width = STROBE_RISE_PS, STROBE_EDGE_PS, STROBE_WIDTH_PS
    points = [(0, 0), (rise, 0), (rise + edge, supply), (rise + edge + width, supply), (rise + 2 * edge + width, 0)]
    if history:
        points += [(time_ps + HISTORY_GAP_PS, value) for time_ps, value in points[1:]]
    return " ".join(f"{time_ps}p {value:g}" for time_ps, value in points)


def header(condition, current, seed=None):
    corner, temperature, supply = condition
    section = f"{corner}_mismatch" if seed is not None else corner
    lines = [f".lib {LIBRARY} {section}", f".temp {temperature}"]
    if seed is not None:
        lines.append(f".option seed={seed}")
    lines += [f"vdd vdd 0 {supply:g}", "vss vss 0 0", f"iref vdd vbn {current:.6e}",
              f"xref vbn vbn vss vss {REFERENCE_DEVICE}", "vpd pd 0 0"]
    return lines


def trim_deck(condition, currents):
    """Reference delay_line at code 8, one run per trim current."""
    supply = condition[2]
    lines = [f"** delay_line: reference line at code 8, {label(condition)}"]
    lines += header(condition, currents[0])
    lines += [f".include {DESIGN / 'delay_line.spice'}", f"vdata data 0 pwl({strobe(supply)})",
              f"vhi hi 0 {supply:g}", "xline data out vss vss vss hi pd vbn vdd vss delay_line",
              "cload out vss 3f", ".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames"]
    for index, current in enumerate(currents):
        lines += [f"alter iref dc = {current:.6e}", "tran 1p 900p 0 4p", f"wrdata trim{index}.txt v(data) v(out)"]
    lines += ["quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def copy_lines(name, copy):
    """One copy of a candidate behind its own DL4 and edge buffer, each lobe into a combiner input."""
    code = " ".join(f"k{bit}" for bit in range(CANDIDATES[name]["bits"]))
    held = " ".join(f"g{bit}" for bit in range(5))
    lines = [f"xdl{copy} data a{copy} vss vss vss hi pd vbn vdd vss delay_line",
             f"xeb{copy} a{copy} e{copy} vdd vss edge_buffer"]
    lobes = [f"lp{copy}"]
    if name == "W1":
        lines.append(f"xw{copy} e{copy} lp{copy} {code} pd vbn vdda vss lobe_starved")
    elif name == "W2":
        lines.append(f"xw{copy} e{copy} lp{copy} {code} vdda vss lobe_gate")
    else:
        lines.append(f"xgp{copy} e{copy} lp{copy} {held} vdd vss lobe_gate")
        if name == "D1":
            lines.append(f"xd{copy} e{copy} f{copy} {code} pd vbn vdda vss delay_gain5")
        else:
            lines += [f"xbi{copy} vbn vn{copy} vc{copy} vcas{copy} pd vdda vss lobe_bias",
                      f"xd{copy} e{copy} f{copy} {code} vn{copy} vc{copy} vcas{copy} vdda vss delay_lobe"]
        lines.append(f"xgn{copy} f{copy} ln{copy} {held} vdd vss lobe_gate")
        lobes.append(f"ln{copy}")
    for lobe in lobes:
        lines += [f"xlp_{lobe} b{lobe} {lobe} vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1",
                  f"xln_{lobe} b{lobe} {lobe} vss vss sg13_lv_nmos w=2u l=0.13u ng=1"]
    return lines, lobes


def candidate_deck(name, condition, current, codes, copies=1, seed=None, history=False):
    """Candidate runs, one transient per code; the candidate alone sits on vdda."""
    supply = condition[2]
    spec = CANDIDATES[name]
    lines = [f"** {name}: {spec['stage']}, {label(condition)}"]
    lines += header(condition, current, seed)
    includes = ["delay_line.spice", "edge_buffer.spice"]
    if spec["kind"] == "spacing":
        includes += ["lobe_gate.spice", "lobe_bias.spice"]
    lines += [f".include {DESIGN / item}" for item in includes]
    if spec["include"].name not in includes:
        lines.append(f".include {spec['include']}")
    lines += [f"vdda vdda 0 {supply:g}", f"vhi hi 0 {supply:g}", f"vdata data 0 pwl({strobe(supply, history)})"]
    lines += [f"vk{bit} k{bit} 0 0" for bit in range(spec["bits"])]
    lines += [f"vg{bit} g{bit} 0 {supply * level:g}" for bit, level in enumerate(bits_of(HELD_PGC, 5))]
    vectors = ["v(data)", "i(vdda)"]
    for copy in range(copies):
        body, lobes = copy_lines(name, copy)
        lines += body
        vectors += [f"v({lobe})" for lobe in lobes]
    stop = STOP_PS + (HISTORY_GAP_PS if history else 0)
    lines += [".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames"]
    for index, code in enumerate(codes):
        lines += [f"alter vk{bit} dc = {supply * level:g}" for bit, level in enumerate(bits_of(code, spec["bits"]))]
        lines += [f"tran 1p {stop}p 0 {MAX_STEP_PS}p", f"wrdata wave{index}.txt {' '.join(vectors)}"]
    lines += ["quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


# Runs


def simulate(folder, text):
    """Run one deck on one thread in its own folder and return the folder."""
    try:
        ngspice.run(folder, text)
    except ngspice.RunError as error:
        raise StudyError(str(error)) from None
    return folder


def wave(path, vectors):
    try:
        blocks = delay.read_blocks(path, vectors)
    except delay.WaveError as error:
        raise StudyError(str(error)) from None
    if len(blocks) != 1:
        raise StudyError(f"{path}: {len(blocks)} blocks, 1 expected")
    return blocks[0]


def rise_after(block, vector, threshold, start):
    times, rising = delay.crossings(block["time"], block[vector], threshold)
    later = times[(times >= start) & rising]
    return later[0] if later.size else math.nan


def lobe_edges(block, vector, threshold, start):
    """Rise and fall of the first lobe after start, or None where it does not cross and return."""
    times, rising = delay.crossings(block["time"], block[vector], threshold)
    up = times[(times >= start) & rising]
    if not up.size:
        return None
    down = times[(times > up[0]) & ~rising]
    if not down.size:
        return None
    return up[0], down[0]


def figure(name, block, copy, threshold, start):
    """Width or D of one copy in seconds, or None where a lobe does not form."""
    first = lobe_edges(block, f"v(lp{copy})", threshold, start)
    if CANDIDATES[name]["kind"] == "width":
        return None if first is None else first[1] - first[0]
    second = lobe_edges(block, f"v(ln{copy})", threshold, start)
    if first is None or second is None:
        return None
    return second[0] - first[0]


def lobe_vectors(name, copies):
    vectors = ["v(data)", "i(vdda)"] + [f"v(lp{copy})" for copy in range(copies)]
    if CANDIDATES[name]["kind"] == "spacing":
        vectors += [f"v(ln{copy})" for copy in range(copies)]
    return vectors


# Trim


def trim(condition, folder, target):
    """Rung nearest the target with both neighbours tried, its delay, and the delays tried."""
    supply = condition[2]

    def delays(rungs, tag):
        currents = [NOMINAL_CURRENT * (1.0 if rung is None else delay.ladder_scale(rung)) for rung in rungs]
        run = simulate(folder / tag, trim_deck(condition, currents))
        found = []
        for index in range(len(rungs)):
            block = wave(run / f"trim{index}.txt", ("v(data)", "v(out)"))
            value = rise_after(block, "v(out)", supply / 2, 0) - rise_after(block, "v(data)", supply / 2, 0)
            if not value > 0:
                raise StudyError(f"{label(condition)}: the reference line does not rise")
            found.append(value)
        return found

    # Predict from the nominal current, delay as the inverse of current
    nominal = delays([None], "nominal")[0]
    if target is None:
        return None, nominal, nominal, {}
    guess = round((nominal / target - delay.LADDER_LOW) / delay.LADDER_RUNG)
    guess = min(max(guess, 0), delay.LADDER_RUNGS - 1)
    window = [rung for rung in (guess - 1, guess, guess + 1) if 0 <= rung < delay.LADDER_RUNGS]
    trials = dict(zip(window, delays(window, f"rungs{guess}")))

    # Widen until the nearest rung has both neighbours tried
    while True:
        best = delay.nearest_rung(list(trials.items()), target)
        edge = [rung for rung in (best - 1, best + 1) if 0 <= rung < delay.LADDER_RUNGS and rung not in trials]
        if not edge:
            break
        trials.update(zip(edge, delays(edge, f"rungs{best}")))
    log(f"trim {label(condition)}: rung {best}, {trials[best] * 1e12:.2f} ps against {target * 1e12:.2f} ps, "
        f"rungs tried {sorted(trials)}")
    return best, trials[best], nominal, trials


# Candidate runs


def sweep(name, condition, current, codes, folder):
    """Width or D by code at one condition, and the standing current in A by code."""
    run = simulate(folder, candidate_deck(name, condition, current, codes))
    values, standing = {}, {}
    for index, code in enumerate(codes):
        block = wave(run / f"wave{index}.txt", lobe_vectors(name, 1))
        values[code] = figure(name, block, 0, condition[2] / 2, 0)
        standing[code] = -block["i(vdda)"][0]
    shown = ", ".join("no lobe" if values[code] is None else f"{values[code] * 1e12:.1f}" for code in codes)
    log(f"{name} {label(condition)} codes {codes[0]} to {codes[-1]}: {shown} ps")
    return values, standing


def mismatch_sample(name, current, code, seed, folder):
    """Width or D of each copy in one mismatch sample at mos_tt."""
    run = simulate(folder, candidate_deck(name, TYPICAL, current, [code], copies=COPIES, seed=seed))
    block = wave(run / "wave0.txt", lobe_vectors(name, COPIES))
    values = [figure(name, block, copy, TYPICAL[2] / 2, 0) for copy in range(COPIES)]
    shown = ", ".join("no lobe" if value is None else f"{value * 1e12:.2f}" for value in values)
    log(f"{name} mismatch seed {seed}: {shown} ps")
    return values


def history(name, condition, current, code, folder):
    """Width or D from rest and of a strobe 5 ns later."""
    run = simulate(folder, candidate_deck(name, condition, current, [code], history=True))
    block = wave(run / "wave0.txt", lobe_vectors(name, 1))
    threshold = condition[2] / 2
    first = figure(name, block, 0, threshold, 0)
    later = figure(name, block, 0, threshold, (STROBE_RISE_PS + HISTORY_GAP_PS) * 1e-12)
    log(f"{name} history {label(condition)} code {code}: "
        f"{'no lobe' if first is None else f'{first * 1e12:.2f}'} then "
        f"{'no lobe' if later is None else f'{later * 1e12:.2f}'} ps")
    return first, later


def drift(name, temperature, current, code, folder):
    """Width or D at mos_tt and 1.2 V at another temperature, the trim held."""
    condition = (TYPICAL[0], temperature, TYPICAL[2])
    values, _ = sweep(name, condition, current, [code], folder)
    return values[code]


# Figures


def formed(value):
    return value is not None and value is not FAILED


def nearest_code(values, target):
    """Code whose figure is nearest the target, and the larger step to a neighbour; None without one.

    The step is nan where a neighbour forms no lobe or failed.
    """
    kept = {code: value for code, value in values.items() if formed(value)}
    if not kept:
        return None
    code = min(kept, key=lambda item: (abs(kept[item] - target), item))
    steps = [abs(values[neighbour] - kept[code]) if formed(values[neighbour]) else math.nan
             for neighbour in (code - 1, code + 1) if neighbour in values]
    step = max(steps) if steps and not any(math.isnan(item) for item in steps) else math.nan
    return code, kept[code], step


def picoseconds(value, digits=1):
    if value is None:
        return "no lobe"
    if value is FAILED:
        return FAILED
    if math.isnan(value):
        return "no value"
    return f"{value * 1e12:.{digits}f}"


# Report


def table(title, head, rows):
    lines = [f".. list-table:: {title}", "   :header-rows: 1", ""]
    for row in [head] + rows:
        lines.append(f"   * - {row[0]}")
        lines += [f"     - {cell}".rstrip() for cell in row[1:]]
    return lines + [""]


def signed(value, digits):
    # Round first, so that a small negative value prints as +0.0 and not -0.0
    return f"{round(value * 1e12, digits) + 0.0:+.{digits}f}"


def change(first, second, digits):
    if not (formed(first) and formed(second)):
        return picoseconds(first if not formed(first) else second)
    return signed(second - first, digits)


def write_report(results, command, date, minutes):
    source = f"They come from ``{command}`` of {date}."
    trims, sweeps = results["trims"], results["sweeps"]
    lines = [".. Generated by design/uwb_tx/lobe_study.py; do not edit", "",
             "Lobe stage study runs", "=====================", "",
             "The study compares two width stages and two D stages for ``pulse_gen`` on the schematic, "
             "before any layout. Each candidate takes the edge of a ``delay_line`` at code 8 (DL4) through "
             "``edge_buffer``, as ``pulse_gen`` does, and each lobe drives one combiner input inverter "
             "(4/0.13 um PMOS over 2/0.13 um NMOS). A width is taken at half the supply on the lobe itself. "
             "D is the time from the rising edge of the PMOS lobe to that of the NMOS lobe, both formed by "
             f"``lobe_gate`` at pgc {HELD_PGC}. A cell reads no lobe where the lobe does not cross half the "
             f"supply and return within {STOP_PS} ps of the strobe.", ""]
    lines += table("Candidates", ["Name", "Stage", "Netlist"],
                   [[name, spec["stage"], f"``{spec['include'].relative_to(ROOT)}``"]
                    for name, spec in CANDIDATES.items()])
    lines += ["W1's sizes were set to give a width near 100 ps at code 8 at mos_tt and were not optimised "
              "further. Its stage node is reset high, so its restoring inverter rises at the end of the ramp, "
              "and the lobe is the NOR of the buffer's inverted edge and that inverter's output. D1 is "
              "``delay_line`` with its PMOS copy widened to 20/4 um in 10 fingers.", ""]

    # Trim
    lines += ["Trim", "----", "",
              "At each condition the reference current (16 unit fingers on ``vbn``, without mismatch) is set to "
              "the rung of the trim ladder that brings a reference ``delay_line`` at code 8 (3 fF load) nearest "
              "its own delay at mos_tt on 2.5632 uA. The sweeps and the history runs use the rung of their "
              f"condition, and the mismatch and temperature runs hold the mos_tt rung. {source}", ""]
    rows = []
    for condition in CONDITIONS:
        entry = trims[condition]
        rows.append([label(condition), str(entry["rung"]), f"{entry['current'] * 1e6:.4f}",
                     picoseconds(entry["nominal"], 2), picoseconds(entry["delay"], 2),
                     f"{(entry['delay'] / results['target'] - 1) * 100:+.2f}"])
    lines += table(f"Trim against the target of {results['target'] * 1e12:.2f} ps",
                   ["Condition", "Rung", "Current (uA)", "Line at 2.5632 uA (ps)", "Line trimmed (ps)",
                    "Error (%)"], rows)

    # Sweeps by code
    for names, heading, title in ((("W1", "W2"), "Width by code", "Lobe width by code"),
                                  (("D1", "D2"), "D by code", "D by code")):
        lines += [heading, "-" * len(heading), "",
                  f"Every code is run at every condition with its trim applied. {source}", ""]
        head = ["Code"] + [f"{name}, {label(condition)} (ps)" for name in names for condition in CONDITIONS]
        rows = []
        for code in range(max(2 ** CANDIDATES[name]["bits"] for name in names)):
            row = [str(code)]
            for name in names:
                for condition in CONDITIONS:
                    values = sweeps[name][condition][0]
                    row.append(picoseconds(values[code]) if code in values else "")
            rows.append(row)
        lines += table(title, head, rows)

    # Codes nearest the targets
    lines += ["Codes nearest the targets", "-------------------------", "",
              "The code nearest 100 ps (W1, W2) or 122.5 ps (D1, D2) is picked at each condition, and the "
              "larger step is the larger of the steps to its two neighbours (the one step beside it at an end of "
              f"the range). {source}", ""]
    rows, outside = [], []
    for name, spec in CANDIDATES.items():
        for condition in CONDITIONS:
            found = nearest_code(sweeps[name][condition][0], spec["target"])
            if found is None:
                rows.append([name, label(condition), "none", "no lobe", "", ""])
                continue
            code, value, step = found
            rows.append([name, label(condition), str(code), picoseconds(value),
                         signed(value - spec["target"], 1), picoseconds(step, 2)])
            if code in (0, 2 ** spec["bits"] - 1) and not abs(value - spec["target"]) <= step:
                outside.append(f"{name} at {label(condition)}")
    lines += table("Code nearest the target and the larger step beside it",
                   ["Candidate", "Condition", "Code", "Value (ps)", "Miss (ps)", "Larger step (ps)"], rows)
    if outside:
        lines += ["The target lies beyond the end of the code range, by more than a step, for "
                  f"{', '.join(outside[:-1])}{' and ' if len(outside) > 1 else ''}{outside[-1]}. The mismatch, "
                  "history and temperature runs of such a candidate are taken at that end code.", ""]

    # Mismatch
    lines += ["Mismatch", "--------", "",
              f"Each of {len(SEEDS)} samples at mos_tt (seeds {SEEDS[0]} to {SEEDS[-1]}) runs {COPIES} copies, "
              "each with its own DL4 and edge buffer, in one transient at the code that is nearest the target at "
              "mos_tt. The sigma is taken over every copy, and the largest pair is the largest difference between "
              f"two copies of one sample. {source}", ""]
    rows = []
    for name in CANDIDATES:
        entry = results["mismatch"].get(name)
        if entry is None:
            rows.append([name, "none", "0", "", "", "", ""])
            continue
        samples = [sample for sample in entry["samples"] if sample is not FAILED]
        kept = [value for sample in samples for value in sample if formed(value)]
        pairs = [max(sample) - min(sample) for sample in samples if all(formed(value) for value in sample)]
        missing = sum(not formed(value) for sample in samples for value in sample)
        rows.append([name, str(entry["code"]), str(len(samples)),
                     picoseconds(float(np.mean(kept))) if kept else "no lobe",
                     picoseconds(float(np.std(kept, ddof=1)), 2) if len(kept) > 1 else "no value",
                     picoseconds(max(pairs), 2) if pairs else "no value", str(missing)])
    lines += table("Spread over mismatch samples at mos_tt",
                   ["Candidate", "Code", "Samples", "Mean (ps)", "Sigma (ps)", "Largest pair (ps)",
                    "Copies with no lobe"], rows)

    # Standing current
    lines += ["Standing current", "----------------", "",
              "The standing current is the candidate's own supply current at rest at code 8 at mos_tt, with DL4, "
              "the edge buffer and, for D1 and D2, the lobe gates on another supply. D2 includes its "
              f"``lobe_bias``. {source}", ""]
    rows = []
    for name in CANDIDATES:
        current = sweeps[name][TYPICAL][1].get(MID_CODE, FAILED)
        rows.append([name, FAILED if current is FAILED else f"{current * 1e6:.2f}"])
    lines += table("Standing current at code 8 at mos_tt", ["Candidate", "Current (uA)"], rows)

    # History
    lines += ["History", "-------", "",
              f"A second strobe follows the first by {HISTORY_GAP_PS / 1000:g} ns, at the code nearest the target "
              f"at the condition and with its trim. {source}", ""]
    rows = []
    for name in CANDIDATES:
        for condition in HISTORY_CONDITIONS:
            entry = results["history"].get((name, condition))
            if entry is None:
                rows.append([name, label(condition), "none", "", "", ""])
                continue
            code, first, later = entry
            rows.append([name, label(condition), str(code), picoseconds(first, 2), picoseconds(later, 2),
                         change(first, later, 2)])
    lines += table("Change of the width or D on a strobe 5 ns after another",
                   ["Candidate", "Condition", "Code", "From rest (ps)", "Second (ps)", "Change (ps)"], rows)

    # Temperature
    lines += ["Temperature", "-----------", "",
              "Each candidate is held at its code nearest the target at mos_tt, with the trim held at the mos_tt "
              f"rung, and run at mos_tt and 1.2 V from -20 C to 85 C. {source}", ""]
    rows = []
    for name in CANDIDATES:
        entry = results["drift"].get(name)
        if entry is None:
            rows.append([name, "none", "", "", "", ""])
            continue
        code, cold, typical, hot = entry
        rows.append([name, str(code), picoseconds(cold), picoseconds(typical), picoseconds(hot),
                     change(cold, hot, 1)])
    lines += table("Width or D at a held code from -20 C to 85 C at mos_tt",
                   ["Candidate", "Code", "-20 C (ps)", "27 C (ps)", "85 C (ps)", "Change (ps)"], rows)

    if results["failures"]:
        lines += ["Failed runs", "-----------", "", "These runs gave no figure:", ""]
        lines += [f"* {failure}" for failure in results["failures"]] + [""]
    lines += [f"The study took {minutes:.1f} minutes.", ""]
    REPORT.write_text("\n".join(lines))


# Main


def main(argv=None):
    parser = argparse.ArgumentParser(description="Compare candidate lobe-width and D stages of pulse_gen.")
    parser.add_argument("--jobs", type=int, default=6, help="ngspice runs at once, one thread each")
    parser.add_argument("--keep", help="folder to keep the runs in, instead of a temporary one")
    arguments = parser.parse_args(argv)
    command = f".venv/bin/python design/uwb_tx/lobe_study.py --jobs {arguments.jobs}"
    date = datetime.now(timezone.utc).strftime("%Y-%m-%d")
    started = time.monotonic()
    if shutil.which("ngspice") is None:
        print("error: ngspice is not on PATH", file=sys.stderr)
        return 2
    results = {"failures": [], "sweeps": {name: {} for name in CANDIDATES}, "mismatch": {}, "history": {},
               "drift": {}}

    def attempt(description, job, *parameters):
        try:
            return job(*parameters)
        except (StudyError, delay.WaveError) as error:
            log(f"{description} failed: {error}")
            results["failures"].append(f"{description}: {str(error).splitlines()[0]}")
            return FAILED

    with tempfile.TemporaryDirectory(prefix="lobe_study-") as scratch, ThreadPoolExecutor(arguments.jobs) as pool:
        root = Path(arguments.keep).resolve() if arguments.keep else Path(scratch)

        # Find the target, then every condition's trim
        log(f"trim target: reference line at code 8, {label(TYPICAL)}, {NOMINAL_CURRENT * 1e6:g} uA")
        try:
            _, target, _, _ = trim(TYPICAL, root / "target", None)
            log(f"trim target {target * 1e12:.2f} ps")
            jobs = {condition: pool.submit(trim, condition, root / f"trim{index}", target)
                    for index, condition in enumerate(CONDITIONS)}
            trims = {}
            for condition, job in jobs.items():
                rung, found, nominal, _ = job.result()
                trims[condition] = {"rung": rung, "delay": found, "nominal": nominal,
                                    "current": NOMINAL_CURRENT * delay.ladder_scale(rung)}
        except (StudyError, delay.WaveError) as error:
            print(f"error: trim: {error}", file=sys.stderr)
            return 2
        results["target"], results["trims"] = target, trims

        # Sweep every code of every candidate at every condition, in chunks
        jobs = []
        for name, spec in CANDIDATES.items():
            codes = list(range(2 ** spec["bits"]))
            for index, condition in enumerate(CONDITIONS):
                for start in range(0, len(codes), CODE_CHUNK):
                    chunk = codes[start:start + CODE_CHUNK]
                    description = f"{name} {label(condition)} codes {chunk[0]} to {chunk[-1]}"
                    jobs.append((name, condition, chunk, pool.submit(
                        attempt, description, sweep, name, condition, trims[condition]["current"], chunk,
                        root / f"{name}_{index}_{start}")))
        for name, condition, chunk, job in jobs:
            found = job.result()
            values, standing = results["sweeps"][name].setdefault(condition, ({}, {}))
            for code in chunk:
                values[code] = FAILED if found is FAILED else found[0][code]
                standing[code] = FAILED if found is FAILED else found[1][code]

        # Pick the codes nearest the targets
        picked = {}
        for name, spec in CANDIDATES.items():
            for condition in CONDITIONS:
                found = nearest_code(results["sweeps"][name][condition][0], spec["target"])
                if found is None:
                    log(f"{name} {label(condition)}: no code forms a lobe")
                    continue
                picked[(name, condition)] = found[0]
                log(f"{name} {label(condition)}: code {found[0]} gives {found[1] * 1e12:.1f} ps, "
                    f"larger step {picoseconds(found[2], 2)} ps")

        # Mismatch, history and temperature at the picked codes
        current = trims[TYPICAL]["current"]
        samples, histories, drifts = {}, {}, {}
        for name in CANDIDATES:
            code = picked.get((name, TYPICAL))
            if code is None:
                results["failures"].append(f"{name}: no code at mos_tt, so no mismatch or temperature runs")
                continue
            samples[name] = (code, [pool.submit(attempt, f"{name} mismatch seed {seed}", mismatch_sample, name,
                                                current, code, seed, root / f"{name}_seed{seed}")
                                    for seed in SEEDS])
            drifts[name] = (code, [pool.submit(attempt, f"{name} at {temperature} C", drift, name, temperature,
                                               current, code, root / f"{name}_drift{temperature}")
                                   for temperature in DRIFT_TEMPERATURES])
            for index, condition in enumerate(HISTORY_CONDITIONS):
                held = picked.get((name, condition))
                if held is not None:
                    histories[(name, condition)] = (held, pool.submit(
                        attempt, f"{name} history {label(condition)}", history, name, condition,
                        trims[condition]["current"], held, root / f"{name}_history{index}"))
        for name, (code, jobs) in samples.items():
            results["mismatch"][name] = {"code": code, "samples": [job.result() for job in jobs]}
        for key, (code, job) in histories.items():
            found = job.result()
            results["history"][key] = (code, FAILED, FAILED) if found is FAILED else (code, *found)
        for name, (code, jobs) in drifts.items():
            cold, hot = [job.result() for job in jobs]
            results["drift"][name] = (code, cold, results["sweeps"][name][TYPICAL][0][code], hot)

    minutes = (time.monotonic() - started) / 60
    write_report(results, command, date, minutes)
    log(f"wrote {REPORT.relative_to(ROOT)} after {minutes:.1f} minutes")
    for failure in results["failures"]:
        log(f"failed: {failure}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
