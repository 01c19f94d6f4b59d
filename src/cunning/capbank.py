"""Bank of unit MIM capacitors"""

import math
import re

from . import kit
from .devices import DeviceError

MODEL = "cap_cmim"
LIBRARY = "SG13_dev"
COUNT_RANGE = (1, 32)

# Geometry in nm: the PCell's bottom plate reaches 600 beyond the MIM, its TopMetal1 starts 550 inside
PLATE_OVER_MIM = 600
TOP_INSIDE_MIM = 550
UNIT_GAP = 3000
STUB_WIDTH = 2000
STUB_REACH = 4000


def parse_unit(text):
    """Width and length in um of a unit given as WxL, each on the 5 nm grid and within the kit's range."""
    match = re.fullmatch(r"(\d+(?:\.\d+)?)x(\d+(?:\.\d+)?)", text or "")
    if not match:
        raise DeviceError(f"unit {text!r} is not of the form WxL in um, such as 20x20")
    w, l = float(match.group(1)), float(match.group(2))
    if not (math.isfinite(w) and math.isfinite(l)):
        raise DeviceError(f"unit {text!r} is not a finite size")
    smallest, largest = kit.rule("cmim_minLW"), kit.rule("Mim_g")

    # Check the area first, because a huge side would fail the grid check instead
    if w * l > largest + 1e-9:
        raise DeviceError(f"unit area {w * l:g} um2 is over the kit's largest MIM, {largest:g} um2")
    for value, what in ((w, "width"), (l, "length")):
        try:
            kit.um(value)
        except ValueError:
            raise DeviceError(f"unit {what} {value} um is off the 5 nm grid") from None
        if value < smallest - 1e-9:
            raise DeviceError(f"unit {what} {value} um is under the kit minimum {smallest} um")
    return w, l


def check_count(count):
    low, high = COUNT_RANGE
    if not isinstance(count, int) or not low <= count <= high:
        raise DeviceError(f"count {count} out of range {low} to {high}")


def ports(count):
    return [f"c{k}" for k in range(count)] + ["bot"]


def spice(name, w, l, count):
    """Subcircuit with one cap_cmim per unit, top plate first."""
    lines = [f"* capacitor bank of {count} units of {w:g} x {l:g} um, from its layout generator",
             f".subckt {name} {' '.join(ports(count))}"]
    lines += [f"XC{k} c{k} bot {MODEL} w={w:g}u l={l:g}u" for k in range(count)]
    lines.append(".ends")
    return "\n".join(lines) + "\n"


def build(layout, name, w, l, count):
    """Draw the bank in a new top cell: units in a row, equal TopMetal1 stubs up, Metal5 joined."""
    import pya

    check_count(count)
    top = layout.create_cell(name)
    w_nm, l_nm = kit.um(w), kit.um(l)
    pitch = w_nm + 2 * PLATE_OVER_MIM + UNIT_GAP

    def box(layer_name, x1, y1, x2, y2):
        top.shapes(layout.layer(*kit.layer(layer_name))).insert(pya.Box(x1, y1, x2, y2))

    def text(layer_name, label, x, y):
        top.shapes(layout.layer(*kit.layer(layer_name))).insert(pya.Text(label, pya.Trans(x, y)))

    params = {"w": f"{w:g}u", "l": f"{l:g}u"}
    for k in range(count):
        cell = layout.create_cell("cmim", LIBRARY, params)
        if cell is None:
            raise RuntimeError("the kit's PCell cmim could not be made; is KLAYOUT_PATH set?")
        x = k * pitch
        top.insert(pya.CellInstArray(cell.cell_index(), pya.Trans(x, 0)))

        # Top plate stub, the same for every unit, up past the bottom plate
        middle = x + w_nm // 2
        y_top = l_nm - TOP_INSIDE_MIM
        box("TopMetal1", middle - STUB_WIDTH // 2, y_top - STUB_WIDTH, middle + STUB_WIDTH // 2, l_nm + STUB_REACH)
        text("TopMetal1.text", f"c{k}", middle, l_nm + STUB_REACH - STUB_WIDTH // 2)

    # One bottom plate under every unit
    right = (count - 1) * pitch + w_nm + PLATE_OVER_MIM
    box("Metal5", -PLATE_OVER_MIM, -PLATE_OVER_MIM, right, l_nm + PLATE_OVER_MIM)
    text("Metal5.text", "bot", -PLATE_OVER_MIM // 2, l_nm // 2)
    return top
