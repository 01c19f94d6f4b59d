"""Resistor test cells"""

# Runs inside klayout -zz -r with -rd gds=PATH -rd spice=PATH [-rd cell=NAME]; read them before the imports
OUTPUTS = {name: globals().get(name) for name in ("gds", "spice", "cell")}

import sys
from pathlib import Path

import pya

HERE = Path(__file__).resolve().parent
sys.path.insert(0, str(HERE.parents[1] / "src"))

from cunning import spice as writer  # noqa: E402
from cunning.contacts import check_contacts  # noqa: E402
from cunning.devices import Mos, Res  # noqa: E402
from cunning.layout import Cell, Group  # noqa: E402

PORTS = ["a", "b", "vss"]
MIX_PORTS = ["tap", "out", "vdd", "vss"]
SEGMENT_W = 1.0
SEGMENT_L = 10.0
DIODE_W = 2.0
DIODE_L = 1.0


def string(prefix, nodes, w, l):
    """Segments in series between successive nodes, all on the substrate."""
    return [Res(f"{prefix}{k + 1}", w, l, low, high, "vss") for k, (low, high) in enumerate(zip(nodes, nodes[1:]))]


def string_cell(name, count):
    """A string from a to b beside an NMOS diode on b; an odd count ends on a riser."""
    nodes = ["a"] + [f"n{k}" for k in range(1, count)] + ["b"]
    diode = Mos("MD", "nmos", DIODE_W, DIODE_L, "b", "b", "vss", "vss")
    return Cell(name, PORTS, [Group("string", string("R", nodes, SEGMENT_W, SEGMENT_L)), Group("diode", [diode])], [])


def mix_cell(name):
    """A tapped string between dummies in the top row, a two-segment load in the local rows, MOS around them."""
    divider = string("R", ["vdd", "d1", "tap", "d3", "d4", "x"], 0.5, 20.0)
    dummies = [Res(f"RD{side}", 0.5, 20.0, "vss", "vss", "vss") for side in "LR"]
    mirror = [Mos("MA", "nmos", DIODE_W, DIODE_L, "x", "x", "vss", "vss"),
              Mos("MB", "nmos", DIODE_W, DIODE_L, "out", "x", "vss", "vss")]
    source = Mos("MP", "pmos", 2.0, 0.5, "out", "tap", "vdd", "vdd")
    load = string("RL", ["out", "load", "vss"], 1.0, 5.0)
    return Cell(name, MIX_PORTS, [Group("mirror", mirror)],
                [Group("divider", dummies[:1] + divider + dummies[1:]), Group("source", [source], "ntap")],
                [Group("load", load)], [])


CELLS = {"res_test": lambda name: string_cell(name, 4), "res_odd": lambda name: string_cell(name, 3), "res_mix": mix_cell}


def main():
    name = OUTPUTS["cell"] or "res_test"
    if name not in CELLS:
        raise ValueError(f"unknown test cell {name}; known: {', '.join(CELLS)}")
    layout = pya.Layout()
    layout.technology_name = "sg13g2"
    cell = CELLS[name](name)
    top = cell.build(layout)
    check_contacts(layout, top)
    resistors = sum(1 for dev in cell.devices() if isinstance(dev, Res))
    width, height = cell.bbox()
    print(f"{name}: {resistors} rppd segments, {len(cell.devices()) - resistors} MOS, {cell.track_count} tracks, "
          f"{width:.2f} x {height:.2f} um")

    # Name the format, because the temporary file's suffix does not
    options = pya.SaveLayoutOptions()
    options.format = "GDS2"
    layout.write(OUTPUTS["gds"], options)
    Path(OUTPUTS["spice"]).write_text(writer.subcircuit(name, cell.ports, cell.devices(), f"{name}, from its layout generator"))


if not (OUTPUTS["gds"] and OUTPUTS["spice"]):
    raise SystemExit("res_test_layout.py needs -rd gds=PATH -rd spice=PATH")
try:
    main()
except Exception:
    import traceback

    traceback.print_exc()
    sys.exit(1)
