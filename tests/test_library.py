"""Library core: kit tables, device checks, generators, channel and SPICE writer"""

import pytest

from cunning import devices, kit, layout, primitives, spice
from cunning.devices import Mos


def test_layers_come_from_the_kit():
    print("Metal1", kit.layer("Metal1"), "Metal3.text", kit.layer("Metal3.text"))
    assert kit.layer("Metal1") == (8, 0)
    assert kit.layer("Metal3.text") == (30, 25)
    with pytest.raises(kit.KitError):
        kit.layer("NoSuchLayer")


def test_rules_come_from_the_kit():
    assert kit.rule("M1_d") == pytest.approx(0.09)
    assert kit.rule("nmos_minW") == pytest.approx(0.15)
    with pytest.raises(kit.KitError):
        kit.rule("no_such_rule")


def test_missing_kit_fails(monkeypatch, tmp_path):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nokit"))
    with pytest.raises(kit.KitError):
        kit.kit_path("libs.tech", "klayout")


@pytest.mark.parametrize("w, l, message", [
    (0.155, 0.13, "multiple of 10 nm"),
    (0.1, 0.13, "under the kit minimum"),
    (0.5, 0.1, "under the kit minimum"),
    (0.502, 0.13, "5 nm grid"),
])
def test_bad_sizes_are_refused(w, l, message):
    print("refusing", w, l)
    with pytest.raises(devices.DeviceError, match=message):
        devices.check_size("nmos", w, l)


@pytest.mark.parametrize("w", [0.15, 0.16, 0.3, 0.305])
def test_good_sizes_pass(w):
    devices.check_size("pmos", w, 0.13)


def test_unknown_kind_is_refused():
    with pytest.raises(devices.DeviceError):
        devices.check_size("nokit_fet", 1.0, 0.13)


@pytest.mark.parametrize("ratio, pattern, order", [
    ("1:4", "ABBA", "BBABB"),
    ("2:4", "ABBA", "ABBBBA"),
    ("3:4", "ABBA", "ABBABBA"),
    ("4:1", "BAAB", "AABAA"),
    ("2:2", "ABAB", "ABAB"),
    ("1:1", "AB", "AB"),
])
def test_mirror_patterns(ratio, pattern, order):
    got = primitives.mirror_order(ratio, pattern)
    a_units, b_units = primitives.parse_ratio(ratio)
    print(ratio, pattern, got)
    assert got == order
    assert got.count("A") == a_units and got.count("B") == b_units


@pytest.mark.parametrize("ratio, pattern", [("1:3", "ABBA"), ("1:2", "ABAB"), ("1:4", "AABB"), ("0:4", "AB"), ("1-4", "AB")])
def test_mirror_patterns_that_cannot_be_held(ratio, pattern):
    with pytest.raises(devices.DeviceError):
        primitives.mirror_order(ratio, pattern)


def test_dac_order_is_binary_and_centred():
    order = primitives.dac_order(4)
    print(order)
    for bit in range(4):
        places = [index for index, value in enumerate(order) if value == bit]
        assert len(places) == 2 ** bit
        assert sum(places) / len(places) == pytest.approx((len(order) - 1) / 2)
    with pytest.raises(devices.DeviceError):
        primitives.dac_order(0)


def test_subcircuit_writer():
    devs = [Mos("M1", "nmos", 0.5, 0.13, "y", "a", "vss", "vss"), Mos("M2", "pmos", 1.0, 0.13, "y", "a", "vdd", "vdd")]
    text = spice.subcircuit("inv", ["a", "y", "vdd", "vss"], devs)
    print(text)
    assert ".subckt inv a y vdd vss" in text
    assert "XM1 y a vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1" in text
    fingered = Mos("M3", "nmos", 2.0, 2.0, "y", "a", "vss", "vss", ng=4)
    assert fingered.spice().endswith("w=2u l=2u ng=4")
    assert " m=" not in text
    with pytest.raises(ValueError):
        spice.subcircuit("inv", ["a", "z"], devs)
    with pytest.raises(ValueError):
        spice.subcircuit("inv", ["a"], devs + devs[:1])


def pin(net, x, side):
    return layout.Pin(net, x, 0, side)


def cell_with_pins(pins):
    cell = layout.Cell("probe", [], [], [])
    cell.pins = pins
    return cell


def test_tracks_keep_facing_stubs_apart():
    # A top stub over a bottom stub of another net needs a higher track, in either order of x
    for bottom_x, top_x in ((0, 100), (100, 0)):
        cell = cell_with_pins([pin("a", bottom_x, 1), pin("a", 5000, 1), pin("b", top_x, -1), pin("b", 9000, -1)])
        cell.assign_tracks()
        print(cell.tracks)
        assert cell.tracks["main"]["b"] > cell.tracks["main"]["a"]


def test_tracks_are_shared_by_distant_nets():
    cell = cell_with_pins([pin("a", 0, 1), pin("a", 1000, 1), pin("b", 5000, 1), pin("b", 6000, 1)])
    cell.assign_tracks()
    assert cell.tracks["main"]["a"] == cell.tracks["main"]["b"] == 0


def test_tracks_are_not_shared_by_overlapping_nets():
    cell = cell_with_pins([pin("a", 0, 1), pin("a", 4000, 1), pin("b", 3000, 1), pin("b", 6000, 1)])
    cell.assign_tracks()
    assert cell.tracks["main"]["a"] != cell.tracks["main"]["b"]


def test_a_cycle_of_constraints_fails():
    cell = cell_with_pins([pin("a", 0, 1), pin("b", 0, -1), pin("b", 3000, 1), pin("a", 3000, -1)])
    with pytest.raises(layout.LayoutError, match="cycle"):
        cell.assign_tracks()


def test_a_group_refuses_the_wrong_device_kind():
    group = layout.Group("g", [Mos("M1", "pmos", 1.0, 0.13, "y", "a", "vdd", "vdd")], "ptap")
    with pytest.raises(layout.LayoutError):
        layout.Cell("bad", [], [group], [])


def strapped_cell(order):
    devs = {
        "tie": Mos("MT", "nmos", 0.5, 0.13, "vss", "a", "vss", "vss"),
        "left": Mos("ML", "nmos", 0.5, 0.13, "m", "b", "vss", "vss"),
        "right": Mos("MR", "nmos", 0.5, 0.13, "y", "c", "m", "vss"),
    }
    group = layout.Group("g", [devs[name] for name in order], "ptap", straps=("m",))
    cell = layout.Cell("probe", [], [group], [])
    cell.place()
    group.side = 1
    boxes = []
    cell.ubox = lambda layer, edge, side, x1, u1, x2, u2: boxes.append((layer, x1, u1, x2, u2))
    return cell, group, boxes


def test_a_strap_between_neighbours_is_drawn():
    cell, group, boxes = strapped_cell(["left", "right", "tie"])
    cell.draw_backside(group, 0)
    left, right, tie = group.devices
    print("boxes", boxes)

    # Find the ends: the drain of the left device and the source of the right one
    ends = [x for dev in (left, right) for x, term in dev.strips if dev.nets()[term] == "m"]
    assert len(ends) == 2 and ends[0] < ends[1]
    deepest = max(left.w_nm, right.w_nm)
    top, bottom = -(deepest + layout.STRAP[0]), -(deepest + layout.STRAP[1])

    # Check the bar along the back, from one end to the other
    bars = [box for box in boxes if box[2] == top and box[4] == bottom]
    assert len(bars) == 1
    layer, x1, _, x2, _ = bars[0]
    assert layer == "Metal1"
    assert x1 < ends[0] and x2 > ends[1]
    assert x2 < tie.x0 + devices.STRIP_CENTER

    # Check a stub from each end strip down to the bar
    for x in ends:
        stubs = [box for box in boxes if box[1] < x < box[3] and box[4] == top]
        assert len(stubs) == 1
        assert stubs[0][0] == "Metal1"
        assert stubs[0][2] == -deepest

    # Keep the bar between the devices and the ring, clear of every tie
    ring_inner = max(dev.w_nm for dev in group.devices) + layout.RING_BACK_CLEAR
    assert bottom > -ring_inner
    ties = [box for box in boxes if box[4] == -(ring_inner + layout.RING_WIDTH // 2)]
    tie_strips = [x for dev in group.devices for x, term in dev.strips if dev.nets()[term] == "vss"]
    assert len(ties) == len(tie_strips) == 3
    assert all(tie[1] > x2 or tie[3] < x1 for tie in ties)


def test_a_strap_across_a_tie_fails():
    cell, group, _ = strapped_cell(["left", "tie", "right"])
    with pytest.raises(layout.LayoutError, match="crosses the tie"):
        cell.draw_backside(group, 0)


# Fingers


def test_fingers_alternate_source_and_drain_at_the_kit_pitch():
    dev = Mos("M1", "nmos", 4.0, 2.0, "d", "g", "s", "vss", ng=4)
    columns, strips, width = devices.footprint(dev)
    print(strips)
    assert [term for _, term in strips] == ["s", "d", "s", "d", "s"]
    pitch = kit.um(2.0) + devices.STRIP_GAP
    assert [x for x, _ in strips] == [devices.STRIP_CENTER + k * pitch for k in range(5)]
    assert columns["g"] > strips[-1][0] and width > columns["g"]
    assert dev.w_nm == kit.um(1.0)


def test_one_finger_keeps_the_old_footprint():
    dev = Mos("M1", "nmos", 0.5, 0.13, "d", "g", "s", "vss")
    columns, strips, _ = devices.footprint(dev)
    assert columns["d"] == devices.POLY_START + dev.l_nm + devices.DRAIN_FROM_POLY_END
    assert devices.active_right(dev) == devices.POLY_START + dev.l_nm + devices.ACTIVE_FROM_POLY_END


@pytest.mark.parametrize("w, ng, message", [(1.55, 10, "multiple of 10 nm"), (1.0, 10, "under the kit minimum"),
                                            (1.0, 0, "finger count"), (1.0, 1.5, "finger count")])
def test_the_finger_width_is_checked(w, ng, message):
    print("refusing", w, ng)
    with pytest.raises(devices.DeviceError, match=message):
        devices.check_size("nmos", w, 0.13, ng)


def test_a_finger_width_of_the_grid_passes():
    devices.check_size("nmos", 4.0, 2.0, 8)


# Stage chains


STAGE_SIZES = {"starve_fingers": 4, "starve_finger_w": 1.0, "starve_l": 2.0, "switch_w": 1.0, "reset_w": 0.6,
               "restore_p": 5.0, "restore_n": 2.5, "short_l": 0.13}
STAGE_NETS = {"in": "a", "out": "z", "bias": "vn", "high": "vdd", "low": "vss"}


@pytest.mark.parametrize("count", [1, 3])
def test_stage_chain_links_its_stages(count):
    nmos, pmos = primitives.edge_stages("MX", count, STAGE_SIZES, STAGE_NETS, "")
    print([dev.spice() for dev in nmos + pmos])
    assert len(nmos) == 3 * count and len(pmos) == 2 * count
    switches = [dev for dev in nmos if "SW" in dev.name]
    restores = [dev for dev in nmos if "RN" in dev.name]
    assert switches[0].g == "a" and restores[-1].d == "z"
    for before, after in zip(restores, switches[1:]):
        assert before.d == after.g
    starve = [dev for dev in nmos if "ST" in dev.name]
    assert all(dev.g == "vn" and dev.ng == 4 and dev.d == switch.s for dev, switch in zip(starve, switches))


@pytest.mark.parametrize("fingers", [[4, 5], [5, 4]])
def test_each_stage_takes_its_own_starve_fingers(fingers):
    nmos, _ = primitives.edge_stages("MX", 2, dict(STAGE_SIZES, starve_fingers=fingers), STAGE_NETS, "")
    starve = [dev for dev in nmos if "ST" in dev.name]
    print([(dev.name, dev.w, dev.ng) for dev in starve])
    assert [dev.ng for dev in starve] == fingers
    assert [dev.w for dev in starve] == [float(count) for count in fingers]


@pytest.mark.parametrize("fingers", [[4], [4, 5, 6]])
def test_starve_fingers_for_another_stage_count_fail(fingers):
    with pytest.raises(devices.DeviceError, match="starve finger counts"):
        primitives.edge_stages("MX", 2, dict(STAGE_SIZES, starve_fingers=fingers), STAGE_NETS, "")


def test_a_chain_of_no_stages_fails():
    with pytest.raises(devices.DeviceError):
        primitives.edge_stages("MX", 0, STAGE_SIZES, STAGE_NETS)


# Local channel


def local_cell(ports=("a", "z", "vn", "vdd", "vss")):
    nmos, pmos = primitives.edge_stages("MX", 1, STAGE_SIZES, STAGE_NETS, "")
    diode = Mos("MD", "nmos", 2.0, 2.0, "vn", "vn", "vss", "vss", ng=2)
    source = Mos("MP", "pmos", 2.0, 2.0, "vn", "vbp", "vdd", "vdd")
    cell = layout.Cell("probe", list(ports), [layout.Group("d", [diode], "ptap")], [layout.Group("p", [source], "ntap")],
                       [layout.Group("sn", nmos, "ptap", straps_over=("s0",))],
                       [layout.Group("sp", pmos, "ntap", align=nmos[1].name)])
    cell.place()
    cell.collect_pins()
    cell.channel_bottom = layout.RING_FRONT + layout.RING_WIDTH
    cell.route()
    return cell, nmos, pmos


def test_shared_and_port_nets_are_bridged_once():
    cell, _, _ = local_cell()
    print("bridges", cell.bridges)
    assert set(cell.bridges) == {"a", "z", "vn", "vdd", "vss"}
    assert "y0" not in cell.bridges and "s0" not in cell.bridges
    xs = sorted(cell.bridges.values())
    assert all(later - earlier >= layout.VIA_SPACED for earlier, later in zip(xs, xs[1:]))


def test_no_shared_track_reaches_over_the_local_groups():
    cell, _, _ = local_cell()
    left = min(cell.bridges.values())
    for net, (start, _) in cell.spans("main").items():
        print(net, start, left)
        assert start >= left - layout.VIA_HALF
    assert "y0" in cell.tracks["local"] and "y0" not in cell.tracks["main"]


def test_a_strap_over_the_ties_takes_its_net_off_the_channel():
    cell, _, _ = local_cell()
    assert not [pin for pin in cell.pins if pin.net == "s0"]


def test_aligned_group_starts_over_its_device():
    _, nmos, pmos = local_cell()
    assert pmos[0].x0 == nmos[1].x0
    assert pmos[0].strips[1][0] == nmos[1].strips[1][0]


def test_an_unknown_alignment_fails():
    group = layout.Group("p", [Mos("MP", "pmos", 1.0, 0.13, "y", "a", "vdd", "vdd")], "ntap", align="MNONE")
    cell = layout.Cell("probe", [], [], [], [layout.Group("n", [Mos("MN", "nmos", 1.0, 0.13, "y", "a", "vss", "vss")])], [group])
    with pytest.raises(layout.LayoutError, match="MNONE"):
        cell.place()


@pytest.mark.parametrize("kind, w, l, ng, fails", [
    ("nmos", 10.005, 1.0, 1, True), ("nmos", 10.0, 1.0, 1, False), ("pmos", 20.01, 1.0, 2, True),
    ("pmos", 20.0, 1.0, 2, False), ("nmos", 1.0, 10.005, 1, True), ("pmos", 1.0, 10.0, 1, False),
])
def test_a_finger_over_the_kit_maximum_fails(kind, w, l, ng, fails):
    print(kind, w, l, ng)
    if fails:
        with pytest.raises(devices.DeviceError, match="over the kit maximum"):
            devices.check_size(kind, w, l, ng)
    else:
        devices.check_size(kind, w, l, ng)
