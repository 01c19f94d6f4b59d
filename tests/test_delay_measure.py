"""Delay measure tests"""

import math
import os
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from cunning.analysis import delay

ROOT = Path(__file__).resolve().parents[1]
SOURCE = ROOT / "src"
RC_DECK = ROOT / "tests" / "cases" / "delay" / "rc_ideal.cir"
VDD = 1.2
EDGE = 20.0
NAMES = [
    "min_step_ps",
    "max_step_ps",
    "span_rise_ps",
    "span_fall_ps",
    "mid_rise_ps",
    "mid_fall_ps",
    "train_width_1_ps",
    "train_width_2_ps",
    "train_width_3_ps",
    "train_in_width_1_ps",
    "train_in_width_2_ps",
    "train_in_width_3_ps",
]


# Synthetic waveforms, times in picoseconds


def trapezoid(time, rise_start, fall_start, edge=EDGE):
    """Return a pulse whose 50 % crossings sit half an edge after each start."""
    corners = [rise_start, rise_start + edge, fall_start, fall_start + edge]
    return np.interp(time, corners, [0.0, VDD, VDD, 0.0])


def code_block(rise_delay, fall_delay, out_edge=EDGE, shape="normal"):
    time = np.arange(0.0, 3000.0 + 0.5, 1.0)
    source = trapezoid(time, 200.0, 1200.0)
    response = trapezoid(
        time,
        200.0 + EDGE / 2 + rise_delay - out_edge / 2,
        1200.0 + EDGE / 2 + fall_delay - out_edge / 2,
        out_edge,
    )
    if shape == "inverted":
        response = VDD - response
    elif shape == "stuck":
        response = np.zeros_like(time)
    return {"time": time * 1e-12, "v(in)": source, "v(out)": response}


TRAIN_STARTS = [200.0, 600.0, 1000.0]
TRAIN_IN_WIDTH = 100.0
TRAIN_OUT_WIDTHS = [98.0, 100.0, 102.5]
TRAIN_DELAY = 150.0


def train_block(out_pulses=3):
    time = np.arange(0.0, 2000.0 + 0.5, 1.0)
    source = sum(trapezoid(time, start, start + TRAIN_IN_WIDTH) for start in TRAIN_STARTS)
    response = sum(
        trapezoid(time, start + TRAIN_DELAY, start + TRAIN_DELAY + width)
        for start, width in list(zip(TRAIN_STARTS, TRAIN_OUT_WIDTHS))[:out_pulses]
    )
    return {"time": time * 1e-12, "v(in)": source, "v(out)": response}


def nominal_delays():
    codes = np.arange(16)
    return 150.0 + 4.0 * codes, 152.0 + 4.0 * codes


def make_blocks(rise, fall, shapes=None, out_pulses=3):
    shapes = shapes or {}
    blocks = [code_block(rise[code], fall[code], shape=shapes.get(code, "normal")) for code in range(16)]
    return blocks + [train_block(out_pulses)]


def with_step(delays, code, step):
    """Return delays whose step from code to code + 1 is step, the later codes shifted alike."""
    delays = np.array(delays, dtype=float)
    delays[code + 1 :] += step - (delays[code + 1] - delays[code])
    return delays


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


def run_cli(*arguments, env=None, cwd=None):
    environment = {
        key: value for key, value in os.environ.items() if key not in ("SIGNOFF_VDD", "SIGNOFF_DIR")
    }
    environment["PYTHONPATH"] = str(SOURCE)
    environment.update(env or {})
    return subprocess.run(
        [sys.executable, "-m", "cunning.analysis.delay", *arguments],
        capture_output=True,
        text=True,
        env=environment,
        cwd=cwd,
    )


def parse_figures(stdout):
    figures = {}
    for line in stdout.splitlines():
        if line.startswith("note:"):
            continue
        name, value = line.split(" = ")
        figures[name] = float(value)
    return figures


def figures_of(blocks, vdd=VDD):
    return {name: value for name, value, _ in delay.measure(blocks, vdd)}


# Crossings and edge delays


def test_crossings_interpolate_between_samples():
    print("crossings of a coarse triangle")
    time = np.array([0.0, 10.0, 20.0, 30.0])
    value = np.array([0.0, 1.0, 0.2, 0.0])
    times, rising = delay.crossings(time, value, 0.6)
    assert times == pytest.approx([6.0, 15.0], abs=1e-12)
    assert rising.tolist() == [True, False]


def test_edge_delays_match_synthetic_edges():
    generator = np.random.default_rng(20240613)
    rise = generator.uniform(100.0, 300.0, 16)
    fall = generator.uniform(100.0, 300.0, 16)
    for code in range(16):
        block = code_block(rise[code], fall[code])
        print(f"code {code}: true delays {rise[code]:.3f} and {fall[code]:.3f} ps")
        measured = delay.edge_delays(block["time"] * 1e12, block["v(in)"], block["v(out)"], VDD / 2)
        assert measured[0] == pytest.approx(rise[code], abs=0.01)
        assert measured[1] == pytest.approx(fall[code], abs=0.01)

    figures = figures_of(make_blocks(rise, fall))
    assert figures["mid_rise_ps"] == pytest.approx(rise[8], abs=0.01)
    assert figures["mid_fall_ps"] == pytest.approx(fall[8], abs=0.01)
    assert figures["span_rise_ps"] == pytest.approx(rise[15] - rise[0], abs=0.01)
    assert figures["span_fall_ps"] == pytest.approx(fall[15] - fall[0], abs=0.01)


def test_threshold_is_half_the_supply():
    print("slow output edges, delay taken at half the supply")
    block = code_block(180.0, 190.0, out_edge=60.0)
    other = train_block()
    blocks = [block] * 16 + [other]
    figures = figures_of(blocks, vdd=VDD)
    assert figures["mid_rise_ps"] == pytest.approx(180.0, abs=0.01)
    assert figures["mid_fall_ps"] == pytest.approx(190.0, abs=0.01)

    # A supply of 1.0 V puts the threshold at 5/12 of the swing
    figures = figures_of(blocks, vdd=1.0)
    shift = (60.0 - EDGE) * (0.5 / VDD - 0.5)
    assert figures["mid_rise_ps"] == pytest.approx(180.0 + shift, abs=0.01)
    assert figures["mid_fall_ps"] == pytest.approx(190.0 - shift, abs=0.01)


@pytest.mark.parametrize("out_rise, expected", [(1209.0, 999.0), (1211.0, math.nan)])
def test_rising_window_ends_at_input_fall(out_rise, expected):
    print(f"output rises at {out_rise} ps, input falls at 1210 ps")
    time = np.arange(0.0, 2000.0 + 0.5, 1.0)
    source = trapezoid(time, 200.0, 1200.0)
    response = trapezoid(time, out_rise - EDGE / 2, 1500.0)
    rise, fall = delay.edge_delays(time, source, response, VDD / 2)
    if math.isnan(expected):
        assert math.isnan(rise)
    else:
        assert rise == pytest.approx(expected, abs=0.01)
    assert fall == pytest.approx(300.0, abs=0.01)


def test_pulse_widths_of_train():
    print("train widths of three output pulses")
    block = train_block()
    time = block["time"] * 1e12
    assert delay.pulse_widths(time, block["v(out)"], VDD / 2) == pytest.approx(TRAIN_OUT_WIDTHS, abs=0.01)
    figures = figures_of(make_blocks(*nominal_delays()))
    for pulse in range(3):
        assert figures[f"train_width_{pulse + 1}_ps"] == pytest.approx(TRAIN_OUT_WIDTHS[pulse], abs=0.01)
        assert figures[f"train_in_width_{pulse + 1}_ps"] == pytest.approx(TRAIN_IN_WIDTH, abs=0.01)


# Least and greatest step


@pytest.mark.parametrize("least, other", [(0.49, 0.51), (0.51, 0.51)])
def test_least_step_just_past_limit(least, other):
    print(f"steps of {least} and {other} ps against the 0.5 ps limit")
    rise, fall = nominal_delays()
    rise = with_step(rise, 5, least)
    fall = with_step(fall, 10, other)
    figures = figures_of(make_blocks(rise, fall))
    assert figures["min_step_ps"] == pytest.approx(least, abs=1e-4)
    assert (figures["min_step_ps"] < 0.5) == (least < 0.5)


@pytest.mark.parametrize(
    "least_place, other_place",
    [
        (("rise", 1), ("fall", 13)),
        (("fall", 1), ("rise", 13)),
        (("rise", 13), ("fall", 1)),
        (("fall", 13), ("rise", 1)),
        (("rise", 2), ("rise", 12)),
        (("rise", 12), ("rise", 2)),
    ],
)
def test_least_step_in_either_order(least_place, other_place):
    print(f"least step on {least_place}, next on {other_place}")
    delays = dict(zip(("rise", "fall"), nominal_delays()))
    for (edge, code), step in ((least_place, 0.49), (other_place, 0.51)):
        delays[edge] = with_step(delays[edge], code, step)
    figures = figures_of(make_blocks(delays["rise"], delays["fall"]))
    assert figures["min_step_ps"] == pytest.approx(0.49, abs=1e-4)


@pytest.mark.parametrize(
    "greatest_place, other_place",
    [(("rise", 3), ("fall", 11)), (("fall", 3), ("rise", 11)), (("fall", 11), ("rise", 3))],
)
def test_greatest_step_in_either_order(greatest_place, other_place):
    print(f"greatest step on {greatest_place}, next on {other_place}")
    delays = dict(zip(("rise", "fall"), nominal_delays()))
    for (edge, code), step in ((greatest_place, 9.0), (other_place, 7.5)):
        delays[edge] = with_step(delays[edge], code, step)
    figures = figures_of(make_blocks(delays["rise"], delays["fall"]))
    assert figures["max_step_ps"] == pytest.approx(9.0, abs=1e-4)


@pytest.mark.parametrize("edge", ["rise", "fall"])
def test_negative_step_keeps_its_sign(edge):
    print(f"delay falls by 1.25 ps from code 6 to 7 on the {edge} edge")
    delays = dict(zip(("rise", "fall"), nominal_delays()))
    delays[edge] = with_step(delays[edge], 6, -1.25)
    figures = figures_of(make_blocks(delays["rise"], delays["fall"]))
    assert figures["min_step_ps"] == pytest.approx(-1.25, abs=1e-4)
    assert delay.steps([10.0, 8.75, 12.0]) == pytest.approx([-1.25, 3.25])


# Figures the circuit does not give


@pytest.mark.parametrize("shape, code", [("inverted", 5), ("inverted", 0), ("stuck", 11)])
def test_dead_code_block_gives_nan(tmp_path, shape, code):
    print(f"{shape} output at code {code}")
    wave = write_wave(tmp_path / "delay_wave.txt", make_blocks(*nominal_delays(), shapes={code: shape}))
    result = run_cli("--vdd", str(VDD), str(wave))
    assert result.returncode == 0, result.stderr
    assert result.stderr == ""
    lines = result.stdout.splitlines()
    figures = parse_figures(result.stdout)
    assert math.isnan(figures["min_step_ps"])
    assert math.isnan(figures["max_step_ps"])
    assert lines.index("min_step_ps = nan") >= 1
    assert lines[lines.index("min_step_ps = nan") - 1].startswith(f"note: code {code}:")
    assert math.isnan(figures["span_rise_ps"]) == (code in (0, 15))
    assert not math.isnan(figures["mid_rise_ps"])
    assert figures["train_width_1_ps"] == pytest.approx(TRAIN_OUT_WIDTHS[0], abs=0.01)


def test_two_pulse_train_gives_nan_widths(tmp_path):
    print("train with two output pulses")
    wave = write_wave(tmp_path / "delay_wave.txt", make_blocks(*nominal_delays(), out_pulses=2))
    result = run_cli("--vdd", str(VDD), str(wave))
    assert result.returncode == 0, result.stderr
    lines = result.stdout.splitlines()
    first = lines.index("train_width_1_ps = nan")
    assert lines[first - 1].startswith("note: train:")
    figures = parse_figures(result.stdout)
    for pulse in range(3):
        assert math.isnan(figures[f"train_width_{pulse + 1}_ps"])
        assert figures[f"train_in_width_{pulse + 1}_ps"] == pytest.approx(TRAIN_IN_WIDTH, abs=0.01)
    assert figures["min_step_ps"] == pytest.approx(4.0, abs=1e-4)


# Command line


def test_cli_prints_figures_in_order(tmp_path):
    print("figures of a clean file, supply and folder from the environment")
    write_wave(tmp_path / "delay_wave.txt", make_blocks(*nominal_delays()))
    result = run_cli(env={"SIGNOFF_VDD": str(VDD), "SIGNOFF_DIR": str(tmp_path)})
    assert result.returncode == 0, result.stderr
    assert result.stderr == ""
    lines = result.stdout.splitlines()
    assert [line.split(" = ")[0] for line in lines] == NAMES
    for line in lines:
        value = line.split(" = ")[1]
        assert len(value.split(".")[1]) == 4, line
    figures = parse_figures(result.stdout)
    assert figures["min_step_ps"] == pytest.approx(4.0, abs=1e-4)
    assert figures["max_step_ps"] == pytest.approx(4.0, abs=1e-4)
    assert figures["span_rise_ps"] == pytest.approx(60.0, abs=1e-3)
    assert figures["mid_fall_ps"] == pytest.approx(184.0, abs=1e-3)

    # Let --vdd win over the environment
    result = run_cli("--vdd", str(VDD), str(tmp_path / "delay_wave.txt"), env={"SIGNOFF_VDD": "5.0"})
    assert result.returncode == 0, result.stderr
    assert parse_figures(result.stdout) == figures


def garble(path, case):
    """Write the file of one garbled case and return the arguments for the command line."""
    blocks = make_blocks(*nominal_delays())
    wave = path / "delay_wave.txt"
    arguments = ["--vdd", str(VDD), str(wave)]
    if case == "missing file":
        return arguments
    if case == "empty file":
        wave.write_text("")
        return arguments
    if case == "16 blocks":
        write_wave(wave, blocks[:16])
        return arguments
    if case == "18 blocks":
        write_wave(wave, blocks + blocks[:1])
        return arguments
    if case == "header without v(out)":
        write_wave(wave, blocks, vectors=("v(in)",))
        return arguments
    if case == "no supply":
        write_wave(wave, blocks)
        return [str(wave)]
    if case == "no file and no folder":
        return ["--vdd", str(VDD)]
    if case == "input never crosses":
        blocks[4]["v(in)"] = np.zeros_like(blocks[4]["time"])
        write_wave(wave, blocks)
        return arguments
    if case == "supply above the swing":
        write_wave(wave, blocks)
        return ["--vdd", "3.0", str(wave)]

    # Garble one line of a clean file
    write_wave(wave, blocks)
    lines = wave.read_text().splitlines()
    if case == "truncated last row":
        lines[-1] = lines[-1].rsplit(maxsplit=1)[0]
    elif case == "non-number field":
        fields = lines[5000].split()
        fields[2] = "0.6O000000e+00"
        lines[5000] = "  ".join(fields)
    elif case == "time going backwards":
        first, second = lines[4000].split(), lines[4001].split()
        first[0], second[0] = second[0], first[0]
        lines[4000], lines[4001] = "  ".join(first), "  ".join(second)
    wave.write_text("\n".join(lines) + "\n")
    return arguments


@pytest.mark.parametrize(
    "case, message",
    [
        ("missing file", "cannot read"),
        ("empty file", "empty"),
        ("16 blocks", "16 blocks"),
        ("18 blocks", "18 blocks"),
        ("header without v(out)", "v(out)"),
        ("truncated last row", "fields"),
        ("non-number field", "not a number"),
        ("time going backwards", "backwards"),
        ("input never crosses", "block 4: v(in)"),
        ("supply above the swing", "v(in)"),
        ("no supply", "supply"),
        ("no file and no folder", "SIGNOFF_DIR"),
    ],
)
def test_garbled_input_fails(tmp_path, case, message):
    print(f"garbled input: {case}")
    result = run_cli(*garble(tmp_path, case), cwd=tmp_path)
    assert result.returncode == 2, result.stdout
    assert result.stdout == ""
    errors = result.stderr.splitlines()
    assert len(errors) == 1, result.stderr
    assert errors[0].startswith("error: ")
    assert message in errors[0]


# Hand check on an ideal RC


@pytest.mark.parametrize("capacitance", [100e-15, 200e-15])
def test_ideal_rc_delay(tmp_path, capacitance):
    expected = 1e3 * capacitance * math.log(2) * 1e12
    print(f"ideal RC, 1 kohm and {capacitance * 1e15:.0f} fF, expected {expected:.2f} ps")
    assert shutil.which("ngspice"), "ngspice is not on PATH"

    # Set the load and run the deck
    text = RC_DECK.read_text()
    assert text.count(".param cload=100f") == 1
    deck = tmp_path / "rc_ideal.cir"
    deck.write_text(text.replace(".param cload=100f", f".param cload={capacitance * 1e15:.0f}f"))
    environment = dict(os.environ, OMP_NUM_THREADS="1")
    run = subprocess.run(
        ["ngspice", "-b", deck.name], cwd=tmp_path, capture_output=True, text=True, env=environment
    )
    assert run.returncode == 0, run.stdout + run.stderr

    # Measure every code block
    blocks = delay.read_blocks(tmp_path / "delay_wave.txt")
    assert len(blocks) == 17
    for code in range(16):
        block = blocks[code]
        rise, fall = delay.edge_delays(block["time"] * 1e12, block["v(in)"], block["v(out)"], VDD / 2)
        assert rise == pytest.approx(expected, rel=0.01)
        assert fall == pytest.approx(expected, rel=0.01)

    # Measure through the command line
    result = run_cli("--vdd", str(VDD), str(tmp_path / "delay_wave.txt"))
    assert result.returncode == 0, result.stderr
    figures = parse_figures(result.stdout)
    print(f"measured {figures['mid_rise_ps']:.4f} and {figures['mid_fall_ps']:.4f} ps")
    assert figures["mid_rise_ps"] == pytest.approx(expected, rel=0.01)
    assert figures["mid_fall_ps"] == pytest.approx(expected, rel=0.01)
    for pulse in range(3):
        assert figures[f"train_width_{pulse + 1}_ps"] == pytest.approx(1500.0, rel=0.01)
        assert figures[f"train_in_width_{pulse + 1}_ps"] == pytest.approx(1500.0, rel=0.01)
