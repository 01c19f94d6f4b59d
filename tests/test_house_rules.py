"""Titles, ignored files and CI messages"""

import ast
import re
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
MODULES = sorted((ROOT / "src" / "cunning").glob("*.py")) + sorted((ROOT / "src" / "cunning" / "analysis").glob("*.py"))
TITLE_WORDS = 8


@pytest.mark.parametrize("path", MODULES, ids=lambda path: str(path.relative_to(ROOT)))
def test_each_module_begins_with_a_short_title(path):
    tree = ast.parse(path.read_text())
    title = ast.get_docstring(tree, clean=False)
    print(path.name, repr(title))
    assert title is not None
    assert isinstance(tree.body[0], ast.Expr)
    assert "\n" not in title
    assert len(title.split()) <= TITLE_WORDS
    assert not title.endswith(".")


def test_waveforms_are_ignored():
    patterns = (ROOT / ".gitignore").read_text().split()
    assert "*.raw" in patterns


def test_ci_messages_name_no_machine_folder():
    lines = (ROOT / ".ci" / "run").read_text().splitlines()
    messages = [line for line in lines if re.match(r"\s*(echo|printf)\b", line)]
    print("\n".join(messages))
    assert messages
    for line in messages:
        assert not re.search(r"(?<![\w.$])/(usr|opt|bin|home|tmp|etc|var|srv|root)\b", line), line
        assert "command -v" not in line, line
