import shutil
import struct
from pathlib import Path

import klayout.db as db
import pytest

from wolcellkit import kit
from wolcellkit.layout import inspect, pictures

CASES = Path(__file__).parent / "cases"


def small_layout(path: Path, width: int = 2000, height: int = 1000,
                 layers: tuple[str, ...] = ("Activ.drawing", "Metal1.drawing")) -> Path:
    layout = db.Layout()
    layout.dbu = kit.DBU_UM
    top = layout.create_cell("case")
    for name in layers:
        top.shapes(layout.layer(*kit.layer(name))).insert(db.Box(0, 0, width, height))
    top.shapes(layout.layer(*kit.layer(layers[-1]))).insert(db.Box(100, 100, 300, 300))
    layout.write(str(path))
    return path


def png_size(path: Path) -> tuple[int, int]:
    data = path.read_bytes()
    assert data[:8] == pictures.PNG_SIGNATURE
    assert data[12:16] == b"IHDR"
    return struct.unpack(">II", data[16:24])


def fake_kit(monkeypatch, tmp_path: Path, layer_table: str | None) -> None:
    root = tmp_path / "pdk"
    (root / "ihp-sg13g2").mkdir(parents=True)
    if layer_table:
        target = root / "ihp-sg13g2" / kit.LAYER_TABLE
        target.parent.mkdir(parents=True)
        shutil.copy(CASES / layer_table, target)
    monkeypatch.setenv("PDK_ROOT", str(root))


# 2 um x 1 um framed by 0.1 um on every edge: 2.2 um x 1.2 um at 800 px on the long side
def test_wide_layout_renders(tmp_path):
    png = tmp_path / "wide.png"
    assert pictures.render(small_layout(tmp_path / "wide.gds"), png) == (800, 436)
    assert png_size(png) == (800, 436)


def test_tall_layout_renders(tmp_path):
    png = tmp_path / "tall.png"
    assert pictures.render(small_layout(tmp_path / "tall.gds", 1000, 2000), png) == (436, 800)
    assert png_size(png) == (436, 800)


def test_main_writes_into_build_png(tmp_path, monkeypatch):
    small_layout(tmp_path / "case.gds")
    monkeypatch.chdir(tmp_path)
    assert pictures.main(["case.gds"]) == 0
    assert png_size(tmp_path / "build/png/case.png") == (800, 436)


def test_missing_gds_fails(tmp_path, monkeypatch, capsys):
    with pytest.raises(inspect.LayoutError, match="no layout"):
        pictures.render(tmp_path / "absent.gds", tmp_path / "absent.png")
    monkeypatch.chdir(tmp_path)
    assert pictures.main(["absent.gds"]) == 1
    assert "no layout at absent.gds" in capsys.readouterr().err
    assert not (tmp_path / "build/png/absent.png").exists()


def test_no_gds_at_all_fails(tmp_path, monkeypatch, capsys):
    monkeypatch.chdir(tmp_path)
    assert pictures.main([]) == 1
    assert "no GDS in build/gds" in capsys.readouterr().err


def test_garbled_gds_fails(tmp_path, monkeypatch):
    gds = tmp_path / "garbled.gds"
    gds.write_bytes(b"\x00\x06\x00\x02\x00\x07 not a layout")
    with pytest.raises(inspect.LayoutError, match="cannot be read"):
        pictures.render(gds, tmp_path / "garbled.png")
    monkeypatch.chdir(tmp_path)
    assert pictures.main(["garbled.gds"]) == 1
    assert not (tmp_path / "build/png/garbled.png").exists()


def test_failed_render_removes_the_old_picture(tmp_path):
    png = tmp_path / "case.png"
    gds = small_layout(tmp_path / "case.gds")
    pictures.render(gds, png)
    gds.write_bytes(b"junk")
    with pytest.raises(inspect.LayoutError):
        pictures.render(gds, png)
    assert not png.exists()


def test_empty_layout_fails(tmp_path):
    layout = db.Layout()
    layout.create_cell("empty")
    gds = tmp_path / "empty.gds"
    layout.write(str(gds))
    with pytest.raises(pictures.PictureError, match="holds no shapes"):
        pictures.render(gds, tmp_path / "empty.png")
    assert not (tmp_path / "empty.png").exists()


def test_layout_on_hidden_layers_only_fails(tmp_path):
    gds = small_layout(tmp_path / "hidden.gds", layers=("PolyRes.boundary",))
    with pytest.raises(pictures.PictureError, match="draws nothing visible"):
        pictures.render(gds, tmp_path / "hidden.png")
    assert not (tmp_path / "hidden.png").exists()


def test_missing_layer_table_fails(tmp_path, monkeypatch, capsys):
    gds = small_layout(tmp_path / "case.gds")
    fake_kit(monkeypatch, tmp_path, None)
    with pytest.raises(pictures.PictureError, match="sg13g2.lyp is missing"):
        pictures.render(gds, tmp_path / "case.png")
    monkeypatch.chdir(tmp_path)
    assert pictures.main(["case.gds"]) == 1
    assert "sg13g2.lyp is missing" in capsys.readouterr().err


def test_garbled_layer_table_fails(tmp_path, monkeypatch):
    gds = small_layout(tmp_path / "case.gds")
    fake_kit(monkeypatch, tmp_path, "garbled_layers.lyp")
    with pytest.raises(pictures.PictureError, match="XML"):
        pictures.render(gds, tmp_path / "case.png")
    assert not (tmp_path / "case.png").exists()

