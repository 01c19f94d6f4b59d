"""Device lists of the primitives"""

import re

from .devices import DeviceError, Mos

PATTERNS = {"ABBA", "AB", "ABAB", "BAAB"}
RATIO_UNITS = 16
PAIR_FINGERS = 32
DAC_BITS = 6


def parse_ratio(text):
    match = re.fullmatch(r"(\d+):(\d+)", text or "")
    if not match or int(match.group(1)) < 1 or int(match.group(2)) < 1:
        raise DeviceError(f"ratio {text!r} is not of the form N:M with whole numbers of at least 1")
    a_units, b_units = int(match.group(1)), int(match.group(2))
    if max(a_units, b_units) > RATIO_UNITS:
        raise DeviceError(f"ratio {text} has a side out of range 1 to {RATIO_UNITS}")
    return a_units, b_units


def mirror_order(ratio, pattern):
    """Sequence of input (A) and output (B) units for a pattern.

    ABBA and BAAB are palindromes with the named unit at the ends and an odd unit in the
    middle, so both centroids coincide; ABAB alternates; AB puts the units side by side.
    """
    a_units, b_units = parse_ratio(ratio)
    if pattern not in PATTERNS:
        raise DeviceError(f"unknown pattern {pattern!r}; known: {', '.join(sorted(PATTERNS))}")
    if pattern in ("ABBA", "BAAB"):
        if a_units % 2 and b_units % 2:
            raise DeviceError(f"pattern {pattern} cannot hold the ratio {ratio}: one count must be even")
        outer, inner = ("A", "B") if pattern == "ABBA" else ("B", "A")
        counts = {"A": a_units, "B": b_units}
        middle = outer if counts[outer] % 2 else ""
        half_outer = outer * (counts[outer] // 2)
        half_inner = inner * (counts[inner] // 2)
        if counts[inner] % 2:
            return half_outer + half_inner + inner + half_inner + half_outer
        return half_outer + half_inner + middle + half_inner + half_outer
    if pattern == "ABAB":
        if a_units != b_units:
            raise DeviceError(f"pattern ABAB cannot hold the ratio {ratio}: it needs equal counts")
        return "AB" * a_units
    return "A" * a_units + "B" * b_units


def mirror(prefix, kind, ratio, w, l, pattern, dummies, nets):
    """Mirror devices in pattern order; nets maps 'in', 'out' and 'rail'."""
    devices = []
    order = mirror_order(ratio, pattern)
    rail = nets["rail"]
    if dummies:
        devices.append(Mos(f"{prefix}DL", kind, w, l, rail, rail, rail, rail))
    counts = {"A": 0, "B": 0}
    for unit in order:
        counts[unit] += 1
        drain = nets["in"] if unit == "A" else nets["out"]
        devices.append(Mos(f"{prefix}{unit}{counts[unit]}", kind, w, l, drain, nets["in"], rail, rail))
    if dummies:
        devices.append(Mos(f"{prefix}DR", kind, w, l, rail, rail, rail, rail))
    return devices


def pair_order(fingers, centroid):
    """Sides of the pair's fingers in a row: ABBA repeated for a common centroid, else ABAB."""
    if not isinstance(fingers, int) or not 1 <= fingers <= PAIR_FINGERS:
        raise DeviceError(f"finger count {fingers} out of range 1 to {PAIR_FINGERS}")
    if centroid:
        if fingers % 2:
            raise DeviceError(f"a common centroid needs an even finger count per side, not {fingers}")
        return "ABBA" * (fingers // 2)
    return "AB" * fingers


def pair(prefix, kind, w, l, fingers, centroid, dummies, nets):
    """Pair devices in row order; each finger is one device of width w.

    nets maps 'ga', 'gb', 'da', 'db', 'tail' and 'rail'. Side A has gate ga and drain da.
    """
    rail = nets["rail"]
    devices = []
    if dummies:
        devices.append(Mos(f"{prefix}DL", kind, w, l, rail, rail, rail, rail))
    counts = {"A": 0, "B": 0}
    for side in pair_order(fingers, centroid):
        counts[side] += 1
        low = side.lower()
        devices.append(Mos(f"{prefix}{side}{counts[side]}", kind, w, l, nets[f"d{low}"], nets[f"g{low}"], nets["tail"], rail))
    if dummies:
        devices.append(Mos(f"{prefix}DR", kind, w, l, rail, rail, rail, rail))
    return devices


def dac_order(bits):
    """Bit of each unit cell, spread so that every bit's units straddle the middle."""
    if not isinstance(bits, int) or not 1 <= bits <= DAC_BITS:
        raise DeviceError(f"bit width {bits} out of range 1 to {DAC_BITS}")
    order = []
    for index in range(1, 2 ** bits):
        low = (index & -index).bit_length() - 1
        order.append(bits - 1 - low)
    return order


def idac(prefix, bits, unit_w, unit_l, switch_w, switch_l, nets):
    """Unit cells of a binary DAC: a source on nets['bias'] and a series switch to nets['out'].

    Bit k has 2**k cells, gated by nets['gate'][k]. Returns a list of (source, switch) pairs.
    """
    cells = []
    counts = [0] * bits
    ground = nets["ground"]
    for bit in dac_order(bits):
        counts[bit] += 1
        inner = f"{prefix.lower()}m{bit}_{counts[bit]}"
        source = Mos(f"{prefix}U{bit}_{counts[bit]}", "nmos", unit_w, unit_l, inner, nets["bias"], ground, ground)
        switch = Mos(f"{prefix}W{bit}_{counts[bit]}", "nmos", switch_w, switch_l, nets["out"], nets["gate"][bit], inner, ground)
        cells.append((source, switch))
    return cells


def idac_row(prefix, bits, unit_w, unit_l, switch_w, switch_l, nets):
    """One row of the DAC: a dummy, the unit cells with the reference diode at the middle, a dummy.

    The diode is one unit source with its gate on its drain, nets['bias'], which takes the
    reference current; each unit cell is a source beside its switch.
    """
    ground = nets["ground"]
    cells = idac(prefix, bits, unit_w, unit_l, switch_w, switch_l, nets)
    middle = len(cells) // 2
    diode = Mos(f"{prefix}REF", "nmos", unit_w, unit_l, nets["bias"], nets["bias"], ground, ground)
    row = [Mos(f"{prefix}XL", "nmos", unit_w, unit_l, ground, ground, ground, ground)]
    for index, (source, switch) in enumerate(cells):
        if index == middle:
            row.append(diode)
        row += [source, switch]
    row.append(Mos(f"{prefix}XR", "nmos", unit_w, unit_l, ground, ground, ground, ground))
    return row


def edge_stages(prefix, count, sizes, nets, net_prefix=None):
    """Devices of a chain of edge stages, as (NMOS row, PMOS row) in placement order.

    Each stage holds its output low until the rising input edge discharges y through the switch
    and the starve device on nets['bias']; the falling input edge resets y through the PMOS.
    nets maps 'in', 'out', 'bias', 'high' and 'low', and may map 'taps' to {stage index: net} to name
    the outputs of inner stages. sizes maps 'starve_fingers' (one count, or one for each stage),
    'starve_finger_w', 'starve_l', 'switch_w', 'reset_w', 'restore_p', 'restore_n' and 'short_l'.
    Inner nets are named y0, s0, x1 and so on after net_prefix, which defaults to the lower-case
    device prefix.
    """
    inner = prefix.lower() if net_prefix is None else net_prefix
    if count < 1:
        raise DeviceError(f"stage count {count} must be at least 1")
    high, low, short = nets["high"], nets["low"], sizes["short_l"]
    fingers = sizes["starve_fingers"]
    if isinstance(fingers, int):
        fingers = [fingers] * count
    if len(fingers) != count:
        raise DeviceError(f"{len(fingers)} starve finger counts for {count} stages")
    nmos, pmos = [], []
    node = nets["in"]
    for k in range(count):
        y, s = f"{inner}y{k}", f"{inner}s{k}"
        out = nets["out"] if k == count - 1 else nets.get("taps", {}).get(k, f"{inner}x{k + 1}")
        nmos += [
            Mos(f"{prefix}ST{k}", "nmos", sizes["starve_finger_w"] * fingers[k], sizes["starve_l"], s, nets["bias"], low, low,
                ng=fingers[k]),
            Mos(f"{prefix}SW{k}", "nmos", sizes["switch_w"], short, y, node, s, low),
            Mos(f"{prefix}RN{k}", "nmos", sizes["restore_n"], short, out, y, low, low),
        ]
        pmos += [
            Mos(f"{prefix}SP{k}", "pmos", sizes["reset_w"], short, y, node, high, high),
            Mos(f"{prefix}RP{k}", "pmos", sizes["restore_p"], short, out, y, high, high),
        ]
        node = out

    # Space the fast gates off their drains, which halves the coupling of adjacent wires
    for dev in nmos + pmos:
        dev.gate_pitches = 2
    return nmos, pmos
