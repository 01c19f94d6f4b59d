"""Sizing code of the delay line"""

import importlib.util
import os
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
spec = importlib.util.spec_from_file_location("sizing", ROOT / "design/uwb_tx/sizing.py")
sizing = importlib.util.module_from_spec(spec)
spec.loader.exec_module(sizing)


def test_probes_are_read():
    text = "noise\nvp = 4.5e-01\nswitch_n_ua = 1.6e+02\n"
    values = sizing.parse_probes(text, ["vp", "switch_n_ua"])
    print("read", values)
    assert values == {"vp": 0.45, "switch_n_ua": 160.0}


@pytest.mark.parametrize("text", ["vp = 0.45\n", "", "vp = 0.45\nswitch_n_ua = abc\n", "vp = nan\nswitch_n_ua = 1\n"])
def test_missing_or_garbled_probes_fail(text):
    print("garbled:", repr(text))
    with pytest.raises(sizing.SizingError):
        sizing.parse_probes(text, ["vp", "switch_n_ua"])


def test_step_error_on_each_side_of_its_limit():
    units = (sizing.BASE_UNITS + sizing.CODE_UNITS) / sizing.CODE_UNITS
    below = 1.0 - 0.199 / units
    above = 1.0 - 0.201 / units
    print(f"drifts {1 - below:.5f} and {1 - above:.5f}")
    assert sizing.step_error(below, 1.0) <= sizing.STEP_ERROR_MAX
    assert sizing.step_error(above, 1.0) > sizing.STEP_ERROR_MAX


def test_step_error_ignores_the_order_of_its_currents():
    assert sizing.step_error(3.9, 4.1) == pytest.approx(sizing.step_error(4.1, 3.9))


def test_step_error_refuses_a_dead_unit():
    with pytest.raises(sizing.SizingError):
        sizing.step_error(0.0, 4.0)


def test_smallest_needs_every_corner():
    # The first choice fails at one corner, whichever corner it is
    for failing in sizing.CORNERS:
        def passes(choice, corner):
            return choice > 1 or corner != failing
        print("failing corner", failing)
        assert sizing.smallest((1, 2, 3), passes, "width") == 2


def test_smallest_takes_the_first_passing_choice_in_either_order():
    assert sizing.smallest((1, 2, 3), lambda choice, corner: choice >= 2, "width") == 2
    assert sizing.smallest((3, 2, 1), lambda choice, corner: choice >= 2, "width") == 3


def test_smallest_fails_when_nothing_passes():
    with pytest.raises(sizing.SizingError, match="width"):
        sizing.smallest((1, 2), lambda choice, corner: False, "width")


def test_missing_ngspice_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    lines, probes = sizing.switch_deck("mos_tt")
    with pytest.raises(sizing.SizingError, match="ngspice"):
        sizing.run_op(lines, probes, tmp_path / "run")


def test_switch_current_against_a_second_simulation(tmp_path):
    # A dc sweep of the same switch must end on the operating point's current
    lines, probes = sizing.switch_deck("mos_tt")
    values = sizing.run_op(lines, probes, tmp_path / "op")
    sweep = [line for line in lines if not line.startswith(("vgp", "vdp", "xsp"))]
    control = [".control", "set num_threads=1", "dc vgn 0 1.2 0.1", "let last = -i(vdn)[length(i(vdn)) - 1] * 1e6",
               'echo "swept = $&last"', ".endc", ".end"]
    folder = tmp_path / "dc"
    folder.mkdir()
    (folder / "dc.sp").write_text("\n".join(sweep + control) + "\n")
    shutil.copy(Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/ngspice/.spiceinit", folder)
    result = subprocess.run(["ngspice", "-b", "dc.sp"], cwd=folder, capture_output=True, text=True,
                            env=dict(os.environ, PDK="ihp-sg13g2", OMP_NUM_THREADS="1"))
    swept = sizing.parse_probes(result.stdout, ["swept"])["swept"]
    print(f"operating point {values['switch_n_ua']:.2f} uA, sweep end {swept:.2f} uA")
    assert swept == pytest.approx(values["switch_n_ua"], rel=1e-3)
