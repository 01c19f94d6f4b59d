"""Reference trim and drift measure tests"""

import math
from pathlib import Path

import numpy as np
import pytest

from cunning.analysis import bias, delay, target
from test_delay_measure import run_cli as run_measure_cli
from test_delay_measure import write_wave

ROOT = Path(__file__).resolve().parents[1]
BENCH = ROOT / "benches" / "bias.sp"
VDD = 1.2
TARGET = target.read(ROOT / target.FILE)
GRID = [(temp, supply) for temp in bias.HELD_TEMPS for supply in bias.HELD_SUPPLIES]


def trials_for(chosen=10, error=0.01, spread=0.08):
    """Trials of the halving and both neighbours, the chosen code `error` off the target."""
    delay_of = {chosen - 1: TARGET * (1 + error + spread), chosen: TARGET * (1 + error),
                chosen + 1: TARGET * (1 + error - spread)}
    return [(15, TARGET * 0.8), (7, TARGET * 1.2)] + sorted(delay_of.items())


def held_for(reference, moves=None):
    """Held delays on the grid, each the reference moved by its percent in moves (default 1 %)."""
    moves = moves or {}
    return {point: reference * (1 + moves.get(point, 1.0) / 100) for point in GRID}


def startup_block(settle_ns=8.0, fall_ns=20.0, end_ns=1000.0, final=0.55, still=True):
    """pd falls at fall_ns; vref rises to final and stays 2 mV off until settle_ns after the fall."""
    time = np.linspace(0.0, end_ns * 1e-9, 20001)
    pd = np.where(time < fall_ns * 1e-9, VDD, 0.0)
    vref = np.where(time < (fall_ns + settle_ns) * 1e-9, final - 0.002, final)
    vref = np.where(time < fall_ns * 1e-9, 0.0, vref)
    if not still:
        vref = vref + 0.005 * time / time[-1]
    return {"time": time, "v(pd)": pd, "v(vref)": vref}


def ramp_block(settle_ns=30.0, ramp_ns=1000.0, end_ns=3000.0, final=0.55, start=0.0):
    time = np.linspace(0.0, end_ns * 1e-9, 30001)
    supply = np.clip(time / (ramp_ns * 1e-9), 0.0, 1.0) * VDD + start
    ready = 0.99 * ramp_ns
    vref = np.where(time < (ready + settle_ns) * 1e-9, final - 0.002, final)
    return {"time": time, "v(vdd)": supply, "v(vref)": vref}


def figures(trials=None, chosen=10, held=None, current=40e-6, startup=None, ramp=None):
    trials = trials_for(chosen) if trials is None else trials
    reference = dict(trials)[chosen]
    held = held_for(reference) if held is None else held
    rows = bias.measure(TARGET, trials, chosen, current, held, startup or startup_block(), ramp or ramp_block(), VDD)
    return {name: value for name, value, _ in rows}, rows


def log_text(trials=None, chosen=10, held=None, current=40e-6, extra=()):
    trials = trials_for(chosen) if trials is None else trials
    held = held_for(dict(trials)[chosen]) if held is None else held
    lines = ["Circuit: bias bench", f"target {TARGET:.5e}"]
    lines += [f"trial {code} {value:.6e}" for code, value in trials]
    lines += [f"chosen {chosen}", f"current {current:.5e}"]
    lines += [f"held {temp:g} {supply:g} {value:.6e}" for (temp, supply), value in held.items()]
    return "\n".join(lines + list(extra)) + "\n"


def write_run(folder, **keywords):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / delay.LOG_FILE).write_text(log_text(**keywords))
    write_wave(folder / bias.STARTUP_FILE, [startup_block()], bias.STARTUP_VECTORS)
    write_wave(folder / bias.RAMP_FILE, [ramp_block()], bias.RAMP_VECTORS)
    return folder


def run_cli(*arguments):
    return run_measure_cli(*arguments, module="cunning.analysis.bias")


# Trim residual
@pytest.mark.parametrize("error, residual", [(0.0301, 3.01), (0.0299, 2.99), (-0.0301, 3.01), (-0.0299, 2.99)])
def test_residual_just_past_three_percent_on_each_side(error, residual):
    values, _ = figures(trials=trials_for(10, error))
    print(error, values["trim_residual_pct"])
    assert values["trim_residual_pct"] == pytest.approx(residual, abs=1e-6)
    assert values["trim_error_pct"] == pytest.approx(error * 100, abs=1e-6)


@pytest.mark.parametrize("below, above, chosen", [(0.02, -0.01, 11), (0.01, -0.02, 10)])
def test_nearest_of_two_unequal_trials_in_both_orders(below, above, chosen):
    trials = [(15, TARGET * 0.8), (9, TARGET * 1.05), (10, TARGET * (1 + below)), (11, TARGET * (1 + above)),
              (12, TARGET * 0.95)]
    values, _ = figures(trials=trials, chosen=chosen)
    assert values["trim_code"] == chosen
    other = 21 - chosen
    with pytest.raises(delay.WaveError, match="nearer the target"):
        figures(trials=trials, chosen=other)


def test_an_untried_neighbour_fails():
    trials = [(15, TARGET * 0.8), (10, TARGET * 1.01), (11, TARGET * 0.97)]
    with pytest.raises(delay.WaveError, match="rung 9 beside"):
        figures(trials=trials, chosen=10)


def test_end_codes_need_one_neighbour():
    trials = [(0, TARGET * 1.02), (1, TARGET * 0.98 * 0.97), (15, TARGET * 0.7)]
    values, _ = figures(trials=trials, chosen=0)
    assert values["trim_code"] == 0


# Drift with the trim held
@pytest.mark.parametrize("move, drift", [(3.01, 3.01), (2.99, 2.99), (-3.01, 3.01), (-2.99, 2.99)])
def test_drift_just_past_three_percent_on_each_side(move, drift):
    reference = dict(trials_for())[10]
    values, _ = figures(held=held_for(reference, {(85.0, 1.14): move}))
    print(move, values["drift_pct"])
    assert values["drift_pct"] == pytest.approx(drift, abs=1e-3)
    assert (values["drift_temp_c"], values["drift_vdd_v"]) == (85.0, 1.14)


@pytest.mark.parametrize("first, second", [((-20.0, 1.14), (85.0, 1.26)), ((85.0, 1.26), (-20.0, 1.14))])
def test_largest_of_two_unequal_moves_in_both_orders(first, second):
    reference = dict(trials_for())[10]
    values, _ = figures(held=held_for(reference, {first: 2.5, second: -1.5}))
    assert values["drift_pct"] == pytest.approx(2.5, abs=1e-3)
    assert (values["drift_temp_c"], values["drift_vdd_v"]) == first


def test_a_held_point_without_an_edge_blanks_the_drift():
    reference = dict(trials_for())[10]
    held = held_for(reference)
    held[(27.0, 1.26)] = math.nan
    values, rows = figures(held=held)
    assert math.isnan(values["drift_pct"])
    assert any("27 C and 1.26 V" in note for _, _, notes in rows for note in notes)


# Start-up
def test_startup_time_from_pd():
    values, _ = figures(startup=startup_block(settle_ns=8.0))
    print(values["startup_ns"])
    assert values["startup_ns"] == pytest.approx(8.0, abs=0.1)


def test_ramp_startup_time():
    values, _ = figures(ramp=ramp_block(settle_ns=30.0))
    print(values["ramp_startup_ns"])
    assert values["ramp_startup_ns"] == pytest.approx(30.0, abs=0.3)


def test_a_reference_that_never_settles_fails():
    with pytest.raises(delay.WaveError, match="still moves"):
        figures(startup=startup_block(still=False))


def test_a_ramp_from_a_live_supply_fails():
    with pytest.raises(delay.WaveError, match="starts at"):
        figures(ramp=ramp_block(start=0.5))


# Logs and files
def test_the_command_prints_every_figure(tmp_path):
    result = run_cli("--vdd", "1.2", str(write_run(tmp_path / "run")))
    print(result.stdout, result.stderr)
    assert result.returncode == 0
    names = [line.split(" = ")[0] for line in result.stdout.splitlines()]
    assert names == ["trim_code", "trim_error_pct", "trim_residual_pct", "trim_delay_ps", "drift_pct", "drift_temp_c",
                     "drift_vdd_v", "idd_ua", "startup_ns", "ramp_startup_ns"]


@pytest.mark.parametrize("change", ["drop_held", "extra_held", "twice_held", "garbled", "no_current", "two_chosen"])
def test_a_garbled_log_fails(tmp_path, change):
    folder = write_run(tmp_path / "run")
    path = folder / delay.LOG_FILE
    lines = path.read_text().splitlines()
    if change == "drop_held":
        lines = [line for line in lines if not line.startswith("held 85 1.2 ")]
    elif change == "extra_held":
        lines.append("held 55 1.2 3.0e-10")
    elif change == "twice_held":
        lines.append(next(line for line in lines if line.startswith("held 27 1.2 ")))
    elif change == "garbled":
        lines = [line.replace("current 4", "current x4") for line in lines]
    elif change == "no_current":
        lines = [line for line in lines if not line.startswith("current")]
    else:
        lines.append("chosen 11")
    path.write_text("\n".join(lines) + "\n")
    result = run_cli("--vdd", "1.2", str(folder))
    print(result.stderr)
    assert result.returncode == 2


@pytest.mark.parametrize("name", [delay.LOG_FILE, bias.STARTUP_FILE, bias.RAMP_FILE])
def test_a_missing_file_fails(tmp_path, name):
    folder = write_run(tmp_path / "run")
    (folder / name).unlink()
    result = run_cli("--vdd", "1.2", str(folder))
    print(result.stderr)
    assert result.returncode == 2
    assert "cannot read" in result.stderr


def test_the_bench_writes_what_the_measure_reads():
    text = BENCH.read_text()
    assert f"wrdata {bias.STARTUP_FILE} v(pd) v(vref)" in text
    assert f"wrdata {bias.RAMP_FILE} v(vdd) v(vref)" in text
    for temp in bias.HELD_TEMPS:
        assert f"let temps[{bias.HELD_TEMPS.index(temp)}] = {temp:g}" in text
    for supply in bias.HELD_SUPPLIES:
        assert f"let supplies[{bias.HELD_SUPPLIES.index(supply)}] = {supply:g}" in text
