"""Resistor device, its row and its drawing"""

import math
import os
import shutil
import subprocess
from pathlib import Path

import klayout.db as db
import pytest

from cunning import devices, kit, layout
from cunning.devices import Mos, Res

ROOT = Path(__file__).resolve().parents[1]
GENERATOR = ROOT / "design" / "test_cells" / "res_test_layout.py"


def segments(count, w=1.0, l=10.0, low="a", high="b"):
    nodes = [low] + [f"n{k}" for k in range(1, count)] + [high]
    return [Res(f"R{k + 1}", w, l, nodes[k], nodes[k + 1], "vss") for k in range(count)]


def placed(bottom, top=(), ports=("a", "b", "vss")):
    cell = layout.Cell("probe", list(ports), bottom, list(top))
    cell.place()
    cell.collect_pins()
    return cell


def pins_of(cell, net):
    return sorted(pin.x for pin in cell.pins if pin.net == net)


# Netlist line


def test_spice_line_is_the_schematic_line():
    line = Res("R1", 1.0, 10.0, "a", "b", "vss").spice()
    print(line)
    assert line == "XR1 a b vss rppd w=1u l=10u"
    assert Res("R7", 0.5, 2.5, "x", "y", "vss").spice() == "XR7 x y vss rppd w=0.5u l=2.5u"


def test_terminals_of_both_device_kinds():
    assert Res("R1", 1.0, 10.0, "a", "b", "vss").terminals() == ["a", "b", "vss"]
    assert Mos("M1", "nmos", 1.0, 0.13, "d", "g", "s", "vss").terminals() == ["d", "g", "s", "vss"]


# Size checks against the kit


def test_limits_come_from_the_kit():
    limits = {name: devices.kit_length(name) for name in ("rppd_minW", "rppd_minL", "rppd_maxW", "rppd_maxL")}
    print(limits)
    assert limits == {"rppd_minW": 0.5, "rppd_minL": 0.5, "rppd_maxW": 1000.0, "rppd_maxL": 1000.0}


@pytest.mark.parametrize("w, l", [(0.5, 10.0), (1.0, 0.5), (1000.0, 10.0), (1.0, 1000.0), (0.505, 19.995)])
def test_sizes_inside_the_kit_limits_pass(w, l):
    devices.check_resistor_size("rppd", w, l)


@pytest.mark.parametrize("w, l, message", [
    (0.495, 10.0, "width 0.495 um is under the kit minimum"),
    (1.0, 0.495, "length 0.495 um is under the kit minimum"),
    (1000.005, 10.0, "width 1000.005 um is over the kit maximum"),
    (1.0, 1000.005, "length 1000.005 um is over the kit maximum"),
])
def test_sizes_just_past_the_kit_limits_fail(w, l, message):
    print("refusing", w, l)
    with pytest.raises(devices.DeviceError, match=message):
        devices.check_resistor_size("rppd", w, l)


@pytest.mark.parametrize("w, l, message", [
    ("1u", 10.0, "not a length"),
    (1.0, None, "not a length"),
    (math.nan, 10.0, "not a length"),
    (1.0, math.inf, "not a length"),
    (True, 10.0, "not a length"),
    (1.002, 10.0, "5 nm grid"),
    (-1.0, 10.0, "under the kit minimum"),
])
def test_garbled_sizes_fail(w, l, message):
    print("refusing", repr(w), repr(l))
    with pytest.raises(devices.DeviceError, match=message):
        devices.check_resistor_size("rppd", w, l)


def test_unknown_resistor_kind_fails():
    with pytest.raises(devices.DeviceError, match="unknown resistor kind"):
        devices.check_resistor_size("rhigh", 1.0, 10.0)


def test_a_cell_checks_its_resistors():
    with pytest.raises(devices.DeviceError, match="under the kit minimum"):
        layout.Cell("probe", [], [layout.Group("r", [Res("R1", 0.45, 10.0, "a", "b", "vss")])], [])


# Group rules


@pytest.mark.parametrize("case, message", [
    ("mixed", "holds only resistors"),
    ("ntap", "take a ptap ring"),
    ("body", "is not the ring net"),
    ("straps", "takes no straps"),
])
def test_a_bad_resistor_group_is_refused(case, message):
    resistor = Res("R1", 1.0, 10.0, "a", "b", "vdd" if case == "body" else "vss")
    others = [Mos("M1", "nmos", 1.0, 0.13, "a", "b", "vss", "vss")] if case == "mixed" else []
    group = layout.Group("r", [resistor] + others, "ntap" if case == "ntap" else "ptap",
                         straps=("a",) if case == "straps" else ())
    with pytest.raises(layout.LayoutError, match=message):
        layout.Cell("probe", [], [group], [])


# Orientation, bars, pins and risers


def test_even_string_is_barred_and_pinned_at_its_ends():
    string = segments(4)
    group = layout.Group("string", string)
    cell = placed([group])
    print("bars", group.bars, "pins", [(pin.net, pin.x) for pin in cell.pins])
    assert [(dev.front, dev.back) for dev in string] == [("a", "n1"), ("n2", "n1"), ("n2", "n3"), ("b", "n3")]
    assert group.bars == [(0, "back"), (1, "front"), (2, "back")]
    assert group.risers == [] and group.ties == []
    assert pins_of(cell, "a") == [string[0].body_x + string[0].w_nm // 2]
    assert pins_of(cell, "b") == [string[3].body_x + string[3].w_nm // 2]
    assert not [pin for pin in cell.pins if pin.net.startswith("n")]
    assert all(pin.y == devices.RES_PIN_U for pin in cell.pins if pin.net in "ab")


def test_segments_keep_the_gap_and_the_ring_clearance():
    string = segments(3, w=0.5)
    group = layout.Group("string", string)
    placed([group])
    pitches = {later.body_x - earlier.body_x for earlier, later in zip(string, string[1:])}
    assert pitches == {kit.um(0.5) + devices.RES_GAP}
    assert group.span[0] == string[0].x0 and group.span[1] > string[-1].body_x + string[-1].w_nm


def test_odd_string_brings_its_far_end_up_a_riser():
    string = segments(3)
    group = layout.Group("string", string)
    cell = placed([group])
    print("risers", group.risers)
    assert string[2].back == "b"
    assert group.risers == [(2, string[2].riser_x)]
    assert pins_of(cell, "b") == [string[2].riser_x]


def test_a_riser_takes_the_left_gap_when_the_right_one_is_barred():
    # R1's near end is barred to R2 across its right gap, so its far end rises on its left
    string = [Res("R1", 1.0, 10.0, "x", "y", "vss"), Res("R2", 1.0, 10.0, "x", "z", "vss"), Res("R3", 1.0, 10.0, "w", "z", "vss")]
    group = layout.Group("string", string)
    cell = placed([group], ports=("x", "y", "w", "z"))
    print("bars", group.bars, "risers", group.risers)
    assert group.bars == [(0, "front"), (1, "back")]
    assert pins_of(cell, "y") == [string[0].x0]
    assert pins_of(cell, "z") == [string[1].riser_x]


def test_a_far_end_boxed_in_by_bars_fails():
    string = [Res("R1", 1.0, 10.0, "x", "y", "vss"), Res("R2", 1.0, 10.0, "x", "z", "vss"), Res("R3", 1.0, 10.0, "x", "v", "vss")]
    with pytest.raises(layout.LayoutError, match="no free gap beside R2"):
        placed([layout.Group("string", string)], ports=("x", "y", "z", "v"))


def test_ring_net_ends_are_tied_and_take_no_pin():
    dummy = Res("RD", 1.0, 10.0, "vss", "vss", "vss")
    string = segments(2)
    group = layout.Group("string", [dummy] + string)
    cell = placed([group])
    assert group.ties == [(0, "front"), (0, "back")]
    assert not [pin for pin in cell.pins if pin.net == "vss" and pin.y == devices.RES_PIN_U]


def test_a_net_used_outside_the_group_is_pinned():
    string = segments(2, high="m")
    diode = Mos("MD", "nmos", 1.0, 1.0, "n1", "n1", "vss", "vss")
    cell = placed([layout.Group("string", string), layout.Group("diode", [diode])], ports=("a", "m", "vss"))
    assert len(pins_of(cell, "n1")) == 1 + 2
    assert pins_of(cell, "n1")[0] in (dev.riser_x for dev in string)


def test_unequal_far_ends_are_not_barred():
    string = [Res("R1", 1.0, 10.0, "a", "m", "vss"), Res("R2", 1.0, 5.0, "m", "b", "vss")]
    group = layout.Group("string", string)
    cell = placed([group])
    assert group.bars == []
    assert len(pins_of(cell, "m")) == 2


# Drawn cell


def draw(folder, name):
    klayout = shutil.which("klayout")
    assert klayout, "klayout is not on PATH"
    environment = dict(os.environ, KLAYOUT_PATH=str(kit.klayout_path()))
    gds, spice = folder / f"{name}.gds", folder / f"{name}.spice"
    result = subprocess.run([klayout, "-zz", "-r", str(GENERATOR), "-rd", f"gds={gds}", "-rd", f"spice={spice}",
                             "-rd", f"cell={name}"], env=environment, capture_output=True, text=True, timeout=300)
    print(result.stdout, result.stderr)
    assert result.returncode == 0
    return gds, spice


def boxes(top, name):
    region = db.Region(top.begin_shapes_rec(top.layout().layer(*kit.layer(name)))).merged()
    return sorted((box.left, box.bottom, box.right, box.top) for box in (polygon.bbox() for polygon in region.each()))


@pytest.fixture(scope="module")
def res_test(tmp_path_factory):
    folder = tmp_path_factory.mktemp("res_test")
    gds, spice = draw(folder, "res_test")
    gds_layout = db.Layout()
    gds_layout.read(str(gds))

    # Hand back the layout too, because a cell dies with its layout
    return gds_layout.top_cell(), spice.read_text(), gds_layout


def test_drawn_cell_holds_four_rppd_bodies_in_a_row(res_test):
    top = res_test[0]
    bodies = boxes(top, "PolyRes")
    print("bodies", bodies)
    assert len(bodies) == 4
    assert {right - left for left, _, right, _ in bodies} == {kit.um(1.0)}
    assert {upper - lower for _, lower, _, upper in bodies} == {kit.um(10.0)}
    assert len({(lower, upper) for _, lower, _, upper in bodies}) == 1
    pitches = {later[0] - earlier[0] for earlier, later in zip(bodies, bodies[1:])}
    assert pitches == {kit.um(1.0) + devices.RES_GAP}


def test_drawn_cell_has_the_kit_layers_over_each_body(res_test):
    top = res_test[0]
    bodies = db.Region([db.Box(*box) for box in boxes(top, "PolyRes")])

    def region(name):
        return db.Region(top.begin_shapes_rec(top.layout().layer(*kit.layer(name)))).merged()

    for name in ("SalBlock", "pSD", "EXTBlock"):
        assert (bodies - region(name)).is_empty(), name
    assert (bodies & region("Activ")).is_empty()

    # Check a contacted GatPoly head at each end of every body
    heads = region("GatPoly").interacting(bodies)
    print("heads", heads.count())
    assert heads.count() == 8
    assert heads.covering(region("Cont")).count() == 8
    instances = [inst for inst in top.each_inst() if inst.cell.name.split("$")[0] == "rppd"]
    assert len(instances) == 4


def test_drawn_cell_joins_the_heads_in_series(res_test):
    top = res_test[0]
    bodies = boxes(top, "PolyRes")
    metal = db.Region(top.begin_shapes_rec(top.layout().layer(*kit.layer("Metal1")))).merged()

    # Find the Metal1 piece over each head; neighbours share one piece at alternate ends
    def piece(x, y):
        probe = db.Region(db.Box(x - 10, y - 10, x + 10, y + 10))
        found = [polygon for polygon in metal.each() if not (db.Region(polygon) & probe).is_empty()]
        assert len(found) == 1
        return found[0].bbox()

    pad = (devices.RES_PAD[0] + devices.RES_PAD[1]) // 2
    heads = [(piece((left + right) // 2, lower - pad), piece((left + right) // 2, upper + pad)) for left, lower, right, upper in bodies]
    assert heads[0][0] == heads[1][0] and heads[2][0] == heads[3][0]
    assert heads[1][1] == heads[2][1]
    assert heads[0][1] != heads[1][1] and heads[1][0] != heads[2][0]


def test_drawn_cell_writes_its_netlist(res_test):
    text = res_test[1]
    print(text)
    assert ".subckt res_test a b vss" in text
    assert "XR1 a n1 vss rppd w=1u l=10u" in text
    assert "XR4 n3 b vss rppd w=1u l=10u" in text
    assert "XMD b b vss vss sg13_lv_nmos w=2u l=1u ng=1" in text
