"""The written layouts (build/gds, from `make layouts`): every port labelled on metal, Q and QB
labelled, every shape on the 5 nm grid. DRC, LVS and extraction are signoff's and are not redone."""

from pathlib import Path

import klayout.db as db
import pytest

from wolcellkit import kit
from wolcellkit.layout import inspect

PORTS = {"sram6t": "BL BLB WL VDD VSS".split(), "sram8t": "BL BLB WL R W WB VDD VSS".split()}


def gds(cell: str) -> Path:
    return Path("build/gds") / f"{cell}.gds"


@pytest.mark.parametrize("cell", sorted(PORTS))
def test_every_port_and_storage_net_is_labelled_on_metal(cell):
    assert inspect.unlabelled(gds(cell), PORTS[cell] + ["Q", "QB"]) == []


@pytest.mark.parametrize("cell", sorted(PORTS))
def test_every_shape_is_on_the_grid(cell):
    assert inspect.off_grid(gds(cell)) == []


def small_layout(tmp_path: Path, label_layer: str = "Metal1.text", label_at=(100, 100),
                 box_at=(0, 0, 200, 200), name: str = "case.gds") -> Path:
    layout = db.Layout()
    layout.dbu = kit.DBU_UM
    top = layout.create_cell("case")
    top.shapes(layout.layer(*kit.layer("Metal1.drawing"))).insert(db.Box(*box_at))
    top.shapes(layout.layer(*kit.layer(label_layer))).insert(db.Text("VDD", *label_at))
    path = tmp_path / name
    layout.write(str(path))
    return path


def test_label_on_metal_counts(tmp_path):
    assert inspect.unlabelled(small_layout(tmp_path), ["VDD"]) == []


def test_label_beside_its_metal_does_not_count(tmp_path):
    assert inspect.unlabelled(small_layout(tmp_path, label_at=(300, 100)), ["VDD"]) == ["VDD"]


def test_label_on_a_non_metal_layer_does_not_count(tmp_path):
    assert inspect.unlabelled(small_layout(tmp_path, label_layer="NWell.text"), ["VDD"]) == ["VDD"]


def test_missing_ports_are_listed_in_their_order(tmp_path):
    assert inspect.unlabelled(small_layout(tmp_path), ["WL", "VDD", "BL"]) == ["WL", "BL"]


def test_one_nm_off_grid_is_caught(tmp_path):
    path = small_layout(tmp_path, box_at=(0, 0, 201, 200))
    assert len(inspect.off_grid(path)) == 1


def test_off_grid_label_is_caught(tmp_path):
    assert len(inspect.off_grid(small_layout(tmp_path, label_at=(102, 100)))) == 1


def test_on_grid_case_is_clean(tmp_path):
    assert inspect.off_grid(small_layout(tmp_path, box_at=(0, 0, 205, 200))) == []


def test_missing_layout_fails(tmp_path):
    with pytest.raises(inspect.LayoutError, match="no layout"):
        inspect.metal_labels(tmp_path / "absent.gds")


def test_garbled_layout_fails(tmp_path):
    path = tmp_path / "garbled.gds"
    path.write_bytes(b"\x00\x06\x00\x02\x00\x07 not a layout")
    with pytest.raises(inspect.LayoutError):
        inspect.off_grid(path)
