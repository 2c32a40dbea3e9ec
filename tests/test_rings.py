"""Guard rings: closed on Activ and Metal1, contacted on every side, clear of what they enclose, and
the ring check that reads them back from a GDS (the built demonstration cells from `make layouts`)."""

from pathlib import Path

import klayout.db as db
import pytest

from wolcellkit.layout import rings
from wolcellkit.layout.draw import Canvas, nm, r
from wolcellkit.layout.inspect import LayoutError
from wolcellkit.primitives import DEMOS, Ringed

BOX = (0.0, 0.0, 2.0, 1.2)


def ring(kind: str, box=BOX) -> tuple[Canvas, rings.RingShape]:
    cv = Canvas("ring")
    return cv, rings.guard_ring(cv, box, kind)


def boxes(*shapes) -> db.Region:
    region = db.Region()
    for x0, y0, x1, y1 in shapes:
        region.insert(db.Box(nm(x0), nm(y0), nm(x1), nm(y1)))
    return region


@pytest.mark.parametrize("kind", rings.KINDS)
@pytest.mark.parametrize("layer", ["Activ.drawing", "Metal1.drawing"])
def test_drawn_ring_is_one_closed_shape(kind, layer):
    cv, _ = ring(kind)
    assert rings.ring_faults(cv.region(layer)) == []


def test_ring_with_a_gap_is_caught():
    open_ring = boxes((0, 0, 3, 0.3), (0, 2.7, 3, 3), (0, 0.3, 0.3, 2.7), (2.7, 0.3, 3, 1.2))
    assert rings.ring_faults(open_ring) == ["the guard ring is open: it encloses nothing"]


def test_ring_with_a_bar_across_is_caught():
    barred = boxes((0, 0, 3, 0.3), (0, 2.7, 3, 3), (0, 0.3, 0.3, 2.7), (2.7, 0.3, 3, 2.7), (0.3, 1.3, 2.7, 1.6))
    assert rings.ring_faults(barred) == ["the guard ring has 2 holes, not one"]


def test_no_ring_is_caught():
    assert rings.ring_faults(db.Region(), "Metal1") == ["no Metal1 ring"]


def test_ring_in_two_pieces_is_caught():
    closed = boxes((0, 0, 3, 0.3), (0, 2.7, 3, 3), (0, 0.3, 0.3, 2.7), (2.7, 0.3, 3, 2.7))
    faults = rings.ring_faults(closed + boxes((5, 5, 6, 6)))
    assert faults == ["the guard ring is in 2 pieces, not one"]


@pytest.mark.parametrize("kind", rings.KINDS)
def test_contacts_stand_on_all_four_sides(kind):
    cv, shape = ring(kind)
    (ox0, oy0, ox1, oy1), (ix0, iy0, ix1, iy1) = shape.outer, shape.inner
    centres = [(cut.bbox().center().x * 1e-3, cut.bbox().center().y * 1e-3) for cut in cv.region("Cont.drawing").each()]
    # corners left out, so that each side's own run counts
    sides = {
        "bottom": [(x, y) for x, y in centres if oy0 < y < iy0 and ix0 < x < ix1],
        "top": [(x, y) for x, y in centres if iy1 < y < oy1 and ix0 < x < ix1],
        "left": [(x, y) for x, y in centres if ox0 < x < ix0 and iy0 < y < iy1],
        "right": [(x, y) for x, y in centres if ix1 < x < ox1 and iy0 < y < iy1],
    }
    assert all(sides.values()), {side: len(found) for side, found in sides.items()}
    assert len(sides["left"]) > 1 and len(sides["bottom"]) > 1


@pytest.mark.parametrize("kind", rings.KINDS)
def test_inner_metal_edge_keeps_m1_b_from_the_box(kind):
    cv, _ = ring(kind)
    metal = cv.region("Metal1.drawing").merged()
    (polygon,) = list(metal.each())
    hole = db.Polygon(list(polygon.each_point_hole(0))).bbox()
    x0, y0, x1, y1 = (nm(value) for value in BOX)
    space = nm(r("M1_b"))
    assert x0 - hole.left >= space and y0 - hole.bottom >= space
    assert hole.right - x1 >= space and hole.top - y1 >= space


def test_unknown_kind_is_refused():
    with pytest.raises(ValueError, match="unknown kind 'nokit'"):
        ring("nokit")


def test_box_off_the_grid_is_refused():
    with pytest.raises(ValueError, match="off the"):
        ring("ptap", (0.0, 0.0, 2.002, 1.2))


@pytest.mark.parametrize("box", [(1.0, 0.0, 1.0, 1.2), (0.0, 1.2, 2.0, 0.0)])
def test_empty_box_is_refused(box):
    with pytest.raises(ValueError, match="empty"):
        ring("ntap", box)


@pytest.mark.parametrize("kind", rings.KINDS)
def test_check_reads_a_written_ring(tmp_path, kind):
    cv, _ = ring(kind)
    path = tmp_path / "ring.gds"
    cv.write(str(path))
    assert rings.check(path, None, kind) == []
    assert rings.check(path, "ring", kind) == []


def test_check_sees_no_ring_of_the_other_kind(tmp_path):
    cv, _ = ring("ptap")
    path = tmp_path / "ring.gds"
    cv.write(str(path))
    assert rings.check(path, None, "ntap") == ["no Activ ring", "no Metal1 ring"]


def test_check_sees_a_gap_in_the_metal(tmp_path):
    cv, shape = ring("ptap")
    oy0, iy0 = shape.outer[1], shape.inner[1]
    metal = cv.index("Metal1.drawing")
    cut = db.Region(db.Box(nm(1.0), nm(oy0), nm(1.2), nm(iy0)))
    kept = cv.region("Metal1.drawing") - cut
    cv.cell.shapes(metal).clear()
    cv.cell.shapes(metal).insert(kept)
    path = tmp_path / "gap.gds"
    cv.write(str(path))
    assert rings.check(path, None, "ptap") == ["the Metal1 ring is open: it encloses nothing"]


def test_check_of_a_missing_layout_raises(tmp_path):
    with pytest.raises(LayoutError, match="no layout"):
        rings.check(tmp_path / "absent.gds", None, "ptap")


def test_check_of_a_garbled_layout_raises(tmp_path):
    path = tmp_path / "garbled.gds"
    path.write_bytes(b"\x00\x06\x00\x02\x00\x07 not a layout")
    with pytest.raises(LayoutError):
        rings.check(path, None, "ntap")


def test_check_of_an_absent_cell_raises(tmp_path):
    cv, _ = ring("ntap")
    path = tmp_path / "ring.gds"
    cv.write(str(path))
    with pytest.raises(LayoutError, match="no cell"):
        rings.check(path, "other", "ntap")


@pytest.mark.parametrize("cell", [demo.name for demo in DEMOS if isinstance(demo.part, Ringed)])
def test_built_ringed_demos_hold_a_closed_ring(cell):
    kind = next(demo.part.ring for demo in DEMOS if demo.name == cell)
    assert rings.check(Path("build/gds") / f"{cell}.gds", cell, kind) == []


def test_built_tap_demo_has_no_ring():
    assert rings.check(Path("build/gds") / "prim_ptap_4.gds", None, "ptap") == [
        "the Activ ring is open: it encloses nothing", "the Metal1 ring is open: it encloses nothing"]
