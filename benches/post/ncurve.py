"""Post script of the ncurve bench: the N-curve files of one run to svnm_mv, sinm_ua, wtv_mv and
wti_ua of the 8T, and the same figures of the 6T with the suffix 6t. Run by signoff in the
project's root after each run of benches/ncurve.sp."""

import math
import os
import sys
from pathlib import Path

from wolcellkit.measure.ncurve import FewCrossings, NCurveError, ncurve, read_curve

CELLS = (("8T", "", "ncurve8.dat"), ("6T", "6t", "ncurve6.dat"))


def supply() -> float:
    text = os.environ.get("SIGNOFF_VDD", "")
    try:
        vdd = float(text)
    except ValueError:
        raise NCurveError(f"SIGNOFF_VDD is {text!r}, not a supply voltage") from None
    if not (math.isfinite(vdd) and vdd > 0):
        raise NCurveError(f"SIGNOFF_VDD is {text!r}, not a supply voltage")
    return vdd


def main() -> int:
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    lines = []
    try:
        vdd = supply()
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
