"""N-curve figures of wolcellkit.measure.ncurve on hand-made curves, the end points, the curve files
and the post script, and the crossings of the tt run against those of the read butterfly."""

import subprocess
from pathlib import Path

import numpy as np
import pytest

import postrun
from wolcellkit.measure.ncurve import ZERO_FLOOR, FewCrossings, NCurveError, crossings, ncurve, read_curve
from wolcellkit.measure.snm import crossing_points, read_curves

VDD = 1.2
SWEEP = np.round(np.arange(1201) * 0.001, 6)
UA = 1e-6

# decimated tt N-curves of the ncurve bench, written by tests/cases/ncurve_tt/make_fixture.py; each
# file's header names the command and the commit
RUN = Path("tests/cases/ncurve_tt")
# decimated tt curves of the snm bench at commit d62d858, written by tests/cases/snm_tt/make_fixture.py
BUTTERFLY = Path("tests/cases/snm_tt")


def piecewise(*knots: tuple[float, float]) -> tuple[np.ndarray, np.ndarray]:
    """A current on the bench's sweep, straight between the knots (volts, amperes)."""
    voltage, current = zip(*knots)
    return SWEEP, np.interp(SWEEP, voltage, current)


def zero_between(first: tuple[float, float], second: tuple[float, float]) -> float:
    (v1, i1), (v2, i2) = first, second
    return v1 + (v2 - v1) * i1 / (i1 - i2)


def write(path: Path, *columns: np.ndarray) -> Path:
    np.savetxt(path, np.column_stack(columns))
    return path


def post_script(folder: Path, **environment: str) -> subprocess.CompletedProcess:
    return postrun.run("ncurve", folder, **environment)


printed = postrun.printed


# a read N-curve: the access drives the node up at 0 V, the stored 1 sits at vdd
KNOTS = ((0.0, -120 * UA), (0.469, 80 * UA), (0.756, -30 * UA), (1.2, 0.005 * UA))
FIGURES = ("svnm_mv", "sinm_ua", "wtv_mv", "wti_ua", "svnm6t_mv", "sinm6t_ua", "wtv6t_mv", "wti6t_ua")


# hand calculation

def test_hand_made_curve_matches_the_hand_calculation():
    # A = 0.469 * 120 / 200 = 0.2814 V and B = 0.469 + 0.287 * 80 / 110 = 0.67773 V, both inside a
    # step; C = 0.756 + 0.444 * 30 / 30.005 lies inside the last step, at 1.19993 V. The peaks are
    # the knots: 80 uA between A and B, 30 uA below zero between B and C.
    found = ncurve(*piecewise(*KNOTS), VDD)
    a, b, c = (zero_between(KNOTS[k], KNOTS[k + 1]) for k in range(3))
    assert found.crossings == pytest.approx((a, b, c), abs=1e-9)
    assert found.crossings == pytest.approx((0.2814, 0.677727, 1.199926), abs=1e-6)
    assert found.svnm == pytest.approx(b - a, abs=1e-9)
    assert found.wtv == pytest.approx(c - b, abs=1e-9)
    assert found.sinm == pytest.approx(80 * UA, rel=1e-9)
    assert found.wti == pytest.approx(30 * UA, rel=1e-9)


def test_post_script_prints_the_figures_of_both_cells(tmp_path):
    sweep, current = piecewise(*KNOTS)
    write(tmp_path / "ncurve8.dat", sweep, current)
    write(tmp_path / "ncurve6.dat", sweep, 0.5 * current)
    done = post_script(tmp_path)
    assert done.returncode == 0, done.stderr
    assert printed(done) == pytest.approx({"svnm_mv": 396.3, "sinm_ua": 80.0, "wtv_mv": 522.2, "wti_ua": 30.0,
                                           "svnm6t_mv": 396.3, "sinm6t_ua": 40.0, "wtv6t_mv": 522.2, "wti6t_ua": 15.0})
    assert "8T crossings: A 281.4 mV, B 677.7 mV, C 1199.9 mV" in done.stdout


@pytest.mark.parametrize("wtv_mv, met", [(199, False), (201, True)])
def test_write_trip_just_past_the_limit(tmp_path, wtv_mv, met):
    b = round(VDD - wtv_mv / 1000, 6)
    sweep, current = piecewise((0.0, -100 * UA), (0.3, 100 * UA), (b, 0.0), ((b + VDD) / 2, -20 * UA), (VDD, 0.0))
    assert ncurve(sweep, current, VDD).wtv == pytest.approx(wtv_mv / 1000, abs=1e-9)
    write(tmp_path / "ncurve8.dat", sweep, current)
    write(tmp_path / "ncurve6.dat", sweep, current)
    done = post_script(tmp_path)
    assert done.returncode == 0, done.stderr
    assert printed(done)["wtv_mv"] == wtv_mv
    assert (printed(done)["wtv_mv"] >= 200) == met


# the peak picked from unequal ones

@pytest.mark.parametrize("first, second", [(40, 60), (60, 40)], ids=["larger_second", "larger_first"])
def test_sinm_is_the_larger_of_two_peaks_in_both_orders(first, second):
    found = ncurve(*piecewise((0.0, -100 * UA), (0.2, 0.0), (0.3, first * UA), (0.4, 10 * UA),
                              (0.5, second * UA), (0.6, 0.0), (0.9, -30 * UA), (VDD, 0.0)), VDD)
    assert found.crossings == pytest.approx((0.2, 0.6, VDD), abs=1e-9)
    assert found.sinm == pytest.approx(60 * UA, rel=1e-9)


@pytest.mark.parametrize("first, second", [(20, 35), (35, 20)], ids=["larger_second", "larger_first"])
def test_wti_is_the_larger_of_two_negative_peaks_in_both_orders(first, second):
    found = ncurve(*piecewise((0.0, -100 * UA), (0.2, 0.0), (0.4, 50 * UA), (0.6, 0.0), (0.75, -first * UA),
                              (0.85, -5 * UA), (1.0, -second * UA), (VDD, 0.0)), VDD)
    assert found.wti == pytest.approx(35 * UA, rel=1e-9)
    assert found.sinm == pytest.approx(50 * UA, rel=1e-9)


# the end points, where the current is zero or only leakage

def read_knots(end: float) -> tuple[tuple[float, float], ...]:
    return (0.0, -100 * UA), (0.2, 0.0), (0.4, 50 * UA), (0.6, 0.0), (0.9, -30 * UA), (1.199, -0.1 * UA), (VDD, end)


@pytest.mark.parametrize("end", [0.0, 0.5 * ZERO_FLOOR, -0.5 * ZERO_FLOOR, ZERO_FLOOR],
                         ids=["zero", "leakage", "below_zero_within_floor", "at_floor"])
def test_end_at_vdd_within_the_floor_is_crossing_c(end):
    found = ncurve(*piecewise(*read_knots(end)), VDD)
    assert found.crossings[2] == VDD


def test_crossing_inside_the_last_step_is_interpolated():
    found = ncurve(*piecewise(*read_knots(0.3 * UA)), VDD)
    assert found.crossings[2] == pytest.approx(1.19925, abs=1e-9)


@pytest.mark.parametrize("end", [-2 * ZERO_FLOOR, -0.05 * UA], ids=["past_floor", "far_below"])
def test_end_at_vdd_below_the_floor_leaves_no_crossing_c(end):
    with pytest.raises(FewCrossings, match="crosses zero 2 times"):
        ncurve(*piecewise(*read_knots(end)), VDD)


@pytest.mark.parametrize("start", [0.0, -0.5 * ZERO_FLOOR], ids=["zero", "within_floor"])
def test_start_at_0_v_within_the_floor_is_crossing_a(start):
    # no access disturbs the node, so the stored 0 sits at 0 V
    found = ncurve(*piecewise((0.0, start), (0.3, 60 * UA), (0.6, 0.0), (0.9, -30 * UA), (VDD, 0.0)), VDD)
    assert found.crossings == pytest.approx((0.0, 0.6, VDD), abs=1e-9)
    assert found.svnm == pytest.approx(0.6, abs=1e-9)


def test_run_of_zero_samples_is_one_crossing():
    voltage, current = piecewise((0.0, -100 * UA), (0.2, 0.0), (0.21, 0.0), (0.4, 50 * UA), (0.6, 0.0),
                                 (0.9, -30 * UA), (VDD, 0.0))
    assert crossings(voltage, current) == pytest.approx([0.205, 0.6, VDD], abs=1e-9)


# curves without three crossings

def test_curve_with_two_crossings_is_few():
    with pytest.raises(FewCrossings, match="crosses zero 2 times"):
        ncurve(*piecewise((0.0, -100 * UA), (0.3, 0.0), (0.6, 50 * UA), (0.9, 0.0), (VDD, -30 * UA)), VDD)


def test_curve_with_two_crossings_leaves_its_figures_unprinted(tmp_path):
    # a read-upset 8T beside a whole 6T: the deck ran, so the post script exits 0
    write(tmp_path / "ncurve8.dat", *piecewise((0.0, -100 * UA), (0.3, 0.0), (0.6, 50 * UA), (0.9, 0.0), (VDD, -30 * UA)))
    write(tmp_path / "ncurve6.dat", *piecewise(*KNOTS))
    done = post_script(tmp_path)
    assert done.returncode == 0, done.stderr
    assert set(printed(done)) == {"svnm6t_mv", "sinm6t_ua", "wtv6t_mv", "wti6t_ua"}
    assert "ncurve8.dat (8T): the current crosses zero 2 times (at 0.3000, 0.9000 V)" in done.stdout
    assert "svnm_mv, sinm_ua, wtv_mv and wti_ua are left unprinted" in done.stdout


def test_curve_that_never_crosses_is_few():
    with pytest.raises(FewCrossings, match="crosses zero 0 times"):
        ncurve(SWEEP, np.full_like(SWEEP, -10 * UA), VDD)


def test_curve_with_five_crossings_is_refused():
    with pytest.raises(NCurveError, match="crosses zero 5 times"):
        ncurve(*piecewise((0.0, -100 * UA), (0.2, 50 * UA), (0.4, -50 * UA), (0.6, 50 * UA), (0.8, -50 * UA),
                          (1.0, 50 * UA), (VDD, 60 * UA)), VDD)


def test_current_of_the_wrong_sign_is_refused():
    voltage, current = piecewise(*KNOTS)
    with pytest.raises(NCurveError, match="negative between A and B"):
        ncurve(voltage, -current, VDD)


# sweeps and files

@pytest.mark.parametrize("voltage", [SWEEP[:601], SWEEP[10:], np.round(np.arange(1301) * 0.001, 6)],
                         ids=["stops_at_half", "starts_late", "runs_past_vdd"])
def test_sweep_not_from_0_v_to_vdd_is_refused(voltage):
    with pytest.raises(NCurveError, match="not from 0 V to vdd 1.2 V"):
        ncurve(voltage, np.interp(voltage, *zip(*KNOTS)), VDD)


def test_sweep_that_does_not_rise_is_refused():
    voltage, current = piecewise(*KNOTS)
    voltage = voltage.copy()
    voltage[[500, 501]] = voltage[[501, 500]]
    with pytest.raises(NCurveError, match="does not rise from 0.5010 V to 0.5000 V"):
        ncurve(voltage, current, VDD)


def test_curve_file_is_read_by_columns(tmp_path):
    voltage, current = read_curve(write(tmp_path / "ncurve8.dat", *piecewise(*KNOTS)))
    assert voltage == pytest.approx(SWEEP) and current == pytest.approx(piecewise(*KNOTS)[1])


def test_missing_curve_file_raises(tmp_path):
    with pytest.raises(NCurveError, match="no curve file"):
        read_curve(tmp_path / "absent.dat")


@pytest.mark.filterwarnings("ignore:loadtxt")
@pytest.mark.parametrize("text", [
    "0.0 -1e-4\n0.001 ******\n0.002 -1e-4\n",
    "0.0 -1e-4\nError: no such vector into8\n0.002 -1e-4\n",
    b"\x00\xff\xfe not a curve".decode("latin-1"),
    "",
    "0.0 -1e-4\n0.001 nan\n0.002 -1e-4\n",
    "0.0 -1e-4 0.1\n0.001 -1e-4 0.1\n0.002 -1e-4 0.1\n",
    "0.0 -1e-4\n0.001 -1e-4\n"], ids=["stars", "ragged", "binary", "empty", "nan", "three_columns", "two_rows"])
def test_garbled_curve_file_raises(tmp_path, text):
    path = tmp_path / "garbled.dat"
    path.write_text(text, encoding="latin-1")
    with pytest.raises(NCurveError):
        read_curve(path)


@pytest.mark.parametrize("damage", ["missing", "garbled"])
def test_post_script_fails_on_a_missing_or_garbled_file(tmp_path, damage):
    write(tmp_path / "ncurve8.dat", *piecewise(*KNOTS))
    if damage == "garbled":
        (tmp_path / "ncurve6.dat").write_text("0.0 -1e-4\nError: no such vector into6\n")
    done = post_script(tmp_path)
    assert done.returncode == 1
    assert "ncurve6.dat" in done.stderr and "Traceback" not in done.stderr
    assert done.stdout == ""


@pytest.mark.parametrize("text", ["", "one"], ids=["empty", "word"])
def test_post_script_without_a_supply_fails(tmp_path, text):
    for name in ("ncurve8.dat", "ncurve6.dat"):
        write(tmp_path / name, *piecewise(*KNOTS))
    done = post_script(tmp_path, SIGNOFF_VDD=text)
    assert done.returncode == 1
    assert "SIGNOFF_VDD" in done.stderr


# second method: the read butterfly of the snm bench at the same corner

@pytest.mark.parametrize("cell, column", [("sram8t", 1), ("sram6t", 2)])
def test_crossings_agree_with_the_read_butterfly(cell, column):
    found = ncurve(*read_curve(RUN / ("ncurve8.dat" if cell == "sram8t" else "ncurve6.dat")), VDD)
    forced_q, forced_qb = read_curves(BUTTERFLY / "read_q.dat"), read_curves(BUTTERFLY / "read_qb.dat")
    points = crossing_points((forced_q[0], forced_q[column]), (forced_qb[0], forced_qb[column]), VDD)
    assert [qb for _, qb in points] == pytest.approx(found.crossings, abs=5e-3)


def test_tt_run_is_printed_by_the_post_script(tmp_path):
    for name in ("ncurve8.dat", "ncurve6.dat"):
        (tmp_path / name).write_text((RUN / name).read_text())
    done = post_script(tmp_path)
    assert done.returncode == 0, done.stderr
    assert set(printed(done)) == set(FIGURES)
    assert printed(done)["wtv_mv"] >= 200
