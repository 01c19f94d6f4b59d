"""Schematic and bench sizes against the sizing table"""

import re
import tomllib
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SIZES = tomllib.loads((ROOT / "design/uwb_tx/sizes.toml").read_text())
SCHEMATIC = (ROOT / "design/uwb_tx/delay_line.spice").read_text()


def devices(text):
    table = {}
    for line in text.splitlines():
        fields = line.split()
        if fields and fields[0].upper().startswith("X") and fields[5].startswith("sg13_lv_"):
            params = dict(re.findall(r"(\w+)=([\d.]+)u", line))
            table[fields[0]] = {"nets": fields[1:5], "model": fields[5], "w": float(params["w"]), "l": float(params["l"])}
    return table


DEVICES = devices(SCHEMATIC)


def widths(prefix):
    return {name: dev for name, dev in DEVICES.items() if re.fullmatch(prefix, name)}


def expect(prefix, count, w, l):
    found = widths(prefix)
    print(f"checking {prefix}: {len(found)} devices at w={w} l={l}")
    assert len(found) == count, f"{prefix}: {len(found)} devices, {count} expected"
    for name, dev in found.items():
        assert dev["w"] == pytest.approx(w), f"{name} w={dev['w']}"
        assert dev["l"] == pytest.approx(l), f"{name} l={dev['l']}"


def test_dac_units_match_the_table():
    dac = SIZES["dac"]
    expect(r"XMS\d_\d+", 15, dac["unit_w"], dac["unit_l"])
    expect(r"XMW\d_\d+", 15, dac["switch_w"], dac["switch_l"])


def test_dac_bits_are_binary():
    for bit in range(4):
        gated = [name for name, dev in DEVICES.items() if dev["nets"][1] == f"cb{bit}"]
        switches = [name for name in gated if name.startswith("XMW")]
        print(f"bit {bit}: {len(switches)} switched units")
        assert len(switches) == 2 ** bit


def test_base_source_matches_the_table():
    dac = SIZES["dac"]
    base = widths(r"XMB\d")
    total = sum(dev["w"] for dev in base.values())
    print(f"base: {len(base)} devices, {total} um in all")
    assert total == pytest.approx(dac["unit_w"] * dac["base_units"])
    assert all(dev["l"] == pytest.approx(dac["unit_l"]) for dev in base.values())


def test_mirrors_and_starving_devices_match_the_table():
    mirror, starve = SIZES["mirror"], SIZES["starve"]
    expect(r"XMPDI|XMPCO", 2, mirror["pmos_w"], mirror["pmos_l"])
    expect(r"XMNDI", 1, mirror["nmos_w"], mirror["nmos_l"])
    expect(r"XMSP\d", 2, starve["pmos_w"], starve["l"])
    expect(r"XMSN\d", 2, starve["nmos_w"], starve["l"])
    expect(r"XMCAPP|XMCAPN", 2, mirror["decouple_w"], mirror["decouple_l"])
    expect(r"XMPU|XMPD", 2, mirror["pull_w"], SIZES["stage"]["l"])
    expect(r"XMOFF", 1, SIZES["dac"]["pd_switch_w"], SIZES["stage"]["l"])


def test_stage_logic_matches_the_table():
    stage = SIZES["stage"]
    expect(r"XMIP\d", 2, stage["switch_pmos_w"], stage["l"])
    expect(r"XMIN\d", 2, stage["switch_nmos_w"], stage["l"])
    expect(r"XMRP1", 1, stage["restore_pmos_w"], stage["l"])
    expect(r"XMRN1", 1, stage["restore_nmos_w"], stage["l"])
    expect(r"XMRP2", 1, stage["output_pmos_w"], stage["l"])
    expect(r"XMRN2", 1, stage["output_nmos_w"], stage["l"])
    expect(r"XMCN\d|XMPN", 5, stage["logic_nmos_w"], stage["l"])
    expect(r"XMCP\d|XMPP", 5, stage["logic_pmos_w"], stage["l"])


def test_every_schematic_device_is_checked():
    checked = r"XMS\d_\d+|XMW\d_\d+|XMB\d|XMPDI|XMPCO|XMNDI|XMSP\d|XMSN\d|XMCAPP|XMCAPN|XMPU|XMPD|XMOFF|XMIP\d|XMIN\d|XMR[NP][12]|XMCN\d|XMCP\d|XMPN|XMPP"
    unchecked = [name for name in DEVICES if not re.fullmatch(checked, name)]
    print(f"{len(DEVICES)} devices, unchecked: {unchecked}")
    assert not unchecked


def test_bench_reference_matches_the_table():
    dac = SIZES["dac"]
    bench = (ROOT / "benches/delay.sp").read_text()
    current = float(re.search(r"^iref vdd vbn ([\d.]+)u", bench, re.M).group(1))
    want = dac["unit_current_ua"] * dac["reference_units"]
    device = re.search(r"^xref vbn vbn vss vss sg13_lv_nmos w=([\d.]+)u l=([\d.]+)u", bench, re.M)
    print(f"reference: {current} uA against {want:.3f} uA")
    assert current == pytest.approx(want, abs=0.001)
    assert float(device.group(1)) == pytest.approx(dac["unit_w"] * dac["reference_units"])
    assert float(device.group(2)) == pytest.approx(dac["unit_l"])
