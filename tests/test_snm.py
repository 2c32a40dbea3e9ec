"""Butterfly SNM of wolcellkit.measure.snm on ideal inverters, on the curves of a real run against a
brute-force square search, and the curve files it reads."""

import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest
from scipy import ndimage

from wolcellkit.measure.snm import SnmError, butterfly, millivolts, read_curves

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
    found = butterfly(inverter(0.5), inverter(0.7))
    assert found.lobes == pytest.approx((0.7, 0.5), abs=1e-3)
    assert found.snm == pytest.approx(0.5, abs=1e-3)
    assert found.crossings == 3


@pytest.mark.parametrize("q_step, qb_step, lobes", [(0.5, 0.7, (0.7, 0.5)), (0.7, 0.5, (0.5, 0.7))])
def test_unequal_lobes_report_the_smaller_in_both_orders(q_step, qb_step, lobes):
    found = butterfly(inverter(q_step), inverter(qb_step))
    assert found.lobes == pytest.approx(lobes, abs=1e-3)
    assert found.snm == pytest.approx(0.5, abs=1e-3)


@pytest.mark.parametrize("snm_mv, limit_mv", [(301, 300), (299, 300), (151, 150), (149, 150)])
def test_case_just_past_the_limit(snm_mv, limit_mv):
    # the upper-left lobe is the smaller one: Q's step sets it, and QB's step leaves it square
    threshold = snm_mv / 1000
    found = butterfly(inverter(threshold), inverter(VDD - threshold))
    assert found.snm == pytest.approx(threshold, abs=1e-3)
    assert (millivolts(found.snm) >= limit_mv) == (snm_mv > limit_mv)


# closed lobes and no crossing

@pytest.mark.parametrize("forced_q, forced_qb, lobes", [
    (inverter(0.5), inverter(0.7, low=0.5), (0.7, 0.0)),
    (inverter(0.5, low=0.7), inverter(0.7), (0.0, 0.5))], ids=["upper_left", "lower_right"])
def test_lobe_pinched_shut_counts_zero(forced_q, forced_qb, lobes):
    found = butterfly(forced_q, forced_qb)
    assert found.lobes == pytest.approx(lobes, abs=1e-3)
    assert found.snm == 0.0


@pytest.mark.parametrize("forced_q, forced_qb", [
    (smooth(0.6), smooth(0.6, low=0.7)), (smooth(0.6, low=0.7), smooth(0.6))], ids=["upper_left", "lower_right"])
def test_monostable_cell_counts_zero(forced_q, forced_qb):
    found = butterfly(forced_q, forced_qb)
    assert found.crossings == 1
    assert found.snm == 0.0


def test_closed_lobe_is_printed_as_zero_by_the_post_script(tmp_path):
    (sweep, qb), (_, q) = smooth(0.6), smooth(0.6, low=0.7)
    for mode in ("hold", "read"):
        write(tmp_path / f"{mode}_q.dat", sweep, qb, qb)
        write(tmp_path / f"{mode}_qb.dat", sweep, q, q)
    environment = os.environ | {"PYTHONPATH": "src", "SIGNOFF_DIR": str(tmp_path)}
    done = subprocess.run([sys.executable, "benches/post/snm.py"], env=environment, capture_output=True, text=True)
    assert done.returncode == 0, done.stderr
    for name in ("hold_mv", "read_mv", "hold6t_mv", "read6t_mv"):
        assert f"{name} = 0.0" in done.stdout.splitlines()


def test_curves_that_never_cross_raise():
    stuck = (SWEEP, np.full_like(SWEEP, 1.4))
    with pytest.raises(SnmError, match="never cross"):
        butterfly(inverter(0.5), stuck)


# second method

def test_brute_force_reads_the_hand_calculation():
    assert brute_force(inverter(0.5), inverter(0.7)) == pytest.approx((0.7, 0.5), abs=1e-3)


@pytest.mark.parametrize("mode", ["hold", "read"])
@pytest.mark.parametrize("cell", ["sram8t", "sram6t"])
def test_real_run_agrees_with_brute_force(mode, cell):
    forced_q, forced_qb = run_curves(mode, cell)
    found = butterfly(forced_q, forced_qb)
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
    environment = os.environ | {"PYTHONPATH": "src", "SIGNOFF_DIR": str(tmp_path)}
    done = subprocess.run([sys.executable, "benches/post/snm.py"], env=environment, capture_output=True, text=True)
    assert done.returncode == 1
    assert "the sweep, the 8T's value and the 6T's" in done.stderr
    assert "Traceback" not in done.stderr
