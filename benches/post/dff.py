import sys

from wolcellkit.measure.delay import DelayError, picoseconds
from wolcellkit.measure.environment import run_folder, supply
from wolcellkit.measure.flipflop import check_plan, meas_gap, measure, measured_by_ngspice, read_runs

PRINTED = ("clk_to_q", "clk_to_q_rise", "clk_to_q_fall", "setup", "setup_rise", "setup_fall", "hold", "hold_rise",
           "hold_fall")


def main() -> int:
    folder = run_folder()
    try:
        vdd = supply(DelayError)
        runs = read_runs(folder / "dff.dat")
        check_plan(runs)
        figures = measure(runs, vdd)
        ngspice = measured_by_ngspice(folder / "run.log")
        gap = meas_gap(figures, ngspice)
    except DelayError as error:
        print(f"dff: {error}", file=sys.stderr)
        return 1

    for name in PRINTED:
        print(f"{name}_ps = {picoseconds(figures[name]):.1f}")
    for side, value in ngspice.items():
        print(f"meas_clk_to_q_{side}_ps = {picoseconds(value):.1f}")
    print(f"meas_gap_ps = {gap * 1e12:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
