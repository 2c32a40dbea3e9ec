"""The written layouts (build/gds, from `make layouts`). DRC, LVS, port labels and extraction are
signoff's and are not redone here; the storage nets are not ports, so their labels are held here."""

from pathlib import Path

import klayout.db as db
import pytest

from wolcellkit import kit
from wolcellkit.layout import inspect


def texts_on_metal1(path: Path) -> set[str]:
    layout, top = inspect.read(path)
    drawn = db.Region(top.begin_shapes_rec(layout.find_layer(*kit.layer("Metal1.drawing"))))
    found = set()
    for shape in top.shapes(layout.find_layer(*kit.layer("Metal1.text"))).each():
        anchor = shape.text.trans.disp
        if not drawn.interacting(db.Region(db.Box(anchor.x - 1, anchor.y - 1, anchor.x + 1, anchor.y + 1))).is_empty():
            found.add(shape.text.string)
    return found


@pytest.mark.parametrize("cell", ["sram6t", "sram8t"])
def test_storage_nets_are_labelled_on_metal1(cell):
    assert {"Q", "QB"} <= texts_on_metal1(Path("build/gds") / f"{cell}.gds")


def test_missing_layout_fails(tmp_path):
    with pytest.raises(inspect.LayoutError, match="no layout"):
        inspect.read(tmp_path / "absent.gds")


def test_garbled_layout_fails(tmp_path):
    path = tmp_path / "garbled.gds"
    path.write_bytes(b"\x00\x06\x00\x02\x00\x07 not a layout")
    with pytest.raises(inspect.LayoutError):
        inspect.read(path)


def test_two_top_cells_fail(tmp_path):
    layout = db.Layout()
    layout.create_cell("one")
    layout.create_cell("two")
    path = tmp_path / "two.gds"
    layout.write(str(path))
    with pytest.raises(inspect.LayoutError, match="2 top cells"):
        inspect.read(path)


def test_layout_generators_import_no_circuit_code():
    import os
    import subprocess
    import sys

    probe = "import sys, wolcellkit.layout.build; print(sorted(m for m in sys.modules if m.startswith(('wolcellkit.circuits', 'hdl21'))))"
    out = subprocess.run([sys.executable, "-c", probe], capture_output=True, text=True, check=True,
                         env={**os.environ, "PYTHONPATH": "src"}).stdout
    assert out.strip() == "[]"
