"""Drawing helpers on klayout.db: boxes, contact and via cuts, pins and labels on metal.

Coordinates are in um on the kit's 5 nm grid; a value off the grid raises. Layers are named as in
the kit's layer table ('Metal1.drawing'), and every rule value comes from wolcellkit.kit.
"""

from __future__ import annotations

import klayout.db as db

from wolcellkit import kit

CUTS = {"Cont": ("Cnt_a", None), "Via1": ("V1_a", "Metal1"), "Via2": ("Vn_a", "Metal2")}


def r(name: str) -> float:
    """A rule value of the kit, in um."""
    return kit.rule(name)


def nm(value_um: float) -> int:
    """um to database units (1 nm), refusing anything off the 5 nm grid."""
    step = round(kit.grid_um() / kit.DBU_UM)
    units = round(value_um / kit.DBU_UM)
    if abs(value_um / kit.DBU_UM - units) > 1e-3 or units % step:
        raise ValueError(f"{value_um} um is off the {kit.grid_um()} um grid")
    return units


def snap(value_um: float, up: bool = True) -> float:
    """The nearest grid point at or above (or below) value_um."""
    g = kit.grid_um()
    k = value_um / g
    k = int(-(-k // 1)) if up else int(k // 1)
    if abs(value_um / g - round(value_um / g)) < 1e-6:
        k = round(value_um / g)
    return round(k * g, 6)


def even(value_um: float) -> float:
    """The next size at or above value_um whose half is on the grid, for shapes drawn about a centre."""
    return 2 * snap(value_um / 2)


class Canvas:
    """One top cell of a layout in the kit's units."""

    def __init__(self, name: str):
        self.layout = db.Layout()
        self.layout.dbu = kit.DBU_UM
        self.cell = self.layout.create_cell(name)

    def index(self, name: str) -> int:
        number, datatype = kit.layer(name)
        return self.layout.layer(number, datatype)

    def box(self, layer: str, x1: float, y1: float, x2: float, y2: float) -> db.Box:
        if x2 < x1:
            x1, x2 = x2, x1
        if y2 < y1:
            y1, y2 = y2, y1
        shape = db.Box(nm(x1), nm(y1), nm(x2), nm(y2))
        if shape.empty() or shape.width() == 0 or shape.height() == 0:
            raise ValueError(f"empty box on {layer}: {x1} {y1} {x2} {y2}")
        self.cell.shapes(self.index(layer)).insert(shape)
        return shape

    def centred(self, layer: str, x: float, y: float, w: float, h: float) -> db.Box:
        return self.box(layer, x - w / 2, y - h / 2, x + w / 2, y + h / 2)

    def cut(self, kind: str, x: float, y: float) -> db.Box:
        """A contact (Cont) or via (Via1, Via2) cut of the kit's fixed size, centred at x, y."""
        size = r(CUTS[kind][0])
        return self.centred(f"{kind}.drawing", x, y, size, size)

    def label(self, metal: str, text: str, x1: float, y1: float, x2: float, y2: float) -> None:
        """A pin shape and a text label on a metal, inside metal already drawn there."""
        self.box(f"{metal}.pin", x1, y1, x2, y2)
        x, y = snap((x1 + x2) / 2), snap((y1 + y2) / 2)
        self.cell.shapes(self.index(f"{metal}.text")).insert(db.Text(text, nm(x), nm(y)))

    def text(self, metal: str, text: str, x: float, y: float) -> None:
        """A net label with no pin, for a net that is not a port."""
        self.cell.shapes(self.index(f"{metal}.text")).insert(db.Text(text, nm(snap(x)), nm(snap(y))))

    def region(self, layer: str) -> db.Region:
        return db.Region(self.cell.begin_shapes_rec(self.index(layer)))

    def bbox_um(self) -> tuple[float, float, float, float]:
        b = self.cell.bbox()
        d = kit.DBU_UM
        return b.left * d, b.bottom * d, b.right * d, b.top * d

    def write(self, path: str) -> None:
        self.layout.write(path)


def abutment(cv: Canvas, box: tuple[float, float, float, float]) -> db.Box:
    """The cell's abutment box on the kit's boundary layer, which the tiler steps by."""
    return cv.box("prBoundary.boundary", *box)
