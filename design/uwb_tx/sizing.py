#!/usr/bin/env python3
"""Edge delay-line sizing from transient sweeps"""

import argparse
import itertools
import math
import os
import re
import shutil
import subprocess
import sys
import tempfile
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from cunning import kit

VDD = 1.2
SUPPLIES = (1.14, 1.26)
CORNERS = {"mos_tt": 27, "mos_ss": 85, "mos_ff": -20}
LIBRARY = "cornerMOSlv.lib"
MID_CODE = 8

# Targets inside the rows' limits, so that extraction and mismatch keep room; the span is solved
# at mos_tt and judged at every corner with the trim emulated
SPAN_TARGET_PS = 50.0
SPAN_TOLERANCE = 0.01
SPAN_MIN_PS = 44.0
STEP_MAX_PS = 4.5
STANDING_MAX_UA = 50.0
MID_DELAY_MAX_PS = 300.0
HISTORY_MAX_PS = 1.0
HISTORY_GAP_PS = 5000

# Supply change and history are judged at these corners, the slow one recovering last
JUDGED = ("mos_tt", "mos_ss")

# Fixed sizes in um; every DAC and mirror device is built from identical fingers
UNIT = {"w": 2.0, "l": 2.0}
DAC_SWITCH = {"w": 0.5, "l": 0.13}
PD_SWITCH_W = 2.0
PULL_W = 0.5
PMOS_FINGER = {"w": 2.0, "l": 4.0}
PMOS_DIODE_FINGERS = 2
NMOS_FINGER = {"w": 1.0, "l": 2.0}
STAGE_SWITCH = {"w": 1.0, "l": 0.13}
RESET_PMOS_W = 0.6
SHORT_L = 0.13
LOGIC = {"pmos_w": 0.6, "nmos_w": 0.3}
REFERENCE_FINGERS = 16

# Cells of the pulse generator and the fixed delays. The delay_fixed table comes from fixed-bench
# runs of the extracted cell at the three corners that put T and 2T near 245 and 490 ps after the
# trim; the pulse generator's tables come from the lobe study (design/uwb_tx/lobe_study.py,
# doc/pulse_gen.rst), and the bias_ref table from the bias study (design/uwb_tx/bias_study.py,
# doc/bias_ref.rst). No sweep here solves them.
PULSE_TABLES = {
    "delay_fixed": {"base_fingers": 68, "count": 2, "starve_fingers": [4, 5], "restore_pmos_w": 5.0, "restore_nmos_w": 2.5,
                    "bias_cap_fingers": 10, "bias_cap_finger_w": 2.0, "bias_cap_l": 6.0},
    "lobe_gate": {"finger_w": 2.5, "buffer_nmos_w": [2.5, 6.0], "buffer_pmos_w": [5.0, 12.0],
                  "ramp_nmos_w": 6.5, "ramp_nmos_l": 0.5, "ramp_pmos_w": 1.0, "base_cap_w": 0.3,
                  "unit_cap_w": 1.4, "cap_l": 0.3, "code_nmos_w": 0.5, "code_pmos_w": 0.3,
                  "nand_nmos_w": 6.0, "nand_pmos_w": [2.0, 6.0], "output_nmos_w": 2.5, "output_pmos_w": 5.0},
    "edge_buffer": {"finger_w": 2.5, "nmos_w": [1.5, 4.0], "pmos_w": [3.0, 8.0]},
    "delay_lobe": {"finger_w": 2.5, "reset_pmos_w": 6.0, "cascode_w": 8.0, "cascode_fingers": 2, "clamp_w": 4.0,
                   "clamp_l": 0.13, "sense_nmos_w": 1.2, "sense_pmos_w": 4.0, "switch_w": 1.0, "base_fingers": 40},
    "lobe_bias": {"unit_fingers": 64, "pmos_diode_fingers": 8, "copy_fingers": 18, "cascode_copy_fingers": 2,
                  "finger_w": 2.0, "finger_l": 1.0, "diode_fingers": 4, "clamp_diode_w": 6.0,
                  "clamp_diode_l": 0.5, "cascode_diode_w": 0.3, "cascode_diode_l": 7.0, "decap_w": 4.0,
                  "decap_l": 4.0},
    "bias_ref": {"pmos_unit_w": 0.5, "pmos_unit_l": 1.0, "nmos_unit_w": 1.0, "nmos_unit_l": 1.0, "switch_w": 0.5,
                 "switch_l": 0.13, "output_finger_w": 2.0, "output_finger_l": 2.0, "output_fingers": 16,
                 "base_units": 23, "bits": 5, "mirror_units": 29, "ctat_mirror_units": 8, "ctat_diode_units": 2,
                 "ctat_follower_units": 2, "ctat_copy_units": 2, "ptat_mirror_units": 9, "ptat_diode_units": 4,
                 "ptat_ratio": 4, "ptat_copy_units": 4, "detector_units": 4, "segment_w": 0.5, "segment_l": 20.0,
                 "ctat_segments": 12, "ptat_segments": 5},
}

# Candidates
STAGE_COUNTS = (1, 2)
BASE_FINGERS = (48, 56, 64)
STARVE_FINGERS = (3, 4)
RESTORE_PMOS_W = (4.0, 5.0)
DIODE_FINGERS = (2, 4)
COPY_FINGERS = (4,)
START_UNIT_UA = 0.3
SOLVE_ROUNDS = 8


class SizingError(RuntimeError):
    pass


def line_subckt(size):
    """SPICE subcircuit of the edge line for one candidate, in the topology of the schematic."""
    unit = f"w={{w}}u l={UNIT['l']}u ng={{ng}}"
    lines = [".subckt line in out c0 c1 c2 c3 pd vbn vdd vss"]

    # Code and power-down inverters
    for source, inverted in [("pd", "pdb")] + [(f"c{k}", f"cb{k}") for k in range(4)]:
        lines.append(f"xi{source}n {inverted} {source} vss vss sg13_lv_nmos w={LOGIC['nmos_w']}u l={SHORT_L}u")
        lines.append(f"xi{source}p {inverted} {source} vdd vdd sg13_lv_pmos w={LOGIC['pmos_w']}u l={SHORT_L}u")

    # Binary DAC and base
    for bit in range(4):
        fingers = 2 ** bit
        lines.append(f"xu{bit} u{bit} vbn vss vss sg13_lv_nmos " + unit.format(w=UNIT["w"] * fingers, ng=fingers))
        lines.append(f"xw{bit} ndac cb{bit} u{bit} vss sg13_lv_nmos w={DAC_SWITCH['w']}u l={DAC_SWITCH['l']}u")
    lines.append("xb ndac vbn vss vss sg13_lv_nmos " + unit.format(w=UNIT["w"] * size["base"], ng=size["base"]))

    # Power-down switch and mirrors
    lines.append(f"xoff vp pdb ndac vss sg13_lv_nmos w={PD_SWITCH_W}u l={SHORT_L}u")
    lines.append(f"xpu vp pdb vdd vdd sg13_lv_pmos w={PULL_W}u l={SHORT_L}u")
    def pmos(fingers):
        return f"w={PMOS_FINGER['w'] * fingers}u l={PMOS_FINGER['l']}u ng={fingers}"

    lines.append(f"xpd vp vp vdd vdd sg13_lv_pmos {pmos(PMOS_DIODE_FINGERS)}")
    lines.append(f"xpc vn vp vdd vdd sg13_lv_pmos {pmos(size['copy'])}")
    lines.append(f"xnd vn vn vss vss sg13_lv_nmos w={NMOS_FINGER['w'] * size['diode']}u l={NMOS_FINGER['l']}u ng={size['diode']}")
    lines.append(f"xnpd vn pd vss vss sg13_lv_nmos w={PULL_W}u l={SHORT_L}u")

    # Edge stages
    node = "in"
    starve = f"w={NMOS_FINGER['w'] * size['starve']}u l={NMOS_FINGER['l']}u ng={size['starve']}"
    for k in range(size["stages"]):
        out = "out" if k == size["stages"] - 1 else f"x{k + 1}"
        lines.append(f"xsp{k} y{k} {node} vdd vdd sg13_lv_pmos w={RESET_PMOS_W}u l={SHORT_L}u")
        lines.append(f"xsw{k} y{k} {node} s{k} vss sg13_lv_nmos w={STAGE_SWITCH['w']}u l={STAGE_SWITCH['l']}u")
        lines.append(f"xst{k} s{k} vn vss vss sg13_lv_nmos {starve}")
        lines.append(f"xrp{k} {out} y{k} vdd vdd sg13_lv_pmos w={size['restore_p']}u l={SHORT_L}u")
        lines.append(f"xrn{k} {out} y{k} vss vss sg13_lv_nmos w={size['restore_p'] / 2:g}u l={SHORT_L}u")
        node = out
    lines.append(".ends")
    return lines


def deck(size, unit_ua, corner, vdd, codes, history=False):
    """Deck that prints the rising delay of each code with the reference current fixed.

    With history, code 8 gets a second strobe 5 ns after the first, and both delays are printed.
    """
    lines = [f"* edge line {corner} {vdd} V", f".lib {LIBRARY} {corner}", f".temp {CORNERS[corner]}",
             f"vdd vdd 0 {vdd}", "vss vss 0 0"]
    lines += line_subckt(size)
    lines.append(f"iref vdd vbn {unit_ua * REFERENCE_FINGERS:.6g}u")
    lines.append(f"xref vbn vbn vss vss sg13_lv_nmos w={UNIT['w'] * REFERENCE_FINGERS}u l={UNIT['l']}u ng={REFERENCE_FINGERS}")
    second = f" 2600p {vdd} 2620p 0 {100 + HISTORY_GAP_PS}p 0 {120 + HISTORY_GAP_PS}p {vdd}" if history else ""
    lines += ["vpd pd 0 0", f"vin in 0 pwl(0 0 100p 0 120p {vdd}{second})"]
    lines += [f"vk{k} c{k} 0 0" for k in range(4)]
    lines += ["xdut in out c0 c1 c2 c3 pd vbn vdd vss line", "cload out vss 3f"]
    lines += [".control", "set num_threads=1"]
    for code in codes:
        lines += [f"alter vk{k} dc = {vdd if (code >> k) & 1 else 0}" for k in range(4)]
        stop = f"{(HISTORY_GAP_PS + 1200) / 1000}n" if history else "1.2n"
        lines += [f"tran 1p {stop} 0 2p", f"meas tran delay trig v(in) val={vdd / 2} rise=1 targ v(out) val={vdd / 2} rise=1",
                  "let supply = -i(vdd)", "meas tran standing find supply at=90p",
                  f'echo "delay_{code} = $&delay"', f'echo "standing_{code} = $&standing"']
        if history:
            lines += [f"meas tran later trig v(in) val={vdd / 2} rise=2 targ v(out) val={vdd / 2} rise=2",
                      f'echo "later_{code} = $&later"']
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def parse_probes(text, names):
    values = {}
    for line in text.splitlines():
        parts = line.split()
        if len(parts) == 3 and parts[1] == "=" and parts[0] in names:
            try:
                values[parts[0]] = float(parts[2])
            except ValueError:
                raise SizingError(f"unreadable value in line: {line.strip()}") from None
    missing = [name for name in names if name not in values]
    if missing:
        raise SizingError(f"ngspice printed no value for {', '.join(missing)}")
    for name, value in values.items():
        if not math.isfinite(value):
            raise SizingError(f"{name} is {value}")
    return values


def simulate(text, names, workdir):
    """Run one deck in its own folder and read back every named value."""
    workdir.mkdir(parents=True, exist_ok=True)
    (workdir / "sweep.sp").write_text(text)
    init = kit.pdk_root() / "ihp-sg13g2/libs.tech/ngspice/.spiceinit"
    if not init.exists():
        raise SizingError(f"kit file missing: {init}")
    shutil.copy(init, workdir / ".spiceinit")
    if shutil.which("ngspice") is None:
        raise SizingError("ngspice is not on PATH")
    env = dict(os.environ, PDK="ihp-sg13g2", OMP_NUM_THREADS="1")
    result = subprocess.run(["ngspice", "-b", "sweep.sp"], cwd=workdir, env=env, capture_output=True, text=True)
    if result.returncode != 0:
        raise SizingError(f"ngspice failed in {workdir}: {result.stderr.strip()[-300:]}")
    return parse_probes(result.stdout, names)


def delays(size, unit_ua, workdir, corner="mos_tt", vdd=VDD, codes=(MID_CODE,)):
    """Rising delays in ps and standing currents in uA by code."""
    names = [f"{kind}_{code}" for code in codes for kind in ("delay", "standing")]
    values = simulate(deck(size, unit_ua, corner, vdd, codes), names, workdir)
    return ({code: values[f"delay_{code}"] * 1e12 for code in codes},
            {code: values[f"standing_{code}"] * 1e6 for code in codes})


def history(size, unit_ua, workdir, corner="mos_tt"):
    """Code-8 delay of an edge 5 ns after another, less the delay from rest, in ps."""
    names = [f"delay_{MID_CODE}", f"later_{MID_CODE}", f"standing_{MID_CODE}"]
    values = simulate(deck(size, unit_ua, corner, VDD, (MID_CODE,), history=True), names, workdir)
    return (values[f"later_{MID_CODE}"] - values[f"delay_{MID_CODE}"]) * 1e12


def next_current(points, target):
    """Next unit current from the (current, span) points so far, by secant in log-log."""
    if not points:
        raise SizingError("no span measured yet")
    if any(current <= 0 or span <= 0 for current, span in points):
        raise SizingError(f"span and current must be positive: {points}")
    if len(points) == 1:
        current, span = points[0]
        return current * span / target
    (x0, y0), (x1, y1) = [(math.log(c), math.log(s)) for c, s in points[-2:]]
    slope = (y1 - y0) / (x1 - x0) if x1 != x0 else -1.0

    # The span falls as the current rises; a flat or rising piece is treated as inverse
    slope = min(slope, -0.2)
    return math.exp(x1 + (math.log(target) - y1) / slope)


def solve_current(size, workdir):
    """Unit current whose span from code 0 to code 15 is the target at mos_tt."""
    points = []
    current = START_UNIT_UA
    for round_number in range(SOLVE_ROUNDS):
        found, _ = delays(size, current, workdir / f"solve{round_number}", codes=(0, 15))
        span = found[15] - found[0]
        points.append((current, span))
        if abs(span / SPAN_TARGET_PS - 1) <= SPAN_TOLERANCE:
            return current
        current = next_current(points, SPAN_TARGET_PS)
    raise SizingError(f"span did not reach {SPAN_TARGET_PS} ps in {SOLVE_ROUNDS} rounds: {points}")


def sensitivity(nominal, low, high):
    """Percent change of the delay at the low and the high supply against the nominal one."""
    if nominal <= 0:
        raise SizingError(f"nominal delay {nominal} ps is not positive")
    return (low / nominal - 1) * 100, (high / nominal - 1) * 100


def trimmed(size, unit_ua, mid_ps, corner, workdir):
    """Span and top step at a corner, with the current scaled as the trim would scale it."""
    found, _ = delays(size, unit_ua, workdir / "untrimmed", corner=corner)
    scaled = unit_ua * found[MID_CODE] / mid_ps
    found, _ = delays(size, scaled, workdir / "trimmed", corner=corner, codes=(0, 14, 15))
    return found[15] - found[0], found[15] - found[14]


def evaluate(size, workdir):
    """Figures of one candidate, or None where it cannot meet the span."""
    try:
        unit_ua = solve_current(size, workdir)
        found, standing = delays(size, unit_ua, workdir / "codes", codes=(0, 7, 8, 14, 15))
        supply = {}
        for corner in JUDGED:
            if corner == "mos_tt":
                mid = found
            else:
                mid, _ = delays(size, unit_ua, workdir / f"{corner}_mid", corner=corner)
            low, _ = delays(size, unit_ua, workdir / f"{corner}_low", corner=corner, vdd=SUPPLIES[0])
            high, _ = delays(size, unit_ua, workdir / f"{corner}_high", corner=corner, vdd=SUPPLIES[1])
            supply[corner] = sensitivity(mid[MID_CODE], low[MID_CODE], high[MID_CODE])
        later_ps = max((history(size, unit_ua, workdir / f"{corner}_history", corner) for corner in JUDGED), key=abs)
        corners = {corner: trimmed(size, unit_ua, found[MID_CODE], corner, workdir / corner)
                   for corner in CORNERS if corner != "mos_tt"}
    except SizingError as error:
        print(f"sizing: {describe(size)}: {error}", flush=True)
        return None
    steps = [found[15] - found[14], found[8] - found[7], found[15] - found[0]]
    corners["mos_tt"] = (steps[2], steps[0])
    low_pct, high_pct = max(supply.values(), key=lambda pair: max(abs(pair[0]), abs(pair[1])))
    return {
        "size": size, "unit_ua": unit_ua, "mid_ps": found[MID_CODE], "span_ps": steps[2],
        "top_step_ps": steps[0], "mid_step_ps": steps[1], "standing_ua": standing[MID_CODE],
        "low_pct": low_pct, "high_pct": high_pct, "history_ps": later_ps,
        "least_span_ps": min(span for span, _ in corners.values()),
        "largest_step_ps": max(step for _, step in corners.values()),
    }


def describe(size):
    return (f"{size['stages']} stage(s), base {size['base']}, starve {size['starve']}, diode {size['diode']}, "
            f"copy {size['copy']} fingers, restoring PMOS {size['restore_p']:g} um")


def admissible(result):
    return (result["largest_step_ps"] <= STEP_MAX_PS and result["least_span_ps"] >= SPAN_MIN_PS
            and result["standing_ua"] <= STANDING_MAX_UA
            and result["mid_ps"] <= MID_DELAY_MAX_PS and abs(result["history_ps"]) <= HISTORY_MAX_PS)


def pick(results):
    """The admissible candidate whose worst supply change is least; ties go to fewer stages."""
    kept = [result for result in results if result is not None and admissible(result)]
    if not kept:
        raise SizingError("no candidate meets the span, step, standing-current, delay and history targets")
    return min(kept, key=lambda r: (max(abs(r["low_pct"]), abs(r["high_pct"])), r["size"]["stages"]))


def corner_report(size, unit_ua, workdir):
    """Code-8 delay at each corner and supply with the reference current fixed, and its history."""
    report = {}
    for corner in CORNERS:
        row = {"history": history(size, unit_ua, workdir / f"{corner}_history", corner)}
        for vdd in (SUPPLIES[0], VDD, SUPPLIES[1]):
            found, standing = delays(size, unit_ua, workdir / f"{corner}_{vdd}", corner=corner, vdd=vdd)
            row[vdd] = found[MID_CODE]
            if vdd == VDD:
                row["standing"] = standing[MID_CODE]
        report[corner] = row
    return report


def candidates():
    for stages, base, starve, restore_p, diode, copy in itertools.product(
            STAGE_COUNTS, BASE_FINGERS, STARVE_FINGERS, RESTORE_PMOS_W, DIODE_FINGERS, COPY_FINGERS):
        yield {"stages": stages, "base": base, "starve": starve, "restore_p": restore_p, "diode": diode, "copy": copy}


def to_sizes(best):
    size = best["size"]
    return {
        "dac": {"unit_w": UNIT["w"], "unit_l": UNIT["l"], "unit_current_ua": round(best["unit_ua"], 4),
                "base_fingers": size["base"], "reference_fingers": REFERENCE_FINGERS,
                "switch_w": DAC_SWITCH["w"], "switch_l": DAC_SWITCH["l"], "pd_switch_w": PD_SWITCH_W},
        "mirror": {"pmos_finger_w": PMOS_FINGER["w"], "pmos_l": PMOS_FINGER["l"],
                   "pmos_diode_fingers": PMOS_DIODE_FINGERS, "pmos_copy_fingers": size["copy"],
                   "nmos_finger_w": NMOS_FINGER["w"], "nmos_l": NMOS_FINGER["l"], "diode_fingers": size["diode"],
                   "pull_w": PULL_W},
        "stage": {"count": size["stages"], "starve_fingers": size["starve"],
                  "switch_w": STAGE_SWITCH["w"], "reset_pmos_w": RESET_PMOS_W,
                  "restore_pmos_w": size["restore_p"], "restore_nmos_w": size["restore_p"] / 2, "l": SHORT_L,
                  "logic_pmos_w": LOGIC["pmos_w"], "logic_nmos_w": LOGIC["nmos_w"]},
        **PULSE_TABLES,
    }


def to_toml(sizes, best, report):
    lines = ["# Generated by design/uwb_tx/sizing.py (make sizes); edit the script, not this file", ""]
    lines.append("# Schematic figures of the choice; delays in ps at code 8 with the reference current fixed")
    lines.append(f"# mos_tt: span {best['span_ps']:.1f}, step 14 to 15 {best['top_step_ps']:.2f}, "
                 f"step 7 to 8 {best['mid_step_ps']:.2f}, standing {best['standing_ua']:.1f} uA")
    lines.append(f"# three corners, trim emulated: least span {best['least_span_ps']:.1f}, "
                 f"largest step {best['largest_step_ps']:.2f}")
    lines.append("# each corner: code-8 delay, its change at the low and the high supply, "
                 "an edge 5 ns after another against one from rest")
    for corner, row in report.items():
        low, high = sensitivity(row[VDD], row[SUPPLIES[0]], row[SUPPLIES[1]])
        lines.append(f"# {corner}: {row[VDD]:.1f} ps, {low:+.2f} % at {SUPPLIES[0]} V, "
                     f"{high:+.2f} % at {SUPPLIES[1]} V, history {row['history']:+.2f} ps, standing {row['standing']:.1f} uA")
    for table, values in sizes.items():
        lines += ["", f"[{table}]"]
        for key, value in values.items():
            if isinstance(value, list):
                lines.append(f"{key} = [{', '.join(f'{item:g}' for item in value)}]")
            else:
                lines.append(f"{key} = {value:g}" if isinstance(value, float) else f"{key} = {value}")
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", required=True)
    parser.add_argument("--jobs", type=int, default=2, help="ngspice runs at once, one thread each")
    args = parser.parse_args(argv)
    with tempfile.TemporaryDirectory(prefix="sizing-") as folder:
        root = Path(folder)
        try:
            sizes_list = list(candidates())
            print(f"sizing: {len(sizes_list)} candidates at mos_tt, span target {SPAN_TARGET_PS} ps", flush=True)
            with ThreadPoolExecutor(args.jobs) as pool:
                results = list(pool.map(lambda pair: evaluate(pair[1], root / f"c{pair[0]}"), enumerate(sizes_list)))
            for result in results:
                if result is not None:
                    print(f"sizing: {describe(result['size'])}: unit {result['unit_ua']:.4f} uA, "
                          f"code 8 {result['mid_ps']:.1f} ps, trimmed span {result['least_span_ps']:.1f} ps "
                          f"and step {result['largest_step_ps']:.2f} ps at worst, "
                          f"supply {result['low_pct']:+.2f} / {result['high_pct']:+.2f} % and history "
                          f"{result['history_ps']:+.2f} ps at worst, standing {result['standing_ua']:.1f} uA", flush=True)
            best = pick(results)
            print(f"sizing: chose {describe(best['size'])}", flush=True)
            report = corner_report(best["size"], best["unit_ua"], root / "report")
        except SizingError as error:
            print(f"error: {error}", file=sys.stderr)
            return 2
    text = to_toml(to_sizes(best), best, report)
    Path(args.out).write_text(text)
    for line in text.splitlines()[2:10]:
        print(f"sizing: {line[2:]}")
    print(f"sizing: wrote {args.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
