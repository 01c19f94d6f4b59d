"""Schematic and bench sizes against the sizing table"""

import re
import tomllib
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SIZES = tomllib.loads((ROOT / "design/uwb_tx/sizes.toml").read_text())
SCHEMATIC = (ROOT / "design/uwb_tx/delay_line.spice").read_text()
BENCH = (ROOT / "benches/delay.sp").read_text()


def devices(text):
    table = {}
    for line in text.splitlines():
        fields = line.split()
        if fields and fields[0].upper().startswith("X") and len(fields) > 5 and fields[5].startswith("sg13_lv_"):
            params = dict(re.findall(r"(\w+)=([\d.]+)u?", line))
            table[fields[0]] = {"nets": fields[1:5], "model": fields[5], "w": float(params["w"]),
                                "l": float(params["l"]), "ng": int(params["ng"])}
    return table


DEVICES = devices(SCHEMATIC)
CHECKED = set()


def expect(pattern, count, w, l, ng=1):
    found = {name: dev for name, dev in DEVICES.items() if re.fullmatch(pattern, name)}
    print(f"checking {pattern}: {len(found)} devices at w={w} l={l} ng={ng}")
    assert len(found) == count, f"{pattern}: {len(found)} devices, {count} expected"
    for name, dev in found.items():
        assert dev["w"] == pytest.approx(w), f"{name} w={dev['w']}"
        assert dev["l"] == pytest.approx(l), f"{name} l={dev['l']}"
        assert dev["ng"] == ng, f"{name} ng={dev['ng']}"
    CHECKED.update(found)
    return found


def test_dac_bits_are_binary_unit_fingers():
    dac = SIZES["dac"]
    for bit in range(4):
        source = expect(f"XMU{bit}", 1, dac["unit_w"] * 2 ** bit, dac["unit_l"], 2 ** bit)
        switch = expect(f"XMW{bit}", 1, dac["switch_w"], dac["switch_l"])
        assert source[f"XMU{bit}"]["nets"][1] == "vbn"
        assert switch[f"XMW{bit}"]["nets"][1] == f"cb{bit}"


def test_base_is_unit_fingers():
    dac = SIZES["dac"]
    half = dac["base_fingers"] // 2
    found = expect(r"XMB[01]", 2, dac["unit_w"] * half, dac["unit_l"], half)
    assert all(dev["nets"][:2] == ["ndac", "vbn"] for dev in found.values())


def test_mirrors_match_the_table():
    mirror, stage, dac = SIZES["mirror"], SIZES["stage"], SIZES["dac"]
    pmos_diode = mirror["pmos_diode_fingers"]
    pmos_copy = mirror["pmos_copy_fingers"]
    expect("XMPD", 1, mirror["pmos_finger_w"] * pmos_diode, mirror["pmos_l"], pmos_diode)
    expect("XMPC", 1, mirror["pmos_finger_w"] * pmos_copy, mirror["pmos_l"], pmos_copy)
    expect("XMND", 1, mirror["nmos_finger_w"] * mirror["diode_fingers"], mirror["nmos_l"], mirror["diode_fingers"])
    expect("XMPU|XMNPD", 2, mirror["pull_w"], stage["l"])
    expect("XMOFF", 1, dac["pd_switch_w"], stage["l"])


def test_stages_match_the_table():
    mirror, stage = SIZES["mirror"], SIZES["stage"]
    count = stage["count"]
    fingers = stage["starve_fingers"]
    expect(r"XMST\d", count, mirror["nmos_finger_w"] * fingers, mirror["nmos_l"], fingers)
    expect(r"XMSW\d", count, stage["switch_w"], stage["l"])
    expect(r"XMSP\d", count, stage["reset_pmos_w"], stage["l"])
    expect(r"XMRP\d", count, stage["restore_pmos_w"], stage["l"])
    expect(r"XMRN\d", count, stage["restore_nmos_w"], stage["l"])
    expect(r"XMCN\d|XMPN", 5, stage["logic_nmos_w"], stage["l"])
    expect(r"XMCP\d|XMPP", 5, stage["logic_pmos_w"], stage["l"])


def test_every_schematic_device_is_checked():
    test_dac_bits_are_binary_unit_fingers()
    test_base_is_unit_fingers()
    test_mirrors_match_the_table()
    test_stages_match_the_table()
    unchecked = sorted(set(DEVICES) - CHECKED)
    print(f"{len(DEVICES)} devices, unchecked: {unchecked}")
    assert not unchecked


def test_bench_reference_matches_the_table():
    dac = SIZES["dac"]
    fingers = dac["reference_fingers"]
    current = float(re.search(r"^iref vdd vbn ([\d.]+)u", BENCH, re.M).group(1))
    nominal = float(re.search(r"^let nominal = ([\d.e+-]+)$", BENCH, re.M).group(1))
    want = dac["unit_current_ua"] * fingers
    device = re.search(r"^xref vbn vbn vss vss sg13_lv_nmos w=([\d.]+)u l=([\d.]+)u ng=(\d+)", BENCH, re.M)
    print(f"reference: {current} uA and {nominal * 1e6:.4f} uA against {want:.4f} uA")
    assert current == pytest.approx(want, abs=0.001)
    assert nominal * 1e6 == pytest.approx(want, abs=0.001)
    assert float(device.group(1)) == pytest.approx(dac["unit_w"] * fingers)
    assert float(device.group(2)) == pytest.approx(dac["unit_l"])
    assert int(device.group(3)) == fingers


# Cells of the pulse generator and the fixed delays against their layout generators
def generator(name):
    import importlib.util

    spec = importlib.util.spec_from_file_location(name, ROOT / f"design/uwb_tx/{name}.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def drawn_devices(cell):
    from collections import Counter

    if cell in ("lobe_gate", "delay_lobe", "edge_buffer", "lobe_bias"):
        module = generator("pulse_gen_layout")
        makers = {"lobe_gate": module.gate_devices, "delay_lobe": module.lobe_devices,
                  "edge_buffer": module.buffer_devices, "lobe_bias": module.bias_devices}
        found = [dev for part in makers[cell](SIZES) for dev in part]
    else:
        parts = generator("delay_line_layout").devices(SIZES, cell)
        found = [dev for key in ("bits", "switches", "base", "mirror_p", "mirror_n", "stage_n", "stage_p",
                                 "inverters_n", "inverters_p") for dev in parts[key]]
    return Counter((dev.model, dev.w, dev.l, dev.ng) for dev in found)


@pytest.mark.parametrize("cell", ["delay_fixed", "lobe_gate", "delay_lobe", "edge_buffer", "lobe_bias"])
def test_schematic_matches_its_generator(cell):
    from collections import Counter

    drawn = devices((ROOT / f"design/uwb_tx/{cell}.spice").read_text())
    schematic = Counter((dev["model"], dev["w"], dev["l"], dev["ng"]) for dev in drawn.values())
    layout = drawn_devices(cell)
    print(f"{cell}: {sum(schematic.values())} schematic devices, {sum(layout.values())} drawn")
    print("schematic only:", schematic - layout, "drawn only:", layout - schematic)
    assert schematic == layout


def test_pulse_gen_instances_name_the_cells():
    text = (ROOT / "design/uwb_tx/pulse_gen.spice").read_text()
    cells = [line.split()[-1] for line in text.splitlines() if line.startswith("X")]
    print("pulse_gen instances:", cells)
    assert sorted(cells) == sorted(["delay_line", "edge_buffer", "lobe_gate", "lobe_bias", "delay_lobe", "lobe_gate"])


# The delay reference's generator reads its devices from the schematic
def test_bias_ref_generator_draws_every_schematic_device():
    from collections import Counter

    text = (ROOT / "design/uwb_tx/bias_ref.spice").read_text()
    schematic = Counter((dev["model"], dev["w"], dev["l"], dev["ng"]) for dev in devices(text).values())
    segments = Counter(re.findall(r"^X\S+ \S+ \S+ \S+ rppd w=([\d.]+)u l=([\d.]+)u$", text, re.MULTILINE))
    parts = generator("bias_ref_layout").devices()
    mos = Counter((dev.model, dev.w, dev.l, dev.ng) for dev in parts if dev.model != "rppd")
    resistors = Counter((f"{dev.w:g}", f"{dev.l:g}") for dev in parts if dev.model == "rppd")
    print(f"bias_ref: {sum(schematic.values())} MOS and {sum(segments.values())} rppd in the schematic, "
          f"{len(parts)} drawn")
    assert mos == schematic
    assert resistors == segments and sum(segments.values()) > 0


@pytest.mark.parametrize("line", ["XBAD a b vss vss sg13_hv_nmos w=1u l=1u ng=1", "XR9 a b vss rppd w=1u",
                                  "XM9 a b c vss sg13_lv_nmos w=1 l=1u ng=1"])
def test_bias_ref_generator_refuses_a_garbled_device(line):
    module = generator("bias_ref_layout")
    text = (ROOT / "design/uwb_tx/bias_ref.spice").read_text().replace(".ends bias_ref", line + "\n.ends bias_ref")
    with pytest.raises(ValueError):
        module.devices(text)
