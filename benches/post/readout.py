import sys

from wolcellkit.measure.delay import DelayError, picoseconds
from wolcellkit.measure.environment import run_folder, supply
from wolcellkit.measure.readout import (COLUMNS, ReadoutError, check_estimate, check_start, decision, errors, estimate,
                                        events, hold, read_run)


def main() -> int:
    folder = run_folder()
    try:
        vdd = supply(ReadoutError)
        waves = read_run(folder / "readout.dat")
        timing = events(waves, vdd)
        for value in COLUMNS:
            check_start(waves, value, timing.sense, vdd)
        wrong = errors(waves, timing.latch, vdd)
        held = hold(waves, timing.latch, vdd)
        measured = decision(waves, timing, vdd)
        hand = estimate(waves, timing, measured, vdd)
        ratio = check_estimate(measured, hand.time)
    except DelayError as error:
        print(f"readout: {error}", file=sys.stderr)
        return 1

    print(f"decision_ps = {picoseconds(measured):.1f}")
    print(f"errors = {wrong}")
    print(f"hold_mv = {held * 1000:.1f}")
    print(f"cblb_ff = {hand.capacitance * 1e15:.2f}")
    print(f"iread_ua = {hand.current * 1e6:.2f}")
    print(f"decision_swing_mv = {hand.swing * 1000:.1f}")
    print(f"decision_hand_ps = {picoseconds(hand.time):.1f}")
    print(f"decision_ratio = {ratio:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
