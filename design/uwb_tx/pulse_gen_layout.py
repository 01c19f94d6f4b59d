"""Pulse generator layout"""

# Runs inside klayout -zz -r with -rd gds=PATH -rd spice=PATH; read them before the imports
OUTPUTS = {name: globals().get(name) for name in ("gds", "spice")}

import importlib.util
import math
import sys
import tomllib
from pathlib import Path

HERE = Path(__file__).resolve().parent
sys.path.insert(0, str(HERE.parents[1] / "src"))

from cunning import spice as writer  # noqa: E402
from cunning.assembly import Assembly, Instance  # noqa: E402
from cunning.contacts import check_contacts  # noqa: E402
from cunning.devices import Mos  # noqa: E402
from cunning.layout import Cell, Group  # noqa: E402

GATE_BITS = 5
GATE_PORTS = ["a", "lobe"] + [f"pgc{k}" for k in range(GATE_BITS)] + ["vdd", "vss"]
BUFFER_PORTS = ["a", "e", "vdd", "vss"]
LOBE_PORTS = ["in", "out", "c0", "c1", "c2", "c3", "vn", "vc", "vcas", "vdd", "vss"]
BIAS_PORTS = ["vbn", "vn", "vc", "vcas", "pd", "vdd", "vss"]
CODES = [f"c4_{k}" for k in range(4)] + [f"c5_{k}" for k in range(4)] + [f"pgc{k}" for k in range(GATE_BITS)]
PORTS = ["in", "lp", "ln"] + CODES + ["pd", "vbn", "vdd", "vss"]
GRID_UM = 0.005


def lines_module():
    spec = importlib.util.spec_from_file_location("delay_line_layout", HERE / "delay_line_layout.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def fingers(w, widest):
    """Finger count that keeps every finger at most widest wide and on the 5 nm grid."""
    count = max(1, math.ceil(w / widest - 1e-9))
    while abs(round(w / count / GRID_UM) * GRID_UM - w / count) > 1e-9:
        count += 1
    return count


def mos(name, kind, w, l, d, g, s, widest):
    return Mos(name, kind, w, l, d, g, s, "vss" if kind == "nmos" else "vdd", ng=fingers(w, widest))


def code_inverters(prefix, table, codes, nodes, short):
    """One inverter a bit, as strong per unit capacitor as every other bit; a set bit grounds its node."""
    widest = table["finger_w"]
    nmos, pmos = [], []
    for bit, (code, node) in enumerate(zip(codes, nodes)):
        units = 2 ** bit
        nmos.append(mos(f"{prefix}IN{bit}", "nmos", table["code_nmos_w"] * units, short, node, code, "vss", widest))
        pmos.append(mos(f"{prefix}IP{bit}", "pmos", table["code_pmos_w"] * units, short, node, code, "vdd", widest))
    return nmos, pmos


def capacitors(prefix, table, node, nodes):
    """Bit k of 2^k unit MOS capacitors, gate on the ramp node and channel on the bit's own node."""
    unit, length = table["unit_cap_w"], table["cap_l"]
    return [Mos(f"{prefix}K{bit}", "nmos", unit * 2 ** bit, length, bit_node, node, bit_node, "vss", ng=2 ** bit)
            for bit, bit_node in enumerate(nodes)]


def gate_devices(sizes):
    """Buffer, ramp inverter, switched capacitors, code inverters, NAND and output of one lobe.

    Returns the ramp block's NMOS and PMOS, then the rest's NMOS and PMOS.
    """
    gate, short = sizes["lobe_gate"], sizes["stage"]["l"]
    widest = gate["finger_w"]
    (buffer_n0, buffer_n1), (buffer_p0, buffer_p1) = gate["buffer_nmos_w"], gate["buffer_pmos_w"]
    nodes = [f"k{bit}" for bit in range(GATE_BITS)]
    nand_p_e, nand_p_na = gate["nand_pmos_w"]

    # Ramp block: every device on na and the NAND stack beneath it
    ramp_n = [
        mos("MAN", "nmos", gate["ramp_nmos_w"], gate["ramp_nmos_l"], "na", "e", "vss", widest),
        Mos("MCB", "nmos", gate["base_cap_w"], gate["cap_l"], "vss", "na", "vss", "vss"),
        *capacitors("M", gate, "na", nodes),
        mos("MNB", "nmos", gate["nand_nmos_w"], short, "m", "na", "vss", widest),
        mos("MNA", "nmos", gate["nand_nmos_w"], short, "lb", "e", "m", widest),
    ]
    ramp_p = [
        mos("MAP", "pmos", gate["ramp_pmos_w"], short, "na", "e", "vdd", widest),
        mos("MPB", "pmos", nand_p_na, short, "lb", "na", "vdd", widest),
        mos("MPA", "pmos", nand_p_e, short, "lb", "e", "vdd", widest),
    ]

    # Code inverters and output inverter
    code_n, code_p = code_inverters("M", gate, [f"pgc{bit}" for bit in range(GATE_BITS)], nodes, short)
    rest_n = [
        mos("MBN0", "nmos", buffer_n0, short, "ab", "a", "vss", widest),
        mos("MBN1", "nmos", buffer_n1, short, "e", "ab", "vss", widest),
        *code_n,
        mos("MON", "nmos", gate["output_nmos_w"], short, "lobe", "lb", "vss", widest),
    ]
    rest_p = [
        mos("MBP0", "pmos", buffer_p0, short, "ab", "a", "vdd", widest),
        mos("MBP1", "pmos", buffer_p1, short, "e", "ab", "vdd", widest),
        *code_p,
        mos("MOP", "pmos", gate["output_pmos_w"], short, "lobe", "lb", "vdd", widest),
    ]
    return ramp_n, ramp_p, rest_n, rest_p


def gate_cell(sizes):
    ramp_n, ramp_p, rest_n, rest_p = gate_devices(sizes)

    # The ramp block's PMOS start over its last NMOS, clear of the ramp inverter's facing pins
    return Cell("lobe_gate", GATE_PORTS, [Group("gate_n", rest_n, "ptap")], [Group("gate_p", rest_p, "ntap")],
                [Group("ramp_n", ramp_n, "ptap")], [Group("ramp_p", ramp_p, "ntap", align=ramp_n[-2].name)])


def lobe_devices(sizes):
    """DL5: the reset, cascode, clamp and sense inverter on the ramp node, and the source DAC of c5.

    Returns the ramp block's NMOS and PMOS, then the rest's NMOS and PMOS.
    """
    lobe, bias, stage = sizes["delay_lobe"], sizes["lobe_bias"], sizes["stage"]
    short, widest = stage["l"], lobe["finger_w"]
    finger_w, finger_l = bias["finger_w"], bias["finger_l"]

    # Ramp block: every device on y
    ramp_n = [
        Mos("MCS", "nmos", lobe["cascode_w"], short, "y", "vcas", "t", "vss", ng=lobe["cascode_fingers"]),
        mos("MCL", "nmos", lobe["clamp_w"], lobe["clamp_l"], "vdd", "vc", "y", widest),
        mos("MSN", "nmos", lobe["sense_nmos_w"], short, "out", "y", "vss", widest),
    ]
    ramp_p = [
        mos("MRS", "pmos", lobe["reset_pmos_w"], short, "y", "in", "vdd", widest),
        mos("MSP", "pmos", lobe["sense_pmos_w"], short, "out", "y", "vdd", widest),
    ]

    # Code inverters, and the DAC: bit k of 2^k unit fingers behind a switch on its inverted bit,
    # and the always-on base
    logic_n, logic_p, dac = [], [], []
    for bit in range(4):
        logic_n.append(Mos(f"MCN{bit}", "nmos", stage["logic_nmos_w"], short, f"cb{bit}", f"c{bit}", "vss", "vss"))
        logic_p.append(Mos(f"MCP{bit}", "pmos", stage["logic_pmos_w"], short, f"cb{bit}", f"c{bit}", "vdd", "vdd"))
        units = 2 ** bit
        dac.append(Mos(f"MDU{bit}", "nmos", finger_w * units, finger_l, f"u{bit}", "vn", "vss", "vss", ng=units))
        dac.append(Mos(f"MDW{bit}", "nmos", lobe["switch_w"], short, "t", f"cb{bit}", f"u{bit}", "vss"))
    base = lobe["base_fingers"]
    dac.append(Mos("MDB", "nmos", finger_w * base, finger_l, "t", "vn", "vss", "vss", ng=base))
    return ramp_n, ramp_p, logic_n, logic_p, dac


def lobe_cell(sizes):
    ramp_n, ramp_p, logic_n, logic_p, dac = lobe_devices(sizes)

    # The ramp block's PMOS start over its sense NMOS, clear of the cascode's facing pins
    return Cell("delay_lobe", LOBE_PORTS, [Group("logic_n", logic_n, "ptap"), Group("dac", dac, "ptap")],
                [Group("logic_p", logic_p, "ntap")], [Group("ramp_n", ramp_n, "ptap")], [Group("ramp_p", ramp_p, "ntap", align="MSN")])


def bias_devices(sizes):
    """Units on vbn, the PMOS mirror, the source diode under the clamp diode, the cascode diode,
    the power-down switches and the decoupling of vc and vcas."""
    bias, dac, mirror, stage = sizes["lobe_bias"], sizes["dac"], sizes["mirror"], sizes["stage"]
    short = stage["l"]
    half = bias["unit_fingers"] // 2
    pmos_w, pmos_l = mirror["pmos_finger_w"], mirror["pmos_l"]

    def pmos(name, d, g, count):
        return Mos(name, "pmos", pmos_w * count, pmos_l, d, g, "vdd", "vdd", ng=count)

    units = [Mos(f"MU{k}", "nmos", dac["unit_w"] * half, dac["unit_l"], "ndac", "vbn", "vss", "vss", ng=half)
             for k in range(2)]
    nmos = [
        Mos("MPN", "nmos", stage["logic_nmos_w"], short, "pdb", "pd", "vss", "vss"),
        Mos("MOFF", "nmos", dac["pd_switch_w"], short, "vp", "pdb", "ndac", "vss"),
        Mos("MND", "nmos", bias["finger_w"] * bias["diode_fingers"], bias["finger_l"], "vn", "vn", "vss", "vss",
            ng=bias["diode_fingers"]),
        Mos("MCA", "nmos", bias["clamp_diode_w"], bias["clamp_diode_l"], "vc", "vc", "vn", "vss"),
        Mos("MKD", "nmos", bias["cascode_diode_w"], bias["cascode_diode_l"], "vcas", "vcas", "vss", "vss"),
        Mos("MNPD", "nmos", mirror["pull_w"], short, "vn", "pd", "vss", "vss"),
        Mos("MCPD", "nmos", mirror["pull_w"], short, "vc", "pd", "vss", "vss"),
        Mos("MKPD", "nmos", mirror["pull_w"], short, "vcas", "pd", "vss", "vss"),
        Mos("MDC", "nmos", bias["decap_w"], bias["decap_l"], "vss", "vc", "vss", "vss"),
        Mos("MDK", "nmos", bias["decap_w"], bias["decap_l"], "vss", "vcas", "vss", "vss"),
    ]
    pmos_devices = [
        Mos("MPP", "pmos", stage["logic_pmos_w"], short, "pdb", "pd", "vdd", "vdd"),
        Mos("MPU", "pmos", mirror["pull_w"], short, "vp", "pdb", "vdd", "vdd"),
        pmos("MPD", "vp", "vp", bias["pmos_diode_fingers"]),
        pmos("MPC", "vc", "vp", bias["copy_fingers"]),
        pmos("MPK", "vcas", "vp", bias["cascode_copy_fingers"]),
    ]
    return units, nmos, pmos_devices


def bias_cell(sizes):
    units, nmos, pmos_devices = bias_devices(sizes)
    return Cell("lobe_bias", BIAS_PORTS, [Group("units_low", [units[0]], "ptap"), Group("bias_n", nmos, "ptap")],
                [Group("units_high", [units[1]], "ptap"), Group("bias_p", pmos_devices, "ntap")])


def buffer_devices(sizes):
    """Two inverters that sharpen DL4's edge for the PMOS lobe's gate and for DL5."""
    table, short = sizes["edge_buffer"], sizes["stage"]["l"]
    widest = table["finger_w"]
    (n0, n1), (p0, p1) = table["nmos_w"], table["pmos_w"]
    nmos = [mos("MHN0", "nmos", n0, short, "ab", "a", "vss", widest), mos("MHN1", "nmos", n1, short, "e", "ab", "vss", widest)]
    pmos = [mos("MHP0", "pmos", p0, short, "ab", "a", "vdd", widest), mos("MHP1", "pmos", p1, short, "e", "ab", "vdd", widest)]
    return nmos, pmos


def buffer_cell(sizes):
    nmos, pmos = buffer_devices(sizes)
    return Cell("edge_buffer", BUFFER_PORTS, [Group("buffer_n", nmos, "ptap")], [Group("buffer_p", pmos, "ntap")])


def instances(cells):
    """The PMOS lobe's gate, the edge buffer and DL4 in the lower row; the NMOS lobe's gate, DL5 and
    its bias above.

    DL4 brings its output out at the left end of its stage block. The buffer beside it sharpens
    that edge for the PMOS lobe's gate to its left and for DL5 above, whose ramp block at its left
    end starts the NMOS lobe's gate to its left, so D is DL5's delay from the sharpened edge.
    """
    codes = {f"pgc{k}": f"pgc{k}" for k in range(GATE_BITS)}
    supplies = {"pd": "pd", "vbn": "vbn", "vdd": "vdd", "vss": "vss"}
    biases = {"vn": "vn", "vc": "vc", "vcas": "vcas", "vdd": "vdd", "vss": "vss"}
    return [
        Instance("GP", cells["lobe_gate"], {"a": "e4", "lobe": "lp", **codes, "vdd": "vdd", "vss": "vss"}),
        Instance("EB", cells["edge_buffer"], {"a": "a4", "e": "e4", "vdd": "vdd", "vss": "vss"}),
        Instance("DL4", cells["delay_line"], {"in": "in", "out": "a4", **{f"c{k}": f"c4_{k}" for k in range(4)}, **supplies}),
        Instance("GN", cells["lobe_gate"], {"a": "a5", "lobe": "ln", **codes, "vdd": "vdd", "vss": "vss"}, row=1),
        Instance("DL5", cells["delay_lobe"], {"in": "e4", "out": "a5", **{f"c{k}": f"c5_{k}" for k in range(4)}, **biases},
                 row=1),
        Instance("BI", cells["lobe_bias"], {"vbn": "vbn", "pd": "pd", **biases}, row=1),
    ]


def main():
    import pya

    sizes = tomllib.loads((HERE / "sizes.toml").read_text())
    lines = lines_module()
    layout = pya.Layout()
    layout.technology_name = "sg13g2"
    cells = {"delay_line": lines.build_line(layout, sizes, "delay_line")}
    for name, make in (("lobe_gate", gate_cell), ("edge_buffer", buffer_cell), ("delay_lobe", lobe_cell),
                       ("lobe_bias", bias_cell)):
        cells[name] = make(sizes)
        cells[name].build(layout)
        check_contacts(layout, cells[name].top_cell)
        width, height = cells[name].bbox()
        print(f"{name}: {len(cells[name].devices())} devices, {width:.2f} x {height:.2f} um", file=sys.stderr)

    assembly = Assembly("pulse_gen", PORTS, instances(cells))
    top = assembly.build(layout)
    print(assembly.summary(), file=sys.stderr)
    lines.write(layout, top, OUTPUTS["gds"])

    # Layout-side netlist: every drawn cell, then the assembly
    texts = [writer.subcircuit(name, cell.ports, cell.devices(), f"{name.replace('_', ' ')}, from its layout generator")
             for name, cell in cells.items()]
    Path(OUTPUTS["spice"]).write_text("".join(texts) + assembly.subcircuit())


if OUTPUTS["gds"] or OUTPUTS["spice"]:
    if not (OUTPUTS["gds"] and OUTPUTS["spice"]):
        raise SystemExit("pulse_gen_layout.py needs -rd gds=PATH -rd spice=PATH")
    main()
