"""Lobe measure tests"""

import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from cunning.analysis import delay, lobe

ROOT = Path(__file__).resolve().parents[1]
SOURCE = ROOT / "src"
IDEAL_DECK = ROOT / "tests" / "cases" / "lobe" / "ideal_lobes.cir"
VDD = 1.2
EDGE = 20.0
STROBE_START = 20.0
STROBE_MID = STROBE_START + EDGE / 2
STOP = 2450.0
TARGET = 296.28e-12
NOMINAL = 296.36e-12

# Lobe edges of copy 1 from the strobe, in ps
P_RISE = 560.0
D = 125.0
WIDTH = 100.0


# Synthetic waveforms, times in picoseconds


def trapezoid(time, rise_mid, fall_mid, edge=EDGE):
    """Return a pulse that crosses half the supply at rise_mid and at fall_mid."""
    corners = [rise_mid - edge / 2, rise_mid + edge / 2, fall_mid - edge / 2, fall_mid + edge / 2]
    return np.interp(time, corners, [0.0, VDD, VDD, 0.0])


def strobe(time):
    return np.interp(time, [STROBE_START, STROBE_START + EDGE], [0.0, VDD])


def lobe_block(edges, time=None):
    """One run: edges holds (p_rise, p_fall, n_rise, n_fall) of each copy, from the strobe."""
    time = np.arange(0.0, STOP + 0.5, 0.5) if time is None else time
    block = {"time": time * 1e-12, lobe.STROBE: strobe(time)}
    for copy, (p_rise, p_fall, n_rise, n_fall) in enumerate(edges, start=1):
        block[f"v(lp{copy})"] = trapezoid(time, STROBE_MID + p_rise, STROBE_MID + p_fall)
        block[f"v(ln{copy})"] = trapezoid(time, STROBE_MID + n_rise, STROBE_MID + n_fall)
    return block


def copy_edges(width_p=WIDTH, width_n=WIDTH, spacing=D, p_rise=P_RISE):
    return (p_rise, p_rise + width_p, p_rise + spacing, p_rise + spacing + width_n)


def run_block(width_p, width_n, spacing):
    return lobe_block([copy_edges(width_p, width_n, spacing)])


def linear(start, step):
    return start + step * np.arange(16)


def visits_around(width_code, spacing_code, *extra):
    """Visits in the deck's order: the first halving run, the c5 pick and the code above it, the width pick
    with two codes either side at the picked c5 code, then both ends of c5."""
    visits = [(7, 7), (width_code, spacing_code), (width_code, min(spacing_code + 1, 15))]
    visits += [(other, spacing_code) for other in range(width_code - 2, width_code + 3) if 0 <= other < 16]
    visits += [(width_code, 0), (width_code, 15)]
    return visits + list(extra)


RUNS = len(visits_around(4, 6))

# Figures of a mismatch sample, in print order; a corner run adds the reach, the step and D's range
SAMPLE_FIGURES = ["trim_rung", "trim_scale", "trim_error_pct", "width_code", "d_code", "p_rise_ps", "p_fall_ps",
                  "n_rise_ps", "n_fall_ps", "guard_ps", "copy_width_err_ps"]
CORNER_FIGURES = ["width_reach_ps", "width_step_ps", "d_min_ps", "d_max_ps"]


def sweep(widths_p=None, widths_n=None, spacing=None, visits=None):
    """Sweep blocks of copy 1 and their (pgc, c5) visits; by default widths and D are nearest at pgc 4 and c5 6."""
    widths_p = linear(91.0, 2.5) if widths_p is None else np.asarray(widths_p, dtype=float)
    widths_n = linear(90.5, 2.5) if widths_n is None else np.asarray(widths_n, dtype=float)
    spacing = linear(112.0, 2.0) if spacing is None else np.asarray(spacing, dtype=float)
    if visits is None:
        width_misses = np.maximum(np.abs(widths_p - 100.0), np.abs(widths_n - 100.0))
        visits = visits_around(int(np.argmin(width_misses)), int(np.argmin(np.abs(spacing - 125.0))))
    blocks = [run_block(widths_p[width_code], widths_n[width_code], spacing[spacing_code])
              for width_code, spacing_code in visits]
    return blocks, visits


def halving(widths_p, widths_n, spacing):
    """Visits of the deck's halving search on the mean width and on D, and the two codes it settles on."""
    width_low, width_high, spacing_low, spacing_high = 0, 15, 0, 15
    visits = []
    while width_low < width_high:
        width_code = (width_low + width_high) // 2
        spacing_code = (spacing_low + spacing_high) // 2
        visits.append((width_code, spacing_code))
        if (widths_p[width_code] + widths_n[width_code]) / 2 < 100.0:
            width_low = width_code + 1
        else:
            width_high = width_code
        if spacing_low < spacing_high:
            if spacing[spacing_code] < 125.0:
                spacing_low = spacing_code + 1
            else:
                spacing_high = spacing_code
    return visits, width_low, spacing_low


def sample_sweep(widths_p=None, widths_n=None, spacing=None):
    """Sweep of a mismatch sample: the halving runs, then each settled code less one, then both codes."""
    widths_p = linear(91.0, 2.5) if widths_p is None else np.asarray(widths_p, dtype=float)
    widths_n = linear(90.5, 2.5) if widths_n is None else np.asarray(widths_n, dtype=float)
    spacing = linear(112.0, 2.0) if spacing is None else np.asarray(spacing, dtype=float)
    visits, width_code, spacing_code = halving(widths_p, widths_n, spacing)
    visits += [(max(width_code - 1, 0), max(spacing_code - 1, 0)), (width_code, spacing_code)]
    return sweep(widths_p, widths_n, spacing, visits)


def nominal_copies():
    return [copy_edges(), copy_edges(), copy_edges()]


def picks_of(run, sample=False):
    """The codes the deck would pick from the same sweep: c5 over every run, then pgc at that c5 code,
    or in a sample over every run."""
    blocks, visits = run

    # Pick c5 from D, which every run gives whatever the pick
    widths, spacing = lobe.sweep_figures(blocks, visits, VDD / 2, None)
    spacing_code = lobe.nearest({code: abs(value - 125.0) for code, value in spacing.items()})

    # Pick pgc at that c5 code
    if not sample:
        widths, _ = lobe.sweep_figures(blocks, visits, VDD / 2, spacing_code)
    width_misses = {code: np.max(np.abs(np.asarray(width) - 100.0)) for code, width in widths.items()}
    return lobe.nearest(width_misses), spacing_code


def trim():
    return ([(8, TARGET * 1.03), (9, TARGET * 1.002), (10, TARGET * 0.985)], 9, TARGET)


def figures_of(run=None, copies=None, picks=None, sample=False):
    if run is None:
        run = sample_sweep() if sample else sweep()
    copies = nominal_copies() if copies is None else copies
    picks = picks_of(run, sample) if picks is None else picks
    rows = lobe.measure(*run, lobe_block(copies), picks, trim(), VDD, sample)
    return {name: value for name, value, _ in rows}


def write_wave(path, blocks, vectors):
    """Write blocks as ngspice wrdata does with wr_singlescale, wr_vecnames and appendwrite."""
    names = ["time", *vectors]
    lines = []
    for block in blocks:
        lines.append(" " + "".join(f"{name:<16}" for name in names))
        table = np.column_stack([block[name] for name in names])
        lines.extend(" " + "  ".join(f"{value:.8e}" for value in row) + " " for row in table)
    path.write_text("\n".join(lines) + "\n")
    return path


def log_text(visits, picks, sample=False):
    trials, chosen, target = trim()
    lines = ["Circuit: lobe bench", f"sample {int(sample)}", f"ladder {delay.LADDER_LOW:.6f} {delay.LADDER_RUNG:.6f}",
             f"target {target:.4e}", f"nominal {NOMINAL:.5e}"]
    lines += [f"trial {rung} {value:.5e}" for rung, value in trials]
    lines += [f"chosen {chosen}"]
    for width_code, spacing_code in visits:
        lines += [f"visit {width_code} {spacing_code}", f"lobes {width_code} 5.9e-10 6.9e-10 7.1e-10 8.1e-10"]
    lines += [f"picked {picks[0]} {picks[1]}", "p_rise = 5.9e-10 targ=6.2e-10 trig=3e-11"]
    return "\n".join(lines) + "\n"


def write_run(folder, run=None, copies=None, sample=False):
    folder.mkdir(parents=True, exist_ok=True)
    if run is None:
        run = sample_sweep() if sample else sweep()
    copies = nominal_copies() if copies is None else copies
    write_wave(folder / lobe.SWEEP_FILE, run[0], lobe.SWEEP_VECTORS)
    write_wave(folder / lobe.COPIES_FILE, [lobe_block(copies)], lobe.COPY_VECTORS)
    (folder / lobe.LOG_FILE).write_text(log_text(run[1], picks_of(run, sample), sample))
    return folder


def run_cli(*arguments, env=None):
    environment = {key: value for key, value in os.environ.items() if key not in ("SIGNOFF_VDD", "SIGNOFF_DIR")}
    environment["PYTHONPATH"] = str(SOURCE)
    environment.update(env or {})
    return subprocess.run([sys.executable, "-m", "cunning.analysis.lobe", *arguments],
                          capture_output=True, text=True, env=environment)


def parse_figures(stdout):
    figures = {}
    for line in stdout.splitlines():
        if line.startswith("note:"):
            continue
        name, value = line.split(" = ")
        figures[name] = float(value)
    return figures


# Hand check


# Ideal copies from the strobe's crossing at 30 ps
IDEAL_HAND = {"p_rise_ps": 340 - 30, "p_fall_ps": 440 - 30, "n_rise_ps": 465 - 30, "n_fall_ps": 569 - 30,
              "guard_ps": 465 - 447, "copy_width_err_ps": (447 - 340) - (440 - 340)}


def measure_ideal(folder, deck):
    """Run an ideal deck in folder, keep its output as the log and measure the run."""
    folder.mkdir()
    (folder / "ideal.cir").write_text(deck)
    result = subprocess.run(["ngspice", "-b", "ideal.cir"], cwd=folder, capture_output=True, text=True,
                            env=dict(os.environ, OMP_NUM_THREADS="1"))
    assert result.returncode == 0, result.stderr[-500:]
    (folder / lobe.LOG_FILE).write_text(result.stdout)
    measured = run_cli("--vdd", "1.2", str(folder))
    print(measured.stdout, measured.stderr)
    assert measured.returncode == 0
    return parse_figures(measured.stdout)


def test_ideal_lobes_against_their_hand_calculation(tmp_path):
    # PWL edges from ngspice cross half the supply at the middle of each 20 or 40 ps ramp
    figures = measure_ideal(tmp_path / "ideal", IDEAL_DECK.read_text())
    hand = dict(IDEAL_HAND, width_reach_ps=104 - 100, width_step_ps=0, d_min_ps=465 - 340, d_max_ps=465 - 340)
    print("hand", hand)
    for name, value in hand.items():
        assert figures[name] == pytest.approx(value, abs=0.1), name
    assert figures["width_code"] == 0 and figures["d_code"] == 0


def test_ideal_lobes_as_a_sample_against_their_hand_calculation(tmp_path):
    # Flag the deck as a sample and cut its visits to the four halving runs and the two short ones
    deck = IDEAL_DECK.read_text()
    assert deck.count('echo "sample 0"') == 1
    deck = deck.replace('echo "sample 0"', 'echo "sample 1"')
    deck, count = re.subn(r"^compose (pgc|c5)_visits values .*$", r"compose \1_visits values 7 3 1 0 0 0", deck,
                          flags=re.M)
    assert count == 2

    figures = measure_ideal(tmp_path / "sample", deck)
    print("hand", IDEAL_HAND)
    assert list(figures) == SAMPLE_FIGURES
    for name, value in IDEAL_HAND.items():
        assert figures[name] == pytest.approx(value, abs=0.1), name
    assert figures["width_code"] == 0 and figures["d_code"] == 0


def test_synthetic_edges_are_measured():
    figures = figures_of(copies=[copy_edges(101.3, 98.2, 124.4, 612.7)] * 3)
    print(figures)
    assert figures["p_rise_ps"] == pytest.approx(612.7, abs=0.01)
    assert figures["p_fall_ps"] == pytest.approx(612.7 + 101.3, abs=0.01)
    assert figures["n_rise_ps"] == pytest.approx(612.7 + 124.4, abs=0.01)
    assert figures["n_fall_ps"] == pytest.approx(612.7 + 124.4 + 98.2, abs=0.01)
    assert figures["guard_ps"] == pytest.approx(124.4 - 101.3, abs=0.01)
    assert figures["copy_width_err_ps"] == pytest.approx(0.0, abs=0.01)


def test_threshold_is_half_the_supply():
    print("lobe edges of 60 ps, read at 0.5 V of a 1.0 V supply")
    time = np.arange(0.0, STOP + 0.5, 0.5)
    source = np.interp(time, [20.0, 40.0], [0.0, 1.0])
    pulse = np.interp(time, [400.0, 460.0, 500.0, 560.0], [0.0, 1.0, 1.0, 0.0])
    assert lobe.lobe_edges(time, source, pulse, 0.5, "v(lp1)") == pytest.approx((400.0, 500.0), abs=0.01)


# Reach, step and spacing over the codes


@pytest.mark.parametrize("code", [3, 12])
def test_reach_finds_the_nearest_code_wherever_it_lies(code):
    widths = np.full(16, 110.0)
    widths[code] = 101.2
    widths[15 - code] = 98.5
    figures = figures_of(sweep(widths, widths, visits=visits_around(code, 6, (15 - code, 9))))
    print(f"width 101.2 ps at code {code}, 98.5 ps at code {15 - code}: {figures['width_reach_ps']}")
    assert figures["width_reach_ps"] == pytest.approx(1.2, abs=0.01)
    assert figures["width_code"] == code


@pytest.mark.parametrize("worse", ["p", "n"])
def test_reach_takes_the_worse_lobe(worse):
    wide, narrow = linear(90.0, 2.5), linear(90.0, 2.5)
    wide[4], narrow[4] = 101.5, 99.7
    widths = (wide, narrow) if worse == "p" else (narrow, wide)
    figures = figures_of(sweep(*widths))
    print(f"code 4: worse lobe {worse} at 101.5 ps, the other at 99.7 ps")
    assert figures["width_reach_ps"] == pytest.approx(1.5, abs=0.01)
    assert figures["width_code"] == 4


@pytest.mark.parametrize("order", [1, -1])
def test_equally_near_codes_go_to_the_lower(order):
    widths = np.full(16, 110.0)
    widths[[5, 9][::order]] = (101.0, 99.0)
    figures = figures_of(sweep(widths, widths, visits=visits_around(5, 6, (9, 6))[::order]))
    print(f"codes 5 and 9 both 1 ps off, visited in {'rising' if order == 1 else 'falling'} order")
    assert figures["width_code"] == 5


@pytest.mark.parametrize("reach", [1.99, 2.01])
def test_reach_just_beside_its_limit(reach):
    widths = np.full(16, 120.0)
    widths[7] = 100.0 + reach
    figures = figures_of(sweep(widths, widths))
    print(f"reach {reach} ps measured {figures['width_reach_ps']:.4f} ps")
    assert figures["width_reach_ps"] == pytest.approx(reach, abs=0.005)


def test_codes_not_visited_do_not_count():
    widths, spacing = linear(91.0, 2.5), linear(112.0, 2.0)
    widths[10], spacing[9] = 100.0, 125.0
    spacing[11], spacing[12] = 90.0, 160.0
    figures = figures_of(sweep(widths, widths, spacing, visits=visits_around(4, 6)))
    print("pgc 10 and c5 9 on target, c5 11 and 12 out of range, none of them visited")
    assert figures["width_code"] == 4 and figures["d_code"] == 6
    assert figures["width_reach_ps"] == pytest.approx(1.0, abs=0.01)
    assert figures["d_min_ps"] == pytest.approx(112.0, abs=0.01)
    assert figures["d_max_ps"] == pytest.approx(142.0, abs=0.01)


@pytest.mark.parametrize("side, lobe_name", [(-1, "p"), (1, "p"), (-1, "n"), (1, "n")])
def test_step_takes_the_larger_neighbour_of_either_lobe(side, lobe_name):
    widths_p, widths_n = linear(82.5, 2.5), linear(82.5, 2.5)
    bent = widths_p if lobe_name == "p" else widths_n
    bent[7 + side] = bent[7] + 3.6 * side
    figures = figures_of(sweep(widths_p, widths_n))
    print(f"step of 3.6 ps on the {'left' if side < 0 else 'right'} of code 7, lobe {lobe_name}")
    assert figures["width_code"] == 7
    assert figures["width_step_ps"] == pytest.approx(3.6, abs=0.01)


@pytest.mark.parametrize("code", [0, 15])
def test_step_at_the_ends_has_one_neighbour(code):
    widths = np.full(16, 130.0)
    widths[code] = 100.5
    neighbour = 1 if code == 0 else 14
    widths[neighbour] = 103.0
    figures = figures_of(sweep(widths, widths))
    print(f"code {code} picked with only code {neighbour} beside it")
    assert figures["width_code"] == code
    assert figures["width_step_ps"] == pytest.approx(2.5, abs=0.01)


def test_a_falling_step_counts_by_its_size():
    widths = linear(82.5, 2.5)
    widths[8] = widths[7] - 3.2
    figures = figures_of(sweep(widths, widths))
    assert figures["width_step_ps"] == pytest.approx(3.2, abs=0.01)


@pytest.mark.parametrize("step", [3.99, 4.01])
def test_step_just_beside_its_limit(step):
    widths = linear(82.5, 2.5)
    widths[8] = widths[7] + step
    figures = figures_of(sweep(widths, widths))
    print(f"step {step} ps measured {figures['width_step_ps']:.4f} ps")
    assert figures["width_step_ps"] == pytest.approx(step, abs=0.005)


@pytest.mark.parametrize("order", [1, -1])
def test_spacing_range_and_code_in_either_order(order):
    spacing = linear(110.5, 2.0)[::order].copy()
    figures = figures_of(sweep(spacing=spacing))
    expected = 7 if order == 1 else 8
    print(f"D from {spacing[0]} to {spacing[-1]} ps: code {figures['d_code']}")
    assert figures["d_min_ps"] == pytest.approx(110.5, abs=0.01)
    assert figures["d_max_ps"] == pytest.approx(140.5, abs=0.01)
    assert figures["d_code"] == expected


@pytest.mark.parametrize("value, name", [(104.0, "d_min_ps"), (151.0, "d_max_ps")])
def test_spacing_range_takes_a_visited_code_between_the_ends(value, name):
    spacing = linear(112.0, 2.0)
    spacing[9] = value
    figures = figures_of(sweep(spacing=spacing, visits=visits_around(4, 6, (4, 9))))
    print(f"D of {value} ps at c5 9: {name} {figures[name]}")
    assert figures[name] == pytest.approx(value, abs=0.01)


@pytest.mark.parametrize("order", [1, -1])
def test_spacing_code_is_the_nearest_visited(order):
    spacing = np.full(16, 140.0)
    spacing[0] = 110.0
    spacing[[3, 11][::order]] = (124.2, 126.1)
    expected = 3 if order == 1 else 11
    figures = figures_of(sweep(spacing=spacing, visits=visits_around(4, expected, (4, 14 - expected))))
    print(f"D of 124.2 ps at c5 {expected}, 126.1 ps at c5 {14 - expected}: code {figures['d_code']}")
    assert figures["d_code"] == expected


def test_a_wrong_pick_of_the_deck_fails():
    run = sweep()
    width_code, spacing_code = picks_of(run)
    assert (width_code, spacing_code) == (4, 6)
    with pytest.raises(delay.WaveError, match="width code 5, but code 4 is nearer"):
        figures_of(run, picks=(width_code + 1, spacing_code))

    # Check the spacing pick ahead of a width pick that was not visited at it
    with pytest.raises(delay.WaveError, match="spacing code 0, but code 6 is nearer"):
        figures_of(run, picks=(width_code + 1, 0))

    with pytest.raises(delay.WaveError, match="width code 7, which it did not visit"):
        figures_of(run, picks=(7, spacing_code))
    with pytest.raises(delay.WaveError, match="not a code"):
        figures_of(run, picks=(16, spacing_code))
    print("picks off the nearest visited code fail, pgc 7 visited only at c5 7 among them")


@pytest.mark.parametrize("dropped, picked", [(None, 5), (None, 16), (6, 6)])
def test_no_run_at_the_picked_c5_code_fails(dropped, picked):
    visits = [visit for visit in visits_around(4, 6) if visit[1] != dropped]
    with pytest.raises(delay.WaveError, match=f"no run at the picked c5 code {picked}") as caught:
        figures_of(sweep(visits=visits), picks=(4, picked))
    print(caught.value)


# Visits


@pytest.mark.parametrize("code, dropped, message", [
    (4, [3], "without visiting code 3"),
    (4, [5], "without visiting code 5"),
    (4, [3, 5], "without visiting code 3 or 5"),
    (0, [1], "without visiting code 1"),
    (15, [14], "without visiting code 14"),
])
def test_a_width_pick_without_its_neighbours_fails(code, dropped, message):
    widths = np.full(16, 130.0)
    widths[code] = 100.5
    visits = [visit for visit in visits_around(code, 6) if visit[0] not in dropped]
    with pytest.raises(delay.WaveError, match=message) as caught:
        figures_of(sweep(widths, widths, visits=visits))
    print(caught.value)


@pytest.mark.parametrize("code, moved, message", [
    (4, 3, "without visiting code 3"),
    (4, 5, "without visiting code 5"),
    (0, 1, "without visiting code 1"),
    (15, 14, "without visiting code 14"),
])
def test_a_width_neighbour_visited_only_at_another_c5_code_fails(code, moved, message):
    widths = np.full(16, 130.0)
    widths[code] = 100.5
    visits = [(width_code, 0 if width_code == moved else spacing_code)
              for width_code, spacing_code in visits_around(code, 6)]
    with pytest.raises(delay.WaveError, match=message) as caught:
        figures_of(sweep(widths, widths, visits=visits))
    print(f"pgc {moved} visited at c5 0 only:", caught.value)


@pytest.mark.parametrize("dropped, message", [([0], "c5 code 0 not"), ([15], "c5 code 15 not"),
                                              ([0, 15], "c5 code 0 and 15 not")])
def test_a_spacing_range_without_its_ends_fails(dropped, message):
    visits = [visit for visit in visits_around(4, 6) if visit[1] not in dropped]
    with pytest.raises(delay.WaveError, match=message) as caught:
        figures_of(sweep(visits=visits))
    print(caught.value)


def test_visits_may_repeat():
    visits = visits_around(4, 6)
    visits = visits + visits[::-1]
    figures = figures_of(sweep(visits=visits))
    print(f"{len(visits)} visits, each twice")
    assert figures["width_code"] == 4 and figures["d_code"] == 6
    assert figures["width_reach_ps"] == pytest.approx(1.0, abs=0.01)


@pytest.mark.parametrize("shift, fails", [(0.009, False), (0.011, True), (-0.011, True)])
@pytest.mark.parametrize("figure", ["width_p", "width_n", "spacing"])
@pytest.mark.parametrize("spacing_code", [6, 15])
def test_repeated_visits_must_agree(shift, fails, figure, spacing_code):
    visits = visits_around(4, 6) + [(4, spacing_code)]
    blocks, _ = sweep(visits=visits)
    values = {"width_p": 101.0, "width_n": 100.5, "spacing": 112.0 + 2.0 * spacing_code}
    values[figure] += shift
    blocks[-1] = run_block(values["width_p"], values["width_n"], values["spacing"])
    print(f"second visit of pgc 4 c5 {spacing_code} off by {shift} ps in {figure}")
    if fails:
        with pytest.raises(delay.WaveError, match=f"pgc 4 c5 {spacing_code}: repeated visits differ"):
            figures_of((blocks, visits))
    else:
        assert figures_of((blocks, visits))["d_code"] == 6


@pytest.mark.parametrize("order", [1, -1])
@pytest.mark.parametrize("width", [104.0, 100.2])
@pytest.mark.parametrize("code", [4, 5])
def test_a_width_at_another_c5_code_is_ignored(order, width, code):
    picked = visits_around(4, 6)
    visits = [(code, 9)] + picked if order == 1 else picked + [(code, 9)]
    blocks, _ = sweep(visits=visits)
    blocks[visits.index((code, 9))] = run_block(width, width, 130.0)
    figures = figures_of((blocks, visits), picks=(4, 6))
    print(f"pgc {code} at {width} ps at c5 9, visited {'before' if order == 1 else 'after'} c5 6: "
          f"code {figures['width_code']}, reach {figures['width_reach_ps']:.4f} ps")
    assert figures["width_code"] == 4 and figures["d_code"] == 6
    assert figures["width_reach_ps"] == pytest.approx(1.0, abs=0.005)
    assert figures["width_step_ps"] == pytest.approx(2.5, abs=0.005)


def test_a_nearer_width_at_another_c5_code_is_not_picked():
    visits = visits_around(4, 6, (7, 9))
    blocks, _ = sweep(visits=visits)
    blocks[-1] = run_block(100.0, 100.0, 130.0)
    figures = figures_of((blocks, visits), picks=(4, 6))
    print(f"pgc 7 on target at c5 9 only: code {figures['width_code']}")
    assert figures["width_code"] == 4
    assert figures["width_reach_ps"] == pytest.approx(1.0, abs=0.005)
    with pytest.raises(delay.WaveError, match="width code 7, which it did not visit"):
        figures_of((blocks, visits), picks=(7, 6))


@pytest.mark.parametrize("order", [1, -1])
def test_a_pgc_code_keeps_its_last_width(order):
    visits = visits_around(4, 6)
    blocks, _ = sweep(visits=visits)
    widths = (101.0, 101.008)[::order]
    repeats = [index for index, visit in enumerate(visits) if visit == (4, 6)]
    for index in repeats:
        blocks[index] = run_block(widths[0], 100.5, 124.0)
    blocks[repeats[-1]] = run_block(widths[1], 100.5, 124.0)
    figures = figures_of((blocks, visits))
    print(f"pgc 4 at c5 6 at {widths[0]} ps, last at {widths[1]} ps: reach {figures['width_reach_ps']:.4f} ps")
    assert figures["width_reach_ps"] == pytest.approx(widths[1] - 100.0, abs=0.002)


def test_more_blocks_than_visits_fail():
    blocks, visits = sweep()
    with pytest.raises(delay.WaveError, match=f"{RUNS} sweep blocks, but the log has {RUNS - 1} visit lines"):
        figures_of((blocks, visits[:-1]), picks=(4, 6))
    with pytest.raises(delay.WaveError, match=f"{RUNS - 1} sweep blocks, but the log has {RUNS} visit lines"):
        figures_of((blocks[:-1], visits), picks=(4, 6))
    print("visit and block counts must match")


# Copies


@pytest.mark.parametrize("copy", [0, 2])
def test_guard_takes_the_least_copy(copy):
    copies = nominal_copies()
    copies[copy] = copy_edges(width_p=108.0, spacing=125.0)
    copies[1] = copy_edges(width_p=104.0, spacing=125.0)
    figures = figures_of(copies=copies)
    print(f"copy {copy + 1} has a guard of 17 ps, copy 2 of 21 ps")
    assert figures["guard_ps"] == pytest.approx(17.0, abs=0.01)


@pytest.mark.parametrize("sample", [False, True])
@pytest.mark.parametrize("guard", [14.99, 15.01])
def test_guard_just_beside_its_limit(guard, sample):
    copies = nominal_copies()
    copies[2] = copy_edges(width_p=100.0, spacing=100.0 + guard)
    figures = figures_of(copies=copies, sample=sample)
    print(f"guard {guard} ps {'in a sample' if sample else 'at a corner'} measured {figures['guard_ps']:.4f} ps")
    assert figures["guard_ps"] == pytest.approx(guard, abs=0.005)


@pytest.mark.parametrize("copy, lobe_name", [(1, "p"), (2, "p"), (1, "n"), (2, "n")])
def test_copy_error_takes_the_largest_copy_and_lobe(copy, lobe_name):
    copies = nominal_copies()
    other = 3 - copy
    copies[other] = copy_edges(width_p=97.5, width_n=102.0)
    copies[copy] = copy_edges(width_p=106.0, width_n=100.0) if lobe_name == "p" else copy_edges(100.0, 93.8)
    figures = figures_of(copies=copies)
    print(f"copy {copy + 1} lobe {lobe_name} off by 6 or 6.2 ps, copy {other + 1} by 2.5 ps")
    assert figures["copy_width_err_ps"] == pytest.approx(6.0 if lobe_name == "p" else 6.2, abs=0.01)


def test_copy_error_is_taken_against_the_first_copy():
    copies = [copy_edges(width_p=104.0), copy_edges(width_p=100.0), copy_edges(width_p=103.0)]
    figures = figures_of(copies=copies)
    assert figures["copy_width_err_ps"] == pytest.approx(4.0, abs=0.01)


@pytest.mark.parametrize("sample", [False, True])
@pytest.mark.parametrize("error", [9.99, 10.01])
def test_copy_error_just_beside_its_limit(error, sample):
    copies = nominal_copies()
    copies[1] = copy_edges(width_n=100.0 - error)
    figures = figures_of(copies=copies, sample=sample)
    print(f"copy error {error} ps {'in a sample' if sample else 'at a corner'} measured "
          f"{figures['copy_width_err_ps']:.4f} ps")
    assert figures["copy_width_err_ps"] == pytest.approx(error, abs=0.005)


# Mismatch samples


def test_a_sample_gives_only_its_figures():
    run = sample_sweep()
    copies = [copy_edges(), copy_edges(width_p=104.0), copy_edges(width_n=97.0, spacing=120.0)]
    figures = figures_of(run, copies=copies, sample=True)
    print(f"sample visits {run[1]}: {figures}")
    assert run[1] == [(7, 7), (3, 3), (5, 5), (4, 6), (3, 6), (4, 7)]
    assert list(figures) == SAMPLE_FIGURES
    assert figures["width_code"] == 4 and figures["d_code"] == 6
    assert figures["guard_ps"] == pytest.approx(120.0 - 100.0, abs=0.01)
    assert figures["copy_width_err_ps"] == pytest.approx(104.0 - 100.0, abs=0.01)


def test_a_sample_needs_no_neighbours_and_no_c5_ends():
    run = sample_sweep()
    figures = figures_of(run, sample=True)
    print(f"sample without pgc 5 or c5 0 and 15: codes {figures['width_code']} {figures['d_code']}")
    assert figures["width_code"] == 4

    # The same short visits fail at a corner
    with pytest.raises(delay.WaveError, match="without visiting code 5") as caught:
        figures_of(run)
    print("as a corner run:", caught.value)


@pytest.mark.parametrize("spacing_side", ["below", "at"])
@pytest.mark.parametrize("width_side", ["below", "at"])
def test_a_sample_picks_the_nearer_of_its_two_codes(width_side, spacing_side):
    widths, spacing = linear(91.0, 2.5), linear(112.0, 2.0)
    if width_side == "below":
        widths[3], widths[4] = 99.6, 100.8
    else:
        widths[3], widths[4] = 99.0, 100.3
    if spacing_side == "below":
        spacing[6], spacing[7] = 124.6, 125.8
    else:
        spacing[6], spacing[7] = 124.0, 125.3
    run = sample_sweep(widths, widths, spacing)
    assert run[1][-2:] == [(3, 6), (4, 7)]
    width_code, wrong_width = (3, 4) if width_side == "below" else (4, 3)
    spacing_code, wrong_spacing = (6, 7) if spacing_side == "below" else (7, 6)

    # Take the deck's picks, each off its own run
    figures = figures_of(run, picks=(width_code, spacing_code), sample=True)
    print(f"pgc {widths[3]} / {widths[4]} ps, D {spacing[6]} / {spacing[7]} ps: "
          f"codes {figures['width_code']} {figures['d_code']}")
    assert (figures["width_code"], figures["d_code"]) == (width_code, spacing_code)

    # Refuse the farther code of each pair
    with pytest.raises(delay.WaveError, match=f"width code {wrong_width}, but code {width_code} is nearer"):
        figures_of(run, picks=(wrong_width, spacing_code), sample=True)
    with pytest.raises(delay.WaveError, match=f"spacing code {wrong_spacing}, but code {spacing_code} is nearer"):
        figures_of(run, picks=(width_code, wrong_spacing), sample=True)
    print(f"picks pgc {wrong_width} and c5 {wrong_spacing} fail")


@pytest.mark.parametrize("worse", ["p", "n"])
def test_a_sample_picks_by_the_worse_lobe(worse):
    wide, narrow = linear(91.0, 2.5), linear(91.0, 2.5)
    wide[3], narrow[3] = 99.0, 99.9
    wide[4], narrow[4] = 100.7, 100.3
    widths = (wide, narrow) if worse == "p" else (narrow, wide)
    run = sample_sweep(*widths)
    print(f"code 3 at 99.0 and 99.9 ps, code 4 at 100.7 and 100.3 ps, worse lobe {worse}")
    assert figures_of(run, picks=(4, 6), sample=True)["width_code"] == 4
    with pytest.raises(delay.WaveError, match="width code 3, but code 4 is nearer"):
        figures_of(run, picks=(3, 6), sample=True)


def test_a_sample_takes_widths_from_every_run():
    widths, spacing = linear(91.0, 2.5), linear(112.0, 2.0)
    widths[3], widths[4], spacing[6], spacing[7] = 99.6, 100.8, 124.0, 125.3
    run = sample_sweep(widths, widths, spacing)
    print(f"pgc 3 visited only at c5 3 and 6, c5 7 picked: visits {run[1]}")
    assert figures_of(run, picks=(3, 7), sample=True)["width_code"] == 3
    with pytest.raises(delay.WaveError, match="width code 3, which it did not visit"):
        figures_of(run, picks=(3, 7))


# Missing lobes


def flat(block, name):
    block[name] = np.zeros_like(block[name])
    return block


def doubled(block, name):
    time = block["time"] * 1e12
    block[name] = block[name] + trapezoid(time, 1500.0, 1600.0)
    return block


def unfinished(block, name):
    time = block["time"] * 1e12
    block[name] = trapezoid(time, 2300.0, 2600.0)
    return block


def high_at_start(block, name):
    block[name] = np.full_like(block[name], VDD) - block[name]
    return block


@pytest.mark.parametrize("change, message", [
    (flat, "no lobe"),
    (doubled, "crosses 4 times"),
    (unfinished, "crosses 1 times"),
    (high_at_start, "high before the strobe"),
])
@pytest.mark.parametrize("name", ["v(lp1)", "v(ln1)"])
def test_a_missing_or_broken_sweep_lobe_fails(change, message, name):
    blocks, visits = sweep()
    blocks[-1] = change(blocks[-1], name)
    with pytest.raises(delay.WaveError, match=message) as caught:
        lobe.measure(blocks, visits, lobe_block(nominal_copies()), (4, 6), trim(), VDD)
    print(caught.value)
    assert "pgc 4 c5 15" in str(caught.value) and name in str(caught.value)


@pytest.mark.parametrize("name", ["v(lp2)", "v(ln3)"])
def test_a_copy_without_a_lobe_fails(name):
    block = flat(lobe_block(nominal_copies()), name)
    with pytest.raises(delay.WaveError, match="no lobe") as caught:
        lobe.measure(*sweep(), block, (4, 6), trim(), VDD)
    print(caught.value)
    assert name in str(caught.value)


def test_a_strobe_that_falls_in_the_window_fails():
    blocks, visits = sweep()
    time = blocks[0]["time"] * 1e12
    blocks[0][lobe.STROBE] = trapezoid(time, 30.0, 2000.0)
    with pytest.raises(delay.WaveError, match="one rising edge") as caught:
        lobe.measure(blocks, visits, lobe_block(nominal_copies()), (4, 6), trim(), VDD)
    print(caught.value)


# Files


def test_a_run_folder_is_measured(tmp_path):
    folder = write_run(tmp_path / "run")
    result = run_cli("--vdd", "1.2", str(folder))
    print(result.stdout, result.stderr)
    assert result.returncode == 0
    figures = parse_figures(result.stdout)
    assert figures["width_code"] == 4
    assert figures["width_reach_ps"] == pytest.approx(1.0, abs=0.01)
    assert figures["width_step_ps"] == pytest.approx(2.5, abs=0.01)
    assert figures["d_code"] == 6
    assert figures["trim_rung"] == 9


def test_the_environment_names_the_folder_and_the_supply(tmp_path):
    folder = write_run(tmp_path / "run")
    result = run_cli(env={"SIGNOFF_DIR": str(folder), "SIGNOFF_VDD": "1.2"})
    assert result.returncode == 0, result.stderr
    assert "guard_ps = 25.0000" in result.stdout


def test_a_sample_run_folder_prints_only_the_sample_figures(tmp_path):
    copies = [copy_edges(), copy_edges(width_n=93.5), copy_edges(width_p=109.0)]
    folder = write_run(tmp_path / "run", copies=copies, sample=True)
    result = run_cli("--vdd", "1.2", str(folder))
    print(result.stdout, result.stderr)
    assert result.returncode == 0
    figures = parse_figures(result.stdout)
    assert list(figures) == SAMPLE_FIGURES
    assert figures["width_code"] == 4 and figures["d_code"] == 6
    assert figures["guard_ps"] == pytest.approx(125.0 - 109.0, abs=0.01)
    assert figures["copy_width_err_ps"] == pytest.approx(109.0 - 100.0, abs=0.01)


def test_a_corner_sweep_flagged_as_a_sample_prints_no_corner_figures(tmp_path):
    folder = write_run(tmp_path / "run", run=sweep(), sample=True)
    result = run_cli("--vdd", "1.2", str(folder))
    print(result.stdout, result.stderr)
    assert result.returncode == 0
    figures = parse_figures(result.stdout)
    assert list(figures) == SAMPLE_FIGURES
    assert not any(name in result.stdout for name in CORNER_FIGURES)


def test_a_sample_sweep_flagged_as_a_corner_fails(tmp_path):
    folder = write_run(tmp_path / "run", run=sample_sweep(), sample=False)
    result = run_cli("--vdd", "1.2", str(folder))
    print(result.stderr)
    assert result.returncode == 2
    assert "without visiting code 5" in result.stderr


@pytest.mark.parametrize("name", [lobe.LOG_FILE, lobe.SWEEP_FILE, lobe.COPIES_FILE])
def test_a_missing_file_fails(tmp_path, name):
    folder = write_run(tmp_path / "run")
    (folder / name).unlink()
    result = run_cli("--vdd", "1.2", str(folder))
    print(result.stderr)
    assert result.returncode == 2
    assert "cannot read" in result.stderr


@pytest.mark.parametrize("name", [lobe.SWEEP_FILE, lobe.COPIES_FILE])
@pytest.mark.parametrize("change, message", [
    (lambda text: "", "empty"),
    (lambda text: text.replace("e-10", "x-10", 1), "not a number"),
    (lambda text: text.split("\n", 1)[1], "before the first header"),
    (lambda text: text.replace("v(ln1)", "v(ln9)"), "lacks"),
    (lambda text: text.rstrip()[:-30] + "\n", "fields"),
])
def test_a_garbled_wave_fails(tmp_path, name, change, message):
    folder = write_run(tmp_path / "run")
    wave = folder / name
    wave.write_text(change(wave.read_text()))
    result = run_cli("--vdd", "1.2", str(folder))
    print(result.stderr)
    assert result.returncode == 2
    assert message in result.stderr


@pytest.mark.parametrize("sample", [False, True])
def test_a_truncated_sweep_fails(tmp_path, sample):
    run = sample_sweep() if sample else sweep()
    runs = len(run[1])
    folder = write_run(tmp_path / "run", run=run, sample=sample)
    wave = folder / lobe.SWEEP_FILE
    lines = wave.read_text().splitlines()
    header = [index for index, line in enumerate(lines) if line.split()[0] == "time"][-1]
    wave.write_text("\n".join(lines[:header]) + "\n")
    result = run_cli("--vdd", "1.2", str(folder))
    print(result.stderr)
    assert result.returncode == 2
    assert f"{runs - 1} sweep blocks, but the log has {runs} visit lines" in result.stderr


def test_a_sweep_cut_inside_its_last_lobe_fails(tmp_path):
    folder = write_run(tmp_path / "run")
    wave = folder / lobe.SWEEP_FILE
    lines = wave.read_text().splitlines()
    wave.write_text("\n".join(lines[:-3700]) + "\n")
    result = run_cli("--vdd", "1.2", str(folder))
    print(result.stderr)
    assert result.returncode == 2
    assert "pgc 4 c5 15" in result.stderr


def test_visits_as_ngspice_prints_them_are_read(tmp_path):
    folder = write_run(tmp_path / "run")
    log = folder / lobe.LOG_FILE
    log.write_text(re.sub(r"^visit (\d+) (\d+)$", r"visit \1.0 \2.00000e+00", log.read_text(), flags=re.M))
    result = run_cli("--vdd", "1.2", str(folder))
    print(result.stdout, result.stderr)
    assert result.returncode == 0
    assert parse_figures(result.stdout)["d_code"] == 6


def test_a_second_copies_block_fails(tmp_path):
    folder = write_run(tmp_path / "run")
    copies = folder / lobe.COPIES_FILE
    copies.write_text(copies.read_text() * 2)
    result = run_cli("--vdd", "1.2", str(folder))
    assert result.returncode == 2
    assert "1 expected" in result.stderr


def test_time_going_backwards_fails(tmp_path):
    folder = write_run(tmp_path / "run")
    wave = folder / lobe.COPIES_FILE
    lines = wave.read_text().splitlines()
    lines[5], lines[6] = lines[6], lines[5]
    wave.write_text("\n".join(lines) + "\n")
    result = run_cli("--vdd", "1.2", str(folder))
    assert result.returncode == 2
    assert "backwards" in result.stderr


@pytest.mark.parametrize("change, message", [
    (lambda text: re.sub(r"^picked .*\n", "", text, flags=re.M), "0 picked lines"),
    (lambda text: text + "picked 4 6\n", "2 picked lines"),
    (lambda text: text.replace("picked 4 6", "picked 4"), "not two codes"),
    (lambda text: text.replace("picked 4 6", "picked four 6"), "not two codes"),
    (lambda text: text.replace("picked 4 6", "picked 4.5 6"), "not a code"),
    (lambda text: text.replace("picked 4 6", "picked 4 5"), "no run at the picked c5 code 5"),
    (lambda text: text.replace("picked 4 6", "picked 4 6.5"), "no run at the picked c5 code 6.5"),
    (lambda text: text.replace("visit 4 6", "visit 4", 1), "not two codes"),
    (lambda text: text.replace("visit 4 6", "visit 4 six", 1), "not two codes"),
    (lambda text: text.replace("visit 4 6", "visit 4 6 6", 1), "not two codes"),
    (lambda text: text.replace("visit 4 6", "visit 4.5 6", 1), "not two codes from 0 to 15"),
    (lambda text: text.replace("visit 4 6", "visit 4 16", 1), "not two codes from 0 to 15"),
    (lambda text: text.replace("visit 4 6", "visit -1 6", 1), "not two codes from 0 to 15"),
    (lambda text: re.sub(r"^visit .*\n", "", text, flags=re.M), "no visit lines"),
    (lambda text: re.sub(r"^visit .*\n", "", text, count=1, flags=re.M),
     f"{RUNS} sweep blocks, but the log has {RUNS - 1}"),
    (lambda text: text.replace("visit 4 6", "visit 4 6\nvisit 4 6", 1), f"{RUNS} sweep blocks, but the log has {RUNS + 1}"),
    (lambda text: text.replace("chosen 9", "chosen 10"), "nearer the target"),
    (lambda text: re.sub(r"^trial .*\n", "", text, flags=re.M), "trial"),
    (lambda text: re.sub(r"^sample .*\n", "", text, flags=re.M), "0 sample lines"),
    (lambda text: text + "sample 0\n", "2 sample lines"),
    (lambda text: text + "sample 1\n", "2 sample lines"),
    (lambda text: text.replace("sample 0", "sample 2"), "'sample 2' is not 0 or 1"),
    (lambda text: text.replace("sample 0", "sample yes"), "'sample yes' is not 0 or 1"),
    (lambda text: text.replace("sample 0", "sample"), "'sample' is not 0 or 1"),
    (lambda text: text.replace("sample 0", "sample 0 1"), "'sample 0 1' is not 0 or 1"),
])
def test_a_garbled_log_fails(tmp_path, change, message):
    folder = write_run(tmp_path / "run")
    log = folder / lobe.LOG_FILE
    log.write_text(change(log.read_text()))
    result = run_cli("--vdd", "1.2", str(folder))
    print(result.stderr)
    assert result.returncode == 2
    assert message in result.stderr


@pytest.mark.parametrize("arguments, message", [((), "no supply"), (("--vdd", "one"), "not a number"),
                                                (("--vdd", "-1"), "positive"), (("--vdd", "1.2"), "no run folder")])
def test_missing_or_bad_arguments_fail(arguments, message):
    result = run_cli(*arguments)
    print(result.stderr)
    assert result.returncode == 2
    assert message in result.stderr


# Bench


def test_the_bench_reuses_the_delay_trim():
    bench = (ROOT / "benches" / "lobe.sp").read_text()
    reference = (ROOT / "benches" / "delay.sp").read_text()
    for name in ("low", "rung", "target"):
        pattern = rf"^let {name} = (\S+)$"
        assert re.search(pattern, bench, re.M).group(1) == re.search(pattern, reference, re.M).group(1), name
    print("ladder and target as in the delay bench")


def test_the_bench_flags_a_sample_before_the_trim():
    bench = (ROOT / "benches" / "lobe.sp").read_text()
    flag = bench.index('echo "sample $&sample"')
    assert bench.count('echo "sample') == 1
    assert flag < bench.index('echo "ladder')
    print("one sample line, ahead of the trim lines")
