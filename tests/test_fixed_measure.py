"""Fixed-delay measure tests"""

import math
from pathlib import Path

import numpy as np
import pytest

from cunning.analysis import delay, fixed
from test_delay_measure import run_cli as run_measure_cli
from test_delay_measure import TARGET, VDD, code_block, log_text, ramp, trials_around, write_wave

ROOT = Path(__file__).resolve().parents[1]
BENCH = ROOT / "benches" / "fixed.sp"

# Code delays, T and 2T of signoff sim signoff/uwb_tx.toml fixed --samples 0, mos_ff, 2026-12-24
FF_CODES = [271.38, 274.17, 277.03, 279.96, 282.97, 286.06, 289.26, 292.53,
            295.83, 299.29, 302.85, 306.51, 310.27, 314.16, 318.16, 322.30]
FF_FIXED = (247.44, 478.71)


def linear_codes():
    """Code delays of 180 + 3 c ps: code 8 at 204, code 1 at 183 and code 14 at 222."""
    return 180.0 + 3.0 * np.arange(16)


def fixed_block(t, t2):
    """The strobe rises at 50 ps; None for an output that never rises."""
    time = np.arange(0.0, 800.0 + 0.5, 0.5)
    block = {"time": time * 1e-12, "v(data)": ramp(time, 50.0)}
    for name, value in (("v(t1)", t), ("v(t2)", t2)):
        block[name] = np.zeros_like(time) if value is None else ramp(time, 50.0 + value)
    return block


def figures(t, t2, rise=None, trials=None, chosen=10):
    rise = linear_codes() if rise is None else rise
    blocks = [code_block(value) for value in rise]
    trials = trials_around(chosen) if trials is None else trials
    rows = fixed.measure(blocks, fixed_block(t, t2), TARGET, trials, chosen, VDD)
    return {name: value for name, value, _ in rows}, rows


def write_run(folder, t=250.0, t2=495.0, rise=None):
    folder.mkdir(parents=True, exist_ok=True)
    rise = linear_codes() if rise is None else rise
    write_wave(folder / fixed.CODES_FILE, [code_block(value) for value in rise])
    write_wave(folder / fixed.FIXED_FILE, [fixed_block(t, t2)], fixed.FIXED_VECTORS)
    (folder / delay.LOG_FILE).write_text(log_text(trials_around(10), 10))
    return folder


def run_cli(*arguments):
    return run_measure_cli(*arguments, module="cunning.analysis.fixed")


# Windows: T reaches 245 ps from 227 to 266 ps, 2T reaches 490 ps from 472 to 511 ps
def test_window_of_linear_codes():
    print("T window:", fixed.reach_window(linear_codes(), 245.0))
    assert fixed.reach_window(linear_codes(), 245.0) == pytest.approx((227.0, 266.0))
    assert fixed.reach_window(linear_codes(), 490.0) == pytest.approx((472.0, 511.0))


def test_centred_delays_have_sixteen_ps_of_room():
    values, _ = figures(250.0, 495.0)
    print(values)
    assert values["t_ps"] == pytest.approx(250.0, abs=0.01)
    assert values["t2_ps"] == pytest.approx(495.0, abs=0.01)
    assert values["reach_margin_ps"] == pytest.approx(16.0, abs=0.01)


@pytest.mark.parametrize("t, t2, margin", [
    (266.01, 495.0, -0.01), (265.99, 495.0, 0.01),
    (226.99, 495.0, -0.01), (227.01, 495.0, 0.01),
    (250.0, 511.01, -0.01), (250.0, 510.99, 0.01),
    (250.0, 471.99, -0.01), (250.0, 472.01, 0.01),
])
def test_room_just_past_each_end(t, t2, margin):
    values, _ = figures(t, t2)
    print(t, t2, values["reach_margin_ps"])
    assert values["reach_margin_ps"] == pytest.approx(margin, abs=0.002)


@pytest.mark.parametrize("t, t2, margin", [(260.0, 480.0, 6.0), (255.0, 507.0, 4.0)])
def test_least_room_of_t_and_2t_in_both_orders(t, t2, margin):
    values, _ = figures(t, t2)
    print(t, t2, values["reach_margin_ps"])
    assert values["reach_margin_ps"] == pytest.approx(margin, abs=0.01)


def test_margin_against_a_hand_figure_of_the_mos_ff_run():
    # Code 8 at 295.83 ps, code 1 at 274.17 ps and code 14 at 318.16 ps give T from 245 - 22.33 =
    # 222.67 to 245 + 21.66 = 266.66 ps and 2T from 467.67 to 511.66 ps. T = 247.44 has 19.22 ps of
    # room, 2T = 478.71 has 11.04, so the margin is 11.04 ps (printed 11.0471 from unrounded delays).
    values, _ = figures(*FF_FIXED, rise=np.array(FF_CODES))
    print(values)
    assert values["reach_margin_ps"] == pytest.approx(11.04, abs=0.02)


def test_nearest_codes_at_code_eight():
    # Spacing is T + 3 (c - 8) ps: 251 ps takes code 6, 484 ps takes code 10
    values, _ = figures(251.0, 484.0)
    print(values)
    assert (values["dl2_code"], values["dl3_code"]) == (6, 10)
    assert values["residual_ps"] == pytest.approx(0.0, abs=0.01)


def test_moved_codes_keep_dl1_at_eight_within_the_tolerance():
    values, _ = figures(251.0, 484.0)
    assert (values["moved_dl1_code"], values["moved_dl2_code"], values["moved_dl3_code"]) == (8, 6, 10)


def test_moved_codes_leave_code_eight_when_the_lines_run_out():
    # 2T of 518 ps needs DL3 at code 0 beside DL1 at 8; moving DL1 up lets DL3 stay off its end
    values, _ = figures(251.0, 518.0)
    print(values)
    assert values["dl3_code"] == 0
    assert values["moved_dl1_code"] > 8
    assert values["moved_residual_ps"] < values["residual_ps"]
    assert 1 <= values["moved_dl3_code"] <= 14


@pytest.mark.parametrize("t, t2", [(None, 495.0), (250.0, None), (None, None)])
def test_an_edge_that_never_comes_blanks_every_delay(t, t2):
    values, rows = figures(t, t2)
    notes = {note for _, _, row_notes in rows for note in row_notes}
    print(values, notes)
    for name in ("t_ps", "t2_ps", "reach_margin_ps", "dl2_code", "moved_residual_ps"):
        assert math.isnan(values[name])
    assert any("does not rise" in note for note in notes)


def test_a_code_that_never_rises_blanks_the_margin():
    blocks = [code_block(value, shape="stuck" if code == 14 else "normal")
              for code, value in enumerate(linear_codes())]
    rows = fixed.measure(blocks, fixed_block(250.0, 495.0), TARGET, trials_around(10), 10, VDD)
    values = {name: value for name, value, _ in rows}
    assert math.isnan(values["reach_margin_ps"])
    assert any("code 14" in note for _, _, notes in rows for note in notes)


@pytest.mark.parametrize("miss, blank", [(1.031, True), (1.029, False), (0.969, True), (0.971, False)])
def test_a_trim_past_three_percent_blanks_the_delays(miss, blank):
    trials = [(9, TARGET * (miss + 0.08)), (10, TARGET * miss), (11, TARGET * (miss - 0.08))]
    values, _ = figures(250.0, 495.0, trials=trials)
    print(miss, values["trim_error_pct"], values["reach_margin_ps"])
    assert math.isnan(values["reach_margin_ps"]) == blank
    assert math.isnan(values["t_ps"]) == blank


def test_a_wrong_choice_of_rung_fails():
    with pytest.raises(delay.WaveError, match="nearer the target"):
        figures(250.0, 495.0, trials=trials_around(10), chosen=9)


def test_the_command_prints_every_figure(tmp_path):
    folder = write_run(tmp_path / "run")
    result = run_cli("--vdd", "1.2", str(folder))
    print(result.stdout, result.stderr)
    assert result.returncode == 0
    assert "reach_margin_ps = 16.0000" in result.stdout.splitlines()


@pytest.mark.parametrize("name", [delay.LOG_FILE, fixed.CODES_FILE, fixed.FIXED_FILE])
def test_a_missing_file_fails(tmp_path, name):
    folder = write_run(tmp_path / "run")
    (folder / name).unlink()
    result = run_cli("--vdd", "1.2", str(folder))
    print(result.stderr)
    assert result.returncode == 2
    assert "cannot read" in result.stderr


@pytest.mark.parametrize("name", [delay.LOG_FILE, fixed.CODES_FILE, fixed.FIXED_FILE])
def test_a_garbled_file_fails(tmp_path, name):
    folder = write_run(tmp_path / "run")
    path = folder / name
    if name == delay.LOG_FILE:
        path.write_text(path.read_text().replace("chosen 10", "chosen ten"))
    else:
        lines = path.read_text().splitlines()
        path.write_text("\n".join(lines[:len(lines) // 2] + ["1.0e-10 garbled"] + lines[len(lines) // 2:]) + "\n")
    result = run_cli("--vdd", "1.2", str(folder))
    print(result.stderr)
    assert result.returncode == 2


def test_fifteen_code_blocks_fail(tmp_path):
    folder = write_run(tmp_path / "run", rise=linear_codes()[:15])
    result = run_cli("--vdd", "1.2", str(folder))
    print(result.stderr)
    assert result.returncode == 2
    assert "15 code blocks" in result.stderr


def test_the_bench_writes_what_the_measure_reads():
    text = BENCH.read_text()
    assert f"wrdata {fixed.CODES_FILE} v(in) v(out)" in text
    assert f"wrdata {fixed.FIXED_FILE} v(data) v(t1) v(t2)" in text
    assert "while code < 16" in text
