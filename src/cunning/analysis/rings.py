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
BARE_KEYS = {"cell": str, "reason": str}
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


def check_entry(entry, keys, where):
    if not isinstance(entry, dict):
        raise RingError(f"{where}: not a table")
    unknown = sorted(set(entry) - set(keys))
    if unknown:
        raise RingError(f"{where}: unknown key {', '.join(unknown)}")
    missing = [key for key in keys if key not in entry]
    if missing:
        raise RingError(f"{where}: missing key {', '.join(missing)}")
    for key, kind in keys.items():
        value = entry[key]
        if kind is int and (isinstance(value, bool) or not isinstance(value, int) or value < 1):
            raise RingError(f"{where}: {key} = {value!r} is not a whole number of at least 1")
        if kind is str and (not isinstance(value, str) or not value.strip()):
            raise RingError(f"{where}: {key} = {value!r} is not a name")


def read_groups(path):
    """Return the [[group]] entries of a rings table, in file order."""
    return read_table(path)[0]


def read_table(path):
    """Return the [[group]] entries of a rings table and its cells listed with no group.

    The cells come as a map from name to the reason given in their [[no_group]] entry.
    """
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
    unknown = sorted(set(table) - {"group", "no_group"})
    if unknown:
        raise RingError(f"{path}: unknown key {', '.join(unknown)}")
    entries, bare_entries = table.get("group", []), table.get("no_group", [])
    for key, value in (("group", entries), ("no_group", bare_entries)):
        if not isinstance(value, list):
            raise RingError(f"{path}: {key} is not an array of tables")
    if not entries + bare_entries:
        raise RingError(f"{path}: no [[group]] or [[no_group]] entries")
    groups = []
    for number, entry in enumerate(entries, 1):
        where = f"{path}: group {number}"
        check_entry(entry, KEYS, where)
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

    # Read the cells without a group, each listed once and never with groups
    bare = {}
    for number, entry in enumerate(bare_entries, 1):
        check_entry(entry, BARE_KEYS, f"{path}: no_group {number}")
        cell = entry["cell"]
        if cell in bare:
            raise RingError(f"{path}: cell {cell} listed twice with no group")
        if any(group.cell == cell for group in groups):
            raise RingError(f"{path}: cell {cell} listed both with groups and with no group")
        bare[cell] = entry["reason"].strip()
    return groups, bare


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


def judge_cell(cell, groups, shapes, reason):
    """Judge what the table leaves out of one cell and return a list of (passed, line, is_group).

    Every group marked in a checked cell must be listed in the table. A cell with no marked group
    must be listed under [[no_group]] with its reason, and it passes only when it holds no
    transistor channel either. The cells checked are the one named by --cell or, without it,
    every cell of the table and every top cell of the GDS.
    """
    results = []
    listed = {group.name for group in groups}
    for name in sorted(set(shapes.markers) - listed):
        results.append((False, f"{cell}: group {name} marked in the GDS but not in the table", True))
    if groups or shapes.markers:
        return results
    if reason is None:
        return [(False, f"{cell}: no group marked in the GDS or listed in the table", False)]
    count = shapes.channels.count()
    if count:
        return [(False, f"{cell}: {count} gates, but listed with no group ({reason})", False)]
    return [(True, f"{cell}: no group, as listed ({reason})", False)]


def summary(failed_groups, total_groups, failed_cells):
    noun = "group" if total_groups == 1 else "groups"
    if not failed_groups and not failed_cells:
        if not total_groups:
            return "rings: no group, as listed"
        return f"rings: {total_groups} {noun}, all closed"
    parts = []
    if failed_groups:
        parts.append(f"{failed_groups} of {total_groups} {noun}")
    if failed_cells:
        parts.append(f"{failed_cells} cell" + ("s" if failed_cells > 1 else ""))
    return "rings: FAIL, " + " and ".join(parts)


def main(argv=None):
    rules = [textwrap.dedent(function.__doc__.split("\n\n", 1)[1]) for function in (judge, judge_cell)]
    parser = argparse.ArgumentParser(
        prog="python -m cunning.analysis.rings",
        description="Check that every device group has a closed tap ring of its kind around it.",
        epilog="\n".join(rules),
        formatter_class=argparse.RawDescriptionHelpFormatter,
    )
    parser.add_argument("gds", help="layout to check")
    parser.add_argument("rings", help="rings table of [[group]] and [[no_group]] entries")
    parser.add_argument("--cell", help="check only this cell")
    arguments = parser.parse_args(argv)

    try:
        # Read the groups and the layout
        groups, bare = read_table(arguments.rings)
        layout = read_layout(arguments.gds)
        if arguments.cell is not None:
            names = [arguments.cell]
        else:
            names = list(dict.fromkeys([group.cell for group in groups] + list(bare)))
            tops = [layout.cell(index).name for index in layout.each_top_cell()]
            names += [name for name in tops if name not in names]
        cells = {}
        for name in names:
            cell = layout.cell(name)
            if cell is None:
                raise RingError(f"{arguments.gds}: no cell {name}")
            cells[name] = CellShapes(layout, cell)
        groups = [group for group in groups if group.cell in cells]
    except (RingError, kit.KitError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 2

    # Judge each listed group
    failed_groups, total_groups, failed_cells = 0, len(groups), 0
    for group in groups:
        passed, message = judge(group, cells[group.cell])
        where = group.cell if message.startswith("group ") else f"{group.cell} {group.name}"
        print(f"{where}: {message}")
        failed_groups += not passed

    # Judge what the table leaves out of each cell
    for name, shapes in cells.items():
        own = [group for group in groups if group.cell == name]
        for passed, line, is_group in judge_cell(name, own, shapes, bare.get(name)):
            print(line)
            total_groups += is_group
            failed_groups += is_group and not passed
            failed_cells += not is_group and not passed

    print(summary(failed_groups, total_groups, failed_cells))
    return 1 if failed_groups or failed_cells else 0


if __name__ == "__main__":
    sys.exit(main())
