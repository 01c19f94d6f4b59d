"""Delay target of the trim step"""

import math
import re
from pathlib import Path

NAME = "delay_target"
FILE = Path("design") / "uwb_tx" / "target.spice"


class TargetError(ValueError):
    """Missing or garbled target file."""


def read(path, name=NAME):
    """Return the value in seconds that `.csparam name=value` sets in a SPICE include."""
    path = Path(path)
    try:
        text = path.read_text()
    except FileNotFoundError:
        raise TargetError(f"{path}: no such file") from None
    except (OSError, UnicodeDecodeError) as error:
        raise TargetError(f"{path}: cannot read: {error}") from None

    # Take exactly one assignment, in plain numbers, since the benches and the tests must agree
    found = re.findall(rf"^\.csparam\s+{re.escape(name)}\s*=\s*(\S*)\s*$", text, re.M | re.I)
    if len(found) != 1:
        raise TargetError(f"{path}: {len(found)} lines of .csparam {name}, 1 expected")
    try:
        value = float(found[0])
    except ValueError:
        raise TargetError(f"{path}: {name} = '{found[0]}' is not a number in seconds") from None
    if not math.isfinite(value) or value <= 0:
        raise TargetError(f"{path}: {name} = {found[0]} must be a positive time in seconds")
    return value
