"""Butterfly SNM of wolcellkit.measure.snm on ideal inverters, on the curves of a real run against a
brute-force square search, the curves and sweeps it refuses, and the curve files it reads."""

import subprocess
from pathlib import Path

import numpy as np
import pytest
from scipy import ndimage

import postrun
from wolcellkit.measure.snm import RISE_LIMIT, SnmError, butterfly, check_reach, crossing_points, millivolts, read_curves

VDD = 1.2
SWEEP = np.round(np.arange(701) * 0.002 - 0.1, 6)

# decimated tt curves of `signoff sim signoff/wolcellkit.toml snm --corner tt` at commit d62d858,
# written by tests/cases/snm_tt/make_fixture.py
RUN = Path("tests/cases/snm_tt")


def inverter(threshold: float, low: float = 0.0, high: float = VDD) -> tuple[np.ndarray, np.ndarray]:
    """An ideal inverter on the bench's sweep: the threshold is held twice, so the step is vertical."""
    before, after = SWEEP[SWEEP < threshold], SWEEP[SWEEP > threshold]
    sweep = np.concatenate([before, [threshold, threshold], after])
    output = np.concatenate([np.full(len(before) + 1, high), np.full(len(after) + 1, low)])
    return sweep, output


def smooth(threshold: float, low: float = 0.0) -> tuple[np.ndarray, np.ndarray]:
    return SWEEP, low + (VDD - low) / (1.0 + np.exp((SWEEP - threshold) / 0.03))


def write(path: Path, *columns: np.ndarray) -> Path:
    np.savetxt(path, np.column_stack(columns))
    return path


def bumped(height: float, at: float, width: float = 0.03) -> tuple[np.ndarray, np.ndarray]:
    sweep, output = smooth(0.6)
    return sweep, output + np.where(np.abs(sweep - at) <= width / 2, height, 0.0)


def post_script(folder: Path, **environment: str) -> subprocess.CompletedProcess:
    return postrun.run("snm", folder, **environment)


def run_folder(folder: Path) -> Path:
    for name in ("hold_q.dat", "hold_qb.dat", "read_q.dat", "read_qb.dat"):
        (folder / name).write_text((RUN / name).read_text())
    return folder


# brute force

def largest_square(inside: np.ndarray) -> int:
    """Side in grid steps of the largest all-true square, by the classic dynamic program row by row."""
    best = 0
    up = np.zeros(inside.shape[1], dtype=int)
    corner = np.zeros(inside.shape[1], dtype=int)
    columns = np.arange(inside.shape[1])
    for row in inside:
        up = np.where(row, up + 1, 0)
        left = np.where(row, columns - np.maximum.accumulate(np.where(row, -1, columns)), 0)
        corner = np.minimum(np.minimum(up, left), np.concatenate([[0], corner[:-1]]) + 1)
        best = max(best, int(corner.max()))
    return best


def brute_force(forced_q, forced_qb, step: float = 0.0005) -> tuple[float, float]:
    """Both lobes in butterfly's order, rasterised on the sweep's square: above QB(Q) and left of Q(QB)
    (Q high), then below and right (Q low). A lobe is a region that does not reach the sweep's edge."""
    grid = np.arange(SWEEP[0], SWEEP[-1] + step / 2, step)
    qb_of_q = np.interp(grid, *forced_q)
    q_of_qb = np.interp(grid, *forced_qb)
    below = grid[:, None] <= qb_of_q[None, :]
    right = grid[None, :] >= q_of_qb[:, None]

    lobes = []
    for region in (~below & ~right, below & right):
        labels, _ = ndimage.label(region)
        edge = np.unique(np.concatenate([labels[0], labels[-1], labels[:, 0], labels[:, -1]]))
        closed = region & ~np.isin(labels, edge)
        # k grid points in a row span k - 1 steps
        lobes.append(max(largest_square(closed) - 1, 0) * step)
    return lobes[0], lobes[1]


def run_curves(mode: str, cell: str):
    sweep_q, qb8, qb6 = read_curves(RUN / f"{mode}_q.dat")
    sweep_qb, q8, q6 = read_curves(RUN / f"{mode}_qb.dat")
    if cell == "sram8t":
        return (sweep_q, qb8), (sweep_qb, q8)
    return (sweep_q, qb6), (sweep_qb, q6)


# hand calculation and limits

def test_ideal_inverters_match_the_hand_calculation():
    # Q's inverter switches at 0.5 V and QB's at 0.7 V. The upper-left lobe is the box 0 < Q < 0.5,
    # 0.7 < QB < 1.2, whose largest square is 0.5 V. The lower-right lobe is 0.5 < Q < 1.2,
    # 0 < QB < 0.7, a 0.7 V square. The SNM is the smaller, 0.5 V.
    found = butterfly(inverter(0.5), inverter(0.7), VDD)
    assert found.lobes == pytest.approx((0.7, 0.5), abs=1e-3)
    assert found.snm == pytest.approx(0.5, abs=1e-3)
    assert found.crossings == 3


@pytest.mark.parametrize("q_step, qb_step, lobes", [(0.5, 0.7, (0.7, 0.5)), (0.7, 0.5, (0.5, 0.7))])
def test_unequal_lobes_report_the_smaller_in_both_orders(q_step, qb_step, lobes):
    found = butterfly(inverter(q_step), inverter(qb_step), VDD)
    assert found.lobes == pytest.approx(lobes, abs=1e-3)
    assert found.snm == pytest.approx(0.5, abs=1e-3)


@pytest.mark.parametrize("snm_mv, limit_mv", [(301, 300), (299, 300), (151, 150), (149, 150)])
def test_case_just_past_the_limit(snm_mv, limit_mv):
    # the upper-left lobe is the smaller one: Q's step sets it, and QB's step leaves it square
    threshold = snm_mv / 1000
    found = butterfly(inverter(threshold), inverter(VDD - threshold), VDD)
    assert found.snm == pytest.approx(threshold, abs=1e-3)
    assert (millivolts(found.snm) >= limit_mv) == (snm_mv > limit_mv)


# closed lobes and no crossing

@pytest.mark.parametrize("forced_q, forced_qb, lobes", [
    (inverter(0.5), inverter(0.7, low=0.5), (0.7, 0.0)),
    (inverter(0.5, low=0.55), inverter(0.55), (0.0, 0.5))], ids=["upper_left", "lower_right"])
def test_lobe_pinched_shut_counts_zero(forced_q, forced_qb, lobes):
    found = butterfly(forced_q, forced_qb, VDD)
    assert found.lobes == pytest.approx(lobes, abs=1e-3)
    assert found.snm == 0.0


@pytest.mark.parametrize("forced_q, forced_qb", [
    (smooth(0.5), smooth(0.6, low=0.55)), (smooth(0.6, low=0.55), smooth(0.5))], ids=["upper_left", "lower_right"])
def test_monostable_cell_counts_zero(forced_q, forced_qb):
    # one curve falls to 0.55 V, above the other's threshold of 0.5 V, so only one state is left
    found = butterfly(forced_q, forced_qb, VDD)
    assert found.crossings == 1
    assert found.snm == 0.0


def test_closed_lobe_is_printed_as_zero_by_the_post_script(tmp_path):
    (sweep, qb), (_, q) = smooth(0.5), smooth(0.6, low=0.55)
    for mode in ("hold", "read"):
        write(tmp_path / f"{mode}_q.dat", sweep, qb, qb)
        write(tmp_path / f"{mode}_qb.dat", sweep, q, q)
    done = post_script(tmp_path)
    assert done.returncode == 0, done.stderr
    for name in ("hold_mv", "read_mv", "hold6t_mv", "read6t_mv"):
        assert f"{name} = 0.0" in done.stdout.splitlines()


def test_curves_that_never_cross_raise():
    # Q falls from 2.05 V to 1.4 V, past the end of the other curve's sweep
    sweep, output = smooth(0.6)
    with pytest.raises(SnmError, match="never cross"):
        butterfly(inverter(0.5), (sweep, 1.4 + output * 0.65 / VDD), VDD)


def test_stuck_curve_is_refused():
    stuck = (SWEEP, np.full_like(SWEEP, 1.4))
    with pytest.raises(SnmError, match="QB forced: the response falls by 0.0 mV"):
        butterfly(inverter(0.5), stuck, VDD)


# curves that are not whole falling transfer curves

# a pinched and two monostable butterflies in which one curve falls by 0.5 V only
SHALLOW = [(inverter(0.5, low=0.7), inverter(0.7)), (smooth(0.6), smooth(0.6, low=0.7)),
           (smooth(0.6, low=0.7), smooth(0.6))]


@pytest.mark.parametrize("forced_q, forced_qb", SHALLOW,
                         ids=["pinched_lower_right", "monostable_upper_left", "monostable_lower_right"])
def test_curve_falling_by_less_than_half_the_supply_is_refused(forced_q, forced_qb):
    with pytest.raises(SnmError, match="falls by 500.0 mV .* less than half of vdd 1.2 V"):
        butterfly(forced_q, forced_qb, VDD)


@pytest.mark.parametrize("fall, refused", [(0.599, True), (0.601, False)])
def test_fall_just_past_half_the_supply(fall, refused):
    shallow = smooth(0.6, low=VDD - fall)
    if refused:
        with pytest.raises(SnmError, match="QB forced: the response falls by 599.0 mV"):
            butterfly(smooth(0.5), shallow, VDD)
    else:
        butterfly(smooth(0.5), shallow, VDD)


def test_shallow_curve_is_refused_by_the_post_script(tmp_path):
    (sweep, qb), (_, q) = smooth(0.6), smooth(0.6, low=0.7)
    for mode in ("hold", "read"):
        write(tmp_path / f"{mode}_q.dat", sweep, qb, qb)
        write(tmp_path / f"{mode}_qb.dat", sweep, q, q)
    done = post_script(tmp_path)
    assert done.returncode == 1
    assert "hold_qb.dat (8T): the response falls by 500.0 mV" in done.stderr


@pytest.mark.xfail(strict=True, raises=SnmError, reason=(
    "a response that falls by less than half the supply is refused, so a read-disturbed 8T whose read "
    "node QB stays above vdd/2 while Q is high stops the bench instead of counting 0 mV"))
def test_read_disturbed_cell_with_its_read_node_above_half_the_supply_counts_zero():
    # N4 holds QB at 0.75 V with Q forced high, so no state with Q high is left
    found = butterfly(smooth(0.6, low=0.75), smooth(0.6), VDD)
    assert found.crossings == 1
    assert found.snm == 0.0


def test_bump_in_a_curve_is_refused():
    # sorted along the turned axis, a 0.25 V bump 30 mV wide at 0.9 V read as a 460 mV lobe
    assert brute_force(bumped(0.25, 0.9), smooth(0.6))[0] == pytest.approx(0.31, abs=2e-3)
    with pytest.raises(SnmError, match="Q forced: the response rises by 249.99 mV from 0.8840 V to 0.8860 V"):
        butterfly(bumped(0.25, 0.9), smooth(0.6), VDD)


@pytest.mark.parametrize("height, refused", [(0.9 * RISE_LIMIT, False), (1.1 * RISE_LIMIT, True)])
def test_rise_just_past_the_tolerance(height, refused):
    if refused:
        with pytest.raises(SnmError, match="QB forced: the response rises by 11.00 mV"):
            butterfly(smooth(0.6), bumped(height, 1.0), VDD)
    else:
        butterfly(smooth(0.6), bumped(height, 1.0), VDD)


@pytest.mark.parametrize("at", [0.3, 0.7, 0.9, 1.25])
@pytest.mark.parametrize("width", [0.006, 0.03])
def test_bump_just_under_the_tolerance_moves_no_lobe(at, width):
    forced_q, forced_qb = bumped(0.9 * RISE_LIMIT, at, width), smooth(0.6)
    assert butterfly(forced_q, forced_qb, VDD).lobes == pytest.approx(brute_force(forced_q, forced_qb), abs=1e-3)


def test_forced_net_written_in_place_of_the_free_one_is_refused(tmp_path):
    # the hold file of the QB-forced run holds QB itself, which rises with the sweep
    run_folder(tmp_path)
    sweep = read_curves(RUN / "hold_qb.dat")[0]
    write(tmp_path / "hold_qb.dat", sweep, sweep, sweep)
    done = post_script(tmp_path)
    assert done.returncode == 1
    assert "hold_qb.dat (8T): the response rises by 1400.00 mV from -0.1000 V to 1.3000 V" in done.stderr
    assert "hold_mv" not in done.stdout


# sweeps that stop short or differ

def test_real_run_is_printed_by_the_post_script(tmp_path):
    done = post_script(run_folder(tmp_path))
    assert done.returncode == 0, done.stderr
    assert "read_mv = 268.7" in done.stdout.splitlines()


def test_cut_off_sweep_is_refused_by_the_post_script(tmp_path):
    # only the rows with Q at most 0.6 V: the read lobes are then open and read as 0 mV
    run_folder(tmp_path)
    table = np.loadtxt(RUN / "read_q.dat")
    write(tmp_path / "read_q.dat", *table[table[:, 0] <= 0.6].T)
    done = post_script(tmp_path)
    assert done.returncode == 1
    assert "read_q.dat: the sweep runs from -0.1000 V to 0.6000 V, short of -0.1000 V to 1.3000 V" in done.stderr
    assert "read_mv" not in done.stdout


def test_sweeps_that_differ_between_the_files_are_refused(tmp_path):
    run_folder(tmp_path)
    table = np.loadtxt(RUN / "read_qb.dat")
    write(tmp_path / "read_qb.dat", *table[::2].T)
    done = post_script(tmp_path)
    assert done.returncode == 1
    assert "read_qb.dat and read_q.dat do not share one sweep (71 and 141 points)" in done.stderr


@pytest.mark.parametrize("text", ["", "one", "-1"], ids=["empty", "word", "negative"])
def test_post_script_without_a_supply_fails(tmp_path, text):
    done = post_script(run_folder(tmp_path), SIGNOFF_VDD=text)
    assert done.returncode == 1
    assert "SIGNOFF_VDD" in done.stderr


@pytest.mark.parametrize("low, high, refused", [
    (-0.1, 1.3, False), (-0.099, 1.3, True), (-0.1, 1.299, True)], ids=["whole", "late_start", "early_stop"])
def test_sweep_just_short_of_either_end(low, high, refused):
    sweep = np.linspace(low, high, 141)
    if refused:
        with pytest.raises(SnmError, match="short of -0.1000 V to 1.3000 V at vdd 1.2 V"):
            check_reach("curve", sweep, VDD)
    else:
        check_reach("curve", sweep, VDD)


def test_sweep_that_falls_back_is_refused():
    sweep = SWEEP.copy()
    sweep[[300, 301]] = sweep[[301, 300]]
    with pytest.raises(SnmError, match="Q forced: the sweep falls back from 0.5020 V to 0.5000 V"):
        butterfly((sweep, smooth(0.6)[1]), smooth(0.6), VDD)


def test_sweep_of_a_lower_supply_is_judged_by_that_supply():
    with pytest.raises(SnmError, match="short of -0.1000 V to 1.4000 V at vdd 1.3 V"):
        butterfly(smooth(0.6), smooth(0.6), 1.3)


# crossing points

def test_crossing_points_of_ideal_inverters():
    points = crossing_points(inverter(0.5), inverter(0.7), VDD)
    assert points == [pytest.approx(point, abs=1e-6) for point in ((1.2, 0.0), (0.5, 0.7), (0.0, 1.2))]


@pytest.mark.parametrize("cell", ["sram8t", "sram6t"])
def test_crossing_points_of_the_real_read_curves(cell):
    points = crossing_points(*run_curves("read", cell), VDD)
    assert len(points) == 3
    (q_high, qb_low), (q_mid, qb_mid), (q_low, qb_high) = points
    assert q_high > 1.1 and qb_low < 0.2 and q_low < 0.2 and qb_high > 1.1
    assert 0.4 < q_mid < 0.7 and 0.4 < qb_mid < 0.7


# second method

def test_brute_force_reads_the_hand_calculation():
    assert brute_force(inverter(0.5), inverter(0.7)) == pytest.approx((0.7, 0.5), abs=1e-3)


@pytest.mark.parametrize("mode", ["hold", "read"])
@pytest.mark.parametrize("cell", ["sram8t", "sram6t"])
def test_real_run_agrees_with_brute_force(mode, cell):
    forced_q, forced_qb = run_curves(mode, cell)
    found = butterfly(forced_q, forced_qb, VDD)
    assert found.crossings == 3
    assert found.lobes == pytest.approx(brute_force(forced_q, forced_qb), abs=2e-3)


# curve files

def test_curve_file_is_read_by_columns(tmp_path):
    path = write(tmp_path / "hold_q.dat", SWEEP, SWEEP * 2, SWEEP * 3)
    sweep, first, second = read_curves(path)
    assert sweep == pytest.approx(SWEEP) and second == pytest.approx(SWEEP * 3)


def test_missing_curve_file_raises(tmp_path):
    with pytest.raises(SnmError, match="no curve file"):
        read_curves(tmp_path / "absent.dat")


@pytest.mark.filterwarnings("ignore:loadtxt")
@pytest.mark.parametrize("text", [
    "-0.1 1.2 1.2\n-0.098 1.2 ******\n-0.096 1.2 1.2\n",
    "-0.1 1.2 1.2\nError: no such vector x8.qb\n-0.096 1.2 1.2\n",
    b"\x00\xff\xfe not a curve".decode("latin-1"),
    ""], ids=["stars", "ragged", "binary", "empty"])
def test_garbled_curve_file_raises(tmp_path, text):
    path = tmp_path / "garbled.dat"
    path.write_text(text, encoding="latin-1")
    with pytest.raises(SnmError):
        read_curves(path)


@pytest.mark.parametrize("text, message", [
    ("-0.1 1.2 1.2\n0.0 1.2 1.2\n", "2 rows"),
    ("-0.1\n0.0\n0.1\n0.2\n", "1 columns"),
    ("-0.1 1.2 1.2\n0.0 nan 1.2\n0.1 1.2 1.2\n", "not a number")], ids=["rows", "columns", "nan"])
def test_short_or_unfinished_curve_file_raises(tmp_path, text, message):
    path = tmp_path / "short.dat"
    path.write_text(text)
    with pytest.raises(SnmError, match=message):
        read_curves(path)


def test_post_script_refuses_a_curve_file_without_the_6t(tmp_path):
    (sweep, qb), (_, q) = smooth(0.6), smooth(0.6, low=0.7)
    for mode in ("hold", "read"):
        write(tmp_path / f"{mode}_q.dat", sweep, qb)
        write(tmp_path / f"{mode}_qb.dat", sweep, q)
    done = post_script(tmp_path)
    assert done.returncode == 1
    assert "the sweep, the 8T's value and the 6T's" in done.stderr
    assert "Traceback" not in done.stderr
