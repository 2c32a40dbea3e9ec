"""Demonstration tiles of the tiler: 2 x 2 of the 8T and of the 6T cell, one instance in each flip.

Bitlines take the column index (BL0, BLB1) and row lines the row index (WL0, R1). Every label is
placed in the top cell over the instance's own labelled metal.

VDD and VSS are labelled on every instance. The rails run along the columns and the mirrored
columns share their VSS rail, but the VDD rails lie on the tile's two outer edges and meet in no
metal, so VDD is a port in pieces that the level above joins.
"""

from __future__ import annotations

import klayout.db as db

from wolcellkit import kit
from wolcellkit.devices import COLUMN_PORTS, SUPPLIES, tile_ports
from wolcellkit.layout import tiler
from wolcellkit.layout.cells import sram6t, sram8t
from wolcellkit.layout.draw import Canvas

TEXT_LAYERS = ("Metal1.text", "Metal2.text", "Metal3.text")
ROWS = COLUMNS = 2

SOURCES = {"prim_tile_sram8t_2x2": sram8t, "prim_tile_sram6t_2x2": sram6t}


def port_name(text: str, placement: tiler.Placement) -> str | None:
    """The tile's port that the instance's label text becomes, or None where another instance labels it."""
    if text in COLUMN_PORTS:
        return f"{text}{placement.column}" if placement.row == 0 else None
    if text in SUPPLIES:
        return text
    return f"{text}{placement.row}" if placement.column == 0 else None


def label_ports(top: db.Cell, cell: db.Cell, where: list[tiler.Placement], names: tuple[str, ...]) -> list[str]:
    """Copies the instances' port labels into the top cell under their tile names."""
    layout = top.layout()
    placed = []
    for layer in TEXT_LAYERS:
        index = layout.find_layer(*kit.layer(layer))
        if index is None:
            continue
        texts = [shape.text for shape in cell.shapes(index).each(db.Shapes.STexts) if shape.text.string in names]
        for placement in where:
            for text in texts:
                name = port_name(text.string, placement)
                if name is None:
                    continue
                point = placement.trans * db.Point(text.x, text.y)
                top.shapes(index).insert(db.Text(name, point.x, point.y))
                placed.append(name)
    return placed


def draw(name: str) -> Canvas:
    source = SOURCES[name]
    cv = source.draw()
    cell = cv.cell
    where = tiler.placements(tiler.abutment_box(cell), ROWS, COLUMNS)
    cv.cell = tiler.tile(cell, ROWS, COLUMNS, name)

    # the instances keep their own labels, Q and QB too, because signoff reads net labels from the top cell only
    placed = label_ports(cv.cell, cell, where, source.PORTS)
    missing = sorted(set(tile_ports(source.PORTS, ROWS, COLUMNS)) - set(placed))
    signals = [port for port in placed if port not in SUPPLIES]
    if missing or len(signals) != len(set(signals)):
        raise ValueError(f"{name}: port labels missing ({' '.join(missing)}) or repeated ({' '.join(placed)})")
    return cv


CELLS = {name: (lambda name=name: draw(name)) for name in SOURCES}
