"""The mirrored tiler on toy cells drawn here, and the demonstration tiles that `make layouts` wrote."""

from pathlib import Path

import klayout.db as db
import pytest

from wolcellkit import kit
from wolcellkit.layout import inspect, tiler
from wolcellkit.layout.draw import Canvas, abutment, nm

BOX = (0.0, 0.0, 2.0, 1.0)

# a shape for each edge that straddles it unevenly, and the edge's name in the refusal
UNEVEN = {
    "left": (-0.1, 0.4, 0.05, 0.6),
    "right": (1.95, 0.4, 2.1, 0.6),
    "bottom": (0.9, -0.1, 1.1, 0.05),
    "top": (0.9, 0.95, 1.1, 1.1),
}

# the planned port orders, written out here
TILES = {
    "prim_tile_sram8t_2x2": ("sram8t", "BL0 BLB0 BL1 BLB1 WL0 R0 W0 WB0 WL1 R1 W1 WB1 VDD VSS"),
    "prim_tile_sram6t_2x2": ("sram6t", "BL0 BLB0 BL1 BLB1 WL0 WL1 VDD VSS"),
}


def toy(*extra: tuple[str, tuple]) -> Canvas:
    """Rails straddling every edge evenly, a square on each corner, and a device area inside."""
    cv = Canvas("toy")
    cv.box("Metal1.drawing", 0, -0.1, 2, 0.1)
    cv.box("Metal1.drawing", 0, 0.9, 2, 1.1)
    cv.box("Metal2.drawing", -0.1, 0, 0.1, 1)
    cv.box("Metal2.drawing", 1.9, 0, 2.1, 1)
    for x in (0, 2):
        for y in (0, 1):
            cv.centred("Metal3.drawing", x, y, 0.2, 0.2)
    cv.box("Activ.drawing", 0.5, 0.3, 1.5, 0.7)
    cv.label("Metal1", "VSS", 0, 0, 2, 0.1)
    for layer, box in extra:
        cv.box(layer, *box)
    abutment(cv, BOX)
    return cv


def merged(cell: db.Cell, layer: str) -> list[tuple[float, float, float, float]]:
    index = cell.layout().find_layer(*kit.layer(layer))
    region = db.Region(cell.begin_shapes_rec(index)).merged()
    return sorted(tuple(round(value * kit.DBU_UM, 3) for value in (b.left, b.bottom, b.right, b.top))
                  for b in (polygon.bbox() for polygon in region.each()))


def um(box: db.Box) -> tuple[float, float, float, float]:
    return tuple(round(value * kit.DBU_UM, 3) for value in (box.left, box.bottom, box.right, box.top))


@pytest.mark.parametrize("rows, cols", [(1, 1), (1, 3), (2, 2), (3, 3), (4, 2)])
def test_even_cell_tiles_with_steps_and_flips(rows, cols):
    cv = toy()
    top = tiler.tile(cv.cell, rows, cols, "tile")
    instances = list(top.each_inst())
    assert len(instances) == rows * cols
    assert all(instance.cell_index == cv.cell.cell_index() for instance in instances)

    where = tiler.placements(tiler.abutment_box(cv.cell), rows, cols)
    assert sorted(str(instance.trans) for instance in instances) == sorted(str(place.trans) for place in where)
    assert sorted((place.row, place.column) for place in where) == [(r, c) for r in range(rows) for c in range(cols)]
    for place in where:
        assert um(place.box) == (2.0 * place.column, 1.0 * place.row, 2.0 * place.column + 2, 1.0 * place.row + 1)
        assert place.mirror_x == (place.row % 2 == 1)
        assert place.mirror_y == (place.column % 2 == 1)
        assert um(cv.cell.bbox().transformed(place.trans).enlarged(-nm(0.1), -nm(0.1))) == um(place.box)


def test_tile_carries_its_own_abutment_box():
    cv = toy()
    top = tiler.tile(cv.cell, 3, 2, "tile")
    assert um(tiler.abutment_box(top)) == (0.0, 0.0, 4.0, 3.0)


def test_rails_on_shared_edges_merge():
    cv = toy()
    top = tiler.tile(cv.cell, 2, 2, "tile")
    assert merged(top, "Metal1.drawing") == [(0.0, -0.1, 4.0, 0.1), (0.0, 0.9, 4.0, 1.1), (0.0, 1.9, 4.0, 2.1)]
    assert merged(top, "Metal2.drawing") == [(-0.1, 0.0, 0.1, 2.0), (1.9, 0.0, 2.1, 2.0), (3.9, 0.0, 4.1, 2.0)]
    assert (1.9, 0.9, 2.1, 1.1) in merged(top, "Metal3.drawing")
    assert len(merged(top, "Activ.drawing")) == 4


@pytest.mark.parametrize("edge", sorted(UNEVEN))
def test_uneven_shape_on_an_edge_is_refused(edge):
    x0, y0, x1, y1 = UNEVEN[edge]
    cv = toy(("GatPoly.drawing", UNEVEN[edge]))
    with pytest.raises(ValueError) as refusal:
        tiler.tile(cv.cell, 3, 3, "tile")
    message = str(refusal.value)
    assert "GatPoly.drawing (5/0)" in message
    assert f"({x0:g}, {y0:g}, {x1:g}, {y1:g}) um" in message
    assert f"{edge} edge" in message
    assert not cv.layout.has_cell("tile")


@pytest.mark.parametrize("edge, rows, cols", [("left", 2, 2), ("bottom", 2, 2), ("top", 1, 3), ("right", 3, 1)])
def test_edges_that_the_tile_does_not_share_are_not_checked(edge, rows, cols):
    cv = toy(("GatPoly.drawing", UNEVEN[edge]))
    assert len(list(tiler.tile(cv.cell, rows, cols, "tile").each_inst())) == rows * cols


def test_shape_past_the_neighbours_box_is_refused():
    cv = toy(("GatPoly.drawing", (0.5, 0.4, 4.5, 0.6)))
    with pytest.raises(ValueError, match=r"GatPoly.drawing \(5/0\) shape \(0.5, 0.4, 4.5, 0.6\) um reaches past"):
        tiler.tile(cv.cell, 1, 2, "tile")


def test_shapes_in_a_subcell_are_checked():
    inner = toy(("GatPoly.drawing", UNEVEN["right"]))
    outer = inner.layout.create_cell("outer")
    outer.insert(db.CellInstArray(inner.cell.cell_index(), db.Trans()))
    outer.shapes(inner.index("prBoundary.boundary")).insert(db.Box(0, 0, nm(2), nm(1)))
    with pytest.raises(ValueError, match="GatPoly"):
        tiler.tile(outer, 1, 2, "tile")


def test_cell_without_a_boundary_is_refused():
    cv = Canvas("bare")
    cv.box("Metal1.drawing", *BOX)
    with pytest.raises(ValueError, match=r"no abutment box on prBoundary.boundary \(189/4\)"):
        tiler.tile(cv.cell, 2, 2, "tile")


def test_cell_with_two_boundaries_is_refused():
    cv = toy()
    abutment(cv, (0, 0, 1, 1))
    with pytest.raises(ValueError, match="2 shapes on prBoundary.boundary"):
        tiler.tile(cv.cell, 2, 2, "tile")


def test_boundary_off_the_grid_is_refused():
    cv = Canvas("offgrid")
    cv.box("Metal1.drawing", *BOX)
    cv.cell.shapes(cv.index("prBoundary.boundary")).insert(db.Box(0, 0, 2002, 1000))
    with pytest.raises(ValueError, match=r"\(0, 0, 2.002, 1\) um is off the 0.005 um grid"):
        tiler.tile(cv.cell, 2, 2, "tile")


def test_boundary_that_is_no_box_is_refused():
    cv = Canvas("notched")
    cv.box("Metal1.drawing", *BOX)
    outline = db.Polygon([db.Point(0, 0), db.Point(2000, 0), db.Point(2000, 1000), db.Point(1000, 1000),
                          db.Point(1000, 500), db.Point(0, 500)])
    cv.cell.shapes(cv.index("prBoundary.boundary")).insert(outline)
    with pytest.raises(ValueError, match="not a box"):
        tiler.tile(cv.cell, 2, 2, "tile")


@pytest.mark.parametrize("rows, cols", [(0, 2), (2, 0), (-1, 1)])
def test_empty_tile_is_refused(rows, cols):
    cv = toy()
    with pytest.raises(ValueError, match="at least one row and one column"):
        tiler.tile(cv.cell, rows, cols, "tile")


def test_name_in_use_is_refused():
    cv = toy()
    with pytest.raises(ValueError, match="already holds a cell toy"):
        tiler.tile(cv.cell, 2, 2, "toy")


@pytest.mark.parametrize("name", sorted(TILES))
def test_built_tile_holds_every_flip_and_its_ports(name):
    cell, ports = TILES[name]
    layout, top = inspect.read(Path("build/gds") / f"{name}.gds")
    instances = list(top.each_inst())
    assert len(instances) == 4
    assert {instance.cell.name for instance in instances} == {cell}
    flips = {((instance.trans * db.Vector(0, 1)).y < 0, (instance.trans * db.Vector(1, 0)).x < 0)
             for instance in instances}
    assert flips == {(False, False), (True, False), (False, True), (True, True)}

    labelled = set()
    for metal in ("Metal1", "Metal2", "Metal3"):
        drawn = db.Region(top.begin_shapes_rec(layout.find_layer(*kit.layer(f"{metal}.drawing"))))
        for shape in top.shapes(layout.find_layer(*kit.layer(f"{metal}.text"))).each(db.Shapes.STexts):
            anchor = db.Box(shape.text.x - 1, shape.text.y - 1, shape.text.x + 1, shape.text.y + 1)
            if not drawn.interacting(db.Region(anchor)).is_empty():
                labelled.add(shape.text.string)
    assert labelled == set(ports.split())
