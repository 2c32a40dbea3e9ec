from __future__ import annotations

from pathlib import Path

import klayout.db as db


class LayoutError(RuntimeError):
    """A layout cannot be read or holds no top cell."""


def read(path: str | Path) -> tuple[db.Layout, db.Cell]:
    """The layout of a GDS and its one top cell."""
    path = Path(path)
    if not path.is_file():
        raise LayoutError(f"no layout at {path}")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise LayoutError(f"{path} cannot be read: {error}") from error
    tops = layout.top_cells()
    if len(tops) != 1:
        raise LayoutError(f"{path} has {len(tops)} top cells; one is expected")
    return layout, tops[0]
