"""Post script of the snm bench: the four curve files of one run to hold_mv, read_mv, hold6t_mv and
read6t_mv. Run by signoff in the project's root after each run of benches/snm.sp."""

import os
import sys
from pathlib import Path

from wolcellkit.measure.snm import SnmError, butterfly, millivolts, read_curves


def main() -> int:
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        for mode in ("hold", "read"):
            forced_q, forced_qb = read_curves(folder / f"{mode}_q.dat"), read_curves(folder / f"{mode}_qb.dat")
            if len(forced_q) != 3 or len(forced_qb) != 3:
                raise SnmError(f"{mode}: each curve file must hold the sweep, the 8T's value and the 6T's")
            sweep_q, qb8, qb6 = forced_q
            sweep_qb, q8, q6 = forced_qb
            for suffix, forced_q, forced_qb in (("", qb8, q8), ("6t", qb6, q6)):
                found = butterfly((sweep_q, forced_q), (sweep_qb, forced_qb))
                lobes = " ".join(f"{millivolts(lobe):.1f}" for lobe in found.lobes)
                print(f"{mode}{suffix} lobes: {lobes} mV")
                print(f"{mode}{suffix}_mv = {millivolts(found.snm):.1f}")
    except SnmError as error:
        print(f"snm: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
