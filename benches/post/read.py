import sys

from wolcellkit.measure.environment import run_folder
from wolcellkit.measure.read import (BenchError, LostValue, check_stored, drawn, microamperes, millivolts,
                                     read_point, read_table, slope_current)

# suffix, name, stored value, read bitline's source and capacitor, the bitline, storage nodes
CELLS = (
    ("", "sram8t", 1, "vblb8#branch", "cblb8", "v(blb8)", "v(x8.q)", "v(x8.qb)"),
    ("6t", "sram6t", 0, "vbl6#branch", "cbl6", "v(bl6)", "v(x6.q)", "v(x6.qb)"),
)
OP_NAMES = ("v(vdd)",) + tuple(name for cell in CELLS for name in (cell[3], cell[4], cell[6], cell[7]))
TRAN_NAMES = ("time",) + tuple(name for cell in CELLS for name in (cell[5], cell[6], cell[7]))


def main() -> int:
    folder = run_folder()
    try:
        point = read_point(folder / "read_op.dat", OP_NAMES)
        wave = read_table(folder / "read_tran.dat", TRAN_NAMES)
    except BenchError as error:
        print(f"read: {error}", file=sys.stderr)
        return 1
    vdd = point["v(vdd)"]

    for suffix, cell, value, source, capacitor, bitline, q, qb in CELLS:
        print(f"q{suffix}_mv = {millivolts(point[q]):.1f}")
        print(f"qb{suffix}_mv = {millivolts(point[qb]):.1f}")
        try:
            check_stored(cell, value, point[q], point[qb], vdd)
        except LostValue as error:
            print(f"read: {error} in the dc read, so icell{suffix}_ua is not printed")
        else:
            print(f"icell{suffix}_ua = {microamperes(drawn(point[source])):.2f}")

        try:
            check_stored(cell, value, wave[q], wave[qb], vdd)
            current = slope_current(wave["time"], wave[bitline], point[capacitor])
        except LostValue as error:
            print(f"read: {error} in the transient read, so icell{suffix}_slope_ua is not printed")
        except BenchError as error:
            print(f"read: {cell}: {error}, so icell{suffix}_slope_ua is not printed")
        else:
            print(f"icell{suffix}_slope_ua = {microamperes(current):.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
