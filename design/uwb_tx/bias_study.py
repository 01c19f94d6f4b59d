#!/usr/bin/env python3
"""Delay reference study"""

import argparse
import itertools
import math
import re
import shutil
import sys
import time
import tomllib
from concurrent.futures import ThreadPoolExecutor
from datetime import datetime, timezone
from pathlib import Path

import numpy as np

from cunning import kit, ngspice
from cunning.analysis import delay, target

ROOT = Path(__file__).resolve().parents[2]
DESIGN = ROOT / "design" / "uwb_tx"
SCHEMATIC = DESIGN / "bias_ref.spice"
SIZES = DESIGN / "sizes.toml"
REPORT = ROOT / "doc" / "bias_study_runs.rst"
LINE = ROOT / "build" / "bias_study" / "ext" / "spec" / "delay" / "mos_tt" / "cells.spice"
LINE_COMMAND = "signoff sim signoff/uwb_tx.toml delay --samples 0 --corner mos_tt --out build/bias_study/ext -j 1"
RUNS = ROOT / "build" / "bias_study" / "runs"

# Corners, their passives and their own temperature and supply
CORNERS = ("mos_tt", "mos_ss", "mos_ff")
RESISTORS = {"mos_tt": "res_typ", "mos_ss": "res_wcs", "mos_ff": "res_bcs"}
HOMES = {"mos_tt": (27, 1.2), "mos_ss": (85, 1.2), "mos_ff": (-20, 1.2)}
TEMPERATURES = (-20, 27, 85)
SUPPLIES = (1.14, 1.2, 1.26)
CROSSINGS = (("mos_ss", -20, 1.14), ("mos_ff", -20, 1.26))
TRIMMED = tuple((corner, *HOMES[corner]) for corner in CORNERS) + CROSSINGS
POINTS = tuple(itertools.product(TEMPERATURES, SUPPLIES))

# Trim DAC, its unit sized for 2.5632 uA near bt 9.5
BASE_UNITS = 23
BITS = 5
CODES = 2 ** BITS
NOMINAL_CURRENT = 2.5632e-6
UNIT_CURRENT = NOMINAL_CURRENT / (BASE_UNITS + 9.5)
SIZING_CODE = 9

# Limits of the rows
DRIFT_LIMIT = 0.03
RESIDUAL_LIMIT = 0.03
STEP_LIMIT = 0.045

# Devices in um
PMOS_UNIT = (0.5, 1.0)
NMOS_UNIT = (1.0, 1.0)
SWITCH = (0.5, 0.13)
OUTPUT_FINGER = (2.0, 2.0)
OUTPUT_FINGERS = 16
SEGMENT = (0.5, 20.0)
CTAT_FOLLOWER_UNITS = 2
DETECTOR_UNITS = 4

# Line runs in ps, and the ideal currents of the line table
STROBE_RISE_PS = 20
STROBE_EDGE_PS = 20
STROBE_WIDTH_PS = 2500
LINE_LOAD = "3f"
LINE_SCALES = (0.7, 0.85, 1.0, 1.2, 1.45, 1.75)
LINE_STOP_PS = 700
TRIM_STOP_PS = 1000
DRIFT_STOP_PS = 700
MAX_STEP_PS = 8

# Wake runs, from pd falling or from a supply ramp with pd low
PD_FALL_S = 10e-9
RAMP_S = 1e-6
WAKE_STOP_S = 4e-6
RAMP_STOP_S = 5e-6
WAKE_STEP_S = 0.5e-9
SETTLE_TOLERANCE = 1e-3
SETTLED_TAIL_S = 0.5e-6
SETTLED_SPREAD = 1e-4
STARTED_MIN_V = 0.05

# A state whose output current is under this share of the home point's is taken as collapsed
COLLAPSED_SHARE = 0.3
STATE_TOLERANCE_V = 2e-3

# Candidate topologies and their sizing grids
TOPOLOGIES = {
    "resistor": "rppd from vdd into an NMOS diode, copied into the PMOS diode",
    "beta": "beta multiplier, PTAT loop around an rppd in the source of the wide NMOS",
    "sum": "weighted sum: Vgs/R loop (CTAT) plus the beta multiplier (PTAT), both copied into g",
    "difference": "weighted difference: Vgs/R loop (CTAT) copied into g, less a PMOS copy of the beta multiplier (PTAT)",
    "pair": "two Vgs/R loops of different current density and the beta multiplier: the dense loop copied into g, "
            "less PMOS copies of the sparse loop and of the PTAT loop",
}
GRIDS = {
    "resistor": {"segments": (12, 16, 20), "diode": (4,), "copy": (1,), "mirror": (16,)},
    "beta": {"ptat_diode": (2, 4), "ratio": (4, 8), "source_segments": (4, 6, 8), "ptat_mirror": (8,),
             "ptat_copy": (2,), "mirror": (16,)},
    "sum": {"ctat_diode": (2,), "ctat_segments": (30, 40, 50, 60), "ctat_mirror": (8,), "ctat_copy": (8, 10, 12),
            "ptat_diode": (4,), "ratio": (4,), "source_segments": (9,), "ptat_mirror": (8,), "ptat_copy": (1, 2),
            "mirror": (36,)},
    "difference": {"ctat_diode": (2,), "ctat_segments": (9, 10, 11, 12), "ctat_mirror": (8,), "ctat_copy": (2,),
                   "ptat_diode": (4,), "ratio": (4,), "source_segments": (4, 5), "ptat_mirror": (9,),
                   "ptat_copy": (4, 5, 6, 7), "mirror": (44,)},
    "pair": {"ctat_diode_h": (1,), "ctat_segments_h": (15,), "ctat_mirror_h": (8,), "ctat_copy_h": (1,),
             "ctat_diode_l": (4,), "ctat_segments_l": (30,), "ctat_mirror_l": (8,), "ctat_copy_l": (2, 4, 6),
             "ptat_diode": (4,), "ratio": (4,), "source_segments": (5,), "ptat_mirror": (9,), "ptat_copy": (4, 6),
             "mirror": (16,)},
}
NODES = {
    "resistor": ("g", "a"),
    "beta": ("g", "ap", "gp", "s", "stp"),
    "sum": ("g", "ap", "gp", "s", "stp", "x", "y", "gq", "stc"),
    "difference": ("g", "ap", "gp", "s", "stp", "x", "y", "gq", "stc"),
    "pair": ("g", "ap", "gp", "s", "stp", "xh", "yh", "gqh", "sth", "xl", "yl", "gql", "stl"),
}
SCHEMATIC_TOPOLOGY = "difference"


class StudyError(RuntimeError):
    """A run of the study that failed or gave no figure."""


class NotStarted(StudyError):
    """A reference that stays in its zero-current state after its start-up, or never settles."""


def log(message):
    print(f"bias_study: {message}", flush=True)


def label(corner, temperature, supply):
    return f"{corner} {temperature} C {supply:g} V"


def bits_of(code):
    return [(code >> bit) & 1 for bit in range(BITS)]


# Netlists


def device(name, drain, gate, source, body, model, size, fingers=1):
    width, length = size
    return f"X{name} {drain} {gate} {source} {body} sg13_lv_{model} w={width * fingers:g}u l={length:g}u ng={fingers}"


def resistor(name, top, bottom, count):
    nodes = [top] + [f"{name.lower()}{index}" for index in range(1, count)] + [bottom]
    width, length = SEGMENT
    return [f"X{name}{index} {nodes[index]} {nodes[index + 1]} vss rppd w={width:g}u l={length:g}u"
            for index in range(count)]


def start_up(tag, inject, sense):
    """Injector into the loop, on while st is low; a copy of the loop's PMOS lifts st, and pd pulls it low."""
    return [device(f"SD{tag}", f"st{tag}", sense, "vdd", "vdd", "pmos", PMOS_UNIT, DETECTOR_UNITS),
            device(f"SL{tag}", f"st{tag}", "vss", "vss", "vss", "nmos", SWITCH),
            device(f"SS{tag}", f"si{tag}", "pd", "vdd", "vdd", "pmos", SWITCH),
            device(f"SI{tag}", inject, f"st{tag}", f"si{tag}", "vdd", "pmos", SWITCH),
            device(f"SO{tag}", f"st{tag}", "pd", "vss", "vss", "nmos", SWITCH)]


def ptat_loop(size):
    lines = [device("P1", "ap", "gp", "vdd", "vdd", "pmos", PMOS_UNIT, size["ptat_mirror"]),
             device("P2", "gp", "gp", "vdd", "vdd", "pmos", PMOS_UNIT, size["ptat_mirror"]),
             device("M1", "ap", "ap", "vss", "vss", "nmos", NMOS_UNIT, size["ptat_diode"]),
             device("M2", "gp", "ap", "s", "vss", "nmos", NMOS_UNIT, size["ptat_diode"] * size["ratio"]),
             device("PAP", "ap", "pd", "vss", "vss", "nmos", SWITCH),
             device("PGP", "gp", "pdb", "vdd", "vdd", "pmos", SWITCH)]
    return lines + resistor("RS", "s", "vss", size["source_segments"]) + start_up("p", "ap", "gp")


def ctat_loop(size, tag=""):
    """Vgs/R loop; tag names a second loop and its keys in the size table."""
    key = f"_{tag}" if tag else ""
    gate, drain, source = f"gq{tag}", f"y{tag}", f"x{tag}"
    lines = [device(f"P3{tag.upper()}", gate, gate, "vdd", "vdd", "pmos", PMOS_UNIT, size[f"ctat_mirror{key}"]),
             device(f"P4{tag.upper()}", drain, gate, "vdd", "vdd", "pmos", PMOS_UNIT, size[f"ctat_mirror{key}"]),
             device(f"M3{tag.upper()}", drain, source, "vss", "vss", "nmos", NMOS_UNIT, size[f"ctat_diode{key}"]),
             device(f"M4{tag.upper()}", gate, drain, source, "vss", "nmos", NMOS_UNIT, CTAT_FOLLOWER_UNITS),
             device(f"PY{tag.upper()}", drain, "pd", "vss", "vss", "nmos", SWITCH),
             device(f"PX{tag.upper()}", source, "pd", "vss", "vss", "nmos", SWITCH),
             device(f"PGQ{tag.upper()}", gate, "pdb", "vdd", "vdd", "pmos", SWITCH)]
    lines += resistor(f"RC{tag.upper()}", source, "vss", size[f"ctat_segments{key}"])
    return lines + start_up(tag or "c", drain, gate)


def subcircuit(topology, size, probe=False):
    """bias_ref of one candidate; probe puts an ammeter under the output diode."""
    lines = [f"** bias_ref candidate: {TOPOLOGIES[topology]}",
             ".subckt bias_ref bt0 bt1 bt2 bt3 bt4 pd vref vdd vss",
             device("IPP", "pdb", "pd", "vdd", "vdd", "pmos", SWITCH),
             device("IPN", "pdb", "pd", "vss", "vss", "nmos", SWITCH),
             device("PG", "g", "g", "vdd", "vdd", "pmos", PMOS_UNIT, size["mirror"]),
             device("PGG", "g", "pdb", "vdd", "vdd", "pmos", SWITCH)]
    if topology == "resistor":
        lines += [device("RSW", "rt", "pd", "vdd", "vdd", "pmos", SWITCH)] + resistor("RA", "rt", "a", size["segments"])
        lines += [device("MA", "a", "a", "vss", "vss", "nmos", NMOS_UNIT, size["diode"]),
                  device("MB", "g", "a", "vss", "vss", "nmos", NMOS_UNIT, size["copy"]),
                  device("PA", "a", "pd", "vss", "vss", "nmos", SWITCH)]
    if topology in ("sum", "difference"):
        lines += ctat_loop(size) + [device("SC", "g", "x", "vss", "vss", "nmos", NMOS_UNIT, size["ctat_copy"])]
    if topology == "pair":
        lines += ctat_loop(size, "h") + [device("SCH", "g", "xh", "vss", "vss", "nmos", NMOS_UNIT, size["ctat_copy_h"])]
        lines += ctat_loop(size, "l") + [device("SCL", "g", "gql", "vdd", "vdd", "pmos", PMOS_UNIT, size["ctat_copy_l"])]
    if topology in ("beta", "sum", "difference", "pair"):
        lines += ptat_loop(size)
    if topology in ("beta", "sum"):
        lines.append(device("SP", "g", "ap", "vss", "vss", "nmos", NMOS_UNIT, size["ptat_copy"]))
    if topology in ("difference", "pair"):
        lines.append(device("SP", "g", "gp", "vdd", "vdd", "pmos", PMOS_UNIT, size["ptat_copy"]))

    # Trim DAC on g and the output diode
    lines.append(device("DB", "vref", "g", "vdd", "vdd", "pmos", PMOS_UNIT, BASE_UNITS))
    for bit in range(BITS):
        lines += [device(f"DU{bit}", f"d{bit}", "g", "vdd", "vdd", "pmos", PMOS_UNIT, 2 ** bit),
                  device(f"DS{bit}", f"d{bit}", f"bt{bit}", "vref", "vss", "nmos", SWITCH)]
    lines += [device("OUT", "vref", "vref", "so" if probe else "vss", "vss", "nmos", OUTPUT_FINGER, OUTPUT_FINGERS),
              device("PV", "vref", "pd", "vss", "vss", "nmos", SWITCH)]
    if probe:
        lines.append("VOUT so vss 0")
    lines += [".ends bias_ref", ""]
    return "\n".join(lines)


# Decks


def header(corner, temperature):
    models = kit.pdk_root() / "ihp-sg13g2" / "libs.tech" / "ngspice" / "models"
    return [f".lib {models / 'cornerMOSlv.lib'} {corner}", f".lib {models / 'cornerRES.lib'} {RESISTORS[corner]}",
            f".temp {temperature}"]


def strobe(supply):
    rise, edge, width = STROBE_RISE_PS, STROBE_EDGE_PS, STROBE_WIDTH_PS
    points = [(0, 0), (rise, 0), (rise + edge, supply), (rise + edge + width, supply), (rise + 2 * edge + width, 0)]
    return " ".join(f"{moment}p {value:g}" for moment, value in points)


def code_sources(code, supply):
    return [f"vbt{bit} bt{bit} 0 {supply * level:g}" for bit, level in enumerate(bits_of(code))]


def line_lines(supply, bias):
    """Extracted delay_line at code 8 on vbn, loaded with the next stage's input."""
    return [f".include {bias}", f"vin in 0 pwl({strobe(supply)})",
            "xline in out vss vss vss vdd vss vbn vdd vss delay_line", f"cload out vss {LINE_LOAD}"]


def nodeset(topology, state):
    return ".nodeset " + " ".join(f"v(xref.{node})={state[node]:.5f}" for node in NODES[topology])


def reference_lines(topology, netlist, code, supply, state=None):
    lines = [f".include {netlist}", f"vddr vddr 0 {supply:g}", "vpd pd 0 0"] + code_sources(code, supply)
    lines.append("xref bt0 bt1 bt2 bt3 bt4 pd vref vddr vss bias_ref")
    if state is not None:
        lines.append(nodeset(topology, state))
    return lines


def line_deck(corner, line):
    """Line at code 8 on an ideal current into 16 unit fingers, at every point and current."""
    lines = [f"** delay_line on an ideal reference current, {corner}"] + header(corner, 27)
    lines += ["vdd vdd 0 1.2", "vss vss 0 0", f"iref vdd vbn {NOMINAL_CURRENT:.6e}",
              device("REF", "vbn", "vbn", "vss", "vss", "nmos", OUTPUT_FINGER, OUTPUT_FINGERS),
              f".include {line}", "vnin nin 0 pwl(" + strobe(1) + ")", "bin in vss v=v(nin)*v(vdd)",
              "xline in out vss vss vss vdd vss vbn vdd vss delay_line", f"cload out vss {LINE_LOAD}"]
    lines += [".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames", "set appendwrite"]
    for temperature, supply in POINTS:
        for scale in LINE_SCALES:
            lines += [f"option temp={temperature}", f"alter vdd dc={supply:g}",
                      f"alter iref dc={NOMINAL_CURRENT * scale:.6e}", f"tran 1p {LINE_STOP_PS}p 0 {MAX_STEP_PS}p",
                      "wrdata line.txt v(in) v(out)"]
    lines += ["quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def wake_deck(topology, netlist, corner, temperature, supply, code, ramp=False):
    """Reference alone, from power-down or from a supply ramp, until it has settled."""
    mode = "supply ramp" if ramp else "pd falling"
    lines = [f"** bias_ref wake, {mode}, {label(corner, temperature, supply)}, bt {code}"]
    lines += header(corner, temperature) + ["vss vss 0 0", f".include {netlist}"] + code_sources(code, supply)
    if ramp:
        lines += [f"vddr vddr 0 pwl(0 0 {RAMP_S:g} {supply:g})", "vpd pd 0 0"]
        stop = RAMP_STOP_S
    else:
        lines += [f"vddr vddr 0 {supply:g}", f"vpd pd 0 pwl(0 {supply:g} {PD_FALL_S:g} {supply:g} "
                                               f"{PD_FALL_S + 0.1e-9:g} 0)"]
        stop = WAKE_STOP_S
    lines.append("xref bt0 bt1 bt2 bt3 bt4 pd vref vddr vss bias_ref")
    vectors = ["v(vref)", "i(vddr)"] + [f"v(xref.{node})" for node in NODES[topology]]
    lines += [".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames",
              f"tran 0.1n {stop:g} 0 {WAKE_STEP_S:g}", f"wrdata wake.txt {' '.join(vectors)}", "quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def sizing_deck(topology, netlist, corner, state):
    """Operating points of one candidate at the nine points of a corner, bt 9, output current probed."""
    lines = [f"** bias_ref candidate operating points, {corner}"] + header(corner, 27)
    lines += ["vss vss 0 0"] + reference_lines(topology, netlist, SIZING_CODE, 1.2, state)
    lines += [".control", "set num_threads=1"]
    for temperature, supply in POINTS:
        lines += [f"option temp={temperature}", f"alter vddr dc={supply:g}"]
        lines += [f"alter vbt{bit} dc={supply * level:g}" for bit, level in enumerate(bits_of(SIZING_CODE))]
        lines += ["op", f"echo point {temperature} {supply:g} $&i(v.xref.vout) $&v(vref)"]
    lines += ["quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def delay_deck(topology, netlist, line, corner, temperature, supply, codes, state, stop_ps):
    """Reference through an ideal follower into the line, one transient per code."""
    lines = [f"** bias_ref into delay_line, {label(corner, temperature, supply)}"]
    lines += header(corner, temperature) + ["vss vss 0 0", f"vdd vdd 0 {supply:g}"]
    lines += reference_lines(topology, netlist, codes[0], supply, state)
    lines += ["evbn vbn vss vref vss 1"] + line_lines(supply, line)
    lines += [".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames", "set appendwrite"]
    for code in codes:
        lines += [f"alter vbt{bit} dc={supply * level:g}" for bit, level in enumerate(bits_of(code))]
        lines += [f"tran 1p {stop_ps}p 0 {MAX_STEP_PS}p", "wrdata delay.txt v(in) v(out) v(vref) v(xref.g) i(vddr)"]
    lines += ["quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


# Runs


def simulate(folder, text):
    """Run one deck on one thread in its own folder and return the folder."""
    try:
        output = ngspice.run(folder, text)
    except ngspice.RunError as error:
        raise StudyError(str(error)) from None
    return folder, output


def blocks_of(path, vectors, count):
    try:
        blocks = delay.read_blocks(path, vectors)
    except delay.WaveError as error:
        raise StudyError(str(error)) from None
    if len(blocks) != count:
        raise StudyError(f"{path}: {len(blocks)} blocks, {count} expected")
    return blocks


def rise_delay(block, supply, where):
    """50 % rising delay from in to out in seconds; raise where out does not rise."""
    threshold = supply / 2
    times, rising = delay.crossings(block["time"], block["v(in)"], threshold)
    start = times[rising]
    if not start.size:
        raise StudyError(f"{where}: the strobe does not rise")
    times, rising = delay.crossings(block["time"], block["v(out)"], threshold)
    later = times[rising & (times >= start[0])]
    if not later.size:
        raise StudyError(f"{where}: out does not rise within the run")
    return later[0] - start[0]


# Line on an ideal current


def line_table(corner, line, root):
    folder, _ = simulate(root / "line" / corner, line_deck(corner, line))
    blocks = blocks_of(folder / "line.txt", ("v(in)", "v(out)"), len(POINTS) * len(LINE_SCALES))
    table, index = {}, 0
    for temperature, supply in POINTS:
        row = []
        for scale in LINE_SCALES:
            where = f"line {label(corner, temperature, supply)} at {scale:g} times the nominal current"
            row.append(rise_delay(blocks[index], supply, where))
            index += 1
        table[(temperature, supply)] = row
    log(f"line {corner}: {table[HOMES[corner]][LINE_SCALES.index(1.0)] * 1e12:.2f} ps at the nominal current at home")
    return table


def log_interpolate(value, abscissa, ordinate):
    """Piecewise-linear in logs, extended along the end segments beyond the runs."""
    x, y = np.log(abscissa), np.log(ordinate)
    order = np.argsort(x)
    x, y = x[order], y[order]
    place = math.log(value)
    index = min(max(int(np.searchsorted(x, place)) - 1, 0), len(x) - 2)
    slope = (y[index + 1] - y[index]) / (x[index + 1] - x[index])
    return float(math.exp(y[index] + slope * (place - x[index])))


def line_delay(table, point, scale):
    """Delay at a current scale, from the runs of the line table."""
    return log_interpolate(scale, LINE_SCALES, table[point])


def line_scale(table, point, wanted):
    """Current scale at which the line gives the wanted delay."""
    return log_interpolate(wanted, table[point], LINE_SCALES)


def predicted_drift(lines, currents, goal):
    """Worst drift per corner with the trim set at home, from output currents at the nine points."""
    found = {}
    for corner in CORNERS:
        home = HOMES[corner]
        scale = line_scale(lines[corner], home, goal)
        reference = line_delay(lines[corner], home, scale)
        found[corner] = max(abs(line_delay(lines[corner], point, scale * currents[corner][point]
                                           / currents[corner][home]) / reference - 1) for point in POINTS)
    return found


def simplex(cost, start, step, rounds):
    """Nelder-Mead search from a fixed start; deterministic."""
    points = [np.array(start, dtype=float)]
    for axis in range(len(start)):
        point = np.array(start, dtype=float)
        point[axis] += step
        points.append(point)
    values = [cost(point) for point in points]
    for _ in range(rounds):
        order = np.argsort(values)
        points, values = [points[index] for index in order], [values[index] for index in order]
        centre = np.mean(points[:-1], axis=0)
        reflected = centre + (centre - points[-1])
        value = cost(reflected)
        if value < values[0]:
            expanded = centre + 2 * (centre - points[-1])
            grown = cost(expanded)
            points[-1], values[-1] = (expanded, grown) if grown < value else (reflected, value)
        elif value < values[-2]:
            points[-1], values[-1] = reflected, value
        else:
            contracted = centre + 0.5 * (points[-1] - centre)
            shrunk = cost(contracted)
            if shrunk < values[-1]:
                points[-1], values[-1] = contracted, shrunk
            else:
                points = [points[0] + 0.5 * (point - points[0]) for point in points]
                values = [cost(point) for point in points]
    best = int(np.argmin(values))
    return points[best], values[best]


def ideal_bound(lines, goal, supply_free):
    """Least worst drift of an ideal current whose temperature and supply shape is the same at every corner."""

    def currents(parameters):
        cold, hot = math.exp(parameters[0]), math.exp(parameters[1])
        low, high = (math.exp(parameters[2]), math.exp(parameters[3])) if supply_free else (1.0, 1.0)
        shape = {-20: cold, 27: 1.0, 85: hot}
        slope = {1.14: low, 1.2: 1.0, 1.26: high}
        return {corner: {(temperature, supply): shape[temperature] * slope[supply] for temperature, supply in POINTS}
                for corner in CORNERS}

    def cost(parameters):
        return max(predicted_drift(lines, currents(parameters), goal).values())

    starts = [[0.1, -0.15, 0.03, -0.02], [0.0, -0.2, 0.0, 0.0], [0.2, -0.1, 0.06, -0.04]]
    best = None
    for start in starts:
        point = start if supply_free else start[:2]
        for step in (0.1, 0.02, 0.005):
            point, value = simplex(cost, point, step, 800)
        if best is None or value < best[1]:
            best = (point, value)
    shape = [math.exp(value) for value in best[0]]
    return best[1], shape


# Candidate sizing


def settled(topology, netlist, folder, corner, temperature, supply, code, ramp=False):
    """Settled node voltages and currents of a wake run, and the time vref takes to come within 1 mV."""
    run, _ = simulate(folder, wake_deck(topology, netlist, corner, temperature, supply, code, ramp))
    vectors = ["v(vref)", "i(vddr)"] + [f"v(xref.{node})" for node in NODES[topology]]
    block = blocks_of(run / "wake.txt", vectors, 1)[0]
    moments, vref = block["time"], block["v(vref)"]
    final = vref[-1]
    where = f"{topology} wake {'on a supply ramp' if ramp else 'from pd'} at {label(corner, temperature, supply)}"
    if final < STARTED_MIN_V:
        raise NotStarted(f"{where}: vref stays at {final * 1e3:.1f} mV, the reference did not start")
    tail = vref[moments >= moments[-1] - SETTLED_TAIL_S]
    if np.ptp(tail) > SETTLED_SPREAD:
        raise NotStarted(f"{where}: vref still moves {np.ptp(tail) * 1e3:.2f} mV in the last "
                         f"{SETTLED_TAIL_S * 1e9:.0f} ns")
    outside = np.flatnonzero(np.abs(vref - final) > SETTLE_TOLERANCE)
    start = RAMP_S if ramp else PD_FALL_S
    settle = moments[outside[-1] + 1] - start if outside.size else 0.0
    state = {node: block[f"v(xref.{node})"][-1] for node in NODES[topology]}
    # Take the supply current only at the operating point, because later samples carry the integrator's ringing
    state.update(vref=final, settle=settle, off_current=-block["i(vddr)"][0], off_vref=vref[0])
    return state


def operating_points(topology, size, folder, corner):
    """Output current and vref at the nine points of a corner, starting from the settled state at home."""
    netlist = folder / "bias_ref.spice"
    folder.mkdir(parents=True, exist_ok=True)
    netlist.write_text(subcircuit(topology, size, probe=True))
    temperature, supply = HOMES[corner]
    state = settled(topology, netlist, folder / f"wake_{corner}", corner, temperature, supply, SIZING_CODE)
    _, text = simulate(folder / f"points_{corner}", sizing_deck(topology, netlist, corner, state))
    found = {}
    for line in text.splitlines():
        fields = line.split()
        if len(fields) == 5 and fields[0] == "point":
            try:
                values = [float(field) for field in fields[1:]]
            except ValueError:
                raise StudyError(f"{folder.name} {corner}: '{line.strip()}' has a field that is not a number") from None
            if not all(math.isfinite(value) for value in values):
                raise StudyError(f"{folder.name} {corner}: '{line.strip()}' has a value that is not finite")
            found[(int(values[0]), values[1])] = (values[2], values[3])
    if set(found) != set(POINTS):
        raise StudyError(f"{folder.name} {corner}: {len(found)} of {len(POINTS)} operating points read")
    return found, state


def size_candidate(topology, size, folder, lines, goal):
    """Predicted drift of one candidate, its diode set for the nominal current, or the reason it was turned down."""
    try:
        found, _ = operating_points(topology, size, folder / "level", "mos_tt")
    except NotStarted as error:
        return size, None, str(error).split(": ", 1)[1]
    size = sized(size, found[HOMES["mos_tt"]][0])
    currents = {}
    for corner in CORNERS:
        try:
            found, state = operating_points(topology, size, folder, corner)
        except NotStarted as error:
            return size, None, str(error).split(": ", 1)[1] + f" at {corner}"
        home, vref = found[HOMES[corner]]
        if abs(vref - state["vref"]) > SETTLE_TOLERANCE:
            return size, None, (f"the operating point at home (vref {vref * 1e3:.1f} mV) is not the state the "
                                f"wake settles in ({state['vref'] * 1e3:.1f} mV) at {corner}")
        low = min(value for value, _ in found.values())
        if low < COLLAPSED_SHARE * home:
            return size, None, f"a collapsed state ({low * 1e9:.1f} nA) at {corner}"
        currents[corner] = {point: value for point, (value, _) in found.items()}
    output = currents["mos_tt"][HOMES["mos_tt"]]
    return size, {"drift": predicted_drift(lines, currents, goal), "output": output}, None


def sized(size, output):
    """The candidate with its PMOS diode set so that bt 9.5 gives the nominal current at mos_tt."""
    mirror = max(1, round(size["mirror"] * output / ((BASE_UNITS + SIZING_CODE) * UNIT_CURRENT)))
    return dict(size, mirror=mirror)


def table_of(size):
    """The [bias_ref] table of sizes.toml that a pick of the difference topology gives."""
    return {"pmos_unit_w": PMOS_UNIT[0], "pmos_unit_l": PMOS_UNIT[1], "nmos_unit_w": NMOS_UNIT[0],
            "nmos_unit_l": NMOS_UNIT[1], "switch_w": SWITCH[0], "switch_l": SWITCH[1],
            "output_finger_w": OUTPUT_FINGER[0], "output_finger_l": OUTPUT_FINGER[1], "output_fingers": OUTPUT_FINGERS,
            "base_units": BASE_UNITS, "bits": BITS, "mirror_units": size["mirror"],
            "ctat_mirror_units": size["ctat_mirror"], "ctat_diode_units": size["ctat_diode"],
            "ctat_follower_units": CTAT_FOLLOWER_UNITS, "ctat_copy_units": size["ctat_copy"],
            "ptat_mirror_units": size["ptat_mirror"], "ptat_diode_units": size["ptat_diode"],
            "ptat_ratio": size["ratio"], "ptat_copy_units": size["ptat_copy"], "detector_units": DETECTOR_UNITS,
            "segment_w": SEGMENT[0], "segment_l": SEGMENT[1], "ctat_segments": size["ctat_segments"],
            "ptat_segments": size["source_segments"]}


def devices_of(text):
    """Device lines of a netlist without instance names, chain nodes of resistors counted as one."""
    found = []
    for line in text.splitlines():
        fields = line.split()
        if fields and fields[0][0] in "Xx" and not fields[0].lower().startswith("xref"):
            nodes = ["chain" if re.fullmatch(r"r[a-z]\d+", node) else node for node in fields[1:-3]]
            found.append(" ".join(nodes + fields[-3:]) if "rppd" in fields else " ".join(fields[1:]))
    return sorted(found)


# Verification


def trim(topology, netlist, line, folder, corner, temperature, supply, state, goal):
    """Delay of every code at one condition, the code nearest the target, and the supply current by code."""
    codes = list(range(CODES))
    run, _ = simulate(folder, delay_deck(topology, netlist, line, corner, temperature, supply, codes, state,
                                         TRIM_STOP_PS))
    blocks = blocks_of(run / "delay.txt", ("v(in)", "v(out)", "v(xref.g)", "i(vddr)"), CODES)
    where = f"{topology} trim at {label(corner, temperature, supply)}"
    delays, supply_current = [], []
    for code, block in zip(codes, blocks):
        if abs(block["v(xref.g)"][0] - state["g"]) > STATE_TOLERANCE_V:
            raise StudyError(f"{where}, bt {code}: the operating point is not the settled state "
                             f"(g {block['v(xref.g)'][0]:.4f} V against {state['g']:.4f} V)")
        delays.append(rise_delay(block, supply, f"{where}, bt {code}"))
        supply_current.append(-block["i(vddr)"][0])
    chosen = min(codes, key=lambda code: abs(delays[code] / goal - 1))
    neighbours = [code for code in (chosen - 1, chosen + 1) if 0 <= code < CODES]
    step = max(abs(delays[code] / delays[chosen] - 1) for code in neighbours)
    steps = [abs(delays[code + 1] / delays[code] - 1) for code in range(CODES - 1)]
    log(f"{where}: bt {chosen}, {delays[chosen] * 1e12:.2f} ps, residual "
        f"{abs(delays[chosen] / goal - 1) * 100:.2f} %")
    return {"code": chosen, "delay": delays[chosen], "residual": abs(delays[chosen] / goal - 1), "step": step,
            "largest_step": max(steps), "span": (delays[-1], delays[0]), "supply_current": supply_current[chosen]}


def held(topology, netlist, line, folder, corner, point, code, state):
    temperature, supply = point
    run, _ = simulate(folder, delay_deck(topology, netlist, line, corner, temperature, supply, [code], state,
                                         DRIFT_STOP_PS))
    block = blocks_of(run / "delay.txt", ("v(in)", "v(out)", "v(xref.g)", "i(vddr)"), 1)[0]
    where = f"{topology} held at bt {code}, {label(corner, temperature, supply)}"
    if abs(block["v(xref.g)"][0] - state["g"]) > STATE_TOLERANCE_V:
        raise StudyError(f"{where}: the operating point is not the settled state")
    return rise_delay(block, supply, where)


def verify(topology, netlist, line, root, pool, goal):
    """Trim at the corners and crossings, then the drift at every corner with its trim held."""
    states = {(corner, point): pool.submit(settled, topology, netlist, root / f"wake_{corner}_{index}", corner,
                                           *point, SIZING_CODE)
              for corner in CORNERS for index, point in enumerate(POINTS)}
    states = {key: job.result() for key, job in states.items()}
    trims = {condition: pool.submit(trim, topology, netlist, line, root / f"trim_{index}", *condition,
                                    states[(condition[0], condition[1:])], goal)
             for index, condition in enumerate(TRIMMED)}
    trims = {condition: job.result() for condition, job in trims.items()}
    delays = {}
    for corner in CORNERS:
        code = trims[(corner, *HOMES[corner])]["code"]
        delays[corner] = {point: pool.submit(held, topology, netlist, line, root / f"held_{corner}_{index}",
                                             corner, point, code, states[(corner, point)])
                          for index, point in enumerate(POINTS)}
    delays = {corner: {point: job.result() for point, job in jobs.items()} for corner, jobs in delays.items()}
    drift = {}
    for corner in CORNERS:
        home = delays[corner][HOMES[corner]]
        changes = {point: value / home - 1 for point, value in delays[corner].items()}
        worst = max(changes, key=lambda point: abs(changes[point]))
        drift[corner] = {"worst": abs(changes[worst]), "at": worst, "changes": changes}
        log(f"{topology} drift {corner}: {abs(changes[worst]) * 100:.2f} % at {worst[0]} C {worst[1]:g} V")
    return {"trims": trims, "drift": drift, "delays": delays, "states": states}


def wake(topology, netlist, root, pool, trims):
    """Start-up from pd and from a supply ramp at the corners and crossings, at each condition's own code."""
    jobs = {}
    for index, condition in enumerate(TRIMMED):
        code = trims[condition]["code"]
        for ramp in (False, True):
            jobs[(condition, ramp)] = pool.submit(settled, topology, netlist,
                                                  root / f"start_{index}_{'ramp' if ramp else 'pd'}",
                                                  *condition, code, ramp)
    found = {key: job.result() for key, job in jobs.items()}
    for (condition, ramp), state in found.items():
        log(f"{topology} start-up {'on a ramp' if ramp else 'from pd'} at {label(*condition)}: "
            f"{state['settle'] * 1e9:.1f} ns")
    return found


# Report


def table(title, head, rows):
    lines = [f".. list-table:: {title}", "   :header-rows: 1", ""]
    for row in [head] + rows:
        lines.append(f"   * - {row[0]}")
        lines += [f"     - {cell}".rstrip() for cell in row[1:]]
    return lines + [""]


def percent(value, digits=2):
    return f"{value * 100:.{digits}f}"


def describe(size):
    return ", ".join(f"{key.replace('_', ' ')} {value}" for key, value in size.items())


def write_report(results, command, date, minutes, path):
    source = f"They come from ``{command}`` of {date}."
    goal = results["goal"]
    lines = [".. Generated by design/uwb_tx/bias_study.py; do not edit", "",
             "Delay reference study runs", "==========================", "",
             "The study compares candidate references for ``bias_ref`` on the schematic. Each candidate mirrors its "
             f"current through a PMOS diode into a trim DAC of {BASE_UNITS} always-on units and {BITS} binary bits, and "
             f"into an output diode of {OUTPUT_FINGERS} NMOS fingers of {OUTPUT_FINGER[0]:g}/{OUTPUT_FINGER[1]:g} um. "
             "An ideal follower copies ``vref`` onto ``vbn`` of the extracted ``delay_line`` at code 8, loaded with "
             f"{LINE_LOAD[:-1]} fF. The delay is taken at half the supply from the rising edge of the strobe to that "
             f"of the line's output, and the target is {goal * 1e12:.2f} ps. mos_ss runs with res_wcs and mos_ff with "
             "res_bcs. Each corner is tuned at its own temperature and 1.2 V (mos_tt at 27 C, mos_ss at 85 C, mos_ff "
             "at -20 C, called home below) and held over -20, 27 and 85 C and 1.14, 1.2 and 1.26 V. The extracted "
             f"line comes from ``{LINE_COMMAND}``.", ""]
    lines += table("Topologies", ["Name", "Circuit"], [[name, text] for name, text in TOPOLOGIES.items()])

    # Line on an ideal current
    lines += ["Line on an ideal current", "------------------------", "",
              f"The line runs on an ideal current into the {OUTPUT_FINGERS} fingers at every temperature and supply. "
              "The delay column gives its delay at the nominal 2.5632 uA. The last column gives the current, as a "
              "share of the current that meets the target at home, with which the line keeps its delay at home. "
              f"{source}", ""]
    rows = []
    for corner in CORNERS:
        line = results["lines"][corner]
        home = HOMES[corner]
        scale = line_scale(line, home, goal)
        reference = line_delay(line, home, scale)
        for point in POINTS:
            needed = line_scale(line, point, reference) / scale
            rows.append([corner, f"{point[0]}", f"{point[1]:g}",
                         f"{line[point][LINE_SCALES.index(1.0)] * 1e12:.1f}", f"{needed:.3f}"])
    lines += table("Line at code 8 on an ideal current",
                   ["Corner", "Temperature (C)", "Supply (V)", "Delay at 2.5632 uA (ps)", "Current needed"], rows)
    free, free_shape = results["bound"]
    flat, flat_shape = results["flat_bound"]
    lines += [f"An ideal current with one temperature and supply shape for all three corners, chosen freely, "
              f"leaves at best {percent(free)} % of drift (current at -20 C and 85 C {free_shape[0]:.3f} and "
              f"{free_shape[1]:.3f} of its 27 C value, at 1.14 V and 1.26 V {free_shape[2]:.3f} and "
              f"{free_shape[3]:.3f} of its 1.2 V value). With a current flat in supply the best is "
              f"{percent(flat)} % ({flat_shape[0]:.3f} and {flat_shape[1]:.3f}). {source}", ""]

    # Candidates
    lines += ["Candidates", "----------", "",
              f"Every matched PMOS is built of {PMOS_UNIT[0]:g}/{PMOS_UNIT[1]:g} um units and every matched NMOS of "
              f"{NMOS_UNIT[0]:g}/{NMOS_UNIT[1]:g} um units. Switches are {SWITCH[0]:g}/{SWITCH[1]:g} um, and every "
              f"resistor is a chain of rppd segments of {SEGMENT[0]:g}/{SEGMENT[1]:g} um. A candidate is run from "
              "power-down until it settles at each corner's own temperature and 1.2 V (bt 9), and its operating "
              "points at the nine temperatures and supplies of each corner start from that state. The predicted "
              "drift uses the line table above with the trim set at home. A candidate is turned down where it does "
              f"not start or an operating point falls into a collapsed state. {source}", ""]
    rows = []
    for topology in TOPOLOGIES:
        for entry in results["sizing"][topology]:
            if entry["result"] is None:
                rows.append([topology, describe(entry["size"]), "turned down", entry["reason"], "", ""])
            else:
                drift = entry["result"]["drift"]
                rows.append([topology, describe(entry["size"]), f"{entry['result']['output'] * 1e6:.3f}"] +
                            [percent(drift[corner]) for corner in CORNERS])
    lines += table("Predicted drift of every candidate",
                   ["Topology", "Size", "Output at bt 9, mos_tt (uA)", "mos_tt (%)", "mos_ss (%)", "mos_ff (%)"],
                   rows)

    # Trim and drift
    lines += ["Trim and drift", "--------------", "",
              "The best candidate of each topology, with its PMOS diode set for the nominal current near bt 9.5, "
              "is run with transients. Every code is run at each corner and crossing, and the code nearest the "
              f"target is kept (the trim residual). The step is the larger change to a neighbouring code. With the "
              "trim of each corner held, the line is run at every temperature and supply of that corner, and the "
              f"drift is the largest change from home. The rows named schematic are ``design/uwb_tx/bias_ref.spice`` "
              "itself, which the study holds device by device to the pick of its topology and to the [bias_ref] "
              f"table of ``design/uwb_tx/sizes.toml``. {source}", ""]
    head = ["Topology", "Condition", "bt", "Delay (ps)", "Residual (%)", "Step (%)", "Largest step (%)",
            "Supply current (uA)"]
    rows = []
    for name, entry in results["transients"].items():
        for condition in TRIMMED:
            found = entry["trims"][condition]
            rows.append([name, label(*condition), str(found["code"]), f"{found['delay'] * 1e12:.2f}",
                         percent(found["residual"]), percent(found["step"]), percent(found["largest_step"]),
                         f"{found['supply_current'] * 1e6:.2f}"])
    lines += table("Trim at the corners and crossings", head, rows)
    rows = []
    for name, entry in results["transients"].items():
        for corner in CORNERS:
            found = entry["drift"][corner]
            rows.append([name, corner, str(entry["trims"][(corner, *HOMES[corner])]["code"]),
                         percent(found["worst"]), f"{found['at'][0]} C {found['at'][1]:g} V"])
    lines += table("Drift with the trim held", ["Topology", "Corner", "bt", "Drift (%)", "Worst point"], rows)
    rows = []
    for name, entry in results["transients"].items():
        drift = max(found["worst"] for found in entry["drift"].values())
        residual = max(found["residual"] for found in entry["trims"].values())
        step = max(found["largest_step"] for found in entry["trims"].values())
        rows.append([name] + [f"{'met' if value <= limit else 'missed'}, {percent(value)}"
                              for value, limit in ((drift, DRIFT_LIMIT), (residual, RESIDUAL_LIMIT), (step, STEP_LIMIT))])
    lines += table("Worst figures against the limits",
                   ["Topology", f"Drift, at most {percent(DRIFT_LIMIT, 0)} %",
                    f"Trim residual, at most {percent(RESIDUAL_LIMIT, 0)} %",
                    f"Largest step, at most {percent(STEP_LIMIT, 1)} %"], rows)
    rows = []
    for name, entry in results["transients"].items():
        for corner in CORNERS:
            changes = entry["drift"][corner]["changes"]
            rows.append([name, corner] + [f"{changes[point] * 100:+.2f}" for point in POINTS])
    lines += table("Change of the held delay from home (%)",
                   ["Topology", "Corner"] + [f"{temperature} C {supply:g} V" for temperature, supply in POINTS], rows)

    # Start-up
    lines += ["Start-up", "--------", "",
              f"The chosen reference, ``{results['chosen']}``, is woken at each corner and crossing at that "
              f"condition's code, once by pd falling at {PD_FALL_S * 1e9:g} ns on a settled supply and once by the "
              f"supply ramping from 0 in {RAMP_S * 1e6:g} us with pd low. The time is taken until vref stays within "
              f"{SETTLE_TOLERANCE * 1e3:g} mV of its final value, from pd falling or from the end of the ramp, where "
              "a negative time means that vref was within that band before the supply had reached its value. The "
              "power-down figures are the operating point with pd high before it falls. "
              f"{source}", ""]
    rows = []
    for condition in TRIMMED:
        pd_run, ramp_run = results["wake"][(condition, False)], results["wake"][(condition, True)]
        rows.append([label(*condition), str(results["transients"]["schematic"]["trims"][condition]["code"]),
                     f"{pd_run['off_current'] * 1e9:.2f}", f"{pd_run['off_vref'] * 1e3:.2f}",
                     f"{pd_run['vref'] * 1e3:.1f}", f"{pd_run['settle'] * 1e9:.1f}", f"{ramp_run['settle'] * 1e9:.1f}"])
    lines += table("Start-up of the chosen reference",
                   ["Condition", "bt", "Supply current in power-down (nA)", "vref in power-down (mV)", "vref (mV)",
                    "From pd (ns)", "From the ramp's end (ns)"], rows)
    lines += [f"The study took {minutes:.1f} minutes.", ""]
    path.write_text("\n".join(lines))


# Main


def main(argv=None):
    parser = argparse.ArgumentParser(description="Compare candidate delay references for bias_ref.")
    parser.add_argument("--jobs", type=int, default=6, help="ngspice runs at once, one thread each")
    parser.add_argument("--line", type=Path, default=LINE, help="extracted delay_line netlist")
    parser.add_argument("--runs", type=Path, default=RUNS, help="folder for the run folders")
    arguments = parser.parse_args(argv)
    command = f".venv/bin/python design/uwb_tx/bias_study.py --jobs {arguments.jobs}"
    date = datetime.now(timezone.utc).strftime("%Y-%m-%d")
    started = time.monotonic()
    if shutil.which("ngspice") is None:
        print("error: ngspice is not on PATH", file=sys.stderr)
        return 2
    if not arguments.line.exists():
        print(f"error: {arguments.line} missing; run {LINE_COMMAND} first", file=sys.stderr)
        return 2
    root = arguments.runs.resolve()
    root.mkdir(parents=True, exist_ok=True)
    line = root / "delay_line.spice"
    shutil.copy(arguments.line, line)
    goal = target.read(ROOT / target.FILE)
    results = {"goal": goal, "sizing": {}, "transients": {}}
    try:
        with ThreadPoolExecutor(arguments.jobs) as pool:

            # Run the line on an ideal current, and bound what any reference could do
            log(f"line at code 8 on an ideal current, {len(POINTS)} points and {len(LINE_SCALES)} currents a corner")
            jobs = {corner: pool.submit(line_table, corner, line, root) for corner in CORNERS}
            results["lines"] = {corner: job.result() for corner, job in jobs.items()}
            results["bound"] = ideal_bound(results["lines"], goal, True)
            results["flat_bound"] = ideal_bound(results["lines"], goal, False)
            log(f"ideal bound {percent(results['bound'][0])} %, flat in supply {percent(results['flat_bound'][0])} %")

            # Size every topology from operating points
            picks = {}
            for topology, grid in GRIDS.items():
                sizes = [dict(zip(grid, values)) for values in itertools.product(*grid.values())]
                log(f"{topology}: {len(sizes)} candidates")
                jobs = [pool.submit(size_candidate, topology, size, root / f"size_{topology}_{index}",
                                    results["lines"], goal) for index, size in enumerate(sizes)]
                entries = []
                for job in jobs:
                    size, result, reason = job.result()
                    entries.append({"size": size, "result": result, "reason": reason})
                    shown = reason if result is None else ", ".join(
                        f"{corner} {percent(value)} %" for corner, value in result["drift"].items())
                    log(f"{topology} {describe(size)}: {shown}")
                results["sizing"][topology] = entries
                kept = [entry for entry in entries if entry["result"] is not None]
                if not kept:
                    raise StudyError(f"{topology}: every candidate was turned down")
                best = min(kept, key=lambda entry: max(entry["result"]["drift"].values()))
                picks[topology] = best["size"]
                log(f"{topology}: picked {describe(picks[topology])}")

            # Verify each pick and the schematic with transients
            for topology, size in picks.items():
                folder = root / f"verify_{topology}"
                folder.mkdir(parents=True, exist_ok=True)
                netlist = folder / "bias_ref.spice"
                netlist.write_text(subcircuit(topology, size))
                results["transients"][topology] = verify(topology, netlist, line, folder, pool, goal)
                results["transients"][topology]["size"] = size
            results["chosen"] = min(picks, key=lambda name: max(
                entry["worst"] for entry in results["transients"][name]["drift"].values()))
            log(f"chosen: {results['chosen']}")
            if not SCHEMATIC.exists():
                raise StudyError(f"{SCHEMATIC.relative_to(ROOT)} missing; the pick is drawn in "
                                 f"{root / ('verify_' + results['chosen']) / 'bias_ref.spice'}")
            if results["chosen"] != SCHEMATIC_TOPOLOGY:
                raise StudyError(f"the study chose {results['chosen']}, but the schematic draws {SCHEMATIC_TOPOLOGY}")
            pick = (root / f"verify_{SCHEMATIC_TOPOLOGY}" / "bias_ref.spice").read_text()
            if devices_of(pick) != devices_of(SCHEMATIC.read_text()):
                raise StudyError(f"{SCHEMATIC.relative_to(ROOT)} differs from the pick of the sizing")
            log(f"{SCHEMATIC.relative_to(ROOT)} holds the same devices as the pick")
            listed = tomllib.loads(SIZES.read_text()).get("bias_ref")
            if listed != table_of(picks[SCHEMATIC_TOPOLOGY]):
                raise StudyError(f"the [bias_ref] table of {SIZES.relative_to(ROOT)} differs from the pick")
            log(f"the [bias_ref] table of {SIZES.relative_to(ROOT)} matches the pick")
            results["transients"]["schematic"] = verify(SCHEMATIC_TOPOLOGY, SCHEMATIC, line, root / "verify_schematic",
                                                      pool, goal)
            results["wake"] = wake(SCHEMATIC_TOPOLOGY, SCHEMATIC, root / "verify_schematic", pool,
                                   results["transients"]["schematic"]["trims"])
    except (StudyError, target.TargetError, kit.KitError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    minutes = (time.monotonic() - started) / 60
    write_report(results, command, date, minutes, REPORT)
    log(f"wrote {REPORT.relative_to(ROOT)} after {minutes:.1f} minutes")
    return 0


if __name__ == "__main__":
    sys.exit(main())
