import importlib.util
import re
import shutil
from pathlib import Path

import numpy as np
import pytest

import postrun
from wolcellkit.measure.flipflop import (AGREE, HOLD_OFFSETS, SETUP_OFFSETS, SLOWER, FlipFlopError, Run, check_plan,
                                         least_offset, meas_gap, measure, measured_by_ngspice, outcome, read_runs,
                                         setup_passes, worst)

VDD = 1.2
PS = 1e-12
DECK = Path("benches/dff.sp")
UNITS = {"p": 1e-12, "n": 1e-9}

# synthetic runs, written by tests/cases/dff/make_fixture.py
CASE = Path("tests/cases/dff")


def load(path: Path, name: str):
    spec = importlib.util.spec_from_file_location(name, path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


fixture = load(CASE / "make_fixture.py", "dff_fixture")
printed = postrun.printed


def single(kind: str, offset_ps: float, qrise: list, qfall: list | None = None) -> Run:
    """One run on a 1 ps grid from the fixture's timing, Q given as (ps, V) points."""
    time = np.arange(fixture.BEGIN, fixture.STOP + 0.5, 1.0)
    waves = {"time": time * PS}
    for name, points in (("v(clk)", fixture.clock()), ("v(qrise)", qrise),
                         ("v(qfall)", qfall or fixture.output("fall", 170.0))):
        waves[name] = np.interp(time, [p[0] for p in points], [p[1] for p in points])
    waves["v(drise)"] = waves["v(dfall)"] = np.zeros_like(time)
    return Run(kind, offset_ps * PS, waves)


def written(folder: Path, **tables) -> Path:
    fixture.write(folder, **tables)
    return folder


def copied(folder: Path) -> Path:
    for name in ("dff.dat", "run.log"):
        shutil.copy(CASE / name, folder / name)
    return folder


def refused(folder: Path, message: str) -> None:
    done = postrun.run("dff", folder)
    assert done.returncode == 1 and message in done.stderr, done.stderr
    assert done.stdout == "" and "Traceback" not in done.stderr


# hand figures of the synthetic runs

def test_post_figures_match_the_hand_values():
    done = postrun.run("dff", CASE)
    assert done.returncode == 0, done.stderr
    figures = printed(done)
    for name, value in fixture.FIGURES.items():
        assert figures[f"{name}_ps"] == pytest.approx(value, abs=0.05)
    assert figures["meas_gap_ps"] == pytest.approx(0.0, abs=0.001)


def test_fixture_is_what_its_generator_writes(tmp_path):
    written(tmp_path)
    for name in ("dff.dat", "run.log"):
        assert (tmp_path / name).read_text() == (CASE / name).read_text()


def test_clock_to_output_by_hand():
    # CLK passes 0.6 V at 1300 ps; Q rises from 0 at 1442 ps to 1.2 V at 1462 ps, so it passes
    # 0.6 V at 1452 ps, 152 ps after the edge
    found = outcome(single("reference", 0, [(850, 0.0), (1442, 0.0), (1462, VDD)]), "rise", VDD)
    assert found.took and found.delay == pytest.approx(152 * PS, abs=1e-3 * PS)


# limits

@pytest.mark.parametrize("delay_ps, passes", [(164.9, True), (165.1, False)])
def test_setup_slowdown_just_past_110_pct(delay_ps, passes):
    run = single("setup", 40, fixture.output("rise", delay_ps))
    assert setup_passes(outcome(run, "rise", VDD), 150 * PS) == passes
    assert SLOWER * 150 == pytest.approx(165)


@pytest.mark.parametrize("end, took", [(0.9 * VDD + 0.001, True), (0.9 * VDD - 0.001, False)])
def test_settled_q_just_past_10_pct_of_its_rail(end, took):
    run = single("hold", 0, [(850, 0.0), (1440, 0.0), (1460, end), (2300, end)])
    assert outcome(run, "rise", VDD).took == took


@pytest.mark.parametrize("gap_ps, agrees", [(0.99, True), (1.01, False)])
def test_meas_gap_just_past_1_ps(gap_ps, agrees):
    figures = {"clk_to_q_rise": 150 * PS, "clk_to_q_fall": 170 * PS}
    ngspice = {"rise": (150 + gap_ps) * PS, "fall": 170 * PS}
    if agrees:
        assert meas_gap(figures, ngspice) == pytest.approx(gap_ps * PS)
    else:
        with pytest.raises(FlipFlopError, match="apart"):
            meas_gap(figures, ngspice)
    assert AGREE == 1e-12




@pytest.mark.parametrize("least_ps", [295, 300])
def test_setup_up_to_the_row_is_printed_as_the_offset(tmp_path, least_ps):
    # the row's 300 ps is the sweep's end, so a setup just past it is refused (the test of 305 ps)
    table = {"rise": {least_ps: 151.0, least_ps - 5: 200.0}, "fall": fixture.SETUP["fall"]}
    done = postrun.run("dff", written(tmp_path, setup=table))
    assert done.returncode == 0, done.stderr
    assert printed(done)["setup_ps"] == least_ps


def test_setup_at_the_end_of_the_sweep_is_printed(tmp_path):
    table = {"rise": {300: 151.0, 295: 200.0}, "fall": fixture.SETUP["fall"]}
    done = postrun.run("dff", written(tmp_path, setup=table))
    assert done.returncode == 0, done.stderr
    assert printed(done)["setup_ps"] == 300.0


def test_setup_past_the_end_of_the_sweep_prints_nothing(tmp_path):
    refused(written(tmp_path, setup={"rise": {305: 151.0}, "fall": fixture.SETUP["fall"]}),
            "never takes the new value at any offset from 0 to 300 ps")


@pytest.mark.parametrize("delay_ps", [399.9, 400.1])
def test_clock_to_output_just_past_the_row(tmp_path, delay_ps):
    done = postrun.run("dff", written(tmp_path, reference={"rise": 150.0, "fall": delay_ps}))
    assert done.returncode == 0, done.stderr
    assert printed(done)["clk_to_q_ps"] == delay_ps


def test_hold_at_the_row_is_printed(tmp_path):
    done = postrun.run("dff", written(tmp_path, hold={"rise": 100, "fall": -5}))
    assert done.returncode == 0, done.stderr
    assert printed(done)["hold_ps"] == 100.0


def test_hold_past_the_row_is_past_the_sweep_and_prints_nothing(tmp_path):
    # the hold sweep ends at the row's 100 ps, so a longer hold fails at every offset
    refused(written(tmp_path, hold={"rise": 105, "fall": -5}),
            "never takes the new value at any offset from -100 to 100 ps")


# the worse of two, in both orders

@pytest.mark.parametrize("first, second", [(40e-12, -5e-12), (-5e-12, 40e-12)])
def test_worst_picks_the_greater_in_both_orders(first, second):
    assert worst(first, second) == 40e-12


def test_worst_refuses_a_value_that_is_no_time():
    with pytest.raises(FlipFlopError, match="no time"):
        worst(float("nan"), 10e-12)


def test_rise_side_worse_in_every_figure(tmp_path):
    reference = {"rise": 180.0, "fall": 150.0}
    setup = {"rise": {70: 190.0, 65: 300.0}, "fall": {30: 151.0, 25: 300.0}}
    done = postrun.run("dff", written(tmp_path, reference=reference, setup=setup, hold={"rise": 15, "fall": -20}))
    assert done.returncode == 0, done.stderr
    figures = printed(done)
    assert figures["clk_to_q_ps"] == 180.0 and figures["clk_to_q_fall_ps"] == 150.0
    assert figures["setup_ps"] == 70.0 and figures["setup_fall_ps"] == 30.0
    assert figures["hold_ps"] == 15.0 and figures["hold_fall_ps"] == -20.0


def test_fall_side_worse_in_every_figure(tmp_path):
    done = postrun.run("dff", written(tmp_path, hold={"rise": -20, "fall": 15}))
    assert done.returncode == 0, done.stderr
    figures = printed(done)
    assert figures["clk_to_q_ps"] == 170.0 and figures["setup_ps"] == 55.0
    assert figures["hold_ps"] == 15.0 and figures["hold_rise_ps"] == -20.0


# the offset sweeps

def test_least_offset_needs_every_larger_offset_to_pass():
    passes = {k * 5 * PS: k >= 6 or k == 4 for k in range(0, 11)}
    assert least_offset(passes, "setup") == pytest.approx(30 * PS)


def test_least_offset_in_a_list_that_never_fails_is_refused():
    with pytest.raises(FlipFlopError, match="does not reach the limit"):
        least_offset({k * 5 * PS: True for k in range(4)}, "setup")


def test_largest_offset_failing_is_refused():
    with pytest.raises(FlipFlopError, match="the largest offset"):
        least_offset({0.0: True, 5 * PS: False}, "setup")


def test_q_that_never_captures_prints_nothing(tmp_path):
    setup = {"rise": {305: 150.0}, "fall": fixture.SETUP["fall"]}
    refused(written(tmp_path, setup=setup), "Q never takes the new value at any offset")


def test_q_that_captures_only_slowly_prints_nothing(tmp_path):
    # every setup run captures, but 20 % slower than the reference
    setup = {"rise": {offset: 180.0 for offset in fixture.SETUPS}, "fall": fixture.SETUP["fall"]}
    refused(written(tmp_path, setup=setup), "Q never takes the new value")


def test_hold_glitch_back_to_the_old_value_fails():
    run = single("hold", 5, fixture.output("rise", 150.0, 1510.0))
    found = outcome(run, "rise", VDD)
    assert found.delay == pytest.approx(150 * PS) and not found.took


def test_q_left_between_the_rails_fails():
    run = single("setup", 40, [(850, 0.0), (1440, 0.0), (1460, 0.7), (2300, 0.7)])
    assert not outcome(run, "rise", VDD).took


def test_q_not_at_its_old_value_at_the_edge_is_refused():
    with pytest.raises(FlipFlopError, match="not its old value"):
        outcome(single("setup", 40, [(850, VDD), (2300, VDD)]), "rise", VDD)


def test_clock_that_rises_twice_is_refused():
    run = single("setup", 40, fixture.output("rise", 150.0))
    run.waves["v(clk)"][-50:] = VDD
    run.waves["v(clk)"][-60:-50] = 0.0
    with pytest.raises(FlipFlopError, match="CLK rises 2 times"):
        outcome(run, "rise", VDD)


def test_measure_refuses_runs_without_a_reference():
    with pytest.raises(FlipFlopError, match="0 reference runs"):
        measure([single("setup", 40, fixture.output("rise", 150.0))], VDD)


# the file and its plan

def test_runs_are_read_in_order_with_kind_and_offset():
    runs = read_runs(CASE / "dff.dat")
    assert len(runs) == 1 + len(SETUP_OFFSETS) + len(HOLD_OFFSETS)
    assert runs[0].kind == "reference" and runs[1].kind == "setup" and runs[-1].kind == "hold"
    assert runs[1].offset == 0.0 and runs[-1].offset == pytest.approx(100 * PS)
    check_plan(runs)


def test_missing_file_fails(tmp_path):
    (tmp_path / "run.log").write_text(fixture.log())
    refused(tmp_path, "no run file")


def test_garbled_value_fails(tmp_path):
    data = copied(tmp_path) / "dff.dat"
    lines = data.read_text().splitlines()
    lines[5] = lines[5].replace("e-09", "e-0.9", 1)
    data.write_text("\n".join(lines) + "\n")
    refused(tmp_path, "is no row of numbers")


def test_garbled_header_fails(tmp_path):
    data = copied(tmp_path) / "dff.dat"
    data.write_text(data.read_text().replace("v(qfall)", "v(qfal)", 1))
    refused(tmp_path, "the header names")


def test_file_cut_inside_a_row_fails(tmp_path):
    data = copied(tmp_path) / "dff.dat"
    text = data.read_text()
    data.write_text(text[:len(text) - 20])
    refused(tmp_path, "finite ones expected")


def test_file_cut_after_a_row_fails(tmp_path):
    data = copied(tmp_path) / "dff.dat"
    lines = data.read_text().splitlines()
    data.write_text("\n".join(lines[:-3]) + "\n")
    refused(tmp_path, "spans")


def test_file_cut_after_a_run_fails(tmp_path):
    data = copied(tmp_path) / "dff.dat"
    text = data.read_text()
    data.write_text(text[:text.rindex(" time")])
    refused(tmp_path, "the hold sweep ran 40 offsets")


def test_sweep_off_its_grid_fails():
    runs = read_runs(CASE / "dff.dat")
    shifted = [Run(run.kind, run.offset + (1 * PS if run.kind == "setup" else 0), run.waves) for run in runs]
    with pytest.raises(FlipFlopError, match="the setup sweep ran 61 offsets"):
        check_plan(shifted)


def test_offset_that_changes_inside_a_run_fails(tmp_path):
    data = copied(tmp_path) / "dff.dat"
    lines = data.read_text().splitlines()
    lines[3] = " ".join(lines[3].split()[:-1] + ["5e-12"])
    data.write_text("\n".join(lines) + "\n")
    refused(tmp_path, "one value through a run")


def test_missing_log_fails(tmp_path):
    copied(tmp_path)
    (tmp_path / "run.log").unlink()
    refused(tmp_path, "no simulator log")


def test_missing_meas_fails(tmp_path):
    log = copied(tmp_path) / "run.log"
    log.write_text(log.read_text().replace("meas_clk_to_q_fall", "meas_other"))
    refused(tmp_path, "holds no meas_clk_to_q_fall")


def test_garbled_meas_fails(tmp_path):
    log = tmp_path / "run.log"
    log.write_text("meas_clk_to_q_rise = 1.5e-10\nmeas_clk_to_q_fall = failed\n")
    with pytest.raises(FlipFlopError, match="no number"):
        measured_by_ngspice(log)


def test_meas_far_from_the_post_script_fails_the_post(tmp_path):
    log = copied(tmp_path) / "run.log"
    log.write_text(log.read_text().replace("1.700000e-10", "1.712000e-10", 1))
    refused(tmp_path, "apart")


def test_missing_supply_fails(tmp_path):
    done = postrun.run("dff", copied(tmp_path), SIGNOFF_VDD="")
    assert done.returncode == 1 and "SIGNOFF_VDD" in done.stderr and done.stdout == ""


# the deck

def test_deck_runs_the_module_offsets():
    text = DECK.read_text()
    for name, offsets in (("setups", SETUP_OFFSETS), ("holds", HOLD_OFFSETS)):
        found = re.search(rf"^compose {name} start=(\S+) stop=(\S+) step=(\S+)$", text, re.M)
        start, stop, step = (float(value) for value in found.groups())
        listed = np.arange(start, stop + step / 2, step)
        assert np.allclose(listed, offsets, rtol=0, atol=1e-16)


def test_fixture_follows_the_deck_timing():
    text = DECK.read_text()
    values = {"vdd": VDD}
    for line in re.findall(r"^\.(?:cs)?param (.*)$", text, re.M):
        for name, value in re.findall(r"(\w+)=(\{[^}]*\}|\S+)", line):
            expression = re.sub(r"(\d+(?:\.\d+)?)([pn])\b", lambda found: f"({found[1]}*{UNITS[found[2]]})",
                                value.strip("{}"))
            values[name] = eval(expression, {}, values)
    deck = {name: values[name] / PS for name in ("begin", "edge", "stop", "early", "period")}
    assert (fixture.BEGIN, fixture.EDGE, fixture.STOP, fixture.EARLY) == pytest.approx(
        (deck["begin"], deck["edge"], deck["stop"], deck["early"]))
    assert fixture.FALL == pytest.approx(deck["edge"] + deck["period"] / 2)
    assert np.allclose(np.array(fixture.SETUPS) * PS, SETUP_OFFSETS, rtol=0, atol=1e-16)
    assert np.allclose(np.array(fixture.HOLDS) * PS, HOLD_OFFSETS, rtol=0, atol=1e-16)


def test_deck_writes_the_columns_the_module_reads():
    for line in re.findall(r"^\s*wrdata dff\.dat (.*)$", DECK.read_text(), re.M):
        assert ("time",) + tuple(line.lower().split()) == fixture.COLUMNS
    assert "set num_threads=1" in DECK.read_text()
