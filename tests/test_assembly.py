"""Assembly of built cells: columns, tracks, net checks and a drawn pair"""

import os
import subprocess
from dataclasses import dataclass
from pathlib import Path

import klayout.db as db
import pytest

from cunning import assembly, kit
from cunning.assembly import COLUMN_PITCH, VIA_HALF, WIRE, Assembly, Instance
from cunning.layout import LayoutError

ROOT = Path(__file__).resolve().parents[1]


# Stand-ins for a built cell

@dataclass
class Box:
    left: int
    bottom: int
    right: int
    top: int


class Top:
    def __init__(self, box):
        self.box = box

    def bbox(self):
        return self.box


class FakeCell:
    """Ports with a Metal3 track each, a span and a height, and a stage region up to start."""

    def __init__(self, name, spans, start=0, box=Box(0, 0, 20000, 10000)):
        self.name = name
        self.ports = list(spans)
        self.span_table = dict(spans)
        self.start = start
        self.top_cell = Top(box)

    def spans(self, region):
        assert region == "main"
        return self.span_table

    def main_start(self):
        return self.start

    def track_y(self, region, net):
        return 2000 + 520 * self.ports.index(net)


def chain(first, second):
    return [
        Instance("first", first, {"a": "in", "b": "mid", "vdd": "vdd"}),
        Instance("second", second, {"a": "mid", "b": "out", "vdd": "vdd"}),
    ]


SPANS = {"a": (1000, 3000), "b": (6000, 9000), "vdd": (0, 19000)}


# Column choice

def test_columns_stay_right_of_the_stage_region():
    spans = {"x": (0, 12000), "y": (0, 12000), "z": (4000, 12000)}
    columns = assembly.choose_columns(spans, 5000)
    print("columns", columns)
    assert all(x - WIRE // 2 >= 5000 for x in columns.values())
    xs = sorted(columns.values())
    assert all(b - a >= COLUMN_PITCH for a, b in zip(xs, xs[1:]))


def test_port_left_of_the_main_start_takes_the_column_nearest_to_it():
    columns = assembly.choose_columns({"in": (1000, 1800), "out": (1480, 2280)}, 5000)
    print("columns", columns)
    assert columns["out"] == 2280 - VIA_HALF
    assert columns["in"] <= columns["out"] - COLUMN_PITCH
    assert columns["in"] >= 1000 + VIA_HALF


def test_short_span_is_served_before_a_long_one():
    columns = assembly.choose_columns({"long": (0, 5000), "short": (0, 700)}, 0)
    print("columns", columns)
    assert columns["short"] == VIA_HALF
    assert columns["long"] == VIA_HALF + COLUMN_PITCH


def test_columns_stay_on_the_grid():
    columns = assembly.choose_columns({"x": (3, 2001), "y": (7, 2003)}, 1)
    print("columns", columns)
    assert all(x % 5 == 0 for x in columns.values())


def test_column_of_the_same_net_in_the_other_row_keeps_the_pad_pitch():
    blocked = [(2000, "code")]
    same = assembly.choose_columns({"c": (2000, 6000)}, 0, blocked=blocked, nets={"c": "code"})
    other = assembly.choose_columns({"c": (2000, 6000)}, 0, blocked=blocked, nets={"c": "else"})
    print("same net", same, "other net", other, "pitches", COLUMN_PITCH, assembly.PAD_PITCH)
    assert assembly.PAD_PITCH > COLUMN_PITCH
    assert same["c"] - 2000 >= assembly.PAD_PITCH
    assert other["c"] - 2000 == COLUMN_PITCH


def test_span_too_short_for_a_via_is_refused():
    with pytest.raises(LayoutError, match="port tiny has no free Metal4 column"):
        assembly.choose_columns({"tiny": (0, 2 * VIA_HALF - 10)}, 0, "pair")


def test_span_full_of_other_columns_is_refused():
    spans = {"p": (0, 700), "q": (0, 700)}
    with pytest.raises(LayoutError, match="port q has no free Metal4 column"):
        assembly.choose_columns(spans, 0, "pair")


# Track packing

def test_tracks_are_packed_left_edge():
    intervals = {"a": (0, 1000), "b": (500, 2000), "c": (1300, 3000), "d": (2100, 2500), "e": (0, 5000)}
    tracks, count = assembly.pack_tracks(intervals, gap=210)
    print("tracks", tracks)
    assert tracks == {"a": 0, "e": 1, "b": 2, "c": 0, "d": 3}
    assert count == 4


def test_touching_intervals_need_the_gap():
    tracks, count = assembly.pack_tracks({"a": (0, 1000), "b": (1210, 2000)}, gap=210)
    assert count == 1
    tracks, count = assembly.pack_tracks({"a": (0, 1000), "b": (1205, 2000)}, gap=210)
    assert count == 2


# Nets and ports

def test_port_without_a_net_is_refused():
    cell = FakeCell("inv", SPANS)
    with pytest.raises(LayoutError, match="instance first leaves port vdd of inv without a net"):
        Assembly("pair", ["in", "out"], [Instance("first", cell, {"a": "in", "b": "out"})])


def test_unknown_port_is_refused():
    cell = FakeCell("inv", SPANS)
    with pytest.raises(LayoutError, match="instance first maps vss, which inv has no port of"):
        Assembly("pair", ["in"], [Instance("first", cell, {"a": "in", "b": "out", "vdd": "vdd", "vss": "vss"})])


def test_port_that_reaches_no_instance_is_refused():
    cell = FakeCell("inv", SPANS)
    with pytest.raises(LayoutError, match="port enable reaches no instance port"):
        Assembly("pair", ["in", "out", "enable"], chain(cell, cell))


def test_instance_named_twice_is_refused():
    cell = FakeCell("inv", SPANS)
    twins = [Instance("one", cell, {"a": "in", "b": "mid", "vdd": "vdd"}),
             Instance("one", cell, {"a": "mid", "b": "out", "vdd": "vdd"})]
    with pytest.raises(LayoutError, match="instance names used twice: one"):
        Assembly("pair", ["in", "out"], twins)


def test_too_short_span_names_the_instance():
    cell = FakeCell("inv", {"a": (1000, 1200), "b": (6000, 9000), "vdd": (0, 19000)})
    pair = Assembly("pair", ["in", "out", "vdd"], chain(cell, cell))
    with pytest.raises(LayoutError, match="pair: instance first: port a has no free Metal4 column"):
        pair.plan()


# Placement and routing plan

def test_plan_places_a_row_and_routes_every_net():
    short = FakeCell("inv", SPANS, start=500, box=Box(-300, -400, 19700, 9600))
    tall = FakeCell("inv_big", SPANS, start=500, box=Box(0, 0, 20000, 15000))
    pair = Assembly("pair", ["in", "out", "vdd"], chain(short, tall))
    pair.plan()
    print("origins", [instance.origin for instance in pair.instances], "tracks", pair.tracks)

    # Bottoms at zero, the gap between boxes
    first, second = pair.instances
    assert first.origin == (300, 400)
    assert second.origin == (20000 + assembly.CELL_GAP, 0)
    assert pair.cells_top == 15000

    # One column per port, over its own track
    assert len(pair.columns) == 6
    for net, x, owner, port in pair.columns:
        assert owner.nets[port] == net
        left, right = SPANS[port]
        assert left + VIA_HALF <= x - owner.origin[0] <= right - VIA_HALF
        assert pair.port_y(owner, port) == owner.cell.track_y("main", port) + owner.origin[1]

    # One Metal5 track per net, above the tallest cell, nets on one track kept apart
    assert set(pair.tracks) == {"in", "mid", "out", "vdd"}
    assert pair.track_count == 2
    for one in pair.tracks:
        for other in pair.tracks:
            if one != other and pair.tracks[one] == pair.tracks[other]:
                left, right = sorted((pair.intervals[one], pair.intervals[other]))
                assert right[0] - left[1] >= assembly.TRACK_GAP
    assert min(pair.track_y(net) for net in pair.tracks) > pair.cells_top + WIRE


def test_subcircuit_lists_nets_in_port_order():
    cell = FakeCell("inv", SPANS)
    pair = Assembly("pair", ["in", "out", "vdd"], chain(cell, cell))
    text = pair.subcircuit()
    print(text)
    assert text.splitlines() == [
        ".subckt pair in out vdd",
        "Xfirst in mid vdd inv",
        "Xsecond mid out vdd inv",
        ".ends pair",
    ]


# A drawn pair of inverters, built in KLayout with the kit's PCells

SCRIPT = '''
import sys
import pya
sys.path.insert(0, SOURCE)
from cunning.assembly import Assembly, Instance
from cunning.devices import Mos
from cunning.layout import Cell, Group

layout = pya.Layout()
layout.technology_name = "sg13g2"
inverter = Cell("inverter", ["a", "y", "vdd", "vss"],
                [Group("low", [Mos("MN", "nmos", 1, 0.13, "y", "a", "vss", "vss")], "ptap")],
                [Group("high", [Mos("MP", "pmos", 2, 0.13, "y", "a", "vdd", "vdd")], "ntap")])
inverter.build(layout)
supplies = {"vdd": "vdd", "vss": "vss"}
pair = Assembly("buffer", ["in", "out", "vdd", "vss"], [
    Instance("first", inverter, {"a": "in", "y": "mid", **supplies}),
    Instance("second", inverter, {"a": "mid", "y": "out", **supplies}),
])
pair.build(layout)
print(pair.summary(), file=sys.stderr)
options = pya.SaveLayoutOptions()
options.format = "GDS2"
layout.write(OUTPUT, options)
open(OUTPUT + ".spice", "w").write(pair.subcircuit())
'''


def test_drawn_pair_has_its_labels_and_vias(tmp_path):
    script = tmp_path / "buffer.py"
    # Name the source folder in the script, because KLayout's Python does not read PYTHONPATH
    script.write_text(f"OUTPUT = {str(tmp_path / 'buffer.gds')!r}\nSOURCE = {str(ROOT / 'src')!r}\n" + SCRIPT)
    environment = dict(os.environ, KLAYOUT_PATH=str(kit.klayout_path()))
    result = subprocess.run(["klayout", "-zz", "-r", str(script)], cwd=tmp_path, env=environment,
                            capture_output=True, text=True, timeout=300)
    print(result.stdout, result.stderr)
    assert result.returncode == 0
    assert "buffer: 2 instances, " in result.stderr

    # Read the layout back
    layout = db.Layout()
    layout.read(str(tmp_path / "buffer.gds"))
    top = layout.cell("buffer")
    assert top is not None
    assert sorted(child.cell.name for child in top.each_inst() if child.cell.name.startswith("inverter")) == ["inverter"] * 2

    # Label every port on Metal5 text, over Metal5, and nothing else there
    metal5 = db.Region(top.begin_shapes_rec(layout.layer(*kit.layer("Metal5"))))
    texts = list(top.shapes(layout.layer(*kit.layer("Metal5.text"))).each())
    print("labels", [(text.text.string, text.text.x, text.text.y) for text in texts])
    assert sorted(text.text.string for text in texts) == ["in", "out", "vdd", "vss"]
    for text in texts:
        point = text.text.position()
        assert metal5.interacting(db.Region(db.Box(point.x - 1, point.y - 1, point.x + 1, point.y + 1))).count() == 1

    # Each of the eight instance ports rises by one via3 and one via4
    for name in ("Via3", "Via4"):
        cuts = db.Region(top.begin_shapes_rec(layout.layer(*kit.layer(name))))
        print(name, cuts.count())
        assert cuts.count() == 8
    assert (tmp_path / "buffer.gds.spice").read_text().splitlines()[1] == "Xfirst in mid vdd vss inverter"


def test_upper_row_faces_the_channel_and_keeps_clear_of_the_lower_columns():
    low = FakeCell("inv", SPANS, start=500, box=Box(0, 0, 20000, 10000))
    pair = Assembly("pair", ["in", "out", "vdd"], chain(low, low))
    pair.instances[1].row = 1
    pair.plan()
    lower, upper = pair.instances
    print("origins", lower.origin, upper.origin, "tracks", pair.tracks)

    # The upper row starts shifted, sits above the last track and is flipped toward it
    assert upper.origin[0] == pair.upper_shift and pair.upper_shift in assembly.UPPER_SHIFTS
    last = max(pair.track_y(net) for net in pair.tracks)
    assert upper.origin[1] - 10000 > last
    for port in low.ports:
        assert pair.port_y(upper, port) == upper.origin[1] - low.track_y("main", port)

    # Columns of the two rows never share an x within the pitch
    xs_low = [x for _, x, owner, _ in pair.columns if owner is lower]
    xs_up = [x for _, x, owner, _ in pair.columns if owner is upper]
    assert all(abs(a - b) >= COLUMN_PITCH for a in xs_low for b in xs_up)


def test_mirrored_cell_is_flipped_left_to_right_into_its_slot():
    cell = FakeCell("inv", SPANS, start=500, box=Box(-300, 0, 19700, 10000))
    pair = Assembly("pair", ["in", "out", "vdd"], chain(cell, cell))
    pair.instances[0].mirror = True
    pair.plan()
    mirrored, plain = pair.instances
    print("origins", mirrored.origin, plain.origin)

    # The flipped box starts at zero, and the next cell follows it by the gap
    assert mirrored.origin[0] - 19700 == 0
    assert plain.origin[0] == 20000 + assembly.CELL_GAP + 300

    # A column keeps its place in the span, counted from the cell's right end
    for net, x, owner, port in pair.columns:
        left, right = SPANS[port]
        local = owner.local_x(x)
        assert left + VIA_HALF <= local <= right - VIA_HALF
        if owner is mirrored:
            assert x == mirrored.origin[0] - local
