import importlib.util
import re
from pathlib import Path

import numpy as np
import pytest

import postrun
from wolcellkit.measure.delay import DelayError
from wolcellkit.measure.readout import (BAND, LONGER, NAMES, SHORTER, ReadoutError, check_estimate, decision, events,
                                        excursion, hold, read_run, sink_capacitance)

VDD = 1.2
PS = 1e-12
DECK = Path("benches/readout.sp")
POST = Path("benches/post/readout.py")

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


def reshaped(folder: Path, **shapes) -> Path:
    """The fixture with some waveforms replaced by the given points."""
    fixture.write(folder)
    waves = fixture.waves() | {f"v({name})": points for name, points in shapes.items()}
    (folder / "readout.dat").write_text(fixture.table(waves))
    return folder


def waves_of(**changes) -> dict[str, np.ndarray]:
    shapes = fixture.waves(**changes)
    time = np.arange(0.0, fixture.STOP + 0.5, 1.0)
    found = {"time": time * PS}
    for name, points in shapes.items():
        found[name] = np.interp(time, [p[0] for p in points], [p[1] for p in points])
    return found


def flat(level: float) -> list:
    return [(0.0, level), (fixture.STOP, level)]


def refused(folder: Path, message: str, **environment: str) -> None:
    done = postrun.run("readout", folder, **environment)
    assert done.returncode == 1 and message in done.stderr, done.stderr
    assert done.stdout == "" and "Traceback" not in done.stderr


def figures_of(folder: Path) -> dict[str, float]:
    done = postrun.run("readout", folder)
    assert done.returncode == 0, done.stderr
    return printed(done)


def current_for(decision_ps: float) -> float:
    """The read current in uA that keeps the hand estimate at 1 / 1.1 of the decision: 8 fF x 1 V / I."""
    return 8.0 / (decision_ps / 1.1) * 1000


# hand figures of the synthetic run

def test_post_figures_match_the_hand_values():
    figures = figures_of(CASE)
    assert set(figures) == set(fixture.FIGURES)
    for name, value in fixture.FIGURES.items():
        assert figures[name] == pytest.approx(value, abs=0.01)


def test_fixture_is_what_its_generator_writes(tmp_path):
    written(tmp_path)
    for name in ("readout.dat", "run.log"):
        assert (tmp_path / name).read_text() == (CASE / name).read_text()


def test_events_by_hand():
    found = events(waves_of(), VDD)
    assert (found.off, found.read, found.sense, found.latch, found.restore, found.restored) == pytest.approx(
        (1000 * PS, 1100 * PS, 1300 * PS, 1500 * PS, 1800 * PS, 1872 * PS), abs=1e-3 * PS)


def test_sink_capacitance_by_hand():
    # 20 uA while BLB falls from 1.1 V at 250 ps to 0.2 V at 610 ps: 7.2 fC over 0.9 V
    assert sink_capacitance(waves_of(), 1.1, 0.2) == pytest.approx(8e-15, rel=1e-6)


def test_sink_levels_in_the_wrong_order_fail():
    with pytest.raises(ReadoutError, match="wrong order"):
        sink_capacitance(waves_of(), 0.2, 1.1)


# the margin's row and the decision

@pytest.mark.parametrize("decided, margin", [(1450.1, 49.9), (1449.9, 50.1)])
def test_margin_just_past_its_row(tmp_path, decided, margin):
    figures = figures_of(written(tmp_path, decision=decided, read_current=current_for(decided - 1100)))
    assert figures["margin_ps"] == pytest.approx(margin, abs=0.05)
    assert figures["decision_ps"] == pytest.approx(decided - 1100, abs=0.05)


def test_decision_after_the_latch_gives_a_negative_margin_and_an_error(tmp_path):
    figures = figures_of(written(tmp_path, decision=1550.0, read_current=current_for(450.0)))
    assert figures["margin_ps"] == pytest.approx(-50.0, abs=0.05)
    assert figures["errors"] == 1


def test_latch_slower_than_the_margin_is_caught_by_the_errors(tmp_path):
    # SN is decided 290 ps ahead of the latch, but DOUT of column 1 only passes 50 % 5 ps after it
    late = [(0.0, 0.0), (1490.0, 0.0), (1520.0, VDD), (fixture.STOP, VDD)]
    figures = figures_of(reshaped(tmp_path, dout1=late))
    assert figures["margin_ps"] == pytest.approx(290.0, abs=0.05)
    assert figures["errors"] == 1


def test_kick_of_the_sense_output_that_sags_back_is_not_the_decision():
    waves = waves_of()
    kicked = (waves["time"] > 1140 * PS) & (waves["time"] < 1160 * PS)
    waves["v(xro1.sn)"][kicked] = 0.8
    found = decision(waves, events(waves, VDD), VDD)
    assert found.time == pytest.approx(110 * PS, abs=1e-3 * PS)


def test_kick_that_ngspice_takes_as_the_decision_voids_the_run(tmp_path):
    # meas takes the first rise, at the kick's 1150 ps, so the two disagree by 60 ps
    reshaped(tmp_path, **{"xro1.sn": [(0.0, 0.0), (1140.0, 0.0), (1150.0, 0.8), (1160.0, 0.0), (1200.0, 0.0),
                                      (1220.0, VDD), (1840.0, VDD), (1860.0, 0.0), (fixture.STOP, 0.0)]})
    (tmp_path / "run.log").write_text(fixture.log(decision=1147.5))
    refused(tmp_path, "by the simulator's meas_decision")


def test_sense_output_high_before_r_rises_is_refused(tmp_path):
    refused(reshaped(tmp_path, **{"xro1.sn": [(0.0, VDD), (1840.0, VDD), (1860.0, 0.0), (fixture.STOP, 0.0)]}),
            "BLB was not precharged")


# DOUT's band and the worse of the two columns

@pytest.mark.parametrize("dip, errors", [(BAND * VDD - 0.001, 0), (BAND * VDD + 0.001, 1)])
def test_dout_just_past_10_pct_of_its_rail(tmp_path, dip, errors):
    figures = figures_of(written(tmp_path, dip={1: dip, 0: 0.0}))
    assert figures["errors"] == errors
    assert figures["hold_mv"] == pytest.approx(dip * 1000, abs=0.05)


@pytest.mark.parametrize("dip, larger", [({1: 0.05, 0: 0.02}, 1), ({1: 0.02, 0: 0.05}, 0)])
def test_hold_is_the_larger_excursion_in_both_orders(dip, larger):
    waves = waves_of(dip=dip)
    assert hold(waves, 1500 * PS, VDD) == pytest.approx(0.05)
    assert excursion(waves, larger, 1500 * PS, VDD) == pytest.approx(0.05)


@pytest.mark.parametrize("dip, errors", [({1: 0.5, 0: 0.0}, 1), ({1: 0.0, 0: 0.5}, 1), ({1: 0.5, 0: 0.5}, 2)])
def test_errors_count_each_column(tmp_path, dip, errors):
    assert figures_of(written(tmp_path, dip=dip))["errors"] == errors


def test_latch_that_never_opens_is_two_errors(tmp_path):
    figures = figures_of(reshaped(tmp_path, dout1=flat(0.0), dout0=flat(VDD)))
    assert figures["errors"] == 2 and figures["hold_mv"] == pytest.approx(1200.0)


def test_dout_that_starts_at_the_value_read_is_refused(tmp_path):
    refused(written(tmp_path, dout_starts=(VDD, VDD)), "not the opposite of the value read")


# the second method of the decision time

@pytest.mark.parametrize("ratio, agrees", [(LONGER - 0.01, True), (LONGER + 0.01, False),
                                           (1 / SHORTER + 0.01, True), (1 / SHORTER - 0.01, False)])
def test_estimate_just_past_its_factor(ratio, agrees):
    if agrees:
        assert check_estimate(ratio * 100 * PS, 100 * PS) == pytest.approx(ratio)
    else:
        with pytest.raises(ReadoutError, match="times the hand estimate"):
            check_estimate(ratio * 100 * PS, 100 * PS)


def test_read_current_twice_the_cells_fails_the_post(tmp_path):
    # 160 uA halves the estimate to 50 ps, 2.2 times short of 110 ps
    refused(written(tmp_path, read_current=160.0), "times the hand estimate")


def test_read_current_half_the_cells_fails_the_post(tmp_path):
    refused(written(tmp_path, read_current=40.0), "times the hand estimate")


def test_sink_that_stops_above_the_decision_level_fails(tmp_path):
    refused(written(tmp_path, sink_slope=0.001), "the sink does not take BLB")


# ngspice's meas of the same run

@pytest.mark.parametrize("shift, agrees", [(0.9, True), (1.1, False), (-1.1, False)])
def test_meas_just_past_its_agreement(tmp_path, shift, agrees):
    folder = written(tmp_path, margin=290.0 + shift)
    if agrees:
        assert figures_of(folder)["meas_gap_ps"] == pytest.approx(0.9, abs=0.01)
    else:
        refused(folder, "by the simulator's meas_margin")


def test_meas_of_the_margin_with_its_sense_swapped_fails(tmp_path):
    refused(written(tmp_path, margin=-290.0), "by the simulator's meas_margin")


def test_failed_meas_fails(tmp_path):
    folder = written(tmp_path)
    log = folder / "run.log"
    lines = [line for line in log.read_text().splitlines() if not line.startswith("meas_decision")]
    log.write_text("\n".join(lines + [" meas tran meas_decision trig v(r0) ... failed!"]) + "\n")
    refused(folder, "prints no meas_decision")


def test_missing_log_fails(tmp_path):
    (written(tmp_path) / "run.log").unlink()
    refused(tmp_path, "no simulator log")


# missing edges: each fails and prints nothing

@pytest.mark.parametrize("net, points, message", [
    ("xro1.sn", flat(0.0), "XRO1.SN: no rise through 0.6 V"),
    ("r0", flat(0.0), "R0: no rise through 0.6 V"),
    ("sae", flat(0.0), "SAE: no rise through 0.6 V"),
    ("sae", [(0.0, 0.0), (1290.0, 0.0), (1310.0, VDD), (fixture.STOP, VDD)], "SAE: no fall through 0.6 V"),
    ("pcb", flat(0.0), "PCB: no rise through 0.6 V"),
    ("pcb", [(0.0, 0.0), (990.0, 0.0), (1010.0, VDD), (fixture.STOP, VDD)], "PCB: no fall through 0.6 V after 1000.0 ps"),
    ("blb1", [(0.0, VDD), (1110.0, VDD), (1210.0, 0.2), (1230.0, 0.0), (fixture.STOP, 0.0)],
     "the run ends before the precharge brings BLB"),
])
def test_missing_edge_fails(tmp_path, net, points, message):
    refused(reshaped(tmp_path, **{net: points}), message)


def test_sink_that_never_draws_fails(tmp_path):
    fixture.write(tmp_path)
    waves = fixture.waves() | {"i(vsink)": flat(0.0)}
    (tmp_path / "readout.dat").write_text(fixture.table(waves))
    refused(tmp_path, "the sink draws no current")


def test_reference_cell_that_draws_nothing_fails(tmp_path):
    fixture.write(tmp_path)
    waves = fixture.waves() | {"i(vref)": flat(0.0)}
    (tmp_path / "readout.dat").write_text(fixture.table(waves))
    refused(tmp_path, "the reference cell draws")


def test_row_line_that_rises_after_sae_falls_is_refused():
    waves = waves_of()
    waves["v(r0)"] = np.interp(waves["time"], [0, 1590 * PS, 1610 * PS, 1], [0, 0, VDD, VDD])
    with pytest.raises(ReadoutError, match="out of order"):
        events(waves, VDD)


def test_precharge_that_returns_during_the_read_is_refused():
    waves = waves_of()
    back = (waves["time"] > 1350 * PS) & (waves["time"] < 1400 * PS)
    waves["v(pcb)"][back] = 0.0
    with pytest.raises(ReadoutError, match="out of order"):
        events(waves, VDD)


# the file

def test_missing_file_fails(tmp_path):
    (tmp_path / "run.log").write_text(fixture.log())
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


@pytest.mark.parametrize("end, message", [(1700.0, "PCB: no fall through 0.6 V"),
                                          (1860.0, "the run ends before the precharge brings BLB")])
def test_file_cut_short_fails(tmp_path, end, message):
    data = written(tmp_path) / "readout.dat"
    lines = data.read_text().splitlines()
    kept = [line for line in lines[2:] if float(line.split()[0]) < end * PS]
    data.write_text("\n".join(lines[:2] + kept) + "\n")
    refused(tmp_path, message)


def test_time_that_does_not_increase_fails(tmp_path):
    data = written(tmp_path) / "readout.dat"
    lines = data.read_text().splitlines()
    lines[6], lines[7] = lines[7], lines[6]
    data.write_text("\n".join(lines) + "\n")
    refused(tmp_path, "time does not increase")


def test_missing_supply_fails(tmp_path):
    refused(written(tmp_path), "SIGNOFF_VDD", SIGNOFF_VDD="abc")


def test_read_run_reads_the_named_columns():
    assert tuple(read_run(CASE / "readout.dat")) == NAMES


# the deck

def test_deck_writes_what_the_post_script_reads():
    text = DECK.read_text()
    start = re.search(r"^wrdata readout\.dat (.*(?:\n\+.*)*)", text, re.M)[1]
    names = start.replace("\n+", " ").lower().split()
    assert ("time",) + tuple(names) == NAMES


def test_deck_measures_what_the_post_script_checks():
    text = DECK.read_text()
    measured = re.findall(r"^meas tran (meas_\w+) ", text, re.M)
    checked = re.search(r"^CHECKED = \((.*)\)$", POST.read_text(), re.M)[1]
    assert measured == [f"meas_{name}" for name in re.findall(r'"(\w+)"', checked)]


def test_deck_has_eight_rows_on_each_column_and_no_multiplier():
    text = DECK.read_text()
    for column in ("0", "1"):
        rows = re.findall(rf"^x{column}r(\d) bl{column} blb{column} wl(\d) r(\d) w(\d) wb(\d) vdd 0 sram8t$", text, re.M)
        assert [row[0] for row in rows] == [str(row) for row in range(8)]
        assert all(len(set(row)) == 1 for row in rows)
    copies = re.findall(r"^xsr(\d) bls blbs 0 0 vdd 0 vdd 0 sram8t$", text, re.M)
    assert copies == [str(row) for row in range(8)]
    assert not re.search(r"\bm\s*=", text, re.I)
    assert "set num_threads=1" in text


def test_deck_reads_row_0_through_the_control_and_its_row_driver():
    text = DECK.read_text()
    assert re.search(r"^xctl clk we pcb wen pwb pw pwl pr sae vdd 0 sram_control$", text, re.M)
    assert re.search(r"^Vwe we 0 0$", text, re.M)
    assert re.search(r"^xrow0 vdd pwb pw pwl pr w0 wb0 wl0 r0 vdd 0 sram_rowdrv$", text, re.M)
    held = re.findall(r"^xrow(\d) 0 pwb pw pwl pr w\1 wb\1 wl\1 r\1 vdd 0 sram_rowdrv$", text, re.M)
    assert held == [str(row) for row in range(1, 8)]
    assert re.search(r"^\.ic v\(xctl\.run\)=0 v\(xctl\.runb\)=\{vdd\}$", text, re.M)
    for column in ("0", "1"):
        assert re.search(rf"^xpc{column} bl{column} blb{column} pcb vdd sram_precharge$", text, re.M)
        assert re.search(rf"^xwd{column} bl{column} blb{column} vdd 0 wen 0 sram_wdriver$", text, re.M)
        assert re.search(rf"^xro{column} blb{column} sae dout{column} vdd 0 sram_readout$", text, re.M)


def test_deck_loads_row_0_and_the_control_with_eight_columns():
    text = DECK.read_text()
    on_row_0 = re.findall(r"^x\w+ \w+ \w+ wl0 r0 w0 wb0 vdd 0 sram8t$", text, re.M)
    assert len(on_row_0) == 8
    for kind, pin in (("precharge", "pcb"), ("wdriver", "wen"), ("readout", "sae")):
        assert len(re.findall(rf"^x\w+ .*\b{pin}\b.* sram_{kind}$", text, re.M)) == 8


def test_deck_starts_each_latch_at_the_opposite_value():
    text = DECK.read_text()
    assert re.search(r"v\(dout1\)=0 v\(xro1\.X\)=\{vdd\}", text)
    assert re.search(r"v\(dout0\)=\{vdd\} v\(xro0\.X\)=0", text)
    assert re.search(r"v\(x1r0\.Q\)=\{vdd\} v\(x1r0\.QB\)=0 v\(x0r0\.Q\)=0 v\(x0r0\.QB\)=\{vdd\}", text)


def test_deck_times_nothing_of_the_read_itself():
    text = DECK.read_text()
    assert not re.search(r"^V\w* (r0|sae|pcb|wen) ", text, re.M | re.I)
    assert not re.search(r"\bsense=", text)
