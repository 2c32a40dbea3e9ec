import importlib.util
import re
import shutil
from pathlib import Path

import numpy as np
import pytest

import postrun
from wolcellkit.measure.control import (PRECHARGE_COLUMNS, ControlError, control_columns, cycle_time, cycles, edge,
                                        error_pct, hold_errors, largest_gap, measured, restore_windows, restored,
                                        rise_time, sink_capacitances)

VDD = 1.2
PS = 1e-12
CONTROL_DECK = Path("benches/control.sp")
PRECHARGE_DECK = Path("benches/precharge.sp")

# synthetic runs, written by tests/cases/control/make_fixture.py
CASES = Path("tests/cases/control")


def load(path: Path, name: str):
    spec = importlib.util.spec_from_file_location(name, path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


fixture = load(CASES / "make_fixture.py", "control_fixture")
printed = postrun.printed


def control_table(times=None, **options) -> dict:
    names = fixture.deck_names(CONTROL_DECK, "control.dat")
    return fixture.table(fixture.control_waves(times, **options), names, fixture.STOP)


def precharge_table(**options) -> dict:
    names = fixture.deck_names(PRECHARGE_DECK, "precharge.dat")
    return fixture.table(fixture.precharge_waves(**options), names, fixture.PRECHARGE_STOP)


def hand_measures(times=None, w_edge: float = fixture.W_EDGE) -> dict[str, float]:
    """The deck's meas values in ps for the synthetic run on times, worked out from the edges."""
    t = fixture.TIMES | (times or {})
    return {"pre": t["w_fall"] - t["pcb_rise"], "restore": t["wb_fall"] - max(t["wl_rise"], t["r_rise"]),
            "sense": t["sae_fall"] - t["read_r_rise"], "wedge": 0.8 * w_edge,
            "back": t["pcb_fall"] + 0.9 * fixture.BL_RISE - fixture.CLOCK[0]}


def run_control(folder: Path, times=None, table: dict | None = None, w_edge: float = fixture.W_EDGE,
                measured_ps: dict | None = None):
    fixture.write_table(folder / "control.dat", control_table(times, w_edge=w_edge) if table is None else table)
    fixture.write_log(folder / "run.log", hand_measures(times, w_edge) | (measured_ps or {}), "* test")
    return postrun.run("control", folder)


def run_precharge(folder: Path, table: dict | None = None, measured_ps: dict | None = None):
    fixture.write_table(folder / "precharge.dat", precharge_table() if table is None else table)
    fixture.write_log(folder / "run.log", fixture.PRECHARGE_MEASURED | (measured_ps or {}), "* test")
    return postrun.run("precharge", folder)


def refused(done, message: str) -> None:
    assert done.returncode != 0
    assert done.stdout == ""
    assert re.search(message, done.stderr), done.stderr


def set_between(table: dict, name: str, first_ps: float, last_ps: float, value: float) -> None:
    inside = (table["time"] >= first_ps * PS) & (table["time"] <= last_ps * PS)
    table[name][inside] = value


def bump(table: dict, name: str, at_ps: float, height: float) -> None:
    """A triangle of height V on name, 20 ps wide, added on a fine grid around at_ps."""
    time = table["time"]
    extra = np.arange(at_ps - 10, at_ps + 10.5, 1.0) * PS
    grid = np.union1d(time, extra)
    for key in list(table):
        if key != "time":
            table[key] = np.interp(grid, time, table[key])
    table["time"] = grid
    table[name] = table[name] + height * np.clip(1 - np.abs(grid - at_ps * PS) / (10 * PS), 0, None)


# the decks

def test_control_deck_writes_what_the_post_script_reads():
    names = [name.lower() for name in fixture.deck_names(CONTROL_DECK, "control.dat")]
    assert set(control_columns()) <= set(names)


@pytest.mark.parametrize("deck", [CONTROL_DECK, PRECHARGE_DECK])
def test_decks_run_one_thread_and_put_no_multiplier_on_a_subcircuit(deck):
    text = deck.read_text()
    assert "set num_threads=1" in text
    for line in text.splitlines():
        if line[:1].lower() == "x":
            assert not any(word.lower().startswith("m=") for word in line.split()), line


def test_control_starts_idle():
    assert ".ic v(xctl.run)=0 v(xctl.runb)={vdd}" in CONTROL_DECK.read_text()


def test_control_deck_loads_as_the_block():
    instances = [line.split() for line in CONTROL_DECK.read_text().splitlines() if line[:1] == "x"]
    count = {}
    for words in instances:
        count[words[-1]] = count.get(words[-1], 0) + 1
    assert count == {"sram_control": 1, "sram_rowdrv": 8, "sram8t": 8, "sram_precharge": 8, "sram_wdriver": 8,
                     "sram_readout": 8}
    selected = [words[1] for words in instances if words[-1] == "sram_rowdrv"]
    assert selected == ["vdd"] + ["0"] * 7


# control: hand values of the synthetic run

def test_control_post_prints_the_hand_values():
    done = postrun.run("control", CASES / "control")
    assert done.returncode == 0, done.stderr
    figures = printed(done)
    for name, value in fixture.CONTROL_FIGURES.items():
        assert figures[f"{name}_ps"] == pytest.approx(value, abs=0.05), name
    assert figures["hold_errors"] == 0
    assert figures["meas_gap_ps"] == pytest.approx(0.4, abs=1e-3)


# control: just past each limit

PAST = [
    ("pre", {"w_fall": 1019.9}, 19.9),
    ("lead", {"wl_rise": 1069.9}, 19.9),
    ("restore", {"wb_fall": 1334.9}, 249.9),
    ("wlag", {"w_rise": 1549.9}, 99.9),
    ("close", {"wl_fall": 1699.9}, 99.9),
    ("pcon", {"pcb_fall": 1829.9}, 19.9),
    ("drive", {"wen_fall": 1699.9}, 99.9),
    ("overlap", {"wen_fall": 1980.1}, 19.9),
    ("sense", {"sae_rise": 5200.0, "sae_fall": 5299.9}, 199.9),
]


@pytest.mark.parametrize("name, times, expected", PAST, ids=[case[0] for case in PAST])
def test_figure_just_past_its_limit(tmp_path, name, times, expected):
    done = run_control(tmp_path, times)
    assert done.returncode == 0, done.stderr
    assert printed(done)[f"{name}_ps"] == pytest.approx(expected, abs=0.05)


def test_w_edge_just_under_80_ps(tmp_path):
    # 10 % to 90 % of a linear edge is 0.8 of it
    done = run_control(tmp_path, w_edge=79.9 / 0.8)
    assert done.returncode == 0, done.stderr
    assert printed(done)["wedge_ps"] == pytest.approx(79.9, abs=0.05)


# control: the worst of each pair, in both orders

@pytest.mark.parametrize("times, expected", [
    ({"wl_rise": 1080.0, "r_rise": 1090.0}, 30.0),
    ({"wl_rise": 1090.0, "r_rise": 1080.0}, 30.0),
    ({"w_fall": 1050.0, "wb_rise": 1040.0}, 30.0),
    ({"w_fall": 1040.0, "wb_rise": 1050.0}, 30.0),
])
def test_lead_takes_the_earlier_access_and_the_later_cut(tmp_path, times, expected):
    done = run_control(tmp_path, times)
    assert done.returncode == 0, done.stderr
    assert printed(done)["lead_ps"] == pytest.approx(expected, abs=0.05)


@pytest.mark.parametrize("times", [{"wl_rise": 1080.0, "r_rise": 1090.0}, {"wl_rise": 1090.0, "r_rise": 1080.0}])
def test_restore_runs_from_the_later_access(tmp_path, times):
    done = run_control(tmp_path, times)
    assert done.returncode == 0, done.stderr
    assert printed(done)["restore_ps"] == pytest.approx(360.0, abs=0.05)


@pytest.mark.parametrize("times", [{"wl_fall": 1800.0, "r_fall": 1810.0}, {"wl_fall": 1810.0, "r_fall": 1800.0}])
def test_close_takes_the_earlier_and_pcon_the_later_access(tmp_path, times):
    done = run_control(tmp_path, times)
    assert done.returncode == 0, done.stderr
    figures = printed(done)
    assert figures["close_ps"] == pytest.approx(200.0, abs=0.05)
    assert figures["pcon_ps"] == pytest.approx(190.0, abs=0.05)


@pytest.mark.parametrize("times, expected", [
    ({"pcb_fall": 2000.0, "read_pcb_fall": 5900.0}, 190.0),
    ({"pcb_fall": 2020.0, "read_pcb_fall": 5880.0}, 180.0),
])
def test_pcon_is_the_lesser_of_the_two_cycles(tmp_path, times, expected):
    done = run_control(tmp_path, times)
    assert done.returncode == 0, done.stderr
    assert printed(done)["pcon_ps"] == pytest.approx(expected, abs=0.05)


@pytest.mark.parametrize("times, expected", [
    ({}, 1908.0),
    # the read's BLB now back at 6100 + 0.8 x 60 ps, 1948 ps after its edge
    ({"read_pcb_fall": 6100.0}, 1948.0),
])
def test_cycle_is_the_greater_of_the_two_cycles(tmp_path, times, expected):
    done = run_control(tmp_path, times)
    assert done.returncode == 0, done.stderr
    assert printed(done)["cycle_ps"] == pytest.approx(expected, abs=0.05)


def test_cycle_runs_to_the_precharge_when_the_bitlines_are_back_first():
    table = control_table()
    for column in range(8):
        for name in ("bl", "blb"):
            table[f"v({name}{column})"] = np.full_like(table["time"], VDD)
    found = cycles(table, VDD)
    assert cycle_time(table, found[0], VDD) == pytest.approx((2000.0 - 200.0) * PS)


@pytest.mark.parametrize("order", [("v(bl0)", "v(blb1)"), ("v(blb1)", "v(bl0)")])
def test_restored_is_the_latest_line_in_either_order(order):
    table = control_table()
    assert restored(table, order, VDD, 200 * PS, 4200 * PS) == pytest.approx(2108.0 * PS)


def test_restored_ignores_a_line_that_never_dips():
    table = control_table()
    assert restored(table, ["v(blb0)"], VDD, 200 * PS, 4200 * PS) is None


@pytest.mark.parametrize("level, fails", [(0.899, True), (0.901, False)])
def test_bitline_just_under_90_pct_at_the_cycle_end_fails(level, fails):
    table = control_table()
    set_between(table, "v(bl0)", 2500.0, 4300.0, level * VDD)
    if fails:
        with pytest.raises(ControlError, match="still below 90%"):
            restored(table, ["v(bl0)"], VDD, 200 * PS, 4200 * PS)
    else:
        assert restored(table, ["v(bl0)"], VDD, 200 * PS, 4200 * PS) is not None


# control: hold

@pytest.mark.parametrize("name, at_ps, height, errors", [
    ("v(w3)", 1500.0, -0.121, 1),
    ("v(w3)", 1500.0, -0.119, 0),
    ("v(wl5)", 5200.0, 0.121, 1),
    ("v(wl5)", 5200.0, 0.119, 0),
    ("v(r7)", 300.0, -0.121, 1),
    ("v(sae)", 1500.0, 0.121, 1),
    ("v(sae)", 1500.0, 0.119, 0),
    ("v(wl0)", 5200.0, 0.121, 1),
    ("v(w0)", 5200.0, -0.121, 1),
    ("v(wen)", 5200.0, 0.121, 1),
    ("v(wen)", 5200.0, 0.119, 0),
])
def test_line_just_past_hold(tmp_path, name, at_ps, height, errors):
    table = control_table()
    bump(table, name, at_ps, height)
    done = run_control(tmp_path, table=table)
    assert done.returncode == 0, done.stderr
    assert printed(done)["hold_errors"] == errors
    if errors:
        assert name in done.stderr


@pytest.mark.xfail(strict=True, reason="the write cycle reads the selected row's WL and R only at their 50 % crossings, "
                                        "so a glitch under half of vdd ahead of the access is not counted")
def test_access_glitch_under_half_of_vdd_ahead_of_the_write_is_counted(tmp_path):
    table = control_table()
    bump(table, "v(wl0)", 1045.0, 0.4 * VDD)
    done = run_control(tmp_path, table=table)
    assert done.returncode == 0, done.stderr
    assert printed(done)["hold_errors"] == 1


@pytest.mark.parametrize("name, level", [("v(pcb)", 0.121), ("v(wb4)", 0.121), ("v(w6)", VDD - 0.121)])
def test_line_out_of_hold_at_the_end_of_a_cycle(name, level):
    table = control_table()
    set_between(table, name, 4150.0, 4250.0, level)
    found = hold_errors(table, cycles(table, VDD), VDD)
    assert any("end of the write cycle" in error and name in error for error in found), found


def test_line_within_hold_at_the_end_of_a_cycle():
    table = control_table()
    set_between(table, "v(pcb)", 4150.0, 4250.0, 0.119)
    assert hold_errors(table, cycles(table, VDD), VDD) == []


# control: edges

def test_edge_that_comes_twice_fails():
    table = control_table()
    bump(table, "v(wl0)", 2500.0, 1.0)
    with pytest.raises(ControlError, match="2 times"):
        edge(table, "v(wl0)", VDD / 2, "rise", 200 * PS, 4200 * PS)


def test_edge_that_does_not_come_fails():
    table = control_table()
    with pytest.raises(ControlError, match="0 times"):
        edge(table, "v(wl0)", VDD / 2, "rise", 4200 * PS, 8180 * PS)


def test_rise_time_by_hand():
    table = control_table()
    assert rise_time(table, "v(w0)", VDD, 200 * PS, 4200 * PS) == pytest.approx(80 * PS)


def test_missing_sense_enable_fails_and_prints_nothing(tmp_path):
    table = control_table()
    table["v(sae)"] = np.zeros_like(table["time"])
    refused(run_control(tmp_path, table=table), "v\\(sae\\) should rise")


def test_access_that_opens_twice_fails(tmp_path):
    table = control_table()
    bump(table, "v(wl0)", 2500.0, 1.0)
    refused(run_control(tmp_path, table=table), "v\\(wl0\\) should rise .* 2 times")


def test_write_that_drives_no_bitline_fails(tmp_path):
    table = control_table()
    table["v(bl0)"] = np.full_like(table["time"], VDD)
    refused(run_control(tmp_path, table=table), "BL0 never falls")


# control: cycles

def test_cycles_by_write_enable():
    found = cycles(control_table(), VDD)
    assert [cycle.write for cycle in found] == [True, False]
    assert [cycle.start for cycle in found] == pytest.approx([200 * PS, 4200 * PS])
    assert [cycle.end for cycle in found] == pytest.approx([4200 * PS, 8180 * PS])


def test_write_enable_between_levels_fails():
    table = control_table({"we_fall": 4200.0})
    with pytest.raises(ControlError, match="neither high nor low"):
        cycles(table, VDD)


def test_two_reads_are_refused(tmp_path):
    refused(run_control(tmp_path, {"we_fall": 100.0}), "holds read, read")


# control: files

def test_missing_waveforms_fail(tmp_path):
    fixture.write_log(tmp_path / "run.log", hand_measures(), "* test")
    refused(postrun.run("control", tmp_path), "no waveform file")


def test_garbled_waveforms_fail(tmp_path):
    shutil.copy(CASES / "control" / "run.log", tmp_path / "run.log")
    lines = (CASES / "control" / "control.dat").read_text().splitlines()
    lines[20] = lines[20].replace(" ", " x", 1)
    (tmp_path / "control.dat").write_text("\n".join(lines) + "\n")
    refused(postrun.run("control", tmp_path), "cannot be read")


def test_run_cut_short_fails(tmp_path):
    table = control_table()
    keep = table["time"] <= 3000 * PS
    refused(run_control(tmp_path, table={name: values[keep] for name, values in table.items()}), "holds write\n")


def test_run_cut_inside_the_read_fails(tmp_path):
    table = control_table()
    keep = table["time"] <= 5600 * PS
    refused(run_control(tmp_path, table={name: values[keep] for name, values in table.items()}), "should fall .* 0 times")


def test_missing_column_fails(tmp_path):
    table = control_table()
    del table["v(wb5)"]
    refused(run_control(tmp_path, table=table), "no column v\\(wb5\\)")


def test_missing_log_fails(tmp_path):
    fixture.write_table(tmp_path / "control.dat", control_table())
    refused(postrun.run("control", tmp_path), "no simulator log")


def test_log_without_a_measure_fails(tmp_path):
    fixture.write_table(tmp_path / "control.dat", control_table())
    fixture.write_log(tmp_path / "run.log", {k: v for k, v in hand_measures().items() if k != "sense"}, "* test")
    refused(postrun.run("control", tmp_path), "prints no meas_sense")


def test_garbled_measure_fails(tmp_path):
    fixture.write_table(tmp_path / "control.dat", control_table())
    fixture.write_log(tmp_path / "run.log", hand_measures(), "* test")
    text = (tmp_path / "run.log").read_text().replace("3.500000e-10", "nan")
    (tmp_path / "run.log").write_text(text)
    refused(postrun.run("control", tmp_path), "meas_sense as 'nan'")


def test_missing_supply_fails(tmp_path):
    fixture.write_table(tmp_path / "control.dat", control_table())
    fixture.write_log(tmp_path / "run.log", hand_measures(), "* test")
    refused(postrun.run("control", tmp_path, SIGNOFF_VDD=""), "SIGNOFF_VDD")


@pytest.mark.parametrize("offset, fails", [(1.01, True), (0.99, False), (-1.01, True)])
def test_measure_just_past_1_ps_voids_the_run(tmp_path, offset, fails):
    done = run_control(tmp_path, measured_ps={"restore": 365.0 + offset})
    if fails:
        refused(done, "so the run is void")
    else:
        assert done.returncode == 0, done.stderr
        assert printed(done)["meas_gap_ps"] == pytest.approx(0.99, abs=1e-3)


@pytest.mark.parametrize("gaps, worst", [((0.2, 0.5), 0.5), ((0.5, 0.2), 0.5)])
def test_largest_gap_in_both_orders(gaps, worst):
    ours = {"a": 1e-10, "b": 2e-10}
    theirs = {"meas_a": 1e-10 + gaps[0] * PS, "meas_b": 2e-10 - gaps[1] * PS}
    assert largest_gap(ours, theirs, ("a", "b"), 1 * PS) == pytest.approx(worst * PS)


def test_measure_printed_twice_differently_fails(tmp_path):
    log = tmp_path / "run.log"
    log.write_text("meas_pre = 5e-11\nmeas_pre = 6e-11\n")
    with pytest.raises(ControlError, match="twice"):
        measured(log, ["meas_pre"])


# precharge: hand values of the synthetic run

def test_precharge_post_prints_the_hand_values():
    done = postrun.run("precharge", CASES / "precharge")
    assert done.returncode == 0, done.stderr
    figures, hand = printed(done), fixture.precharge_figures()
    for name in ("restore", "restore0", "restore1"):
        assert figures[f"{name}_ps"] == pytest.approx(hand[name], abs=0.05)
    assert figures["equal_mv"] == pytest.approx(hand["equal"], abs=0.05)
    assert figures["cbl_ff"] == pytest.approx(hand["cbl"], abs=0.005)
    assert figures["cblb_ff"] == pytest.approx(hand["cblb"], abs=0.005)
    for write in (0, 1):
        assert figures[f"charge{write}_fc"] == pytest.approx(hand[f"charge{write}"], abs=5e-4)
        assert figures[f"hand{write}_fc"] == pytest.approx(hand[f"hand{write}"], abs=5e-4)
    assert figures["charge_error_pct"] == pytest.approx(hand["charge_error"], abs=0.005)


def test_precharge_deck_writes_what_the_post_script_reads():
    names = [name.lower() for name in fixture.deck_names(PRECHARGE_DECK, "precharge.dat")]
    assert set(PRECHARGE_COLUMNS) <= set(names)


# precharge: just past each limit, and the worse write in both orders

def test_restore_just_over_200_ps(tmp_path):
    # 10 ps after PCB, then 90 % of a linear rise of 211.222 ps
    rise = ((200.1 - fixture.LAG) / 0.9, 100.0)
    done = run_precharge(tmp_path, precharge_table(rise=rise), {"restore0": 200.1, "restore1": 100.0})
    assert done.returncode == 0, done.stderr
    assert printed(done)["restore_ps"] == pytest.approx(200.1, abs=0.05)


@pytest.mark.parametrize("rise", [(100.0, 125.0), (125.0, 100.0)])
def test_restore_is_the_worse_write_in_both_orders(tmp_path, rise):
    measures = {f"restore{write}": fixture.LAG + 0.9 * span for write, span in enumerate(rise)}
    done = run_precharge(tmp_path, precharge_table(rise=rise), measures)
    assert done.returncode == 0, done.stderr
    assert printed(done)["restore_ps"] == pytest.approx(122.5, abs=0.05)


@pytest.mark.parametrize("error, expected", [((10.1, 0.0), 10.1), ((9.9, 0.0), 9.9), ((0.0, -10.1), 10.1),
                                             ((-6.0, 4.0), 6.0), ((4.0, -6.0), 6.0)])
def test_charge_error_is_the_worse_write(tmp_path, error, expected):
    done = run_precharge(tmp_path, precharge_table(error=error))
    assert done.returncode == 0, done.stderr
    assert printed(done)["charge_error_pct"] == pytest.approx(expected, abs=0.005)


@pytest.mark.parametrize("drift", [(0.03, -0.05), (-0.05, 0.03)])
def test_equal_is_the_worse_write_in_both_orders(tmp_path, drift):
    done = run_precharge(tmp_path, precharge_table(drift=drift))
    assert done.returncode == 0, done.stderr
    assert printed(done)["equal_mv"] == pytest.approx(125.0, abs=0.05)


def test_equal_is_read_when_the_undriven_line_comes_back_later():
    table = precharge_table()
    grid = np.union1d(table["time"], np.array([860.0, 900.0, 1000.0, 1200.0]) * PS)
    for key in list(table):
        if key != "time":
            table[key] = np.interp(grid, table["time"], table[key])
    table["time"] = grid

    # BLB dips to 1.0 V in write 0's restore and comes back through 1.08 V at 900 + 0.08 / 0.16 x 100 ps,
    # the instant at which BL (850 + 10 + 0.9 x 100 ps) reaches 1.08 V as well
    points = [(0.0, VDD), (860.0, VDD), (900.0, 1.0), (1000.0, 1.16), (1200.0, VDD), (1500.0, VDD)]
    early = grid <= 1500 * PS
    table["v(blb)"][early] = np.interp(grid[early] / PS, *zip(*points))
    first = restore_windows(table, VDD)[0]
    assert first.restored == pytest.approx(950 * PS)
    assert first.equal == pytest.approx(0.0, abs=1e-9)

    # BLB later still, back through 1.08 V at 980 ps, when BL drifts from vdd at 960 ps towards
    # vdd + 0.05 V at 2360 ps
    points[3] = (1000.0, 1.1)
    table["v(blb)"][early] = np.interp(grid[early] / PS, *zip(*points))
    first = restore_windows(table, VDD)[0]
    assert first.restored == pytest.approx(950 * PS)
    assert first.equal == pytest.approx(VDD + 0.05 * 20 / 1400 - 1.08)


# precharge: edges and files

def test_driver_that_never_pulls_fails(tmp_path):
    table = precharge_table()
    set_between(table, "v(bl)", 0.0, 860.0, VDD)
    refused(run_precharge(tmp_path, table), "driver should hold v\\(bl\\) low")


def test_line_never_restored_fails(tmp_path):
    table = precharge_table()
    set_between(table, "v(blb)", 2400.0, 3250.0, 1.0)
    refused(run_precharge(tmp_path, table), "v\\(blb\\) is at 1.000 V")


def test_line_restored_short_of_99_pct_fails(tmp_path):
    # BL rises to 1.1 V only, past the restore's 90 % and short of the charge check's 99 %
    table = precharge_table()
    inside = (table["time"] > 860 * PS) & (table["time"] < 2200 * PS)
    table["v(bl)"][inside] = np.minimum(table["v(bl)"][inside], 1.1)
    refused(run_precharge(tmp_path, table), "to 99% of vdd")


def test_precharge_that_never_turns_on_fails(tmp_path):
    table = precharge_table()
    set_between(table, "v(pcb)", 1800.0, 6200.0, VDD)
    refused(run_precharge(tmp_path, table), "PCB does not fall")


def test_one_write_only_fails(tmp_path):
    table = precharge_table()
    set_between(table, "v(wen)", 1500.0, 2500.0, 0.0)
    refused(run_precharge(tmp_path, table), "falls 1 times")


def test_sink_that_never_runs_fails(tmp_path):
    table = precharge_table()
    table["i(vsenseblb)"] = np.zeros_like(table["time"])
    refused(run_precharge(tmp_path, table), "carries no sink current")


def test_sinks_that_move_both_lines_alike_fail():
    table = precharge_table()
    table["v(blb)"] = table["v(bl)"].copy()
    with pytest.raises(ControlError):
        sink_capacitances(table, VDD)


def test_missing_precharge_waveforms_fail(tmp_path):
    shutil.copy(CASES / "precharge" / "run.log", tmp_path / "run.log")
    refused(postrun.run("precharge", tmp_path), "no waveform file")


def test_garbled_precharge_waveforms_fail(tmp_path):
    shutil.copy(CASES / "precharge" / "run.log", tmp_path / "run.log")
    lines = (CASES / "precharge" / "precharge.dat").read_text().splitlines()
    lines[10] = " ".join(lines[10].split()[:-1])
    (tmp_path / "precharge.dat").write_text("\n".join(lines) + "\n")
    refused(postrun.run("precharge", tmp_path), "cannot be read|columns")


def test_precharge_run_cut_short_fails(tmp_path):
    table = precharge_table()
    keep = table["time"] <= 3500 * PS
    refused(run_precharge(tmp_path, {name: values[keep] for name, values in table.items()}), "sink")


def test_missing_pin_current_fails(tmp_path):
    table = precharge_table()
    del table["i(vpinblb)"]
    refused(run_precharge(tmp_path, table), "no column i\\(vpinblb\\)")


@pytest.mark.parametrize("offset, fails", [(1.01, True), (0.99, False)])
def test_precharge_measure_just_past_1_ps(tmp_path, offset, fails):
    done = run_precharge(tmp_path, measured_ps={"restore1": 122.5 + offset})
    if fails:
        refused(done, "so the run is void")
    else:
        assert done.returncode == 0, done.stderr


def test_precharge_log_without_a_measure_fails(tmp_path):
    fixture.write_table(tmp_path / "precharge.dat", precharge_table())
    fixture.write_log(tmp_path / "run.log", {"restore0": 100.0}, "* test")
    refused(postrun.run("precharge", tmp_path), "prints no meas_restore1")


@pytest.mark.parametrize("hand", [0.0, -1e-15, float("nan")])
def test_error_against_no_charge_is_refused(hand):
    with pytest.raises(ControlError, match="not positive"):
        error_pct(1e-15, hand)
