import sys

from wolcellkit.measure.environment import run_folder
from wolcellkit.measure.leakage import current_sum, nanoamperes, worse
from wolcellkit.measure.read import BenchError, LostValue, check_stored, drawn, read_point

# suffix, cell, instance prefix, lines held at vdd
CELLS = (("", "sram8t", "8", ("dd", "bl", "blb", "w")), ("6t", "sram6t", "6", ("dd", "bl", "blb")))
VALUES = (1, 0)
LOW_LINES = ("wb", "wl", "r")


def supplies(prefix: str, value: int, lines: tuple[str, ...]) -> tuple[str, ...]:
    return tuple(f"v{line}{prefix}q{value}#branch" for line in lines)


def storage(prefix: str, value: int) -> tuple[str, str]:
    return f"v(x{prefix}q{value}.q)", f"v(x{prefix}q{value}.qb)"


OP_NAMES = ("v(vdd8q1)",) + tuple(name for _, _, prefix, lines in CELLS for value in VALUES
                                    for name in supplies(prefix, value, lines) + storage(prefix, value))
LOW_NAMES = tuple(f"v{line}8q{value}#branch" for value in VALUES for line in LOW_LINES)
INNER_NAMES = tuple(f"v(x8q{value}.{node})" for value in VALUES for node in ("a", "b"))


def main() -> int:
    folder = run_folder()
    try:
        point = read_point(folder / "leakage_op.dat", OP_NAMES + LOW_NAMES + INNER_NAMES)
    except BenchError as error:
        print(f"leakage: {error}", file=sys.stderr)
        return 1
    vdd = point["v(vdd8q1)"]

    # hold current of each stored value, then the worse
    for suffix, cell, prefix, lines in CELLS:
        found = {}
        for value in VALUES:
            q, qb = storage(prefix, value)
            try:
                check_stored(cell, value, point[q], point[qb], vdd)
            except LostValue as error:
                print(f"leakage: {error} in hold, so its figures are not printed")
                continue
            found[value] = current_sum(point, supplies(prefix, value, lines))
            print(f"ileak{suffix}_q{value}_na = {nanoamperes(found[value]):.6f}")
        if len(found) < len(VALUES):
            print(f"leakage: ileak{suffix}_na is not printed")
            continue
        value, current = worse(found)
        if nanoamperes(found[0]) == nanoamperes(found[1]):
            print(f"leakage: {cell} leaks the same storing 1 and 0")
        else:
            print(f"leakage: {cell} leaks more storing {value}")
        print(f"ileak{suffix}_na = {nanoamperes(current):.6f}")

    # the lines at 0 V draw nothing from vdd, so they are printed but not added
    for value in VALUES:
        low = ", ".join(f"{line.upper()} {drawn(point[f'v{line}8q{value}#branch']) * 1e12:.2f} pA"
                        for line in LOW_LINES)
        inner = ", ".join(f"{node} {point[f'v(x8q{value}.{node})'] * 1000:.1f} mV" for node in ("a", "b"))
        print(f"leakage: sram8t storing {value}, W {drawn(point[f'vw8q{value}#branch']) * 1e12:.2f} pA of it; "
              f"drawn from the lines at 0 V: {low}; inner nodes {inner}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
