"""Command line of the primitives: outputs, and every bad input of the design review's R8"""

import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SOURCE = ROOT / "src"
GDS_HEADER = bytes([0x00, 0x06, 0x00, 0x02])

COMMANDS = {
    "mirror_1x4": "mirror --ratio 1:4 --w 2 --l 0.5 --pattern ABBA --dummies --ring ptap",
    "pair_w4_f8": "pair --w 4 --l 0.3 --fingers 8 --centroid --ring ptap",
    "idac_4b": "idac --bits 4 --unit-w 1 --unit-l 0.5",
    "capbank_4": "capbank --unit 20x20 --count 4",
}


def run(arguments, folder, source=SOURCE):
    environment = dict(os.environ, PYTHONPATH=str(source))
    return subprocess.run([sys.executable, "-m", "cunning", *arguments.split()], cwd=folder, env=environment,
                          capture_output=True, timeout=300)


def files(folder):
    return sorted(str(path.relative_to(folder)) for path in Path(folder).rglob("*") if path.is_file())


@pytest.mark.parametrize("name", sorted(COMMANDS))
def test_each_command_writes_its_gds_and_spice(name, tmp_path):
    result = run(f"{COMMANDS[name]} -o out/{name}.gds", tmp_path)
    print(result.stderr.decode())
    assert result.returncode == 0
    assert files(tmp_path) == [f"out/{name}.gds", f"out/{name}.spice"]
    assert (tmp_path / f"out/{name}.gds").read_bytes()[:4] == GDS_HEADER
    assert f".subckt {name} " in (tmp_path / f"out/{name}.spice").read_text()
    assert result.stdout == b""


def test_redirected_output_is_the_gds(tmp_path):
    result = run(COMMANDS["mirror_1x4"], tmp_path)
    assert result.returncode == 0
    assert result.stdout[:4] == GDS_HEADER
    assert files(tmp_path) == ["build/mirror_1x4.spice"]


def test_spice_goes_where_it_is_told(tmp_path):
    result = run("capbank --unit 10x10 --count 2 -o bank.gds --spice nets/bank.sp --name bank", tmp_path)
    assert result.returncode == 0
    assert files(tmp_path) == ["bank.gds", "nets/bank.sp"]
    assert ".subckt bank c0 c1 bot" in (tmp_path / "nets/bank.sp").read_text()


def test_help_names_every_command(tmp_path):
    result = run("--help", tmp_path)
    assert result.returncode == 0
    for command in ("mirror", "pair", "idac", "capbank"):
        assert command in result.stdout.decode()
    result = run("pair --help", tmp_path)
    assert "width of one finger" in result.stdout.decode()


# Every refusal: one line on standard error, exit code 2, no file left
BAD = [
    ("mirror --ratio 1:4 --w 2.002 --l 0.5", "5 nm grid"),
    ("mirror --ratio 1:4 --w 2 --l 0.502", "5 nm grid"),
    ("mirror --ratio 1:4 --w 0.145 --l 0.5", "under the kit minimum"),
    ("mirror --ratio 1:4 --w 2 --l 0.125", "under the kit minimum"),
    ("mirror --ratio 1:4 --w 0.155 --l 0.5", "multiple of 10 nm"),
    ("mirror --ratio 1:4 --w 0.295 --l 0.5", "multiple of 10 nm"),
    ("pair --w 0.255 --l 0.3 --fingers 8", "multiple of 10 nm"),
    ("idac --bits 4 --unit-w 0.155 --unit-l 0.5", "multiple of 10 nm"),
    ("idac --bits 4 --unit-w 1 --unit-l 0.5 --switch-w 0.145", "under the kit minimum"),
    ("mirror --ratio 1:4 --w 2 --l 0.5 --pattern ABC", "unknown pattern"),
    ("mirror --ratio 1:3 --w 2 --l 0.5 --pattern ABBA", "cannot hold the ratio"),
    ("mirror --ratio 1:4 --w 2 --l 0.5 --pattern ABAB", "cannot hold the ratio"),
    ("mirror --ratio 1to4 --w 2 --l 0.5", "not of the form"),
    ("mirror --ratio 0:4 --w 2 --l 0.5", "not of the form"),
    ("mirror --ratio 1:4 --w 2 --l 0.5 --ring nwell", "unknown ring"),
    ("mirror --ratio 1:4 --w two --l 0.5", "not a number"),
    ("mirror --ratio 1:4 --w -2 --l 0.5", "not a positive length"),
    ("mirror --ratio 1:4 --l 0.5", "required"),
    ("pair --w 4 --l 0.3 --fingers 0", "out of range"),
    ("pair --w 4 --l 0.3 --fingers 33", "out of range"),
    ("pair --w 4 --l 0.3 --fingers 7 --centroid", "even finger count"),
    ("idac --bits 0 --unit-w 1 --unit-l 0.5", "out of range"),
    ("idac --bits 7 --unit-w 1 --unit-l 0.5", "out of range"),
    ("idac --bits 2.5 --unit-w 1 --unit-l 0.5", "not a whole number"),
    ("capbank --unit 20x20 --count 0", "out of range"),
    ("capbank --unit 20x20 --count 33", "out of range"),
    ("capbank --unit 1.135x20 --count 4", "under the kit minimum"),
    ("capbank --unit 20.002x20 --count 4", "5 nm grid"),
    ("capbank --unit 75x75.005 --count 4", "largest MIM"),
    ("capbank --unit 20by20 --count 4", "not of the form"),
    ("capbank --unit 20x20 --count 4 --name 3cells", "not a plain name"),
    ("resistor --w 1", "invalid choice"),
    ("mirror --ratio 1:4 --w inf --l 0.5", "not a finite number"),
    ("mirror --ratio 1:4 --w 2 --l=-inf", "not a finite number"),
    ("mirror --ratio 1:4 --w nan --l 0.5", "not a finite number"),
    ("idac --bits 4 --unit-w 1e400 --unit-l 0.5", "not a finite number"),
    ("idac --bits 4 --unit-w 1 --unit-l 0.5 --switch-l 1e400", "not a finite number"),
    ("pair --w 1e300 --l 0.3 --fingers 8", "over the kit maximum"),
    ("mirror --ratio 1:4 --w 10.005 --l 0.5", "over the kit maximum"),
    ("mirror --ratio 1:4 --w 2 --l 10.005 --ring ntap", "over the kit maximum"),
    ("idac --bits 4 --unit-w 10.005 --unit-l 0.5", "over the kit maximum"),
    ("idac --bits 4 --unit-w 1 --unit-l 0.5 --switch-w 10.005", "over the kit maximum"),
    ("capbank --unit " + "9" * 400 + "x20 --count 4", "not a finite size"),
    ("capbank --unit 20x1" + "0" * 300 + " --count 4", "largest MIM"),
    ("mirror --ratio 1:17 --w 2 --l 0.5 --pattern AB", "out of range 1 to 16"),
    ("mirror --ratio 17:1 --w 2 --l 0.5 --pattern AB", "out of range 1 to 16"),
    ("mirror --ratio 1:200 --w 2 --l 0.5 --pattern AB", "out of range 1 to 16"),
    ("pair --w 4 --l 0.3 --fingers 99999999999999999999", "out of range"),
]


@pytest.mark.parametrize("arguments, message", BAD)
@pytest.mark.parametrize("output", [" -o out/cell.gds", ""])
def test_bad_input_is_refused_in_one_line(arguments, message, output, tmp_path):
    result = run(arguments + output, tmp_path)
    lines = result.stderr.decode().splitlines()
    print(arguments, lines)
    assert result.returncode == 2
    assert len(lines) == 1 and message in lines[0]
    assert result.stdout == b""
    assert files(tmp_path) == []


@pytest.mark.parametrize("arguments", [
    "mirror --ratio 1:4 --w 0.15 --l 0.13",
    "mirror --ratio 1:4 --w 0.29 --l 0.5",
    "capbank --unit 75x75 --count 1",
    "capbank --unit 1.14x1.14 --count 32",
    "idac --bits 6 --unit-w 1 --unit-l 0.5",
    "mirror --ratio 1:16 --w 0.5 --l 0.13 --pattern AB",
    "mirror --ratio 16:1 --w 0.5 --l 0.13 --pattern AB",
    "mirror --ratio 1:1 --w 10 --l 10 --pattern AB --ring ntap",
    "idac --bits 1 --unit-w 10 --unit-l 10 --switch-w 10 --switch-l 10",
])
def test_values_at_the_limits_are_drawn(arguments, tmp_path):
    result = run(arguments + " -o cell.gds", tmp_path)
    print(result.stderr.decode()[-400:])
    assert result.returncode == 0
    assert (tmp_path / "cell.gds").stat().st_size > 0


def patched_copy(tmp_path, path, old, new):
    """A copy of the package with one deliberate test bug."""
    copy = tmp_path / "src"
    shutil.copytree(SOURCE / "cunning", copy / "cunning", ignore=shutil.ignore_patterns("__pycache__"))
    target = copy / "cunning" / path
    text = target.read_text()
    assert old in text
    target.write_text(text.replace(old, new, 1))
    return copy


def test_a_broken_pcell_call_leaves_no_file(tmp_path):
    copy = patched_copy(tmp_path, "layout.py", "        cell = self.layout.create_cell(name, devices.LIBRARY, params)\n",
                        "        # deliberate test bug: the PCell call fails\n"
                        "        raise RuntimeError('deliberate test bug: no PCell')\n")
    work = tmp_path / "work"
    work.mkdir()
    for output in (" -o out/mirror.gds", ""):
        result = run(COMMANDS["mirror_1x4"] + output, work, copy)
        lines = result.stderr.decode().splitlines()
        print(lines[-3:])
        assert result.returncode == 1
        assert "did not draw mirror_1x4" in lines[-1]
        assert result.stdout == b""
        assert files(work) == []


def test_a_device_without_contacts_is_caught_after_generation(tmp_path):
    # With the size check taken out, the kit's PCell draws a 0.155 um finger without contacts
    copy = patched_copy(tmp_path, "devices.py", '    """Refuse a size that the kit\'s PCell would draw without contacts or off its limits."""\n',
                        '    """Refuse a size that the kit\'s PCell would draw without contacts or off its limits."""\n'
                        "    return  # deliberate test bug: no size is refused\n")
    work = tmp_path / "work"
    work.mkdir()
    result = run("mirror --ratio 1:4 --w 0.155 --l 0.5 -o out/mirror.gds", work, copy)
    text = result.stderr.decode()
    print(text[-600:])
    assert result.returncode == 1
    assert "without contacts" in text
    assert files(work) == []


# Outputs: both files or neither


def blocked_by_folder(folder):
    (folder / "cell.gds").mkdir()
    return "cell.gds"


def blocked_by_file(folder):
    (folder / "blocker").write_text("a file where a folder is needed\n")
    return "blocker/cell.gds"


@pytest.mark.parametrize("block", [blocked_by_folder, blocked_by_file])
def test_an_unwritable_gds_leaves_no_spice(block, tmp_path):
    # Both blocks hold for root as well, unlike a read-only mode
    gds = block(tmp_path)
    before = files(tmp_path)
    result = run(f"capbank --unit 10x10 --count 2 -o {gds} --spice nets/cell.spice", tmp_path)
    lines = result.stderr.decode().splitlines()
    print(gds, lines[-2:])
    assert result.returncode == 1
    assert "error" in lines[-1]
    assert files(tmp_path) == before
    assert not (tmp_path / "nets").exists()


def test_an_unwritable_spice_leaves_no_gds(tmp_path):
    blocked_by_file(tmp_path)
    result = run("capbank --unit 10x10 --count 2 -o out/cell.gds --spice blocker/cell.spice", tmp_path)
    print(result.stderr.decode().splitlines()[-1:])
    assert result.returncode == 1
    assert files(tmp_path) == ["blocker"]
    assert not (tmp_path / "out").exists()


# Console script and the README's commands


def clean_environment():
    return {key: value for key, value in os.environ.items() if key not in ("PYTHONPATH", "VIRTUAL_ENV")}


def test_the_console_script_draws_into_a_new_folder(tmp_path):
    script = Path(sys.prefix) / "bin" / "cunning"
    assert script.is_file(), f"no console script {script}; reinstall the package into the venv"
    result = subprocess.run([str(script), *"capbank --unit 10x10 --count 2 -o new/folder/bank.gds".split()],
                            cwd=tmp_path, env=clean_environment(), capture_output=True, timeout=300)
    print(result.stderr.decode())
    assert result.returncode == 0
    assert files(tmp_path) == ["new/folder/bank.gds", "new/folder/bank.spice"]
    assert (tmp_path / "new/folder/bank.gds").read_bytes()[:4] == GDS_HEADER


def readme_commands():
    """The set-up line and the commands of the README's block of primitive commands."""
    text = (ROOT / "README.md").read_text()
    for block in re.findall(r"```\n(.*?)```", text, re.S):
        lines = [line for line in block.splitlines() if line.strip()]
        if any(line.startswith("cunning ") for line in lines):
            return lines
    raise AssertionError("README has no block of cunning commands")


def test_the_readme_commands_work_as_printed(tmp_path):
    lines = readme_commands()
    setup = [line for line in lines if not line.startswith("cunning ")]
    commands = [line for line in lines if line.startswith("cunning ")]
    print(setup, commands)
    assert setup == ["source .venv/bin/activate"]
    assert len(commands) == 4
    for index, command in enumerate(commands):
        folder = tmp_path / str(index)
        folder.mkdir()
        script = f"set -e\ncd {ROOT}\n{setup[0]}\ncd {folder}\n{command}\n"
        result = subprocess.run(["bash", "-c", script], env=clean_environment(), capture_output=True, timeout=300)
        print(command, result.stderr.decode().splitlines()[-1:])
        assert result.returncode == 0
        assert result.stdout[:4] == GDS_HEADER
        name = command.split()[1]
        assert [path.split("/")[0] for path in files(folder)] == ["build"]
        assert files(folder)[0].startswith(f"build/{name}")
