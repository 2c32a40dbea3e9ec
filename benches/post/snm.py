"""Post script of the snm bench: the four curve files of one run to hold_mv, read_mv, hold6t_mv and
read6t_mv. Run by signoff in the project's root after each run of benches/snm.sp."""

import sys

from wolcellkit.measure.environment import run_folder, supply
from wolcellkit.measure.snm import SnmError, butterfly, millivolts, read_curves, shared_sweep


def main() -> int:
    folder = run_folder()
    lines = []
    try:
        vdd = supply(SnmError)
        for mode in ("hold", "read"):
            name_q, name_qb = f"{mode}_q.dat", f"{mode}_qb.dat"
            forced_q, forced_qb = read_curves(folder / name_q), read_curves(folder / name_qb)
            if len(forced_q) != 3 or len(forced_qb) != 3:
                raise SnmError(f"{mode}: each curve file must hold the sweep, the 8T's value and the 6T's")
            shared_sweep({name_q: forced_q[0], name_qb: forced_qb[0]}, vdd)
            sweep_q, qb8, qb6 = forced_q
            sweep_qb, q8, q6 = forced_qb
            for suffix, cell, qb, q in (("", "8T", qb8, q8), ("6t", "6T", qb6, q6)):
                found = butterfly((sweep_q, qb), (sweep_qb, q), vdd,
                                  names=(f"{name_q} ({cell})", f"{name_qb} ({cell})"))
                lobes = " ".join(f"{millivolts(lobe):.1f}" for lobe in found.lobes)
                lines += [f"{mode}{suffix} lobes: {lobes} mV", f"{mode}{suffix}_mv = {millivolts(found.snm):.1f}"]
    except SnmError as error:
        print(f"snm: {error}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
