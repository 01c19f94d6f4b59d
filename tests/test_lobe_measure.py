"""Lobe measure tests"""

import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from cunning.analysis import delay, lobe
from cunning.analysis.target import FILE as TARGET_FILE, read as read_target

ROOT = Path(__file__).resolve().parents[1]
SOURCE = ROOT / "src"
BENCH = ROOT / "benches" / "lobe.sp"
COPIES_BENCH = ROOT / "benches" / "lobe_copies.sp"
PULSE_GEN = ROOT / "design" / "uwb_tx" / "pulse_gen.spice"
IDEAL_DECK = ROOT / "tests" / "cases" / "lobe" / "ideal_lobes.cir"
VDD = 1.2
EDGE = 20.0
STEP = 5.0
TARGET = read_target(ROOT / TARGET_FILE)
NOMINAL = 296.36e-12

# Strobe crossings of the three copies and of copy 1's second strobe, and run lengths, in ps
STROBE_MIDS = (30.0, 275.0, 520.0)
SECOND_STROBE = 5030.0
VISIT_STOP = 1000.0
PICKED_STOP = 1100.0
COPIES_STOP = 1400.0
HISTORY_STOP = 6200.0

# Copy 1 in the synthetic visits. Halving the mean width against 100 ps and D against 122.5 ps ends at
# pgc 17 and c5 8. D is nearest 122.5 ps at c5 8 of pgc 17, and at c5 8 the worse lobe is nearest 98 ps
# at pgc 15 and nearest 100 ps at pgc 16.
P_RISE = 300.0
WIDTHS_P = 60.0 + 2.5 * np.arange(32)
WIDTHS_N = WIDTHS_P - 0.5
SPACING = 99.5 + 3.0 * np.arange(16)
VISITS = [(15, 7), (23, 11), (19, 9), (17, 8), (16, 8), (17, 7), (17, 8), (17, 9), (15, 8), (16, 8), (17, 8),
          (18, 8)]

# Output gate pulses of the synthetic picked run: gp low for 95 ps and gn high for 93 ps
GATE_P = (365.0, 460.0)
GATE_N = (482.0, 575.0)

LOBE_FIGURES = ["trim_rung", "trim_scale", "trim_error_pct", "width_reach_ps", "reach_code", "width_step_ps",
                "width_code", "d_code", "d_step_ps", "p_rise_ps", "p_fall_ps", "n_rise_ps", "n_fall_ps",
                "gate_p_width_ps", "gate_n_width_ps", "lobe_balance_ps", "history_ps"]
COPIES_FIGURES = ["width_code", "d_code", "p_rise_ps", "p_fall_ps", "n_rise_ps", "n_fall_ps", "guard_inside_ps",
                  "guard_between_ps", "guard_ps", "copy_width_err_ps"]


# Synthetic waveforms, times in picoseconds


def grid(stop):
    return np.arange(0.0, stop + STEP / 2, STEP)


def trapezoid(time, rise_mid, fall_mid, edge=EDGE):
    """Return a pulse that crosses half the supply at rise_mid and at fall_mid."""
    corners = [rise_mid - edge / 2, rise_mid + edge / 2, fall_mid - edge / 2, fall_mid + edge / 2]
    return np.interp(time, corners, [0.0, VDD, VDD, 0.0])


def ramp(time, mid, edge=EDGE):
    return np.interp(time, [mid - edge / 2, mid + edge / 2], [0.0, VDD])


def lobe_pair(time, start, edges):
    """PMOS and NMOS lobes of (p_rise, p_fall, n_rise, n_fall) from a strobe at start; nan leaves a lobe out."""
    p_rise, p_fall, n_rise, n_fall = edges
    lobes = []
    for rise, fall in ((p_rise, p_fall), (n_rise, n_fall)):
        given = math.isfinite(rise) and math.isfinite(fall)
        lobes.append(trapezoid(time, start + rise, start + fall) if given else np.zeros_like(time))
    return lobes


def copy_edges(width_p=97.5, width_n=97.0, spacing=122.0, p_rise=P_RISE):
    return (p_rise, p_rise + width_p, p_rise + spacing, p_rise + spacing + width_n)


def visit_block(width_p, width_n, spacing):
    time = grid(VISIT_STOP)
    lp, ln = lobe_pair(time, STROBE_MIDS[0], copy_edges(width_p, width_n, spacing))
    return {"time": time * 1e-12, lobe.STROBE: ramp(time, STROBE_MIDS[0]), "v(lp1)": lp, "v(ln1)": ln}


def tables(widths_p=None, widths_n=None, spacing=None):
    widths_p = WIDTHS_P if widths_p is None else widths_p
    widths_n = WIDTHS_N if widths_n is None else widths_n
    spacing = SPACING if spacing is None else spacing
    return [np.asarray(table, dtype=float) for table in (widths_p, widths_n, spacing)]


def whole(widths_p, widths_n, spacing, code):
    width_code, spacing_code = code
    return all(math.isfinite(value) for value in (widths_p[width_code], widths_n[width_code], spacing[spacing_code]))


def worse_miss(widths_p, widths_n, width_code, target):
    return max(abs(widths_p[width_code] - target), abs(widths_n[width_code] - target))


def deck_picks(widths_p, widths_n, spacing, visits):
    """Pick as the deck does: the first strictly least D miss over visits 6 to 8, then the first strictly
    least worse-lobe miss over visits 9 to 12; a pick stays 0 when no visit has whole lobes."""
    picks = []
    for chosen, miss in ((visits[5:8], lambda code: abs(spacing[code[1]] - 122.5)),
                         (visits[8:12], lambda code: worse_miss(widths_p, widths_n, code[0], 98.0))):
        best, error = None, math.inf
        for code in chosen:
            if whole(widths_p, widths_n, spacing, code) and miss(code) < error:
                best, error = code, miss(code)
        picks.append(best)
    spacing_pick, width_pick = picks
    return (0 if width_pick is None else width_pick[0], 0 if spacing_pick is None else spacing_pick[1])


def deck_visits(widths_p=None, widths_n=None, spacing=None):
    """Visit as the deck does: halve both codes at once, then D one below to one above the halving's c5 at its
    pgc, then the widths two below to one above its pgc at the picked c5, each code held in its range."""
    widths_p, widths_n, spacing = tables(widths_p, widths_n, spacing)
    width_low, width_high, spacing_low, spacing_high = 0, 31, 0, 15
    visits = []
    while width_low < width_high:
        code = ((width_low + width_high) // 2,
                (spacing_low + spacing_high) // 2 if spacing_low < spacing_high else spacing_low)
        visits.append(code)
        given = whole(widths_p, widths_n, spacing, code)
        mean = (widths_p[code[0]] + widths_n[code[0]]) / 2 if given else 0.0
        if mean < 100.0:
            width_low = code[0] + 1
        else:
            width_high = code[0]
        if spacing_low < spacing_high and given:
            if spacing[code[1]] < 122.5:
                spacing_low = code[1] + 1
            else:
                spacing_high = code[1]
    visits += [(width_low, min(max(spacing_low + offset, 0), 15)) for offset in (-1, 0, 1)]
    _, spacing_pick = deck_picks(widths_p, widths_n, spacing, visits + [(0, 0)] * 4)
    visits += [(min(max(width_low + offset, 0), 31), spacing_pick) for offset in (-2, -1, 0, 1)]
    return visits


def lobe_run(widths_p=None, widths_n=None, spacing=None, visits=None, picks=None):
    """Blocks, visits and picks of the lobe bench's visits; visits default to VISITS, picks to the deck's."""
    widths_p, widths_n, spacing = tables(widths_p, widths_n, spacing)
    visits = list(VISITS if visits is None else visits)
    if picks is None:
        picks = deck_picks(widths_p, widths_n, spacing, visits)
    blocks = [visit_block(widths_p[width_code], widths_n[width_code], spacing[spacing_code])
              for width_code, spacing_code in visits]
    return blocks, visits, picks


def picked_block(edges=None, gate_p=(GATE_P,), gate_n=(GATE_N,)):
    """Picked run: copy 1's lobes, gp resting high with its low pulses and gn resting low with its high pulses."""
    time = grid(PICKED_STOP)
    lp, ln = lobe_pair(time, STROBE_MIDS[0], copy_edges() if edges is None else edges)
    gp = VDD - sum((trapezoid(time, *pulse) for pulse in gate_p), np.zeros_like(time))
    gn = sum((trapezoid(time, *pulse) for pulse in gate_n), np.zeros_like(time))
    return {"time": time * 1e-12, lobe.STROBE: ramp(time, STROBE_MIDS[0]), "v(lp1)": lp, "v(ln1)": ln,
            "v(gp)": gp, "v(gn)": gn}


def history_block(first=None, second=None):
    """History run: copy 1's lobes after a strobe at rest and after one 5 ns later."""
    first = copy_edges() if first is None else first
    second = first if second is None else second
    time = grid(HISTORY_STOP)
    strobe = trapezoid(time, STROBE_MIDS[0], STROBE_MIDS[0] + 2500.0) + ramp(time, SECOND_STROBE)
    early, late = lobe_pair(time, STROBE_MIDS[0], first), lobe_pair(time, SECOND_STROBE, second)
    return {"time": time * 1e-12, lobe.STROBE: strobe, "v(lp1)": early[0] + late[0], "v(ln1)": early[1] + late[1]}


def copies_block(edges=None):
    """Copies run: edges holds (p_rise, p_fall, n_rise, n_fall) of each copy from its own strobe."""
    edges = [copy_edges()] * 3 if edges is None else edges
    time = grid(COPIES_STOP)
    block = {"time": time * 1e-12}
    for copy, (mid, copy_edge) in enumerate(zip(STROBE_MIDS, edges), start=1):
        block[f"v(data{copy})"] = ramp(time, mid)
        block[f"v(lp{copy})"], block[f"v(ln{copy})"] = lobe_pair(time, mid, copy_edge)
    return block


def trim(error=0.002):
    return ([(8, TARGET * (1 + error) * 1.03), (9, TARGET * (1 + error)), (10, TARGET * (1 + error) * 0.97)], 9,
            TARGET)


def measure(run=None, picked=None, history=None, trim_step=None, picks=None):
    blocks, visits, deck_pick = lobe_run() if run is None else run
    return lobe.measure_lobe(blocks, visits, picked_block() if picked is None else picked,
                             history_block() if history is None else history, deck_pick if picks is None else picks,
                             trim() if trim_step is None else trim_step, VDD)


def figures_of(*arguments, **keywords):
    return {name: value for name, value, _ in measure(*arguments, **keywords)}


def copies_figures(edges=None, block=None):
    rows = lobe.measure_copies(copies_block(edges) if block is None else block, (15, 8), VDD)
    return {name: value for name, value, _ in rows}


def notes_of(rows):
    return [note for _, _, notes in rows for note in notes]


def notes_for(rows, figure):
    return next(notes for name, _, notes in rows if name == figure)


# Run folders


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


def log_text(visits, picks, trim_step=None):
    """Lobe bench log lines as its echo writes them, among lines of ngspice's own."""
    trials, chosen, target = trim() if trim_step is None else trim_step
    lines = ["Circuit: lobe bench", "ladder 0.714286 0.030722", f"target {target:.4E}", f"nominal {NOMINAL:.4E}"]
    lines += [f"trial {rung} {value:.5E}" for rung, value in trials]
    lines += [f"chosen {chosen}"]
    for width_code, spacing_code in visits:
        lines += [f"visit {width_code} {spacing_code}", "p_rise              =  3.000000e-10 targ=  3.300000e-10"]
    lines += [f"picked {picks[0]} {picks[1]}"]
    return "\n".join(lines) + "\n"


def write_lobe_run(folder, run=None, picked=None, history=None, trim_step=None):
    folder.mkdir(parents=True, exist_ok=True)
    blocks, visits, picks = lobe_run() if run is None else run
    write_wave(folder / lobe.VISITS_FILE, blocks, lobe.VISIT_VECTORS)
    write_wave(folder / lobe.PICKED_FILE, [picked_block() if picked is None else picked], lobe.PICKED_VECTORS)
    write_wave(folder / lobe.HISTORY_FILE, [history_block() if history is None else history], lobe.HISTORY_VECTORS)
    (folder / lobe.LOG_FILE).write_text(log_text(visits, picks, trim_step))
    return folder


def write_copies_run(folder, block=None, codes=(15, 8)):
    folder.mkdir(parents=True, exist_ok=True)
    write_wave(folder / lobe.COPIES_FILE, [copies_block() if block is None else block], lobe.COPY_VECTORS)
    (folder / lobe.LOG_FILE).write_text(f"Circuit: lobe_copies bench\ncodes {codes[0]} {codes[1]}\n"
                                        "No. of Data Rows : 281\n")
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


def run_folder(folder, capsys, mode="lobe"):
    """Measure a folder in this process, as the command line does; return its code, stdout and stderr."""
    earlier = capsys.readouterr()
    code = lobe.main(["--vdd", "1.2", mode, str(folder)])
    captured = capsys.readouterr()
    print(earlier.out + captured.out, earlier.err + captured.err)
    return code, captured.out, captured.err


# Hand check


# Figures of tests/cases/lobe/ideal_lobes.cir, worked from the edges its comments state
IDEAL_LOBE = {
    "trim_rung": 9, "trim_scale": delay.ladder_scale(9), "trim_error_pct": (298.42e-12 / TARGET - 1) * 100,
    "width_reach_ps": 102.4 - 100, "reach_code": 16, "width_step_ps": (62.4 + 2.5 * 17 - 2.2) - (62.4 + 2.5 * 16 - 3),
    "width_code": 15, "d_code": 8, "d_step_ps": 127.4 - 123.5,
    "p_rise_ps": 330 - 30, "p_fall_ps": 429.9 - 30, "n_rise_ps": 453.5 - 30, "n_fall_ps": 550.4 - 30,
    "gate_p_width_ps": 462.4 - 365, "gate_n_width_ps": 574.9 - 482, "lobe_balance_ps": (462.4 - 365) - (574.9 - 482),
    "history_ps": (5455 - 5330.6) - (453.5 - 330),
}
IDEAL_COPIES = {
    "width_code": 15, "d_code": 8,
    "p_rise_ps": 330 - 30, "p_fall_ps": 429.9 - 30, "n_rise_ps": 453.5 - 30, "n_fall_ps": 550.4 - 30,
    "guard_inside_ps": 943 - 922.2, "guard_between_ps": 245 - (801.5 - 577), "guard_ps": 245 - (801.5 - 577),
    "copy_width_err_ps": (922.2 - 818) - (429.9 - 330),
}


def measure_ideal(folder, deck, mode):
    """Run the ideal deck in folder, keep its output as the log and measure the run."""
    folder.mkdir()
    (folder / "ideal.cir").write_text(deck.replace("$ROOT", str(ROOT)))
    result = subprocess.run(["ngspice", "-b", "ideal.cir"], cwd=folder, capture_output=True, text=True,
                            env=dict(os.environ, OMP_NUM_THREADS="1"))
    assert result.returncode == 0, result.stderr[-500:]
    (folder / lobe.LOG_FILE).write_text(result.stdout)
    measured = run_cli("--vdd", "1.2", mode, str(folder))
    print(measured.stdout, measured.stderr)
    assert measured.returncode == 0
    return measured.stdout


def test_ideal_lobes_against_their_hand_calculation(tmp_path):
    # PWL and behavioural edges cross half the supply at the middle of each ramp
    stdout = measure_ideal(tmp_path / "ideal", IDEAL_DECK.read_text(), "lobe")
    figures = parse_figures(stdout)
    print("hand", IDEAL_LOBE)
    assert list(figures) == LOBE_FIGURES
    for name, value in IDEAL_LOBE.items():
        assert figures[name] == pytest.approx(value, abs=0.05), name

    # Pgc 14 has no NMOS lobe, so it prints one note ahead of the reach
    notes = [line for line in stdout.splitlines() if line.startswith("note:")]
    assert notes == ["note: pgc 14 c5 8: v(ln1) has no lobe, so the visit gives no width or D"]
    assert stdout.index(notes[0]) < stdout.index("width_reach_ps")


def test_ideal_copies_against_their_hand_calculation(tmp_path):
    deck = IDEAL_DECK.read_text()
    assert deck.count("let copies = 0\n") == 1
    stdout = measure_ideal(tmp_path / "copies", deck.replace("let copies = 0\n", "let copies = 1\n"), "copies")
    figures = parse_figures(stdout)
    print("hand", IDEAL_COPIES)
    assert list(figures) == COPIES_FIGURES
    for name, value in IDEAL_COPIES.items():
        assert figures[name] == pytest.approx(value, abs=0.05), name
    assert not (tmp_path / "copies" / lobe.VISITS_FILE).exists()


# Edges


def test_synthetic_edges_are_measured():
    figures = figures_of(picked=picked_block(copy_edges(101.3, 98.2, 124.4, 312.7)))
    print(figures)
    assert figures["p_rise_ps"] == pytest.approx(312.7, abs=0.01)
    assert figures["p_fall_ps"] == pytest.approx(312.7 + 101.3, abs=0.01)
    assert figures["n_rise_ps"] == pytest.approx(312.7 + 124.4, abs=0.01)
    assert figures["n_fall_ps"] == pytest.approx(312.7 + 124.4 + 98.2, abs=0.01)


def test_threshold_is_half_the_supply():
    print("lobe edges of 60 ps, read at 0.5 V of a 1.0 V supply")
    time = grid(VISIT_STOP)
    source = np.interp(time, [20.0, 40.0], [0.0, 1.0])
    pulse = np.interp(time, [400.0, 460.0, 500.0, 560.0], [0.0, 1.0, 1.0, 0.0])
    starts = lobe.strobe_rises(time, source, 0.5, lobe.STROBE)
    assert starts == pytest.approx([30.0])
    (edges,) = lobe.lobe_edges(time, pulse, 0.5, "v(lp1)", starts)
    assert edges == pytest.approx((400.0, 500.0), abs=0.01)


def test_each_copy_is_timed_from_its_own_strobe():
    edges = [copy_edges(), copy_edges(p_rise=310.0), copy_edges(p_rise=290.0)]
    copies = lobe.copy_edges(copies_block(edges), VDD / 2)
    print("copies' PMOS lobes 300, 310 and 290 ps after their own strobes:", [edge[0] for edge in copies])
    assert [edge[0] for edge in copies] == pytest.approx([300.0, 310.0, 290.0], abs=0.01)


# Synthetic deck


def test_the_synthetic_deck_visits_as_the_bench():
    visits = deck_visits()
    print("visits", visits, "picks", deck_picks(*tables(), visits))
    assert visits == VISITS
    assert deck_picks(*tables(), visits) == (15, 8)
    figures = figures_of(lobe_run(visits=visits))
    assert (figures["width_code"], figures["d_code"], figures["reach_code"]) == (15, 8, 16)
    assert figures["width_reach_ps"] == pytest.approx(0.5, abs=0.01)
    assert figures["width_step_ps"] == pytest.approx(2.5, abs=0.01)
    assert figures["d_step_ps"] == pytest.approx(3.0, abs=0.01)


def test_halving_32_codes_takes_five_visits():
    # Halving 32 codes to one takes five visits whichever way each goes
    assert 2 ** lobe.HALVING_VISITS == lobe.WIDTH_CODES
    for widths in (np.full(32, 130.0), np.full(32, 70.0), WIDTHS_P):
        assert len(deck_visits(widths, widths)) == lobe.HALVING_VISITS + 7
    print("five halving visits")


# Reach and width step at the picked c5


def quartet(values):
    """Widths with the given (p, n) at the codes named, the rest far from 98 and 100 ps."""
    widths_p = np.full(32, 130.0)
    widths_p[15] = 93.0
    widths_n = widths_p.copy()
    for code, (width_p, width_n) in values.items():
        widths_p[code], widths_n[code] = width_p, width_n
    return widths_p, widths_n


@pytest.mark.parametrize("near, far", [(16, 18), (18, 16)])
def test_reach_finds_the_nearest_code_in_either_order(near, far):
    widths_p, widths_n = quartet({near: (101.2, 101.2), far: (98.6, 98.6)})
    figures = figures_of(lobe_run(widths_p, widths_n))
    print(f"100 ps missed by 1.2 ps at pgc {near} and 1.4 ps at pgc {far}: reach code {figures['reach_code']}")
    assert figures["width_reach_ps"] == pytest.approx(1.2, abs=0.01)
    assert figures["reach_code"] == near

    # The deck's own target of 98 ps goes to the other code
    assert figures["width_code"] == far


@pytest.mark.parametrize("worse", ["p", "n"])
def test_reach_takes_the_worse_lobe(worse):
    pair = (101.5, 99.7) if worse == "p" else (99.7, 101.5)
    widths_p, widths_n = quartet({16: pair, 17: (98.9, 102.4)})
    figures = figures_of(lobe_run(widths_p, widths_n))
    print(f"pgc 16: worse lobe {worse} at 101.5 ps, the other at 99.7 ps; pgc 17 at 98.9 and 102.4 ps")
    assert figures["width_reach_ps"] == pytest.approx(1.5, abs=0.01)
    assert figures["reach_code"] == 16


@pytest.mark.parametrize("low, high", [(101.0, 99.0), (99.0, 101.0)])
def test_equally_near_codes_go_to_the_lower(low, high):
    widths_p, widths_n = quartet({16: (low, low), 18: (high, high)})
    figures = figures_of(lobe_run(widths_p, widths_n))
    print(f"pgc 16 at {low} ps and pgc 18 at {high} ps: reach code {figures['reach_code']}")
    assert figures["reach_code"] == 16
    assert figures["width_reach_ps"] == pytest.approx(1.0, abs=0.01)


@pytest.mark.parametrize("reach", [1.99, 2.01])
def test_reach_just_beside_its_limit(reach):
    widths_p, widths_n = quartet({16: (100.0 + reach, 100.0 - reach / 2)})
    figures = figures_of(lobe_run(widths_p, widths_n))
    print(f"reach {reach} ps measured {figures['width_reach_ps']:.4f} ps")
    assert figures["width_reach_ps"] == pytest.approx(reach, abs=0.005)


@pytest.mark.parametrize("side, lobe_name", [(-1, "p"), (1, "p"), (-1, "n"), (1, "n")])
def test_step_takes_the_larger_neighbour_of_either_lobe(side, lobe_name):
    widths_p, widths_n = WIDTHS_P.copy(), WIDTHS_P.copy()
    bent = widths_p if lobe_name == "p" else widths_n
    bent[16 + side] = bent[16] + 3.6 * side
    figures = figures_of(lobe_run(widths_p, widths_n))
    print(f"step of 3.6 ps {'below' if side < 0 else 'above'} pgc 16 on lobe {lobe_name}, 2.5 ps elsewhere")
    assert figures["reach_code"] == 16
    assert figures["width_step_ps"] == pytest.approx(3.6, abs=0.01)


@pytest.mark.parametrize("code", [0, 31])
def test_step_at_the_ends_has_one_neighbour(code):
    # Every mean width at or above 100 ps halves to pgc 0, every one below to pgc 31
    widths = np.full(32, 130.0 if code == 0 else 70.0)
    widths[code] = 100.5 if code == 0 else 99.5
    neighbour = 1 if code == 0 else 30
    widths[neighbour] = widths[code] + (2.5 if code == 0 else -2.5)
    visits = deck_visits(widths, widths)
    print(f"pgc {code} nearest with only pgc {neighbour} beside it; visits {visits}")
    assert visits[-4:] == [(0, 8), (0, 8), (0, 8), (1, 8)] if code == 0 else [(29, 8), (30, 8), (31, 8), (31, 8)]
    figures = figures_of(lobe_run(widths, widths, visits=visits))
    assert figures["reach_code"] == code
    assert figures["width_step_ps"] == pytest.approx(2.5, abs=0.01)


def test_a_falling_step_counts_by_its_size():
    widths = WIDTHS_P.copy()
    widths[17] = widths[16] - 3.2
    figures = figures_of(lobe_run(widths, widths - 0.5))
    assert figures["width_step_ps"] == pytest.approx(3.2, abs=0.01)


@pytest.mark.parametrize("step", [3.99, 4.01])
def test_step_just_beside_its_limit(step):
    widths = WIDTHS_P.copy()
    widths[17] = widths[16] + step
    figures = figures_of(lobe_run(widths, widths - 0.5))
    print(f"step {step} ps measured {figures['width_step_ps']:.4f} ps")
    assert figures["width_step_ps"] == pytest.approx(step, abs=0.005)


def test_step_is_taken_beside_the_reach_code_not_the_pick():
    # A halving visit of pgc 14 at c5 8 puts a step of 3.7 ps beside the pick
    widths = WIDTHS_P.copy()
    widths[14] = widths[15] - 3.7
    visits = [(15, 7), (23, 11), (19, 9), (14, 8), (16, 8)] + VISITS[5:]
    figures = figures_of(lobe_run(widths, widths - 0.5, visits=visits))
    print(f"pick {figures['width_code']}, reach code {figures['reach_code']}, step {figures['width_step_ps']} ps")
    assert figures["width_code"] == 15 and figures["reach_code"] == 16
    assert figures["width_step_ps"] == pytest.approx(2.5, abs=0.01)


def test_a_step_beside_an_unvisited_code_is_not_given():
    # Pgc 19 was visited, but at c5 9, so pgc 18 at the top of the width visits has no neighbour above
    widths_p, widths_n = quartet({16: (97.0, 97.0), 17: (98.5, 98.5), 18: (100.4, 100.4)})
    rows = measure(lobe_run(widths_p, widths_n))
    figures = {name: value for name, value, _ in rows}
    print(notes_of(rows))
    assert figures["reach_code"] == 18
    assert math.isnan(figures["width_step_ps"])
    assert notes_for(rows, "width_step_ps") == ["note: width step: pgc 19 beside pgc 18 was not visited at c5 8"]
    assert math.isfinite(figures["width_reach_ps"]) and math.isfinite(figures["d_step_ps"])


def test_a_halving_visit_at_the_picked_c5_counts_for_the_reach():
    # The halving's visit of pgc 19 at c5 8, outside the width visits, is nearest 100 ps
    visits = [(15, 7), (23, 11), (19, 8), (17, 9), (16, 8)] + VISITS[5:]
    widths_p, widths_n = quartet({16: (98.8, 98.8), 19: (100.3, 100.3)})
    rows = measure(lobe_run(widths_p, widths_n, visits=visits))
    figures = {name: value for name, value, _ in rows}
    print(f"reach code {figures['reach_code']}: {notes_of(rows)}")
    assert figures["reach_code"] == 19 and figures["width_code"] == 16
    assert figures["width_reach_ps"] == pytest.approx(0.3, abs=0.01)
    assert notes_for(rows, "width_step_ps") == ["note: width step: pgc 20 beside pgc 19 was not visited at c5 8"]


# Visits without lobes


def test_a_code_without_a_lobe_gets_no_width_and_a_note():
    widths_n = WIDTHS_N.copy()
    widths_n[16] = np.nan
    rows = measure(lobe_run(widths_n=widths_n))
    figures = {name: value for name, value, _ in rows}
    print(notes_of(rows))
    note = "note: pgc 16 c5 8: v(ln1) has no lobe, so the visit gives no width or D"
    assert notes_for(rows, "width_reach_ps") == [note]

    # Pgc 17 is nearest 100 ps among the codes left, and its neighbour pgc 16 has no width
    assert figures["reach_code"] == 17
    assert figures["width_reach_ps"] == pytest.approx(2.5, abs=0.01)
    assert math.isnan(figures["width_step_ps"])
    assert "note: width step: pgc 16 beside pgc 17 has no whole lobes at c5 8" in notes_for(rows, "width_step_ps")
    assert figures["width_code"] == 15 and math.isfinite(figures["d_step_ps"])
    assert note not in notes_for(rows, "d_code")


@pytest.mark.parametrize("side", [-1, 1])
def test_a_reach_neighbour_without_a_lobe_blanks_only_the_step(side):
    # Pgc 17, the halving's, is nearest 100 ps
    widths_p, widths_n = quartet({16: (97.5, 97.5), 17: (100.4, 100.4), 18: (103.0, 103.0)})
    widths_p[17 + side] = np.nan
    rows = measure(lobe_run(widths_p, widths_n))
    figures = {name: value for name, value, _ in rows}
    print(f"pgc {17 + side} without a PMOS lobe: step {figures['width_step_ps']}")
    assert figures["reach_code"] == 17
    assert math.isnan(figures["width_step_ps"])
    assert (f"note: width step: pgc {17 + side} beside pgc 17 has no whole lobes at c5 8"
            in notes_for(rows, "width_step_ps"))
    assert math.isfinite(figures["width_reach_ps"]) and math.isfinite(figures["d_step_ps"])


def test_a_visit_note_is_printed_once_ahead_of_the_figures_it_spoils(tmp_path, capsys):
    # Pgc 16 c5 8 is visited twice and lacks its NMOS lobe in each
    widths_n = WIDTHS_N.copy()
    widths_n[16] = np.nan
    folder = write_lobe_run(tmp_path / "run", run=lobe_run(widths_n=widths_n))
    code, stdout, _ = run_folder(folder, capsys)
    assert code == 0
    note = "note: pgc 16 c5 8: v(ln1) has no lobe, so the visit gives no width or D"
    assert stdout.count(note) == 1
    assert stdout.index(note) < stdout.index("width_reach_ps")

    # A D visit without a lobe spoils only the D figures
    spacing = SPACING.copy()
    spacing[9] = np.nan
    folder = write_lobe_run(tmp_path / "spacing", run=lobe_run(spacing=spacing))
    code, stdout, _ = run_folder(folder, capsys)
    assert code == 0
    note = "note: pgc 17 c5 9: v(ln1) has no lobe, so the visit gives no width or D"
    assert stdout.count(note) == 1
    assert stdout.index("width_code") < stdout.index(note) < stdout.index("d_code")
    assert "d_step_ps = nan" in stdout


def test_a_lobe_that_does_not_fall_in_the_run_gets_a_note():
    run = lobe_run()
    block = run[0][1]
    block["v(lp1)"] = trapezoid(block["time"] * 1e12, 900.0, 1100.0)
    rows = measure(run)
    print(notes_of(rows))
    note = "note: pgc 23 c5 11: v(lp1) rises but does not fall, so the visit gives no width or D"
    assert note in notes_for(rows, "width_reach_ps") and note in notes_for(rows, "d_code")


def test_no_visit_with_lobes_fails():
    # The deck leaves both picks at 0 when no visit has whole lobes
    widths = np.full(32, np.nan)
    run = lobe_run(widths)
    assert run[2] == (0, 0)
    with pytest.raises(delay.WaveError, match="D code 0, which it did not visit at pgc 17") as caught:
        measure(run)
    print(caught.value)
    with pytest.raises(delay.WaveError, match="D code 8, whose visit at pgc 17 has no whole lobes"):
        measure(run, picks=(15, 8))


def test_a_pick_without_lobes_fails():
    widths_n = WIDTHS_N.copy()
    widths_n[15] = np.nan
    with pytest.raises(delay.WaveError, match="width code 15, whose visit at c5 8 has no whole lobes") as caught:
        measure(lobe_run(widths_n=widths_n, picks=(15, 8)))
    print(caught.value)


def high_at_start(block, name):
    block[name] = VDD - block[name]
    return block


def doubled(block, name, start=800.0):
    block[name] = block[name] + trapezoid(block["time"] * 1e12, start, start + 100.0)
    return block


def late_strobe(block, name):
    block[lobe.STROBE] = ramp(block["time"] * 1e12, 600.0)
    return block


@pytest.mark.parametrize("change, message", [
    (high_at_start, "high before the strobe"),
    (doubled, "crosses 4 times, one lobe expected"),
    (late_strobe, "rises before the strobe"),
])
@pytest.mark.parametrize("name", ["v(lp1)", "v(ln1)"])
def test_a_broken_visit_lobe_fails(change, message, name):
    run = lobe_run()
    run[0][8] = change(run[0][8], name)
    with pytest.raises(delay.WaveError, match=message) as caught:
        measure(run)
    print(caught.value)
    assert str(caught.value).startswith("pgc 15 c5 8: ")
    if change is not late_strobe:
        assert name in str(caught.value)


def test_a_visit_strobe_that_falls_fails():
    run = lobe_run()
    run[0][0][lobe.STROBE] = trapezoid(run[0][0]["time"] * 1e12, 30.0, 900.0)
    with pytest.raises(delay.WaveError, match="crosses 2 times, one strobe from low expected") as caught:
        measure(run)
    print(caught.value)


# Picks and D


@pytest.mark.parametrize("picks, message", [
    ((16, 8), "width code 16, but code 15 is nearer the target at c5 8"),
    ((18, 8), "width code 18, but code 15 is nearer the target at c5 8"),
    ((14, 8), "width code 14, which it did not visit at c5 8"),
    ((23, 8), "width code 23, which it did not visit at c5 8"),
    ((15, 9), "D code 9, but code 8 is nearer the target at pgc 17"),
    ((15, 7), "D code 7, but code 8 is nearer the target at pgc 17"),
    ((15, 10), "D code 10, which it did not visit at pgc 17"),
])
def test_a_wrong_pick_of_the_deck_fails(picks, message):
    with pytest.raises(delay.WaveError, match=message) as caught:
        measure(picks=picks)
    print(caught.value)


def test_a_d_pick_off_the_width_visits_fails():
    # D code 8 is nearest, but the width visits ran at c5 9
    visits = VISITS[:8] + [(15, 9), (16, 9), (17, 9), (18, 9)]
    with pytest.raises(delay.WaveError, match="D code 8, but its width visits ran at c5 9") as caught:
        measure(lobe_run(visits=visits, picks=(15, 8)))
    print(caught.value)


@pytest.mark.parametrize("miss, accepted", [(1.009, True), (1.011, False)])
def test_a_pick_within_rounding_of_the_nearest_is_accepted(miss, accepted):
    widths_p, widths_n = WIDTHS_P.copy(), WIDTHS_N.copy()
    widths_p[16] = widths_n[16] = 98.0 + miss
    run = lobe_run(widths_p, widths_n, picks=(16, 8))
    print(f"pgc 16 {miss} ps off 98 ps against pgc 15 at 1.0 ps")
    if accepted:
        assert figures_of(run)["width_code"] == 16
    else:
        with pytest.raises(delay.WaveError, match="width code 16, but code 15 is nearer"):
            measure(run)


def test_the_width_pick_is_judged_at_the_picked_c5_only():
    run = lobe_run()
    run[0][VISITS.index((19, 9))] = visit_block(98.0, 98.0, SPACING[9])
    figures = figures_of(run)
    print("pgc 19 on target at c5 9 only: widths at other c5 codes are not judged")
    assert figures["width_code"] == 15
    assert figures["width_reach_ps"] == pytest.approx(0.5, abs=0.01)


def test_the_d_pick_is_judged_at_the_halving_pgc_only():
    run = lobe_run()
    run[0][VISITS.index((15, 7))] = visit_block(WIDTHS_P[15], WIDTHS_N[15], 122.5)
    figures = figures_of(run)
    print("pgc 15 c5 7 on the D target: d_code", figures["d_code"])
    assert figures["d_code"] == 8


@pytest.mark.parametrize("below, above, expected", [(122.1, 123.3, 7), (121.5, 122.8, 8)])
def test_d_pick_in_either_order(below, above, expected):
    spacing = SPACING.copy()
    spacing[7], spacing[8] = below, above
    visits = deck_visits(spacing=spacing)
    rows = measure(lobe_run(spacing=spacing, visits=visits))
    figures = {name: value for name, value, _ in rows}
    print(f"D {below} and {above} ps at c5 7 and 8: visits {visits}, code {figures['d_code']}")
    assert visits[5:8] == [(17, 7), (17, 8), (17, 9)]
    assert figures["d_code"] == expected

    # The halving ends at c5 8, so a pick of c5 7 has no visit of c5 6 beside it
    if expected == 7:
        assert math.isnan(figures["d_step_ps"])
        assert notes_for(rows, "d_step_ps") == ["note: D step: c5 6 beside c5 7 was not visited at pgc 17"]
    else:
        assert figures["d_step_ps"] == pytest.approx(3.7, abs=0.01)

    # Refuse the farther code
    wrong = 15 - expected
    with pytest.raises(delay.WaveError, match=f"D code {wrong}, but code {expected} is nearer"):
        measure(lobe_run(spacing=spacing, visits=visits), picks=(15, wrong))


@pytest.mark.parametrize("side", [-1, 1])
def test_d_step_takes_the_larger_neighbour(side):
    spacing = SPACING.copy()
    spacing[8 + side] = spacing[8] + 4.4 * side
    figures = figures_of(lobe_run(spacing=spacing))
    print(f"D step of 4.4 ps {'below' if side < 0 else 'above'} c5 8, 3 ps on the other side")
    assert figures["d_code"] == 8
    assert figures["d_step_ps"] == pytest.approx(4.4, abs=0.01)


@pytest.mark.parametrize("code", [0, 15])
def test_d_at_the_ends_has_one_neighbour(code):
    # Every D at or above 122.5 ps halves to c5 0, every one below to c5 15
    spacing = np.full(16, 140.0 if code == 0 else 100.0)
    spacing[code] = 123.0 if code == 0 else 122.0
    neighbour = 1 if code == 0 else 14
    spacing[neighbour] = spacing[code] + (3.1 if code == 0 else -3.6)
    visits = deck_visits(spacing=spacing)
    print(f"c5 {code} nearest with only c5 {neighbour} beside it; visits {visits}")
    assert [spacing_code for _, spacing_code in visits[5:8]] == ([0, 0, 1] if code == 0 else [14, 15, 15])
    figures = figures_of(lobe_run(spacing=spacing, visits=visits))
    assert figures["d_code"] == code
    assert figures["d_step_ps"] == pytest.approx(3.1 if code == 0 else 3.6, abs=0.01)


def test_a_d_neighbour_without_lobes_blanks_only_the_d_step():
    run = lobe_run()
    run[0][VISITS.index((17, 9))] = visit_block(WIDTHS_P[17], np.nan, SPACING[9])
    rows = measure(run)
    figures = {name: value for name, value, _ in rows}
    print(notes_of(rows))
    assert math.isnan(figures["d_step_ps"])
    assert "note: D step: c5 9 beside c5 8 has no whole lobes at pgc 17" in notes_for(rows, "d_step_ps")
    assert "note: pgc 17 c5 9: v(ln1) has no lobe, so the visit gives no width or D" in notes_for(rows, "d_code")
    assert math.isfinite(figures["width_step_ps"])


# Visits


@pytest.mark.parametrize("visits, message", [
    (VISITS[:-1], "log has 11 visit lines, 12 expected"),
    (VISITS + [(18, 8)], "log has 13 visit lines, 12 expected"),
    (VISITS[:6] + [(16, 8)] + VISITS[7:],
     "visits 6 to 8 (pgc 17 c5 7, pgc 16 c5 8, pgc 17 c5 9) are not one below to one above c5 8 at one pgc"),
    (VISITS[:7] + [(17, 10)] + VISITS[8:], "visits 6 to 8 (pgc 17 c5 7, pgc 17 c5 8, pgc 17 c5 10) are not"),
    (VISITS[:8] + [(15, 8), (16, 8), (17, 9), (18, 8)],
     "visits 9 to 12 (pgc 15 c5 8, pgc 16 c5 8, pgc 17 c5 9, pgc 18 c5 8) are not two below to one above pgc 17"),
    (VISITS[:8] + [(14, 8), (15, 8), (16, 8), (17, 8)], "visits 9 to 12 (pgc 14 c5 8, pgc 15 c5 8, pgc 16 c5 8"),
])
def test_visits_out_of_the_bench_order_fail(visits, message):
    with pytest.raises(delay.WaveError, match=re.escape(message)) as caught:
        measure(lobe_run(visits=visits, picks=(15, 8)))
    print(caught.value)


@pytest.mark.parametrize("shift, fails", [(0.009, False), (0.011, True), (-0.011, True)])
@pytest.mark.parametrize("figure", [0, 1, 2])
def test_repeated_visits_must_agree(shift, fails, figure):
    # The bench visits pgc 17 c5 8 in the halving, among the D visits and among the width visits
    run = lobe_run()
    values = [WIDTHS_P[17], WIDTHS_N[17], SPACING[8]]
    values[figure] += shift
    run[0][VISITS.index((17, 8), 7)] = visit_block(*values)
    print(f"third visit of pgc 17 c5 8 off by {shift} ps in {['w_p', 'w_n', 'D'][figure]}")
    if fails:
        with pytest.raises(delay.WaveError, match="pgc 17 c5 8: repeated visits differ by"):
            measure(run)
    else:
        assert figures_of(run)["d_code"] == 8


def test_a_repeated_visit_that_loses_a_lobe_fails():
    run = lobe_run()
    run[0][VISITS.index((16, 8), 5)] = visit_block(WIDTHS_P[16], np.nan, SPACING[8])
    with pytest.raises(delay.WaveError, match="pgc 16 c5 8: repeated visits differ, 1 of 2 without a whole lobe"):
        measure(run)


def test_more_blocks_than_visits_fail():
    blocks, visits, picks = lobe_run()
    with pytest.raises(delay.WaveError, match="12 visit blocks, but the log has 11 visit lines"):
        measure((blocks, visits[:-1], picks))
    with pytest.raises(delay.WaveError, match="11 visit blocks, but the log has 12 visit lines"):
        measure((blocks[:-1], visits, picks))
    print("visit and block counts must match")


# Output gates on the picked codes


@pytest.mark.parametrize("wider", ["p", "n"])
def test_gate_widths_and_their_balance(wider):
    gate_p, gate_n = ((365.0, 468.3), GATE_N) if wider == "p" else (GATE_P, (482.0, 589.1))
    figures = figures_of(picked=picked_block(gate_p=(gate_p,), gate_n=(gate_n,)))
    print(f"gp low {figures['gate_p_width_ps']} ps, gn high {figures['gate_n_width_ps']} ps")
    assert figures["gate_p_width_ps"] == pytest.approx(103.3 if wider == "p" else 95.0, abs=0.01)
    assert figures["gate_n_width_ps"] == pytest.approx(93.0 if wider == "p" else 107.1, abs=0.01)
    assert figures["lobe_balance_ps"] == pytest.approx(10.3 if wider == "p" else 12.1, abs=0.01)


@pytest.mark.parametrize("gate_p, gate_n, message", [
    ((), (GATE_N,), "v(gp) has 0 low pulses, 1 expected"),
    ((GATE_P,), (), "v(gn) has 0 high pulses, 1 expected"),
    ((GATE_P, (700.0, 800.0)), (GATE_N,), "v(gp) has 2 low pulses, 1 expected"),
    ((GATE_P,), (GATE_N, (700.0, 800.0)), "v(gn) has 2 high pulses, 1 expected"),
    ((GATE_P,), ((1000.0, 1300.0),), "v(gn) is still high when the run ends"),
    (((-20.0, 200.0),), (GATE_N,), "v(gp) does not rest high before the strobe"),
    ((GATE_P,), ((10.0, 150.0),), "v(gn) goes high before v(data1) rises"),
])
def test_a_missing_or_broken_gate_pulse_fails(gate_p, gate_n, message):
    with pytest.raises(delay.WaveError, match=re.escape(message)) as caught:
        measure(picked=picked_block(gate_p=gate_p, gate_n=gate_n))
    print(caught.value)
    assert str(caught.value).startswith("picked: ")


@pytest.mark.parametrize("edges, message", [
    ((np.nan, np.nan, 422.0, 519.0), "picked: v(lp1) has no lobe"),
    ((300.0, 397.5, np.nan, np.nan), "picked: v(ln1) has no lobe"),
    ((300.0, 397.5, 1000.0, 1200.0), "picked: v(ln1) rises but does not fall"),
])
def test_a_missing_picked_lobe_fails(edges, message):
    with pytest.raises(delay.WaveError, match=re.escape(message)) as caught:
        measure(picked=picked_block(edges))
    print(caught.value)


def test_a_missing_picked_strobe_fails():
    block = picked_block()
    block[lobe.STROBE] = np.zeros_like(block["time"])
    with pytest.raises(delay.WaveError, match=re.escape("picked: v(data1) crosses 0 times, one strobe")):
        measure(picked=block)


# History


@pytest.mark.parametrize("sign", [1, -1])
@pytest.mark.parametrize("figure", ["w_p", "w_n", "D"])
def test_history_takes_the_largest_of_its_three_changes(figure, sign):
    changes = {"w_p": 0.3, "w_n": 0.5, "D": 0.7}
    changes[figure] = 1.6 * sign
    second = copy_edges(97.5 + changes["w_p"], 97.0 + changes["w_n"], 122.0 + changes["D"], 301.0)
    figures = figures_of(history=history_block(second=second))
    print(f"second strobe moves {figure} by {1.6 * sign} ps: history {figures['history_ps']} ps")
    assert figures["history_ps"] == pytest.approx(1.6, abs=0.01)


def test_history_ignores_a_common_shift():
    figures = figures_of(history=history_block(second=copy_edges(p_rise=304.0)))
    assert figures["history_ps"] == pytest.approx(0.0, abs=0.01)


@pytest.mark.parametrize("change, message", [
    ("no second lobe", "v(ln1) after strobe 2 has no lobe"),
    ("no second strobe", "crosses 1 times, 2 strobes from low expected"),
    ("short gap", "strobes are 4900.0 ps apart, 5000 expected"),
    ("no first lobe", "v(lp1) after strobe 1 has no lobe"),
])
def test_a_broken_history_fails(change, message):
    block = history_block()
    time = block["time"] * 1e12
    if change == "no second lobe":
        block = history_block(second=(*copy_edges()[:2], np.nan, np.nan))
    elif change == "no second strobe":
        block[lobe.STROBE] = ramp(time, STROBE_MIDS[0])
    elif change == "short gap":
        block[lobe.STROBE] = trapezoid(time, STROBE_MIDS[0], 2530.0) + ramp(time, 4930.0)
    else:
        block = history_block(first=(np.nan, np.nan, *copy_edges()[2:]), second=copy_edges())
    with pytest.raises(delay.WaveError, match=re.escape(message)) as caught:
        measure(history=block)
    print(caught.value)
    assert str(caught.value).startswith("history: ")


# Trim


@pytest.mark.parametrize("error, given", [(0.0299, True), (0.0301, False), (-0.0299, True), (-0.0301, False)])
def test_a_trim_that_misses_blanks_every_lobe_figure(error, given):
    chosen, trials = (31, [(30, TARGET * (1 + error) * 1.03), (31, TARGET * (1 + error))]) if error > 0 else \
        (0, [(0, TARGET * (1 + error)), (1, TARGET * (1 + error) * 0.96)])
    rows = measure(trim_step=(trials, chosen, TARGET))
    figures = {name: value for name, value, _ in rows}
    print(f"trim error {error * 100:+.2f} %: reach {figures['width_reach_ps']}")
    assert figures["trim_error_pct"] == pytest.approx(error * 100, abs=1e-6)
    assert math.isfinite(figures["trim_rung"]) and math.isfinite(figures["trim_scale"])
    assert all(math.isfinite(figures[name]) == given for name in LOBE_FIGURES[3:])
    assert any("trim" in note for note in notes_of(rows)) != given


def test_a_trim_note_is_printed_once_ahead_of_the_lobe_figures(tmp_path, capsys):
    trials = [(30, TARGET * 1.035 * 1.03), (31, TARGET * 1.035)]
    folder = write_lobe_run(tmp_path / "run", trim_step=(trials, 31, TARGET))
    code, stdout, _ = run_folder(folder, capsys)
    assert code == 0
    lines = stdout.splitlines()
    notes = [line for line in lines if "trim" in line and line.startswith("note:")]
    assert len(notes) == 1 and lines.index(notes[0]) == 3
    assert "width_reach_ps = nan" in lines and "history_ps = nan" in lines
    assert "trim_rung = 31.0000" in lines


# Copies


@pytest.mark.parametrize("least, other", [(0, 2), (2, 0), (1, 2)])
def test_guard_inside_takes_the_least_copy(least, other):
    edges = [copy_edges(width_p=90.0) for _ in range(3)]
    edges[least] = copy_edges(width_p=100.0)
    edges[other] = copy_edges(width_p=97.0)
    figures = copies_figures(edges)
    print(f"copy {least + 1} 22 ps inside, copy {other + 1} 25 ps")
    assert figures["guard_inside_ps"] == pytest.approx(22.0, abs=0.01)


@pytest.mark.parametrize("least", [0, 1])
def test_guard_between_takes_the_least_of_copies_1_and_2(least):
    edges = [copy_edges(width_n=90.0) for _ in range(3)]
    edges[least] = copy_edges(width_n=105.0)
    edges[1 - least] = copy_edges(width_n=102.0)
    figures = copies_figures(edges)
    print(f"copy {least + 1} ends 18 ps before the next PMOS lobe, copy {2 - least} 21 ps")
    assert figures["guard_between_ps"] == pytest.approx(245 - 227.0, abs=0.01)


def test_guard_between_leaves_out_copy_3():
    edges = [copy_edges(), copy_edges(), copy_edges(width_n=120.0)]
    figures = copies_figures(edges)
    print("copy 3 ends late, but no copy follows it")
    assert figures["guard_between_ps"] == pytest.approx(245 - 219.0, abs=0.01)


@pytest.mark.parametrize("lesser", ["inside", "between"])
def test_guard_takes_the_lesser_of_its_two(lesser):
    width_p, width_n = (104.0, 97.0) if lesser == "inside" else (97.5, 104.0)
    figures = copies_figures([copy_edges(width_p, width_n)] * 3)
    print(f"inside {figures['guard_inside_ps']} ps, between {figures['guard_between_ps']} ps")
    assert figures["guard_ps"] == pytest.approx(figures[f"guard_{lesser}_ps"])
    assert figures["guard_ps"] < figures[f"guard_{'between' if lesser == 'inside' else 'inside'}_ps"]


@pytest.mark.parametrize("kind", ["inside", "between"])
@pytest.mark.parametrize("guard", [14.99, 15.01])
def test_guard_just_beside_its_limit(guard, kind):
    edges = [copy_edges(width_p=90.0, width_n=90.0) for _ in range(3)]
    if kind == "inside":
        edges[2] = copy_edges(width_p=122.0 - guard, width_n=90.0)
    else:
        edges[1] = copy_edges(width_p=90.0, width_n=245.0 - guard - 122.0)
    figures = copies_figures(edges)
    print(f"guard {guard} ps {kind}: {figures['guard_ps']:.4f} ps")
    assert figures["guard_ps"] == pytest.approx(guard, abs=0.005)


@pytest.mark.parametrize("copy, lobe_name", [(1, "p"), (2, "p"), (1, "n"), (2, "n")])
def test_copy_error_takes_the_largest_copy_and_lobe(copy, lobe_name):
    edges = [copy_edges()] * 3
    other = 3 - copy
    edges[other] = copy_edges(width_p=95.0, width_n=99.5)
    edges[copy] = copy_edges(width_p=103.5) if lobe_name == "p" else copy_edges(width_n=90.8)
    figures = copies_figures(edges)
    print(f"copy {copy + 1} lobe {lobe_name} off by 6 or 6.2 ps, copy {other + 1} by 2.5 ps")
    assert figures["copy_width_err_ps"] == pytest.approx(6.0 if lobe_name == "p" else 6.2, abs=0.01)


def test_copy_error_is_taken_against_the_first_copy():
    edges = [copy_edges(width_p=104.0), copy_edges(width_p=100.0), copy_edges(width_p=103.0)]
    assert copies_figures(edges)["copy_width_err_ps"] == pytest.approx(4.0, abs=0.01)


@pytest.mark.parametrize("error", [9.99, 10.01])
def test_copy_error_just_beside_its_limit(error):
    edges = [copy_edges(), copy_edges(width_n=97.0 - error), copy_edges()]
    figures = copies_figures(edges)
    print(f"copy error {error} ps: {figures['copy_width_err_ps']:.4f} ps")
    assert figures["copy_width_err_ps"] == pytest.approx(error, abs=0.005)


def test_copy_edges_are_the_first_copy_s():
    edges = [copy_edges(101.3, 98.2, 124.4, 312.7), copy_edges(p_rise=290.0), copy_edges(p_rise=305.0)]
    figures = copies_figures(edges)
    print(figures)
    assert [figures[name] for name in COPIES_FIGURES[2:6]] == pytest.approx(
        [312.7, 312.7 + 101.3, 312.7 + 124.4, 312.7 + 124.4 + 98.2], abs=0.01)


@pytest.mark.parametrize("name", ["v(lp2)", "v(ln3)"])
def test_a_copy_without_a_lobe_fails(name):
    edges = [copy_edges()] * 3
    copy = int(name[-2]) - 1
    edges[copy] = (np.nan, np.nan, *edges[copy][2:]) if "lp" in name else (*edges[copy][:2], np.nan, np.nan)
    with pytest.raises(delay.WaveError, match=re.escape(f"copies: {name} has no lobe")) as caught:
        copies_figures(edges)
    print(caught.value)


@pytest.mark.parametrize("change, message", [
    (high_at_start, "v(ln2) is high before the strobe"),
    (lambda block, name: doubled(block, name, 1150.0), "v(ln2) crosses 4 times"),
])
def test_a_broken_copy_lobe_fails(change, message):
    block = change(copies_block(), "v(ln2)")
    with pytest.raises(delay.WaveError, match=re.escape(message)) as caught:
        copies_figures(block=block)
    print(caught.value)


def test_a_copy_lobe_that_does_not_fall_fails():
    block = copies_block()
    block["v(lp3)"] = trapezoid(block["time"] * 1e12, 1300.0, 1500.0)
    with pytest.raises(delay.WaveError, match=re.escape("copies: v(lp3) rises but does not fall")):
        copies_figures(block=block)


@pytest.mark.parametrize("name, mid, message", [
    ("v(data2)", 276.0, "v(data2) rises 246.00 ps after v(data1), 245 expected"),
    ("v(data3)", 500.0, "v(data3) rises 470.00 ps after v(data1), 490 expected"),
    ("v(data3)", None, "v(data3) crosses 0 times, one strobe from low expected"),
    ("v(data1)", None, "v(data1) crosses 0 times, one strobe from low expected"),
])
def test_wrong_copy_strobes_fail(name, mid, message):
    block = copies_block()
    time = block["time"] * 1e12
    block[name] = np.zeros_like(time) if mid is None else ramp(time, mid)
    with pytest.raises(delay.WaveError, match=re.escape(message)) as caught:
        copies_figures(block=block)
    print(caught.value)


# Files


def test_a_lobe_run_folder_is_measured(tmp_path):
    folder = write_lobe_run(tmp_path / "run")
    result = run_cli("--vdd", "1.2", "lobe", str(folder))
    print(result.stdout, result.stderr)
    assert result.returncode == 0
    figures = parse_figures(result.stdout)
    assert list(figures) == LOBE_FIGURES
    assert figures["width_code"] == 15 and figures["reach_code"] == 16 and figures["d_code"] == 8
    assert figures["width_reach_ps"] == pytest.approx(0.5, abs=0.01)
    assert figures["width_step_ps"] == pytest.approx(2.5, abs=0.01)
    assert figures["d_step_ps"] == pytest.approx(3.0, abs=0.01)
    assert figures["lobe_balance_ps"] == pytest.approx(2.0, abs=0.01)
    assert figures["history_ps"] == pytest.approx(0.0, abs=0.01)
    assert figures["trim_rung"] == 9


def test_a_copies_run_folder_is_measured(tmp_path):
    edges = [copy_edges(), copy_edges(width_n=93.5), copy_edges(width_p=106.0)]
    folder = write_copies_run(tmp_path / "run", copies_block(edges), codes=(12, 4))
    result = run_cli("--vdd", "1.2", "copies", str(folder))
    print(result.stdout, result.stderr)
    assert result.returncode == 0
    figures = parse_figures(result.stdout)
    assert list(figures) == COPIES_FIGURES
    assert (figures["width_code"], figures["d_code"]) == (12, 4)
    assert figures["guard_inside_ps"] == pytest.approx(122.0 - 106.0, abs=0.01)
    assert figures["guard_between_ps"] == pytest.approx(245.0 - 219.0, abs=0.01)
    assert figures["copy_width_err_ps"] == pytest.approx(106.0 - 97.5, abs=0.01)


@pytest.mark.parametrize("mode", ["lobe", "copies"])
def test_the_environment_names_the_folder_and_the_supply(tmp_path, mode):
    # The sign-off posts give the mode only, or nothing for the lobe bench
    folder = write_lobe_run(tmp_path / "run") if mode == "lobe" else write_copies_run(tmp_path / "run")
    arguments = () if mode == "lobe" else ("copies",)
    result = run_cli(*arguments, env={"SIGNOFF_DIR": str(folder), "SIGNOFF_VDD": "1.2"})
    print(result.stdout, result.stderr)
    assert result.returncode == 0, result.stderr
    assert list(parse_figures(result.stdout)) == (LOBE_FIGURES if mode == "lobe" else COPIES_FIGURES)


@pytest.mark.parametrize("mode, name", [("lobe", lobe.LOG_FILE), ("lobe", lobe.VISITS_FILE),
                                        ("lobe", lobe.PICKED_FILE), ("lobe", lobe.HISTORY_FILE),
                                        ("copies", lobe.LOG_FILE), ("copies", lobe.COPIES_FILE)])
def test_a_missing_file_fails(tmp_path, capsys, mode, name):
    folder = write_lobe_run(tmp_path / "run") if mode == "lobe" else write_copies_run(tmp_path / "run")
    (folder / name).unlink()
    code, _, stderr = run_folder(folder, capsys, mode)
    assert code == 2
    assert stderr.startswith("error: ") and "cannot read" in stderr


def test_a_lobe_run_is_not_a_copies_run(tmp_path, capsys):
    code, _, stderr = run_folder(write_lobe_run(tmp_path / "lobe"), capsys, "copies")
    assert code == 2 and "0 codes lines, 1 expected" in stderr
    code, _, stderr = run_folder(write_copies_run(tmp_path / "copies"), capsys, "lobe")
    assert code == 2 and "log has no ladder line" in stderr


@pytest.mark.parametrize("mode, name", [("lobe", lobe.VISITS_FILE), ("lobe", lobe.PICKED_FILE),
                                        ("lobe", lobe.HISTORY_FILE), ("copies", lobe.COPIES_FILE)])
@pytest.mark.parametrize("change, message", [
    (lambda text: "", "empty"),
    (lambda text: text.replace("e-10", "x-10", 1), "not a number"),
    (lambda text: text.split("\n", 1)[1], "before the first header"),
    (lambda text: text.replace("v(ln1)", "v(ln9)"), "lacks"),
    (lambda text: text.rstrip()[:-30] + "\n", "fields"),
])
def test_a_garbled_wave_fails(tmp_path, capsys, mode, name, change, message):
    folder = write_lobe_run(tmp_path / "run") if mode == "lobe" else write_copies_run(tmp_path / "run")
    wave = folder / name
    wave.write_text(change(wave.read_text()))
    code, _, stderr = run_folder(folder, capsys, mode)
    assert code == 2
    assert stderr.startswith("error: ") and message in stderr


def test_a_visit_cut_inside_its_last_lobe_leaves_that_code_out(tmp_path, capsys):
    # The last visit, pgc 18 c5 8, ends at 500 ps, inside its NMOS lobe
    folder = write_lobe_run(tmp_path / "run")
    wave = folder / lobe.VISITS_FILE
    lines = wave.read_text().splitlines()
    last = max(index for index, line in enumerate(lines) if line.split()[0] == "time")
    kept = [line for line in lines[last + 1:] if float(line.split()[0]) <= 500e-12]
    wave.write_text("\n".join(lines[:last + 1] + kept) + "\n")
    code, stdout, _ = run_folder(folder, capsys)
    assert code == 0
    assert "note: pgc 18 c5 8: v(ln1) rises but does not fall, so the visit gives no width or D" in stdout
    assert parse_figures(stdout)["width_step_ps"] == pytest.approx(2.5, abs=0.01)


@pytest.mark.parametrize("mode, name", [("lobe", lobe.PICKED_FILE), ("lobe", lobe.HISTORY_FILE),
                                        ("copies", lobe.COPIES_FILE)])
def test_a_second_block_fails(tmp_path, capsys, mode, name):
    folder = write_lobe_run(tmp_path / "run") if mode == "lobe" else write_copies_run(tmp_path / "run")
    wave = folder / name
    wave.write_text(wave.read_text() * 2)
    code, _, stderr = run_folder(folder, capsys, mode)
    assert code == 2
    assert "2 blocks, 1 expected" in stderr


def test_time_going_backwards_fails(tmp_path, capsys):
    folder = write_copies_run(tmp_path / "run")
    wave = folder / lobe.COPIES_FILE
    lines = wave.read_text().splitlines()
    lines[5], lines[6] = lines[6], lines[5]
    wave.write_text("\n".join(lines) + "\n")
    code, _, stderr = run_folder(folder, capsys, "copies")
    assert code == 2
    assert "backwards" in stderr


def test_codes_as_ngspice_prints_them_are_read(tmp_path, capsys):
    folder = write_lobe_run(tmp_path / "run")
    log = folder / lobe.LOG_FILE
    log.write_text(re.sub(r"^(visit|picked) (\d+) (\d+)$", r"\1 \2.0 \3.00000E+00", log.read_text(), flags=re.M))
    code, stdout, _ = run_folder(folder, capsys)
    assert code == 0
    assert parse_figures(stdout)["d_code"] == 8


@pytest.mark.parametrize("change, message", [
    (lambda text: re.sub(r"^picked .*\n", "", text, flags=re.M), "0 picked lines, 1 expected"),
    (lambda text: text + "picked 15 8\n", "2 picked lines, 1 expected"),
    (lambda text: text.replace("picked 15 8", "picked 15"), "not two codes"),
    (lambda text: text.replace("picked 15 8", "picked fifteen 8"), "not two codes"),
    (lambda text: text.replace("picked 15 8", "picked 15.5 8"), "is not a pgc code from 0 to 31"),
    (lambda text: text.replace("picked 15 8", "picked 15 16"), "and a c5 code from 0 to 15"),
    (lambda text: text.replace("picked 15 8", "picked 16 8"), "width code 16, but code 15 is nearer"),
    (lambda text: text.replace("picked 15 8", "picked 15 9"), "D code 9, but code 8 is nearer"),
    (lambda text: text.replace("visit 15 7", "visit 15", 1), "not two codes"),
    (lambda text: text.replace("visit 15 7", "visit 15 seven", 1), "not two codes"),
    (lambda text: text.replace("visit 15 7", "visit 15 7 7", 1), "not two codes"),
    (lambda text: text.replace("visit 15 7", "visit 15.5 7", 1), "is not a pgc code from 0 to 31 and a c5 code"),
    (lambda text: text.replace("visit 15 7", "visit 32 7", 1), "is not a pgc code from 0 to 31 and a c5 code"),
    (lambda text: text.replace("visit 15 7", "visit 15 16", 1), "and a c5 code from 0 to 15"),
    (lambda text: text.replace("visit 15 7", "visit -1 7", 1), "is not a pgc code from 0 to 31"),
    (lambda text: re.sub(r"^visit .*\n", "", text, flags=re.M), "12 visit blocks, but the log has 0 visit lines"),
    (lambda text: re.sub(r"^visit .*\n", "", text, count=1, flags=re.M), "12 visit blocks, but the log has 11"),
    (lambda text: text.replace("visit 15 7", "visit 15 7\nvisit 15 7", 1), "12 visit blocks, but the log has 13"),
    (lambda text: text.replace("visit 17 7", "visit 16 7", 1), "visits 6 to 8"),
    (lambda text: text.replace("chosen 9", "chosen 10"), "nearer the target"),
    (lambda text: re.sub(r"^trial .*\n", "", text, flags=re.M), "trial"),
    (lambda text: re.sub(r"^ladder .*\n", "", text, flags=re.M), "no ladder line"),
])
def test_a_garbled_lobe_log_fails(tmp_path, capsys, change, message):
    folder = write_lobe_run(tmp_path / "run")
    log = folder / lobe.LOG_FILE
    log.write_text(change(log.read_text()))
    code, _, stderr = run_folder(folder, capsys)
    assert code == 2
    assert stderr.startswith("error: ") and message in stderr


@pytest.mark.parametrize("change, message", [
    (lambda text: text.replace("codes 15 8\n", ""), "0 codes lines, 1 expected"),
    (lambda text: text + "codes 15 8\n", "2 codes lines, 1 expected"),
    (lambda text: text.replace("codes 15 8", "codes 15"), "not two codes"),
    (lambda text: text.replace("codes 15 8", "codes 15 eight"), "not two codes"),
    (lambda text: text.replace("codes 15 8", "codes 32 8"), "is not a pgc code from 0 to 31"),
    (lambda text: text.replace("codes 15 8", "codes 15 8.5"), "and a c5 code from 0 to 15"),
])
def test_a_garbled_copies_log_fails(tmp_path, capsys, change, message):
    folder = write_copies_run(tmp_path / "run")
    log = folder / lobe.LOG_FILE
    log.write_text(change(log.read_text()))
    code, _, stderr = run_folder(folder, capsys, "copies")
    assert code == 2
    assert stderr.startswith("error: ") and message in stderr


@pytest.mark.parametrize("arguments, message", [
    ((), "no supply"), (("--vdd", "one"), "not a number"), (("--vdd", "-1"), "positive"),
    (("--vdd", "1.2"), "no run folder"), (("--vdd", "1.2", "copies"), "no run folder"),
    (("--vdd", "1.2", "copy", "run"), "unknown mode 'copy', lobe or copies expected"),
    (("--vdd", "1.2", "run"), "unknown mode 'run', lobe or copies expected"),
])
def test_missing_or_bad_arguments_fail(arguments, message):
    result = run_cli(*arguments)
    print(result.stderr)
    assert result.returncode == 2
    assert result.stderr.startswith("error: ") and message in result.stderr


# Benches


def test_the_bench_reuses_the_delay_trim():
    bench = BENCH.read_text()
    reference = (ROOT / "benches" / "delay.sp").read_text()
    for name in ("low", "rung", "target"):
        pattern = rf"^let {name} = (\S+)$"
        assert re.search(pattern, bench, re.M).group(1) == re.search(pattern, reference, re.M).group(1), name
    print("ladder and target as in the delay bench")


def test_the_bench_targets_and_ranges_are_the_measures():
    bench = BENCH.read_text()
    for name, value in (("reach_target", lobe.REACH_TARGET_PS), ("width_target", lobe.WIDTH_TARGET_PS),
                        ("spacing_target", lobe.SPACING_TARGET_PS)):
        assert float(re.search(rf"^let {name} = (\S+)$", bench, re.M).group(1)) * 1e12 == pytest.approx(value), name
    assert re.search(r"^let width_high = (\d+)$", bench, re.M).group(1) == str(lobe.WIDTH_CODES - 1)
    assert re.search(r"^let spacing_high = (\d+)$", bench, re.M).group(1) == str(lobe.SPACING_CODES - 1)
    print("targets 100, 98 and 122.5 ps over 32 pgc and 16 c5 codes")


def test_the_bench_visits_in_the_measures_order():
    bench = BENCH.read_text()

    # Each visit's codes as the bench sets them, with its offset from the halving's result
    def offsets(name, base):
        found = re.findall(rf"^let {name}\[(\d+)\] = {base}(?: ([-+]) (\d+))?$", bench, re.M)
        return {int(index): int(sign + amount) if sign else 0 for index, sign, amount in found}

    width = offsets("visits_w", "width_low")
    spacing = offsets("visits_d", "spacing_low")
    count = len(lobe.SPACING_OFFSETS) + len(lobe.WIDTH_OFFSETS)
    assert sorted(width) == list(range(count))
    assert [spacing[index] for index in range(len(lobe.SPACING_OFFSETS))] == list(lobe.SPACING_OFFSETS)
    assert [width[index] for index in range(len(lobe.SPACING_OFFSETS))] == [0] * len(lobe.SPACING_OFFSETS)
    assert [width[index] for index in range(len(lobe.SPACING_OFFSETS), count)] == list(lobe.WIDTH_OFFSETS)
    assert re.search(r"^let visits_w = vector\((\d+)\)$", bench, re.M).group(1) == str(count)
    assert re.search(r"^while visit < (\d+)$", bench, re.M).group(1) == str(count)
    print("D one below to one above the halving's c5, widths two below to one above its pgc")


def test_the_benches_strobe_as_the_measure_expects():
    bench = BENCH.read_text()
    second = re.search(r"^vd1 nd1 0 pwl\(0 0 20p 0 40p 1 2520p 1 2540p 0 (\S+)p 0", bench, re.M).group(1)
    assert float(second) - 20.0 == pytest.approx(lobe.HISTORY_GAP_PS)

    # Each copy's strobe T after the one before
    copies = COPIES_BENCH.read_text()
    rises = [float(re.search(rf"^vd{copy} nd{copy} 0 pwl\(0 0 (\S+)p 0", copies, re.M).group(1))
             for copy in range(1, 4)]
    assert np.diff(rises) == pytest.approx([lobe.PERIOD_PS] * 2)
    print("strobes 5 ns apart in the lobe bench and 245 ps apart in the copies bench")


def test_the_benches_write_the_vectors_the_measure_reads():
    for bench, files in ((BENCH, ((lobe.VISITS_FILE, lobe.VISIT_VECTORS), (lobe.PICKED_FILE, lobe.PICKED_VECTORS),
                                  (lobe.HISTORY_FILE, lobe.HISTORY_VECTORS))),
                         (COPIES_BENCH, ((lobe.COPIES_FILE, lobe.COPY_VECTORS),))):
        text = bench.read_text()
        for name, vectors in files:
            lines = re.findall(rf"^\s*wrdata {re.escape(name)} (.*)$", text, re.M)
            assert lines and all(line.split() == list(vectors) for line in lines), name
    print("visit, picked, history and copies vectors as the measure reads them")


def test_the_copies_bench_echoes_the_codes_it_ties():
    ports = re.search(r"^\.subckt pulse_gen (.*)$", PULSE_GEN.read_text(), re.M).group(1).split()
    copies = COPIES_BENCH.read_text()
    echoed = re.findall(r'^echo "codes (\d+) (\d+)"$', copies, re.M)
    assert len(echoed) == 1
    instances = re.findall(r"^(xpg\d+ .*) pulse_gen$", copies, re.M)
    assert len(instances) == 3

    # Sum the bits each instance ties to hi
    for instance in instances:
        nodes = instance.split()[1:]
        assert len(nodes) == len(ports), instance
        tied = dict(zip(ports, nodes))
        assert all(tied[port] in ("hi", "vss") for port in ports if re.fullmatch(r"(c4_|c5_|pgc)\d", port))
        codes = [sum(2 ** bit for bit in range(size) if tied[f"{prefix}{bit}"] == "hi")
                 for prefix, size in (("pgc", 5), ("c5_", 4), ("c4_", 4))]
        print(f"{instance.split()[0]}: pgc {codes[0]}, c5 {codes[1]}, c4 {codes[2]}")
        assert codes[:2] == [int(code) for code in echoed[0]]
        assert codes[2] == 8


def test_the_copies_bench_current_is_a_rung_of_the_trim_ladder():
    lobe_bench = BENCH.read_text()
    copies = COPIES_BENCH.read_text()
    nominal = float(re.search(r"^let nominal = (\S+)$", lobe_bench, re.M).group(1))
    current = float(re.search(r"^iref vdd vbn (\S+)u$", copies, re.M).group(1)) * 1e-6
    rung = (current / nominal - delay.LADDER_LOW) / delay.LADDER_RUNG
    print(f"iref {current * 1e6} uA is rung {rung:.4f}")
    assert rung == pytest.approx(round(rung), abs=0.01)
