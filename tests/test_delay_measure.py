"""Delay measure tests"""

import math
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from cunning import kit
from cunning.analysis import delay

ROOT = Path(__file__).resolve().parents[1]
SOURCE = ROOT / "src"
BENCH = ROOT / "benches" / "delay.sp"
SCHEMATIC = ROOT / "design" / "uwb_tx" / "delay_line.spice"
RC_DECK = ROOT / "tests" / "cases" / "delay" / "rc_ideal.cir"
VDD = 1.2
EDGE = 20.0
TARGET = 200e-12
NOMINAL = 205e-12
STROBE = 2500.0


# Synthetic waveforms, times in picoseconds


def trapezoid(time, rise_start, fall_start, edge=EDGE):
    """Return a pulse whose 50 % crossings sit half an edge after each start."""
    corners = [rise_start, rise_start + edge, fall_start, fall_start + edge]
    return np.interp(time, corners, [0.0, VDD, VDD, 0.0])


def ramp(time, start, edge=EDGE):
    """Return a rising edge whose 50 % crossing sits half an edge after start."""
    return np.interp(time, [start, start + edge], [0.0, VDD])


def code_block(rise_delay, out_edge=EDGE, shape="normal"):
    """One code run: the strobe rises at 50 ps and is still high when the run ends."""
    time = np.arange(0.0, 500.0 + 0.5, 0.5)
    source = ramp(time, 50.0)
    response = ramp(time, 50.0 + EDGE / 2 + rise_delay - out_edge / 2, out_edge)
    if shape == "inverted":
        response = VDD - response
    elif shape == "stuck":
        response = np.zeros_like(time)
    return {"time": time * 1e-12, "v(in)": source, "v(out)": response}


HISTORY_STARTS = [50.0, 5050.0, 15050.0, 35050.0]


def history_block(delays, reset=120.0, starts=HISTORY_STARTS):
    """Strobes at rest and 5, 10 and 20 ns after the one before, each with its own delay; None for no edge."""
    time = np.arange(0.0, 38000.0 + 0.5, 1.0)
    source = sum(trapezoid(time, start, start + STROBE) for start in starts)
    response = sum(
        trapezoid(time, start + value, start + STROBE + reset)
        for start, value in zip(starts, delays) if value is not None
    )
    return {"time": time * 1e-12, "v(in)": source, "v(out)": response}


def linear_delays():
    return 180.0 + 3.0 * np.arange(16)


def with_step(delays, code, step):
    """Return delays whose step from code to code + 1 is step, the later codes shifted alike."""
    delays = np.array(delays, dtype=float)
    delays[code + 1 :] += step - (delays[code + 1] - delays[code])
    return delays


def trials_around(rung, target=TARGET, spread=0.04):
    """Trials of a rung and both neighbours, the chosen one nearest the target."""
    return [(rung - 1, target * (1 + spread)), (rung, target * 1.001), (rung + 1, target * (1 - spread))]


def figures_of(rise, history=(200.0, 200.3, 200.1, 200.0), trials=None, chosen=10, vdd=VDD, shapes=None):
    shapes = shapes or {}
    blocks = [code_block(rise[code], shape=shapes.get(code, "normal")) for code in range(16)]
    trials = trials if trials is not None else trials_around(chosen)
    rows = delay.measure(blocks, history_block(history), TARGET, NOMINAL, trials, chosen, vdd)
    return {name: value for name, value, _ in rows}, rows


def write_wave(path, blocks, vectors=("v(in)", "v(out)")):
    """Write blocks as ngspice wrdata does with wr_singlescale, wr_vecnames and appendwrite."""
    names = ["time", *vectors]
    lines = []
    for block in blocks:
        lines.append(" " + "".join(f"{name:<16}" for name in names))
        table = np.column_stack([block[name] for name in names])
        lines.extend(" " + "  ".join(f"{value:.8e}" for value in row) + " " for row in table)
    path.write_text("\n".join(lines) + "\n")
    return path


def log_text(trials, chosen, target=TARGET, nominal=NOMINAL, low=delay.LADDER_LOW, rung=delay.LADDER_RUNG):
    lines = ["Circuit: delay bench", f"ladder {low:.6f} {rung:.6f}", f"target {target:.4e}", f"nominal {nominal:.5e}"]
    lines += [f"trial {index} {value:.5e}" for index, value in trials]
    lines += [f"chosen {chosen}", "delay = 2.0e-10 targ=1e-10 trig=5e-11"]
    return "\n".join(lines) + "\n"


def write_run(folder, rise=None, history=(200.0, 200.3, 200.1, 200.0), trials=None, chosen=10):
    folder.mkdir(parents=True, exist_ok=True)
    rise = linear_delays() if rise is None else rise
    write_wave(folder / delay.WAVE_FILE, [code_block(value) for value in rise])
    write_wave(folder / delay.HISTORY_FILE, [history_block(history)])
    (folder / delay.LOG_FILE).write_text(log_text(trials_around(chosen) if trials is None else trials, chosen))
    return folder


def run_cli(*arguments, env=None, cwd=None, module="cunning.analysis.delay"):
    """Run a measure's command line without signoff's environment."""
    environment = {key: value for key, value in os.environ.items() if key not in ("SIGNOFF_VDD", "SIGNOFF_DIR")}
    environment["PYTHONPATH"] = str(SOURCE)
    environment.update(env or {})
    return subprocess.run([sys.executable, "-m", module, *arguments],
                          capture_output=True, text=True, env=environment, cwd=cwd)


def parse_figures(stdout):
    figures = {}
    for line in stdout.splitlines():
        if line.startswith("note:"):
            continue
        name, value = line.split(" = ")
        figures[name] = float(value)
    return figures


# Crossings and edges


def test_crossings_interpolate_between_samples():
    print("crossings of a coarse triangle")
    time = np.array([0.0, 10.0, 20.0, 30.0])
    value = np.array([0.0, 1.0, 0.2, 0.0])
    times, rising = delay.crossings(time, value, 0.6)
    assert times == pytest.approx([6.0, 15.0], abs=1e-12)
    assert rising.tolist() == [True, False]


def test_code_delays_match_synthetic_edges():
    generator = np.random.default_rng(20261223)
    rise = np.sort(generator.uniform(150.0, 300.0, 16))
    figures, _ = figures_of(rise)
    print(f"true code-8 delay {rise[8]:.3f} ps, measured {figures['mid_ps']:.3f} ps")
    assert figures["mid_ps"] == pytest.approx(rise[8], abs=0.01)
    assert figures["span_ps"] == pytest.approx(rise[15] - rise[0], abs=0.01)
    assert figures["min_step_ps"] == pytest.approx(np.min(np.diff(rise)), abs=0.01)
    assert figures["max_step_ps"] == pytest.approx(np.max(np.diff(rise)), abs=0.01)


def test_threshold_is_half_the_supply():
    print("slow output edge, delay taken at half the supply")
    figures, _ = figures_of(np.full(16, 180.0) + np.arange(16), vdd=VDD)
    assert figures["mid_ps"] == pytest.approx(188.0, abs=0.01)

    # A block with a slow output edge moves by the threshold's share of the edge
    slow = code_block(180.0, out_edge=60.0)
    time = slow["time"] * 1e12
    rise, _ = delay.edge_delays(time, slow["v(in)"], slow["v(out)"], 1.0 / 2, open_end=True)
    shift = (60.0 - EDGE) * (0.5 / VDD - 0.5)
    assert rise[0] == pytest.approx(180.0 + shift, abs=0.01)


@pytest.mark.parametrize("out_rise, expected", [(2559.0, 2499.0), (2561.0, math.nan)])
def test_rising_window_ends_at_the_strobe_fall(out_rise, expected):
    print(f"output crosses at {out_rise} ps, the strobe falls through half the supply at 2560 ps")
    time = np.arange(0.0, 4000.0 + 0.5, 1.0)
    source = trapezoid(time, 50.0, 50.0 + STROBE)
    response = trapezoid(time, out_rise - EDGE / 2, 3000.0)
    rise, reset = delay.edge_delays(time, source, response, VDD / 2)
    if math.isnan(expected):
        assert math.isnan(rise[0])
    else:
        assert rise[0] == pytest.approx(expected, abs=0.01)
    assert reset[0] == pytest.approx(450.0, abs=0.01)


# Code figures


@pytest.mark.parametrize("code", [2, 12])
def test_least_step_is_found_wherever_it_lies(code):
    rise = with_step(linear_delays(), code, 0.7)
    figures, _ = figures_of(rise)
    print(f"step of 0.7 ps after code {code}: least {figures['min_step_ps']:.3f} ps")
    assert figures["min_step_ps"] == pytest.approx(0.7, abs=0.01)
    assert figures["max_step_ps"] == pytest.approx(3.0, abs=0.01)


@pytest.mark.parametrize("code", [1, 13])
def test_largest_step_is_found_wherever_it_lies(code):
    rise = with_step(linear_delays(), code, 4.9)
    figures, _ = figures_of(rise)
    print(f"step of 4.9 ps after code {code}: largest {figures['max_step_ps']:.3f} ps")
    assert figures["max_step_ps"] == pytest.approx(4.9, abs=0.01)
    assert figures["min_step_ps"] == pytest.approx(3.0, abs=0.01)


def test_a_falling_step_is_a_negative_least_step():
    rise = with_step(linear_delays(), 7, -1.5)
    figures, _ = figures_of(rise)
    assert figures["min_step_ps"] == pytest.approx(-1.5, abs=0.01)


@pytest.mark.parametrize("span", [39.99, 40.01])
def test_span_just_beside_its_limit(span):
    rise = 180.0 + np.linspace(0.0, span, 16)
    figures, _ = figures_of(rise)
    print(f"span {span} ps measured {figures['span_ps']:.4f} ps")
    assert figures["span_ps"] == pytest.approx(span, abs=0.005)


@pytest.mark.parametrize("step", [4.99, 5.01])
def test_largest_step_just_beside_its_limit(step):
    figures, _ = figures_of(with_step(linear_delays(), 9, step))
    assert figures["max_step_ps"] == pytest.approx(step, abs=0.005)


def test_a_code_that_never_rises_spoils_the_steps():
    figures, rows = figures_of(linear_delays(), shapes={5: "stuck"})
    notes = [note for _, _, spoiled in rows for note in spoiled]
    print(notes)
    assert math.isnan(figures["min_step_ps"]) and math.isnan(figures["max_step_ps"])
    assert any("code 5" in note for note in notes)


def test_an_inverted_output_has_no_rising_delay():
    figures, _ = figures_of(linear_delays(), shapes={0: "inverted"})
    assert math.isnan(figures["span_ps"])


# Trim


def test_ladder_steps_stay_under_the_trim_limit():
    largest = delay.ladder_step_max()
    print(f"largest delay step of the ladder {largest * 100:.3f} %")
    assert largest <= delay.LADDER_STEP_MAX
    assert delay.ladder_scale(0) == pytest.approx(1 / 1.4)
    assert delay.ladder_scale(31) == pytest.approx(1 / 0.6)


def test_the_bench_uses_the_measures_ladder():
    text = BENCH.read_text()
    values = {name: float(value) for name, value in re.findall(r"^let (low|rung) = ([\d.e+-]+)$", text, re.M)}
    print("bench ladder", values)
    assert values["low"] == pytest.approx(delay.LADDER_LOW, abs=delay.CONSTANT_TOLERANCE)
    assert values["rung"] == pytest.approx(delay.LADDER_RUNG, abs=delay.CONSTANT_TOLERANCE)


@pytest.mark.parametrize("order", [1, -1])
def test_nearest_rung_in_either_order(order):
    trials = [(11, TARGET * 1.02), (12, TARGET * 0.995), (13, TARGET * 0.97)][::order]
    print(trials)
    assert delay.nearest_rung(trials, TARGET) == 12


@pytest.mark.parametrize("order", [1, -1])
def test_an_equally_near_pair_goes_to_the_lower_rung(order):
    trials = [(4, TARGET * 1.01), (5, TARGET * 0.99)][::order]
    assert delay.nearest_rung(trials, TARGET) == 4


def test_a_wrong_choice_of_the_deck_fails():
    with pytest.raises(delay.WaveError, match="nearer"):
        delay.check_trim(trials_around(10), 9, TARGET)


@pytest.mark.parametrize("missing", [9, 11])
def test_a_choice_without_both_neighbours_fails(missing):
    trials = [trial for trial in trials_around(10) if trial[0] != missing]
    with pytest.raises(delay.WaveError, match=f"rung {missing}"):
        delay.check_trim(trials, 10, TARGET)


@pytest.mark.parametrize("rung", [0, 31])
def test_the_ends_of_the_ladder_need_one_neighbour(rung):
    neighbour = 1 if rung == 0 else 30
    trials = [(rung, TARGET * 1.05), (neighbour, TARGET * (1.08 if rung == 0 else 1.09))]
    print(trials)
    assert delay.check_trim(trials, rung, TARGET)[0] == rung


def test_a_rung_off_the_ladder_fails():
    with pytest.raises(delay.WaveError, match="off the ladder"):
        delay.nearest_rung([(32, TARGET)], TARGET)


@pytest.mark.parametrize("error, given", [(0.0299, True), (0.0301, False), (-0.0299, True), (-0.0301, False)])
def test_trim_error_just_beside_its_tolerance(error, given):
    # A rung is 4.3 % at most, so only a part beyond either end of the ladder misses by 3 %
    if error > 0:
        chosen, trials = 31, [(30, TARGET * (1 + error) * 1.03), (31, TARGET * (1 + error))]
    else:
        chosen, trials = 0, [(0, TARGET * (1 + error)), (1, TARGET * (1 + error) * 0.96)]
    figures, rows = figures_of(linear_delays(), trials=trials, chosen=chosen)
    print(f"trim error {error * 100:+.2f} %: span {figures['span_ps']}")
    assert figures["trim_error_pct"] == pytest.approx(error * 100, abs=1e-6)
    assert math.isfinite(figures["span_ps"]) == given
    assert math.isfinite(figures["history_ps"]) == given
    assert math.isfinite(figures["min_step_ps"]) == given
    notes = [note for _, _, spoiled in rows for note in spoiled]
    assert any("trim" in note for note in notes) != given


def test_trim_rung_scale_and_nominal_are_printed():
    figures, _ = figures_of(linear_delays(), chosen=10)
    assert figures["trim_rung"] == 10
    assert figures["trim_scale"] == pytest.approx(delay.ladder_scale(10))
    assert figures["nominal_mid_ps"] == pytest.approx(NOMINAL * 1e12)


# History


@pytest.mark.parametrize("history, worst", [
    ((200.0, 201.5, 200.2, 200.1), 1.5),
    ((200.0, 200.1, 200.2, 201.5), 1.5),
    ((200.0, 198.4, 200.2, 200.1), 1.6),
    ((200.0, 200.1, 200.2, 198.4), 1.6),
])
def test_history_takes_the_largest_departure_in_either_order(history, worst):
    figures, _ = figures_of(linear_delays(), history=history)
    print(history, figures["history_ps"])
    assert figures["history_ps"] == pytest.approx(worst, abs=0.01)
    for gap, value in zip((5, 10, 20), history[1:]):
        assert figures[f"history_{gap}_ps"] == pytest.approx(value - history[0], abs=0.01)


@pytest.mark.parametrize("history", [
    (200.0, 200.1, 200.3, 200.2),
    (200.0, 200.2, 200.3, 200.1),
    (200.0, 200.3, 200.2, 200.1),
    (200.0, 200.1, 200.2, 200.3),
    (200.0, 199.7, 200.2, 200.1),
    (200.0, 200.1, 200.2, 199.7),
])
def test_history_picks_the_greatest_of_three_unequal_values(history):
    figures, _ = figures_of(linear_delays(), history=history)
    print(history, figures["history_ps"])
    assert figures["history_ps"] == pytest.approx(0.3, abs=0.01)


@pytest.mark.parametrize("missing", [1, 2, 3])
def test_a_missing_history_edge_blanks_the_figure(missing, tmp_path):
    history = [200.0, 200.3, 200.1, 200.2]
    history[missing] = None
    gap = (5, 10, 20)[missing - 1]
    figures, rows = figures_of(linear_delays(), history=history)
    notes = {name: spoiled for name, _, spoiled in rows}
    print(history, figures["history_ps"], notes["history_ps"])
    assert math.isnan(figures["history_ps"])
    assert math.isnan(figures[f"history_{gap}_ps"])
    assert any(f"edge {gap} ns after" in note for note in notes["history_ps"])
    assert any(f"edge {gap} ns after" in note for note in notes[f"history_{gap}_ps"])
    for other in (5, 10, 20):
        if other != gap:
            assert math.isfinite(figures[f"history_{other}_ps"])

    # Print the blank and the note from the command line
    folder = write_run(tmp_path / "run", history=history)
    result = run_cli("--vdd", "1.2", str(folder))
    print(result.stdout, result.stderr)
    assert result.returncode == 0
    assert "history_ps = nan" in result.stdout
    assert f"note: history: the edge {gap} ns after the one before does not rise within the strobe" in result.stdout


def test_a_missing_edge_from_rest_blanks_every_history():
    figures, rows = figures_of(linear_delays(), history=(None, 200.3, 200.1, 200.2))
    notes = {name: spoiled for name, _, spoiled in rows}
    assert math.isnan(figures["history_ps"])
    assert all(math.isnan(figures[f"history_{gap}_ps"]) for gap in (5, 10, 20))
    assert any("from rest" in note for note in notes["history_ps"])


@pytest.mark.parametrize("later", [201.99, 202.01])
def test_history_just_beside_its_limit(later):
    figures, _ = figures_of(linear_delays(), history=(200.0, later, 200.0, 200.0))
    assert figures["history_ps"] == pytest.approx(later - 200.0, abs=0.005)


def test_reset_delay_is_measured():
    block = history_block((200.0, 200.0, 200.0, 200.0), reset=140.0)
    _, _, reset = delay.history_figures(block["time"] * 1e12, block["v(in)"], block["v(out)"], VDD / 2)
    assert reset == pytest.approx(140.0, abs=0.01)


@pytest.mark.parametrize("starts, message", [
    ([50.0, 5050.0, 15050.0], "strobes"),
    ([50.0, 5250.0, 15250.0, 35250.0], "follows"),
    ([50.0, 5050.0, 14050.0, 35050.0], "follows"),
])
def test_wrong_history_strobes_fail(starts, message):
    block = history_block((200.0,) * len(starts), starts=starts)
    with pytest.raises(delay.WaveError, match=message):
        delay.history_figures(block["time"] * 1e12, block["v(in)"], block["v(out)"], VDD / 2)


# Logs and files


def test_a_run_folder_is_measured(tmp_path):
    folder = write_run(tmp_path / "run")
    result = run_cli("--vdd", "1.2", str(folder))
    print(result.stdout, result.stderr)
    assert result.returncode == 0
    figures = parse_figures(result.stdout)
    assert figures["span_ps"] == pytest.approx(45.0, abs=0.01)
    assert figures["history_ps"] == pytest.approx(0.3, abs=0.01)


def test_the_environment_names_the_folder_and_the_supply(tmp_path):
    folder = write_run(tmp_path / "run")
    result = run_cli(env={"SIGNOFF_DIR": str(folder), "SIGNOFF_VDD": "1.2"})
    assert result.returncode == 0, result.stderr
    assert "max_step_ps = 3.0000" in result.stdout


@pytest.mark.parametrize("change, message", [
    (lambda text: text.replace("chosen 10\n", ""), "chosen"),
    (lambda text: text + "chosen 10\n", "chosen"),
    (lambda text: re.sub(r"^nominal .*\n", "", text, flags=re.M), "nominal"),
    (lambda text: re.sub(r"^target .*\n", "", text, flags=re.M), "target"),
    (lambda text: re.sub(r"^ladder .*\n", "", text, flags=re.M), "ladder"),
    (lambda text: re.sub(r"^trial .*\n", "", text, flags=re.M), "trial"),
    (lambda text: text.replace("trial 10 ", "trial 10.5 "), "whole"),
    (lambda text: text.replace("trial 10 ", "trial ten "), "not a number"),
    (lambda text: text.replace("chosen 10", "chosen 10 11"), "fields"),
    (lambda text: re.sub(r"^ladder (\S+) (\S+)", r"ladder \1 0.031", text, flags=re.M), "differs"),
    (lambda text: re.sub(r"^target .*", "target -1e-10", text, flags=re.M), "not positive"),
    (lambda text: text + "nominal 2.0e-10\n", "second"),
])
def test_a_garbled_log_fails(tmp_path, change, message):
    folder = write_run(tmp_path / "run")
    log = folder / delay.LOG_FILE
    log.write_text(change(log.read_text()))
    result = run_cli("--vdd", "1.2", str(folder))
    print(result.stderr)
    assert result.returncode == 2
    assert message in result.stderr


@pytest.mark.parametrize("name", [delay.LOG_FILE, delay.WAVE_FILE, delay.HISTORY_FILE])
def test_a_missing_file_fails(tmp_path, name):
    folder = write_run(tmp_path / "run")
    (folder / name).unlink()
    result = run_cli("--vdd", "1.2", str(folder))
    print(result.stderr)
    assert result.returncode == 2
    assert "cannot read" in result.stderr


@pytest.mark.parametrize("change, message", [
    (lambda text: "", "empty"),
    (lambda text: text.replace("e-10", "x-10", 1), "not a number"),
    (lambda text: text.split("\n", 1)[1], "before the first header"),
    (lambda text: text.replace("v(out)", "v(y)"), "lacks"),
    (lambda text: "\n".join(text.splitlines()[:-1500]) + "\n", "15 code blocks"),
    (lambda text: text.rstrip()[:-30] + "\n", "fields"),
])
def test_a_garbled_wave_fails(tmp_path, change, message):
    folder = write_run(tmp_path / "run")
    wave = folder / delay.WAVE_FILE
    wave.write_text(change(wave.read_text()))
    result = run_cli("--vdd", "1.2", str(folder))
    print(result.stderr)
    assert result.returncode == 2
    if message:
        assert message in result.stderr


def test_time_going_backwards_fails(tmp_path):
    folder = write_run(tmp_path / "run")
    wave = folder / delay.HISTORY_FILE
    lines = wave.read_text().splitlines()
    lines[5], lines[6] = lines[6], lines[5]
    wave.write_text("\n".join(lines) + "\n")
    result = run_cli("--vdd", "1.2", str(folder))
    assert result.returncode == 2
    assert "backwards" in result.stderr


def test_a_second_history_block_fails(tmp_path):
    folder = write_run(tmp_path / "run")
    history = folder / delay.HISTORY_FILE
    history.write_text(history.read_text() * 2)
    result = run_cli("--vdd", "1.2", str(folder))
    assert result.returncode == 2
    assert "1 expected" in result.stderr


@pytest.mark.parametrize("arguments, message", [((), "no supply"), (("--vdd", "one"), "not a number"),
                                                (("--vdd", "-1"), "positive"), (("--vdd", "1.2"), "no run folder")])
def test_missing_or_bad_arguments_fail(arguments, message):
    result = run_cli(*arguments)
    print(result.stderr)
    assert result.returncode == 2
    assert message in result.stderr


# Second simulations


def ngspice(deck, folder):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "run.sp").write_text(deck)
    init = kit.pdk_root() / "ihp-sg13g2/libs.tech/ngspice/.spiceinit"
    shutil.copy(init, folder / ".spiceinit")
    result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True, text=True,
                            env=dict(os.environ, PDK="ihp-sg13g2", OMP_NUM_THREADS="1"))
    assert result.returncode == 0, result.stderr[-500:]
    return result.stdout


def rc_hand_figures(tau=1000.0, high=2500.0, gaps=(5000.0, 10000.0, 20000.0)):
    """Delay, reset and history of an RC driven by strobes, worked from its exponentials, in ps.

    An edge that starts from v rises to half the supply after tau ln((V - v) / (V / 2)).
    """
    level, delays = 0.0, []
    for index in range(len(gaps) + 1):
        delays.append(tau * math.log((VDD - level) / (VDD / 2)))
        top = VDD - (VDD - level) * math.exp(-high / tau)
        if index == 0:
            reset = tau * math.log(top / (VDD / 2))
        if index < len(gaps):
            level = top * math.exp(-(gaps[index] - high) / tau)
    return delays[0], reset, [value - delays[0] for value in delays[1:]]


def test_rc_delay_against_its_hand_calculation(tmp_path):
    # A 1 ns RC has not settled 2.5 ns after a strobe, so each later edge comes early by a known amount
    folder = tmp_path / "rc"
    ngspice(RC_DECK.read_text(), folder)
    (folder / delay.LOG_FILE).write_text(log_text(trials_around(10), 10))
    result = run_cli("--vdd", "1.2", str(folder))
    print(result.stdout, result.stderr)
    assert result.returncode == 0
    figures = parse_figures(result.stdout)
    rest, reset, history = rc_hand_figures()
    print(f"hand: rest {rest:.2f} ps, reset {reset:.2f} ps, history {[round(value, 2) for value in history]} ps")
    assert rest == pytest.approx(1000.0 * math.log(2))
    assert figures["trim_rung"] == 10
    assert figures["mid_ps"] == pytest.approx(rest, abs=0.2)
    assert figures["reset_ps"] == pytest.approx(reset, abs=0.2)
    assert figures["span_ps"] == pytest.approx(0.0, abs=0.05)
    for gap, value in zip((5, 10, 20), history):
        assert figures[f"history_{gap}_ps"] == pytest.approx(value, abs=0.2)
    assert figures["history_ps"] == pytest.approx(max(abs(value) for value in history), abs=0.2)


def history_deck(strobes, stop_ns, max_step):
    """The schematic line at mos_tt, code 8, nominal reference, with strobes starting at the given ps."""
    bench = BENCH.read_text()
    nominal = float(re.search(r"^iref vdd vbn ([\d.]+)u", bench, re.M).group(1))
    points = " ".join(f"{start}p 0 {start + 20}p 1.2 {start + 2500}p 1.2 {start + 2520}p 0" for start in strobes)
    lines = ["* history check", ".lib cornerMOSlv.lib mos_tt", ".temp 27", f".include {SCHEMATIC}",
             "vdd vdd 0 1.2", "vss vss 0 0", f"iref vdd vbn {nominal}u",
             "xref vbn vbn vss vss sg13_lv_nmos w=8u l=2u ng=16", "vpd pd 0 0",
             f"vin in 0 pwl(0 0 {points})", "vc0 c0 0 0", "vc1 c1 0 0", "vc2 c2 0 0", "vc3 c3 0 1.2",
             "xdut in out c0 c1 c2 c3 pd vbn vdd vss delay_line", "cload out vss 3f",
             ".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames",
             f"tran 1p {stop_ns}n 0 {max_step}", "wrdata history_wave.txt v(in) v(out)"]
    for index in range(len(strobes)):
        lines += [f"meas tran delay{index} trig v(in) val=0.6 rise={index + 1} targ v(out) val=0.6 rise={index + 1}",
                  f'echo "edge{index} = $&delay{index}"']
    return "\n".join(lines + [".endc", ".end"]) + "\n"


def test_history_against_two_separate_runs(tmp_path):
    # The bench's combined run, with its coarse step, against a run from rest and a run of two
    # strobes 5 ns apart, each delay taken by ngspice's own measure at a fine step
    combined = tmp_path / "combined"
    ngspice(history_deck([50, 5050, 15050, 35050], 38, "50p"), combined)
    block = delay.read_blocks(combined / delay.HISTORY_FILE)[0]
    history, rest, _ = delay.history_figures(block["time"] * 1e12, block["v(in)"], block["v(out)"], 0.6)

    def edges(output):
        return {int(k): float(v) * 1e12 for k, v in re.findall(r"^edge(\d) = (\S+)", output, re.M)}

    alone = edges(ngspice(history_deck([50], 3, "1p"), tmp_path / "rest"))[0]
    pair = edges(ngspice(history_deck([50, 5050], 8, "1p"), tmp_path / "pair"))
    separate = pair[1] - alone
    print(f"rest {rest:.3f} against {alone:.3f} ps; 5 ns history {history[0]:.3f} against {separate:.3f} ps")

    # The coarse step moves each edge alike, so only differences are taken from the combined run
    assert rest == pytest.approx(alone, abs=0.5)
    assert pair[0] == pytest.approx(alone, abs=0.01)
    assert history[0] == pytest.approx(separate, abs=0.05)
