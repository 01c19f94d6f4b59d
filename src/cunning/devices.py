"""Transistors from the kit's PCells"""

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

    def spice(self):
        return f"X{self.name} {self.d} {self.g} {self.s} {self.b} {self.model} w={self.w:g}u l={self.l:g}u ng={self.ng}"


def check_size(kind, w, l, ng=1):
    """Refuse a size that the kit's PCell would draw without contacts or off its limits."""
    if kind not in MODELS:
        raise DeviceError(f"unknown device kind {kind}")
    if not isinstance(ng, int) or ng < 1:
        raise DeviceError(f"{kind} finger count {ng!r} is not a whole number of at least 1")
    w = w / ng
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
