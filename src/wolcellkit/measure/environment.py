"""What signoff hands a post script: its run folder and the corner's supply."""

from __future__ import annotations

import math
import os
from pathlib import Path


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
