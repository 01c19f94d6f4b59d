"""Transistors and resistors from the kit's PCells"""

import math
from dataclasses import dataclass, field

from . import kit

LIBRARY = "SG13_dev"
MODELS = {"nmos": "sg13_lv_nmos", "pmos": "sg13_lv_pmos"}

# Offsets inside the kit's nmos and pmos PCells, in nm; strips repeat every length plus STRIP_GAP
STRIP_CENTER = 150
POLY_START = 340
DRAIN_FROM_POLY_END = 190
ACTIVE_FROM_POLY_END = 340
STRIP_GAP = POLY_START - STRIP_CENTER + DRAIN_FROM_POLY_END
ACTIVE_FROM_STRIP = ACTIVE_FROM_POLY_END - DRAIN_FROM_POLY_END

# Front-side pin geometry, u measured from the active edge toward the channel
PITCH = 480
PIN_U = -200
GATE_BAR = (150, 500)
GATE_U = 350
GATE_PAD = 155
NEXT_DEVICE = 330

# Resistors by kind, and the kit's rules that bound their sizes
RESISTORS = {"rppd": "rppd"}
RESISTOR_LIMITS = {"rppd": {"w": ("rppd_minW", "rppd_maxW"), "l": ("rppd_minL", "rppd_maxL")}}
SI_TO_UM = {"m": 1e3, "u": 1.0, "n": 1e-3}

# Offsets of the kit's rppd PCell from either end of its body, in nm: the GatPoly head that holds
# the contact bar, and its Metal1 pad, inset from the body's sides
RES_HEAD = 430
RES_PAD = (130, 430)
RES_PAD_INSET = 20

# Resistor row: a gap between bodies clear of the SalBlock spacing, whose middle holds a riser
RES_GAP = 1000
RES_PIN_U = (RES_PAD[0] + RES_PAD[1]) // 2 - RES_HEAD
RES_WIRE = 200


class DeviceError(ValueError):
    pass


@dataclass
class Mos:
    """One transistor of a cell, with its nets and its place once laid out.

    w is the total width over ng fingers; strips alternate source and drain from the left.
    """

    name: str
    kind: str
    w: float
    l: float
    d: str
    g: str
    s: str
    b: str
    ng: int = 1
    x0: int = 0
    columns: dict = field(default_factory=dict)
    strips: list = field(default_factory=list)
    gate_pitches: int = 1

    @property
    def model(self):
        return MODELS[self.kind]

    @property
    def w_nm(self):
        """Width of one finger, which sets the device's depth in its row."""
        return kit.um(self.w / self.ng)

    @property
    def l_nm(self):
        return kit.um(self.l)

    def nets(self):
        return {"d": self.d, "g": self.g, "s": self.s}

    def terminals(self):
        return [self.d, self.g, self.s, self.b]

    def spice(self):
        return f"X{self.name} {self.d} {self.g} {self.s} {self.b} {self.model} w={self.w:g}u l={self.l:g}u ng={self.ng}"


def check_size(kind, w, l, ng=1):
    """Refuse a size that the kit's PCell would draw without contacts or off its limits."""
    if kind not in MODELS:
        raise DeviceError(f"unknown device kind {kind}")
    if not isinstance(ng, int) or ng < 1:
        raise DeviceError(f"{kind} finger count {ng!r} is not a whole number of at least 1")
    w = w / ng

    # Refuse a size over the kit's largest first, because a huge one would fail only as off the grid
    for value, what, rule in ((w, "finger width", f"{kind}_maxW"), (l, "length", f"{kind}_maxL")):
        largest = kit.rule(rule)
        if value > largest + 1e-9:
            raise DeviceError(f"{kind} {what} {value:g} um is over the kit maximum {largest:g} um")
    for value, what in ((w, "width"), (l, "length")):
        try:
            kit.um(value)
        except ValueError:
            raise DeviceError(f"{kind} {what} {value} um is off the 5 nm grid") from None
    minimum_w = kit.rule(f"{kind}_minW") if f"{kind}_minW" in kit.rules() else kit.rule("nmos_minW")
    minimum_l = kit.rule(f"{kind}_minL") if f"{kind}_minL" in kit.rules() else kit.rule("nmos_minL")
    if w < minimum_w - 1e-9:
        raise DeviceError(f"{kind} finger width {w} um is under the kit minimum {minimum_w} um")
    if l < minimum_l - 1e-9:
        raise DeviceError(f"{kind} length {l} um is under the kit minimum {minimum_l} um")
    if w < 0.3 and round(w * 1000) % 10:
        raise DeviceError(f"{kind} finger width {w} um under 0.3 um is not a multiple of 10 nm; the PCell draws no contacts")


@dataclass
class Res:
    """One resistor segment of a cell, kit PCell rppd with no bends, between nets a and b over body.

    Once laid out, front and back name the nets at the end toward the channel and at the far end.
    """

    name: str
    w: float
    l: float
    a: str
    b: str
    body: str
    kind: str = "rppd"
    x0: int = 0
    front: str = ""
    back: str = ""

    @property
    def model(self):
        return RESISTORS[self.kind]

    @property
    def w_nm(self):
        return kit.um(self.w)

    @property
    def l_nm(self):
        return kit.um(self.l)

    @property
    def depth(self):
        """Reach of the body and both heads away from the channel."""
        return self.l_nm + 2 * RES_HEAD

    @property
    def body_x(self):
        return self.x0 + RES_GAP // 2

    @property
    def riser_x(self):
        """Middle of the gap to the right of the body."""
        return self.x0 + self.w_nm + RES_GAP

    def nets(self):
        return {"a": self.a, "b": self.b}

    def terminals(self):
        return [self.a, self.b, self.body]

    def spice(self):
        return f"X{self.name} {self.a} {self.b} {self.body} {self.model} w={self.w:g}u l={self.l:g}u"


def kit_length(name):
    """A length of the kit's technology file in um, such as '0.50u' or '1m'."""
    if name not in kit.rules():
        raise kit.KitError(f"rule {name} not in the kit's technology file")
    text = str(kit.rules()[name]).strip()
    scale = SI_TO_UM.get(text[-1:], None)
    try:
        return float(text[:-1]) * scale if scale else float(text)
    except ValueError:
        raise kit.KitError(f"rule {name} has the value {text!r}, not a length") from None


def check_resistor_size(kind, w, l):
    """Refuse a resistor that the kit's PCell would clip to its limits or draw off the grid."""
    if kind not in RESISTORS:
        raise DeviceError(f"unknown resistor kind {kind}")
    for value, what in ((w, "width"), (l, "length")):
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise DeviceError(f"{kind} {what} {value!r} is not a length in um")
        try:
            kit.um(value)
        except ValueError:
            raise DeviceError(f"{kind} {what} {value} um is off the 5 nm grid") from None
    for value, what, key in ((w, "width", "w"), (l, "length", "l")):
        low, high = (kit_length(name) for name in RESISTOR_LIMITS[kind][key])
        if value < low - 1e-9:
            raise DeviceError(f"{kind} {what} {value} um is under the kit minimum {low:g} um")
        if value > high + 1e-9:
            raise DeviceError(f"{kind} {what} {value} um is over the kit maximum {high:g} um")


def is_resistor(dev):
    return isinstance(dev, Res)


def strip_offsets(dev):
    """Offset and terminal of each source and drain strip, from the left."""
    pitch = dev.l_nm + STRIP_GAP
    return [(STRIP_CENTER + k * pitch, "s" if k % 2 == 0 else "d") for k in range(dev.ng + 1)]


def footprint(dev):
    """Column offsets from the device origin, the strips, and the width it takes in a row.

    The first source and drain strips give the columns 's' and 'd'; the gate contact follows the last strip.
    """
    strips = strip_offsets(dev)
    gate = strips[-1][0] + PITCH * dev.gate_pitches
    return {"s": strips[0][0], "d": strips[1][0], "g": gate}, strips, gate + NEXT_DEVICE


def active_right(dev):
    return strip_offsets(dev)[-1][0] + ACTIVE_FROM_STRIP
