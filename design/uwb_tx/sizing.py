#!/usr/bin/env python3
"""Delay-line sizing from operating-point sweeps"""

import argparse
import math
import os
import shutil
import subprocess
import sys
import tempfile
from pathlib import Path

VDD = 1.2
CORNERS = {"mos_tt": 27, "mos_ss": 85, "mos_ff": -20}
LIBRARY = "cornerMOSlv.lib"

# Targets taken from the timing plan
STARVE_FRACTION = 0.6
BASE_UNITS = 12
CODE_UNITS = 15
PMOS_MIRROR_RATIO = 0.8
NMOS_OVER_PMOS = 1.25
REFERENCE_UNITS = 4
UNIT_W = 0.5
UNIT_L_CHOICES = (2.0, 3.0, 4.0)
UNIT_VDS = (0.3, 0.5)
STEP_ERROR_MAX = 0.2
DIODE_L = 0.3
PMOS_DIODE_CHOICES = tuple(round(2.0 + 0.5 * k, 2) for k in range(25))
NMOS_DIODE_CHOICES = tuple(round(1.0 + 0.2 * k, 2) for k in range(21))
DAC_HEADROOM_MIN = 0.35
NMOS_DIODE_VGS_MAX = 0.75

# Fixed logic sizes of the stages, in um
STAGE_SWITCH = {"pmos_w": 1.6, "nmos_w": 0.8, "l": 0.13}
RESTORE = {"pmos_w": 2.0, "nmos_w": 1.0}
OUTPUT = {"pmos_w": 1.2, "nmos_w": 0.6}
LOGIC = {"pmos_w": 0.6, "nmos_w": 0.3}
DAC_SWITCH_W = 0.5
PD_SWITCH_W = 2.0
PULL_W = 0.5
DECOUPLE = {"w": 4.0, "l": 4.0}


class SizingError(RuntimeError):
    pass


def header(corner, what):
    return [f"* {what} {corner}", f".lib {LIBRARY} {corner}", f".temp {CORNERS[corner]}", f"vdd vdd 0 {VDD}"]


def switch_deck(corner):
    """Stage switches at full gate drive and half-supply drain."""
    lines = header(corner, "stage switches")
    lines += [f"vgn gn 0 {VDD}", f"vdn dn 0 {VDD / 2}", f"xsn dn gn 0 0 sg13_lv_nmos w={STAGE_SWITCH['nmos_w']}u l={STAGE_SWITCH['l']}u"]
    lines += ["vgp gp 0 0", f"vdp dp 0 {VDD / 2}", f"xsp dp gp vdd vdd sg13_lv_pmos w={STAGE_SWITCH['pmos_w']}u l={STAGE_SWITCH['l']}u"]
    return lines, [("switch_n_ua", "-i(vdn)*1e6"), ("switch_p_ua", "i(vdp)*1e6")]


def unit_deck(corner, unit_current):
    """Unit sources of each candidate length against their reference, at two drain voltages."""
    lines = header(corner, "unit sources")
    probes = []
    for index, length in enumerate(UNIT_L_CHOICES):
        ref = f"r{index}"
        lines.append(f"iref{index} vdd {ref} {REFERENCE_UNITS * unit_current}u")
        lines.append(f"xref{index} {ref} {ref} 0 0 sg13_lv_nmos w={REFERENCE_UNITS * UNIT_W}u l={length}u")
        for step, vds in enumerate(UNIT_VDS):
            lines.append(f"vu{index}_{step} u{index}_{step} 0 {vds}")
            lines.append(f"xu{index}_{step} u{index}_{step} {ref} 0 0 sg13_lv_nmos w={UNIT_W}u l={length}u")
            probes.append((f"unit_{index}_{step}_ua", f"-i(vu{index}_{step})*1e6"))
    return lines, probes


def diode_deck(corner, current):
    """PMOS and NMOS diodes of each candidate width at the largest DAC current."""
    lines = header(corner, "diodes")
    probes = []
    for index, width in enumerate(PMOS_DIODE_CHOICES):
        lines += [f"ip{index} p{index} 0 {current}u", f"xp{index} p{index} p{index} vdd vdd sg13_lv_pmos w={width}u l={DIODE_L}u"]
        probes.append((f"pmos_{index}_v", f"v(p{index})"))
    for index, width in enumerate(NMOS_DIODE_CHOICES):
        lines += [f"in{index} vdd n{index} {current}u", f"xn{index} n{index} n{index} 0 0 sg13_lv_nmos w={width}u l={DIODE_L}u"]
        probes.append((f"nmos_{index}_v", f"v(n{index})"))
    return lines, probes


def run_op(lines, probes, workdir):
    """Run one operating point in its own folder and read back every probe."""
    control = [".control", "set num_threads=1", "op"]
    for name, expression in probes:
        control += [f"let {name} = {expression}", f'echo "{name} = $&{name}"']
    control += [".endc", ".end"]
    text = "\n".join(lines + control) + "\n"
    workdir.mkdir(parents=True, exist_ok=True)
    (workdir / "sweep.sp").write_text(text)
    init = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/ngspice/.spiceinit"
    if not init.exists():
        raise SizingError(f"kit file missing: {init}")
    shutil.copy(init, workdir / ".spiceinit")
    env = dict(os.environ, PDK="ihp-sg13g2", OMP_NUM_THREADS="1")
    if shutil.which("ngspice") is None:
        raise SizingError("ngspice is not on PATH")
    result = subprocess.run(["ngspice", "-b", "sweep.sp"], cwd=workdir, env=env, capture_output=True, text=True)
    if result.returncode != 0:
        raise SizingError(f"ngspice failed in {workdir}: {result.stderr.strip()[-300:]}")
    return parse_probes(result.stdout, [name for name, _ in probes])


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


def step_error(low_ua, high_ua):
    """Error of one code step, in units, from the drift of every unit that is on."""
    if low_ua <= 0 or high_ua <= 0:
        raise SizingError(f"unit current not positive: {low_ua}, {high_ua} uA")
    drift = abs(high_ua - low_ua) / max(low_ua, high_ua)
    return drift * (BASE_UNITS + CODE_UNITS) / CODE_UNITS


def smallest(choices, passes, what):
    """First choice for which every corner passes."""
    for choice in choices:
        if all(passes(choice, corner) for corner in CORNERS):
            return choice
    raise SizingError(f"no {what} among {choices[0]:g} to {choices[-1]:g} um meets its target at every corner")


def round_up(value, grid=0.1):
    return round(math.ceil(value / grid - 1e-9) * grid, 3)


def size(workdir):
    # Starving current at code 0: a fixed fraction of the PMOS switch at mos_tt
    switches = {}
    units = {}
    for corner in CORNERS:
        lines, probes = switch_deck(corner)
        switches[corner] = run_op(lines, probes, workdir / f"switch_{corner}")
    stage_ua = STARVE_FRACTION * switches["mos_tt"]["switch_p_ua"]
    dac_max_ua = stage_ua / PMOS_MIRROR_RATIO
    unit_ua = dac_max_ua / (BASE_UNITS + CODE_UNITS)

    # Unit length: the shortest for which the DAC node's drift over one code moves the
    # current of all units that are on by less than a tenth of a unit
    for corner in CORNERS:
        lines, probes = unit_deck(corner, unit_ua)
        units[corner] = run_op(lines, probes, workdir / f"unit_{corner}")

    def unit_flat(length, corner):
        index = UNIT_L_CHOICES.index(length)
        low, high = units[corner][f"unit_{index}_0_ua"], units[corner][f"unit_{index}_1_ua"]
        return step_error(low, high) <= STEP_ERROR_MAX

    unit_l = smallest(UNIT_L_CHOICES, unit_flat, "unit length")

    # Diodes: the PMOS keeps the DAC node over its headroom, the NMOS keeps its gate low
    diodes = {}
    for corner in CORNERS:
        lines, probes = diode_deck(corner, dac_max_ua)
        diodes[corner] = run_op(lines, probes, workdir / f"diode_{corner}")

    def pmos_headroom(width, corner):
        return diodes[corner][f"pmos_{PMOS_DIODE_CHOICES.index(width)}_v"] >= DAC_HEADROOM_MIN

    def nmos_low(width, corner):
        return diodes[corner][f"nmos_{NMOS_DIODE_CHOICES.index(width)}_v"] <= NMOS_DIODE_VGS_MAX

    pmos_w = smallest(PMOS_DIODE_CHOICES, pmos_headroom, "PMOS diode width")
    nmos_w = smallest(NMOS_DIODE_CHOICES, nmos_low, "NMOS diode width")

    # Starving devices; the pull-down carries more, which evens the two edges in the delay bench
    pmos_starve_ua = stage_ua
    nmos_starve_ua = NMOS_OVER_PMOS * stage_ua
    starve_p = round_up(pmos_w * pmos_starve_ua / dac_max_ua)
    starve_n = round_up(nmos_w * nmos_starve_ua / dac_max_ua)

    figures = {
        "switch_p_ua": switches["mos_tt"]["switch_p_ua"],
        "switch_n_ua": switches["mos_tt"]["switch_n_ua"],
        "stage_ua": stage_ua,
        "dac_max_ua": dac_max_ua,
        "vp_min_v": min(diodes[c][f"pmos_{PMOS_DIODE_CHOICES.index(pmos_w)}_v"] for c in CORNERS),
        "vn_max_v": max(diodes[c][f"nmos_{NMOS_DIODE_CHOICES.index(nmos_w)}_v"] for c in CORNERS),
    }
    sizes = {
        "dac": {"unit_w": UNIT_W, "unit_l": unit_l, "unit_current_ua": round(unit_ua, 3), "base_units": BASE_UNITS,
                "reference_units": REFERENCE_UNITS, "switch_w": DAC_SWITCH_W, "switch_l": 0.13, "pd_switch_w": PD_SWITCH_W},
        "mirror": {"pmos_w": pmos_w, "pmos_l": DIODE_L, "nmos_w": nmos_w, "nmos_l": DIODE_L,
                   "pull_w": PULL_W, "decouple_w": DECOUPLE["w"], "decouple_l": DECOUPLE["l"]},
        "starve": {"pmos_w": starve_p, "nmos_w": starve_n, "l": DIODE_L},
        "stage": {"switch_pmos_w": STAGE_SWITCH["pmos_w"], "switch_nmos_w": STAGE_SWITCH["nmos_w"], "l": STAGE_SWITCH["l"],
                  "restore_pmos_w": RESTORE["pmos_w"], "restore_nmos_w": RESTORE["nmos_w"],
                  "output_pmos_w": OUTPUT["pmos_w"], "output_nmos_w": OUTPUT["nmos_w"],
                  "logic_pmos_w": LOGIC["pmos_w"], "logic_nmos_w": LOGIC["nmos_w"]},
    }
    return sizes, figures


def to_toml(sizes, figures):
    lines = ["# Generated by design/uwb_tx/sizing.py (make sizes); edit the script, not this file", ""]
    lines.append("# Operating points behind the choice, at mos_tt unless named")
    for name, value in figures.items():
        lines.append(f"# {name} = {value:.4g}")
    for table, values in sizes.items():
        lines += ["", f"[{table}]"]
        for key, value in values.items():
            lines.append(f"{key} = {value:g}" if isinstance(value, float) else f"{key} = {value}")
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", required=True)
    args = parser.parse_args(argv)
    with tempfile.TemporaryDirectory(prefix="sizing-") as folder:
        try:
            print("sizing: operating-point sweeps at", ", ".join(CORNERS), flush=True)
            sizes, figures = size(Path(folder))
        except SizingError as error:
            print(f"error: {error}", file=sys.stderr)
            return 2
    Path(args.out).write_text(to_toml(sizes, figures))
    for name, value in figures.items():
        print(f"sizing: {name} = {value:.4g}")
    print(f"sizing: wrote {args.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
