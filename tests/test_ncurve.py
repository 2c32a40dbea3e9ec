"""N-curve figures of wolcellkit.measure.ncurve on hand-made curves, the end points, the curve files,
the post script with its worse node and its check of the 6T's two nodes, and the crossings of the tt
run against those of the read butterfly."""

import subprocess
from pathlib import Path

import numpy as np
import pytest

import postrun
from wolcellkit.measure.ncurve import (ZERO_FLOOR, FewCrossings, NCurve, NCurveError, crossings, ncurve, read_curve,
                                       side_difference, worse)
from wolcellkit.measure.snm import crossing_points, read_curves

VDD = 1.2
SWEEP = np.round(np.arange(1201) * 0.001, 6)
UA = 1e-6

# decimated tt N-curves of the ncurve bench, written by tests/cases/ncurve_tt/make_fixture.py; each
# file's header names the command, the commit, the date and signoff's version
RUN = Path("tests/cases/ncurve_tt")
# decimated tt curves of the snm bench at commit d62d858, written by tests/cases/snm_tt/make_fixture.py
BUTTERFLY = Path("tests/cases/snm_tt")
DECK = Path("benches/ncurve.sp")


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

STEMS = ("ncurve8", "ncurve6", "ncurve8cut")
FILES = tuple(f"{stem}_{side}.dat" for stem in STEMS for side in ("q", "qb"))
SIDE_FIGURES = ("svnm{}_{}_mv", "sinm{}_{}_ua", "wtv{}_{}_mv", "wti{}_{}_ua")
FIGURES = tuple(f.format(suffix, side) for suffix in ("", "6t", "_cut") for side in ("q", "qb") for f in SIDE_FIGURES)
WORSE = ("svnm_mv", "sinm_ua", "wtv_mv", "wti_ua", "svnm6t_mv", "sinm6t_ua", "wtv6t_mv", "wti6t_ua")


def run_folder(folder: Path, **curves: tuple[np.ndarray, np.ndarray]) -> Path:
    """Every curve file of a run, the hand-made read N-curve unless given by its stem and side
    (ncurve8_q = ...)."""
    for name in FILES:
        write(folder / name, *curves.get(name.removesuffix(".dat"), piecewise(*KNOTS)))
    return folder


def shaped(a: float = 0.2, b: float = 0.6, sinm: float = 80.0, wti: float = 30.0) -> tuple[np.ndarray, np.ndarray]:
    """A read N-curve with crossings A and B, SINM and WTI in uA. The current is straight for 50 mV
    either side of A and of B, so their interpolated crossings are exact, and both peaks sit on the sweep."""
    return piecewise((0.0, -100 * UA), (a - 0.05, -10 * UA), (a + 0.05, 10 * UA), (round((a + b) / 2, 3), sinm * UA),
                     (b - 0.05, 10 * UA), (b + 0.05, -10 * UA), (round((b + VDD) / 2, 3), -wti * UA), (VDD, 0.0))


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


def test_post_script_prints_both_nodes_of_every_cell(tmp_path):
    sweep, current = piecewise(*KNOTS)
    half = (sweep, 0.5 * current)
    done = post_script(run_folder(tmp_path, ncurve6_q=half, ncurve6_qb=half, ncurve8cut_qb=half))
    assert done.returncode == 0, done.stderr
    figures = printed(done)
    assert set(figures) == set(FIGURES) | set(WORSE) | {"sides6t_pct"}
    for side in ("q", "qb"):
        assert {name: figures[name.format("", side)] for name in SIDE_FIGURES} == pytest.approx(
            {name: value for name, value in zip(SIDE_FIGURES, (396.3, 80.0, 522.2, 30.0))})
        assert {name: figures[name.format("6t", side)] for name in SIDE_FIGURES} == pytest.approx(
            {name: value for name, value in zip(SIDE_FIGURES, (396.3, 40.0, 522.2, 15.0))})
    assert figures["sinm_cut_q_ua"] == 80.0 and figures["sinm_cut_qb_ua"] == 40.0
    assert figures["sides6t_pct"] == 0.0
    assert "8T, QB forced, crossings: A 281.4 mV, B 677.7 mV, C 1199.9 mV" in done.stdout
    assert "8T, feedback cut, Q forced, crossings: A 281.4 mV" in done.stdout


# the worse node, picked from unequal ones in both orders

BASE = {"svnm": 400.0, "sinm": 80.0, "wtv": 600.0, "wti": 30.0}
# each lowers one figure alone: A moves up for SVNM, A and B together for WTV
LOWER = {"svnm": ({"a": 0.25}, 350.0), "sinm": ({"sinm": 60.0}, 60.0), "wtv": ({"a": 0.25, "b": 0.65}, 550.0),
         "wti": ({"wti": 20.0}, 20.0)}
UNIT = {"svnm": "mv", "sinm": "ua", "wtv": "mv", "wti": "ua"}


@pytest.mark.parametrize("lower_side", ["q", "qb"])
@pytest.mark.parametrize("figure", ["svnm", "sinm", "wtv", "wti"])
@pytest.mark.parametrize("cell, stem, suffix", [("8T", "ncurve8", ""), ("6T", "ncurve6", "6t")])
def test_worse_node_is_the_smaller_in_both_orders(tmp_path, cell, stem, suffix, figure, lower_side):
    change, lowered = LOWER[figure]
    other = "qb" if lower_side == "q" else "q"
    done = post_script(run_folder(tmp_path, **{f"{stem}_{lower_side}": shaped(**change), f"{stem}_{other}": shaped()}))
    assert done.returncode == 0, done.stderr
    figures = printed(done)
    assert figures[f"{figure}{suffix}_{lower_side}_{UNIT[figure]}"] == pytest.approx(lowered)
    assert figures[f"{figure}{suffix}_{other}_{UNIT[figure]}"] == pytest.approx(BASE[figure])
    assert {name: figures[f"{name}{suffix}_{UNIT[name]}"] for name in BASE} == pytest.approx(BASE | {figure: lowered})


def test_worse_takes_each_figure_from_its_own_node():
    first = NCurve((0.1, 0.5, 1.2), sinm=90 * UA, wti=20 * UA)
    second = NCurve((0.2, 0.5, 1.1), sinm=70 * UA, wti=40 * UA)
    expected = {"svnm": 0.3, "sinm": 70 * UA, "wtv": 0.6, "wti": 20 * UA}
    assert worse(first, second) == pytest.approx(expected)
    assert worse(second, first) == pytest.approx(expected)


@pytest.mark.parametrize("side", ["q", "qb"])
@pytest.mark.parametrize("wtv_mv, met", [(199, False), (201, True)])
def test_write_trip_just_past_the_limit_at_either_node(tmp_path, side, wtv_mv, met):
    b = round(VDD - wtv_mv / 1000, 6)
    curve = piecewise((0.0, -100 * UA), (0.3, 100 * UA), (b, 0.0), ((b + VDD) / 2, -20 * UA), (VDD, 0.0))
    assert ncurve(*curve, VDD).wtv == pytest.approx(wtv_mv / 1000, abs=1e-9)
    done = post_script(run_folder(tmp_path, **{f"ncurve8_{side}": curve}))
    assert done.returncode == 0, done.stderr
    figures = printed(done)
    assert figures[f"wtv_{side}_mv"] == wtv_mv
    assert figures["wtv_mv"] == wtv_mv
    assert (figures["wtv_mv"] >= 200) == met


# the 6T's two nodes

@pytest.mark.parametrize("lower_side", ["q", "qb"])
@pytest.mark.parametrize("percent", [4.9, 5.1], ids=["inside", "past"])
@pytest.mark.parametrize("figure", ["svnm", "sinm", "wtv", "wti"])
def test_6t_nodes_apart_by_just_under_and_just_over_5_percent(tmp_path, figure, percent, lower_side):
    # the other node's figure is the lower one raised by percent of itself
    raised = {"svnm": {"a": 0.2 - 0.004 * percent}, "sinm": {"sinm": 80.0 * (1 + percent / 100)},
              "wtv": {"a": 0.2 - 0.006 * percent, "b": 0.6 - 0.006 * percent}, "wti": {"wti": 30.0 * (1 + percent / 100)}}
    other = "qb" if lower_side == "q" else "q"
    done = post_script(run_folder(tmp_path, **{f"ncurve6_{lower_side}": shaped(), f"ncurve6_{other}": shaped(**raised[figure])}))
    assert done.returncode == 0, done.stderr
    assert printed(done)["sides6t_pct"] == pytest.approx(percent, abs=0.005)
    assert (printed(done)["sides6t_pct"] <= 5) == (percent < 5)
    assert f"6T nodes differ most in {figure.upper()}" in done.stdout


def test_side_difference_picks_the_largest_in_both_orders():
    first = NCurve((0.1, 0.5, 1.2), sinm=100 * UA, wti=30 * UA)
    second = NCurve((0.1, 0.5, 1.2), sinm=103 * UA, wti=31.5 * UA)
    assert side_difference(first, second) == pytest.approx((0.05, "wti"))
    assert side_difference(second, first) == pytest.approx((0.05, "wti"))
    assert side_difference(first, first) == (0.0, "")


def test_side_difference_of_a_zero_figure_is_refused():
    with pytest.raises(NCurveError, match="no relative size"):
        side_difference(NCurve((0.1, 0.5, 1.2), sinm=100 * UA, wti=0.0), NCurve((0.1, 0.5, 1.2), sinm=100 * UA, wti=1 * UA))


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


UPSET = piecewise((0.0, -100 * UA), (0.3, 0.0), (0.6, 50 * UA), (0.9, 0.0), (VDD, -30 * UA))


@pytest.mark.parametrize("side, node", [("q", "Q"), ("qb", "QB")])
def test_8t_node_with_two_crossings_leaves_its_figures_and_the_worse_unprinted(tmp_path, side, node):
    # a read-upset 8T node: the deck ran, so the post script exits 0
    other = "qb" if side == "q" else "q"
    done = post_script(run_folder(tmp_path, **{f"ncurve8_{side}": UPSET}))
    assert done.returncode == 0, done.stderr
    figures = printed(done)
    assert not any(name in figures for name in ("svnm_mv", "sinm_ua", "wtv_mv", "wti_ua"))
    assert not any(name.format("", side) in figures for name in SIDE_FIGURES)
    assert all(name.format("", other) in figures for name in SIDE_FIGURES)
    assert {"wtv6t_mv", "sides6t_pct", "wtv_cut_q_mv"} <= set(figures)
    assert f"ncurve8_{side}.dat (8T, {node} forced): the current crosses zero 2 times (at 0.3000, 0.9000 V)" in done.stdout
    assert f"svnm_{side}_mv, sinm_{side}_ua, wtv_{side}_mv and wti_{side}_ua are left unprinted" in done.stdout
    assert f"svnm_mv, sinm_ua, wtv_mv and wti_ua are left unprinted, because the 8T's N-curve at {node}" in done.stdout


def test_6t_node_with_two_crossings_leaves_the_sides_check_unprinted(tmp_path):
    done = post_script(run_folder(tmp_path, ncurve6_qb=UPSET))
    assert done.returncode == 0, done.stderr
    assert "sides6t_pct" not in printed(done) and "wtv6t_mv" not in printed(done)
    assert "wti6t_ua and sides6t_pct are left unprinted" in done.stdout
    assert "wtv_mv" in printed(done)


@pytest.mark.parametrize("side", ["q", "qb"])
def test_monostable_cut_cell_leaves_its_figures_unprinted(tmp_path, side):
    # with the feedback cut the cell may hold one state alone, which is no failure of the bench
    one_crossing = {"q": piecewise((0.0, -100 * UA), (0.15, 0.0), (0.6, 120 * UA), (VDD, 180 * UA)),
                    "qb": piecewise((0.0, -110 * UA), (0.6, -130 * UA), (VDD, 0.0))}
    done = post_script(run_folder(tmp_path, **{f"ncurve8cut_{side}": one_crossing[side]}))
    assert done.returncode == 0, done.stderr
    assert not any(name.format("_cut", side) in printed(done) for name in SIDE_FIGURES)
    assert "the current crosses zero 1 times" in done.stdout
    assert f"svnm_cut_{side}_mv, sinm_cut_{side}_ua, wtv_cut_{side}_mv and wti_cut_{side}_ua are left unprinted" in done.stdout
    assert {"wtv_mv", "wtv6t_mv", "sides6t_pct"} <= set(printed(done))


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


@pytest.mark.parametrize("name", FILES)
@pytest.mark.parametrize("damage", ["missing", "garbled", "empty"])
def test_post_script_fails_on_a_missing_or_garbled_file(tmp_path, damage, name):
    run_folder(tmp_path)
    if damage == "missing":
        (tmp_path / name).unlink()
    elif damage == "garbled":
        (tmp_path / name).write_text("0.0 -1e-4\nError: no such vector i(vs8q)\n")
    else:
        (tmp_path / name).write_text("")
    done = post_script(tmp_path)
    assert done.returncode == 1
    assert name in done.stderr and "Traceback" not in done.stderr
    assert done.stdout == ""


@pytest.mark.parametrize("text", ["", "one"], ids=["empty", "word"])
def test_post_script_without_a_supply_fails(tmp_path, text):
    done = post_script(run_folder(tmp_path), SIGNOFF_VDD=text)
    assert done.returncode == 1
    assert "SIGNOFF_VDD" in done.stderr


# the deck's wiring, which the 6T's equal curves cannot show: one node forced twice agrees too

PORTS = {"sram8t": ("BL", "BLB", "WL", "R", "W", "WB", "VDD", "VSS"), "sram6t": ("BL", "BLB", "WL", "VDD", "VSS")}
BIAS = {"ncurve8_q": ("sram8t", "Q", {"WL": "vdd", "R": "0", "W": "vdd", "WB": "0"}),
        "ncurve8_qb": ("sram8t", "QB", {"WL": "0", "R": "vdd", "W": "vdd", "WB": "0"}),
        "ncurve8cut_q": ("sram8t", "Q", {"WL": "vdd", "R": "0", "W": "0", "WB": "vdd"}),
        "ncurve8cut_qb": ("sram8t", "QB", {"WL": "0", "R": "vdd", "W": "0", "WB": "vdd"}),
        "ncurve6_q": ("sram6t", "Q", {"WL": "vdd"}),
        "ncurve6_qb": ("sram6t", "QB", {"WL": "vdd"})}


def deck_elements() -> tuple[dict[str, list[str]], dict[str, str]]:
    """The deck's elements by lower-case name, and the sense source that each wrdata writes."""
    elements, written = {}, {}
    for line in DECK.read_text().splitlines():
        words = line.split()
        if not words or line.startswith(("*", ".")):
            continue
        if words[0] == "wrdata":
            written[words[1].removesuffix(".dat")] = words[2].removeprefix("i(").removesuffix(")").lower()
        elif words[0][0].lower() in "xvr":
            elements[words[0].lower()] = words[1:]
    return elements, written


@pytest.mark.parametrize("stem", BIAS)
def test_deck_forces_the_named_node_of_an_instance_in_its_own_bias(stem):
    cell, node, rows = BIAS[stem]
    elements, written = deck_elements()
    plus, minus, level = elements[written[stem]]
    assert plus == "sw" and level == "0"
    resistors = [nodes for name, nodes in elements.items() if name.startswith("r") and minus in nodes[:2]]
    assert len(resistors) == 1 and resistors[0][2] == "1m"
    instance, _, forced = next(net for net in resistors[0][:2] if net != minus).partition(".")
    assert forced == node
    nets = elements[instance]
    assert nets[-1] == cell
    assert dict(zip(PORTS[cell], nets)) == {"BL": "vdd", "BLB": "vdd", "VDD": "vdd", "VSS": "0"} | rows


# second method: the read butterfly of the snm bench at the same corner

@pytest.mark.parametrize("cell, column", [("sram8t", 1), ("sram6t", 2)])
def test_crossings_agree_with_the_read_butterfly(cell, column):
    # the 8T's read access is R on QB, so only its QB curve has a butterfly to meet
    found = ncurve(*read_curve(RUN / ("ncurve8_qb.dat" if cell == "sram8t" else "ncurve6_qb.dat")), VDD)
    forced_q, forced_qb = read_curves(BUTTERFLY / "read_q.dat"), read_curves(BUTTERFLY / "read_qb.dat")
    points = crossing_points((forced_q[0], forced_q[column]), (forced_qb[0], forced_qb[column]), VDD)
    assert [qb for _, qb in points] == pytest.approx(found.crossings, abs=3e-4)


def test_6t_crossings_at_q_agree_with_the_read_butterfly():
    found = ncurve(*read_curve(RUN / "ncurve6_q.dat"), VDD)
    forced_q, forced_qb = read_curves(BUTTERFLY / "read_q.dat"), read_curves(BUTTERFLY / "read_qb.dat")
    points = crossing_points((forced_q[0], forced_q[2]), (forced_qb[0], forced_qb[2]), VDD)
    assert [q for q, _ in points][::-1] == pytest.approx(found.crossings, abs=3e-4)


def tt_run(folder: Path) -> subprocess.CompletedProcess:
    for name in FILES:
        (folder / name).write_text((RUN / name).read_text())
    return post_script(folder)


def test_tt_run_is_printed_by_the_post_script(tmp_path):
    done = tt_run(tmp_path)
    assert done.returncode == 0, done.stderr
    figures = printed(done)
    assert {name.format(suffix, side) for suffix in ("", "6t") for side in ("q", "qb") for name in SIDE_FIGURES} <= set(figures)
    assert set(WORSE) <= set(figures)
    assert figures["wtv_mv"] == min(figures["wtv_q_mv"], figures["wtv_qb_mv"]) >= 200


def test_tt_run_holds_the_6t_nodes_within_5_percent(tmp_path):
    done = tt_run(tmp_path)
    assert done.returncode == 0, done.stderr
    assert 0 <= printed(done)["sides6t_pct"] <= 5
