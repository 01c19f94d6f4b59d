"""Delay reference study measurements"""

import importlib.util
import math
import re
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np
import pytest

from test_lobe_study import tables

ROOT = Path(__file__).resolve().parents[1]
SPEC = importlib.util.spec_from_file_location("bias_study", ROOT / "design" / "uwb_tx" / "bias_study.py")
study = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(study)

PS = 1e-12
NS = 1e-9
VDD = 1.2
GOAL = 100.0 * PS
HOMES = study.HOMES
POINTS = study.POINTS

# Pick of the difference topology that sizes.toml lists
PICK = {"ctat_diode": 2, "ctat_segments": 12, "ctat_mirror": 8, "ctat_copy": 2, "ptat_diode": 4, "ratio": 4,
        "source_segments": 5, "ptat_mirror": 9, "ptat_copy": 4, "mirror": 29}
SIZES = tomllib.loads((ROOT / "design" / "uwb_tx" / "sizes.toml").read_text())["bias_ref"]

# Half-supply crossing of the strobe in ps
STROBE_MID = study.STROBE_RISE_PS + study.STROBE_EDGE_PS / 2


# Synthetic line tables and waves


def line_tables(factor=lambda corner, point: 1.0):
    """Line delay of 100 ps times factor over the current scale, so every table is exact in logs."""
    return {corner: {point: [GOAL * factor(corner, point) / scale for scale in study.LINE_SCALES]
                     for point in POINTS} for corner in study.CORNERS}


def flat_currents(changes=None):
    """Output currents of 1 at every point, times 1 + change at the points given."""
    changes = changes or {}
    return {corner: {point: 1.0 + changes.get(point, 0.0) for point in POINTS} for corner in study.CORNERS}


def ramp(time, mid, edge=study.STROBE_EDGE_PS, level=VDD):
    return np.interp(time, [mid - edge / 2, mid + edge / 2], [0.0, level])


def edge_block(delay_ps, stop=700.0, **extra):
    """A block with the strobe rising at its mid and out rising delay_ps later; None leaves out flat."""
    time = np.arange(0.0, stop + 0.5, 1.0)
    out = np.zeros_like(time) if delay_ps is None else ramp(time, STROBE_MID + delay_ps)
    found = {"time": time * PS, "v(in)": ramp(time, STROBE_MID), "v(out)": out}
    found.update({name: np.full_like(time, value) for name, value in extra.items()})
    return found


def wave_text(blocks):
    """wrdata text with a header before every block, as set appendwrite and wr_vecnames give."""
    lines = []
    for block in blocks:
        names = list(block)
        lines.append(" ".join(names))
        for index in range(len(block["time"])):
            lines.append(" ".join(f"{block[name][index]:.9e}" for name in names))
    return "\n".join(lines) + "\n"


def fake_simulate(monkeypatch, files, output=""):
    """Stand in for ngspice: write the given wave files into the run folder and return the log text."""
    decks = []

    def simulate(folder, text):
        folder.mkdir(parents=True, exist_ok=True)
        decks.append(text)
        for name, blocks in files.items():
            (folder / name).write_text(wave_text(blocks))
        return folder, output

    monkeypatch.setattr(study, "simulate", simulate)
    return decks


# Trim bits and labels


@pytest.mark.parametrize("code, bits", [(0, [0, 0, 0, 0, 0]), (9, [1, 0, 0, 1, 0]), (16, [0, 0, 0, 0, 1]),
                                        (31, [1, 1, 1, 1, 1])])
def test_bits_of_is_least_significant_first(code, bits):
    print(f"bt {code}: {study.bits_of(code)}")
    assert study.bits_of(code) == bits


def test_code_sources_drive_the_set_bits_to_the_supply():
    found = study.code_sources(9, 1.14)
    print(found)
    assert found == ["vbt0 bt0 0 1.14", "vbt1 bt1 0 0", "vbt2 bt2 0 0", "vbt3 bt3 0 1.14", "vbt4 bt4 0 0"]


@pytest.mark.parametrize("value, digits, text", [(0.03, 2, "3.00"), (0.03, 0, "3"), (0.045, 1, "4.5"),
                                                 (0.000049, 2, "0.00"), (0.000051, 2, "0.01")])
def test_percent(value, digits, text):
    print(f"{value} prints as {study.percent(value, digits)} %")
    assert study.percent(value, digits) == text


# Rising delay


@pytest.mark.parametrize("delay_ps", [0.5, 137.25, 600.0])
def test_rise_delay_is_the_time_between_the_half_supply_crossings(delay_ps):
    found = study.rise_delay(edge_block(delay_ps), VDD, "test")
    print(f"delay {found / PS:.4f} ps, set {delay_ps} ps")
    assert found == pytest.approx(delay_ps * PS, abs=1e-6 * PS)


def test_rise_delay_uses_the_supply_of_the_run():
    # Hand check: out ramps 0 to 1.2 V over 20 ps, so at 1.14 V its half-supply crossing is 0.5 ps earlier
    found = study.rise_delay(edge_block(100.0), 1.14, "test")
    strobe = STROBE_MID - 0.5
    print(f"delay {found / PS:.4f} ps at 1.14 V, strobe crossing {strobe} ps")
    assert found == pytest.approx(100.0 * PS, abs=1e-6 * PS)


def test_rise_delay_skips_an_out_edge_before_the_strobe():
    block = edge_block(150.0)
    time = block["time"] / PS
    block["v(out)"] = np.maximum(block["v(out)"], ramp(time, 10.0) - ramp(time, 18.0, edge=4.0))
    found = study.rise_delay(block, VDD, "test")
    print(f"delay {found / PS:.4f} ps with a glitch on out at 10 ps")
    assert found == pytest.approx(150.0 * PS, abs=1e-6 * PS)


@pytest.mark.parametrize("case", ["no strobe", "out flat", "out only before", "out falls"])
def test_rise_delay_fails_where_an_edge_is_missing(case):
    block = edge_block(100.0)
    time = block["time"] / PS
    if case == "no strobe":
        block["v(in)"] = np.zeros_like(time)
    if case == "out flat":
        block["v(out)"] = np.zeros_like(time)
    if case == "out only before":
        block["v(out)"] = ramp(time, 10.0)
    if case == "out falls":
        block["v(out)"] = VDD - ramp(time, 200.0)
    with pytest.raises(study.StudyError) as error:
        study.rise_delay(block, VDD, case)
    print(f"refused: {error.value}")


# Wave files


def test_blocks_of_reads_every_block(tmp_path):
    path = tmp_path / "delay.txt"
    path.write_text(wave_text([edge_block(90.0), edge_block(110.0)]))
    blocks = study.blocks_of(path, ("v(in)", "v(out)"), 2)
    found = [study.rise_delay(block, VDD, "test") / PS for block in blocks]
    print(f"delays {found} ps")
    assert found == pytest.approx([90.0, 110.0], abs=1e-6)


GOOD = "time v(in) v(out)\n0 0 0\n1e-12 0.6 0.1\n2e-12 1.2 0.2\n"


@pytest.mark.parametrize("text, count", [
    (None, 1),
    ("", 1),
    (GOOD.replace("0.6", "abc"), 1),
    (GOOD.replace("0.6", "nan"), 1),
    (GOOD.replace(" v(out)", ""), 1),
    (GOOD + "3e-12 1.2\n", 1),
    (GOOD.replace("2e-12", "0.5e-12"), 1),
    ("0 0 0\n" + GOOD, 1),
    (GOOD, 2),
    (GOOD + GOOD, 1),
    (GOOD + GOOD, 3),
], ids=["missing", "empty", "word", "nan", "no vector", "cut row", "backwards", "no header", "one of two",
        "two of one", "two of three"])
def test_a_garbled_or_missing_wave_fails(tmp_path, text, count):
    path = tmp_path / "delay.txt"
    if text is not None:
        path.write_text(text)
    with pytest.raises(study.StudyError) as error:
        study.blocks_of(path, ("v(in)", "v(out)"), count)
    print(f"refused: {error.value}")


# Interpolation in logs


def test_log_interpolate_is_exact_on_a_power_law():
    # Hand check: y = 4 x^-2 through the runs gives 4 / 1.1^2 = 3.305785 at 1.1 and 4 / 2^2 = 1 beyond them
    abscissa = [0.5, 1.0, 1.5]
    ordinate = [4.0 * value ** -2 for value in abscissa]
    inside = study.log_interpolate(1.1, abscissa, ordinate)
    beyond = study.log_interpolate(2.0, abscissa, ordinate)
    below = study.log_interpolate(0.25, abscissa, ordinate)
    print(f"inside {inside:.6f}, beyond {beyond:.6f}, below {below:.6f}")
    assert inside == pytest.approx(3.305785, rel=1e-6)
    assert beyond == pytest.approx(1.0, rel=1e-12)
    assert below == pytest.approx(64.0, rel=1e-12)


def test_log_interpolate_follows_each_segment():
    # Hand check: between 1 and 2 the slope in logs is 1, between 2 and 4 it is 2, so 3 gives 2 (3/2)^2 = 4.5
    for abscissa, ordinate in (([1.0, 2.0, 4.0], [1.0, 2.0, 8.0]), ([4.0, 1.0, 2.0], [8.0, 1.0, 2.0])):
        low = study.log_interpolate(1.5, abscissa, ordinate)
        high = study.log_interpolate(3.0, abscissa, ordinate)
        print(f"runs {abscissa}: {low:.6f} at 1.5, {high:.6f} at 3")
        assert low == pytest.approx(1.5)
        assert high == pytest.approx(4.5)


def test_line_scale_inverts_line_delay():
    lines = line_tables(lambda corner, point: 1.0 + 0.01 * point[0] / 85)
    table, point = lines["mos_ss"], (85, 1.26)
    for scale in (0.6, 0.9, 1.33, 2.0):
        delay = study.line_delay(table, point, scale)
        back = study.line_scale(table, point, delay)
        print(f"scale {scale}: {delay / PS:.4f} ps, back to {back:.6f}")
        assert back == pytest.approx(scale, rel=1e-9)
    assert study.line_delay(table, point, 1.0) == pytest.approx(101.0 * PS)


@pytest.mark.parametrize("value", [0.0, -1.0])
def test_log_interpolate_refuses_a_value_without_a_log(value):
    with pytest.raises(ValueError) as error:
        study.log_interpolate(value, [0.5, 1.0], [2.0, 1.0])
    print(f"refused {value}: {error.value}")


# Predicted drift


def test_predicted_drift_by_hand():
    # Hand check: the line is 100 ps / scale everywhere but 110 ps / scale at 85 C 1.14 V, and the goal is 100 ps,
    # so the trim sets scale 1 at home. The current at 85 C 1.14 V is 1.05 of home, so the line gives
    # 110 / 1.05 = 104.762 ps there and the drift is 4.762 %. mos_ss holds its home at 85 C 1.2 V, so it is alike.
    lines = line_tables(lambda corner, point: 1.1 if point == (85, 1.14) else 1.0)
    found = study.predicted_drift(lines, flat_currents({(85, 1.14): 0.05}), GOAL)
    print({corner: round(value * 100, 4) for corner, value in found.items()})
    assert found == {corner: pytest.approx(1.1 / 1.05 - 1, rel=1e-9) for corner in study.CORNERS}
    assert found["mos_tt"] == pytest.approx(0.047619, rel=1e-4)


def test_predicted_drift_is_relative_to_the_current_at_home():
    # Scale every current of a corner alike, so the trim at home takes it out
    lines = line_tables(lambda corner, point: 1.0 + 0.02 * (point[0] - HOMES[corner][0]) / 105)
    base = study.predicted_drift(lines, flat_currents(), GOAL)
    currents = flat_currents()
    currents["mos_ff"] = {point: 3.0 * value for point, value in currents["mos_ff"].items()}
    scaled = study.predicted_drift(lines, currents, GOAL)
    print(f"base {base}, mos_ff currents tripled {scaled}")
    assert scaled == {corner: pytest.approx(value, rel=1e-9) for corner, value in base.items()}


@pytest.mark.parametrize("first, second", [(0.03, -0.04), (-0.04, 0.03), (0.04, -0.03), (-0.03, 0.04)])
def test_predicted_drift_takes_the_worst_point_in_either_order(first, second):
    # Change the current at two points; the line on 1 / scale gives 1 / (1 + change) - 1 there
    found = study.predicted_drift(line_tables(), flat_currents({(-20, 1.14): first, (85, 1.26): second}), GOAL)
    worst = max(abs(1 / (1 + change) - 1) for change in (first, second))
    print(f"changes {first:+.2f} and {second:+.2f}: drift {found['mos_tt'] * 100:.4f} %, hand {worst * 100:.4f} %")
    assert found == {corner: pytest.approx(worst, rel=1e-9) for corner in study.CORNERS}


def test_ideal_bound_finds_a_shape_shared_by_the_corners(monkeypatch):
    # Give every corner the same temperature law, so a current of that shape holds the delay exactly
    law = {-20: 0.95, 27: 1.0, 85: 1.1}

    # Cut each search to 150 rounds, because the full 800 take over ten seconds on this exact case
    search = study.simplex
    monkeypatch.setattr(study, "simplex", lambda cost, start, step, rounds: search(cost, start, step, 150))
    bound, shape = study.ideal_bound(line_tables(lambda corner, point: law[point[0]]), GOAL, False)
    print(f"bound {bound * 100:.5f} %, shape {shape}")
    assert bound < 1e-5
    assert shape == pytest.approx([0.95, 1.1], rel=1e-4)


# Start-up and settling


WAKE_TIME = np.arange(401) * 10 * NS


def wake_block(vref, topology="difference", supply_current=-1e-9):
    found = {"time": WAKE_TIME, "v(vref)": vref, "i(vddr)": np.full_like(WAKE_TIME, supply_current)}
    found.update({f"v(xref.{node})": np.full_like(WAKE_TIME, 0.1 * index)
                  for index, node in enumerate(study.NODES[topology])})
    return found


def wake_vref(final=0.5, offset=0.0, spread=0.0):
    """vref rising from pd falling to final at 500 ns, offset until 1 us, and moving by spread in the last 0.5 us."""
    vref = np.interp(WAKE_TIME, [study.PD_FALL_S, 500 * NS], [0.0, final])
    vref[(WAKE_TIME > 505 * NS) & (WAKE_TIME < 995 * NS)] += offset
    return vref + np.interp(WAKE_TIME, [3.5e-6, 4e-6], [0.0, spread])


def run_settled(monkeypatch, tmp_path, vref, ramp=False):
    decks = fake_simulate(monkeypatch, {"wake.txt": [wake_block(vref)]})
    found = study.settled("difference", tmp_path / "bias_ref.spice", tmp_path / "wake", "mos_tt", 27, 1.2, 9, ramp)
    assert "bt 9" in decks[0]
    return found


@pytest.mark.parametrize("share, settle_ns", [(0.99, 490.0), (1.01, 990.0)])
def test_settle_time_on_either_side_of_the_tolerance(monkeypatch, tmp_path, share, settle_ns):
    # Hand check: vref reaches its final value at 500 ns, then sits off it until 1 us, and pd falls at 10 ns
    offset = share * study.SETTLE_TOLERANCE
    found = run_settled(monkeypatch, tmp_path, wake_vref(offset=offset))
    print(f"offset {offset * 1e3:.3f} mV: settled after {found['settle'] / NS:.2f} ns, hand {settle_ns} ns")
    assert found["settle"] == pytest.approx(settle_ns * NS, abs=1e-3 * NS)
    assert found["vref"] == pytest.approx(0.5)


def test_settled_state_and_power_down_figures(monkeypatch, tmp_path):
    found = run_settled(monkeypatch, tmp_path, wake_vref() + 0.002)
    print({key: round(float(value), 6) for key, value in found.items()})
    assert [found[node] for node in study.NODES["difference"]] == pytest.approx(
        [0.1 * index for index in range(len(study.NODES["difference"]))])
    assert found["off_current"] == pytest.approx(1e-9)
    assert found["off_vref"] == pytest.approx(0.002)


def test_settle_time_from_a_ramp_counts_from_its_end(monkeypatch, tmp_path):
    found = run_settled(monkeypatch, tmp_path, wake_vref(offset=2e-3), ramp=True)
    print(f"settled {found['settle'] / NS:.2f} ns after the ramp's end")
    assert found["settle"] == pytest.approx(1000 * NS - study.RAMP_S, abs=1e-3 * NS)


@pytest.mark.parametrize("final, started", [(0.99 * study.STARTED_MIN_V, False), (1.01 * study.STARTED_MIN_V, True)])
def test_a_reference_below_the_start_level_did_not_start(monkeypatch, tmp_path, final, started):
    vref = wake_vref(final=final)
    if started:
        found = run_settled(monkeypatch, tmp_path, vref)
        print(f"final {final * 1e3:.2f} mV: started, vref {found['vref'] * 1e3:.2f} mV")
        assert found["vref"] == pytest.approx(final)
    else:
        with pytest.raises(study.NotStarted) as error:
            run_settled(monkeypatch, tmp_path, vref)
        print(f"final {final * 1e3:.2f} mV refused: {error.value}")


@pytest.mark.parametrize("share, still", [(0.9, False), (1.1, True)])
def test_a_reference_still_moving_at_the_end_has_not_settled(monkeypatch, tmp_path, share, still):
    vref = wake_vref(spread=share * study.SETTLED_SPREAD)
    if still:
        with pytest.raises(study.NotStarted) as error:
            run_settled(monkeypatch, tmp_path, vref)
        print(f"spread {share} of the limit refused: {error.value}")
    else:
        found = run_settled(monkeypatch, tmp_path, vref)
        print(f"spread {share} of the limit: settled, vref {found['vref'] * 1e3:.4f} mV")
        assert found["vref"] == pytest.approx(0.5 + share * study.SETTLED_SPREAD)


def test_a_wake_without_a_node_fails(monkeypatch, tmp_path):
    block = wake_block(wake_vref())
    del block["v(xref.stc)"]
    fake_simulate(monkeypatch, {"wake.txt": [block]})
    with pytest.raises(study.StudyError) as error:
        study.settled("difference", tmp_path / "bias_ref.spice", tmp_path / "wake", "mos_tt", 27, 1.2, 9)
    print(f"refused: {error.value}")


# Operating points and candidates


def point_log(skip=None, garble=None):
    lines = ["Circuit: bias_ref candidate"]
    for temperature, supply in POINTS:
        if (temperature, supply) == skip:
            continue
        current = "abc" if (temperature, supply) == garble else f"{2.5e-6 + temperature * 1e-9:.6e}"
        lines.append(f"point {temperature} {supply:g} {current} 0.55")
    return "\n".join(lines) + "\n"


def run_points(monkeypatch, tmp_path, output):
    state = {"vref": 0.55, **{node: 0.5 for node in study.NODES["difference"]}}
    monkeypatch.setattr(study, "settled", lambda *arguments, **keywords: dict(state))
    fake_simulate(monkeypatch, {}, output)
    return study.operating_points("difference", PICK, tmp_path / "level", "mos_tt")



def test_operating_points_read_every_point(monkeypatch, tmp_path):
    found, _ = run_points(monkeypatch, tmp_path, point_log())
    print(f"{len(found)} points, {found[(85, 1.26)]} at 85 C 1.26 V")
    assert set(found) == set(POINTS)
    assert found[(85, 1.26)] == pytest.approx((2.585e-6, 0.55))


@pytest.mark.parametrize("output", [point_log(skip=(27, 1.2)), "", point_log(garble=(-20, 1.14)),
                                    point_log().replace("0.55", "nan", 1)],
                         ids=["one missing", "empty", "word", "nan"])
def test_operating_points_fail_on_a_missing_or_garbled_log(monkeypatch, tmp_path, output):
    with pytest.raises(study.StudyError) as error:
        run_points(monkeypatch, tmp_path, output)
    print(f"refused: {error.value}")


def candidate(monkeypatch, vref_offset=0.0, low_share=1.0, not_started=None):
    """Stand-in operating points: 1 at every point but 85 C 1.14 V, low_share there, and vref off the wake's."""
    home_current = (study.BASE_UNITS + study.SIZING_CODE) * study.UNIT_CURRENT
    calls = []

    def operating_points(topology, size, folder, corner):
        calls.append((folder.name, corner, size["mirror"]))
        if not_started == corner and folder.name != "level":
            raise study.NotStarted(f"{topology} wake: vref stays at 0.0 mV, the reference did not start")
        found = {point: (home_current * (low_share if point == (85, 1.14) else 1.0), 0.55 + vref_offset)
                 for point in POINTS}
        return found, {"vref": 0.55}

    monkeypatch.setattr(study, "operating_points", operating_points)
    return calls


@pytest.mark.parametrize("share, kept", [(0.99, True), (1.01, False)])
def test_a_candidate_off_its_wake_state_is_turned_down(monkeypatch, tmp_path, share, kept):
    calls = candidate(monkeypatch, vref_offset=share * study.SETTLE_TOLERANCE)
    size, result, reason = study.size_candidate("difference", dict(PICK), tmp_path, line_tables(), GOAL)
    print(f"vref off by {share} of the tolerance: {result or reason}, runs {calls}")
    assert (result is not None) == kept
    if not kept:
        assert "is not the state the wake settles in" in reason


@pytest.mark.parametrize("share, kept", [(1.01 * study.COLLAPSED_SHARE, True), (0.99 * study.COLLAPSED_SHARE, False)])
def test_a_candidate_with_a_collapsed_point_is_turned_down(monkeypatch, tmp_path, share, kept):
    candidate(monkeypatch, low_share=share)
    _, result, reason = study.size_candidate("difference", dict(PICK), tmp_path, line_tables(), GOAL)
    print(f"low point at {share:.3f} of home: {result or reason}")
    assert (result is not None) == kept
    if kept:
        # The line on 1 / scale at 85 C 1.14 V gives 1 / share - 1 there
        assert result["drift"]["mos_tt"] == pytest.approx(1 / share - 1, rel=1e-9)
    else:
        assert reason.startswith("a collapsed state")


def test_a_candidate_that_does_not_start_gives_the_reason_and_corner(monkeypatch, tmp_path):
    candidate(monkeypatch, not_started="mos_ss")
    _, result, reason = study.size_candidate("difference", dict(PICK), tmp_path, line_tables(), GOAL)
    print(f"turned down: {reason}")
    assert result is None
    assert reason == "vref stays at 0.0 mV, the reference did not start at mos_ss"


@pytest.mark.parametrize("mirror, output, expected", [
    (16, (study.BASE_UNITS + study.SIZING_CODE) * study.UNIT_CURRENT, 16),
    (16, 2 * (study.BASE_UNITS + study.SIZING_CODE) * study.UNIT_CURRENT, 32),
    (44, 0.75 * (study.BASE_UNITS + study.SIZING_CODE) * study.UNIT_CURRENT, 33),
    (16, 1e-9, 1),
])
def test_sized_scales_the_diode_to_the_nominal_current(mirror, output, expected):
    # Hand check: bt 9 carries 23 + 9 units of 2.5632 uA / 32.5, so the diode grows as the output falls short
    found = study.sized(dict(PICK, mirror=mirror), output)
    print(f"mirror {mirror} at {output * 1e6:.4f} uA: {found['mirror']}")
    assert found["mirror"] == expected
    assert {key: value for key, value in found.items() if key != "mirror"} == {
        key: value for key, value in PICK.items() if key != "mirror"}


# Schematic against the pick


def test_table_of_the_pick_is_the_sizes_table():
    found = study.table_of(PICK)
    print(f"{len(found)} keys; differing: {[key for key in SIZES if SIZES.get(key) != found.get(key)]}")
    assert found == SIZES


@pytest.mark.parametrize("key", sorted(PICK))
def test_table_of_follows_each_size(key):
    changed = study.table_of(dict(PICK, **{key: PICK[key] + 1}))
    differing = [name for name in SIZES if changed[name] != SIZES[name]]
    print(f"{key} + 1 changes {differing}")
    assert len(differing) == 1


def test_schematic_holds_the_devices_of_the_pick():
    pick = study.devices_of(study.subcircuit("difference", PICK))
    drawn = study.devices_of(study.SCHEMATIC.read_text())
    print(f"{len(pick)} devices in the pick, {len(drawn)} drawn")
    assert pick == drawn


def test_devices_of_ignores_names_order_and_chain_nodes():
    text = study.subcircuit("difference", PICK)
    lines = text.splitlines()
    renamed = [re.sub(r"^X(\S+)", r"Xalt\1", line) for line in lines]
    renamed = [re.sub(r"\brc(\d+)\b", r"rq\1", line) for line in reversed(renamed)]
    renamed.append("xref bt0 bt1 bt2 bt3 bt4 pd vref vdd vss bias_ref")
    print(f"{len(study.devices_of(text))} devices")
    assert study.devices_of("\n".join(renamed)) == study.devices_of(text)


@pytest.mark.parametrize("change", ["width", "node", "segment", "device"])
def test_devices_of_sees_a_changed_device(change):
    text = study.subcircuit("difference", PICK)
    if change == "width":
        changed = text.replace("XDU4 d4 g vdd vdd sg13_lv_pmos w=8u", "XDU4 d4 g vdd vdd sg13_lv_pmos w=8.5u")
    if change == "node":
        changed = text.replace("XSC g x vss", "XSC g y vss")
    if change == "segment":
        changed = study.subcircuit("difference", dict(PICK, ctat_segments=11))
    if change == "device":
        changed = text.replace("XPV vref pd vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1\n", "")
    assert changed != text
    print(f"{change}: {len(study.devices_of(changed))} devices against {len(study.devices_of(text))}")
    assert study.devices_of(changed) != study.devices_of(text)


# Trim and drift through stand-in runs


STATE = {node: 0.5 for node in study.NODES["difference"]}


def trim_blocks(delays_ps, g=0.5):
    return [edge_block(delay, stop=study.TRIM_STOP_PS, **{"v(xref.g)": g, "i(vddr)": -(3e-6 + code * 1e-8)})
            for code, delay in enumerate(delays_ps)]


def run_trim(monkeypatch, tmp_path, delays_ps, g=0.5):
    decks = fake_simulate(monkeypatch, {"delay.txt": trim_blocks(delays_ps, g)})
    found = study.trim("difference", tmp_path / "bias_ref.spice", tmp_path / "line.spice", tmp_path / "trim", "mos_tt",
                       27, 1.2, STATE, GOAL)
    assert decks[0].count("\ntran ") == study.CODES
    return found


def ladder(nearest, below, above):
    """Delays that fall 4 ps a code, with the codes beside the nearest at below and above in ps."""
    delays = [100.0 + 4.0 * (nearest - code) for code in range(study.CODES)]
    if nearest > 0:
        delays[nearest - 1] = below
    if nearest + 1 < study.CODES:
        delays[nearest + 1] = above
    return delays


@pytest.mark.parametrize("nearer, code", [("lower", 12), ("upper", 13)])
def test_trim_keeps_the_code_nearest_the_goal(monkeypatch, tmp_path, nearer, code):
    delays = [150.0 - 4.0 * index for index in range(study.CODES)]
    delays[12], delays[13] = (101.0, 98.5) if nearer == "lower" else (101.5, 99.0)
    found = run_trim(monkeypatch, tmp_path, delays)
    print(f"bt 12 {delays[12]} ps, bt 13 {delays[13]} ps: bt {found['code']}, residual {found['residual'] * 100:.3f} %")
    assert found["code"] == code
    assert found["delay"] == pytest.approx(delays[code] * PS, abs=1e-6 * PS)
    assert found["residual"] == pytest.approx(abs(delays[code] / 100.0 - 1), abs=1e-8)
    assert found["supply_current"] == pytest.approx(3e-6 + code * 1e-8)


@pytest.mark.parametrize("below, above, step", [(104.0, 97.0, 0.04), (103.0, 96.0, 0.04)])
def test_trim_step_is_the_larger_change_beside_the_code(monkeypatch, tmp_path, below, above, step):
    found = run_trim(monkeypatch, tmp_path, ladder(10, below, above))
    print(f"neighbours {below} and {above} ps: step {found['step'] * 100:.3f} %")
    assert found["code"] == 10
    assert found["step"] == pytest.approx(step, abs=1e-8)


@pytest.mark.parametrize("nearest, step", [(0, 0.06), (study.CODES - 1, 0.05)])
def test_trim_step_at_an_end_is_the_one_step_beside_it(monkeypatch, tmp_path, nearest, step):
    delays = [100.0 + 1.5 * (nearest - code) for code in range(study.CODES)]
    delays[1 if nearest == 0 else nearest - 1] = 94.0 if nearest == 0 else 105.0
    found = run_trim(monkeypatch, tmp_path, delays)
    print(f"bt {found['code']}: step {found['step'] * 100:.3f} %")
    assert found["code"] == nearest
    assert found["step"] == pytest.approx(step, abs=1e-8)


def test_trim_largest_step_is_over_every_code(monkeypatch, tmp_path):
    # Hand check: bt 3 to bt 4 goes from 200 ps to 180 ps, a step of 10 %
    delays = [212.0 - 4.0 * code for code in range(study.CODES)]
    delays[4] = 180.0
    found = run_trim(monkeypatch, tmp_path, delays)
    print(f"largest step {found['largest_step'] * 100:.3f} % at bt {found['code']}")
    assert found["largest_step"] == pytest.approx(0.1, abs=1e-8)


@pytest.mark.parametrize("share, kept", [(0.99, True), (1.01, False)])
def test_trim_refuses_a_run_off_the_settled_state(monkeypatch, tmp_path, share, kept):
    g = 0.5 + share * study.STATE_TOLERANCE_V
    if kept:
        found = run_trim(monkeypatch, tmp_path, ladder(8, 104.0, 96.0), g)
        print(f"g off by {share} of the tolerance: bt {found['code']}")
        assert found["code"] == 8
    else:
        with pytest.raises(study.StudyError) as error:
            run_trim(monkeypatch, tmp_path, ladder(8, 104.0, 96.0), g)
        print(f"g off by {share} of the tolerance refused: {error.value}")


@pytest.mark.parametrize("cut", ["one block short", "one code without out"])
def test_trim_fails_on_a_short_run_or_missing_edge(monkeypatch, tmp_path, cut):
    delays = ladder(8, 104.0, 96.0)
    if cut == "one code without out":
        delays[20] = None
    blocks = trim_blocks(delays)
    if cut == "one block short":
        blocks = blocks[:-1]
    fake_simulate(monkeypatch, {"delay.txt": blocks})
    with pytest.raises(study.StudyError) as error:
        study.trim("difference", tmp_path / "bias_ref.spice", tmp_path / "line.spice", tmp_path / "trim", "mos_tt",
                   27, 1.2, STATE, GOAL)
    print(f"refused: {error.value}")


def test_held_reads_one_delay(monkeypatch, tmp_path):
    fake_simulate(monkeypatch, {"delay.txt": [edge_block(103.5, **{"v(xref.g)": 0.5, "i(vddr)": -3e-6})]})
    found = study.held("difference", tmp_path / "n.spice", tmp_path / "l.spice", tmp_path / "held", "mos_ss",
                       (85, 1.14), 11, STATE)
    print(f"held delay {found / PS:.4f} ps")
    assert found == pytest.approx(103.5 * PS, abs=1e-6 * PS)


def run_verify(monkeypatch, tmp_path, held_ps):
    """verify with the runs stood in: each corner's held delay comes from held_ps by point, 100 ps elsewhere."""
    monkeypatch.setattr(study, "settled", lambda *arguments: {"g": 0.5, "vref": 0.55})
    monkeypatch.setattr(study, "trim", lambda *arguments: {"code": 9})
    monkeypatch.setattr(study, "held", lambda topology, netlist, line, folder, corner, point, code, state:
                        held_ps.get(point, 100.0) * PS)
    with ThreadPoolExecutor(2) as pool:
        return study.verify("difference", tmp_path / "n.spice", tmp_path / "l.spice", tmp_path, pool, GOAL)


@pytest.mark.parametrize("first, second", [(103.0, 96.0), (96.0, 103.0), (97.0, 104.0), (104.0, 97.0)])
def test_verify_takes_the_worst_point_in_either_order(monkeypatch, tmp_path, first, second):
    # mos_tt and mos_ss hold their home at 100 ps; mos_ff sets its home at -20 C 1.2 V to 100 ps as well
    found = run_verify(monkeypatch, tmp_path, {(-20, 1.14): first, (85, 1.26): second})
    worst_point = (-20, 1.14) if abs(first - 100) > abs(second - 100) else (85, 1.26)
    worst = max(abs(first - 100), abs(second - 100)) / 100
    for corner in study.CORNERS:
        drift = found["drift"][corner]
        print(f"{corner}: {drift['worst'] * 100:.3f} % at {drift['at']}, hand {worst * 100:.3f} % at {worst_point}")
        assert drift["worst"] == pytest.approx(worst, abs=1e-9)
        assert drift["at"] == worst_point


# Report


def report_results(drift=0.01, residual=0.01, step=0.01):
    trims = {condition: {"code": 9, "delay": GOAL, "residual": 0.0, "step": 0.01, "largest_step": 0.0,
                         "supply_current": 3e-6} for condition in study.TRIMMED}
    drifts = {corner: {"worst": 0.0, "at": HOMES[corner], "changes": {point: 0.0 for point in POINTS}}
              for corner in study.CORNERS}
    entry = {"trims": trims, "drift": drifts}
    wake = {(condition, ramp): {"off_current": 1e-9, "off_vref": 1e-3, "vref": 0.55, "settle": 200 * NS}
            for condition in study.TRIMMED for ramp in (False, True)}
    return {"goal": GOAL, "lines": line_tables(), "bound": (0.01, [1.0, 1.0, 1.0, 1.0]), "flat_bound": (0.02, [1.0, 1.0]),
            "sizing": {topology: [] for topology in study.TOPOLOGIES}, "transients": {"schematic": entry},
            "chosen": "difference", "wake": wake}


def limits_row(tmp_path, results):
    path = tmp_path / "runs.rst"
    study.write_report(results, "study", "today", 1.0, path)
    found = tables(path.read_text())["Worst figures against the limits"]
    return found[0], {row[0]: row[1:] for row in found[1:]}["schematic"]


LIMITS = [("drift", 0, study.DRIFT_LIMIT), ("residual", 1, study.RESIDUAL_LIMIT), ("step", 2, study.STEP_LIMIT)]


@pytest.mark.parametrize("share, verdict", [(0.99, "met"), (1.0, "met"), (1.01, "missed")])
@pytest.mark.parametrize("name, column, limit", LIMITS, ids=[name for name, _, _ in LIMITS])
def test_report_limits_on_either_side(tmp_path, name, column, limit, share, verdict):
    results = report_results()
    value = share * limit
    entry = results["transients"]["schematic"]
    if name == "drift":
        entry["drift"]["mos_ss"]["worst"] = value
    if name == "residual":
        entry["trims"][study.CROSSINGS[0]]["residual"] = value
    if name == "step":
        entry["trims"][study.TRIMMED[0]]["largest_step"] = value
    head, row = limits_row(tmp_path, results)
    print(f"{name} at {share} of {limit}: {row[column]} under '{head[column + 1]}'")
    assert row[column].split(",")[0] == verdict
    assert row[column].split(", ")[1] == study.percent(value)


@pytest.mark.parametrize("order", ["first", "last"])
def test_report_takes_the_worst_corner_and_condition_in_either_order(tmp_path, order):
    results = report_results()
    entry = results["transients"]["schematic"]
    corners = list(study.CORNERS) if order == "first" else list(reversed(study.CORNERS))
    conditions = list(study.TRIMMED) if order == "first" else list(reversed(study.TRIMMED))
    for rank, corner in enumerate(corners):
        entry["drift"][corner]["worst"] = 0.035 - 0.01 * rank
    for rank, condition in enumerate(conditions):
        entry["trims"][condition]["residual"] = 0.031 - 0.005 * rank
        entry["trims"][condition]["largest_step"] = 0.05 - 0.01 * rank
    _, row = limits_row(tmp_path, results)
    print(f"worst {order}: {row}")
    assert row == ["missed, 3.50", "missed, 3.10", "missed, 5.00"]


def test_report_line_table_gives_the_current_needed(tmp_path):
    # Hand check: at mos_ss 85 C 1.26 V the line is 2 % slower, so it needs 1.02 of the current of home
    results = report_results()
    results["lines"] = line_tables(lambda corner, point: 1.02 if (corner, point) == ("mos_ss", (85, 1.26)) else 1.0)
    path = tmp_path / "runs.rst"
    study.write_report(results, "study", "today", 1.0, path)
    rows = {tuple(row[:3]): row for row in tables(path.read_text())["Line at code 8 on an ideal current"][1:]}
    print(f"row {rows[('mos_ss', '85', '1.26')]}, home {rows[('mos_ss', '85', '1.2')]}")
    assert rows[("mos_ss", "85", "1.26")][3:] == ["102.0", "1.020"]
    assert rows[("mos_ss", "85", "1.2")][3:] == ["100.0", "1.000"]


# ngspice runs through a stand-in binary


def fake_kit(monkeypatch, tmp_path, script=None):
    root = tmp_path / "pdk"
    init = root / "ihp-sg13g2" / "libs.tech" / "ngspice" / ".spiceinit"
    init.parent.mkdir(parents=True)
    init.write_text("set ngbehavior=hsa\n")
    monkeypatch.setenv("PDK_ROOT", str(root))
    binaries = tmp_path / "bin"
    binaries.mkdir()
    if script is not None:
        path = binaries / "ngspice"
        path.write_text("#!/bin/sh\n" + script)
        path.chmod(0o755)
    monkeypatch.setenv("PATH", str(binaries))


def test_simulate_returns_the_log_of_a_clean_run(monkeypatch, tmp_path):
    fake_kit(monkeypatch, tmp_path, 'printf "Circuit: test\\npoint 27 1.2 1e-6 0.5\\n" > run.log\nexit 0\n')
    folder = tmp_path / "run"
    folder.mkdir()
    (folder / "stale.txt").write_text("old")
    found, output = study.simulate(folder, "** test\n.end\n")
    print(f"log {output!r}, files {sorted(path.name for path in folder.iterdir())}")
    assert found == folder
    assert "point 27 1.2" in output
    assert not (folder / "stale.txt").exists()
    assert (folder / ".spiceinit").exists() and (folder / "run.sp").read_text() == "** test\n.end\n"


@pytest.mark.parametrize("script", [
    'printf "Error: unknown subckt\\n" > run.log\nexit 0\n',
    'printf "doAnalyses: TRAN:  Timestep too small\\n" > run.log\nexit 0\n',
    'printf "run simulation(s) aborted\\n" > run.log\nexit 0\n',
    'printf "Warning: no such vector v(out)\\n" > run.log\nexit 0\n',
    'printf "Circuit: test\\n" > run.log\nexit 1\n',
    "exit 3\n",
], ids=["error", "timestep", "aborted", "no vector", "exit 1", "no log"])
def test_simulate_fails_on_a_failed_run(monkeypatch, tmp_path, script):
    fake_kit(monkeypatch, tmp_path, script)
    with pytest.raises(study.StudyError) as error:
        study.simulate(tmp_path / "run", "** test\n.end\n")
    print(f"refused: {error.value}")


def test_simulate_fails_without_the_kit_file(monkeypatch, tmp_path):
    fake_kit(monkeypatch, tmp_path, "exit 0\n")
    (tmp_path / "pdk" / "ihp-sg13g2" / "libs.tech" / "ngspice" / ".spiceinit").unlink()
    with pytest.raises(study.StudyError) as error:
        study.simulate(tmp_path / "run", "** test\n.end\n")
    print(f"refused: {error.value}")


def test_simulate_fails_without_ngspice(monkeypatch, tmp_path):
    fake_kit(monkeypatch, tmp_path)
    with pytest.raises(study.StudyError) as error:
        study.simulate(tmp_path / "run", "** test\n.end\n")
    print(f"refused: {error.value}")


def test_main_stops_without_ngspice(monkeypatch, tmp_path, capsys):
    fake_kit(monkeypatch, tmp_path)
    found = study.main(["--runs", str(tmp_path / "runs")])
    message = capsys.readouterr().err
    print(f"exit {found}: {message.strip()}")
    assert found == 2
    assert "ngspice is not on PATH" in message
