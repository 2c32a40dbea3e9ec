from __future__ import annotations

import sys
from pathlib import Path

import klayout.db as db
import klayout.lay as lay

from wolcellkit import kit
from wolcellkit.layout import inspect

GDS = Path("build/gds")
OUT = Path("build/png")
LONG_SIDE = 800
MARGIN = 0.05  # of the long side, on every edge
PNG_SIGNATURE = b"\x89PNG\r\n\x1a\n"


class PictureError(RuntimeError):
    """A layout cannot be drawn to a picture."""


def layer_table() -> Path:
    path = kit.kit_path() / kit.LAYER_TABLE
    if not path.is_file():
        raise PictureError(f"the kit's layer table {kit.LAYER_TABLE} is missing under {kit.kit_path()}")
    return path


def frame(box: db.DBox) -> tuple[db.DBox, int, int]:
    margin = MARGIN * max(box.width(), box.height())
    framed = box.enlarged(margin, margin)
    scale = LONG_SIDE / max(framed.width(), framed.height())
    return framed, max(1, round(framed.width() * scale)), max(1, round(framed.height() * scale))


def render(gds: str | Path, png: str | Path) -> tuple[int, int]:
    gds, png = Path(gds), Path(png)

    # a failed render must not leave the last good picture standing in its place
    png.unlink(missing_ok=True)

    _, top = inspect.read(gds)
    if top.bbox().empty():
        raise PictureError(f"{gds} holds no shapes")
    properties = layer_table()

    view = lay.LayoutView()
    view.set_config("grid-visible", "false")
    view.set_config("grid-show-ruler", "false")
    try:
        index = view.load_layout(str(gds), True)
        view.load_layer_props(str(properties), index, True)
    except RuntimeError as error:
        raise PictureError(f"{gds}: {error}") from error
    view.max_hier()
    view.zoom_fit()

    box, width, height = frame(top.dbbox())
    pixels = view.get_pixels_with_options(width, height, 0, 0, 0, box)

    # shapes only on layers that the layer table hides draw nothing
    blank = lay.PixelBuffer(width, height)
    blank.fill(pixels.pixel(0, 0))
    if pixels == blank:
        raise PictureError(f"{gds} draws nothing visible with the kit's layer table")

    png.parent.mkdir(parents=True, exist_ok=True)
    pixels.write_png(str(png))
    with png.open("rb") as handle:
        if handle.read(len(PNG_SIGNATURE)) != PNG_SIGNATURE:
            png.unlink()
            raise PictureError(f"{png} was not written as a PNG")
    return width, height


def main(argv: list[str]) -> int:
    sources = [Path(name) for name in argv] or sorted(GDS.glob("*.gds"))
    if not sources:
        print(f"pictures: no GDS in {GDS}; run make layouts first", file=sys.stderr)
        return 1
    try:
        layer_table()
    except (PictureError, kit.KitError) as error:
        print(f"pictures: {error}", file=sys.stderr)
        return 1

    failed = 0
    for gds in sources:
        png = OUT / f"{gds.stem}.png"
        try:
            width, height = render(gds, png)
        except (PictureError, inspect.LayoutError, kit.KitError) as error:
            print(f"pictures: {error}", file=sys.stderr)
            failed += 1
            continue
        print(f"wrote {png}: {width} x {height} px")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
