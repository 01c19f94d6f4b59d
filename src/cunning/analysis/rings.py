"""Guard-ring rule"""

import argparse
import sys
import textwrap
import tomllib
from dataclasses import dataclass
from pathlib import Path

import klayout.db as db

from cunning import kit
from cunning.layout import MARKER_LAYER, MARKER_PREFIX

KINDS = ("ptap", "ntap")
KEYS = {"cell": str, "name": str, "ring": str, "gates": int}
SIDES = ("left", "bottom", "right", "top")

# Every GDS stream opens with a HEADER record: length 6, record type 0, data type 2
GDS_HEADER = b"\x00\x06\x00\x02"


class RingError(ValueError):
    """Missing or garbled layout or group table."""


@dataclass
class Group:
    cell: str
    name: str
    ring: str
    gates: int


def read_groups(path):
    """Return the [[group]] entries of a rings table, in file order."""
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise RingError(f"{path}: cannot read ({error.strerror})") from None
    except UnicodeDecodeError:
        raise RingError(f"{path}: not a text file") from None
    try:
        table = tomllib.loads(text)
    except tomllib.TOMLDecodeError as error:
        raise RingError(f"{path}: not valid TOML ({error})") from None

    # Check the keys of the table and of each group
    unknown = sorted(set(table) - {"group"})
    if unknown:
        raise RingError(f"{path}: unknown key {', '.join(unknown)}")
    entries = table.get("group")
    if not isinstance(entries, list) or not entries:
        raise RingError(f"{path}: no [[group]] entries")
    groups = []
    for number, entry in enumerate(entries, 1):
        where = f"{path}: group {number}"
        if not isinstance(entry, dict):
            raise RingError(f"{where}: not a table")
        unknown = sorted(set(entry) - set(KEYS))
        if unknown:
            raise RingError(f"{where}: unknown key {', '.join(unknown)}")
        missing = [key for key in KEYS if key not in entry]
        if missing:
            raise RingError(f"{where}: missing key {', '.join(missing)}")
        for key, kind in KEYS.items():
            value = entry[key]
            if kind is int and (isinstance(value, bool) or not isinstance(value, int) or value < 1):
                raise RingError(f"{where}: {key} = {value!r} is not a whole number of at least 1")
            if kind is str and (not isinstance(value, str) or not value.strip()):
                raise RingError(f"{where}: {key} = {value!r} is not a name")
        if entry["ring"] not in KINDS:
            raise RingError(f"{where}: ring = {entry['ring']!r}, not one of {', '.join(KINDS)}")
        groups.append(Group(**entry))

    # Refuse a group listed twice
    seen = set()
    for group in groups:
        key = (group.cell, group.name)
        if key in seen:
            raise RingError(f"{path}: group {group.name} of {group.cell} listed twice")
        seen.add(key)
    return groups


def read_layout(path):
    path = Path(path)
    try:
        with path.open("rb") as stream:
            head = stream.read(len(GDS_HEADER))
    except OSError as error:
        raise RingError(f"{path}: cannot read ({error.strerror})") from None
    if head != GDS_HEADER:
        raise RingError(f"{path}: not a GDS file")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise RingError(f"{path}: cannot read the GDS ({str(error).splitlines()[0]})") from None
    return layout


class CellShapes:
    """Flattened layers of one cell: channels, taps of each kind, contacts and group markers."""

    def __init__(self, layout, cell):
        def region(name):
            index = layout.find_layer(*kit.layer(name))
            if index is None:
                return db.Region()
            return db.Region(cell.begin_shapes_rec(index))

        activ, poly = region("Activ"), region("GatPoly")
        select, well = region("pSD"), region("NWell")
        self.channels = activ & poly
        self.taps = {
            "ptap": ((activ & select) - well - poly).merged(),
            "ntap": ((activ & well) - select - poly).merged(),
        }
        self.contacts = region("Cont")
        self.markers = self.read_markers(layout, cell)

    @staticmethod
    def read_markers(layout, cell):
        """Map each group name to the points of its markers, in the cell's coordinates."""
        markers = {}
        index = layout.find_layer(*kit.layer(MARKER_LAYER))
        if index is None:
            return markers
        shapes = cell.begin_shapes_rec(index)
        while not shapes.at_end():
            shape = shapes.shape()
            if shape.is_text() and shape.text_string.startswith(MARKER_PREFIX):
                text = shape.text.transformed(shapes.trans())
                name = shape.text_string[len(MARKER_PREFIX):]
                markers.setdefault(name, []).append(db.Point(text.x, text.y))
            shapes.next()
        return markers


def tightest_hole(taps, point):
    """Return the tap polygon and the hole of least area that holds the point, or None."""
    best = None
    for polygon in taps.each():
        for number in range(polygon.holes()):
            hole = db.Polygon(list(polygon.each_point_hole(number)))
            if hole.inside(point) and (best is None or hole.area() < best[1].area()):
                best = (polygon, hole)
    return best


def bare_sides(polygon, hole, contacts):
    """Sides of the hole with no contact in the tap polygon beside them.

    A contact counts for a side when it lies wholly on the tap polygon, beyond that side of the
    hole's bounding box, and its centre lies within the hole's span along the side.
    """
    box = hole.bbox()
    found = set()
    for contact in contacts.inside(db.Region(polygon)).each():
        centre = contact.bbox().center()
        if box.bottom <= centre.y <= box.top:
            if centre.x < box.left:
                found.add("left")
            elif centre.x > box.right:
                found.add("right")
        if box.left <= centre.x <= box.right:
            if centre.y < box.bottom:
                found.add("bottom")
            elif centre.y > box.top:
                found.add("top")
    return [side for side in SIDES if side not in found]


def join(words):
    return words[0] if len(words) == 1 else ", ".join(words[:-1]) + " and " + words[-1]


def judge(group, shapes):
    """Judge one group and return (passed, message).

    A group passes when all of these hold:

    (a) its marker, a text 'group:NAME' on the kit's TEXT layer, is found exactly once in the cell
        or its sub-cells;
    (b) the merged tap region of the group's kind has a polygon with a hole that holds the marker.
        The ptap region is Activ under pSD and outside NWell, the ntap region is Activ inside
        NWell without pSD, and GatPoly is cut out of both. Of several such holes, the one of least
        area is the group's ring;
    (c) the ring carries at least one Cont on each of its four sides, so that every side is tied
        to its supply through Metal1 and not only through the tap diffusion around a corner;
    (d) the number of transistor channels (GatPoly over Activ) wholly inside the hole equals the
        group's gates. A ring around part of the group holds too few, and a hole shared with
        another group holds too many.

    When no ring of the group's kind closes around the marker but one of the other kind does, the
    message names the kind found.
    """
    points = shapes.markers.get(group.name, [])
    if not points:
        return False, f"group {group.name} missing from the GDS"
    if len(points) > 1:
        return False, f"group {group.name} marked {len(points)} times in the GDS"
    point = points[0]

    # Find the ring of the required kind, else name the other kind
    found = tightest_hole(shapes.taps[group.ring], point)
    if found is None:
        other = KINDS[1 - KINDS.index(group.ring)]
        if tightest_hole(shapes.taps[other], point) is not None:
            return False, f"ring is {other}, needs {group.ring}"
        return False, f"no closed {group.ring} ring around the group"
    polygon, hole = found

    # Check the contacts and count the channels inside
    problems = []
    bare = bare_sides(polygon, hole, shapes.contacts)
    if bare:
        problems.append(f"no contact on its {join(bare)} side" + ("s" if len(bare) > 1 else ""))
    count = shapes.channels.inside(db.Region(hole)).count()
    if count != group.gates:
        problems.append(f"{count} gates inside, {group.gates} listed")
    if problems:
        return False, f"closed {group.ring} ring, but " + " and ".join(problems)
    return True, f"closed {group.ring} ring, {count} gates inside"


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python -m cunning.analysis.rings",
        description="Check that every listed device group has a closed tap ring of its kind around it.",
        epilog=textwrap.dedent(judge.__doc__.split("\n\n", 1)[1]),
        formatter_class=argparse.RawDescriptionHelpFormatter,
    )
    parser.add_argument("gds", help="layout to check")
    parser.add_argument("rings", help="rings table with one [[group]] per device group")
    parser.add_argument("--cell", help="check only the groups of this cell")
    arguments = parser.parse_args(argv)

    try:
        # Read the groups and the layout
        groups = read_groups(arguments.rings)
        if arguments.cell is not None:
            groups = [group for group in groups if group.cell == arguments.cell]
            if not groups:
                raise RingError(f"{arguments.rings}: no group of cell {arguments.cell}")
        layout = read_layout(arguments.gds)
        cells = {}
        for group in groups:
            if group.cell not in cells:
                cell = layout.cell(group.cell)
                if cell is None:
                    raise RingError(f"{arguments.gds}: no cell {group.cell}")
                cells[group.cell] = CellShapes(layout, cell)
    except (RingError, kit.KitError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 2

    # Judge each group
    failed = 0
    for group in groups:
        passed, message = judge(group, cells[group.cell])
        where = group.cell if message.startswith("group ") else f"{group.cell} {group.name}"
        print(f"{where}: {message}")
        failed += not passed
    noun = "group" if len(groups) == 1 else "groups"
    if failed:
        print(f"rings: FAIL, {failed} of {len(groups)} {noun}")
        return 1
    print(f"rings: {len(groups)} {noun}, all closed")
    return 0


if __name__ == "__main__":
    sys.exit(main())
