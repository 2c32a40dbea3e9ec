"""Post script of the ncurve bench: the N-curve files of one run to svnm_mv, sinm_ua, wtv_mv and
wti_ua of the 8T, and the same figures of the 6T with the suffix 6t. Run by signoff in the
project's root after each run of benches/ncurve.sp."""

import sys

from wolcellkit.measure.environment import run_folder, supply
from wolcellkit.measure.ncurve import FewCrossings, NCurveError, ncurve, read_curve

CELLS = (("8T", "", "ncurve8.dat"), ("6T", "6t", "ncurve6.dat"))


def main() -> int:
    folder = run_folder()
    lines = []
    try:
        vdd = supply(NCurveError)
        curves = {cell: read_curve(folder / name) for cell, _, name in CELLS}
        for cell, suffix, name in CELLS:
            try:
                found = ncurve(*curves[cell], vdd, name=f"{name} ({cell})")
            except FewCrossings as few:
                # a monostable cell: its rows fail, while the bench itself ran
                lines.append(f"{few}; svnm{suffix}_mv, sinm{suffix}_ua, wtv{suffix}_mv and wti{suffix}_ua are left unprinted")
                continue
            a, b, c = (1000.0 * v for v in found.crossings)
            lines += [f"{cell} crossings: A {a:.1f} mV, B {b:.1f} mV, C {c:.1f} mV",
                      f"svnm{suffix}_mv = {1000.0 * found.svnm:.1f}",
                      f"sinm{suffix}_ua = {1e6 * found.sinm:.2f}",
                      f"wtv{suffix}_mv = {1000.0 * found.wtv:.1f}",
                      f"wti{suffix}_ua = {1e6 * found.wti:.2f}"]
    except NCurveError as error:
        print(f"ncurve: {error}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
