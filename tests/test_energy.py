import importlib.util
import re
import shutil
from pathlib import Path

import numpy as np
import pytest

import postrun
from wolcellkit.measure.delay import read_waves
from wolcellkit.measure.energy import (EnergyError, capacitor_check, check_closed, check_state, delivered, error_pct,
                                       integral, largest_error, least, least_saving, logged, restore_end,
                                       saving_pct, sink_capacitance, write_window)

VDD = 1.2
PS = 1e-12
FF = 1e-15
DECK = Path("benches/wenergy.sp")
POST = Path("benches/post/wenergy.py")

# synthetic run, written by tests/cases/wenergy/make_fixture.py
RUN = Path("tests/cases/wenergy")


def load(path: Path, name: str):
    spec = importlib.util.spec_from_file_location(name, path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


post = load(POST, "wenergy_post")
fixture = load(RUN / "make_fixture.py", "wenergy_fixture")
printed = postrun.printed


def table(*points_by_name: tuple[str, list], stop_ps: float = 2000.0, step_ps: float = 1.0) -> dict:
    """Piecewise-linear waves through (ps, V) points on a grid of step_ps, flat outside them."""
    time = np.arange(0.0, stop_ps + step_ps / 2, step_ps)
    found = {"time": time * PS}
    for name, points in points_by_name:
        found[name] = np.interp(time, [p[0] for p in points], [p[1] for p in points])
    return found


def copy_run(folder: Path) -> Path:
    for name in ("wenergy.dat", "run.log"):
        shutil.copy(RUN / name, folder / name)
    return folder


def rewrite(folder: Path, change) -> None:
    """Reads the copied run's waves, lets change edit them, and writes them back."""
    waves = read_waves(folder / "wenergy.dat")
    change(waves)
    names = list(waves)
    rows = np.column_stack([waves[name] for name in names])
    lines = [" ".join(names)] + [" ".join(f"{value:.12g}" for value in row) for row in rows]
    (folder / "wenergy.dat").write_text("\n".join(lines) + "\n")


# integration

def test_integral_of_a_constant():
    time = np.array([0.0, 1.0, 2.0])
    assert integral(time, np.full(3, 3.0), 0.25, 1.75) == pytest.approx(4.5)


def test_integral_of_a_ramp():
    # the integral of t from 0.5 to 1.5 is (1.5^2 - 0.5^2) / 2 = 1
    time = np.array([0.0, 1.0, 2.0])
    assert integral(time, time, 0.5, 1.5) == pytest.approx(1.0)


def test_window_ends_are_interpolated():
    # 0.5 to 1 at a mean of 1.5, 1 to 2 at 2, 2 to 2.5 at a mean of 1.5
    time = np.array([0.0, 1.0, 2.0, 3.0])
    assert integral(time, np.array([0.0, 2.0, 2.0, 0.0]), 0.5, 2.5) == pytest.approx(3.5)


def test_window_outside_the_data_is_refused():
    with pytest.raises(EnergyError, match="does not lie inside"):
        integral(np.array([0.0, 1.0]), np.array([1.0, 1.0]), 0.5, 1.5)


def test_supply_delivering_current_counts_positive():
    # 1.2 V, 0.2 mA drawn for 500 ps is 120 fJ; the branch current reads negative
    waves = table(("v(vdd1)", [(0, VDD)]), ("i(vvdd1)", [(0, -2e-4)]))
    assert delivered(waves, "vdd1", 100 * PS, 600 * PS) == pytest.approx(120e-15)
    waves["i(vvdd1)"] = -waves["i(vvdd1)"]
    assert delivered(waves, "vdd1", 100 * PS, 600 * PS) == pytest.approx(-120e-15)


def test_missing_current_column_fails():
    waves = table(("v(vdd1)", [(0, VDD)]))
    with pytest.raises(EnergyError, match=re.escape("no column i(vvdd1)")):
        delivered(waves, "vdd1", 100 * PS, 600 * PS)


def test_least_voltage_interpolates_the_window_ends():
    waves = table(("v(bl)", [(0, VDD), (1000, 0.2)]), step_ps=100.0)
    # 1 mV/ps, so 0.75 V at 450 ps against 0.8 V at the last sample inside
    assert least(waves, "v(bl)", 150 * PS, 450 * PS) == pytest.approx(0.75)


# windows

def bitlines(first_ps: float, second_ps: float) -> dict:
    return table(("v(bl)", [(0, VDD), (300, 0.0), (790, 0.0), (first_ps, VDD)]),
                 ("v(blb)", [(0, VDD), (300, 0.5), (790, 0.5), (second_ps, VDD)]))


@pytest.mark.parametrize("first_ps, second_ps", [(1000.0, 900.0), (900.0, 1000.0)])
def test_restore_end_is_the_later_bitline_in_both_orders(first_ps, second_ps):
    end = restore_end(bitlines(first_ps, second_ps), ("v(bl)", "v(blb)"), VDD, 790 * PS)
    # the line from 0 V reaches 0.99 vdd at 0.99 of its rise, the one from 0.5 V at 0.688 / 0.7 of it
    later = max(790 + 0.99 * (first_ps - 790), 790 + (0.99 * VDD - 0.5) / 0.7 * (second_ps - 790))
    assert end == pytest.approx(later * PS)


@pytest.mark.parametrize("share, restored", [(0.991, False), (0.989, True)])
def test_bitline_just_above_the_restore_level_needs_no_crossing(share, restored):
    # the line sits at share x vdd as the precharge returns and reaches vdd only at 1500 ps
    waves = table(("v(bl)", [(0, VDD), (300, share * VDD), (790, share * VDD), (1500, VDD)]))
    end = restore_end(waves, ("v(bl)",), VDD, 790 * PS)
    expected = 790 + (0.99 - share) / (1 - share) * 710 if restored else 790
    assert end == pytest.approx(expected * PS)


def precharged(return_ps: float = 790.0, back_ps: float = 1000.0, next_off_ps: float = 1800.0) -> dict:
    pcbl = [(0, VDD), (270, VDD), (290, 0.0), (return_ps - 10, 0.0), (return_ps + 10, VDD),
            (next_off_ps - 10, VDD), (next_off_ps + 10, 0.0)]
    return table(("v(pcbl)", pcbl), ("v(pcblb)", [(0, VDD), (1990, VDD), (2000, 0.0)]),
                 ("v(bl)", [(0, VDD), (300, 0.0), (return_ps, 0.0), (back_ps, VDD)]), ("v(blb)", [(0, VDD)]),
                 stop_ps=2500.0)


def window_of(waves, after_ps: float = 0.0):
    return write_window(waves, "v(pcbl)", ("v(pcbl)", "v(pcblb)"), ("v(bl)", "v(blb)"), VDD, after_ps * PS, 100 * PS)


def test_window_runs_from_before_the_precharge_off_to_the_restore():
    window = window_of(precharged())
    assert window.start == pytest.approx(180 * PS)
    assert window.returned == pytest.approx(790 * PS)
    assert window.end == pytest.approx((790 + 0.99 * 210) * PS)
    assert window.limit == pytest.approx(1800 * PS)


@pytest.mark.parametrize("next_off_ps, fits", [(1810.0, True), (1809.5, False)])
def test_window_must_close_before_the_next_precharge_off(next_off_ps, fits):
    # the bitline reaches 0.99 vdd at 790 + 0.99 x 1030 = 1809.7 ps
    waves = precharged(back_ps=1820.0, next_off_ps=next_off_ps)
    if fits:
        window_of(waves)
    else:
        with pytest.raises(EnergyError, match="after the precharge turns off again"):
            window_of(waves)


@pytest.mark.parametrize("after_ps, fits", [(180.0, True), (181.0, False)])
def test_window_opens_no_earlier_than_the_one_before_closes(after_ps, fits):
    if fits:
        assert window_of(precharged(), after_ps).start == pytest.approx(180 * PS)
    else:
        with pytest.raises(EnergyError, match="reach back over the one before it"):
            window_of(precharged(), after_ps)


def test_precharge_that_never_returns_fails():
    waves = precharged()
    waves["v(pcbl)"] = np.where(waves["time"] > 290 * PS, 0.0, waves["v(pcbl)"])
    with pytest.raises(EnergyError, match=re.escape("v(pcbl): no rise")):
        window_of(waves)


def test_bitline_that_is_never_restored_fails():
    waves = precharged()
    waves["v(bl)"] = np.where(waves["time"] > 300 * PS, 0.0, waves["v(bl)"])
    with pytest.raises(EnergyError, match=re.escape("v(bl): no rise")):
        window_of(waves)


# the flip

@pytest.mark.parametrize("high, holds", [(0.81, True), (0.79, False)])
def test_stored_value_within_20_pct_of_its_rail(high, holds):
    waves = table(("v(q)", [(0, high * VDD)]), ("v(qb)", [(0, 0.0)]))
    if holds:
        check_state(waves, "v(q)", "v(qb)", 1, 500 * PS, VDD, "write 1")
    else:
        with pytest.raises(EnergyError, match="does not hold 1"):
            check_state(waves, "v(q)", "v(qb)", 1, 500 * PS, VDD, "write 1")


def test_write_that_did_not_flip_fails(tmp_path):
    # the 8T's Q stays low after write 0, so write 1 does not take
    def stuck(waves):
        late = waves["time"] > 2000 * PS
        waves["v(x8.q)"] = np.where(late, 0.0, waves["v(x8.q)"])
        waves["v(x8.qb)"] = np.where(late, VDD, waves["v(x8.qb)"])

    rewrite(copy_run(tmp_path), stuck)
    done = postrun.run("wenergy", tmp_path)
    assert done.returncode == 1
    assert "8T write 1, at its window's end" in done.stderr and "does not hold 1" in done.stderr
    assert "no energy printed for 8T write 1" in done.stderr
    figures = printed(done)
    for name in ("e8t1_fj", "col8t1_fj", "bitline8t1_fj", "rowline_w1_fj", "saving1_pct", "saving_pct",
                 "bitline_error8t1_pct", "bitline_error_pct"):
        assert name not in figures
    assert {"e8t0_fj", "e6t1_fj", "saving0_pct", "cv2_error_pct"} <= set(figures)


# second methods

def sunk() -> dict:
    """A line falling linearly from vdd at 500 ps to 0 at 1500 ps, so 0.9 vdd at 600 ps and 0.2 vdd at 1300 ps."""
    return table(("v(bl)", [(0, VDD), (500, VDD), (1500, 0.0)]))


def test_capacitance_from_a_linear_ramp():
    # 25 uA over 700 ps is 17.5 fC, over 0.7 x 1.2 V it is 20.83 fF; the line falls 1.2 V in 1000 ps
    found = sink_capacitance(sunk(), "v(bl)", 25e-6, VDD, 0.0, 500 * PS, 1500 * PS)
    assert found == pytest.approx(25e-6 * 700 * PS / (0.7 * VDD))
    assert found == pytest.approx(20.833 * FF, rel=1e-4)


def test_capacitance_outside_the_sink_window_fails():
    with pytest.raises(EnergyError, match="outside the sink's window"):
        sink_capacitance(sunk(), "v(bl)", 25e-6, VDD, 0.0, 500 * PS, 1200 * PS)


def test_word_line_open_during_the_sink_fails(tmp_path):
    def reopened(waves):
        during = (waves["time"] > 4380 * PS) & (waves["time"] < 4900 * PS)
        waves["v(wl6)"] = np.where(during, VDD, waves["v(wl6)"])

    rewrite(copy_run(tmp_path), reopened)
    done = postrun.run("wenergy", tmp_path)
    assert done.returncode == 1 and "v(wl6)" in done.stderr


@pytest.mark.parametrize("peak, refused", [(0.19 * VDD, False), (0.21 * VDD, True)])
def test_access_line_just_past_the_margin_during_the_sink(peak, refused):
    waves = table(("v(wl8)", [(0, 0.0), (400, 0.0), (450, peak), (500, 0.0)]), stop_ps=1000.0)
    if refused:
        with pytest.raises(EnergyError, match="v\\(wl8\\) reaches"):
            check_closed(waves, ["v(wl8)"], 300 * PS, 600 * PS, VDD)
    else:
        check_closed(waves, ["v(wl8)"], 300 * PS, 600 * PS, VDD)


@pytest.mark.parametrize("error_pct_set", [0.99, 1.01])
def test_capacitor_error_just_under_and_over_1_pct(error_pct_set):
    # 200 fF charged by 0.6 V from 1.2 V is 144 fJ by hand; the current flows for 600 ps plus two 1 ps edges
    current = 200 * FF * 0.6 * (1 + error_pct_set / 100) / (601 * PS)
    waves = table(("v(cv)", [(0, 0.0), (300, 0.0), (900, 0.6)]), ("v(cvpre)", [(0, VDD)]),
                  ("i(vcvpre)", [(0, 0.0), (299, 0.0), (300, -current), (900, -current), (901, 0.0)]),
                  stop_ps=1000.0)
    energy, hand = capacitor_check(waves, "cvpre", "v(cv)", 200 * FF, VDD, 200 * PS)
    assert hand == pytest.approx(144e-15)
    found = error_pct(energy, hand)
    assert found == pytest.approx(error_pct_set, abs=1e-4)
    assert (found <= 1) == (error_pct_set < 1)


def test_error_against_no_energy_is_refused():
    with pytest.raises(EnergyError, match="no positive energy"):
        error_pct(1e-15, 0.0)


@pytest.mark.parametrize("pairs", [[(2.0, 1.0), (1.1, 1.0)], [(1.1, 1.0), (2.0, 1.0)]])
def test_largest_error_in_both_orders(pairs):
    assert largest_error(pairs) == pytest.approx(100.0)


# savings

def test_saving_by_hand():
    assert saving_pct(40e-15, 50e-15) == pytest.approx(20.0)
    assert saving_pct(60e-15, 50e-15) == pytest.approx(-20.0)


@pytest.mark.parametrize("pairs", [[(40.0, 50.0), (45.0, 50.0)], [(45.0, 50.0), (40.0, 50.0)]])
def test_saving_is_the_smaller_in_both_orders(pairs):
    assert least_saving(pairs) == pytest.approx(10.0)


# simulator log

def test_logged_values(tmp_path):
    log = tmp_path / "run.log"
    log.write_text("Doing analysis at TEMP = 27.000000\nsinkcurrent = 2.500000e-05\ncapacitor = 2.000000e-13\n")
    assert logged(log, ("sinkcurrent", "capacitor")) == {"sinkcurrent": 25e-6, "capacitor": 200e-15}


def test_missing_log_value_fails(tmp_path):
    log = tmp_path / "run.log"
    log.write_text("sinkcurrent = 2.500000e-05\ncapacitor = 2.000000e-13\n")
    with pytest.raises(EnergyError, match="prints no sinkwindow"):
        logged(log, ("sinkcurrent", "sinkwindow", "capacitor"))


def test_garbled_log_value_fails(tmp_path):
    log = tmp_path / "run.log"
    log.write_text("sinkcurrent = 2.5e-05x\n")
    with pytest.raises(EnergyError, match="not a number"):
        logged(log, ("sinkcurrent",))


# the post script on the synthetic run

def test_post_figures_match_the_hand_values():
    done = postrun.run("wenergy", RUN)
    assert done.returncode == 0, done.stderr
    figures = printed(done)
    charges = fixture.charges()
    for cell, parts in post.CELLS.items():
        for write in (0, 1):
            column = VDD * sum(charges[source][write] for source in parts["column"])
            row = VDD * sum(charges[source][write] for source in parts["row"]) / 8
            assert figures[f"col{cell}t{write}_fj"] == pytest.approx(column, abs=0.006)
            assert figures[f"row{cell}t{write}_fj"] == pytest.approx(row, abs=0.006)
            assert figures[f"e{cell}t{write}_fj"] == pytest.approx(column + row, abs=0.006)
            assert figures[f"cell{cell}t{write}_fj"] == pytest.approx(VDD * charges[f"cell{cell}"][write], abs=0.006)
            for line, sources in parts["lines"].items():
                expected = VDD * sum(charges[source][write] for source in sources)
                assert figures[f"rowline_{line}{write}_fj"] == pytest.approx(expected, abs=0.006)
            assert figures[f"bitline_error{cell}t{write}_pct"] == pytest.approx(fixture.ERRORS[(cell, write)])
    savings = [100 * (1 - figures[f"e8t{write}_fj"] / figures[f"e6t{write}_fj"]) for write in (0, 1)]
    assert figures["saving_pct"] == pytest.approx(min(savings), abs=0.02)
    assert figures["cv2_hand_fj"] == pytest.approx(144.0)
    assert figures["cv2_error_pct"] == pytest.approx(0.4)
    assert figures["cbl8t_ff"] == 8.0 and figures["cblb8t_ff"] == 7.0
    assert figures["cbl6t_ff"] == 7.5 and figures["cblb6t_ff"] == 6.5
    assert figures["bitline_error_pct"] == pytest.approx(9.5)


def test_deck_writes_what_the_post_script_reads():
    block = re.search(r"wrdata wenergy\.dat(.*?)\n(?!\+)", DECK.read_text().lower(), re.S)[1]
    assert set(post.needed()) <= set(block.replace("+", " ").split())


def test_missing_column_fails(tmp_path):
    rewrite(copy_run(tmp_path), lambda waves: waves.pop("i(vpre6)"))
    done = postrun.run("wenergy", tmp_path)
    assert done.returncode == 1 and "no column i(vpre6)" in done.stderr
    assert done.stdout == ""


def test_missing_log_value_fails_the_post(tmp_path):
    copy_run(tmp_path)
    log = tmp_path / "run.log"
    log.write_text(log.read_text().replace("sinkwindow", "sink_window"))
    done = postrun.run("wenergy", tmp_path)
    assert done.returncode == 1 and "prints no sinkwindow" in done.stderr
    assert done.stdout == ""


def test_missing_log_fails_the_post(tmp_path):
    copy_run(tmp_path)
    (tmp_path / "run.log").unlink()
    done = postrun.run("wenergy", tmp_path)
    assert done.returncode == 1 and "no simulator log" in done.stderr and done.stdout == ""


def test_garbled_dat_fails(tmp_path):
    copy_run(tmp_path)
    data = tmp_path / "wenergy.dat"
    lines = data.read_text().splitlines()
    values = lines[10].split()
    values[5] = "1.2.3e-3"
    lines[10] = " ".join(values)
    data.write_text("\n".join(lines) + "\n")
    done = postrun.run("wenergy", tmp_path)
    assert done.returncode == 1 and "cannot be read as a table of numbers" in done.stderr
    assert done.stdout == "" and "Traceback" not in done.stderr


def test_time_that_does_not_increase_fails(tmp_path):
    def swapped(waves):
        waves["time"][[20, 21]] = waves["time"][[21, 20]]

    rewrite(copy_run(tmp_path), swapped)
    done = postrun.run("wenergy", tmp_path)
    assert done.returncode == 1 and "time does not increase" in done.stderr and done.stdout == ""


def test_missing_dat_fails(tmp_path):
    done = postrun.run("wenergy", tmp_path)
    assert done.returncode == 1 and "no waveform file" in done.stderr and done.stdout == ""
