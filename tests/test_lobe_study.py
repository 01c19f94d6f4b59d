"""Lobe stage study measurements"""

import importlib.util
import math
import re
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
SPEC = importlib.util.spec_from_file_location("lobe_study", ROOT / "design" / "uwb_tx" / "lobe_study.py")
study = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(study)

VDD = 1.2
EDGE = 20.0
PS = 1e-12
TYPICAL = study.TYPICAL
FAILED = study.FAILED

# Half-supply crossing of the strobe, and of the second strobe of a history run, in ps
STROBE_MID = study.STROBE_RISE_PS + study.STROBE_EDGE_PS / 2
SECOND_MID = STROBE_MID + study.HISTORY_GAP_PS


# Synthetic waveforms, times in picoseconds


def grid(stop):
    return np.arange(0.0, stop + 0.5, 1.0)


def trapezoid(time, rise_mid, fall_mid, edge=EDGE):
    """Return a pulse that crosses half the supply at rise_mid and at fall_mid."""
    corners = [rise_mid - edge / 2, rise_mid + edge / 2, fall_mid - edge / 2, fall_mid + edge / 2]
    return np.interp(time, corners, [0.0, VDD, VDD, 0.0])


def ramp(time, mid, edge=EDGE):
    return np.interp(time, [mid - edge / 2, mid + edge / 2], [0.0, VDD])


def lobes(time, pulses):
    """Sum of lobes given as (rise, fall) pairs in ps."""
    return sum((trapezoid(time, rise, fall) for rise, fall in pulses), np.zeros_like(time))


def block(time, **vectors):
    """A wave block as the study reads it, time in seconds; lp0 stands for v(lp0)."""
    found = {"time": time * PS}
    found.update({f"v({name})": value for name, value in vectors.items()})
    return found


def wave_text(time, columns):
    names = ["time"] + list(columns)
    rows = [" ".join(names)]
    for index, moment in enumerate(time):
        rows.append(" ".join(f"{value:.9e}" for value in [moment * PS] + [columns[name][index] for name in columns]))
    return "\n".join(rows) + "\n"


def fake_runs(monkeypatch, make):
    """Stand in for ngspice: each wrdata file of a deck gets the columns that make(index, deck) returns."""
    decks = []

    def simulate(folder, text):
        folder.mkdir(parents=True, exist_ok=True)
        decks.append(text)
        for index, name in enumerate(re.findall(r"^wrdata (\S+)", text, re.M)):
            time, columns = make(index, text)
            (folder / name).write_text(wave_text(time, columns))
        return folder

    monkeypatch.setattr(study, "simulate", simulate)
    return decks


def strobe_columns(time, history=False, standing=2.0e-6):
    data = trapezoid(time, STROBE_MID, STROBE_MID + study.STROBE_WIDTH_PS + study.STROBE_EDGE_PS)
    if history:
        data = data + trapezoid(time, SECOND_MID, SECOND_MID + study.STROBE_WIDTH_PS + study.STROBE_EDGE_PS)
    return {"v(data)": data, "i(vdda)": np.full_like(time, -standing)}


# Lobe edges and figures


def test_width_is_the_time_between_the_half_supply_crossings():
    # Hand check: a lobe rising at 130 ps and falling at 230 ps is 100 ps wide
    time = grid(1500)
    found = study.figure("W2", block(time, lp0=lobes(time, [(130.0, 230.0)])), 0, VDD / 2, 0)
    print(f"width {found / PS:.3f} ps, hand 100 ps")
    assert found == pytest.approx(100.0 * PS, abs=1e-3 * PS)


@pytest.mark.parametrize("p_rise, n_rise", [(130.0, 252.5), (252.5, 130.0)])
def test_d_is_the_signed_time_from_the_pmos_to_the_nmos_lobe(p_rise, n_rise):
    time = grid(1500)
    found = study.figure("D2", block(time, lp0=lobes(time, [(p_rise, p_rise + 95.0)]),
                                     ln0=lobes(time, [(n_rise, n_rise + 93.0)])), 0, VDD / 2, 0)
    print(f"PMOS lobe at {p_rise} ps, NMOS lobe at {n_rise} ps: D {found / PS:.3f} ps")
    assert found == pytest.approx((n_rise - p_rise) * PS, abs=1e-3 * PS)


@pytest.mark.parametrize("shift, expected", [(-1.0, (5100.0, 5220.0)), (1.0, (100.0, 200.0))])
def test_a_lobe_counts_from_its_rise_at_or_after_the_start(shift, expected):
    # Start the search 1 ps after and 1 ps before the first lobe rises
    time = grid(6000)
    vector = lobes(time, [(100.0, 200.0), (5100.0, 5220.0)])
    start = (100.0 - shift) * PS
    rise, fall = study.lobe_edges(block(time, lp0=vector), "v(lp0)", VDD / 2, start)
    print(f"start {start / PS:g} ps: lobe {rise / PS:.2f} to {fall / PS:.2f} ps")
    assert (rise / PS, fall / PS) == pytest.approx(expected, abs=1e-6)


@pytest.mark.parametrize("name, vectors", [
    ("W2", {"lp0": "flat"}),
    ("W2", {"lp0": "stuck"}),
    ("D2", {"lp0": "lobe", "ln0": "flat"}),
    ("D2", {"lp0": "flat", "ln0": "lobe"}),
    ("D2", {"lp0": "lobe", "ln0": "stuck"}),
])
def test_a_lobe_that_never_comes_or_never_returns_is_no_lobe(name, vectors):
    time = grid(1500)
    shapes = {"flat": np.zeros_like(time), "lobe": lobes(time, [(130.0, 230.0)]), "stuck": ramp(time, 130.0)}
    found = study.figure(name, block(time, **{vector: shapes[shape] for vector, shape in vectors.items()}), 0,
                         VDD / 2, 0)
    print(f"{name} {vectors}: {found}")
    assert found is None


# Wave files


def test_a_clean_wave_is_read(tmp_path):
    time = grid(100)
    path = tmp_path / "wave0.txt"
    path.write_text(wave_text(time, {"v(data)": ramp(time, 30.0), "i(vdda)": np.full_like(time, -1e-6)}))
    found = study.wave(path, ("v(data)", "i(vdda)"))
    print(f"read {len(found['time'])} rows")
    assert found["time"][-1] == pytest.approx(100 * PS)
    assert found["i(vdda)"][0] == pytest.approx(-1e-6)


GOOD = "time v(data) v(out)\n0 0 0\n1e-12 0.6 0.1\n2e-12 1.2 0.2\n"


@pytest.mark.parametrize("text", [
    "",
    GOOD.replace("0.6", "abc"),
    GOOD.replace("0.6", "nan"),
    GOOD.replace(" v(out)", ""),
    GOOD + "3e-12 1.2\n",
    GOOD.replace("2e-12", "0.5e-12"),
    GOOD + GOOD,
    "0 0 0\n" + GOOD,
    None,
], ids=["empty", "word", "nan", "no vector", "cut row", "backwards", "two blocks", "no header", "missing"])
def test_a_garbled_or_missing_wave_fails(tmp_path, text):
    path = tmp_path / "wave0.txt"
    if text is not None:
        path.write_text(text)
    with pytest.raises(study.StudyError) as error:
        study.wave(path, ("v(data)", "v(out)"))
    print(f"refused: {error.value}")


# Sweeps, mismatch and history through stand-in runs


def code_of(text, index, bits):
    """Code that a candidate deck sets before its index-th transient."""
    levels = re.findall(r"^alter vk(\d+) dc = (\S+)", text, re.M)[index * bits:(index + 1) * bits]
    return sum(1 << int(bit) for bit, level in levels if float(level) > VDD / 2)


def test_sweep_reads_each_code_and_the_standing_current(monkeypatch, tmp_path):
    widths = {0: 80.0, 1: 90.0, 2: None, 3: 110.0}

    def make(index, text):
        time = grid(study.STOP_PS)
        width = widths[code_of(text, index, 5)]
        pulses = [] if width is None else [(130.0, 130.0 + width)]
        return time, {**strobe_columns(time, standing=3.5e-6 + index * 1e-7), "v(lp0)": lobes(time, pulses)}

    fake_runs(monkeypatch, make)
    values, standing = study.sweep("W2", TYPICAL, study.NOMINAL_CURRENT, list(widths), tmp_path / "sweep")
    for code, width in widths.items():
        print(f"code {code}: {values[code]}, standing {standing[code]:.3e} A")
        if width is None:
            assert values[code] is None
        else:
            assert values[code] == pytest.approx(width * PS, abs=1e-3 * PS)
        assert standing[code] == pytest.approx(3.5e-6 + code * 1e-7)


def test_sweep_of_a_spacing_candidate_gives_d(monkeypatch, tmp_path):
    def make(index, text):
        time = grid(study.STOP_PS)
        n_rise = 200.0 + 5.0 * code_of(text, index, 4)
        return time, {**strobe_columns(time), "v(lp0)": lobes(time, [(130.0, 225.0)]),
                      "v(ln0)": lobes(time, [(n_rise, n_rise + 93.0)])}

    fake_runs(monkeypatch, make)
    values, _ = study.sweep("D1", TYPICAL, study.NOMINAL_CURRENT, [0, 5, 15], tmp_path / "sweep")
    print({code: round(value / PS, 3) for code, value in values.items()})
    assert [values[code] / PS for code in (0, 5, 15)] == pytest.approx([70.0, 95.0, 145.0], abs=1e-3)


def test_sweep_fails_on_a_wave_cut_inside_a_row(monkeypatch, tmp_path):
    def make(index, text):
        time = grid(study.STOP_PS)
        return time, {**strobe_columns(time), "v(lp0)": lobes(time, [(130.0, 230.0)])}

    fake_runs(monkeypatch, make)
    original = study.simulate

    def cut(folder, text):
        original(folder, text)
        path = folder / "wave0.txt"
        path.write_text(path.read_text()[:-30])
        return folder

    monkeypatch.setattr(study, "simulate", cut)
    with pytest.raises(study.StudyError) as error:
        study.sweep("W2", TYPICAL, study.NOMINAL_CURRENT, [8], tmp_path / "sweep")
    print(f"refused: {error.value}")


@pytest.mark.xfail(strict=True, reason="listed miss: nothing checks that a wave reaches the stop time, so a wave "
                                       "cut at a row boundary before the lobe falls reads as no lobe")
def test_sweep_fails_on_a_wave_cut_before_the_lobe_falls(monkeypatch, tmp_path):
    def make(index, text):
        time = grid(200)
        return time, {**strobe_columns(time), "v(lp0)": lobes(time, [(130.0, 230.0)])}

    fake_runs(monkeypatch, make)
    with pytest.raises(study.StudyError):
        found = study.sweep("W2", TYPICAL, study.NOMINAL_CURRENT, [8], tmp_path / "sweep")
        print(f"cut wave read as {found}")


def test_mismatch_sample_reads_every_copy(monkeypatch, tmp_path):
    widths = [99.0, 101.5, None]

    def make(index, text):
        time = grid(study.STOP_PS)
        columns = strobe_columns(time)
        for copy, width in enumerate(widths):
            columns[f"v(lp{copy})"] = lobes(time, [] if width is None else [(130.0, 130.0 + width)])
        return time, columns

    decks = fake_runs(monkeypatch, make)
    found = study.mismatch_sample("W2", study.NOMINAL_CURRENT, 8, 7, tmp_path / "seed7")
    print(f"copies {found}")
    assert ".option seed=7" in decks[0]
    assert found[0] / PS == pytest.approx(99.0, abs=1e-3)
    assert found[1] / PS == pytest.approx(101.5, abs=1e-3)
    assert found[2] is None


def test_second_strobe_starts_where_the_history_search_starts():
    points = [float(item.rstrip("p")) for item in study.strobe(VDD, history=True).split()[0::2]]
    print(f"strobe corners {points} ps")
    assert points[5] == study.STROBE_RISE_PS + study.HISTORY_GAP_PS
    assert study.STOP_PS < points[5]


def history_make(first, later):
    """Stand-in history run; first and later map lp0 and ln0 to a lobe (rise, fall) or None."""
    def make(index, text):
        time = grid(study.STOP_PS + study.HISTORY_GAP_PS)
        columns = strobe_columns(time, history=True)
        for vector in ("lp0", "ln0"):
            pulses = [first.get(vector), later.get(vector)]
            shifted = [pulses[0], None if pulses[1] is None else (pulses[1][0] + study.HISTORY_GAP_PS,
                                                                    pulses[1][1] + study.HISTORY_GAP_PS)]
            if vector in first or vector in later:
                columns[f"v({vector})"] = lobes(time, [pulse for pulse in shifted if pulse is not None])
        return time, columns
    return make


@pytest.mark.parametrize("name, first, later, expected", [
    ("W2", {"lp0": (130.0, 230.0)}, {"lp0": (130.0, 233.0)}, (100.0, 103.0)),
    ("W2", {"lp0": (130.0, 233.0)}, {"lp0": (130.0, 230.0)}, (103.0, 100.0)),
    ("D2", {"lp0": (130.0, 225.0), "ln0": (252.5, 345.0)}, {"lp0": (130.0, 225.0), "ln0": (250.0, 343.0)},
     (122.5, 120.0)),
])
def test_history_gives_the_figure_from_rest_and_of_the_second_strobe(monkeypatch, tmp_path, name, first, later,
                                                                     expected):
    fake_runs(monkeypatch, history_make(first, later))
    found = study.history(name, TYPICAL, study.NOMINAL_CURRENT, 8, tmp_path / "history")
    print(f"{name}: {[value / PS for value in found]} ps")
    assert [value / PS for value in found] == pytest.approx(expected, abs=1e-3)


@pytest.mark.xfail(strict=True, reason="listed miss: the search from rest has no end, so with no lobe on the "
                                       "first strobe it takes the lobe of the second strobe")
@pytest.mark.parametrize("name, first, later", [
    ("W2", {"lp0": None}, {"lp0": (130.0, 230.0)}),
    ("D2", {"lp0": (130.0, 225.0), "ln0": None}, {"lp0": (130.0, 225.0), "ln0": (252.5, 345.0)}),
])
def test_history_gives_no_lobe_from_rest_where_the_first_strobe_forms_none(monkeypatch, tmp_path, name, first,
                                                                          later):
    fake_runs(monkeypatch, history_make(first, later))
    found = study.history(name, TYPICAL, study.NOMINAL_CURRENT, 8, tmp_path / "history")
    print(f"{name}: {found}")
    assert found[0] is None


# Trim through stand-in runs


def trim_make(law, out_shape="ramp", data_shape="ramp"):
    """Stand-in trim runs; law maps the reference current in A to the line delay in ps."""
    def make(index, text):
        current = float(re.findall(r"^alter iref dc = (\S+)", text, re.M)[index])
        time = grid(900)
        data = ramp(time, STROBE_MID) if data_shape == "ramp" else np.zeros_like(time)
        out = ramp(time, STROBE_MID + law(current)) if out_shape == "ramp" else np.zeros_like(time)
        return time, {"v(data)": data, "v(out)": out}
    return make


def inverse(current, nominal=150.0):
    return nominal * study.NOMINAL_CURRENT / current


def test_trim_without_a_target_gives_the_nominal_delay(monkeypatch, tmp_path):
    fake_runs(monkeypatch, trim_make(inverse))
    rung, found, nominal, trials = study.trim(TYPICAL, tmp_path, None)
    print(f"nominal {nominal / PS:.3f} ps, hand 150 ps")
    assert rung is None and trials == {}
    assert found == nominal == pytest.approx(150.0 * PS, abs=1e-3 * PS)


def test_trim_picks_the_rung_that_meets_the_target(monkeypatch, tmp_path):
    # Hand check: with the delay as the inverse of current, the target of rung 20 is met at rung 20
    fake_runs(monkeypatch, trim_make(inverse))
    target = 150.0 * PS / study.delay.ladder_scale(20)
    rung, found, _, trials = study.trim(TYPICAL, tmp_path, target)
    print(f"rung {rung}, {found / PS:.3f} ps against {target / PS:.3f} ps, tried {sorted(trials)}")
    assert rung == 20
    assert sorted(trials) == [19, 20, 21]
    assert found == pytest.approx(target, rel=1e-5)


def test_trim_widens_until_the_nearest_rung_has_both_neighbours(monkeypatch, tmp_path):
    # Make the delay fall with the square of current, so the first guess lands well off
    def square(current):
        return 150.0 * (study.NOMINAL_CURRENT / current) ** 2

    fake_runs(monkeypatch, trim_make(square))
    target = 150.0 * PS / study.delay.ladder_scale(25) ** 2
    rung, found, _, trials = study.trim(TYPICAL, tmp_path, target)
    print(f"rung {rung}, tried {sorted(trials)}")
    assert rung == 25
    assert {24, 25, 26} <= set(trials)
    assert found == pytest.approx(target, rel=1e-5)


@pytest.mark.parametrize("factor, end, neighbour", [(1 / 3, study.delay.LADDER_RUNGS - 1,
                                                     study.delay.LADDER_RUNGS - 2), (3.0, 0, 1)])
def test_trim_stops_at_an_end_of_the_ladder_with_one_neighbour(monkeypatch, tmp_path, factor, end, neighbour):
    fake_runs(monkeypatch, trim_make(inverse))
    rung, _, _, trials = study.trim(TYPICAL, tmp_path, 150.0 * PS * factor)
    print(f"target {150 * factor:.1f} ps: rung {rung}, tried {sorted(trials)}")
    assert rung == end
    assert sorted(trials) == sorted([end, neighbour])


@pytest.mark.parametrize("out_shape, data_shape", [("flat", "ramp"), ("ramp", "flat")])
def test_trim_fails_where_an_edge_is_missing(monkeypatch, tmp_path, out_shape, data_shape):
    fake_runs(monkeypatch, trim_make(inverse, out_shape, data_shape))
    with pytest.raises(study.StudyError) as error:
        study.trim(TYPICAL, tmp_path, None)
    print(f"refused: {error.value}")


@pytest.mark.parametrize("delay_ps", [1.0, -1.0])
def test_trim_needs_the_line_to_rise_after_its_input(monkeypatch, tmp_path, delay_ps):
    fake_runs(monkeypatch, trim_make(lambda current: delay_ps))
    if delay_ps > 0:
        found = study.trim(TYPICAL, tmp_path, None)[2]
        print(f"delay {found / PS:.3f} ps read")
        assert found == pytest.approx(delay_ps * PS, abs=1e-3 * PS)
    else:
        with pytest.raises(study.StudyError) as error:
            study.trim(TYPICAL, tmp_path, None)
        print(f"refused: {error.value}")


# Nearest code and the larger step beside it, unit-free


@pytest.mark.parametrize("values, code", [
    ({0: 90.0, 1: 99.0, 2: 101.0, 3: 110.0}, 1),
    ({0: 90.0, 1: 99.0, 2: 100.999, 3: 110.0}, 2),
    ({0: 90.0, 1: 99.001, 2: 101.0, 3: 110.0}, 1),
    ({0: 90.0, 1: 98.0, 2: 103.0, 3: 110.0}, 1),
    ({0: 90.0, 1: 97.0, 2: 102.0, 3: 110.0}, 2),
], ids=["tie", "upper nearer", "lower nearer", "lower by 1", "upper by 1"])
def test_nearest_code_and_its_tie_break(values, code):
    found = study.nearest_code(values, 100.0)
    print(f"{values}: code {found[0]}")
    assert found[0] == code
    assert found[1] == values[code]


@pytest.mark.parametrize("values, step", [
    ({0: 80.0, 1: 90.0, 2: 98.0, 3: 105.0, 4: 115.0}, 8.0),
    ({0: 80.0, 1: 91.0, 2: 98.0, 3: 107.0, 4: 115.0}, 9.0),
])
def test_larger_step_takes_the_larger_neighbour(values, step):
    code, _, found = study.nearest_code(values, 100.0)
    print(f"code {code}, larger step {found}")
    assert (code, found) == (2, pytest.approx(step))


@pytest.mark.parametrize("values, code, step", [
    ({0: 99.0, 1: 110.0, 2: 120.0}, 0, 11.0),
    ({0: 80.0, 1: 90.0, 2: 101.0}, 2, 11.0),
], ids=["low end", "high end"])
def test_larger_step_at_an_end_is_the_one_step_beside_it(values, code, step):
    found = study.nearest_code(values, 100.0)
    print(f"{values}: {found}")
    assert found == (code, values[code], pytest.approx(step))


@pytest.mark.parametrize("neighbour", [None, FAILED])
@pytest.mark.parametrize("side", [-1, 1])
def test_larger_step_is_no_value_beside_a_missing_lobe(neighbour, side):
    values = {0: 90.0, 1: 95.0, 2: 100.0, 3: 105.0, 4: 110.0}
    values[2 + side] = neighbour
    code, _, step = study.nearest_code(values, 100.0)
    print(f"neighbour {2 + side} is {neighbour}: code {code}, step {step}")
    assert code == 2
    assert math.isnan(step)


def test_nearest_code_skips_codes_without_a_lobe():
    values = {0: None, 1: FAILED, 2: 130.0, 3: 140.0}
    found = study.nearest_code(values, 100.0)
    print(f"{values}: {found}")
    assert found[:2] == (2, 130.0)
    assert math.isnan(found[2])


@pytest.mark.parametrize("values", [{}, {0: None, 1: None}, {0: FAILED, 1: None, 2: FAILED}])
def test_nearest_code_is_none_where_no_code_forms_a_lobe(values):
    found = study.nearest_code(values, 100.0)
    print(f"{values}: {found}")
    assert found is None


# Printed figures


@pytest.mark.parametrize("value, text", [(None, "no lobe"), (FAILED, "failed"), (math.nan, "no value"),
                                         (100.04 * PS, "100.0"), (100.06 * PS, "100.1")])
def test_picoseconds(value, text):
    print(f"{value} prints as {study.picoseconds(value)}")
    assert study.picoseconds(value) == text


@pytest.mark.parametrize("value, text", [(-0.004, "+0.00"), (-0.006, "-0.01"), (0.004, "+0.00"),
                                         (0.006, "+0.01")])
def test_signed_rounds_before_the_sign(value, text):
    print(f"{value} ps prints as {study.signed(value * PS, 2)}")
    assert study.signed(value * PS, 2) == text


@pytest.mark.parametrize("first, second, text", [
    (100.0 * PS, 103.0 * PS, "+3.00"),
    (103.0 * PS, 100.0 * PS, "-3.00"),
    (None, 100.0 * PS, "no lobe"),
    (100.0 * PS, None, "no lobe"),
    (FAILED, 100.0 * PS, "failed"),
    (100.0 * PS, FAILED, "failed"),
])
def test_change_is_second_less_first(first, second, text):
    print(f"{first} then {second}: {study.change(first, second, 2)}")
    assert study.change(first, second, 2) == text


# Report tables


def report_results():
    """Results where every candidate is nearest its target at code 8 and nothing else was run."""
    target = 150.0 * PS
    trims = {condition: {"rung": 12, "delay": target, "nominal": target, "current": study.NOMINAL_CURRENT}
             for condition in study.CONDITIONS}
    sweeps = {}
    for name, spec in study.CANDIDATES.items():
        values = {code: spec["target"] + (code - 8) * 5.0 * PS for code in range(2 ** spec["bits"])}
        standing = {code: 1e-6 for code in values}
        sweeps[name] = {condition: (dict(values), dict(standing)) for condition in study.CONDITIONS}
    return {"target": target, "trims": trims, "sweeps": sweeps, "mismatch": {}, "history": {}, "drift": {},
            "failures": []}


def write(monkeypatch, tmp_path, results):
    path = tmp_path / "runs.rst"
    monkeypatch.setattr(study, "REPORT", path)
    study.write_report(results, "study", "today", 1.0)
    return path.read_text()


def tables(text):
    """Rows of each list-table by title, the head row first."""
    found, rows = {}, None
    for line in text.splitlines():
        if line.startswith(".. list-table:: "):
            rows = found[line[len(".. list-table:: "):]] = []
        elif rows is not None and line.startswith("   * -"):
            rows.append([line[6:].strip()])
        elif rows is not None and line.startswith("     -"):
            rows[-1].append(line[6:].strip())
        elif rows is not None and not line.strip() and rows:
            rows = None
    return found


def rows_by(found, title, width=1):
    return {tuple(row[:width]) if width > 1 else row[0]: row for row in found[title][1:]}


MISMATCH = "Spread over mismatch samples at mos_tt"


@pytest.mark.parametrize("widest_first", [True, False])
def test_report_mismatch_sigma_and_largest_pair(monkeypatch, tmp_path, widest_first):
    # Hand check over the copies that formed a lobe; a sample with a missing copy gives no pair
    samples = [[100.0, 102.0, 101.0], [99.0, 105.0, 100.0], [100.0, None, 101.0]]
    if not widest_first:
        samples = samples[::-1]
    results = report_results()
    results["mismatch"]["W2"] = {"code": 16, "samples": [[None if value is None else value * PS for value in sample]
                                                         for sample in samples] + [FAILED]}
    row = rows_by(tables(write(monkeypatch, tmp_path, results)), MISMATCH)["W2"]
    kept = [value for sample in samples for value in sample if value is not None]
    mean = sum(kept) / len(kept)
    sigma = math.sqrt(sum((value - mean) ** 2 for value in kept) / (len(kept) - 1))
    print(f"row {row}, hand mean {mean:.3f} ps, sigma {sigma:.4f} ps, largest pair 6 ps")
    assert row == ["W2", "16", "3", f"{mean:.1f}", f"{sigma:.2f}", "6.00", "1"]


def test_report_mismatch_without_any_lobe_gives_no_figure(monkeypatch, tmp_path):
    results = report_results()
    results["mismatch"]["D1"] = {"code": 8, "samples": [[None, None, None], [None, None, None]]}
    results["mismatch"]["D2"] = {"code": 8, "samples": [FAILED, FAILED]}
    found = rows_by(tables(write(monkeypatch, tmp_path, results)), MISMATCH)
    print(f"rows {found['D1']} and {found['D2']}")
    assert found["D1"] == ["D1", "8", "2", "no lobe", "no value", "no value", "6"]
    assert found["D2"] == ["D2", "8", "0", "no lobe", "no value", "no value", "0"]
    assert found["W1"][1:] == ["none", "0", "", "", "", ""]


@pytest.mark.parametrize("first, later, change", [(100.0, 102.5, "+2.50"), (102.5, 100.0, "-2.50"),
                                                  (None, 100.0, "no lobe"), (FAILED, FAILED, "failed")])
def test_report_history_change(monkeypatch, tmp_path, first, later, change):
    results = report_results()
    condition = study.HISTORY_CONDITIONS[1]
    results["history"][("W1", condition)] = (9, *[value if value in (None, FAILED) else value * PS
                                                  for value in (first, later)])
    found = rows_by(tables(write(monkeypatch, tmp_path, results)),
                    "Change of the width or D on a strobe 5 ns after another", 2)
    row = found[("W1", study.label(condition))]
    print(f"row {row}")
    assert row[2] == "9"
    assert row[5] == change


@pytest.mark.parametrize("cold, hot, change", [(95.0, 104.0, "+9.0"), (104.0, 95.0, "-9.0"),
                                               (95.0, None, "no lobe")])
def test_report_temperature_change_is_hot_less_cold(monkeypatch, tmp_path, cold, hot, change):
    results = report_results()
    results["drift"]["D2"] = (8, cold * PS, 100.0 * PS, None if hot is None else hot * PS)
    row = rows_by(tables(write(monkeypatch, tmp_path, results)),
                  "Width or D at a held code from -20 C to 85 C at mos_tt")["D2"]
    print(f"row {row}")
    assert row[5] == change


@pytest.mark.parametrize("end", ["low", "high"])
@pytest.mark.parametrize("excess, outside", [(-0.1, False), (0.1, True), (None, True)])
def test_report_lists_a_target_beyond_the_code_range(monkeypatch, tmp_path, end, excess, outside):
    # Place the target 10 ps less or more than a step of 10 ps beyond an end code; None leaves no neighbour lobe
    results = report_results()
    target = study.CANDIDATES["W1"]["target"]
    miss = 10.0 + (0.0 if excess is None else excess)
    sign = 1 if end == "low" else -1
    values = {code: target + sign * (miss + 10.0 * (code if end == "low" else 15 - code)) * PS for code in range(16)}
    if excess is None:
        values[1 if end == "low" else 14] = None
    results["sweeps"]["W1"][TYPICAL] = (values, results["sweeps"]["W1"][TYPICAL][1])
    text = write(monkeypatch, tmp_path, results)
    row = rows_by(tables(text), "Code nearest the target and the larger step beside it", 2)[
        ("W1", study.label(TYPICAL))]
    notes = [line for line in text.splitlines() if "beyond the end of the code range" in line]
    listed = any(f"W1 at {study.label(TYPICAL)}" in line for line in notes)
    print(f"{end} end, miss {miss} ps: row {row}, listed {listed}")
    assert row[2] == ("0" if end == "low" else "15")
    assert listed == outside
