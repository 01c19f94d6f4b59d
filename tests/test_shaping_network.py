"""Output network sizing of the pulse-shaping study"""

import math
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "design" / "uwb_tx"))
import shaping  # noqa: E402


@pytest.mark.parametrize("inductance", [8e-9, 5e-9])
def test_cps_without_pad_is_the_series_resonance(monkeypatch, inductance):
    # With no pad capacitance the peak is the series resonance, C = 1 / (w^2 L)
    monkeypatch.setattr(shaping, "PAD_F", 1e-21)
    hand = 1 / ((2 * math.pi * shaping.CENTRE_HZ) ** 2 * inductance)
    found = shaping.network_cps(inductance)
    print(f"L {inductance * 1e9:g} nH: C_ps {found * 1e15:.2f} fF, hand {hand * 1e15:.2f} fF")
    assert found == pytest.approx(hand, rel=0.005)


def test_pad_capacitance_lowers_cps():
    # The pad capacitance shunts the load, so the resonance needs less C_ps
    bare = 1 / ((2 * math.pi * shaping.CENTRE_HZ) ** 2 * 8e-9)
    found = shaping.network_cps(8e-9)
    print(f"C_ps with the pad {found * 1e15:.2f} fF against {bare * 1e15:.2f} fF bare")
    assert found < bare


@pytest.mark.parametrize("capacitance", [0.143e-12, 1e-12])
def test_cmim_side_gives_the_capacitance(capacitance):
    # Area at 1.5 fF/um2 and edge at 40 aF/um, on the 5 nm grid
    side = shaping.cmim_side(capacitance)
    value = side ** 2 * shaping.CMIM_F_PER_UM2 + 4 * side * shaping.CMIM_F_PER_UM
    print(f"{capacitance * 1e15:g} fF: side {side} um gives {value * 1e15:.3f} fF")
    assert round(side * 200) == pytest.approx(side * 200)
    assert value == pytest.approx(capacitance, rel=0.002)
