"""Kit root tests"""

import re
from pathlib import Path

from cunning import kit

ROOT = Path(__file__).resolve().parents[1]
FOLDERS = ("src", "design", "tests", "benches")


def test_the_default_kit_root_is_stated_once():
    # Find every Python file that names the default or reads PDK_ROOT with a fallback of its own
    default = str(kit.DEFAULT_PDK_ROOT)
    own = re.compile(r"""environ\.get\(\s*["']PDK_ROOT["']\s*,""")
    found = []
    for folder in FOLDERS:
        for path in sorted((ROOT / folder).rglob("*.py")):
            text = path.read_text(errors="replace")
            if default in text or own.search(text):
                found.append(str(path.relative_to(ROOT)))
    print("default kit root in:", ", ".join(found))
    assert found == ["src/cunning/kit.py"]


def test_the_kit_root_follows_the_environment(monkeypatch, tmp_path):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    assert kit.pdk_root() == tmp_path
    monkeypatch.delenv("PDK_ROOT")
    assert kit.pdk_root() == Path(kit.DEFAULT_PDK_ROOT)
    print("PDK_ROOT unset gives", kit.pdk_root())
