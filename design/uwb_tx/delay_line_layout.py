"""Edge line layouts"""

# Runs inside klayout -zz -r with -rd gds=PATH -rd spice=PATH [-rd cell=KIND]; read them before the imports
OUTPUTS = {name: globals().get(name) for name in ("gds", "spice", "cell")}

import sys
import tomllib
from pathlib import Path

import pya

HERE = Path(__file__).resolve().parent
sys.path.insert(0, str(HERE.parents[1] / "src"))

from cunning import primitives, spice as writer  # noqa: E402
from cunning.contacts import check_contacts  # noqa: E402
from cunning.devices import Mos  # noqa: E402
from cunning.layout import Cell, Group  # noqa: E402

PORTS = ["in", "out", "c0", "c1", "c2", "c3", "pd", "vbn", "vdd", "vss"]
FIXED_PORTS = ["in", "t1", "t2", "pd", "vbn", "vdd", "vss"]

# Lines drawn by this generator; a kind's own table in sizes.toml overrides the delay line's sizes
CODED = {"delay_line": True, "delay_fixed": False}
DAC_KEYS = ("base_fingers",)
MIRROR_KEYS = ("bias_cap_fingers", "bias_cap_finger_w", "bias_cap_l")
STAGE_KEYS = ("count", "starve_fingers", "switch_w", "reset_pmos_w", "restore_pmos_w", "restore_nmos_w", "output_pmos_w", "output_nmos_w")


def line_sizes(sizes, kind):
    """The dac, mirror and stage tables of one kind of line."""
    if kind not in CODED:
        raise ValueError(f"unknown line {kind}; known: {', '.join(CODED)}")
    dac, mirror, stage = (dict(sizes[table]) for table in ("dac", "mirror", "stage"))
    own = sizes.get(kind, {})
    dac["unit_fingers"] = own.get("unit_fingers", 1)
    dac.update({key: own[key] for key in DAC_KEYS if key in own})
    mirror.update({key: own[key] for key in MIRROR_KEYS if key in own})
    stage.update({key: own[key] for key in STAGE_KEYS if key in own})
    if dac["base_fingers"] % 2:
        raise ValueError(f"{kind}: base of {dac['base_fingers']} fingers does not split in two halves")
    return dac, mirror, stage


def ports(kind):
    return PORTS if CODED[kind] else FIXED_PORTS


def devices(sizes, kind="delay_line"):
    dac, mirror, stage = line_sizes(sizes, kind)
    coded = CODED[kind]
    short = stage["l"]
    unit_w, unit_l = dac["unit_w"], dac["unit_l"]

    # Code and power-down inverters
    inverters_n, inverters_p = [], []
    sources = [("pd", "pdb")] + ([(f"c{k}", f"cb{k}") for k in range(4)] if coded else [])
    for source, inverted in sources:
        inverters_n.append(Mos(f"MIN_{source}", "nmos", stage["logic_nmos_w"], short, inverted, source, "vss", "vss"))
        inverters_p.append(Mos(f"MIP_{source}", "pmos", stage["logic_pmos_w"], short, inverted, source, "vdd", "vdd"))

    # Binary DAC bits, each behind a switch on its inverted bit, and the base in two halves
    bits, switches = [], []
    for bit in range(4 if coded else 0):
        fingers = dac["unit_fingers"] * 2 ** bit
        bits.append(Mos(f"MDU{bit}", "nmos", unit_w * fingers, unit_l, f"u{bit}", "vbn", "vss", "vss", ng=fingers))
        switches.append(Mos(f"MDW{bit}", "nmos", dac["switch_w"], dac["switch_l"], "ndac", f"cb{bit}", f"u{bit}", "vss"))
    half = dac["base_fingers"] // 2
    base = [Mos(f"MDB{k}", "nmos", unit_w * half, unit_l, "ndac", "vbn", "vss", "vss", ng=half) for k in range(2)]

    def dummy(name):
        return Mos(name, "nmos", unit_w, unit_l, "vss", "vss", "vss", "vss")

    # Mirrors, their power-down switch and pulls
    pmos_w, pmos_l = mirror["pmos_finger_w"], mirror["pmos_l"]
    mirror_p = [
        Mos("MMPD", "pmos", pmos_w * mirror["pmos_diode_fingers"], pmos_l, "vp", "vp", "vdd", "vdd", ng=mirror["pmos_diode_fingers"]),
        Mos("MMPC", "pmos", pmos_w * mirror["pmos_copy_fingers"], pmos_l, "vn", "vp", "vdd", "vdd", ng=mirror["pmos_copy_fingers"]),
        Mos("MMPU", "pmos", mirror["pull_w"], short, "vp", "pdb", "vdd", "vdd"),
    ]
    nmos_w, nmos_l = mirror["nmos_finger_w"], mirror["nmos_l"]
    mirror_n = [
        Mos("MMND", "nmos", nmos_w * mirror["diode_fingers"], nmos_l, "vn", "vn", "vss", "vss", ng=mirror["diode_fingers"]),
        Mos("MMNP", "nmos", mirror["pull_w"], short, "vn", "pd", "vss", "vss"),
        Mos("MMOFF", "nmos", dac["pd_switch_w"], short, "vp", "pdb", "ndac", "vss"),
    ]

    # Gate capacitor on the starve bias, so that one stage's edge does not move the next stage's current
    cap_fingers = mirror.get("bias_cap_fingers", 0)
    if cap_fingers:
        cap_w = mirror["bias_cap_finger_w"] * cap_fingers
        mirror_n.append(Mos("MMVC", "nmos", cap_w, mirror["bias_cap_l"], "vss", "vn", "vss", "vss", ng=cap_fingers))

    # Edge stages; the fixed line brings out every stage
    stage_sizes = {"starve_fingers": stage["starve_fingers"], "starve_finger_w": nmos_w, "starve_l": nmos_l,
                   "switch_w": stage["switch_w"], "reset_w": stage["reset_pmos_w"],
                   "restore_p": stage["restore_pmos_w"], "restore_n": stage["restore_nmos_w"], "short_l": short}
    nets = {"in": "in", "out": "out", "bias": "vn", "high": "vdd", "low": "vss"}
    if not coded:
        if stage["count"] != 2:
            raise ValueError(f"{kind}: a fixed line has two stages for T and 2T, not {stage['count']}")
        nets.update({"out": "t2", "taps": {0: "t1"}})
    # Output inverters, where a line drives a long wire: the restoring inverter then sees only the
    # first of them, beside it in the stage block
    outputs = list(zip(stage.get("output_pmos_w", []), stage.get("output_nmos_w", [])))
    last = nets["out"]
    if outputs:
        nets["out"] = "o0"
    stage_n, stage_p = primitives.edge_stages("MS", stage["count"], stage_sizes, nets, "")
    for k, (pmos_w, nmos_w) in enumerate(outputs):
        source, drain = f"o{k}", last if k == len(outputs) - 1 else f"o{k + 1}"
        stage_n.append(Mos(f"MSON{k}", "nmos", nmos_w, short, drain, source, "vss", "vss"))
        stage_p.append(Mos(f"MSOP{k}", "pmos", pmos_w, short, drain, source, "vdd", "vdd"))
    return {
        "bits": bits, "switches": switches, "base": base, "dummy": dummy,
        "mirror_p": mirror_p, "mirror_n": mirror_n, "stage_n": stage_n, "stage_p": stage_p,
        "inverters_n": inverters_n, "inverters_p": inverters_p,
    }


def cell(sizes, kind="delay_line"):
    parts = devices(sizes, kind)
    dummy = parts["dummy"]
    bits = [dummy("MDXL0")] + [dev for pair in zip(parts["bits"], parts["switches"]) for dev in pair] + [parts["base"][0], dummy("MDXL1")]

    # The stage block faces itself across its own channel; the rest shares one channel
    strapped = tuple(f"s{k}" for k in range(line_sizes(sizes, kind)[2]["count"]))
    local_bottom = [Group("stage_n", parts["stage_n"], "ptap", straps_over=strapped)]
    local_top = [Group("stage_p", parts["stage_p"], "ntap", align=parts["stage_n"][1].name)]
    bottom = [
        Group("mirror_n", parts["mirror_n"], "ptap"),
        Group("logic_n", parts["inverters_n"], "ptap"),
        Group("dac_low", bits, "ptap"),
    ]
    top = [
        Group("mirror_p", parts["mirror_p"], "ntap"),
        Group("logic_p", parts["inverters_p"], "ntap"),
        Group("dac_high", [dummy("MDXH0"), parts["base"][1], dummy("MDXH1")], "ptap"),
    ]
    return Cell(kind, ports(kind), bottom, top, local_bottom, local_top)


def write(layout, top_cell, gds):
    # Name the format, because the temporary file's suffix does not
    options = pya.SaveLayoutOptions()
    options.format = "GDS2"
    options.add_cell(top_cell.cell_index())
    layout.write(gds, options)


def build_line(layout, sizes, kind):
    built = cell(sizes, kind)
    built.build(layout)
    check_contacts(layout, built.top_cell)
    width, height = built.bbox()
    print(f"{kind}: {len(built.devices())} devices, {built.track_counts['local']} local and "
          f"{built.track_counts['main']} shared tracks, {width:.2f} x {height:.2f} um", file=sys.stderr)
    return built


def main():
    kind = OUTPUTS["cell"] or "delay_line"
    sizes = tomllib.loads((HERE / "sizes.toml").read_text())
    layout = pya.Layout()
    layout.technology_name = "sg13g2"
    built = build_line(layout, sizes, kind)
    write(layout, built.top_cell, OUTPUTS["gds"])
    netlist = writer.subcircuit(kind, ports(kind), built.devices(), f"{kind.replace('_', ' ')}, from its layout generator")
    Path(OUTPUTS["spice"]).write_text(netlist)


if OUTPUTS["gds"] or OUTPUTS["spice"]:
    if not (OUTPUTS["gds"] and OUTPUTS["spice"]):
        raise SystemExit("delay_line_layout.py needs -rd gds=PATH -rd spice=PATH, and takes -rd cell=KIND")
    main()
