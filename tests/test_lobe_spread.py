"""Tests of the spread-by-group study of pulse_gen (design/uwb_tx/lobe_spread.py), without ngspice."""

import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SPEC = importlib.util.spec_from_file_location("lobe_spread", ROOT / "design" / "uwb_tx" / "lobe_spread.py")
spread = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(spread)

HEADER = "time v(data1) v(data2) v(data3) v(lp1) v(ln1) v(lp2) v(ln2) v(lp3) v(ln3)"


def pulse(t, rise, fall):
    """Unit pulse with straight 10 ps edges centred on rise and fall, in ps."""
    if t <= rise - 5 or t >= fall + 5:
        return 0.0
    if t < rise + 5:
        return (t - rise + 5) / 10
    if t <= fall - 5:
        return 1.0
    return (fall + 5 - t) / 10


def write_wave(path, copies, step=1.0, end=1200.0):
    """copies: (p_rise, p_fall, n_rise, n_fall) in ps for each of three copies."""
    lines = [HEADER]
    t = 0.0
    while t <= end:
        row = [t * 1e-12, 0.0, 0.0, 0.0]
        for p_rise, p_fall, n_rise, n_fall in copies:
            row += [pulse(t, p_rise, p_fall), pulse(t, n_rise, n_fall)]
        lines.append(" ".join(f"{v:.6e}" for v in row))
        t += step
    path.write_text("\n".join(lines) + "\n")
    return path


def test_lobes_match_a_hand_calculation(tmp_path):
    # copy 1: P lobe 100 ps wide, D 122.5 ps, N lobe 98 ps; the other copies differ
    copies = [(600, 700, 722.5, 820.5), (610, 706, 730, 832), (590, 695, 715, 810)]
    wave = write_wave(tmp_path / "w.txt", copies)
    got = spread.lobes(wave, 0.5)
    want = [(100.0, 122.5, 98.0), (96.0, 120.0, 102.0), (105.0, 125.0, 95.0)]
    for g, w in zip(got, want):
        assert g == pytest.approx(w, abs=0.01)


def test_lobes_keep_the_pmos_and_nmos_lobes_apart(tmp_path):
    # a swapped pair of columns would give D negative and swap the widths
    copies = [(600, 690, 720, 830)] * 3
    (w_p, d, w_n), *_ = spread.lobes(write_wave(tmp_path / "w.txt", copies), 0.5)
    assert (w_p, d, w_n) == pytest.approx((90.0, 120.0, 110.0), abs=0.01)


def test_a_lobe_that_never_comes_fails(tmp_path):
    copies = [(600, 700, 722, 820), (600, 700, 722, 820), (600, 700, 722, 820)]
    wave = write_wave(tmp_path / "w.txt", copies)
    rows = wave.read_text().splitlines()
    # flatten ln3 (last column) to zero
    flat = [rows[0]] + [" ".join(r.split()[:-1] + ["0"]) for r in rows[1:]]
    wave.write_text("\n".join(flat) + "\n")
    with pytest.raises(ValueError, match="no crossing"):
        spread.lobes(wave, 0.5)


def test_a_garbled_wave_fails(tmp_path):
    wave = write_wave(tmp_path / "w.txt", [(600, 700, 722, 820)] * 3)
    rows = wave.read_text().splitlines()
    rows[5] = " ".join(rows[5].split()[:7])
    wave.write_text("\n".join(rows) + "\n")
    with pytest.raises(ValueError, match="columns"):
        spread.lobes(wave, 0.5)


def test_an_empty_wave_fails(tmp_path):
    wave = tmp_path / "w.txt"
    wave.write_text(HEADER + "\n")
    with pytest.raises(ValueError):
        spread.lobes(wave, 0.5)


def test_a_missing_wave_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        spread.lobes(tmp_path / "none.txt", 0.5)


@pytest.mark.parametrize("line, cell", [
    ("X1 xdl5_t vn vss vss sg13_lv_nmos w=2u l=1u", "xdl5"),
    ("X2 vdd xgp_ab xgp_e vdd sg13_lv_pmos w=2.4u l=0.13u", "xgp"),
    ("X3 vss vn xdl5_u2 vss sg13_lv_nmos w=2u l=1u", "xdl5"),
    ("X4 vc vc vn vss sg13_lv_nmos w=6u l=0.5u", "xbi"),
    ("X5 ln xgn_y vss vss sg13_lv_nmos w=2.5u l=0.13u", "xgn"),
    ("X6 vdd in vdd vdd sg13_lv_pmos w=1u l=0.13u", "other"),
])
def test_devices_fall_in_the_cell_of_their_first_own_net(line, cell):
    assert spread.group_of(line)[0] == cell


def test_the_gate_net_names_the_subgroup():
    assert spread.group_of("X1 xdl5_t vn vss vss sg13_lv_nmos w=2u l=1u") == ("xdl5", "xdl5:vn")


def test_mismatch_stays_on_one_group_only():
    lines = [".subckt pulse_gen in lp ln",
             "X1 xdl5_t vn vss vss sg13_lv_nmos w=2u l=1u",
             "X2 xbi_vp xbi_vp vdd vdd sg13_lv_pmos w=2u l=4u",
             "X3 xdl5_out xdl5_y vss vss sg13_lv_nmos w=1.2u l=0.13u",
             ".ends pulse_gen"]
    text = spread.netlist_for(lines, "xdl5").splitlines()
    assert text[1].endswith("l=1u") and text[3].endswith("l=0.13u")
    assert text[2].endswith("mm_ok=0")
    sub = spread.netlist_for(lines, "xdl5:xdl5_y").splitlines()
    assert sub[1].endswith("mm_ok=0") and sub[2].endswith("mm_ok=0") and not sub[3].endswith("mm_ok=0")
    assert not any(line.startswith(".subckt") and "mm_ok" in line for line in sub)


def test_a_run_deck_without_a_seed_fails(tmp_path):
    (tmp_path / "run.sp").write_text("* no seed here\n.include cells.spice\n")
    (tmp_path / "cells.spice").write_text("")
    with pytest.raises(ValueError, match="seed"):
        spread.run_one(tmp_path, [], "xdl5", 1, tmp_path)
