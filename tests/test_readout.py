import importlib.util
import re
from pathlib import Path

import numpy as np
import pytest

import postrun
from wolcellkit.measure.delay import DelayError
from wolcellkit.measure.readout import (LONGER, MARGIN, NAMES, SHORTER, ReadoutError, check_estimate, events,
                                        excursion, hold, read_run, sink_capacitance)

VDD = 1.2
PS = 1e-12
DECK = Path("benches/readout.sp")

# synthetic run, written by tests/cases/readout/make_fixture.py
CASE = Path("tests/cases/readout")


def load(path: Path, name: str):
    spec = importlib.util.spec_from_file_location(name, path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


fixture = load(CASE / "make_fixture.py", "readout_fixture")
printed = postrun.printed


def written(folder: Path, **changes) -> Path:
    fixture.write(folder, **changes)
    return folder


def waves_of(**changes) -> dict[str, np.ndarray]:
    shapes = fixture.waves(**changes)
    time = np.arange(0.0, fixture.STOP + 0.5, 1.0)
    found = {"time": time * PS}
    for name, points in shapes.items():
        found[name] = np.interp(time, [p[0] for p in points], [p[1] for p in points])
    return found


def refused(folder: Path, message: str) -> None:
    done = postrun.run("readout", folder)
    assert done.returncode == 1 and message in done.stderr, done.stderr
    assert done.stdout == "" and "Traceback" not in done.stderr


# hand figures of the synthetic run

def test_post_figures_match_the_hand_values():
    done = postrun.run("readout", CASE)
    assert done.returncode == 0, done.stderr
    figures = printed(done)
    for name, value in fixture.FIGURES.items():
        assert figures[name] == pytest.approx(value, abs=0.01)


def test_fixture_is_what_its_generator_writes(tmp_path):
    written(tmp_path)
    assert (tmp_path / "readout.dat").read_text() == (CASE / "readout.dat").read_text()


def test_events_by_hand():
    found = events(waves_of(), VDD)
    assert (found.read, found.sense, found.latch, found.restore) == pytest.approx(
        (300 * PS, 350 * PS, 500 * PS, 620 * PS), abs=1e-3 * PS)


def test_sink_capacitance_by_hand():
    # 20 uA while BLB falls from 1.1 V at 1050 ps to 0.2 V at 1410 ps: 7.2 fC over 0.9 V
    found = sink_capacitance(waves_of(), 1.1, 0.2, 620 * PS)
    assert found == pytest.approx(8e-15, rel=1e-6)


# limits

@pytest.mark.parametrize("dip, errors", [(MARGIN * VDD - 0.001, 0), (MARGIN * VDD + 0.001, 1)])
def test_dout_just_past_10_pct_of_its_rail(tmp_path, dip, errors):
    done = postrun.run("readout", written(tmp_path, dip={1: dip, 0: 0.0}))
    assert done.returncode == 0, done.stderr
    assert printed(done)["errors"] == errors
    assert printed(done)["hold_mv"] == pytest.approx(dip * 1000, abs=0.05)


@pytest.mark.parametrize("ratio, agrees", [(LONGER - 0.01, True), (LONGER + 0.01, False),
                                           (1 / SHORTER + 0.01, True), (1 / SHORTER - 0.01, False)])
def test_estimate_just_past_its_factor(ratio, agrees):
    if agrees:
        assert check_estimate(ratio * 100 * PS, 100 * PS) == pytest.approx(ratio)
    else:
        with pytest.raises(ReadoutError, match="times the hand estimate"):
            check_estimate(ratio * 100 * PS, 100 * PS)


def test_read_current_twice_the_cells_fails_the_post(tmp_path):
    # a reference current of 160 uA halves the estimate to 50 ps, 2.2 times short of 110 ps
    refused(written(tmp_path, read_current=160.0), "times the hand estimate")


def test_read_current_half_the_cells_fails_the_post(tmp_path):
    refused(written(tmp_path, read_current=40.0), "times the hand estimate")


def test_decision_just_past_the_row(tmp_path):
    for decision, expected in ((449.9, 149.9), (450.1, 150.1)):
        # the read current that keeps the hand estimate at 1 / 1.1 of the decision: 8 fF x 1 V / I
        current = 8.0 / (expected / 1.1) * 1000
        done = postrun.run("readout", written(tmp_path, decision=decision, read_current=current))
        assert done.returncode == 0, done.stderr
        assert printed(done)["decision_ps"] == pytest.approx(expected, abs=0.05)


# the worse of the two columns, in both orders

@pytest.mark.parametrize("dip, larger", [({1: 0.05, 0: 0.02}, 1), ({1: 0.02, 0: 0.05}, 0)])
def test_hold_is_the_larger_excursion_in_both_orders(dip, larger):
    waves = waves_of(dip=dip)
    assert hold(waves, 500 * PS, VDD) == pytest.approx(0.05)
    assert excursion(waves, larger, 500 * PS, VDD) == pytest.approx(0.05)


@pytest.mark.parametrize("dip, errors", [({1: 0.5, 0: 0.0}, 1), ({1: 0.0, 0: 0.5}, 1), ({1: 0.5, 0: 0.5}, 2)])
def test_errors_count_each_column(tmp_path, dip, errors):
    done = postrun.run("readout", written(tmp_path, dip=dip))
    assert done.returncode == 0, done.stderr
    assert printed(done)["errors"] == errors


# a latch that never opens, and other reads that cannot be judged

def test_latch_that_never_opens_is_two_errors(tmp_path):
    shapes = fixture.waves()
    shapes["v(dout1)"] = [(0.0, 0.0), (fixture.STOP, 0.0)]
    shapes["v(dout0)"] = [(0.0, VDD), (fixture.STOP, VDD)]
    (tmp_path / "readout.dat").write_text(fixture.table(shapes))
    done = postrun.run("readout", tmp_path)
    assert done.returncode == 0, done.stderr
    assert printed(done)["errors"] == 2 and printed(done)["hold_mv"] == pytest.approx(1200.0)


def test_dout_that_starts_at_the_value_read_is_refused(tmp_path):
    refused(written(tmp_path, dout_starts=(VDD, VDD)), "not the opposite of the value read")


def test_sense_output_that_never_rises_fails(tmp_path):
    shapes = fixture.waves()
    shapes["v(xro1.sn)"] = [(0.0, 0.0), (fixture.STOP, 0.0)]
    (tmp_path / "readout.dat").write_text(fixture.table(shapes))
    refused(tmp_path, "no rise through 0.6 V")


def test_sink_that_stops_above_the_decision_level_fails(tmp_path):
    refused(written(tmp_path, sink_slope=0.001), "the sink does not take BLB")


def test_sense_enable_that_never_falls_fails(tmp_path):
    shapes = fixture.waves()
    shapes["v(sae)"] = [(0.0, 0.0), (340.0, 0.0), (360.0, VDD), (fixture.STOP, VDD)]
    (tmp_path / "readout.dat").write_text(fixture.table(shapes))
    refused(tmp_path, "no fall through 0.6 V")


def test_row_line_that_rises_after_sae_is_refused():
    waves = waves_of()
    waves["v(r0)"] = np.interp(waves["time"], [0, 390 * PS, 410 * PS, 1], [0, 0, VDD, VDD])
    with pytest.raises(ReadoutError, match="out of order"):
        events(waves, VDD)


def test_precharge_that_never_returns_fails():
    waves = waves_of()
    waves["v(pcb)"][waves["time"] > 260 * PS] = VDD
    with pytest.raises(DelayError, match="no fall through 0.6 V after 500.0 ps"):
        events(waves, VDD)


# the file

def test_missing_file_fails(tmp_path):
    refused(tmp_path, "no data file")


def test_missing_column_fails(tmp_path):
    data = written(tmp_path) / "readout.dat"
    data.write_text(data.read_text().replace("i(vref)", "i(vother)"))
    refused(tmp_path, "0 columns named i(vref)")


def test_garbled_value_fails(tmp_path):
    data = written(tmp_path) / "readout.dat"
    lines = data.read_text().splitlines()
    values = lines[5].split()
    values[3] = "1.2.3"
    lines[5] = " ".join(values)
    data.write_text("\n".join(lines) + "\n")
    refused(tmp_path, "cannot be read as a table of numbers")


def test_file_cut_inside_a_row_fails(tmp_path):
    data = written(tmp_path) / "readout.dat"
    text = data.read_text()
    data.write_text(text[:len(text) - 30])
    refused(tmp_path, "cannot be read as a table of numbers")


def test_file_cut_before_the_precharge_returns_fails(tmp_path):
    data = written(tmp_path) / "readout.dat"
    lines = data.read_text().splitlines()
    kept = [line for line in lines[2:] if float(line.split()[0]) < 600 * PS]
    data.write_text("\n".join(lines[:2] + kept) + "\n")
    refused(tmp_path, "no fall through 0.6 V")


def test_time_that_does_not_increase_fails(tmp_path):
    data = written(tmp_path) / "readout.dat"
    lines = data.read_text().splitlines()
    lines[6], lines[7] = lines[7], lines[6]
    data.write_text("\n".join(lines) + "\n")
    refused(tmp_path, "time does not increase")


def test_missing_supply_fails(tmp_path):
    done = postrun.run("readout", written(tmp_path), SIGNOFF_VDD="abc")
    assert done.returncode == 1 and "SIGNOFF_VDD" in done.stderr and done.stdout == ""


def test_read_run_reads_the_named_columns():
    waves = read_run(CASE / "readout.dat")
    assert tuple(waves) == NAMES


# the deck

def test_deck_writes_what_the_post_script_reads():
    line = re.search(r"^wrdata readout\.dat (.*)$", DECK.read_text(), re.M)[1]
    assert ("time",) + tuple(line.lower().split()) == NAMES


def test_deck_has_eight_rows_on_each_column_and_no_multiplier():
    text = DECK.read_text()
    for column in (0, 1):
        rows = re.findall(rf"^x{column}r(\d) bl{column} blb{column} .* sram8t$", text, re.M)
        assert sorted(rows) == [str(row) for row in range(8)]
    assert not re.search(r"\bm\s*=", text, re.I)
    assert "set num_threads=1" in text


def test_deck_starts_each_latch_at_the_opposite_value():
    text = DECK.read_text()
    assert re.search(r"v\(dout1\)=0 v\(xro1\.X\)=\{vdd\}", text)
    assert re.search(r"v\(dout0\)=\{vdd\} v\(xro0\.X\)=0", text)
    assert re.search(r"v\(x1r0\.Q\)=\{vdd\} v\(x1r0\.QB\)=0 v\(x0r0\.Q\)=0 v\(x0r0\.QB\)=\{vdd\}", text)


def test_deck_senses_for_200_ps():
    assert re.search(r"^\.param .*\bsense=200p\b", DECK.read_text(), re.M)
