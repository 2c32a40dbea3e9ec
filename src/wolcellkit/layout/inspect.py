"""Reads a written layout back: the port labels that sit on metal, and shapes off the grid.

A label counts as a port label on metal when its text lies on a metal's text layer (purpose 25 of
the kit's layer table, 'MetalN.text') and its anchor lies inside a drawn shape of the same metal.
A missing or unreadable file raises LayoutError.
"""

from __future__ import annotations

from pathlib import Path

import klayout.db as db

from wolcellkit import kit

METALS = ("Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1", "TopMetal2")


class LayoutError(RuntimeError):
    """A layout cannot be read or holds no top cell."""


def read(path: str | Path, cell: str | None = None) -> tuple[db.Layout, db.Cell]:
    """The layout and its one top cell, or the cell of that name."""
    path = Path(path)
    if not path.is_file():
        raise LayoutError(f"no layout at {path}")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise LayoutError(f"{path} cannot be read: {error}") from error
    if cell is not None:
        if not layout.has_cell(cell):
            raise LayoutError(f"{path} has no cell {cell}")
        return layout, layout.cell(cell)
    tops = layout.top_cells()
    if len(tops) != 1:
        raise LayoutError(f"{path} has {len(tops)} top cells; one is expected")
    return layout, tops[0]


def metal_labels(path: str | Path) -> dict[str, set[str]]:
    """{text: {metal, ...}} for every text of the top cell that sits on drawn metal of its layer."""
    layout, top = read(path)
    found: dict[str, set[str]] = {}
    for metal in METALS:
        text_index = layout.find_layer(*kit.layer(f"{metal}.text"))
        draw_index = layout.find_layer(*kit.layer(f"{metal}.drawing"))
        if text_index is None:
            continue
        drawn = db.Region(top.begin_shapes_rec(draw_index)) if draw_index is not None else db.Region()
        drawn.merge()
        for shape in top.shapes(text_index).each():
            if not shape.is_text():
                continue
            anchor = shape.text.trans.disp
            probe = db.Region(db.Box(anchor.x - 1, anchor.y - 1, anchor.x + 1, anchor.y + 1))
            if not (probe & drawn).is_empty():
                found.setdefault(shape.text.string, set()).add(metal)
    return found


def unlabelled(path: str | Path, names: list[str] | tuple[str, ...]) -> list[str]:
    """The names, in their order, that carry no label on metal in the top cell."""
    labels = metal_labels(path)
    return [name for name in names if name not in labels]


def off_grid(path: str | Path) -> list[str]:
    """Every shape or text of the layout with a point off the kit's grid, as 'layer: shape'."""
    layout, _ = read(path)
    step = round(kit.grid_um() / layout.dbu)
    if step < 1 or abs(kit.grid_um() / layout.dbu - step) > 1e-6:
        raise LayoutError(f"the database unit {layout.dbu} um does not divide the {kit.grid_um()} um grid")
    bad: list[str] = []
    for cell in layout.each_cell():
        for index in layout.layer_indexes():
            for shape in cell.shapes(index).each():
                if shape.is_text():
                    points = [shape.text.trans.disp]
                elif shape.is_box() or shape.is_polygon() or shape.is_path():
                    points = list(shape.polygon.each_point_hull())
                else:
                    bad.append(f"{layout.get_info(index)}: unexpected {shape}")
                    continue
                if any(p.x % step or p.y % step for p in points):
                    bad.append(f"{cell.name} {layout.get_info(index)}: {shape}")
    return bad
