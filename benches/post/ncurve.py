"""Post script of the ncurve bench: the N-curve files of one run to SVNM, SINM, WTV and WTI at each
storage node of the 8T, the 6T and the 8T with its feedback cut, the worse node of the first two,
and the agreement of the 6T's two nodes. Run by signoff in the project's root after each run of
benches/ncurve.sp."""

import sys

from wolcellkit.measure.environment import run_folder, supply
from wolcellkit.measure.ncurve import FewCrossings, NCurveError, ncurve, read_curve, side_difference, worse

# cell, figure suffix, file stem, and whether the worse node is printed
CELLS = (("8T", "", "ncurve8", True), ("6T", "6t", "ncurve6", True), ("8T, feedback cut", "_cut", "ncurve8cut", False))
SIDES = (("q", "Q"), ("qb", "QB"))
UNITS = {"svnm": ("mv", 1e3, 1), "sinm": ("ua", 1e6, 2), "wtv": ("mv", 1e3, 1), "wti": ("ua", 1e6, 2)}


def name(figure: str, suffix: str, side: str = "") -> str:
    return f"{figure}{suffix}{'_' + side if side else ''}_{UNITS[figure][0]}"


def listed(names: list[str]) -> str:
    return ", ".join(names[:-1]) + " and " + names[-1]


def printed(figures: dict[str, float], suffix: str, side: str = "") -> list[str]:
    return [f"{name(figure, suffix, side)} = {value * UNITS[figure][1]:.{UNITS[figure][2]}f}"
            for figure, value in figures.items()]


def main() -> int:
    folder = run_folder()
    lines = []
    try:
        vdd = supply(NCurveError)
        curves = {(stem, side): read_curve(folder / f"{stem}_{side}.dat") for _, _, stem, _ in CELLS for side, _ in SIDES}

        for cell, suffix, stem, judged in CELLS:
            found = {}
            for side, node in SIDES:
                try:
                    found[side] = ncurve(*curves[stem, side], vdd, name=f"{stem}_{side}.dat ({cell}, {node} forced)")
                except FewCrossings as few:
                    # a cell that is monostable at this node: its rows fail, while the bench itself ran
                    unprinted = [name(figure, suffix, side) for figure in UNITS]
                    lines.append(f"{few}; {listed(unprinted)} are left unprinted")
                    continue
                a, b, c = (1000.0 * v for v in found[side].crossings)
                lines.append(f"{cell}, {node} forced, crossings: A {a:.1f} mV, B {b:.1f} mV, C {c:.1f} mV")
                lines += printed(found[side].figures(), suffix, side)
            if not judged:
                continue

            combined = [name(figure, suffix) for figure in UNITS] + (["sides6t_pct"] if suffix == "6t" else [])
            missing = [node for side, node in SIDES if side not in found]
            if missing:
                lines.append(f"{listed(combined)} are left unprinted, because the {cell}'s N-curve at "
                             f"{' and '.join(missing)} crosses zero fewer than three times")
                continue
            # the smaller of each figure, WTV and WTI too: the write_trip row holds WTV to a minimum,
            # although the paper counts a small WTV as an easy write
            lines += printed(worse(found["q"], found["qb"]), suffix)

            if suffix == "6t":
                try:
                    difference, figure = side_difference(found["q"], found["qb"])
                except NCurveError as error:
                    lines.append(f"6T nodes: {error}; sides6t_pct is left unprinted")
                    continue
                lines.append(f"6T nodes differ most in {figure.upper()}" if figure else "6T nodes give equal figures")
                lines.append(f"sides6t_pct = {100.0 * difference:.2f}")
    except NCurveError as error:
        print(f"ncurve: {error}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
