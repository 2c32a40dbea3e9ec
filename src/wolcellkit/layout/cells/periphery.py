"""Layouts of the 8x8 block's periphery cells, each drawn by the strip from its device table.

A cell with a bitline port sits under a column of 8T cells: it is drawn lying down at the 8T's
width and stood up, with BL and BLB on Metal2 where the 8T has them. A cell with a row-line port
sits beside a row: it is as tall as the 8T, with each row line on Metal3 at the 8T's height out to
its right edge. The 8T's pitch and wires are read from its own layout.
"""

from __future__ import annotations

import functools
from dataclasses import dataclass

import klayout.db as db

from wolcellkit import kit
from wolcellkit.layout.cells import sram8t
from wolcellkit.layout.draw import Canvas
from wolcellkit.layout.strip import Frame, draw, facing
from wolcellkit.periphery import CELLS as TABLES, Cell

BITLINES = ("BL", "BLB")
ROW_LINES = ("WL", "WB", "W", "R")


FACED = ("Activ", "GatPoly", "NWell", "pSD", "Metal1")


@dataclass(frozen=True)
class Bitcell:
    box: tuple[float, float, float, float]  # abutment box
    pins: dict  # port: its pin box on Metal2 or Metal3
    reach: dict  # side: how far each layer of FACED reaches past that side of the box


@functools.lru_cache(maxsize=None)
def bitcell() -> Bitcell:
    """The 8T's abutment box, its pins on Metal2 and Metal3 and how far its layers reach past the
    box, in um."""
    cv = sram8t.draw()
    unit = kit.DBU_UM
    boundary = cv.region("prBoundary.boundary").bbox()
    reach: dict[str, dict[str, float]] = {side: {} for side in ("left", "bottom", "right", "top")}
    for layer in FACED:
        shapes = cv.region(f"{layer}.drawing")
        if shapes.is_empty():
            continue
        box = shapes.bbox()
        for side, value in (("left", boundary.left - box.left), ("bottom", boundary.bottom - box.bottom),
                            ("right", box.right - boundary.right), ("top", box.top - boundary.top)):
            reach[side][layer] = round(value * unit, 6)
    pins = {}
    for metal in ("Metal2", "Metal3"):
        shapes = cv.region(f"{metal}.pin")
        for text in cv.cell.shapes(cv.index(f"{metal}.text")).each():
            anchor = text.text.trans.disp
            hit = shapes.interacting(db.Region(db.Box(anchor.x - 1, anchor.y - 1, anchor.x + 1, anchor.y + 1)))
            if hit.is_empty():
                raise ValueError(f"sram8t: the label {text.text.string} on {metal} is on no pin")
            box = hit.bbox()
            pins[text.text.string] = (box.left * unit, box.bottom * unit, box.right * unit, box.top * unit)
    box = (boundary.left * unit, boundary.bottom * unit, boundary.right * unit, boundary.top * unit)
    return Bitcell(box, pins, reach)


def frame(cell: Cell) -> Frame:
    cell8t = bitcell()
    (x0, y0, x1, y1), pins = cell8t.box, cell8t.pins
    if any(net in cell.ports for net in BITLINES):
        # lying down, the 8T's x runs across the line from its far side, and either end of the line
        # may face the 8T's top or bottom, where its bitline contacts and its well reach past the box
        width = round(x1 - x0, 6)
        lines = {net: (round(x1 - pins[net][2], 6), round(x1 - pins[net][0], 6))
                 for net in BITLINES if net in cell.ports}
        reach = {layer: max(cell8t.reach["bottom"][layer], cell8t.reach["top"][layer])
                 for layer in cell8t.reach["bottom"]}
        ends = facing(reach)
        return Frame(height=width, lines=lines, lying=True, ends=(ends, ends))
    if any(net in cell.ports for net in ROW_LINES):
        # the right end faces the 8T's left side, whose VDD rail reaches past it: the rails stop short
        exits = {net: (round(pins[net][1] - y0, 6), round(pins[net][3] - y0, 6))
                 for net in ROW_LINES if net in cell.ports}
        ends = facing(cell8t.reach["left"])
        return Frame(height=round(y1 - y0, 6), exits=exits, ends=({}, ends), rails_short=(0.0, ends["m1"]))
    return Frame()


def draw_cell(name: str) -> Canvas:
    table = TABLES[name]
    return draw(table, frame(table))


CELLS = {name: (lambda name=name: draw_cell(name)) for name in TABLES}
