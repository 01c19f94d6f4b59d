"""Delay target tests"""

import math
import os
import re
import subprocess
from pathlib import Path

import pytest

from cunning.analysis import target

ROOT = Path(__file__).resolve().parents[1]
TARGET_FILE = ROOT / target.FILE
INCLUDE = ".include $ROOT/design/uwb_tx/target.spice"
BENCHES = ("delay", "lobe", "fixed")
IDEAL_DECK = ROOT / "tests" / "cases" / "lobe" / "ideal_lobes.cir"


def test_the_committed_target_is_read():
    value = target.read(TARGET_FILE)
    print(f"delay target {value * 1e12:.2f} ps from {target.FILE}")
    assert 100e-12 < value < 1e-9


def test_ngspice_sees_the_target_as_a_vector(tmp_path):
    # Run the include as the benches do, and compare the echo with the reader's value
    deck = "\n".join(["* target check", INCLUDE.replace("$ROOT", str(ROOT)), "r1 a 0 1k", "v1 a 0 1",
                      ".control", "let target = delay_target", 'echo "target $&target"', "op", ".endc", ".end", ""])
    (tmp_path / "check.sp").write_text(deck)
    result = subprocess.run(["ngspice", "-b", "check.sp"], cwd=tmp_path, capture_output=True, text=True,
                            env=dict(os.environ, OMP_NUM_THREADS="1"))
    print(result.stdout[-500:], result.stderr[-500:])
    assert result.returncode == 0
    echoed = re.search(r"^target (\S+)$", result.stdout, re.M)
    assert echoed, "ngspice printed no target"
    assert float(echoed.group(1)) == pytest.approx(target.read(TARGET_FILE), rel=1e-4)


def test_a_missing_target_file_fails(tmp_path):
    with pytest.raises(target.TargetError, match="no such file"):
        target.read(tmp_path / "target.spice")


@pytest.mark.parametrize("text, message", [
    ("** delay target\n", "0 lines"),
    ("** delay target\n.csparam delay_target=296e-12\n.csparam delay_target=297e-12\n", "2 lines"),
    ("** delay target\n.csparam other=296e-12\n", "0 lines"),
    ("** delay target\n.csparam delay_target=296.3p\n", "not a number"),
    ("** delay target\n.csparam delay_target=\n", "not a number"),
    ("** delay target\n.csparam delay_target=-296e-12\n", "positive"),
    ("** delay target\n.csparam delay_target=nan\n", "positive"),
    ("** delay target\n.csparam delay_target=0\n", "positive"),
])
def test_a_garbled_target_file_fails(tmp_path, text, message):
    path = tmp_path / "target.spice"
    path.write_text(text)
    with pytest.raises(target.TargetError, match=message) as raised:
        target.read(path)
    print(raised.value)


def test_a_binary_target_file_fails(tmp_path):
    path = tmp_path / "target.spice"
    path.write_bytes(b"\xff\xfe\x00garbage")
    with pytest.raises(target.TargetError, match="cannot read"):
        target.read(path)


def reads_the_target(text):
    """Return why a deck does not take its target from the include, or None."""
    if text.count(INCLUDE) != 1:
        return f"{text.count(INCLUDE)} includes of the target, 1 expected"
    assignments = re.findall(r"^\s*let target = (.*)$", text, re.M)
    if assignments != ["delay_target"]:
        return f"target set by {assignments}, expected once from delay_target"
    return None


@pytest.mark.parametrize("bench", BENCHES)
def test_each_trimmed_bench_reads_the_target(bench):
    problem = reads_the_target((ROOT / "benches" / f"{bench}.sp").read_text())
    print(bench, problem or "reads the target")
    assert problem is None


def test_the_ideal_lobe_case_reads_the_target():
    problem = reads_the_target(IDEAL_DECK.read_text())
    print(IDEAL_DECK.name, problem or "reads the target")
    assert problem is None


def test_no_other_file_types_the_target():
    # Look for the value as it is written in ps, since a deck or a test would type it so
    value = target.read(TARGET_FILE)
    written = {f"{value * 1e12:g}", f"{value * 1e12:g}e-12", f"{value:g}"}
    typed = []
    for folder, pattern in (("benches", "*.sp"), ("tests", "*.py"), ("tests/cases", "*"), ("design", "*.py"),
                            ("design", "*.spice"), ("src", "*.py")):
        for path in sorted((ROOT / folder).rglob(pattern)):
            if path == TARGET_FILE or not path.is_file():
                continue
            text = path.read_text(errors="replace")
            typed += [f"{path.relative_to(ROOT)}: {word}" for word in written
                      if re.search(rf"(?<![\d.]){re.escape(word)}(?![\d])", text)]
    print("\n".join(typed) or "the target is typed only in its include")
    assert not typed
    assert math.isfinite(value)
