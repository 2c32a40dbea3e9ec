import re
import sys
from pathlib import Path

from wolcellkit.measure.environment import run_folder, supply
from wolcellkit.measure.delay import DelayError, crossing, picoseconds, read_waves, swing_delay, value_at, worse

# QB's level before a write is read this long ahead of its trigger, before its first control edge,
# because the falling W couples into QB; the deck's meas reads the same instants.
SETTLE = 100e-12
# largest gap between the post script's delay and ngspice's meas of it
AGREE = 1e-12
# a written node lies within this share of vdd of its rail
MARGIN = 0.2
MEASURE = re.compile(r"^\s*(meas_delay\w+)\s*=\s*([-+0-9.eE]+)")

CELLS = {
    "": {"trigger": "v(w)", "edge": "fall", "access": "v(wl)", "q": "v(x8.q)", "qb": "v(x8.qb)",
         "precharge": "v(pc8)", "bitlines": ("v(bl8)", "v(blb8)"), "name": "8T"},
    "6t": {"trigger": "v(wl6)", "edge": "rise", "access": "v(wl6)", "q": "v(x6.q)", "qb": "v(x6.qb)",
           "precharge": "v(pc6)", "bitlines": ("v(bl6)", "v(blb6)"), "name": "6T"},
}


class WriteFailed(Exception):
    pass


def column(waves, name):
    if name not in waves:
        raise DelayError(f"write.dat holds no column {name}")
    return waves[name]


def check_written(time, q, qb, value, when, vdd, what) -> float:
    """The written nodes' least distance from the wrong rail, as a share of vdd."""
    high, low = (qb, q) if value == 0 else (q, qb)
    high_v, low_v = value_at(time, high, when), value_at(time, low, when)
    if high_v < (1 - MARGIN) * vdd or low_v > MARGIN * vdd:
        q_v, qb_v = value_at(time, q, when), value_at(time, qb, when)
        raise WriteFailed(f"{what}: Q {q_v:.3f} V and QB {qb_v:.3f} V at {when * 1e12:.1f} ps, so the cell does not hold {value}")
    return min(high_v / vdd, 1 - low_v / vdd)


def measure_write(waves, cell, suffix, value, before, settled, vdd):
    time = waves["time"]
    trigger, access = column(waves, cell["trigger"]), column(waves, cell["access"])
    q, qb = column(waves, cell["q"]), column(waves, cell["qb"])
    figures = {}

    # from the opposite state, written as the accesses close and once settled
    check_written(time, q, qb, 1 - value, before, vdd, "before the write")
    triggered = crossing(time, trigger, vdd / 2, cell["edge"], before)
    opened = crossing(time, access, vdd / 2, "rise", before)
    closed = crossing(time, access, vdd / 2, "fall", opened)
    if suffix == "":
        restored = crossing(time, trigger, vdd / 2, "rise", triggered)
        if restored >= closed:
            raise WriteFailed(f"W returns at {restored * 1e12:.1f} ps, after the accesses close")
    written = check_written(time, q, qb, value, closed, vdd, "as the accesses close")
    check_written(time, q, qb, value, settled, vdd, "settled")

    swing = swing_delay(time, trigger, qb, trigger_level=vdd / 2, trigger_direction=cell["edge"], after=before,
                        direction="rise" if value == 0 else "fall", before=before, settled=settled)
    figures[f"delay{suffix}{value}"] = swing.delay
    figures[f"written{suffix}{value}"] = written
    if suffix == "":
        figures[f"access{value}"] = swing.target - opened
        figures[f"slack{value}"] = restored - swing.target

    # the driven bitline back to 90 % of vdd after the precharge turns on
    precharge, driven = column(waves, cell["precharge"]), column(waves, cell["bitlines"][value])
    turned_on = crossing(time, precharge, vdd / 2, "fall", opened)
    restore = swing_delay(time, precharge, driven, trigger_level=vdd / 2, trigger_direction="fall", after=opened,
                          direction="rise", before=turned_on, settled=settled)
    figures[f"precharge{suffix}{value}"] = restore.delay
    return figures


def measure_cell(waves, suffix, vdd, windows):
    cell = CELLS[suffix]
    figures, failures = {}, []
    for value, (before, settled) in enumerate(windows):
        what = f"{cell['name']} write {value}"
        try:
            found = measure_write(waves, cell, suffix, value, before, settled, vdd)
        except (WriteFailed, DelayError) as failure:
            failures.append(f"{what}: {failure}")
            continue
        figures |= found
    return figures, failures


def measured_by_ngspice(log: Path) -> dict[str, float]:
    if not log.is_file():
        raise DelayError(f"no simulator log {log}")
    found = {}
    for line in log.read_text(errors="replace").splitlines():
        match = MEASURE.match(line)
        if match:
            found[match.group(1).removeprefix("meas_")] = float(match.group(2))
    return found


def main() -> int:
    folder = run_folder()
    try:
        vdd = supply(DelayError)
        waves = read_waves(folder / "write.dat")
        time, w = waves["time"], column(waves, "v(w)")

        # windows: each write from just before its cut to just before the next one
        first = crossing(time, w, vdd / 2, "fall", time[0])
        second = crossing(time, w, vdd / 2, "fall", first)
        windows = ((first - SETTLE, second - SETTLE), (second - SETTLE, time[-1]))

        figures, failures = {}, []
        for suffix in CELLS:
            found, failed = measure_cell(waves, suffix, vdd, windows)
            figures |= found
            failures += failed
        for suffix in CELLS:
            for kind in ("delay", "precharge"):
                if f"{kind}{suffix}0" in figures and f"{kind}{suffix}1" in figures:
                    figures[f"{kind}{suffix}"] = worse(figures[f"{kind}{suffix}0"], figures[f"{kind}{suffix}1"])
        if "slack0" in figures and "slack1" in figures:
            figures["slack"] = min(figures["slack0"], figures["slack1"])

        # cross-check against the deck's meas of the same delays
        ngspice = measured_by_ngspice(folder / "run.log")
        gaps = {}
        for name in ("delay0", "delay1", "delay6t0", "delay6t1"):
            if name not in figures:
                continue
            if name not in ngspice:
                raise DelayError(f"the log holds no meas_{name}, so the cross-check cannot run")
            gaps[name] = abs(figures[name] - ngspice[name])
        for name, gap in gaps.items():
            if gap > AGREE:
                raise DelayError(f"{name} is {figures[name] * 1e12:.3f} ps by the post script and "
                                 f"{ngspice[name] * 1e12:.3f} ps by ngspice's meas_{name}, {gap * 1e12:.3f} ps apart "
                                 f"(at most {AGREE * 1e12:g} ps), so the run is void")

        for name in ("delay", "delay0", "delay1", "access0", "access1", "delay6t", "delay6t0", "delay6t1",
                     "precharge", "precharge6t"):
            if name in figures:
                print(f"{name}_ps = {picoseconds(figures[name]):.1f}")
        for name in ("slack0", "slack1", "slack"):
            if name in figures:
                print(f"restore_{name}_ps = {picoseconds(figures[name]):.1f}")
        for suffix in CELLS:
            shares = [figures[f"written{suffix}{value}"] for value in (0, 1) if f"written{suffix}{value}" in figures]
            if len(shares) == 2:
                print(f"written{suffix}_pct = {100 * min(shares):.1f}")
        for name in gaps:
            print(f"meas_{name}_ps = {picoseconds(ngspice[name]):.1f}")
        if gaps:
            print(f"meas_gap_ps = {max(gaps.values()) * 1e12:.3f}")
    except DelayError as error:
        print(f"write: {error}", file=sys.stderr)
        return 1
    for failure in failures:
        print(f"write: {failure}", file=sys.stderr)
    if failures:
        failed = ", ".join(failure.split(":")[0] for failure in failures)
        print(f"write: no delay printed for {failed}; the lines above give each reason", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
