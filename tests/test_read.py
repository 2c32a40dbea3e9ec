import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

import postrun
from wolcellkit.measure.read import (SLOPE_START, BenchError, LostValue, check_stored, drawn,
                                     read_point, read_table, slope_current)

VDD = 1.2
TRAN_NAMES = ("time", "v(blb8)", "v(bl6)", "v(x8.q)", "v(x8.qb)", "v(x6.q)", "v(x6.qb)")


def write_table(path: Path, names, rows) -> Path:
    lines = [" ".join(names)] + [" ".join(f"{value:.10e}" for value in row) for row in rows]
    path.write_text("\n".join(lines) + "\n")
    return path


def operating_point(icell8=72.79e-6, icell6=77.12e-6, q8=1.2, qb8=0.150, q6=0.135, qb6=1.2):
    # ngspice's branch current flows into the source's + node, so a drawn current is negative there
    return {"v(vdd)": VDD, "vblb8#branch": -icell8, "cblb8": 1e-12, "v(x8.q)": q8, "v(x8.qb)": qb8,
            "vbl6#branch": -icell6, "cbl6": 1e-12, "v(x6.q)": q6, "v(x6.qb)": qb6}


def discharge(current: float, capacitance: float = 1e-12, start: float = 100e-12, stop: float = 2e-9):
    """A bitline at vdd until start, then falling at current / capacitance."""
    time = np.arange(0.0, stop, 1e-12)
    return time, VDD - np.clip(time - start, 0.0, None) * current / capacitance


def transient(icell8=72.45e-6, icell6=76.74e-6, q8=1.2, qb8=0.150, q6=0.135, qb6=1.2):
    time, blb8 = discharge(icell8)
    _, bl6 = discharge(icell6)
    constant = lambda value: np.full_like(time, value)
    return np.column_stack([time, blb8, bl6, constant(q8), constant(qb8), constant(q6), constant(qb6)])


def run_post(folder: Path, point=None, wave=None) -> subprocess.CompletedProcess:
    point = operating_point() if point is None else point
    write_table(folder / "read_op.dat", ["vdd"] + list(point), [[VDD] + list(point.values())])
    write_table(folder / "read_tran.dat", TRAN_NAMES, transient() if wave is None else wave)
    return postrun.run("read", folder)


printed = postrun.printed


# sign and limit

def test_current_drawn_from_a_source_is_positive():
    assert drawn(-72.79e-6) == pytest.approx(72.79e-6)
    assert drawn(1e-9) == pytest.approx(-1e-9)


@pytest.mark.parametrize("icell_ua", [14.9, 15.1])
def test_read_current_just_past_the_limit(tmp_path, icell_ua):
    done = run_post(tmp_path, operating_point(icell8=icell_ua * 1e-6))
    assert done.returncode == 0, done.stderr
    figures = printed(done)
    assert figures["icell_ua"] == pytest.approx(icell_ua)
    assert (figures["icell_ua"] >= 15) == (icell_ua > 15)


def test_post_prints_both_cells_and_their_levels(tmp_path):
    figures = printed(run_post(tmp_path))
    assert figures["icell_ua"] == pytest.approx(72.79)
    assert figures["icell6t_ua"] == pytest.approx(77.12)
    assert figures["q_mv"] == pytest.approx(1200.0) and figures["qb_mv"] == pytest.approx(150.0)
    assert figures["q6t_mv"] == pytest.approx(135.0) and figures["qb6t_mv"] == pytest.approx(1200.0)


# lost value

@pytest.mark.parametrize("levels", [dict(q8=0.1, qb8=1.1), dict(q8=0.6, qb8=0.15), dict(q8=1.2, qb8=0.6)],
                         ids=["flipped", "high_at_half", "low_at_half"])
def test_cell_that_lost_its_value_prints_no_current(tmp_path, levels):
    done = run_post(tmp_path, operating_point(**levels))
    assert done.returncode == 0, done.stderr
    figures = printed(done)
    assert "icell_ua" not in figures
    assert "sram8t lost its stored 1" in done.stdout and "icell_ua is not printed" in done.stdout
    assert figures["q_mv"] == pytest.approx(levels["q8"] * 1000)
    assert figures["icell6t_ua"] == pytest.approx(77.12)


def test_6t_that_lost_its_value_prints_no_current(tmp_path):
    figures = printed(run_post(tmp_path, operating_point(q6=1.1, qb6=0.1)))
    assert "icell6t_ua" not in figures and figures["icell_ua"] == pytest.approx(72.79)


def test_cell_that_flips_during_the_transient_prints_no_slope(tmp_path):
    wave = transient()
    wave[1500:, 3], wave[1500:, 4] = 0.05, 1.15
    done = run_post(tmp_path, wave=wave)
    figures = printed(done)
    assert "icell_slope_ua" not in figures and "icell_slope_ua is not printed" in done.stdout
    assert figures["icell_ua"] == pytest.approx(72.79)


@pytest.mark.parametrize("value, q, qb", [(1, 1.2, 0.15), (0, 0.15, 1.2)])
def test_kept_value_passes(value, q, qb):
    check_stored("cell", value, q, qb, VDD)


@pytest.mark.parametrize("value, q, qb", [(1, 0.15, 1.2), (0, 1.2, 0.15)])
def test_opposite_value_is_refused(value, q, qb):
    with pytest.raises(LostValue, match=f"stored {value}"):
        check_stored("cell", value, q, qb, VDD)


# second method

def test_slope_of_a_straight_discharge_is_its_current():
    time, volts = discharge(72.0e-6)
    assert slope_current(time, volts, 1e-12) == pytest.approx(72.0e-6, rel=1e-6)


def test_slope_is_taken_inside_its_window():
    # a steep kick at the row line's edge, then the steady slope; the kick stays above SLOPE_START
    time, volts = discharge(50.0e-6)
    volts = volts - np.where(time > 100e-12, 0.5 * SLOPE_START, 0.0)
    assert slope_current(time, volts, 1e-12) == pytest.approx(50.0e-6, rel=1e-6)


def test_post_prints_the_slope_current(tmp_path):
    figures = printed(run_post(tmp_path))
    assert figures["icell_slope_ua"] == pytest.approx(72.45, abs=0.01)
    assert figures["icell6t_slope_ua"] == pytest.approx(76.74, abs=0.01)


def test_bitline_that_does_not_fall_far_enough_raises():
    time, volts = discharge(1e-6)
    with pytest.raises(BenchError, match="never falls"):
        slope_current(time, volts, 1e-12)


@pytest.mark.parametrize("capacitance", [0.0, -1e-12, float("nan")])
def test_slope_needs_a_positive_capacitance(capacitance):
    time, volts = discharge(72.0e-6)
    with pytest.raises(BenchError, match="capacitance"):
        slope_current(time, volts, capacitance)


def test_slope_refuses_time_that_does_not_increase():
    time, volts = discharge(72.0e-6)
    time[10] = time[9]
    with pytest.raises(BenchError, match="time does not increase"):
        slope_current(time, volts, 1e-12)


# data files

def test_data_file_is_read_by_name_in_any_case(tmp_path):
    path = write_table(tmp_path / "op.dat", ["v(vdd)", "V(X8.Q)", "vblb8#branch"], [[1.2, 1.19, -7e-5]])
    found = read_point(path, ("v(x8.q)", "vblb8#branch"))
    assert found == {"v(x8.q)": pytest.approx(1.19), "vblb8#branch": pytest.approx(-7e-5)}


def test_fixture_provenance_lines_are_skipped(tmp_path):
    path = tmp_path / "op.dat"
    path.write_text("# from a run\n v(vdd) v(x8.q)\n 1.2 1.19\n")
    assert read_point(path, ("v(x8.q)",)) == {"v(x8.q)": pytest.approx(1.19)}


def test_missing_data_file_raises(tmp_path):
    with pytest.raises(BenchError, match="no data file"):
        read_table(tmp_path / "absent.dat", ("time",))


@pytest.mark.parametrize("text, message", [
    (" v(vdd) v(x8.q)\n 1.2 ******\n", "numbers"),
    (" v(vdd) v(x8.q)\n 1.2 1.19 0.5\n", "3 columns under 2 names"),
    (" v(vdd) v(x8.q)\n 1.2\n", "columns"),
    (" v(vdd) v(x8.q)\n", "no rows"),
    ("", "no header"),
    (" v(vdd) v(x8.q)\n 1.2 nan\n", "not a number"),
    (" v(vdd) v(x8.qb)\n 1.2 0.1\n", "0 columns named v(x8.q)"),
    (" v(x8.q) v(x8.q)\n 1.2 0.1\n", "2 columns named v(x8.q)"),
    (" v(vdd) v(x8.q)\n 1.2 1.19\n 1.2 1.19\n", "2 rows, 1 expected"),
], ids=["stars", "extra_column", "short_row", "header_only", "empty", "nan", "absent_name", "twice", "two_rows"])
def test_garbled_data_file_raises(tmp_path, text, message):
    path = tmp_path / "op.dat"
    path.write_text(text)
    with pytest.raises(BenchError, match=re.escape(message)):
        read_point(path, ("v(x8.q)",))


def test_binary_data_file_raises(tmp_path):
    path = tmp_path / "op.dat"
    path.write_bytes(b"\x00\xff\xfe not a table")
    with pytest.raises(BenchError):
        read_point(path, ("v(x8.q)",))


@pytest.mark.parametrize("name", ["read_op.dat", "read_tran.dat"])
def test_post_fails_without_a_data_file(tmp_path, name):
    run_post(tmp_path)
    (tmp_path / name).unlink()
    done = subprocess.run([sys.executable, "benches/post/read.py"], capture_output=True, text=True,
                          env=os.environ | {"PYTHONPATH": "src", "SIGNOFF_DIR": str(tmp_path)})
    assert done.returncode == 1
    assert f"no data file {tmp_path / name}" in done.stderr and "Traceback" not in done.stderr
    assert " = " not in done.stdout


def test_post_fails_on_a_garbled_operating_point(tmp_path):
    run_post(tmp_path)
    (tmp_path / "read_op.dat").write_text(" v(vdd) vblb8#branch\n 1.2 -7e-5\n")
    done = subprocess.run([sys.executable, "benches/post/read.py"], capture_output=True, text=True,
                          env=os.environ | {"PYTHONPATH": "src", "SIGNOFF_DIR": str(tmp_path)})
    assert done.returncode == 1 and "0 columns named" in done.stderr
    assert " = " not in done.stdout
