"""Guard-ring rule on drawn rings, bad input, the transmitter's table and the primitives' table"""

import importlib.util
import os
import re
import subprocess
import sys
import tomllib
from pathlib import Path

import klayout.db as db
import pytest

from cunning import kit
from cunning.analysis import rings
from cunning.layout import MARKER_LAYER, MARKER_PREFIX

ROOT = Path(__file__).resolve().parents[1]
CELL = "block"
PRIMITIVE_TABLE = ROOT / "design/primitives/rings.toml"

# Drawn sizes, in nm
FINGER_L = 130
FINGER_PITCH = 500
ACTIVE_W = 1000
ACTIVE_OVER_POLY = 300
POLY_OVER_ACTIVE = 180
RING_CLEAR = 600
RING_WIDTH = 300
CONTACT = 160
CONTACT_PITCH = 400
SELECT_OVER_TAP = 100
WELL_OVER_RING = 400


class Drawing:
    """A layout of one top cell, drawn on the kit's layers."""

    def __init__(self):
        self.layout = db.Layout()
        self.layout.dbu = kit.DBU
        self.top = self.layout.create_cell(CELL)

    def box(self, name, x1, y1, x2, y2, cell=None):
        index = self.layout.layer(*kit.layer(name))
        (cell or self.top).shapes(index).insert(db.Box(x1, y1, x2, y2))

    def devices(self, kind, x, gates, cell=None):
        """Draw one active strip with gates poly fingers from x; return the strip's box and its first channel's centre."""
        width = 2 * ACTIVE_OVER_POLY + gates * FINGER_L + (gates - 1) * (FINGER_PITCH - FINGER_L)
        self.box("Activ", x, 0, x + width, ACTIVE_W, cell)
        for k in range(gates):
            left = x + ACTIVE_OVER_POLY + k * FINGER_PITCH
            self.box("GatPoly", left, -POLY_OVER_ACTIVE, left + FINGER_L, ACTIVE_W + POLY_OVER_ACTIVE, cell)
        if kind == "pmos":
            self.box("pSD", x - 300, -300, x + width + 300, ACTIVE_W + 300, cell)
        centre = db.Point(x + ACTIVE_OVER_POLY + FINGER_L // 2, ACTIVE_W // 2)
        return db.Box(x, -POLY_OVER_ACTIVE, x + width, ACTIVE_W + POLY_OVER_ACTIVE), centre

    def marker(self, name, point, cell=None):
        index = self.layout.layer(*kit.layer(MARKER_LAYER))
        (cell or self.top).shapes(index).insert(db.Text(MARKER_PREFIX + name, db.Trans(point.x, point.y)))

    def ring(self, kind, inner, missing=None, gap=0, contacts=("left", "bottom", "right", "top"), single=False):
        """Draw a tap ring of four boxes around the box inner, at the ring clearance.

        missing leaves out one side; gap cuts the top side in its middle; contacts names the sides
        that carry contacts, every contact pitch or, with single, one in the middle.
        """
        left, bottom = inner.left - RING_CLEAR, inner.bottom - RING_CLEAR
        right, top = inner.right + RING_CLEAR, inner.top + RING_CLEAR
        w = RING_WIDTH
        middle = (left + right) // 2
        sides = {
            "bottom": [(left - w, bottom - w, right + w, bottom)],
            "top": [(left - w, top, right + w, top + w)],
            "left": [(left - w, bottom, left, top)],
            "right": [(right, bottom, right + w, top)],
        }
        if gap:
            sides["top"] = [(left - w, top, middle - gap // 2, top + w), (middle + gap - gap // 2, top, right + w, top + w)]
        if missing:
            del sides[missing]

        # Tap and its select or well
        for pieces in sides.values():
            for x1, y1, x2, y2 in pieces:
                self.box("Activ", x1, y1, x2, y2)
                self.box("Metal1", x1, y1, x2, y2)
                if kind == "ptap":
                    grow = SELECT_OVER_TAP
                    self.box("pSD", x1 - grow, y1 - grow, x2 + grow, y2 + grow)
        if kind == "ntap":
            grow = WELL_OVER_RING
            self.box("NWell", left - w - grow, bottom - w - grow, right + w + grow, top + w + grow)

        # Contacts along the middle of each side, none over a gap
        half = CONTACT // 2
        centres = {
            "bottom": [(x, bottom - w // 2) for x in self.steps(left, right, single)],
            "top": [(x, top + w // 2) for x in self.steps(left, right, single)],
            "left": [(left - w // 2, y) for y in self.steps(bottom, top, single)],
            "right": [(right + w // 2, y) for y in self.steps(bottom, top, single)],
        }
        for side in contacts:
            if side not in sides:
                continue
            for x, y in centres[side]:
                if side == "top" and gap and abs(x - middle) < gap // 2 + half + 100:
                    continue
                self.box("Cont", x - half, y - half, x + half, y + half)

    @staticmethod
    def steps(low, high, single):
        if single:
            return [(low + high) // 2 // 5 * 5]
        return list(range(low + CONTACT_PITCH // 2, high - CONTACT_PITCH // 2 + 1, CONTACT_PITCH))

    def write(self, path):
        self.layout.write(str(path))
        return path


def group(drawing, name, kind, gates, x=0, ring=None, **options):
    """Draw a group of one device strip with its marker, and a ring of kind ring around it."""
    device = "nmos" if kind == "ptap" else "pmos"
    box, centre = drawing.devices(device, x, gates)
    drawing.marker(name, centre)
    if ring is not None:
        drawing.ring(ring, box, **options)
    return box


def table(*entries):
    lines = []
    for cell, name, ring, gates in entries:
        lines += ["[[group]]", f'cell = "{cell}"', f'name = "{name}"', f'ring = "{ring}"', f"gates = {gates}", ""]
    return "\n".join(lines)


def check(tmp_path, capsys, drawing, text, *extra):
    gds = drawing.write(tmp_path / "block.gds")
    toml = tmp_path / "rings.toml"
    toml.write_text(text)
    status = rings.main([str(gds), str(toml), *extra])
    captured = capsys.readouterr()
    print(captured.out, captured.err)
    return status, captured.out.splitlines(), captured.err


def command(*arguments, env=None):
    return subprocess.run([sys.executable, "-m", "cunning.analysis.rings", *map(str, arguments)],
                          capture_output=True, text=True, cwd=ROOT, env=env, timeout=120)


# Clean rings
@pytest.mark.parametrize("kind, gates", [("ptap", 3), ("ntap", 2), ("ptap", 1)])
def test_clean_ring_passes(tmp_path, capsys, kind, gates):
    drawing = Drawing()
    group(drawing, "amp", kind, gates, ring=kind)
    status, lines, _ = check(tmp_path, capsys, drawing, table((CELL, "amp", kind, gates)))
    assert status == 0
    assert lines == [f"{CELL} amp: closed {kind} ring, {gates} gates inside", "rings: 1 group, all closed"]


def test_one_contact_a_side_is_enough(tmp_path, capsys):
    drawing = Drawing()
    group(drawing, "amp", "ptap", 3, ring="ptap", single=True)
    status, lines, _ = check(tmp_path, capsys, drawing, table((CELL, "amp", "ptap", 3)))
    assert status == 0
    assert lines[0] == f"{CELL} amp: closed ptap ring, 3 gates inside"


def test_devices_in_a_sub_cell_are_counted(tmp_path, capsys):
    drawing = Drawing()
    device = drawing.layout.create_cell("nmos")
    box, centre = drawing.devices("nmos", 0, 4, cell=device)
    drawing.top.insert(db.CellInstArray(device.cell_index(), db.Trans(0, 0)))
    drawing.marker("amp", centre)
    drawing.ring("ptap", box)
    status, lines, _ = check(tmp_path, capsys, drawing, table((CELL, "amp", "ptap", 4)))
    assert status == 0
    assert lines[0] == f"{CELL} amp: closed ptap ring, 4 gates inside"


def test_marker_in_a_sub_cell_is_found(tmp_path, capsys):
    drawing = Drawing()
    holder = drawing.layout.create_cell("holder")
    box, centre = drawing.devices("nmos", 0, 2)
    drawing.marker("amp", centre - db.Vector(1000, 0), cell=holder)
    drawing.top.insert(db.CellInstArray(holder.cell_index(), db.Trans(1000, 0)))
    drawing.ring("ptap", box)
    status, lines, _ = check(tmp_path, capsys, drawing, table((CELL, "amp", "ptap", 2)))
    assert status == 0


# Open rings
@pytest.mark.parametrize("side", ["left", "bottom", "right", "top"])
def test_ring_with_a_side_missing_fails(tmp_path, capsys, side):
    drawing = Drawing()
    group(drawing, "amp", "ptap", 3, ring="ptap", missing=side)
    status, lines, _ = check(tmp_path, capsys, drawing, table((CELL, "amp", "ptap", 3)))
    assert status == 1
    assert lines == [f"{CELL} amp: no closed ptap ring around the group", "rings: FAIL, 1 of 1 group"]


@pytest.mark.parametrize("kind", ["ptap", "ntap"])
@pytest.mark.parametrize("gap", [CONTACT_PITCH, 5])
def test_ring_with_a_gap_fails(tmp_path, capsys, kind, gap):
    drawing = Drawing()
    group(drawing, "amp", kind, 3, ring=kind, gap=gap)
    status, lines, _ = check(tmp_path, capsys, drawing, table((CELL, "amp", kind, 3)))
    assert status == 1
    assert lines[0] == f"{CELL} amp: no closed {kind} ring around the group"


def test_tap_without_select_is_no_ptap_ring(tmp_path, capsys):
    drawing = Drawing()
    group(drawing, "amp", "ptap", 3, ring="ptap")
    drawing.top.shapes(drawing.layout.layer(*kit.layer("pSD"))).clear()
    status, lines, _ = check(tmp_path, capsys, drawing, table((CELL, "amp", "ptap", 3)))
    assert status == 1
    assert lines[0] == f"{CELL} amp: no closed ptap ring around the group"


# Wrong kind
@pytest.mark.parametrize("kind, drawn", [("ptap", "ntap"), ("ntap", "ptap")])
def test_ring_of_the_wrong_kind_fails(tmp_path, capsys, kind, drawn):
    drawing = Drawing()
    group(drawing, "amp", kind, 3, ring=drawn)
    status, lines, _ = check(tmp_path, capsys, drawing, table((CELL, "amp", kind, 3)))
    assert status == 1
    assert lines[0] == f"{CELL} amp: ring is {drawn}, needs {kind}"


# Contacts
@pytest.mark.parametrize("side", ["left", "bottom", "right", "top"])
def test_ring_side_without_contacts_fails(tmp_path, capsys, side):
    drawing = Drawing()
    others = tuple(name for name in rings.SIDES if name != side)
    group(drawing, "amp", "ptap", 3, ring="ptap", contacts=others)
    status, lines, _ = check(tmp_path, capsys, drawing, table((CELL, "amp", "ptap", 3)))
    assert status == 1
    assert lines[0] == f"{CELL} amp: closed ptap ring, but no contact on its {side} side"


def test_ring_without_contacts_fails(tmp_path, capsys):
    drawing = Drawing()
    group(drawing, "amp", "ntap", 2, ring="ntap", contacts=())
    status, lines, _ = check(tmp_path, capsys, drawing, table((CELL, "amp", "ntap", 2)))
    assert status == 1
    assert lines[0] == f"{CELL} amp: closed ntap ring, but no contact on its left, bottom, right and top sides"


# Gates inside the ring
def test_ring_around_part_of_the_group_fails(tmp_path, capsys):
    drawing = Drawing()
    box = group(drawing, "amp", "ptap", 3, ring="ptap")
    drawing.devices("nmos", box.right + 3000, 1)
    status, lines, _ = check(tmp_path, capsys, drawing, table((CELL, "amp", "ptap", 4)))
    assert status == 1
    assert lines[0] == f"{CELL} amp: closed ptap ring, but 3 gates inside, 4 listed"


def test_ring_shared_with_another_group_fails(tmp_path, capsys):
    drawing = Drawing()
    first = group(drawing, "amp", "ptap", 3)
    second = group(drawing, "bias", "ptap", 2, x=first.right + 1000)
    drawing.ring("ptap", first + second)
    text = table((CELL, "amp", "ptap", 3), (CELL, "bias", "ptap", 2))
    status, lines, _ = check(tmp_path, capsys, drawing, text)
    assert status == 1
    assert lines == [
        f"{CELL} amp: closed ptap ring, but 5 gates inside, 3 listed",
        f"{CELL} bias: closed ptap ring, but 5 gates inside, 2 listed",
        "rings: FAIL, 2 of 2 groups",
    ]


@pytest.mark.parametrize("listed", [2, 4])
def test_gate_count_off_by_one_fails(tmp_path, capsys, listed):
    drawing = Drawing()
    group(drawing, "amp", "ptap", 3, ring="ptap")
    status, lines, _ = check(tmp_path, capsys, drawing, table((CELL, "amp", "ptap", listed)))
    assert status == 1
    assert lines[0] == f"{CELL} amp: closed ptap ring, but 3 gates inside, {listed} listed"


def test_failure_reports_every_problem(tmp_path, capsys):
    drawing = Drawing()
    group(drawing, "amp", "ptap", 3, ring="ptap", contacts=("left", "right"))
    status, lines, _ = check(tmp_path, capsys, drawing, table((CELL, "amp", "ptap", 2)))
    assert status == 1
    assert lines[0] == f"{CELL} amp: closed ptap ring, but no contact on its bottom and top sides and 3 gates inside, 2 listed"


# Nested rings: the least hole around the marker is the group's ring
@pytest.mark.parametrize("order", ["inner first", "outer first"])
def test_nested_rings_take_the_inner_hole(tmp_path, capsys, order):
    drawing = Drawing()
    box, centre = drawing.devices("nmos", 0, 2)
    drawing.marker("amp", centre)
    extra, _ = drawing.devices("nmos", box.right + 2 * RING_CLEAR + RING_WIDTH + 1000, 1)
    outer = (box + extra).enlarged(RING_CLEAR + RING_WIDTH + 400, RING_CLEAR + RING_WIDTH + 400)
    rings_in_order = [box, outer] if order == "inner first" else [outer, box]
    for inner in rings_in_order:
        drawing.ring("ptap", inner)
    status, lines, _ = check(tmp_path, capsys, drawing, table((CELL, "amp", "ptap", 2)))
    assert status == 0
    assert lines[0] == f"{CELL} amp: closed ptap ring, 2 gates inside"


@pytest.mark.parametrize("order", ["small first", "large first"])
def test_tightest_hole_in_either_order(order):
    small = db.Region(db.Box(-2000, -2000, 2000, 2000)) - db.Region(db.Box(-1000, -1000, 1000, 1000))
    large = db.Region(db.Box(-5000, -5000, 5000, 5000)) - db.Region(db.Box(-4000, -4000, 4000, 4000))
    polygons = [next(iter(small.each())), next(iter(large.each()))]
    if order == "large first":
        polygons.reverse()
    taps = db.Region()
    taps.merged_semantics = False
    for polygon in polygons:
        taps.insert(polygon)
    print(order, [polygon.bbox() for polygon in taps.each()])
    assert next(iter(taps.each())) == polygons[0]
    _, hole = rings.tightest_hole(taps, db.Point(0, 0))
    assert hole.bbox() == db.Box(-1000, -1000, 1000, 1000)


# Markers
def test_group_missing_from_the_gds_fails(tmp_path, capsys):
    drawing = Drawing()
    group(drawing, "amp", "ptap", 3, ring="ptap")
    text = table((CELL, "amp", "ptap", 3), (CELL, "bias", "ntap", 2))
    status, lines, _ = check(tmp_path, capsys, drawing, text)
    assert status == 1
    assert lines == [
        f"{CELL} amp: closed ptap ring, 3 gates inside",
        f"{CELL}: group bias missing from the GDS",
        "rings: FAIL, 1 of 2 groups",
    ]


@pytest.mark.parametrize("listed", ["amp", "bias"])
def test_marked_group_missing_from_the_table_fails(tmp_path, capsys, listed):
    drawing = Drawing()
    first = group(drawing, "amp", "ptap", 3, ring="ptap")
    group(drawing, "bias", "ptap", 2, x=first.right + 3000, ring="ptap")
    other = "bias" if listed == "amp" else "amp"
    gates = {"amp": 3, "bias": 2}
    text = table((CELL, listed, "ptap", gates[listed]))
    status, lines, _ = check(tmp_path, capsys, drawing, text, "--cell", CELL)
    assert status == 1
    assert lines == [
        f"{CELL} {listed}: closed ptap ring, {gates[listed]} gates inside",
        f"{CELL}: group {other} marked in the GDS but not in the table",
        "rings: FAIL, 1 of 2 groups",
    ]


def test_group_marked_twice_fails(tmp_path, capsys):
    drawing = Drawing()
    box = group(drawing, "amp", "ptap", 3, ring="ptap")
    drawing.marker("amp", box.center())
    status, lines, _ = check(tmp_path, capsys, drawing, table((CELL, "amp", "ptap", 3)))
    assert status == 1
    assert lines[0] == f"{CELL}: group amp marked 2 times in the GDS"


@pytest.mark.parametrize("order", [("zeta", "alpha"), ("alpha", "zeta")])
def test_unlisted_groups_are_reported_by_name(tmp_path, capsys, order):
    drawing = Drawing()
    first = group(drawing, "amp", "ptap", 3, ring="ptap")
    for number, name in enumerate(order, 1):
        group(drawing, name, "ptap", 1, x=first.right + number * 4000, ring="ptap")
    status, lines, _ = check(tmp_path, capsys, drawing, table((CELL, "amp", "ptap", 3)))
    assert status == 1
    assert lines[1:] == [
        f"{CELL}: group alpha marked in the GDS but not in the table",
        f"{CELL}: group zeta marked in the GDS but not in the table",
        "rings: FAIL, 2 of 3 groups",
    ]


def test_marked_group_of_an_unlisted_cell_fails(tmp_path, capsys):
    drawing = Drawing()
    group(drawing, "amp", "ptap", 3, ring="ptap")
    text = table(("other", "bias", "ntap", 2))
    status, lines, _ = check(tmp_path, capsys, drawing, text, "--cell", CELL)
    assert status == 1
    assert lines == [f"{CELL}: group amp marked in the GDS but not in the table", "rings: FAIL, 1 of 1 group"]


def test_unlisted_cell_without_a_marker_fails(tmp_path, capsys):
    drawing = Drawing()
    box, _ = drawing.devices("nmos", 0, 3)
    drawing.ring("ptap", box)
    text = table(("other", "bias", "ntap", 2))
    status, lines, _ = check(tmp_path, capsys, drawing, text, "--cell", CELL)
    assert status == 1
    assert lines == [f"{CELL}: no group marked in the GDS or listed in the table", "rings: FAIL, 1 cell"]


@pytest.mark.parametrize("marked", [False, True])
def test_unlisted_top_cell_fails_without_the_cell_option(tmp_path, capsys, marked):
    drawing = Drawing()
    group(drawing, "amp", "ptap", 3, ring="ptap")
    spare = drawing.layout.create_cell("spare")
    drawing.box("Metal1", 0, 0, 1000, 1000, cell=spare)
    if marked:
        drawing.marker("bias", db.Point(500, 500), cell=spare)
    status, lines, _ = check(tmp_path, capsys, drawing, table((CELL, "amp", "ptap", 3)))
    assert status == 1
    if marked:
        assert lines[1:] == ["spare: group bias marked in the GDS but not in the table", "rings: FAIL, 1 of 2 groups"]
    else:
        assert lines[1:] == ["spare: no group marked in the GDS or listed in the table", "rings: FAIL, 1 cell"]


# Cells listed with no group
BARE = '[[no_group]]\ncell = "block"\nreason = "capacitors only"\n'


def test_cell_listed_with_no_group_passes(tmp_path, capsys):
    drawing = Drawing()
    drawing.box("Metal1", 0, 0, 5000, 5000)
    status, lines, _ = check(tmp_path, capsys, drawing, BARE)
    assert status == 0
    assert lines == [f"{CELL}: no group, as listed (capacitors only)", "rings: no group, as listed"]


@pytest.mark.parametrize("gates", [1, 3])
def test_cell_listed_with_no_group_but_gates_fails(tmp_path, capsys, gates):
    drawing = Drawing()
    box, _ = drawing.devices("nmos", 0, gates)
    drawing.ring("ptap", box)
    status, lines, _ = check(tmp_path, capsys, drawing, BARE, "--cell", CELL)
    assert status == 1
    assert lines == [f"{CELL}: {gates} gates, but listed with no group (capacitors only)", "rings: FAIL, 1 cell"]


def test_cell_listed_with_no_group_but_a_marker_fails(tmp_path, capsys):
    drawing = Drawing()
    group(drawing, "amp", "ptap", 3, ring="ptap")
    status, lines, _ = check(tmp_path, capsys, drawing, BARE)
    assert status == 1
    assert lines == [f"{CELL}: group amp marked in the GDS but not in the table", "rings: FAIL, 1 of 1 group"]


def test_cell_option_picks_the_groups(tmp_path, capsys):
    drawing = Drawing()
    group(drawing, "amp", "ptap", 3, ring="ptap")
    text = table((CELL, "amp", "ptap", 3), ("nocell", "bias", "ntap", 2))
    status, lines, _ = check(tmp_path, capsys, drawing, text, "--cell", CELL)
    assert status == 0
    assert lines == [f"{CELL} amp: closed ptap ring, 3 gates inside", "rings: 1 group, all closed"]


# Bad input
GOOD = table((CELL, "amp", "ptap", 3))


@pytest.mark.parametrize("text, message", [
    ("[[group]\ncell = ", "not valid TOML"),
    ("", "no [[group]] or [[no_group]] entries"),
    ("[group]\ncell = 'block'\n", "group is not an array of tables"),
    ("no_group = 'block'\n", "no_group is not an array of tables"),
    ("group = [1]\n", "not a table"),
    ("no_group = [1]\n", "no_group 1: not a table"),
    (BARE.replace('reason = "capacitors only"', ""), "missing key reason"),
    (BARE.replace('"capacitors only"', '" "'), "not a name"),
    (BARE + "gates = 0\n", "unknown key gates"),
    (BARE + "\n" + BARE, "listed twice with no group"),
    (GOOD + "\n" + BARE, "listed both with groups and with no group"),
    ("title = 'rings'\n" + GOOD, "unknown key title"),
    (GOOD.replace("gates = 3", "gates = 3\nwidth = 2"), "unknown key width"),
    (GOOD.replace("gates = 3", ""), "missing key gates"),
    (GOOD.replace('ring = "ptap"', 'ring = "ptapp"'), "not one of ptap, ntap"),
    (GOOD.replace("gates = 3", "gates = 0"), "not a whole number"),
    (GOOD.replace("gates = 3", 'gates = "3"'), "not a whole number"),
    (GOOD.replace("gates = 3", "gates = true"), "not a whole number"),
    (GOOD.replace("gates = 3", "gates = 3.0"), "not a whole number"),
    (GOOD.replace('name = "amp"', 'name = ""'), "not a name"),
    (GOOD + "\n" + GOOD, "listed twice"),
])
def test_bad_table_is_refused(tmp_path, capsys, text, message):
    drawing = Drawing()
    group(drawing, "amp", "ptap", 3, ring="ptap")
    status, lines, error = check(tmp_path, capsys, drawing, text)
    assert status == 2
    assert lines == []
    assert message in error


def test_table_that_is_not_text_is_refused(tmp_path, capsys):
    drawing = Drawing()
    group(drawing, "amp", "ptap", 3, ring="ptap")
    gds = drawing.write(tmp_path / "block.gds")
    toml = tmp_path / "rings.toml"
    toml.write_bytes(b"\xff\xfe\x00binary")
    assert rings.main([str(gds), str(toml)]) == 2
    assert "not a text file" in capsys.readouterr().err


def good_gds(tmp_path):
    drawing = Drawing()
    group(drawing, "amp", "ptap", 3, ring="ptap")
    return drawing.write(tmp_path / "good.gds")


@pytest.mark.parametrize("content, message", [
    (None, "cannot read"),
    (b"", "not a GDS file"),
    (b"this is a text file, not a layout\n", "not a GDS file"),
    ("half", "cannot read the GDS"),
    (b"\x00\x06\x00\x02\x02\x58" + b"\x7f" * 64, "cannot read the GDS"),
])
def test_bad_gds_is_refused(tmp_path, capsys, content, message):
    toml = tmp_path / "rings.toml"
    toml.write_text(GOOD)
    gds = tmp_path / "block.gds"
    if content == "half":
        whole = good_gds(tmp_path).read_bytes()
        gds.write_bytes(whole[: len(whole) // 2])
    elif content is not None:
        gds.write_bytes(content)
    assert rings.main([str(gds), str(toml)]) == 2
    captured = capsys.readouterr()
    print(captured.err)
    assert captured.out == ""
    assert message in captured.err


def test_cell_missing_from_the_gds_is_refused(tmp_path, capsys):
    gds = good_gds(tmp_path)
    toml = tmp_path / "rings.toml"
    toml.write_text(table(("nocell", "amp", "ptap", 3)))
    assert rings.main([str(gds), str(toml)]) == 2
    assert "no cell nocell" in capsys.readouterr().err


def test_cell_option_for_a_cell_missing_from_the_gds_is_refused(tmp_path, capsys):
    gds = good_gds(tmp_path)
    toml = tmp_path / "rings.toml"
    toml.write_text(GOOD)
    assert rings.main([str(gds), str(toml), "--cell", "nocell"]) == 2
    assert "no cell nocell" in capsys.readouterr().err


# Command line
def test_command_line_passes_and_fails(tmp_path):
    gds = good_gds(tmp_path)
    toml = tmp_path / "rings.toml"
    toml.write_text(GOOD)
    result = command(gds, toml)
    print(result.stdout, result.stderr)
    assert result.returncode == 0
    assert result.stdout.splitlines()[-1] == "rings: 1 group, all closed"
    toml.write_text(table((CELL, "amp", "ntap", 3)))
    result = command(gds, toml)
    print(result.stdout, result.stderr)
    assert result.returncode == 1
    assert result.stdout.splitlines() == [f"{CELL} amp: ring is ptap, needs ntap", "rings: FAIL, 1 of 1 group"]


@pytest.mark.parametrize("case", ["garbled table", "missing table", "missing gds", "not a gds"])
def test_command_line_refuses_bad_input(tmp_path, case):
    gds = good_gds(tmp_path)
    toml = tmp_path / "rings.toml"
    toml.write_text(GOOD)
    if case == "garbled table":
        toml.write_text("[[group]\ncell = ")
    elif case == "missing table":
        toml.unlink()
    elif case == "missing gds":
        gds.unlink()
    else:
        gds.write_text("not a layout\n")
    result = command(gds, toml)
    print(case, result.returncode, result.stderr)
    assert result.returncode == 2
    assert result.stdout == ""
    assert result.stderr.startswith("error: ")


def test_command_line_refuses_a_missing_kit(tmp_path):
    gds = good_gds(tmp_path)
    toml = tmp_path / "rings.toml"
    toml.write_text(GOOD)
    result = command(gds, toml, env={**os.environ, "PDK_ROOT": str(tmp_path / "nokit")})
    print(result.stderr)
    assert result.returncode == 2
    assert "kit file missing" in result.stderr


# The table against the layout generators of every cell with rings
def load(name):
    spec = importlib.util.spec_from_file_location(name, ROOT / f"design/uwb_tx/{name}.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def test_ring_table_matches_the_generators():
    lines, pulse, reference = load("delay_line_layout"), load("pulse_gen_layout"), load("bias_ref_layout")
    sizes = tomllib.loads((ROOT / "design/uwb_tx/sizes.toml").read_text())
    built = [lines.cell(sizes, kind) for kind in lines.CODED] + [pulse.gate_cell(sizes), pulse.buffer_cell(sizes),
                                                               pulse.lobe_cell(sizes), pulse.bias_cell(sizes),
                                                               reference.cell()]

    # Resistor groups carry no marker, because the ring script counts transistor channels
    drawn = [(cell.name, group.name, group.ring, sum(dev.ng for dev in group.devices))
             for cell in built for group in cell.groups() if not group.resistive]
    listed = [(group.cell, group.name, group.ring, group.gates)
              for group in rings.read_groups(ROOT / "design/uwb_tx/rings.toml")]
    for row in drawn:
        print("generator", *row)
    assert sorted(listed) == sorted(drawn)


# The primitives, drawn by the command line with the Makefile's commands, against their table
PRIMITIVE_LINES = {
    "mirror_1x4": ["mirror_1x4 mirror: closed ptap ring, 7 gates inside", "rings: 1 group, all closed"],
    "pair_w4_f8": ["pair_w4_f8 pair: closed ptap ring, 16 gates inside", "rings: 1 group, all closed"],
    "idac_4b": ["idac_4b dac: closed ptap ring, 33 gates inside", "rings: 1 group, all closed"],
    "capbank_4": ["capbank_4: no group, as listed (MIM capacitors only, no transistor)", "rings: no group, as listed"],
}
UNLISTED_LINES = {
    "mirror_1x4": "mirror_1x4: group mirror marked in the GDS but not in the table",
    "pair_w4_f8": "pair_w4_f8: group pair marked in the GDS but not in the table",
    "idac_4b": "idac_4b: group dac marked in the GDS but not in the table",
    "capbank_4": "capbank_4: no group marked in the GDS or listed in the table",
}


@pytest.fixture(scope="module")
def primitives(tmp_path_factory):
    """Draw every primitive of the Makefile into a folder of its own and return the folder."""
    makefile = (ROOT / "Makefile").read_text()
    commands = dict(re.findall(r"^COMMAND_(\w+) := (.+)$", makefile, re.MULTILINE))
    listed = re.search(r"^PRIMITIVES := (.+)$", makefile, re.MULTILINE)
    assert listed and sorted(listed.group(1).split()) == sorted(commands) == sorted(PRIMITIVE_LINES)
    folder = tmp_path_factory.mktemp("primitives")
    environment = dict(os.environ, PYTHONPATH=str(ROOT / "src"))
    for name, arguments in commands.items():
        print(f"drawing {name}: {arguments}")
        result = subprocess.run([sys.executable, "-m", "cunning", *arguments.split(), "-o", f"{name}.gds"],
                                cwd=folder, env=environment, capture_output=True, text=True, timeout=300)
        print(result.stderr)
        assert result.returncode == 0
    return folder


def without_cell(name):
    """Return the primitives' table text without the entries of one cell."""
    groups, bare = rings.read_table(PRIMITIVE_TABLE)
    text = table(*[(group.cell, group.name, group.ring, group.gates) for group in groups if group.cell != name])
    for cell, reason in bare.items():
        if cell != name:
            text += f'\n[[no_group]]\ncell = "{cell}"\nreason = "{reason}"\n'
    return text


@pytest.mark.parametrize("name", sorted(PRIMITIVE_LINES))
def test_primitive_passes_with_its_table(primitives, name):
    result = command(primitives / f"{name}.gds", PRIMITIVE_TABLE, "--cell", name)
    print(result.stdout, result.stderr)
    assert result.returncode == 0
    assert result.stdout.splitlines() == PRIMITIVE_LINES[name]


@pytest.mark.parametrize("name", sorted(PRIMITIVE_LINES))
def test_primitive_without_its_entry_fails(primitives, tmp_path, capsys, name):
    toml = tmp_path / "rings.toml"
    toml.write_text(without_cell(name))
    status = rings.main([str(primitives / f"{name}.gds"), str(toml), "--cell", name])
    lines = capsys.readouterr().out.splitlines()
    print(lines)
    assert status == 1
    assert lines[0] == UNLISTED_LINES[name]
    assert lines[-1].startswith("rings: FAIL, 1 ")


@pytest.mark.parametrize("case", ["missing", "garbled", "cut short", "unknown ring"])
def test_bad_primitive_table_fails(primitives, tmp_path, case):
    toml = tmp_path / "rings.toml"
    text = PRIMITIVE_TABLE.read_text()
    if case == "garbled":
        toml.write_text(text.replace("[[group]]", "[[group]", 1))
    elif case == "cut short":
        toml.write_text(text[: text.index("gates = 7")])
    elif case == "unknown ring":
        toml.write_text(text.replace('ring = "ptap"', 'ring = "tap"', 1))
    result = command(primitives / "mirror_1x4.gds", toml, "--cell", "mirror_1x4")
    print(case, result.returncode, result.stderr)
    assert result.returncode == 2
    assert result.stdout == ""
    assert result.stderr.startswith("error: ")
