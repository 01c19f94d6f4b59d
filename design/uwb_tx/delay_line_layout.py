"""Delay line layout"""

# Runs inside klayout -zz -r with -rd gds=PATH -rd spice=PATH; read them before the imports
OUTPUTS = {name: globals().get(name) for name in ("gds", "spice")}

import sys
import tomllib
from pathlib import Path

import pya

HERE = Path(__file__).resolve().parent
sys.path.insert(0, str(HERE.parents[1] / "src"))

from cunning import primitives, spice as writer  # noqa: E402
from cunning.devices import Mos  # noqa: E402
from cunning.layout import Cell, Group  # noqa: E402

PORTS = ["in", "out", "c0", "c1", "c2", "c3", "pd", "vbn", "vdd", "vss"]
STAGES = 2


def devices(sizes):
    dac, mirror, starve, stage = sizes["dac"], sizes["mirror"], sizes["starve"], sizes["stage"]
    logic_n, logic_p = stage["logic_nmos_w"], stage["logic_pmos_w"]
    short = stage["l"]

    # Code and power-down inverters
    inverters_n, inverters_p = [], []
    for source, inverted in [("pd", "pdb")] + [(f"c{k}", f"cb{k}") for k in range(4)]:
        inverters_n.append(Mos(f"MIN_{source}", "nmos", logic_n, short, inverted, source, "vss", "vss"))
        inverters_p.append(Mos(f"MIP_{source}", "pmos", logic_p, short, inverted, source, "vdd", "vdd"))

    # Current DAC, its always-on base and the power-down switch
    cells = primitives.idac("MD", 4, dac["unit_w"], dac["unit_l"], dac["switch_w"], dac["switch_l"],
                            {"bias": "vbn", "out": "ndac", "ground": "vss", "gate": [f"cb{k}" for k in range(4)]})
    base_w = dac["unit_w"] * dac["base_units"] / 3
    base = [Mos(f"MDB{k}", "nmos", base_w, dac["unit_l"], "ndac", "vbn", "vss", "vss") for k in range(3)]
    pd_switch = Mos("MDPD", "nmos", dac["pd_switch_w"], short, "vp", "pdb", "ndac", "vss")

    def dummy(name):
        return Mos(name, "nmos", dac["unit_w"], dac["unit_l"], "vss", "vss", "vss", "vss")

    # Mirrors, their power-down pulls and decoupling
    mirror_p = primitives.mirror("MM", "pmos", "1:1", mirror["pmos_w"], mirror["pmos_l"], "AB", False,
                                 {"in": "vp", "out": "vn", "rail": "vdd"})
    mirror_p += [Mos("MMPU", "pmos", mirror["pull_w"], short, "vp", "pdb", "vdd", "vdd"),
                 Mos("MMCP", "pmos", mirror["decouple_w"], mirror["decouple_l"], "vdd", "vp", "vdd", "vdd")]
    mirror_n = [Mos("MMND", "nmos", mirror["nmos_w"], mirror["nmos_l"], "vn", "vn", "vss", "vss"),
                Mos("MMPD", "nmos", mirror["pull_w"], short, "vn", "pd", "vss", "vss"),
                Mos("MMCN", "nmos", mirror["decouple_w"], mirror["decouple_l"], "vss", "vn", "vss", "vss")]

    # Starved stages, each followed by a restoring inverter
    stage_n, stage_p = [], []
    node = "in"
    for index in range(STAGES):
        y = f"y{index}"
        stage_n += [Mos(f"MSN{index}", "nmos", starve["nmos_w"], starve["l"], f"sb{index}", "vn", "vss", "vss"),
                    Mos(f"MIN{index}", "nmos", stage["switch_nmos_w"], short, y, node, f"sb{index}", "vss")]
        stage_p += [Mos(f"MSP{index}", "pmos", starve["pmos_w"], starve["l"], f"sa{index}", "vp", "vdd", "vdd"),
                    Mos(f"MIP{index}", "pmos", stage["switch_pmos_w"], short, y, node, f"sa{index}", "vdd")]
        last = index == STAGES - 1
        node = "out" if last else f"x{index + 1}"
        wn = stage["output_nmos_w"] if last else stage["restore_nmos_w"]
        wp = stage["output_pmos_w"] if last else stage["restore_pmos_w"]
        stage_n.append(Mos(f"MRN{index}", "nmos", wn, short, node, y, "vss", "vss"))
        stage_p.append(Mos(f"MRP{index}", "pmos", wp, short, node, y, "vdd", "vdd"))

    # Space the fast gates off their drains, which halves the coupling of adjacent wires
    for dev in stage_n + stage_p:
        dev.gate_pitches = 2

    return {
        "cells": cells, "base": base, "pd_switch": pd_switch, "dummy": dummy,
        "mirror_p": mirror_p, "mirror_n": mirror_n,
        "stage_n": stage_n, "stage_p": stage_p,
        "inverters_n": inverters_n, "inverters_p": inverters_p,
    }


def unit_group(name, cells, extra, dummies):
    members = [dummies[0]]
    for source, switch in cells:
        members += [source, switch]
    members += extra + [dummies[1]]
    straps = tuple(source.d for source, _ in cells)
    return Group(name, members, "ptap", straps=straps)


def cell(sizes, ring_dac=True):
    parts = devices(sizes)
    cells = parts["cells"]
    dummy = parts["dummy"]
    split = (len(cells) + 1) // 2

    dac_low = unit_group("dac_low", cells[:split], parts["base"] + [parts["pd_switch"]], [dummy("MDXL0"), dummy("MDXL1")])
    dac_high = unit_group("dac_high", cells[split:], [], [dummy("MDXH0"), dummy("MDXH1")])
    strap_n = tuple(f"sb{k}" for k in range(STAGES))
    strap_p = tuple(f"sa{k}" for k in range(STAGES))
    # Stages face each other at the left end, which keeps their fast nets short
    bottom = [
        Group("stage_n", parts["stage_n"], "ptap", straps=strap_n),
        Group("logic_n", parts["inverters_n"], "ptap"),
        Group("mirror_n", parts["mirror_n"], "ptap"),
        dac_low,
    ]
    top = [
        Group("stage_p", parts["stage_p"], "ntap", straps=strap_p),
        Group("logic_p", parts["inverters_p"], "ntap"),
        Group("mirror_p", parts["mirror_p"], "ntap"),
        dac_high,
    ]
    return Cell("delay_line", PORTS, bottom, top)


def main():
    sizes = tomllib.loads((HERE / "sizes.toml").read_text())
    layout = pya.Layout()
    layout.technology_name = "sg13g2"
    built = cell(sizes)
    built.build(layout)
    width, height = built.bbox()
    print(f"delay_line: {len(built.devices())} devices, {built.track_count} tracks, {width:.2f} x {height:.2f} um", file=sys.stderr)
    # Name the format, because the temporary file's suffix does not
    options = pya.SaveLayoutOptions()
    options.format = "GDS2"
    layout.write(OUTPUTS["gds"], options)
    netlist = writer.subcircuit("delay_line", PORTS, built.devices(), "delay line, from its layout generator")
    Path(OUTPUTS["spice"]).write_text(netlist)


if OUTPUTS["gds"] or OUTPUTS["spice"]:
    if not (OUTPUTS["gds"] and OUTPUTS["spice"]):
        raise SystemExit("delay_line_layout.py needs -rd gds=PATH -rd spice=PATH")
    main()
