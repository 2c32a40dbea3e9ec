import sys

from wolcellkit.measure.control import (ControlError, control_figures, largest_gap, measured, restored, waves,
                                        write_then_read)
from wolcellkit.measure.environment import run_folder, supply

# largest gap between the post script's figure and ngspice's meas of it
AGREE = 1e-12
CHECKED = ("pre", "restore", "sense", "wedge", "back")
PRINTED = ("pre", "lead", "restore", "wlag", "wedge", "close", "pcon", "drive", "overlap", "sense", "cycle", "back")


def main() -> int:
    folder = run_folder()
    try:
        vdd = supply(ControlError)
        table = waves(folder / "control.dat")
        figures, errors = control_figures(table, vdd)

        # BL0 back at 90 % of vdd in the write cycle, from CLK, for the cross-check of the restores
        write, _ = write_then_read(table, vdd)
        back = restored(table, ["v(bl0)"], vdd, write.start, write.end)
        if back is None:
            raise ControlError("BL0 never falls below 90 % of vdd in the write cycle, so the write drove nothing")
        figures["back"] = back - write.start

        ngspice = measured(folder / "run.log", [f"meas_{name}" for name in CHECKED])
        gap = largest_gap(figures, ngspice, CHECKED, AGREE)
    except ControlError as error:
        print(f"control: {error}", file=sys.stderr)
        return 1

    for name in PRINTED:
        print(f"{name}_ps = {figures[name] * 1e12:.1f}")
    print(f"hold_errors = {len(errors)}")
    print(f"meas_gap_ps = {gap * 1e12:.3f}")
    for error in errors:
        print(f"control: {error}", file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main())
