"""Pulse-shaping study"""

import argparse
import concurrent.futures
import json
import math
import os
import shutil
import subprocess
import sys
import tomllib
from pathlib import Path

import numpy as np

from cunning import kit
from cunning.analysis import delay, spectrum

ROOT = Path(__file__).resolve().parents[2]
DESIGN = ROOT / "design" / "uwb_tx"
BUILD = ROOT / "build" / "shaping"
CONFIG = "signoff/uwb_tx.toml"
CORE_RUNS = ROOT / "build" / "signoff" / "uwb_tx.sim.core" / "spec" / "core"
CORNERS = ("mos_tt", "mos_ss", "mos_ff")

# Reference branch of the lobe bench, and its trim ladder
NOMINAL_CURRENT = 2.5632e-6
REFERENCE_DEVICE = "sg13_lv_nmos w=32u l=2u ng=16 mm_ok=0"

# Targets of the simple search
WIDTH_S = 100e-12
SPACING_S = 125e-12
PERIOD_S = 250e-12
MID_CODE = 8

# Strobe of the front-end runs, and the bit slot it is replayed in
STROBE_START_S = 100e-12
STROBE_EDGE_S = 20e-12
STROBE_WIDTH_S = 2.5e-9
FRONT_STOP_S = 5e-9
BURST_BITS = 35

# Testbench network: pad capacitance beside L_bw, and the resonance the study aims at
PAD_F = 50e-15
CENTRE_HZ = 4.05e9
NETWORKS = {"q4": 8e-9, "q2p5": 5e-9}
MODES = ("current", "voltage")
SHUNT_F = 1.0e-12

# Tried at mos_tt alone: the divider without the shunt C_x
TRIED = ("divider", "mos_tt")
SCALES = (0.97, 1.0, 1.03)
CMIM_F_PER_UM2 = 1.5e-15
CMIM_F_PER_UM = 40e-18
DEVICES = {"wp": 4.0, "wn": 2.0}
HALF = {"wp": 2.0, "wn": 1.0}

SPICEINIT = """set num_threads=1
set ng_nomodcheck
set norefvalue
set numdgt=10
osdi {osdi}/mosvar.osdi
osdi {osdi}/psp103.osdi
osdi {osdi}/psp103_nqs.osdi
osdi {osdi}/r3_cmc.osdi
"""


class StudyError(RuntimeError):
    """A run of the study that failed or gave no figure."""


# Corner inputs


def corner_supply(corner):
    limits = tomllib.loads((ROOT / "signoff" / "uwb_tx.limits.toml").read_text())
    for entry in limits["corner"]:
        if entry["name"] == corner:
            return float(entry["vdd"])
    raise StudyError(f"no corner {corner} in the limits")


def prepare(corners):
    """Run the core bench for its extracted cells and corner headers; return both per corner."""
    command = ["signoff", "sim", CONFIG, "core", "--samples", "0"]
    print("study: " + " ".join(command), flush=True)
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    print(result.stdout.strip(), flush=True)
    if result.returncode != 0:
        raise StudyError(f"core bench failed:\n{result.stderr}")
    inputs = {}
    for corner in corners:
        folder = CORE_RUNS / corner
        deck = (folder / "run.sp").read_text().splitlines()
        header = []
        for line in deck[1:]:
            if line.startswith(".include cells.spice"):
                break
            header.append(line)
        else:
            raise StudyError(f"{folder / 'run.sp'}: no cells include")
        core_ua = None
        for line in (folder / "run.log").read_text().splitlines():
            if line.startswith("core_ua = "):
                core_ua = float(line.split("=")[1])
        if core_ua is None:
            raise StudyError(f"{folder / 'run.log'}: no core_ua")
        inputs[corner] = {"header": "\n".join(header), "cells": str(folder / "cells.spice"),
                          "vdd": corner_supply(corner), "core_ua": core_ua}
    return inputs


# Runs


def run_deck(folder, name, text):
    """Write a deck into the folder and run ngspice on one thread; return the folder."""
    folder.mkdir(parents=True, exist_ok=True)

    # Reuse a finished run of the same deck
    deck = folder / f"{name}.sp"
    if deck.exists() and deck.read_text() == text and (folder / "done").exists():
        return folder
    (folder / "done").unlink(missing_ok=True)
    osdi = kit.pdk_root() / "ihp-sg13g2" / "libs.tech" / "ngspice" / "osdi"
    (folder / ".spiceinit").write_text(SPICEINIT.format(osdi=osdi))
    (folder / f"{name}.sp").write_text(text)
    environment = dict(os.environ, OMP_NUM_THREADS="1")
    result = subprocess.run(["ngspice", "-b", "-o", f"{name}.log", f"{name}.sp"], cwd=folder,
                            capture_output=True, text=True, env=environment)
    log = (folder / f"{name}.log").read_text(errors="replace") if (folder / f"{name}.log").exists() else ""
    if result.returncode != 0 or "simulation(s) aborted" in log or "Timestep too small" in log:
        raise StudyError(f"{folder / name}.sp: ngspice failed\n{log[-2000:]}")
    (folder / "done").write_text("")
    return folder


def read_wave(path, vectors):
    blocks = delay.read_blocks(path, vectors)
    if len(blocks) != 1:
        raise StudyError(f"{path}: {len(blocks)} blocks, 1 expected")
    return blocks[0]


def bits_of(code):
    return [(code >> bit) & 1 for bit in range(4)]


def strobe_pwl(vdd):
    rise, edge, width = STROBE_START_S, STROBE_EDGE_S, STROBE_WIDTH_S
    points = [(0, 0), (rise, 0), (rise + edge, vdd), (rise + edge + width, vdd), (rise + 2 * edge + width, 0)]
    return " ".join(f"{time:.6e} {value:g}" for time, value in points)


# Trim step


def trim_deck(inputs, current):
    vdd = inputs["vdd"]
    return f"""** delay_line: reference line at code 8 on a trim current of {current:.5e} A
{inputs['header']}
.include {inputs['cells']}
vdd vdd 0 {vdd}
vss vss 0 0
iref vdd vbn {current:.6e}
xref vbn vbn vss vss {REFERENCE_DEVICE}
vpd pd 0 0
vin in 0 pwl(0 0 20p 0 40p {vdd} 2520p {vdd} 2540p 0)
vc3 c3 0 {vdd}
xline in out vss vss vss c3 pd vbn vdd vss delay_line
cload out vss 3f
.control
set wr_singlescale
set wr_vecnames
tran 1p 600p 0 8p
wrdata trim.txt v(in) v(out)
quit
.endc
.end
"""


def line_delay(folder, vdd):
    wave = read_wave(folder / "trim.txt", ("v(in)", "v(out)"))
    rises, _ = delay.edge_delays(wave["time"], wave["v(in)"], wave["v(out)"], vdd / 2, open_end=True)
    if not math.isfinite(rises[0]):
        raise StudyError(f"{folder}: the reference line does not rise")
    return rises[0]


def trim(inputs, folder, target):
    """Return the chosen rung, its delay and the trials of the ladder search."""
    vdd = inputs["vdd"]

    def trial(rung):
        current = NOMINAL_CURRENT * delay.ladder_scale(rung)
        value = line_delay(run_deck(folder / f"trim_{rung}", "trim", trim_deck(inputs, current)), vdd)
        print(f"study: {folder.name} trim rung {rung}: {value * 1e12:.2f} ps", flush=True)
        return value

    # Predict from the nominal current, delay as the inverse of current
    nominal = line_delay(run_deck(folder / "trim_nominal", "trim", trim_deck(inputs, NOMINAL_CURRENT)), vdd)
    guess = round((nominal / target - delay.LADDER_LOW) / delay.LADDER_RUNG)
    guess = min(max(guess, 1), delay.LADDER_RUNGS - 2)
    trials = {rung: trial(rung) for rung in (guess - 1, guess, guess + 1)}

    # Widen while the nearest rung is on the window's edge
    while True:
        best = delay.nearest_rung(list(trials.items()), target)
        edge = [rung for rung in (best - 1, best + 1) if 0 <= rung < delay.LADDER_RUNGS and rung not in trials]
        if not edge:
            break
        for rung in edge:
            trials[rung] = trial(rung)
    return best, trials[best], nominal, trials


# Front end


def front_deck(inputs, current, codes, enables, stop=3.2e-9):
    vdd = inputs["vdd"]
    lines = [f"** tx_paths: front end, codes {codes}, enables {enables}", inputs["header"],
             f".include {inputs['cells']}",
             f".include {DESIGN / 'tx_paths.spice'}",
             f".include {DESIGN / 'driver_p.spice'}",
             f".include {DESIGN / 'driver_n.spice'}",
             f".include {DESIGN / 'output_stage.spice'}",
             f".include {DESIGN / 'mid_bias.spice'}",
             f"vdd vdd 0 {vdd}", f"vdl vddl 0 {vdd}", f"vrf vddr 0 {vdd}", "vss vss 0 0",
             f"iref vddr vbn {current:.6e}", f"xref vbn vbn vss vss {REFERENCE_DEVICE}",
             "vpd pd 0 0", f"vdata data 0 pwl({strobe_pwl(vdd)})"]

    # Code and enable levels
    ports = []
    for name in ("c1", "c2", "c3", "c4", "c5"):
        for bit, level in enumerate(bits_of(codes[name])):
            lines.append(f"v{name}_{bit} {name}_{bit} 0 {vdd * level}")
            ports.append(f"{name}_{bit}")
    for bit, level in enumerate(bits_of(codes["pgc"])):
        lines.append(f"vpgc{bit} pgc{bit} 0 {vdd * level}")
    for index, level in enumerate(enables, start=1):
        lines.append(f"ve{index} e{index} 0 {vdd * level}")

    # Paths, and the drivers and output stage as their load on a supply of their own
    lines += [
        "xpaths data e1 e2 e3 " + " ".join(ports[:12]),
        "+ " + " ".join(ports[12:]) + " pgc0 pgc1 pgc2 pgc3 pd vbn op on vdd vss tx_paths",
        "xdrp op gp vddl vss driver_p", "xdrn on gn vddl vss driver_n",
        "xout gp gn x out vddl vss output_stage", "xmid x pd vddl vss mid_bias",
        f"cpad out 0 {PAD_F:.3e}", "lbw out load 8n", "rload load 0 50",
        ".control", "set wr_singlescale", "set wr_vecnames",
        f"tran 1p {stop:.4e} 0 5p",
        "wrdata front.txt v(data) v(op) v(on) v(gp) v(gn) i(vdd) v(vbn) v(xpaths.lp1) v(xpaths.lp2) v(xpaths.lp3) v(xpaths.ln1) v(xpaths.ln2) v(xpaths.ln3) v(xpaths.a1) v(xpaths.a2) v(xpaths.a3)",
        "quit", ".endc", ".end", ""]
    return "\n".join(lines)


def front_figures(folder, vdd):
    """Return the lobes' edge times in seconds from the strobe's middle."""
    wave = read_wave(folder / "front.txt", ("v(data)", "v(op)", "v(on)", "v(gp)", "v(gn)"))
    time = wave["time"]
    half = vdd / 2
    start, _ = delay.crossings(time, wave["v(data)"], half)
    origin = start[0]
    figures = {}
    for name, sense in (("op", True), ("on", True), ("gp", False), ("gn", True)):
        times, rising = delay.crossings(time, wave[f"v({name})"], half)
        figures[name] = [(value - origin, bool(up == sense)) for value, up in zip(times, rising)]
    return figures, wave


def lobes(edges):
    """Pair the leading and trailing edges of a lobe wave into (start, width)."""
    pulses = []
    for index in range(0, len(edges) - 1, 2):
        (lead, leading), (trail, trailing) = edges[index], edges[index + 1]
        if leading and not trailing:
            pulses.append((lead, trail - lead))
    return pulses


class Front:
    """The front end of one corner on its trim current, with a cache of runs by codes."""

    def __init__(self, inputs, folder, current):
        self.inputs, self.folder, self.current = inputs, folder, current
        self.cache = {}

    def run(self, codes, enables):
        key = (tuple(sorted(codes.items())), tuple(enables))
        if key not in self.cache:
            name = "front_" + "_".join(f"{name}{value}" for name, value in sorted(codes.items())) + \
                   "_e" + "".join(str(level) for level in enables)
            folder = run_deck(self.folder / name, "front", front_deck(self.inputs, self.current, codes, enables))
            self.cache[key] = front_figures(folder, self.inputs["vdd"])[0]
        return self.cache[key]


def lobe_figures(edges):
    """Return the mean lobe width, D at the gates, and the PMOS lobe starts."""
    positive, negative = lobes(edges["op"]), lobes(edges["on"])
    gate_p, gate_n = lobes(edges["gp"]), lobes(edges["gn"])
    if not (positive and negative and gate_p and gate_n):
        return math.nan, math.nan, []
    width = (positive[0][1] + negative[0][1]) / 2
    spacing = gate_n[0][0] - gate_p[0][0]
    return width, spacing, [start for start, _ in positive]


def first_at_or_over(measure, target):
    """Bisect the 4-bit code whose figure first reaches the target; figures rise with the code."""
    low, high = 0, 15
    while low < high:
        middle = (low + high) // 2
        if measure(middle) < target:
            low = middle + 1
        else:
            high = middle
    return low


def nearest(measure, code, target):
    candidates = [candidate for candidate in (code - 1, code) if 0 <= candidate <= 15]
    return min(candidates, key=lambda candidate: (abs(measure(candidate) - target), candidate))


def search(front, name):
    """Set pgc and c5 on the first path, then c2 for T and c3 for 2T."""
    codes = {"c1": MID_CODE, "c2": MID_CODE, "c3": MID_CODE, "c4": MID_CODE, "c5": MID_CODE, "pgc": MID_CODE}
    log = []

    def mono(pgc, c5):
        width, spacing, _ = lobe_figures(front.run(dict(codes, pgc=pgc, c5=c5), (1, 0, 0)))
        log.append(f"pgc {pgc} c5 {c5}: width {width * 1e12:.2f} ps, D {spacing * 1e12:.2f} ps")
        print(f"study: {name} {log[-1]}", flush=True)
        return width, spacing

    # Width first, a lobe that never reaches half the supply counting as too narrow
    def width(code):
        value = mono(code, codes["c5"])[0]
        return value if math.isfinite(value) else 0.0

    codes["pgc"] = nearest(width, first_at_or_over(width, WIDTH_S), WIDTH_S)

    # Then D at the output devices' gates
    def spacing_of_lobes(code):
        value = mono(codes["pgc"], code)[1]
        if not math.isfinite(value):
            raise StudyError(f"{name}: no lobe at the gates with pgc {codes['pgc']} and c5 {code}")
        return value

    codes["c5"] = nearest(spacing_of_lobes, first_at_or_over(spacing_of_lobes, SPACING_S), SPACING_S)

    # Spacing of the later paths from the first
    def spacing(line, enables, target):
        def measure(code):
            starts = lobe_figures(front.run(dict(codes, **{line: code}), enables))[2]
            value = starts[1] - starts[0] if len(starts) == 2 else math.nan
            log.append(f"{line} {code}: spacing {value * 1e12:.2f} ps")
            print(f"study: {name} {log[-1]}", flush=True)
            return value if math.isfinite(value) else -math.inf
        return nearest(measure, first_at_or_over(measure, target), target)

    codes["c2"] = spacing("c2", (1, 1, 0), PERIOD_S)

    # Slow DL1 where T stays long at DL2's least code, since the fixed offset is too long
    if codes["c2"] == 0:
        codes["c1"] = 15
        codes["c2"] = spacing("c2", (1, 1, 0), PERIOD_S)
    codes["c3"] = spacing("c3", (1, 0, 1), 2 * PERIOD_S)
    return codes, log


def tune_corner(corner, inputs, target):
    """Trim and search one corner, then run the quintuplet front end once for the replay."""
    folder = BUILD / corner
    rung, trimmed, nominal, trials = trim(inputs, folder, target)
    trim_rung = rung
    log = []

    # Slow the trim where the widest code gives no lobe of the target width
    while True:
        current = NOMINAL_CURRENT * delay.ladder_scale(rung)
        front = Front(inputs, folder / f"rung_{rung}", current)
        widest = lobe_figures(front.run(dict(c1=MID_CODE, c2=MID_CODE, c3=MID_CODE, c4=MID_CODE,
                                             c5=MID_CODE, pgc=15), (1, 0, 0)))[0]
        log.append(f"rung {rung}: widest lobe {widest * 1e12:.2f} ps")
        print(f"study: {corner} {log[-1]}", flush=True)
        if (math.isfinite(widest) and widest >= WIDTH_S) or rung < 2:
            break
        rung -= 2
    codes, search_log = search(front, corner)
    log += search_log

    # Quintuplet front end over one whole bit slot
    final = run_deck(folder / "quintuplet", "front",
                     front_deck(inputs, current, codes, (1, 1, 1), stop=FRONT_STOP_S))
    edges, wave = front_figures(final, inputs["vdd"])
    positive, negative = lobes(edges["op"]), lobes(edges["on"])
    return {"corner": corner, "trim_rung": trim_rung, "rung": rung, "current": current,
            "trim_delay_ps": trimmed * 1e12,
            "nominal_delay_ps": nominal * 1e12, "codes": codes, "log": log,
            "lobes_p": [[start * 1e12, width * 1e12] for start, width in positive],
            "lobes_n": [[start * 1e12, width * 1e12] for start, width in negative],
            "front": str(final / "front.txt")}


# Output network


def network_cps(inductance, centre=CENTRE_HZ):
    """C_ps whose series resonance with L_bw, beside the pad capacitance, peaks at the centre.

    The transfer from the voltage at x to the load voltage is solved on a grid of C_ps values.
    """
    omega = 2 * math.pi * centre
    values = np.linspace(0.3, 3.0, 2701) / (omega ** 2 * inductance)
    frequency = np.linspace(2e9, 7e9, 5001)
    s = 2j * math.pi * frequency
    branch = s * inductance + 50.0
    out = 1 / (s * PAD_F + 1 / branch)

    def peak(cps):
        gain = np.abs(out / (out + 1 / (s * cps)) * 50.0 / branch)
        return frequency[np.argmax(gain)]

    return float(min(values, key=lambda cps: abs(peak(cps) - centre)))


def cmim_side(capacitance):
    """Side in um of a square cap_cmim of the given capacitance, area and edge together."""
    side = math.sqrt(capacitance / CMIM_F_PER_UM2)
    for _ in range(20):
        side = (capacitance - 4 * side * CMIM_F_PER_UM) / (CMIM_F_PER_UM2 * side)
    return round(side * 200) / 200


def replay_points(wave, name, vdd, scale):
    """Thin one lobe wave of the front end and scale its times about the strobe's middle."""
    time = wave["time"]
    value = wave[f"v({name})"]
    start, _ = delay.crossings(time, wave["v(data)"], vdd / 2)
    grid = np.arange(0.0, FRONT_STOP_S, 0.5e-12)
    sampled = np.interp(grid, time, value)
    keep = [0]
    for index in range(1, len(grid) - 1):
        if abs(sampled[index + 1] - 2 * sampled[index] + sampled[index - 1]) > 1e-4 or \
           abs(sampled[index] - sampled[keep[-1]]) > 2e-3:
            keep.append(index)
    keep.append(len(grid) - 1)
    times = start[0] + (grid[keep] - start[0]) * scale
    inside = (times >= 0) & (times < FRONT_STOP_S - 1e-12)
    return times[inside], sampled[keep][inside]


def burst_pwl(points, pattern):
    """PWL text of the lobe wave replayed in every 1 bit of the burst, low in every 0 bit."""
    times, values = points
    rows = []
    for bit in range(BURST_BITS):
        if not pattern[bit % len(pattern)]:
            continue
        base = bit * spectrum.BIT_S
        rows += [(base + time, value) for time, value in zip(times, values)]
    if rows[0][0] > 0:
        rows.insert(0, (0.0, rows[0][1]))
    return "\n".join(f"+ {time:.7e} {value:.5f}" for time, value in rows)


def burst_deck(inputs, front_wave, mode, inductance, scale, devices, pattern):
    vdd = inputs["vdd"]
    cps = network_cps(inductance)
    side = cmim_side(cps)
    lines = [f"** output_stage: {mode} drive, L_bw {inductance * 1e9:g} nH, delays x {scale}",
             inputs["header"],
             f".include {DESIGN / 'driver_p.spice'}", f".include {DESIGN / 'driver_n.spice'}",
             f".include {DESIGN / 'output_stage.spice'}", f".include {DESIGN / 'mid_bias.spice'}",
             f"vdd vdd 0 {vdd}", f"vdo vddo 0 {vdd}", "vso vsso 0 0", "vss vss 0 0", "vpd pd 0 0"]
    for name in ("op", "on"):
        lines.append(f"v{name} {name} 0 pwl(")
        lines.append(burst_pwl(replay_points(front_wave, name, vdd, scale), pattern))
        lines.append("+ )")
    lines += ["xdrp op gp vdd vss driver_p", "xdrn on gn vdd vss driver_n",
              f"xout gp gn x out vddo vsso output_stage wp={devices['wp']}u wn={devices['wn']}u "
              f"cw={side}u cl={side}u"]
    if mode in ("voltage", "divider"):
        lines.append("xmid x pd vdd vss mid_bias")

    # Shunt C_x, so x is a stiff node that integrates the lobes' currents
    if mode == "voltage":
        shunt = cmim_side(SHUNT_F)
        lines.append(f"xcx x vss cap_cmim w={shunt}u l={shunt}u")
    stop = BURST_BITS * spectrum.BIT_S
    lines += [f"cpad out 0 {PAD_F:.3e}", f"lbw out load {inductance:.3e}", "rload load 0 50",
              ".control", "set wr_singlescale", "set wr_vecnames",
              f"tran 1p {stop:.4e} 0 4p",
              "wrdata burst.txt v(load) v(x) i(vdd) i(vdo) i(vso) v(gp) v(gn)",
              "quit", ".endc", ".end", ""]
    return "\n".join(lines), cps, side


def burst_figures(folder, tuned, inputs, pattern):
    """Band, margin, swing, energy and overlap of one burst run."""
    wave = read_wave(folder / "burst.txt", ("v(load)", "i(vdd)", "i(vdo)", "i(vso)"))
    time, load = wave["time"], wave["v(load)"]
    start = spectrum.WARMUP_S
    stop = start + spectrum.PERIOD_S
    frequencies, power = spectrum.line_psd(time, load)
    margin, worst = spectrum.psd_margin_db(frequencies, power)

    # Band of the last fired slot of the window
    last = max(bit for bit in range(BURST_BITS) if pattern[bit % len(pattern)] and (bit + 1) * spectrum.BIT_S <= stop)
    esd_frequencies, esd = spectrum.esd_db(time, load, last * spectrum.BIT_S)
    low, high = spectrum.band_edges(esd_frequencies, esd)
    inside = (time >= start) & (time <= stop)
    vpp = (load[inside].max() - load[inside].min()) * 1e3

    # Energy of the stage, and of the front end spread over the window
    vdd = inputs["vdd"]
    stage = spectrum.energy_pj(time, {"vdd": wave["i(vdd)"], "vdo": wave["i(vdo)"]}, vdd, start, stop)
    fired = sum(pattern[bit % len(pattern)] for bit in range(BURST_BITS)
                if start <= bit * spectrum.BIT_S < stop)
    front = tuned["front_bit_pj"] * fired / spectrum.PULSES + \
        tuned["front_rest_ua"] * 1e-6 * vdd * spectrum.BIT_S * (31 - fired) / spectrum.PULSES * 1e12
    reference = tuned["current"] * vdd * spectrum.PERIOD_S / spectrum.PULSES * 1e12
    rest = -(wave["i(vdd)"][0] + wave["i(vdo)"][0])
    overlap = spectrum.overlap_ps(time, wave["i(vdo)"], wave["i(vso)"])
    return {"band_low_ghz": low / 1e9, "band_high_ghz": high / 1e9, "psd_margin_db": margin,
            "worst_line_ghz": worst / 1e9, "vpp_mv": vpp, "energy_pj": stage + front + reference,
            "stage_pj": stage, "stage_rest_ua": rest * 1e6, "overlap_ps": overlap}, (frequencies, power)


def front_energy(tuned, inputs):
    """Energy of one fired bit of the front end, and its rest current."""
    wave = read_wave(Path(tuned["front"]), ("v(data)", "i(vdd)"))
    vdd = inputs["vdd"]
    bit = spectrum.energy_pj(wave["time"], {"vdd": wave["i(vdd)"]}, vdd, 0.0, FRONT_STOP_S, pulses=1)
    return bit, -wave["i(vdd)"][0] * 1e6


def shape(corner, inputs, tuned, mode, name, scale, devices, pattern):
    inductance = NETWORKS[name]
    folder = BUILD / corner / f"{mode}_{name}_{scale:g}"
    if devices != DEVICES:
        folder = folder.with_name(folder.name + "_half")
    wave = read_wave(Path(tuned["front"]), ("v(data)", "v(op)", "v(on)"))
    text, cps, side = burst_deck(inputs, wave, mode, inductance, scale, devices, pattern)
    replayed = scale
    try:
        run_deck(folder, "burst", text)
    except StudyError as error:
        # Stretch the replay by 0.1 % where the solver stalls on a breakpoint of the
        # unscaled wave, which it does at mos_tt with Gear integration too
        replayed = scale * 1.001
        print(f"study: {corner} {mode} {name} x{scale}: {error.args[0].splitlines()[0]}; replayed x{replayed:g}")
        text, cps, side = burst_deck(inputs, wave, mode, inductance, replayed, devices, pattern)
        run_deck(folder, "burst", text)
    figures, lines = burst_figures(folder, tuned, inputs, pattern)
    figures["replayed"] = replayed
    figures.update({"corner": corner, "mode": mode, "network": name, "scale": scale,
                    "l_bw_nh": inductance * 1e9, "c_ps_ff": cps * 1e15, "cmim_um": side,
                    "wp_um": devices["wp"], "wn_um": devices["wn"]})
    figures["swing_3db_mv"] = figures["vpp_mv"] * 10 ** ((figures["psd_margin_db"] - 3) / 20)
    print(f"study: {corner} {mode} {name} x{scale}: band {figures['band_low_ghz']:.3f} to "
          f"{figures['band_high_ghz']:.3f} GHz, margin {figures['psd_margin_db']:.2f} dB at "
          f"{figures['worst_line_ghz']:.2f} GHz, {figures['vpp_mv']:.1f} mV, "
          f"{figures['energy_pj']:.2f} pJ, overlap {figures['overlap_ps']:.1f} ps", flush=True)
    np.save(folder / "lines.npy", np.vstack(lines))
    return figures


# Report


def table_rows(results):
    """Rows of the generated table, one per corner, mode and network at the tuned delays."""
    rows = []
    for entry in results:
        if entry["scale"] != 1.0 or "check" in entry:
            continue
        shifted = [other for other in results if other["corner"] == entry["corner"] and
                   other["mode"] == entry["mode"] and other["network"] == entry["network"] and
                   other["scale"] != 1.0]
        lows = [other["band_low_ghz"] for other in shifted] + [entry["band_low_ghz"]]
        highs = [other["band_high_ghz"] for other in shifted] + [entry["band_high_ghz"]]
        mode = entry["mode"]
        if entry.get("replayed", 1.0) != 1.0:
            mode += f" (replayed x{entry['replayed']:g})"
        rows.append([entry["corner"], mode, f"{entry['l_bw_nh']:g}", f"{entry['c_ps_ff']:.0f}",
                     f"{entry['band_low_ghz']:.3f}", f"{entry['band_high_ghz']:.3f}",
                     f"{(min(lows) - spectrum.BAND_LOW_HZ / 1e9) * 1e3:.0f}",
                     f"{(spectrum.BAND_HIGH_HZ / 1e9 - max(highs)) * 1e3:.0f}",
                     f"{entry['psd_margin_db']:.1f}", f"{entry['worst_line_ghz']:.2f}",
                     f"{entry['vpp_mv']:.1f}", f"{entry['swing_3db_mv']:.1f}",
                     f"{entry['energy_pj']:.2f}", f"{entry['overlap_ps']:.1f}"])
    return rows


def write_report(results, tuned):
    header = ["Corner", "Drive", "L_bw (nH)", "C_ps (fF)", "Low (GHz)", "High (GHz)",
              "Low spare, 3 % (MHz)", "High spare, 3 % (MHz)", "Margin (dB)", "Worst line (GHz)",
              "Vpp (mV)", "Vpp at 3 dB (mV)", "Energy (pJ)", "Overlap (ps)"]
    rows = table_rows(results)
    lines = [".. Generated by design/uwb_tx/shaping.py (make shaping) from build/shaping/results.json.", "",
             ".. list-table:: Study runs at the tuned delays, spares with every delay scaled by 0.97 and 1.03",
             "   :header-rows: 1", ""]
    for row in [header] + rows:
        lines.append("   * - " + row[0])
        lines += [f"     - {cell}" for cell in row[1:]]
    lines += ["", ".. list-table:: Trim and codes found by the simple search", "   :header-rows: 1", "",
              "   * - Corner", "     - Trim rung", "     - Rung used", "     - c1", "     - c2", "     - c3", "     - c5",
              "     - pgc", "     - PMOS lobes (ps)", "     - NMOS lobes (ps)"]
    for corner, entry in tuned.items():
        if "error" in entry:
            lines += [f"   * - {corner}", f"     - {entry['error'].splitlines()[0]}"] + ["     -"] * 8
            continue
        codes = entry["codes"]
        widths = lambda lobes: ", ".join(f"{width:.0f}" for _, width in lobes)
        lines += [f"   * - {corner}", f"     - {entry['trim_rung']}", f"     - {entry['rung']}",
                  f"     - {codes['c1']}", f"     - {codes['c2']}", f"     - {codes['c3']}", f"     - {codes['c5']}",
                  f"     - {codes['pgc']}", f"     - {widths(entry['lobes_p'])}",
                  f"     - {widths(entry['lobes_n'])}"]
    lines.append("")
    (ROOT / "doc" / "pulse_shaping_runs.rst").write_text("\n".join(lines))


def plot(mode, network, corner="mos_tt", path=ROOT / "doc" / "pulse_shaping_psd.png"):
    """Plot the quintuplet lines of one candidate against the mask and the margin the rows ask for."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as pyplot

    folder = BUILD / corner / f"{mode}_{network}_1"
    frequencies, power = np.load(folder / "lines.npy")
    figure, axes = pyplot.subplots(figsize=(7, 3.6))
    axes.plot(frequencies / 1e9, power, ".", markersize=1.5, label="PSD lines")

    # Draw the mask and its back-off, named once in the legend, each segment marked with its level
    shown_ghz = 12.0
    backoff = spectrum.MASK_BACKOFF_DB
    for index, (low, high, level) in enumerate(spectrum.MASK):
        first = index == 0
        axes.plot([low, high], [level, level], color="red", linewidth=1.2,
                  label="FCC indoor mask" if first else None)
        axes.plot([low, high], [level - backoff, level - backoff], color="red", linewidth=0.6, linestyle="--",
                  label=f"mask less {backoff:g} dB" if first else None)
        if low < shown_ghz:
            axes.annotate(f"{level:g}", ((low + min(high, shown_ghz)) / 2, level), xytext=(0, 2),
                          textcoords="offset points", ha="center", va="bottom", fontsize=7, color="red")
    axes.set_xlim(0, shown_ghz)
    axes.set_ylim(-110, -30)
    axes.set_xlabel("Frequency (GHz)")
    axes.set_ylabel("PSD (dBm/MHz)")
    axes.set_title(f"Quintuplet at {corner}, {mode} drive, L_bw {NETWORKS[network] * 1e9:g} nH")
    axes.legend(loc="lower right", fontsize=7)
    axes.grid(True, linewidth=0.3)
    figure.tight_layout()
    figure.savefig(path, dpi=110, metadata={"Software": "design/uwb_tx/shaping.py (make shaping)"})


def main(argv=None):
    parser = argparse.ArgumentParser(description="Compare the drive modes and output networks.")
    parser.add_argument("--corners", default=",".join(CORNERS))
    parser.add_argument("--workers", type=int, default=7)
    parser.add_argument("--skip-tuning", action="store_true", help="reuse build/shaping/tuned.json")
    parser.add_argument("--report", action="store_true", help="only write the report from the last runs")
    parser.add_argument("--choice", default="voltage,q4", help="mode and network of the plot")
    arguments = parser.parse_args(argv)
    mode, network = arguments.choice.split(",")
    if arguments.report:
        tuned = json.loads((BUILD / "tuned.json").read_text())
        write_report(json.loads((BUILD / "results.json").read_text()), tuned)
        plot(mode, network)
        return 0
    corners = arguments.corners.split(",")
    BUILD.mkdir(parents=True, exist_ok=True)
    pattern = spectrum.prbs5()

    inputs = prepare(corners)
    tuned_file = BUILD / "tuned.json"
    if arguments.skip_tuning:
        tuned = json.loads(tuned_file.read_text())
    else:
        # Target: the reference line's code-8 delay at mos_tt on the nominal current
        target = line_delay(run_deck(BUILD / "target", "trim", trim_deck(inputs["mos_tt"], NOMINAL_CURRENT)),
                            inputs["mos_tt"]["vdd"])
        print(f"study: target {target * 1e12:.2f} ps", flush=True)
        with concurrent.futures.ThreadPoolExecutor(arguments.workers) as pool:
            jobs = {corner: pool.submit(tune_corner, corner, inputs[corner], target) for corner in corners}
            tuned = {}
            for corner, job in jobs.items():
                try:
                    tuned[corner] = job.result()
                except StudyError as error:
                    print(f"study: {corner}: {error}", flush=True)
                    tuned[corner] = {"corner": corner, "error": str(error)}
        for corner in corners:
            if "error" in tuned[corner]:
                continue
            bit, rest = front_energy(tuned[corner], inputs[corner])
            tuned[corner]["front_bit_pj"], tuned[corner]["front_rest_ua"] = bit, rest
        tuned_file.write_text(json.dumps(tuned, indent=1))

    # Every mode, network and delay scale at every corner
    jobs = []
    with concurrent.futures.ThreadPoolExecutor(arguments.workers) as pool:
        for corner in corners:
            if "error" in tuned[corner]:
                continue
            for mode in MODES:
                for name in NETWORKS:
                    for scale in SCALES:
                        jobs.append(pool.submit(shape, corner, inputs[corner], tuned[corner], mode, name,
                                                scale, DEVICES, pattern))
        for name in NETWORKS:
            mode, corner = TRIED
            jobs.append(pool.submit(shape, corner, inputs[corner], tuned[corner], mode, name, 1.0,
                                    DEVICES, pattern))

        # Check the swing scaling once with the output devices halved
        check = pool.submit(shape, "mos_tt", inputs["mos_tt"], tuned["mos_tt"], "voltage", "q4", 0.97,
                            HALF, pattern)
        results = [job.result() for job in jobs]
        results.append(dict(check.result(), check="halved devices"))
    (BUILD / "results.json").write_text(json.dumps(results, indent=1))
    write_report(results, tuned)
    plot(mode, network)
    return 0


if __name__ == "__main__":
    sys.exit(main())
