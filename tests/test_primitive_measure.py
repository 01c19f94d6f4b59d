"""Primitive bench measure tests"""

import json
import os
import re
import subprocess
import sys
from pathlib import Path

import pytest

from cunning import kit
from cunning.analysis import primitives

ROOT = Path(__file__).resolve().parents[1]
SOURCE = ROOT / "src"
BENCHES = ROOT / "benches"
SCHEMATICS = ROOT / "design" / "primitives"
CONFIG = ROOT / "signoff" / "primitives.toml"
PDK_ROOT = kit.pdk_root()
MODELS = PDK_ROOT / "ihp-sg13g2" / "libs.tech" / "ngspice" / "models"
TECH = PDK_ROOT / "ihp-sg13g2" / "libs.tech" / "klayout" / "python" / "sg13g2_pycell_lib" / "sg13g2_tech.json"

LOG_HEAD = """
Note: No compatibility mode selected!


Circuit: * run at tt, 1.2 v, 27 c

Doing analysis at TEMP = 27.000000 and TNOM = 27.000000

Using SPARSE 1.3 as Direct Linear Solver
"""
LOG_TAIL = "Note: Simulation executed from .control section \n"


# Synthetic logs, as the decks print them


def mirror_log(in_ua=20.0, out_ua=80.0, in_v=0.45586, out_v=None):
    out_v = in_v if out_v is None else out_v
    lines = ["No. of Data Rows : 1"]
    for name, value in (("in_ua", in_ua), ("out_ua", out_ua), ("in_v", in_v), ("out_v", out_v)):
        lines.append(f"{name} = {value:.10e}" if isinstance(value, float) else f"{name} = {value}")
    return LOG_HEAD + "\n".join(lines) + "\n" + LOG_TAIL


def indexed_log(label, name, values, indices=None):
    indices = range(len(values)) if indices is None else indices
    lines = []
    for index, value in zip(indices, values):
        lines += ["", "No. of Data Rows : 1", f"{label} {index}"]
        lines.append(f"{name} = {value:.10e}" if isinstance(value, float) else f"{name} = {value}")
    return LOG_HEAD + "\n".join(lines) + "\n" + LOG_TAIL


def idac_log(currents, codes=None):
    return indexed_log("code", "current", currents, codes)


def capbank_log(capacitances, units=None):
    return indexed_log("unit", "capacitance", capacitances, units)


def pair_sweep(offset_mv, drain_ua=100.0, gm_ms=1.7, step_uv=50.0, span_mv=30.0):
    """Rows of gate difference and source currents, linear about the offset."""
    count = int(round(2 * span_mv * 1000 / step_uv)) + 1
    rows = []
    for index in range(count):
        diff = (-span_mv * 1000 + index * step_uv) * 1e-6
        half = gm_ms * 1e-3 * (diff - offset_mv * 1e-3) / 2
        rows.append((diff, -(drain_ua * 1e-6 + half), -(drain_ua * 1e-6 - half)))
    return rows


def sweep_text(rows, common=0.72):
    """The sweep as wrdata writes it, the gates split about the common mode."""
    names = ("v-sweep", "v(ga)", "v(gb)", "i(vda)", "i(vdb)")
    lines = [" " + "".join(f"{name:<18}" for name in names)]
    for diff, source_a, source_b in rows:
        values = (diff, common + diff / 2, common - diff / 2, source_a, source_b)
        lines.append(" ".join(f"{value: .10e}" for value in values) + " ")
    return "\n".join(lines) + "\n"


def pair_log(rows):
    return LOG_HEAD + f"\nNo. of Data Rows : {rows}\n" + LOG_TAIL


def write_run(folder, bench, log=None, sweep=None):
    folder.mkdir(parents=True, exist_ok=True)
    if bench == "pair":
        rows = pair_sweep(1.0) if sweep is None else sweep
        (folder / primitives.SWEEP_FILE).write_text(sweep_text(rows))
        log = pair_log(len(rows)) if log is None else log
    elif log is None:
        log = {"mirror": mirror_log(), "idac": idac_log([10.0 * code for code in range(16)]),
               "capbank": capbank_log([608.0] * 4)}[bench]
    (folder / primitives.LOG_FILE).write_text(log)
    return folder


def run_cli(*arguments, env=None):
    environment = {key: value for key, value in os.environ.items() if key != "SIGNOFF_DIR"}
    environment["PYTHONPATH"] = str(SOURCE)
    environment.update(env or {})
    return subprocess.run([sys.executable, "-m", "cunning.analysis.primitives", *arguments],
                          capture_output=True, text=True, env=environment)


def parse_figures(stdout):
    figures = {}
    for line in stdout.splitlines():
        name, value = line.split(" = ")
        figures[name] = float(value)
    return figures


def measured(tmp_path, bench, **run):
    """Return the printed figures and their text for a synthetic run."""
    folder = write_run(tmp_path / bench, bench, **run)
    result = run_cli(bench, str(folder))
    print(result.stdout, result.stderr)
    assert result.returncode == 0, result.stderr
    return parse_figures(result.stdout), result.stdout


def refused(tmp_path, bench, message, **run):
    folder = write_run(tmp_path / bench, bench, **run)
    result = run_cli(bench, str(folder))
    print(result.stderr)
    assert result.returncode == 2
    assert message in result.stderr
    assert result.stdout == ""


def printed(stdout, name):
    return re.search(rf"^{name} = (\S+)$", stdout, re.M).group(1)


# Mirror


@pytest.mark.parametrize("out_ua, ratio", [(80.8, 1.0), (79.2, -1.0), (84.0, 5.0), (76.0, -5.0)])
def test_mirror_ratio_of_known_currents(tmp_path, out_ua, ratio):
    # Hand: 100 (Iout / Iin / 4 - 1) with Iin 20 uA
    figures, _ = measured(tmp_path, "mirror", log=mirror_log(out_ua=out_ua))
    assert figures["ratio_pct"] == pytest.approx(ratio, abs=1e-4)
    assert figures["ratio_err_pct"] == pytest.approx(abs(ratio), abs=1e-4)


@pytest.mark.parametrize("out_ua, text", [(80.8, "1.0000"), (80.808, "1.0100"), (79.2, "1.0000"), (79.192, "1.0100")])
def test_mirror_error_just_beside_its_limit(tmp_path, out_ua, text):
    _, stdout = measured(tmp_path, "mirror", log=mirror_log(out_ua=out_ua))
    assert printed(stdout, "ratio_err_pct") == text


@pytest.mark.parametrize("log, message", [
    (mirror_log(in_ua=0.0), "in_ua = 0.0 is not a positive current"),
    (mirror_log(out_ua=-80.0), "out_ua = -80.0 is not a positive current"),
    (mirror_log(out_ua="nan"), "out_ua is nan"),
    (mirror_log(in_ua="-nan"), "in_ua is -nan"),
    (mirror_log(out_ua="8.0e+01,0.0e+00"), "is not a number"),
    (mirror_log(out_v=0.4570), "not held equal"),
    (mirror_log().replace("out_ua", "out_current"), "no out_ua line"),
    (mirror_log() + "in_ua = 2.0e+01\n", "a second in_ua line"),
    (mirror_log()[:mirror_log().index("in_v")], "no in_v, out_v line"),
    ("", "no in_ua, out_ua, in_v, out_v line"),
])
def test_a_bad_mirror_log_fails(tmp_path, log, message):
    refused(tmp_path, "mirror", message, log=log)


# Pair


@pytest.mark.parametrize("offset", [1.234, -1.234, 0.0, 3.0, -3.001])
def test_pair_offset_is_gate_a_minus_gate_b(tmp_path, offset):
    figures, stdout = measured(tmp_path, "pair", sweep=pair_sweep(offset))
    assert figures["offset_mv"] == pytest.approx(offset, abs=1e-4)
    assert figures["drain_ua"] == pytest.approx(100.0, abs=1e-4)
    assert printed(stdout, "offset_mv") == f"{offset:.4f}".replace("-0.0000", "0.0000")


def test_pair_offset_between_sweep_points_is_interpolated(tmp_path):
    # The crossing falls 37 % of the way through a 50 uV step
    figures, _ = measured(tmp_path, "pair", sweep=pair_sweep(0.6185))
    assert figures["offset_mv"] == pytest.approx(0.6185, abs=1e-6)


def bent(rows, index, change):
    rows = list(rows)
    diff, source_a, source_b = rows[index]
    rows[index] = (diff, source_a - change, source_b)
    return rows


@pytest.mark.parametrize("sweep, message", [
    (pair_sweep(31.0), "do not cross"),
    (pair_sweep(-31.0), "do not cross"),
    (bent(pair_sweep(1.0), 700, -1e-6), "does not rise with the gate difference"),
    (bent(pair_sweep(1.0), 700, -1e-3), "not both positive"),
    (pair_sweep(1.0)[::-1], "gate difference does not rise"),
    ([row if index != 300 else (row[0] - 1e-4, *row[1:]) for index, row in enumerate(pair_sweep(1.0))],
     "gate difference does not rise"),
    (pair_sweep(1.0, gm_ms=-1.7), "does not rise with the gate difference"),
    (pair_sweep(1.0)[:1], "at least 2 needed"),
])
def test_a_bad_pair_sweep_fails(tmp_path, sweep, message):
    refused(tmp_path, "pair", message, sweep=sweep)


@pytest.mark.parametrize("change, message", [
    (lambda text: "", "empty sweep file"),
    (lambda text: text.replace("i(vdb)", "i(vdc)", 1), "header lacks i(vdb)"),
    (lambda text: text.replace("v(gb)", "v(diff)", 1), "header lacks v(gb)"),
    (lambda text: text.replace("e-04", "x-04", 1), "is not a number"),
    (lambda text: re.sub(r"-1\.\d+e-04 \n", "nan \n", text, count=1), "is nan"),
    (lambda text: "\n".join(text.splitlines()[:-400]) + "\n", "rows, the log says 1201"),
    (lambda text: text.rstrip()[:-20] + "\n", "fields"),
])
def test_a_garbled_pair_sweep_fails(tmp_path, change, message):
    folder = write_run(tmp_path / "pair", "pair")
    sweep = folder / primitives.SWEEP_FILE
    sweep.write_text(change(sweep.read_text()))
    result = run_cli("pair", str(folder))
    print(result.stderr)
    assert result.returncode == 2
    assert message in result.stderr


@pytest.mark.parametrize("log, message", [
    (pair_log(1201).replace("No. of Data Rows : 1201\n", ""), "0 lines of data rows"),
    (pair_log(1201) + "No. of Data Rows : 1\n", "2 lines of data rows"),
])
def test_a_pair_log_without_one_sweep_fails(tmp_path, log, message):
    refused(tmp_path, "pair", message, log=log)


def test_a_missing_pair_sweep_fails(tmp_path):
    folder = write_run(tmp_path / "pair", "pair")
    (folder / primitives.SWEEP_FILE).unlink()
    result = run_cli("pair", str(folder))
    print(result.stderr)
    assert result.returncode == 2
    assert "cannot read" in result.stderr


# Current DAC


def ramp(steps):
    """Currents in uA from 0.1 uA of code-0 leakage and the given 15 steps."""
    currents = [0.1]
    for step in steps:
        currents.append(currents[-1] + step)
    return currents


def one_step_off(code, size, others=1.0):
    steps = [others] * 15
    steps[code] = size
    return ramp(steps)


@pytest.mark.parametrize("code", [2, 12])
def test_dac_figures_of_one_step_made_a_tenth_long(tmp_path, code):
    # Hand: the steps add to 15.1 units, so LSB = 15.1 / 15 and the long step is 1.1 / LSB - 1 off;
    # code k stands k units above code 0, and 0.1 more past the long step
    figures, _ = measured(tmp_path, "idac", log=idac_log(one_step_off(code, 1.1)))
    lsb = 15.1 / 15
    assert figures["lsb_ua"] == pytest.approx(lsb, abs=1e-4)
    assert figures["dnl_lsb"] == pytest.approx(1.1 / lsb - 1, abs=1e-4)
    assert figures["dnl_lsb"] == pytest.approx(0.0927, abs=1e-4)
    assert figures["dnl_code"] == code
    excess = [0.0 if k <= code else 0.1 for k in range(16)]
    inl = max(abs(k + excess[k] - k * lsb) / lsb for k in range(16))
    assert figures["inl_lsb"] == pytest.approx(inl, abs=1e-4)


@pytest.mark.parametrize("excess, text", [(0.1, "0.1000"), (0.1001, "0.1001")])
@pytest.mark.parametrize("code", [0, 14])
def test_dnl_just_beside_its_limit(tmp_path, excess, text, code):
    # The other 14 steps are shortened so the LSB stays exactly one unit
    currents = one_step_off(code, 1 + excess, others=1 - excess / 14)
    figures, stdout = measured(tmp_path, "idac", log=idac_log(currents))
    assert figures["lsb_ua"] == pytest.approx(1.0, abs=1e-4)
    assert printed(stdout, "dnl_lsb") == text


@pytest.mark.parametrize("first, last, code", [(1.08, 1.05, 0), (1.05, 1.08, 14), (0.92, 0.95, 0), (0.95, 0.92, 14)])
def test_dnl_takes_the_worst_step_in_either_order(tmp_path, first, last, code):
    # The 13 middle steps take up the difference, so the LSB stays one unit and each is 0.01 off
    steps = [1 - (first + last - 2) / 13] * 15
    steps[0], steps[14] = first, last
    figures, _ = measured(tmp_path, "idac", log=idac_log(ramp(steps)))
    assert figures["lsb_ua"] == pytest.approx(1.0, abs=1e-4)
    assert figures["dnl_lsb"] == pytest.approx(0.08, abs=1e-4)
    assert figures["dnl_code"] == code


def test_a_step_of_13_percent_outweighs_two_smaller_ones(tmp_path):
    steps = [1.0] * 15
    steps[0], steps[7], steps[14] = 1.05, 0.87, 1.08
    figures, _ = measured(tmp_path, "idac", log=idac_log(ramp(steps)))
    assert figures["dnl_code"] == 7
    assert figures["dnl_lsb"] == pytest.approx(0.13, abs=1e-4)


LINEAR = ramp([10.0] * 15)


@pytest.mark.parametrize("log, message", [
    (idac_log(LINEAR[:15]), "log has 15 codes, 16 expected"),
    (idac_log(LINEAR + [160.1]), "log has 17 codes, 16 expected"),
    (idac_log(LINEAR, codes=[0, 1, 2, 3, 4, 5, 6, 8, 7, 9, 10, 11, 12, 13, 14, 15]), "in order expected"),
    (idac_log(LINEAR, codes=[0, 1, 2, 3, 4, 5, 6, 7, 8, 9, 10, 11, 12, 13, 14, 14]), "in order expected"),
    (idac_log(LINEAR).replace("code 5\n", "code 5\ncode 6\n", 1), "code 5 has no current line"),
    (idac_log(LINEAR).replace("code 5\n", "", 1), "current line without a code line"),
    (idac_log(LINEAR).replace("code 5\n", "code 5.0\n", 1), "code '5.0' is not a whole number"),
    (idac_log(LINEAR)[:idac_log(LINEAR).index("code 15")] + "code 15\n", "code 15 has no current line"),
    (idac_log(LINEAR[:5] + ["nan"] + LINEAR[6:]), "current of code 5 is nan"),
    (idac_log(LINEAR[:5] + ["5.0e+01 uA"] + LINEAR[6:]), "is not a number"),
    (idac_log(LINEAR[:5] + [-50.0] + LINEAR[6:]), "code 5 current -50.0 uA is not positive"),
    (idac_log(LINEAR[:3] + [0.0] + LINEAR[4:]), "code 3 current 0.0 uA is not positive"),
    (idac_log([-0.1] + LINEAR[1:]), "code 0 current -0.1 uA is negative"),
    (idac_log(LINEAR[:15] + [0.05]), "full-scale step"),
    ("", "log has 0 codes"),
])
def test_a_bad_idac_log_fails(tmp_path, log, message):
    refused(tmp_path, "idac", message, log=log)


# Capacitor bank


@pytest.mark.parametrize("capacitances, worst", [
    ([603.0, 600.0, 600.0, 600.0], 2.25 / 600.75),
    ([600.0, 600.0, 600.0, 603.0], 2.25 / 600.75),
    ([597.0, 600.0, 600.0, 600.0], 2.25 / 599.25),
    ([600.0, 600.0, 600.0, 597.0], 2.25 / 599.25),
    ([601.0, 600.0, 599.5, 602.0], 1.375 / 600.625),
    ([602.0, 599.5, 600.0, 601.0], 1.375 / 600.625),
])
def test_bank_takes_the_worst_unit_in_either_order(tmp_path, capacitances, worst):
    # Hand: the mean, then the unit farthest from it, in percent
    figures, _ = measured(tmp_path, "capbank", log=capbank_log(capacitances))
    assert figures["unit_ff"] == pytest.approx(sum(capacitances) / 4, abs=1e-4)
    assert figures["unit_mismatch_pct"] == pytest.approx(worst * 100, abs=1e-4)


@pytest.mark.parametrize("spread, text", [(0.005, "0.5000"), (0.005001, "0.5001")])
@pytest.mark.parametrize("unit", [0, 3])
def test_bank_mismatch_just_beside_its_limit(tmp_path, spread, text, unit):
    # One unit 3e above and three e below keep the mean at 600 fF, and the far unit 3e from it
    capacitances = [600.0 * (1 - spread / 3)] * 4
    capacitances[unit] = 600.0 * (1 + spread)
    figures, stdout = measured(tmp_path, "capbank", log=capbank_log(capacitances))
    assert figures["unit_ff"] == pytest.approx(600.0, abs=1e-4)
    assert printed(stdout, "unit_mismatch_pct") == text


SAME = [608.0] * 4


@pytest.mark.parametrize("log, message", [
    (capbank_log(SAME[:3]), "log has 3 units, 4 expected"),
    (capbank_log(SAME + [608.0]), "log has 5 units, 4 expected"),
    (capbank_log(SAME, units=[0, 2, 1, 3]), "in order expected"),
    (capbank_log(SAME[:2] + [0.0, 608.0]), "unit 2 capacitance 0.0 fF is not positive"),
    (capbank_log(SAME[:1] + [-608.0] + SAME[2:]), "unit 1 capacitance -608.0 fF is not positive"),
    (capbank_log(SAME[:3] + ["nan"]), "capacitance of unit 3 is nan"),
    (capbank_log(SAME[:3] + ["6.08e+02,0.0e+00"]), "is not a number"),
    (capbank_log(SAME)[:capbank_log(SAME).index("unit 3")], "log has 3 units"),
    ("", "log has 0 units"),
])
def test_a_bad_capbank_log_fails(tmp_path, log, message):
    refused(tmp_path, "capbank", message, log=log)


# Folders and arguments


@pytest.mark.parametrize("bench", primitives.BENCHES)
def test_a_missing_log_fails(tmp_path, bench):
    folder = write_run(tmp_path / bench, bench)
    (folder / primitives.LOG_FILE).unlink()
    result = run_cli(bench, str(folder))
    print(result.stderr)
    assert result.returncode == 2
    assert "run.log: cannot read" in result.stderr


@pytest.mark.parametrize("bench", primitives.BENCHES)
def test_the_environment_names_the_folder(tmp_path, bench):
    folder = write_run(tmp_path / bench, bench)
    result = run_cli(bench, env={"SIGNOFF_DIR": str(folder)})
    print(result.stdout)
    assert result.returncode == 0, result.stderr


def test_no_folder_fails():
    result = run_cli("mirror")
    assert result.returncode == 2
    assert "no run folder" in result.stderr


def test_an_unknown_bench_fails(tmp_path):
    result = run_cli("ladder", str(tmp_path))
    assert result.returncode == 2
    assert "invalid choice" in result.stderr


def test_a_binary_log_fails(tmp_path):
    folder = write_run(tmp_path / "mirror", "mirror")
    (folder / primitives.LOG_FILE).write_bytes(b"\xff\xfe\x00in_ua")
    result = run_cli("mirror", str(folder))
    assert result.returncode == 2
    assert "not a text file" in result.stderr


# Benches in ngspice, on stand-in cells with known figures and on the drawn cells


def kit_init(folder):
    """The kit's ngspice start-up file, with the ten-digit print that signoff sets."""
    text = (PDK_ROOT / "ihp-sg13g2" / "libs.tech" / "ngspice" / ".spiceinit").read_text()
    (folder / ".spiceinit").write_text(text + "\nset numdgt=10\n")


def simulate(folder, bench, cells, mos="mos_tt", seed=None, body=None):
    """Run a bench deck as signoff does, with the given cell netlists, and return its log."""
    folder.mkdir(parents=True, exist_ok=True)
    kit_init(folder)
    deck = (BENCHES / f"{bench}.sp").read_text() if body is None else body
    header = [f"* {bench} bench check", f".lib {MODELS / 'cornerMOSlv.lib'} {mos}",
              f".lib {MODELS / 'cornerCAP.lib'} cap_typ", ".temp 27", ".param vdd=1.2"]
    if seed is not None:
        header.append(f".option seed={seed}")
    (folder / "cells.spice").write_text(cells)
    header.append(".include cells.spice")
    (folder / "run.sp").write_text("\n".join(header) + "\n" + deck.split("\n", 1)[1])
    result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, stdout=subprocess.PIPE,
                            stderr=subprocess.STDOUT, text=True,
                            env=dict(os.environ, PDK="ihp-sg13g2", PDK_ROOT=str(PDK_ROOT), OMP_NUM_THREADS="1"))
    (folder / primitives.LOG_FILE).write_text(result.stdout)
    assert result.returncode == 0, result.stdout[-800:]
    assert not re.search(r"^\s*error", result.stdout, re.M | re.I), result.stdout[-800:]
    return result.stdout


def run_bench(folder, bench, cells, **options):
    """Run a bench deck and return the figures of its post script."""
    simulate(folder, bench, cells, **options)
    rows = primitives.measure(bench, folder)
    print(bench, rows)
    return dict(rows)


IDEAL_MIRROR = """* Stand-in mirror: a resistor takes the input, a CCCS gives the output
.subckt mirror_1x4 in out vss
vsense in nin 0
rin nin vss 20k
fout out vss vsense {gain}
.ends
"""


@pytest.mark.parametrize("gain, ratio", [(4.04, 1.0), (3.96, -1.0)])
def test_mirror_bench_on_a_stand_in_of_known_gain(tmp_path, gain, ratio):
    # Hand: 100 (gain / 4 - 1)
    figures = run_bench(tmp_path / "mirror", "mirror", IDEAL_MIRROR.format(gain=gain))
    assert figures["ratio_pct"] == pytest.approx(ratio, abs=1e-5)
    assert figures["ratio_err_pct"] == pytest.approx(1.0, abs=1e-5)


def skewed_pair(skew_mv):
    """The pair's schematic with a source of skew_mv in series with every side-A gate."""
    text = (SCHEMATICS / "pair_w4_f8.spice").read_text()
    text = re.sub(r"^(XA\d+ da) ga ", r"\1 gai ", text, flags=re.M)
    return text.replace(".ends", f"vskew ga gai {skew_mv}m\n.ends")


@pytest.mark.parametrize("skew", [2.0, -2.0])
def test_pair_bench_on_a_known_skew(tmp_path, skew):
    # Side A sees its gate skew_mv low, so gate A must stand skew_mv above gate B for equal drains,
    # and each side then carries half the 200 uA tail
    figures = run_bench(tmp_path / "pair", "pair", skewed_pair(skew))
    assert figures["offset_mv"] == pytest.approx(skew, abs=1e-3)
    assert figures["drain_ua"] == pytest.approx(100.0, abs=1e-3)


def loop_deck():
    """The pair bench with its sweep replaced by a loop that nulls the drain difference.

    The loop's output is clamped to 50 mV, so it cannot settle where the gates are tens of
    volts apart, and its gain is 2e9 V/A within that.
    """
    circuit = (BENCHES / "pair.sp").read_text().split(".control", 1)[0]
    assert re.search(r"^vdiff diff vss 0$", circuit, re.M)
    circuit = re.sub(r"^vdiff diff vss 0$", "bloop diff vss v = 0.05 * tanh(2e9 * (i(vda) - i(vdb)))",
                     circuit, flags=re.M)
    return circuit + "\n".join([".control", "set num_threads=1", "op", "let loop_mv = (v(ga) - v(gb)) * 1000",
                                "let loop_na = (i(vdb) - i(vda)) * 1e9", "print loop_mv loop_na",
                                ".endc", ".end"]) + "\n"


@pytest.mark.parametrize("seed", [3, 8])
def test_pair_sweep_against_a_loop_on_a_mismatch_sample(tmp_path, seed):
    # Both runs draw the same mismatch, as their devices are the same and the seed is fixed
    cells = (SCHEMATICS / "pair_w4_f8.spice").read_text()
    figures = run_bench(tmp_path / "sweep", "pair", cells, mos="mos_tt_mismatch", seed=seed)
    log = simulate(tmp_path / "loop", "pair", cells, mos="mos_tt_mismatch", seed=seed, body=loop_deck())
    loop = primitives.read_values(log, ("loop_mv", "loop_na"))
    print(f"seed {seed}: sweep {figures['offset_mv']:.6f} mV, loop {loop['loop_mv']:.6f} mV, "
          f"residual {loop['loop_na']:.3f} nA")
    assert abs(loop["loop_mv"]) < 45
    assert abs(loop["loop_na"]) < 0.1
    assert abs(figures["offset_mv"]) > 0.2
    assert figures["offset_mv"] == pytest.approx(loop["loop_mv"], abs=5e-4)


IDEAL_DAC = """* Stand-in DAC: each bit a transconductance of its weight in 10 uA units
.subckt idac_4b out bias b0 b1 b2 b3 vss
rbias bias vss 60k
g0 out vss b0 vss {{10u / vdd}}
g1 out vss b1 vss {{20u / vdd}}
g2 out vss b2 vss {{40u / vdd}}
g3 out vss b3 vss {{{msb}u / vdd}}
.ends
"""


def test_idac_bench_on_stand_in_weights(tmp_path):
    # Hand, with an MSB of 81 uA: LSB = 151 / 15 uA, the step from 7 to 8 is 11 uA, so the DNL is
    # 11 / LSB - 1 there, and the INL peaks at codes 7 and 8 at 7 - 70 / LSB. A swapped bit order
    # would put the long step elsewhere.
    figures = run_bench(tmp_path / "idac", "idac", IDEAL_DAC.format(msb=81))
    lsb = 151 / 15
    assert figures["lsb_ua"] == pytest.approx(lsb, abs=1e-5)
    assert figures["dnl_lsb"] == pytest.approx(11 / lsb - 1, abs=1e-5)
    assert figures["dnl_code"] == 7
    assert figures["inl_lsb"] == pytest.approx(7 - 70 / lsb, abs=1e-5)


def kit_unit_ff(width, length):
    """Capacitance of a cap_cmim from the kit's area and perimeter figures, in fF."""
    scale = {"m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}
    tech = json.loads(TECH.read_text())

    def value(text):
        return float(text[:-1]) * scale[text[-1]] if text[-1] in scale else float(text)

    area = value(tech["techParams"]["cmim_caspec"])
    perimeter = value(tech["techParams"]["cmim_cpspec"])
    print(f"kit: cmim {area} F/m2, {perimeter} F/m")
    return (area * width * length + perimeter * 2 * (width + length)) * 1e15


def wiring_ff(netlist):
    """Capacitance of the wiring from each top plate to every other net, in fF."""
    wiring = {f"c{unit}": 0.0 for unit in range(4)}
    for line in netlist.splitlines():
        fields = line.split()
        if len(fields) == 4 and fields[0].lower().startswith("cw"):
            for net in fields[1:3]:
                if net in wiring:
                    wiring[net] += float(fields[3]) * 1e15
    return wiring


def test_capbank_bench_against_the_kit_figures_on_the_schematic(tmp_path):
    unit = kit_unit_ff(20e-6, 20e-6)
    assert unit == pytest.approx(603.2, abs=0.01)
    log = simulate(tmp_path / "capbank", "capbank", (SCHEMATICS / "capbank_4.spice").read_text())
    for value in primitives.read_indexed(log, "unit", "capacitance", 4):
        assert value == pytest.approx(unit, rel=1e-4)


def test_capbank_bench_against_the_kit_figures_and_the_wiring(tmp_path):
    # Extract the drawn bank afresh, so the figures follow the current layout
    extracted = tmp_path / "extracted"
    result = subprocess.run(["signoff", "extract", str(CONFIG), "capbank_4", "--out", str(tmp_path / "extract"),
                             "--to", str(extracted)], cwd=ROOT, capture_output=True, text=True)
    assert result.returncode == 0, result.stdout[-800:] + result.stderr[-800:]
    netlist = (extracted / "capbank_4.spice").read_text()

    # Hand: the kit's unit plus each top plate's wiring to the nets at AC ground
    wiring = wiring_ff(netlist)
    hand = [kit_unit_ff(20e-6, 20e-6) + wiring[f"c{unit}"] for unit in range(4)]
    print("wiring fF", wiring, "hand fF", hand)
    assert all(0 < value < 20 for value in wiring.values())
    figures = run_bench(tmp_path / "capbank", "capbank", netlist)
    log = (tmp_path / "capbank" / primitives.LOG_FILE).read_text()
    for value, expected in zip(primitives.read_indexed(log, "unit", "capacitance", 4), hand):
        assert value == pytest.approx(expected, rel=1e-4)
    mean = sum(hand) / 4
    mismatch = max(abs(value - mean) for value in hand) / mean * 100
    assert figures["unit_ff"] == pytest.approx(mean, rel=1e-4)
    assert figures["unit_mismatch_pct"] == pytest.approx(mismatch, abs=2e-3)
