import sys

from wolcellkit.measure.control import ControlError, largest_gap, measured
from wolcellkit.measure.delay import DelayError, picoseconds
from wolcellkit.measure.environment import run_folder, supply
from wolcellkit.measure.readout import (COLUMNS, ReadoutError, check_estimate, check_start, decision, errors, estimate,
                                        events, hold, read_run)

# largest gap between the post script's figure and ngspice's meas of it
AGREE = 1e-12
CHECKED = ("decision", "margin")


def main() -> int:
    folder = run_folder()
    try:
        vdd = supply(ReadoutError)
        waves = read_run(folder / "readout.dat")
        timing = events(waves, vdd)
        for value in COLUMNS:
            check_start(waves, value, timing, vdd)
        wrong = errors(waves, timing.latch, vdd)
        held = hold(waves, timing.latch, vdd)
        found = decision(waves, timing, vdd)
        hand = estimate(waves, found)
        ratio = check_estimate(found.time, hand.time)

        ours = {"decision": found.time, "margin": found.margin}
        gap = largest_gap(ours, measured(folder / "run.log", [f"meas_{name}" for name in CHECKED]), CHECKED, AGREE)
    except (DelayError, ControlError) as error:
        print(f"readout: {error}", file=sys.stderr)
        return 1

    print(f"decision_ps = {picoseconds(found.time):.1f}")
    print(f"margin_ps = {picoseconds(found.margin):.1f}")
    print(f"sense_ps = {picoseconds(timing.latch - timing.read):.1f}")
    print(f"errors = {wrong}")
    print(f"hold_mv = {held * 1000:.1f}")
    print(f"cblb_ff = {hand.capacitance * 1e15:.2f}")
    print(f"iread_ua = {hand.current * 1e6:.2f}")
    print(f"decision_swing_mv = {hand.swing * 1000:.1f}")
    print(f"decision_hand_ps = {picoseconds(hand.time):.1f}")
    print(f"decision_ratio = {ratio:.3f}")
    print(f"meas_gap_ps = {gap * 1e12:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
