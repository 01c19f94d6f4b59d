"""Primitive drawing in KLayout"""

# Read the -rd values spec, gds and spice before the imports
OUTPUTS = {name: globals().get(name) for name in ("spec", "gds", "spice")}

import json
import sys
from pathlib import Path

import pya

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from cunning import capbank, primitives, spice as writer  # noqa: E402
from cunning.contacts import check_contacts  # noqa: E402
from cunning.layout import Cell, Group  # noqa: E402

KIND = {"ptap": ("nmos", "vss"), "ntap": ("pmos", "vdd")}


def mirror_cell(spec):
    kind, rail = KIND[spec["ring"]]
    devs = primitives.mirror("M", kind, spec["ratio"], spec["w"], spec["l"], spec["pattern"], spec["dummies"],
                             {"in": "in", "out": "out", "rail": rail})
    return Cell(spec["name"], ["in", "out", rail], [Group("mirror", devs, spec["ring"])], [])


def pair_cell(spec):
    kind, rail = KIND[spec["ring"]]
    nets = {"ga": "ga", "gb": "gb", "da": "da", "db": "db", "tail": "tail", "rail": rail}
    devs = primitives.pair("M", kind, spec["w"], spec["l"], spec["fingers"], spec["centroid"], spec["dummies"], nets)
    return Cell(spec["name"], ["da", "db", "ga", "gb", "tail", rail], [Group("pair", devs, spec["ring"])], [])


def idac_cell(spec):
    gates = [f"b{k}" for k in range(spec["bits"])]
    nets = {"bias": "bias", "out": "out", "gate": gates, "ground": "vss"}
    row = primitives.idac_row("M", spec["bits"], spec["unit_w"], spec["unit_l"], spec["switch_w"], spec["switch_l"], nets)
    return Cell(spec["name"], ["out", "bias"] + gates + ["vss"], [Group("dac", row, "ptap")], [])


def main():
    spec = json.loads(Path(OUTPUTS["spec"]).read_text())
    layout = pya.Layout()
    layout.technology_name = "sg13g2"
    command = spec["command"]
    if command == "capbank":
        top = capbank.build(layout, spec["name"], spec["unit_w"], spec["unit_l"], spec["count"])
        netlist = capbank.spice(spec["name"], spec["unit_w"], spec["unit_l"], spec["count"])
    else:
        built = {"mirror": mirror_cell, "pair": pair_cell, "idac": idac_cell}[command](spec)
        top = built.build(layout)
        netlist = writer.subcircuit(spec["name"], built.ports, built.devices(), f"{command}, from its layout generator")
    count = check_contacts(layout, top)
    box = top.bbox()
    print(f"{spec['name']}: {count} devices with contacts, {box.width() * 1e-3:.2f} x {box.height() * 1e-3:.2f} um")

    # Name the format, because the temporary file's suffix does not
    options = pya.SaveLayoutOptions()
    options.format = "GDS2"
    layout.write(OUTPUTS["gds"], options)
    Path(OUTPUTS["spice"]).write_text(netlist)


if not all(OUTPUTS.values()):
    raise SystemExit("generate.py needs -rd spec=PATH -rd gds=PATH -rd spice=PATH")
try:
    main()
except Exception as error:
    # One line for the command line to pass on; the traceback goes to standard error too
    import traceback

    traceback.print_exc()
    print(f"generation failed: {error}", file=sys.stderr)
    sys.exit(1)
