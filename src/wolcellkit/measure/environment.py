"""What signoff hands a post script: its run folder and the corner's supply, and the figures that a
post script printed."""

from __future__ import annotations

import math
import os
import re
from pathlib import Path

PRINTED = re.compile(r"\s*(\w+)\s*=\s*(\S+)\s*")


def run_folder() -> Path:
    return Path(os.environ.get("SIGNOFF_DIR", "."))


def supply(error: type[Exception]) -> float:
    """The corner's vdd in V from SIGNOFF_VDD; a missing or garbled value raises error."""
    text = os.environ.get("SIGNOFF_VDD", "")
    try:
        vdd = float(text)
    except ValueError:
        raise error(f"SIGNOFF_VDD is {text!r}, not a supply voltage") from None
    if not (math.isfinite(vdd) and vdd > 0):
        raise error(f"SIGNOFF_VDD is {text!r}, not a supply voltage")
    return vdd


def printed_figures(log: Path, names: tuple[str, ...], error: type[Exception]) -> dict[str, float]:
    """Each of names as a post script printed it (`name = value`) in log. A missing log or name, a
    name printed twice and a value that is no number raise error."""
    if not log.is_file():
        raise error(f"no {log}")
    found = {}
    for line in log.read_text(errors="replace").splitlines():
        match = PRINTED.fullmatch(line)
        if match and match[1] in names:
            if match[1] in found:
                raise error(f"{log} prints {match[1]} twice")
            try:
                value = float(match[2])
            except ValueError:
                value = math.nan
            if not math.isfinite(value):
                raise error(f"{log} prints {match[1]} as {match[2]!r}, which is no number")
            found[match[1]] = value
    missing = [name for name in names if name not in found]
    if missing:
        raise error(f"{log} prints no {', '.join(missing)}")
    return found
