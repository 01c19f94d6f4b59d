"""Delay reference layout"""

# Runs inside klayout -zz -r with -rd gds=PATH -rd spice=PATH; read them before the imports
OUTPUTS = {name: globals().get(name) for name in ("gds", "spice")}

import re
import sys
from pathlib import Path

import pya

HERE = Path(__file__).resolve().parent
sys.path.insert(0, str(HERE.parents[1] / "src"))

from cunning import spice as writer  # noqa: E402
from cunning.contacts import check_contacts  # noqa: E402
from cunning.devices import Mos, Res  # noqa: E402
from cunning.layout import Cell, Group  # noqa: E402

SCHEMATIC = HERE / "bias_ref.spice"
PORTS = ["bt0", "bt1", "bt2", "bt3", "bt4", "pd", "vref", "vdd", "vss"]
MODELS = {"sg13_lv_nmos": "nmos", "sg13_lv_pmos": "pmos"}
LENGTH = re.compile(r"([0-9.]+)u")

# Output diode in a ring of its own, beside the NMOS of the loops
OUTPUT_DIODE = "OUT"


def value(line, key):
    """One size of a schematic line: ng as a count, w and l in um."""
    match = re.search(rf"\b{key}=([^\s]+)", line)
    if not match:
        raise ValueError(f"{SCHEMATIC.name}: '{line}' has no {key}")
    number = match.group(1)
    if key == "ng":
        return int(number)
    found = LENGTH.fullmatch(number)
    if not found:
        raise ValueError(f"{SCHEMATIC.name}: '{line}' has {key}={number}, not a length in um")
    return float(found.group(1))


def devices(text=None):
    """Devices of the schematic's bias_ref, in its order, as MOS and resistors of the library."""
    text = SCHEMATIC.read_text() if text is None else text
    body = text[text.index(".subckt bias_ref"):text.index(".ends bias_ref")]
    found = []
    for line in body.splitlines()[1:]:
        line = line.strip()
        if not line or line.startswith("*"):
            continue
        fields = line.split()
        name = fields[0][1:]
        if len(fields) > 4 and fields[4] == "rppd":
            found.append(Res(name, value(line, "w"), value(line, "l"), fields[1], fields[2], fields[3]))
        elif len(fields) > 5 and fields[5] in MODELS:
            drain, gate, source, bulk = fields[1:5]
            found.append(Mos(name, MODELS[fields[5]], value(line, "w"), value(line, "l"), drain, gate,
                             source, bulk, ng=value(line, "ng")))
        else:
            raise ValueError(f"{SCHEMATIC.name}: '{line}' is neither a kit MOS nor an rppd")
    return found


def cell():
    parts = devices()
    resistors = [dev for dev in parts if isinstance(dev, Res)]
    nmos = [dev for dev in parts if isinstance(dev, Mos) and dev.kind == "nmos" and dev.name != OUTPUT_DIODE]
    output = [dev for dev in parts if isinstance(dev, Mos) and dev.name == OUTPUT_DIODE]
    pmos = [dev for dev in parts if isinstance(dev, Mos) and dev.kind == "pmos"]
    return Cell("bias_ref", PORTS, [Group("core_n", nmos, "ptap"), Group("output_n", output, "ptap")],
                [Group("resistors", resistors), Group("core_p", pmos, "ntap")])


def main():
    layout = pya.Layout()
    layout.technology_name = "sg13g2"
    built = cell()
    top = built.build(layout)
    check_contacts(layout, top)
    width, height = built.bbox()
    print(f"bias_ref: {len(built.devices())} devices, {built.track_count} tracks, {width:.2f} x {height:.2f} um",
          file=sys.stderr)

    # Name the format, because the temporary file's suffix does not
    options = pya.SaveLayoutOptions()
    options.format = "GDS2"
    options.add_cell(top.cell_index())
    layout.write(OUTPUTS["gds"], options)
    Path(OUTPUTS["spice"]).write_text(writer.subcircuit("bias_ref", PORTS, built.devices(),
                                                        "bias ref, from its layout generator"))


if OUTPUTS["gds"] or OUTPUTS["spice"]:
    if not (OUTPUTS["gds"] and OUTPUTS["spice"]):
        raise SystemExit("bias_ref_layout.py needs -rd gds=PATH -rd spice=PATH")
    main()
