"""Writes build/gds/CELL.gds for every cell from its generator.

Run from the project root: PYTHONPATH=src .venv/bin/python -m wolcellkit.layout.build [CELL ...]
"""

from __future__ import annotations

import sys
from pathlib import Path

from wolcellkit.layout.cells import periphery, prims, sram6t, sram8t, tiles

CELLS = {sram6t.NAME: sram6t.draw, sram8t.NAME: sram8t.draw}
CELLS.update({name: (lambda demo=demo: prims.draw(demo)) for name, demo in prims.CELLS.items()})
CELLS.update(tiles.CELLS)
CELLS.update(periphery.CELLS)
OUT = Path("build/gds")


def main(argv: list[str]) -> int:
    names = argv or list(CELLS)
    unknown = [name for name in names if name not in CELLS]
    if unknown:
        print(f"layouts: unknown cell {' '.join(unknown)}; known: {' '.join(CELLS)}", file=sys.stderr)
        return 2
    OUT.mkdir(parents=True, exist_ok=True)
    for name in names:
        canvas = CELLS[name]()
        path = OUT / f"{name}.gds"
        canvas.write(str(path))
        x0, y0, x1, y1 = canvas.bbox_um()
        print(f"wrote {path}: {x1 - x0:.3f} um x {y1 - y0:.3f} um")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
