"""Pulse generator layout"""

# Runs inside klayout -zz -r with -rd gds=PATH -rd spice=PATH; read them before the imports
OUTPUTS = {name: globals().get(name) for name in ("gds", "spice")}

import importlib.util
import sys
import tomllib
from pathlib import Path

import pya

HERE = Path(__file__).resolve().parent
sys.path.insert(0, str(HERE.parents[1] / "src"))

from cunning import spice as writer  # noqa: E402
from cunning.assembly import Assembly, Instance  # noqa: E402
from cunning.contacts import check_contacts  # noqa: E402
from cunning.devices import Mos  # noqa: E402
from cunning.layout import Cell, Group  # noqa: E402

GATE_PORTS = ["a", "e", "wb", "lobe", "vdd", "vss"]
REPLICA_PORTS = ["a", "out", "vdd", "vss"]
CODES = [f"c4_{k}" for k in range(4)] + [f"c5_{k}" for k in range(4)] + [f"pgc{k}" for k in range(4)]
PORTS = ["in", "lp", "ln"] + CODES + ["pd", "vbn", "vdd", "vss"]


def lines_module():
    spec = importlib.util.spec_from_file_location("delay_line_layout", HERE / "delay_line_layout.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def unstarved_stage(prefix, sizes, kind, nets):
    """The edge stage of a line kind with its starve device held on, as (NMOS, PMOS) devices.

    nets maps 'in', 'out', 'y' (the stage node) and 's' (the node under the switch).
    """
    stage, mirror = sizes["stage"], sizes["mirror"]
    own = {**stage, **{key: value for key, value in sizes[kind].items() if key in stage}}
    short, fingers = stage["l"], stage["starve_fingers"]
    source, out, node, under = nets["in"], nets["out"], nets["y"], nets["s"]
    nmos = [
        Mos(f"{prefix}ST", "nmos", mirror["nmos_finger_w"] * fingers, mirror["nmos_l"], under, "vdd", "vss", "vss", ng=fingers),
        Mos(f"{prefix}SW", "nmos", own["switch_w"], short, node, source, under, "vss"),
        Mos(f"{prefix}RN", "nmos", own["restore_nmos_w"], short, out, node, "vss", "vss"),
    ]
    pmos = [
        Mos(f"{prefix}SP", "pmos", own["reset_pmos_w"], short, node, source, "vdd", "vdd"),
        Mos(f"{prefix}RP", "pmos", own["restore_pmos_w"], short, out, node, "vdd", "vdd"),
    ]
    return nmos, pmos


def gate_devices(sizes):
    """Buffer, replica stage, NAND3 and output inverter of one lobe; the width line brings wb inverted."""
    gate, short = sizes["lobe_gate"], sizes["stage"]["l"]
    (buffer_p0, buffer_p1), (buffer_n0, buffer_n1) = gate["buffer_pmos_w"], gate["buffer_nmos_w"]

    # Buffered edge and the replica of the width line's stage
    replica_n, replica_p = unstarved_stage("MR", sizes, "width_line", {"in": "e", "out": "r", "y": "ry", "s": "rs"})
    nmos = [
        Mos("MBN0", "nmos", buffer_n0, short, "m", "a", "vss", "vss"),
        Mos("MBN1", "nmos", buffer_n1, short, "e", "m", "vss", "vss"),
        *replica_n,
        Mos("MNA", "nmos", gate["nand_nmos_w"], short, "nd", "e", "n1", "vss"),
        Mos("MNB", "nmos", gate["nand_nmos_w"], short, "n1", "r", "n2", "vss"),
        Mos("MNC", "nmos", gate["nand_nmos_w"], short, "n2", "wb", "vss", "vss"),
        Mos("MON", "nmos", gate["output_nmos_w"], short, "lobe", "nd", "vss", "vss"),
    ]
    pmos = [
        Mos("MBP0", "pmos", buffer_p0, short, "m", "a", "vdd", "vdd"),
        Mos("MBP1", "pmos", buffer_p1, short, "e", "m", "vdd", "vdd"),
        *replica_p,
        Mos("MPA", "pmos", gate["nand_pmos_w"], short, "nd", "e", "vdd", "vdd"),
        Mos("MPB", "pmos", gate["nand_pmos_w"], short, "nd", "r", "vdd", "vdd"),
        Mos("MPC", "pmos", gate["nand_pmos_w"], short, "nd", "wb", "vdd", "vdd"),
        Mos("MOP", "pmos", gate["output_pmos_w"], short, "lobe", "nd", "vdd", "vdd"),
    ]
    return nmos, pmos


def replica_devices(sizes):
    """DL5's stage with its starve device held on: the fixed part of DL5, ahead of the PMOS gate."""
    return unstarved_stage("MX", sizes, "delay_lobe", {"in": "a", "out": "out", "y": "y", "s": "s"})


def replica_cell(sizes):
    nmos, pmos = replica_devices(sizes)
    return Cell("lobe_replica", REPLICA_PORTS, [Group("replica_n", nmos, "ptap")], [Group("replica_p", pmos, "ntap")])


def gate_cell(sizes):
    nmos, pmos = gate_devices(sizes)
    return Cell("lobe_gate", GATE_PORTS, [Group("gate_n", nmos, "ptap")], [Group("gate_p", pmos, "ntap")])


def instances(cells):
    """The two lobes, each an edge line, a width line and a gate; DL5 takes DL4's edge.

    The PMOS lobe's cells form the lower row and the NMOS lobe's the upper one, flipped to face the
    channel between them. Lines bring in and out at their left end, so the width lines are mirrored
    to face their gates, and DL4's edge crosses the channel straight to DL5 above it. The PMOS gate
    takes DL4's edge through a replica of DL5's stage, so D is DL5's starved part alone.
    """
    supplies = {"pd": "pd", "vbn": "vbn", "vdd": "vdd", "vss": "vss"}

    def line(name, cell, source, out, code, mirror=False, row=0):
        nets = {"in": source, "out": out, **{f"c{k}": f"{code}{k}" for k in range(4)}, **supplies}
        return Instance(name, cell, nets, mirror, row)

    def gate(name, edge, buffered, width, lobe, row=0):
        return Instance(name, cells["lobe_gate"], {"a": edge, "e": buffered, "wb": width, "lobe": lobe,
                                                    "vdd": "vdd", "vss": "vss"}, row=row)

    return [
        line("WP", cells["width_line"], "e4", "w4b", "pgc", mirror=True),
        gate("GP", "x4", "e4", "w4b", "lp"),
        Instance("XP", cells["lobe_replica"], {"a": "a4", "out": "x4", "vdd": "vdd", "vss": "vss"}),
        line("DL4", cells["delay_line"], "in", "a4", "c4_"),
        line("WN", cells["width_line"], "e5", "w5b", "pgc", mirror=True, row=1),
        gate("GN", "a5", "e5", "w5b", "ln", row=1),
        line("DL5", cells["delay_lobe"], "a4", "a5", "c5_", row=1),
    ]


def main():
    sizes = tomllib.loads((HERE / "sizes.toml").read_text())
    lines = lines_module()
    layout = pya.Layout()
    layout.technology_name = "sg13g2"
    cells = {kind: lines.build_line(layout, sizes, kind) for kind in ("delay_line", "width_line", "delay_lobe")}
    cells["lobe_gate"] = gate_cell(sizes)
    cells["lobe_replica"] = replica_cell(sizes)
    for name in ("lobe_gate", "lobe_replica"):
        cells[name].build(layout)
        check_contacts(layout, cells[name].top_cell)

    assembly = Assembly("pulse_gen", PORTS, instances(cells))
    top = assembly.build(layout)
    width, height = assembly.size()
    print(f"pulse_gen: {len(assembly.instances)} instances, {assembly.track_count} Metal5 tracks, "
          f"{width:.2f} x {height:.2f} um", file=sys.stderr)
    lines.write(layout, top, OUTPUTS["gds"])

    # Layout-side netlist: every drawn cell, then the assembly
    texts = [writer.subcircuit(name, cell.ports, cell.devices(), f"{name.replace('_', ' ')}, from its layout generator")
             for name, cell in cells.items()]
    Path(OUTPUTS["spice"]).write_text("".join(texts) + assembly.subcircuit())


if OUTPUTS["gds"] or OUTPUTS["spice"]:
    if not (OUTPUTS["gds"] and OUTPUTS["spice"]):
        raise SystemExit("pulse_gen_layout.py needs -rd gds=PATH -rd spice=PATH")
    main()
