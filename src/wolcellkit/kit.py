"""IHP SG13G2 facts, read from the kit's own files under $PDK_ROOT, never retyped.

Rule values come from the KLayout DRC rule table
(libs.tech/klayout/tech/drc/rule_decks/sg13g2_tech_default.json) and layer numbers from the kit's
KLayout layer table (libs.tech/klayout/tech/sg13g2.lyp). A missing PDK_ROOT, a missing file or a
kit name other than ihp-sg13g2 raises KitError.
"""

from __future__ import annotations

import functools
import json
import os
import xml.etree.ElementTree as ET
from dataclasses import dataclass
from pathlib import Path

KIT = "ihp-sg13g2"
DRC_RULES = "libs.tech/klayout/tech/drc/rule_decks/sg13g2_tech_default.json"
LAYER_TABLE = "libs.tech/klayout/tech/sg13g2.lyp"
MODELS = "libs.tech/ngspice/models"
SPICEINIT = "libs.tech/ngspice/.spiceinit"
DBU_UM = 0.001  # GDS database unit of the kit's layouts, in um


class KitError(RuntimeError):
    """The kit or one of its files cannot be read."""


def pdk_root() -> Path:
    root = os.environ.get("PDK_ROOT", "")
    if not root:
        raise KitError("PDK_ROOT is not set; it must name the folder that holds ihp-sg13g2")
    path = Path(root)
    if not path.is_dir():
        raise KitError(f"PDK_ROOT={root} is not a folder")
    return path


def kit_path(kit: str = KIT) -> Path:
    if kit != KIT:
        raise KitError(f"unknown kit {kit!r}: wolcellkit draws for {KIT} only")
    path = pdk_root() / kit
    if not path.is_dir():
        raise KitError(f"the kit {kit} is not under PDK_ROOT ({path} is missing)")
    return path


def _file(kit: str, relative: str) -> Path:
    path = kit_path(kit) / relative
    if not path.is_file():
        raise KitError(f"the kit's file {relative} is missing under {kit_path(kit)}")
    return path


def rules(kit: str = KIT) -> dict[str, float]:
    """Every numeric rule value of the kit's DRC rule table, in um (areas in um2)."""
    return read_rules(_file(kit, DRC_RULES))


@functools.lru_cache(maxsize=None)
def read_rules(path: Path) -> dict[str, float]:
    try:
        table = json.loads(path.read_text())["drc_rules"]
    except (ValueError, KeyError, TypeError) as error:
        raise KitError(f"{path} is not the kit's rule table: {error}") from error
    values = {key: float(value) for key, value in table.items() if isinstance(value, (int, float))}
    if "grid" not in values:
        raise KitError(f"{path} gives no grid")
    return values


def rule(name: str, kit: str = KIT) -> float:
    table = rules(kit)
    if name not in table:
        raise KitError(f"the kit's rule table has no rule {name}")
    return table[name]


def layers(kit: str = KIT) -> dict[str, tuple[int, int]]:
    """{'Activ.drawing': (1, 0), ...} from the kit's KLayout layer table."""
    return read_layers(_file(kit, LAYER_TABLE))


@functools.lru_cache(maxsize=None)
def read_layers(path: Path) -> dict[str, tuple[int, int]]:
    try:
        root = ET.parse(path).getroot()
    except ET.ParseError as error:
        raise KitError(f"{path} is not a KLayout layer table: {error}") from error
    found: dict[str, tuple[int, int]] = {}
    for props in root.iter("properties"):
        name, source = props.findtext("name"), props.findtext("source")
        if not name or not source or "/" not in source:
            continue
        number, _, datatype = source.split("@")[0].partition("/")
        try:
            found[name.strip()] = (int(number), int(datatype))
        except ValueError:
            continue
    if not found:
        raise KitError(f"{path} names no layer")
    return found


def layer(name: str, kit: str = KIT) -> tuple[int, int]:
    """The GDS (layer, datatype) of a kit layer such as 'Metal1.drawing'."""
    table = layers(kit)
    if name not in table:
        raise KitError(f"the kit's layer table has no layer {name}")
    return table[name]


@dataclass(frozen=True)
class Paths:
    models: Path
    spiceinit: Path


def paths(kit: str = KIT) -> Paths:
    return Paths(models=kit_path(kit) / MODELS, spiceinit=_file(kit, SPICEINIT))


def grid_um(kit: str = KIT) -> float:
    return rule("grid", kit)
