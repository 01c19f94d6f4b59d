"""Sizing code of the delay line"""

import collections
import importlib.util
import itertools
import math
import re
import tomllib
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
spec = importlib.util.spec_from_file_location("sizing", ROOT / "design/uwb_tx/sizing.py")
sizing = importlib.util.module_from_spec(spec)
spec.loader.exec_module(sizing)

SIZES = tomllib.loads((ROOT / "design/uwb_tx/sizes.toml").read_text())


def test_probes_are_read():
    text = "noise\ndelay_8 = 2.1e-10\nstanding_8 = 3.5e-05\n"
    values = sizing.parse_probes(text, ["delay_8", "standing_8"])
    print("read", values)
    assert values == {"delay_8": 2.1e-10, "standing_8": 3.5e-05}


@pytest.mark.parametrize("text", ["delay_8 = 2e-10\n", "", "delay_8 = 2e-10\nstanding_8 = abc\n",
                                  "delay_8 = nan\nstanding_8 = 1\n"])
def test_missing_or_garbled_probes_fail(text):
    print("garbled:", repr(text))
    with pytest.raises(sizing.SizingError):
        sizing.parse_probes(text, ["delay_8", "standing_8"])


def test_the_secant_reaches_an_inverse_law_in_two_steps():
    # Span as the inverse of current: the first step scales, the second lands
    def span(current):
        return 12.0 / current

    points = [(0.3, span(0.3))]
    points.append((sizing.next_current(points, 48.0), None))
    points[-1] = (points[-1][0], span(points[-1][0]))
    print(points)
    assert points[-1][1] == pytest.approx(48.0)
    assert sizing.next_current(points, 48.0) == pytest.approx(0.25)


def test_a_rising_span_is_treated_as_falling():
    points = [(0.2, 40.0), (0.3, 45.0)]
    current = sizing.next_current(points, 48.0)
    print(f"next current {current:.4f} uA")
    assert current < 0.3


@pytest.mark.parametrize("points", [[], [(0.0, 40.0)], [(0.2, -1.0)]])
def test_the_secant_refuses_bad_points(points):
    with pytest.raises(sizing.SizingError):
        sizing.next_current(points, 48.0)


def test_sensitivity_signs():
    low, high = sizing.sensitivity(200.0, 202.0, 199.0)
    assert low == pytest.approx(1.0) and high == pytest.approx(-0.5)
    with pytest.raises(sizing.SizingError):
        sizing.sensitivity(0.0, 1.0, 1.0)


def result(stages=1, low=0.5, high=-0.5, step=4.0, span=46.0, standing=30.0, mid=220.0, history=0.3):
    return {"size": {"stages": stages}, "low_pct": low, "high_pct": high, "largest_step_ps": step,
            "least_span_ps": span, "standing_ua": standing, "mid_ps": mid, "history_ps": history}


@pytest.mark.parametrize("order", [1, -1])
def test_pick_takes_the_least_supply_change_in_either_order(order):
    better, worse = result(low=0.3, high=-0.2), result(low=0.1, high=-0.9)
    picked = sizing.pick([better, worse][::order])
    print("picked", picked)
    assert picked is better


@pytest.mark.parametrize("order", [1, -1])
def test_a_tie_goes_to_fewer_stages(order):
    one, two = result(stages=1), result(stages=2)
    assert sizing.pick([one, two][::order]) is one


@pytest.mark.parametrize("key, inside, outside", [
    ("largest_step_ps", sizing.STEP_MAX_PS - 0.01, sizing.STEP_MAX_PS + 0.01),
    ("least_span_ps", sizing.SPAN_MIN_PS + 0.01, sizing.SPAN_MIN_PS - 0.01),
    ("standing_ua", sizing.STANDING_MAX_UA - 0.1, sizing.STANDING_MAX_UA + 0.1),
    ("mid_ps", sizing.MID_DELAY_MAX_PS - 0.1, sizing.MID_DELAY_MAX_PS + 0.1),
    ("history_ps", sizing.HISTORY_MAX_PS - 0.01, sizing.HISTORY_MAX_PS + 0.01),
    ("history_ps", -sizing.HISTORY_MAX_PS + 0.01, -sizing.HISTORY_MAX_PS - 0.01),
])
def test_each_target_just_beside_its_limit(key, inside, outside):
    kept, refused = result(), result(low=0.0, high=0.0)
    kept[key], refused[key] = inside, outside
    print(key, inside, outside)
    assert sizing.admissible(kept) and not sizing.admissible(refused)
    assert sizing.pick([refused, kept]) is kept


def test_pick_fails_when_nothing_is_admissible():
    with pytest.raises(sizing.SizingError, match="no candidate"):
        sizing.pick([None, result(step=9.0)])


def test_missing_ngspice_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    size = next(sizing.candidates())
    with pytest.raises(sizing.SizingError, match="ngspice"):
        sizing.delays(size, 0.2, tmp_path / "run")


def devices(lines):
    """Multiset of (model, w, l, ng) of a subcircuit, with parallel pieces of one device merged by name."""
    found = collections.Counter()
    for line in lines:
        fields = line.split()
        if not fields or not fields[0].lower().startswith("x") or len(fields) < 6:
            continue
        params = dict(re.findall(r"(\w+)=([\d.]+)u?", line))
        found[(fields[5], float(params["w"]), float(params["l"]), int(params.get("ng", 1)))] += 1
    return found


def chosen_size():
    stage, dac, mirror = SIZES["stage"], SIZES["dac"], SIZES["mirror"]
    return {"stages": stage["count"], "base": dac["base_fingers"], "starve": stage["starve_fingers"],
            "restore_p": stage["restore_pmos_w"], "diode": mirror["diode_fingers"], "copy": mirror["pmos_copy_fingers"]}


def test_the_sizing_model_matches_the_schematic():
    # The schematic splits the base in two halves; merge them before comparing
    model = devices(sizing.line_subckt(chosen_size()))
    schematic = devices((ROOT / "design/uwb_tx/delay_line.spice").read_text().splitlines())
    half = SIZES["dac"]["base_fingers"] // 2
    base = ("sg13_lv_nmos", SIZES["dac"]["unit_w"] * half, SIZES["dac"]["unit_l"], half)
    assert schematic.pop(base) == 2
    schematic[("sg13_lv_nmos", base[1] * 2, base[2], half * 2)] += 1
    print("model only:", model - schematic, "schematic only:", schematic - model)
    assert model == schematic


def test_the_table_names_its_generator():
    first = (ROOT / "design/uwb_tx/sizes.toml").read_text().splitlines()[0]
    assert first.startswith("# Generated by design/uwb_tx/sizing.py")


def test_every_candidate_is_distinct():
    sizes = [tuple(sorted(size.items())) for size in sizing.candidates()]
    assert len(sizes) == len(set(sizes))
    assert {size["stages"] for size in sizing.candidates()} == set(sizing.STAGE_COUNTS)


def test_evaluate_takes_each_corners_supply_change_against_its_own_delay(tmp_path, monkeypatch):
    # Stand-in simulations: mos_ss is slower and moves more with the supply than mos_tt
    nominal = {"mos_tt": 200.0, "mos_ss": 260.0, "mos_ff": 180.0}
    change = {"mos_tt": (0.01, -0.005), "mos_ss": (0.03, -0.02), "mos_ff": (0.0, 0.0)}

    def delays(size, unit_ua, workdir, corner="mos_tt", vdd=sizing.VDD, codes=(sizing.MID_CODE,)):
        base = nominal[corner]
        if vdd == sizing.SUPPLIES[0]:
            base *= 1 + change[corner][0]
        elif vdd == sizing.SUPPLIES[1]:
            base *= 1 + change[corner][1]
        return {code: base + 3.0 * code for code in codes}, {code: 30.0 for code in codes}

    monkeypatch.setattr(sizing, "delays", delays)
    monkeypatch.setattr(sizing, "solve_current", lambda size, workdir: 0.2)
    monkeypatch.setattr(sizing, "history", lambda size, unit_ua, workdir, corner="mos_tt": 0.1)
    monkeypatch.setattr(sizing, "trimmed", lambda size, unit_ua, mid, corner, workdir: (48.0, 4.0))
    found = sizing.evaluate(next(sizing.candidates()), tmp_path)
    print(found)
    mid = nominal["mos_ss"] + 3.0 * sizing.MID_CODE
    assert found["low_pct"] == pytest.approx(change["mos_ss"][0] * nominal["mos_ss"] / mid * 100)
    assert found["high_pct"] == pytest.approx(change["mos_ss"][1] * nominal["mos_ss"] / mid * 100)


# Worst over the corners, each pick fed unequal values in both orders


def evaluate_with(monkeypatch, tmp_path, change=None, later=None, spans=None, steps=None):
    """Evaluate one candidate on stand-in simulations; each argument maps a corner to its figure."""
    change = change or {corner: (0.01, -0.01) for corner in sizing.CORNERS}
    later = later or {corner: 0.1 for corner in sizing.CORNERS}
    spans = spans or {corner: 48.0 for corner in sizing.CORNERS}
    steps = steps or {corner: 4.0 for corner in sizing.CORNERS}

    # Set the nominal run's span and top step at mos_tt by its codes 0, 14 and 15
    def delays(size, unit_ua, workdir, corner="mos_tt", vdd=sizing.VDD, codes=(sizing.MID_CODE,)):
        base = 200.0
        if vdd == sizing.SUPPLIES[0]:
            base *= 1 + change[corner][0]
        elif vdd == sizing.SUPPLIES[1]:
            base *= 1 + change[corner][1]
        values = {code: base + 3.0 * (code - sizing.MID_CODE) for code in range(15)}
        values[15] = values[14] + steps["mos_tt"]
        values[0] = values[15] - spans["mos_tt"]
        return {code: values[code] for code in codes}, {code: 30.0 for code in codes}

    monkeypatch.setattr(sizing, "delays", delays)
    monkeypatch.setattr(sizing, "solve_current", lambda size, workdir: 0.2)
    monkeypatch.setattr(sizing, "history", lambda size, unit_ua, workdir, corner="mos_tt": later[corner])
    monkeypatch.setattr(sizing, "trimmed", lambda size, unit_ua, mid, corner, workdir: (spans[corner], steps[corner]))
    found = sizing.evaluate(next(sizing.candidates()), tmp_path)
    print(found)
    return found


@pytest.mark.parametrize("later, worst", [
    ((0.2, -0.6), -0.6),
    ((-0.6, 0.2), -0.6),
    ((0.6, -0.2), 0.6),
    ((-0.2, 0.6), 0.6),
])
def test_evaluate_takes_the_largest_history_of_the_judged_corners(later, worst, tmp_path, monkeypatch):
    by_corner = dict(zip(sizing.JUDGED, later), mos_ff=5.0)
    found = evaluate_with(monkeypatch, tmp_path, later=by_corner)
    assert found["history_ps"] == pytest.approx(worst)


@pytest.mark.parametrize("tt, ss, worse", [
    ((0.03, -0.02), (0.01, -0.005), "mos_tt"),
    ((0.01, -0.005), (0.03, -0.02), "mos_ss"),
    ((0.01, -0.04), (0.03, 0.0), "mos_tt"),
    ((0.03, 0.0), (0.01, -0.04), "mos_ss"),
])
def test_evaluate_takes_the_worse_supply_change_in_either_order(tt, ss, worse, tmp_path, monkeypatch):
    change = {"mos_tt": tt, "mos_ss": ss, "mos_ff": (0.2, -0.2)}
    found = evaluate_with(monkeypatch, tmp_path, change=change)
    assert found["low_pct"] == pytest.approx(change[worse][0] * 100)
    assert found["high_pct"] == pytest.approx(change[worse][1] * 100)


@pytest.mark.parametrize("values", list(itertools.permutations((45.0, 47.0, 49.0))))
def test_evaluate_takes_the_least_span_of_any_corner(values, tmp_path, monkeypatch):
    found = evaluate_with(monkeypatch, tmp_path, spans=dict(zip(sizing.CORNERS, values)))
    assert found["least_span_ps"] == pytest.approx(45.0)
    assert found["span_ps"] == pytest.approx(values[list(sizing.CORNERS).index("mos_tt")])


@pytest.mark.parametrize("values", list(itertools.permutations((3.0, 3.5, 4.2))))
def test_evaluate_takes_the_largest_step_of_any_corner(values, tmp_path, monkeypatch):
    found = evaluate_with(monkeypatch, tmp_path, steps=dict(zip(sizing.CORNERS, values)))
    assert found["largest_step_ps"] == pytest.approx(4.2)
    assert found["top_step_ps"] == pytest.approx(values[list(sizing.CORNERS).index("mos_tt")])
