"""The mirrored bitcell tiler on klayout.db.

A cell declares its abutment box as exactly one box on the kit's boundary layer (prBoundary.boundary),
and the tiler steps by that box. Row r is mirrored about the horizontal edge when r is odd, and
column c about the vertical edge when c is odd, so that each neighbour faces the cell with the same
edge and shapes on a shared edge fall onto themselves.
"""

from __future__ import annotations

from dataclasses import dataclass

import klayout.db as db

from wolcellkit import kit

BOUNDARY = "prBoundary.boundary"
EDGES = ("left", "right", "bottom", "top")


@dataclass(frozen=True)
class Placement:
    """Where the instance at (row, column) landed: its transformation and its box in the tile."""

    row: int
    column: int
    trans: db.Trans
    box: db.Box

    @property
    def mirror_x(self) -> bool:
        """Flipped top to bottom (about the x axis), as every odd row is."""
        return (self.trans * db.Vector(0, 1)).y < 0

    @property
    def mirror_y(self) -> bool:
        """Flipped left to right (about the y axis), as every odd column is."""
        return (self.trans * db.Vector(1, 0)).x < 0


def abutment_box(cell: db.Cell) -> db.Box:
    """The one box of the cell's own shapes on the boundary layer, on the kit's grid."""
    layout = cell.layout()
    number, datatype = kit.layer(BOUNDARY)
    index = layout.find_layer(number, datatype)
    shapes = [] if index is None else [shape for shape in cell.shapes(index).each() if not shape.is_text()]
    where = f"{BOUNDARY} ({number}/{datatype})"
    if not shapes:
        raise ValueError(f"{cell.name} has no abutment box on {where}")
    if len(shapes) > 1:
        raise ValueError(f"{cell.name} has {len(shapes)} shapes on {where}; exactly one box is expected")
    polygon = shapes[0].polygon
    box = polygon.bbox()
    if not polygon.is_box() or box.empty():
        raise ValueError(f"{cell.name}: the shape on {where} is not a box: {_um(layout, box)} um")
    step = round(kit.grid_um() / layout.dbu)
    if any(value % step for value in (box.left, box.bottom, box.right, box.top)):
        raise ValueError(f"{cell.name}: the abutment box {_um(layout, box)} um is off the {kit.grid_um()} um grid")
    return box


def placements(box: db.Box, rows: int, cols: int) -> list[Placement]:
    """Every instance of a rows x cols tile of a cell with this abutment box, row by row."""
    if rows < 1 or cols < 1:
        raise ValueError(f"a tile needs at least one row and one column, not {rows} x {cols}")
    width, height = box.width(), box.height()
    found = []
    for row in range(rows):
        for column in range(cols):
            flip_x, flip_y = row % 2 == 1, column % 2 == 1
            dx = box.left + box.right + column * width if flip_y else column * width
            dy = box.bottom + box.top + row * height if flip_x else row * height
            rotation = {(False, False): db.Trans.R0, (True, False): db.Trans.M0,
                        (False, True): db.Trans.M90, (True, True): db.Trans.R180}[flip_x, flip_y]
            trans = db.Trans(rotation, dx, dy)
            found.append(Placement(row, column, trans, box.transformed(trans)))
    return found


def shared_edges(rows: int, cols: int) -> list[str]:
    """The edges of the cell that meet a mirrored neighbour somewhere in the tile."""
    edges = []
    if cols > 1:
        edges.append("right")
    if cols > 2:
        edges.append("left")
    if rows > 1:
        edges.append("top")
    if rows > 2:
        edges.append("bottom")
    return edges


def edge_faults(cell: db.Cell, box: db.Box, edges: list[str] | tuple[str, ...] = EDGES) -> list[str]:
    """What on the given edges of the cell would not survive abutment with a mirrored neighbour
    (the rule is in tile's docstring), one line a shape."""
    layout = cell.layout()
    boundary = layout.find_layer(*kit.layer(BOUNDARY))
    names = {value: name for name, value in kit.layers().items()}
    faults = []
    for index in layout.layer_indexes():
        if index == boundary:
            continue
        shapes = db.Region(cell.begin_shapes_rec(index)).merged()
        if shapes.is_empty():
            continue
        info = layout.get_info(index)
        layer = f"{names.get((info.layer, info.datatype), 'layer')} ({info.layer}/{info.datatype})"
        reach = shapes.bbox() + box
        for edge in edges:
            beyond, far, mirror, line = _sides(box, reach, edge)
            outside = shapes & beyond
            if outside.is_empty():
                continue
            for polygon in shapes.overlapping(shapes & far).each():
                faults.append(f"{cell.name}: {layer} shape {_um(layout, polygon.bbox())} um reaches past the "
                              f"far side of the {edge} neighbour's box")
            extra = outside.transformed(mirror) - shapes
            for polygon in shapes.overlapping(extra.transformed(mirror)).each():
                axis = "x" if edge in ("left", "right") else "y"
                faults.append(f"{cell.name}: {layer} shape {_um(layout, polygon.bbox())} um crosses the {edge} "
                              f"edge ({axis} = {round(line * layout.dbu, 4):g} um) and its mirror about that edge "
                              "is not in the cell")
    return faults


def tile(cell: db.Cell, rows: int, cols: int, name: str) -> db.Cell:
    """A new cell in cell's layout that holds rows x cols mirrored instances of cell.

    The cell is refused before anything is placed unless its shapes on every shared edge coincide
    with their mirror. For every drawing layer (every layer but the boundary layer, and texts are
    not shapes) the cell's merged shapes are taken through the whole hierarchy. The part of them
    that lies outside the abutment box beyond an edge (corners included), mirrored about that edge,
    must lie inside the cell's own shapes on that layer, so that the mirrored neighbour adds nothing
    that its own cell does not hold. No shape may reach past the far side of the neighbour's box.
    A shape beyond two edges meets both checks in turn, which also covers the diagonal neighbour.

    Only the edges that the tile shares are checked: the right edge from two columns on, the left
    from three, the top from two rows on and the bottom from three. A 1 x N tile therefore accepts
    anything beyond its top and bottom edges. The new cell carries its own abutment box around the
    whole tile, and placements() gives where each instance lands.
    """
    box = abutment_box(cell)
    where = placements(box, rows, cols)
    faults = edge_faults(cell, box, shared_edges(rows, cols))
    if faults:
        raise ValueError("cannot tile " + "; ".join(faults))
    layout = cell.layout()
    if layout.has_cell(name):
        raise ValueError(f"the layout already holds a cell {name}")

    top = layout.create_cell(name)
    for placement in where:
        top.insert(db.CellInstArray(cell.cell_index(), placement.trans))
    outline = db.Box(box.left, box.bottom, box.left + cols * box.width(), box.bottom + rows * box.height())
    top.shapes(layout.layer(*kit.layer(BOUNDARY))).insert(outline)
    return top


def _sides(box: db.Box, reach: db.Box, edge: str) -> tuple[db.Region, db.Region, db.Trans, int]:
    """Beyond the edge, past the neighbour's far side, the mirror about the edge, and where the edge is."""
    x0, y0, x1, y1 = reach.left - 1, reach.bottom - 1, reach.right + 1, reach.top + 1
    width, height = box.width(), box.height()
    if edge == "right":
        at = box.right
        return (_area(at, y0, x1, y1), _area(at + width, y0, x1, y1), db.Trans(db.Trans.M90, 2 * at, 0), at)
    if edge == "left":
        at = box.left
        return (_area(x0, y0, at, y1), _area(x0, y0, at - width, y1), db.Trans(db.Trans.M90, 2 * at, 0), at)
    if edge == "top":
        at = box.top
        return (_area(x0, at, x1, y1), _area(x0, at + height, x1, y1), db.Trans(db.Trans.M0, 0, 2 * at), at)
    if edge == "bottom":
        at = box.bottom
        return (_area(x0, y0, x1, at), _area(x0, y0, x1, at - height), db.Trans(db.Trans.M0, 0, 2 * at), at)
    raise ValueError(f"unknown edge {edge!r}; one of {', '.join(EDGES)}")


def _area(x0: int, y0: int, x1: int, y1: int) -> db.Region:
    if x1 <= x0 or y1 <= y0:
        return db.Region()
    return db.Region(db.Box(x0, y0, x1, y1))


def _um(layout: db.Layout, box: db.Box) -> str:
    values = (box.left, box.bottom, box.right, box.top)
    return "(" + ", ".join(f"{round(value * layout.dbu, 4):g}" for value in values) + ")"
