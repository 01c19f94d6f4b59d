"""Kit layers and rule values"""

import functools
import json
import os
import re
from pathlib import Path

KIT = "ihp-sg13g2"
DBU = 0.001
DEFAULT_PDK_ROOT = "/opt/pdk"


class KitError(RuntimeError):
    pass


def pdk_root():
    return Path(os.environ.get("PDK_ROOT", DEFAULT_PDK_ROOT))


def kit_path(*parts):
    path = pdk_root().joinpath(KIT, *parts)
    if not path.exists():
        raise KitError(f"kit file missing: {path}")
    return path


def klayout_path():
    return kit_path("libs.tech", "klayout")


@functools.lru_cache(maxsize=None)
def layers():
    """Map 'Name.purpose' to (layer, datatype), read from the kit's layer properties."""
    text = kit_path("libs.tech", "klayout", "tech", "sg13g2.lyp").read_text()
    table = {}
    for block in re.findall(r"<properties>(.*?)</properties>", text, re.S):
        name = re.search(r"<name>([^<]+)</name>", block)
        source = re.search(r"<source>(\d+)/(\d+)(@\d+)?</source>", block)
        if name and source:
            table[name.group(1).strip()] = (int(source.group(1)), int(source.group(2)))
    if not table:
        raise KitError("no layers read from sg13g2.lyp")
    return table


def layer(name):
    """Layer and datatype of 'Metal1' (drawing), 'Metal1.pin' or 'Metal1.text'."""
    key = name if "." in name else name + ".drawing"
    table = layers()
    if key not in table:
        raise KitError(f"layer {key} not in the kit's layer table")
    return table[key]


@functools.lru_cache(maxsize=None)
def rules():
    """Rule values in um, from the kit's technology file of the PCell library."""
    path = kit_path("libs.tech", "klayout", "python", "sg13g2_pycell_lib", "sg13g2_tech.json")
    return json.loads(path.read_text())["techParams"]


def rule(name):
    table = rules()
    if name not in table:
        raise KitError(f"rule {name} not in the kit's technology file")
    text = str(table[name]).strip()
    scale = {"u": 1.0, "n": 1e-3}.get(text[-1:], None)
    try:
        return float(text[:-1]) * scale if scale else float(text)
    except ValueError:
        raise KitError(f"rule {name} has the value {text!r}, not a length") from None


def um(value):
    """Database units (1 nm) of a length in um, on the 5 nm grid."""
    dbu = round(value / DBU)
    if dbu % 5:
        raise ValueError(f"{value} um is off the 5 nm grid")
    return dbu


def snap(value_dbu, grid=5):
    """Round a length in database units up to the grid."""
    return -(-int(value_dbu) // grid) * grid
