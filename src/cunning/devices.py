"""Transistors from the kit's PCells"""

from dataclasses import dataclass, field

from . import kit

LIBRARY = "SG13_dev"
MODELS = {"nmos": "sg13_lv_nmos", "pmos": "sg13_lv_pmos"}

# Offsets inside the kit's nmos and pmos PCells of one finger, in nm
STRIP_CENTER = 150
POLY_START = 340
DRAIN_FROM_POLY_END = 190
ACTIVE_FROM_POLY_END = 340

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
    """One transistor of a cell, with its nets and its place once laid out."""

    name: str
    kind: str
    w: float
    l: float
    d: str
    g: str
    s: str
    b: str
    x0: int = 0
    columns: dict = field(default_factory=dict)
    gate_pitches: int = 1

    @property
    def model(self):
        return MODELS[self.kind]

    @property
    def w_nm(self):
        return kit.um(self.w)

    @property
    def l_nm(self):
        return kit.um(self.l)

    def nets(self):
        return {"d": self.d, "g": self.g, "s": self.s}

    def spice(self):
        return f"X{self.name} {self.d} {self.g} {self.s} {self.b} {self.model} w={self.w:g}u l={self.l:g}u ng=1"


def check_size(kind, w, l):
    """Refuse a size that the kit's PCell would draw without contacts or off its limits."""
    if kind not in MODELS:
        raise DeviceError(f"unknown device kind {kind}")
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


def footprint(dev):
    """Column offsets from the device origin and the width it takes in a row."""
    l = dev.l_nm
    source = STRIP_CENTER
    drain = POLY_START + l + DRAIN_FROM_POLY_END
    gate = drain + PITCH * dev.gate_pitches
    return {"s": source, "d": drain, "g": gate}, gate + NEXT_DEVICE


def active_right(dev):
    return POLY_START + dev.l_nm + ACTIVE_FROM_POLY_END
