from __future__ import annotations

from pathlib import Path

import klayout.db as db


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
