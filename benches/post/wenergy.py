import sys

from wolcellkit.measure.energy import (EnergyError, capacitor_check, check_closed, check_state, delivered, edge, error_pct,
                                       largest_error, least, least_saving, logged, require, saving_pct,
                                       sink_capacitance, waves, write_window)
from wolcellkit.measure.environment import run_folder, supply

# each write's window opens this long before its precharge turns off
LEAD = 100e-12
# the deck starts its bitline sinks this long after the last precharge-off
SINK_DELAY = 100e-12
# the row lines serve a word of this many bits
BITS = 8
LOGGED = ("sinkcurrent", "sinkwindow", "capacitor")

# write, driven bitline, value held before it: write 0 drives BL low and flips the cell from 1 to 0
WRITES = ((0, "bl", 1), (1, "blb", 0))
LINES = ("bl", "blb")

CELLS = {
    "8": {
        "column": ("cell8", "hold8", "pre8", "gates8", "drv8", "pc8bl", "pc8blb", "d08in", "d18in"),
        "row": ("roww8", "rowwb8", "rowwl8", "rowr8", "w8in", "wb8in", "wl8in", "r8in"),
        "lines": {"w": ("roww8", "w8in"), "wb": ("rowwb8", "wb8in"), "wl": ("rowwl8", "wl8in"),
                  "r": ("rowr8", "r8in")},
        "accesses": ("v(wl8)", "v(r8)"),
    },
    "6": {
        "column": ("cell6", "hold6", "pre6", "gates6", "drv6", "pc6bl", "pc6blb", "d06in", "d16in"),
        "row": ("row6", "wl6in"),
        "lines": {"wl6t": ("row6", "wl6in")},
        "accesses": ("v(wl6)",),
    },
}


def inputs(cell: str) -> tuple[str, ...]:
    return tuple(f"v(pc{cell}{line})" for line in LINES)


def bitlines(cell: str) -> tuple[str, ...]:
    return tuple(f"v({line}{cell})" for line in LINES)


def nodes(cell: str) -> tuple[str, str]:
    return f"v(x{cell}.q)", f"v(x{cell}.qb)"


def needed() -> list[str]:
    names = ["v(cvin)", "v(cv)", "v(cvpre)", "i(vcvpre)"]
    for cell, parts in CELLS.items():
        names += [*inputs(cell), *bitlines(cell), *nodes(cell), *parts["accesses"]]
        for source in parts["column"] + parts["row"]:
            names += [f"v({source})", f"i(v{source})"]
    return names


def windows(table, cell: str, vdd: float) -> list:
    found, after = [], float(table["time"][0])
    for _, driven, _ in WRITES:
        window = write_window(table, f"v(pc{cell}{driven})", inputs(cell), bitlines(cell), vdd, after, LEAD)
        found.append(window)
        after = window.end
    return found


def measure_write(table, cell: str, write: int, window, vdd: float) -> dict[str, float]:
    parts = CELLS[cell]
    q, qb = nodes(cell)
    old = WRITES[write][2]
    check_state(table, q, qb, old, window.start, vdd, f"{cell}T write {write}, before its window")
    check_state(table, q, qb, 1 - old, window.end, vdd, f"{cell}T write {write}, at its window's end")

    energy = {source: delivered(table, source, window.start, window.end) for source in parts["column"] + parts["row"]}
    column_part = sum(energy[source] for source in parts["column"])
    row_part = sum(energy[source] for source in parts["row"]) / BITS
    name = f"{cell}t{write}"
    figures = {f"e{name}": column_part + row_part, f"col{name}": column_part, f"row{name}": row_part,
               f"cell{name}": energy[f"cell{cell}"], f"bitline{name}": energy[f"pre{cell}"]}
    for line, sources in parts["lines"].items():
        figures[f"rowline_{line}{write}"] = sum(energy[source] for source in sources)
    return figures


def bitline_hand(table, cell: str, window, capacitance: dict[str, float], vdd: float) -> float:
    """C x vdd x dV of both bitlines, dV from vdd down to the line's least voltage in the window."""
    return vdd * sum(capacitance[f"{line}{cell}"] * (vdd - least(table, f"v({line}{cell})", window.start, window.end))
                     for line in LINES)


def femto(value: float) -> str:
    return f"{value * 1e15:.2f}"


def energy_lines(joules: dict[str, float]) -> list[tuple[str, str]]:
    """Every energy figure measured, then the savings of the writes measured in both cells."""
    names = [f"{kind}{cell}t{write}" for kind in ("e", "col", "row", "cell", "bitline") for cell in CELLS
             for write in (0, 1)]
    names += [f"rowline_{line}{write}" for parts in CELLS.values() for line in parts["lines"] for write in (0, 1)]
    lines = [(f"{name}_fj", femto(joules[name])) for name in names if name in joules]
    pairs = {write: (joules[f"e8t{write}"], joules[f"e6t{write}"]) for write in (0, 1)
             if f"e8t{write}" in joules and f"e6t{write}" in joules}
    lines += [(f"saving{write}_pct", f"{saving_pct(*pair):.2f}") for write, pair in pairs.items()]
    if len(pairs) == 2:
        lines.append(("saving_pct", f"{least_saving(pairs.values()):.2f}"))
    return lines


def main() -> int:
    folder = run_folder()
    failures = []
    try:
        vdd = supply(EnergyError)
        table = waves(folder / "wenergy.dat")
        require(table, needed())
        printed = logged(folder / "run.log", LOGGED)
        start = float(table["time"][0])

        # each write that flipped its cell
        found = {cell: windows(table, cell, vdd) for cell in CELLS}
        joules = {}
        for cell, cell_windows in found.items():
            for write, window in enumerate(cell_windows):
                try:
                    joules |= measure_write(table, cell, write, window, vdd)
                except EnergyError as failure:
                    failures.append((f"{cell}T write {write}", str(failure)))

        # capacitor charged from 0 V through the precharge device alone
        charged = edge(table, "v(cvin)", vdd / 2, "rise", start) - LEAD
        cv2, cv2_hand = capacitor_check(table, "cvpre", "v(cv)", printed["capacitor"], vdd, charged)
        cv2_error = error_pct(cv2, cv2_hand)

        # bitline capacitance from the sinks after the last precharge-off, then each write's check
        capacitance, checks = {}, {}
        for cell, (_, second) in found.items():
            ramp = max(edge(table, name, vdd / 2, "fall", second.returned) for name in inputs(cell))
            sinking = ramp + SINK_DELAY
            check_closed(table, CELLS[cell]["accesses"], sinking, sinking + printed["sinkwindow"], vdd)
            for line in LINES:
                capacitance[f"{line}{cell}"] = sink_capacitance(table, f"v({line}{cell})", printed["sinkcurrent"],
                                                                vdd, ramp, sinking, sinking + printed["sinkwindow"])
            for write, window in enumerate(found[cell]):
                name = f"{cell}t{write}"
                if f"bitline{name}" not in joules:
                    continue
                checks[name] = (joules[f"bitline{name}"], bitline_hand(table, cell, window, capacitance, vdd))

        lines = energy_lines(joules)
        lines += [("cv2_fj", femto(cv2)), ("cv2_hand_fj", femto(cv2_hand)), ("cv2_error_pct", f"{cv2_error:.3f}")]
        lines += [(f"c{name}t_ff", femto(value)) for name, value in capacitance.items()]
        lines += [(f"bitline_hand{name}_fj", femto(hand)) for name, (_, hand) in checks.items()]
        lines += [(f"bitline_error{name}_pct", f"{error_pct(*pair):.2f}") for name, pair in checks.items()]
        if len(checks) == 4:
            lines.append(("bitline_error_pct", f"{largest_error(checks.values()):.2f}"))
    except EnergyError as error:
        print(f"wenergy: {error}", file=sys.stderr)
        return 1

    for name, value in lines:
        print(f"{name} = {value}")
    for what, failure in failures:
        print(f"wenergy: {failure}", file=sys.stderr)
    if failures:
        print(f"wenergy: no energy printed for {', '.join(what for what, _ in failures)}, and neither the savings "
              f"nor the bitline check that need it; the lines above give each reason", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
