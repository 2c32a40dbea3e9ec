import sys

from wolcellkit.measure.control import ControlError, largest_gap, measured, precharge_figures, waves
from wolcellkit.measure.environment import run_folder, supply

# largest gap between the post script's restore and ngspice's meas of it
AGREE = 1e-12
CHECKED = ("restore0", "restore1")


def main() -> int:
    folder = run_folder()
    try:
        vdd = supply(ControlError)
        figures = precharge_figures(waves(folder / "precharge.dat"), vdd)
        ngspice = measured(folder / "run.log", [f"meas_{name}" for name in CHECKED])
        gap = largest_gap(figures, ngspice, CHECKED, AGREE)
    except ControlError as error:
        print(f"precharge: {error}", file=sys.stderr)
        return 1

    for name in ("restore", "restore0", "restore1"):
        print(f"{name}_ps = {figures[name] * 1e12:.1f}")
    print(f"equal_mv = {figures['equal'] * 1e3:.1f}")
    print(f"cbl_ff = {figures['cbl'] * 1e15:.2f}")
    print(f"cblb_ff = {figures['cblb'] * 1e15:.2f}")
    for write in (0, 1):
        print(f"charge{write}_fc = {figures[f'charge{write}'] * 1e15:.3f}")
        print(f"hand{write}_fc = {figures[f'hand{write}'] * 1e15:.3f}")
    print(f"charge_error_pct = {figures['charge_error']:.2f}")
    print(f"meas_gap_ps = {gap * 1e12:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
