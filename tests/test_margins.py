"""The rule margins (LU.b and wide-line spacing) on small drawn cases, on garbled and missing
layouts, and on every built layout (`make layouts`)."""

import math
import os
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import numpy as np
import pytest

from wolcellkit import kit
from wolcellkit.layout import margins
from wolcellkit.layout.draw import Canvas, nm

NM = 1e-3  # um

# the statement of work's numbers, which the kit's rule table must give
SOW = {"LU_b": 20.0, "M1_e": 0.22, "M1_e_w": 0.3, "M1_e_cr": 1.0, "Mn_e": 0.24, "Mn_e_w": 0.39,
       "Mn_e_cr": 1.0, "Mn_f": 0.6, "Mn_f_w": 10.0, "Mn_f_cr": 10.0, "TM2_bR": 5.0, "TM2_bR_w": 5.0,
       "TM2_bR_cr": 50.0}


def tie(cv: Canvas, x0: float, y0: float, x1: float, y1: float, contact: bool = True) -> None:
    """A substrate tie: Activ under pSD, a contact in its middle."""
    cv.box("Activ.drawing", x0, y0, x1, y1)
    cv.box("pSD.drawing", x0, y0, x1, y1)
    if contact:
        cv.cut("Cont", (x0 + x1) / 2, (y0 + y1) / 2)


def nplus(cv: Canvas, x0: float, y0: float, x1: float, y1: float) -> None:
    cv.box("Activ.drawing", x0, y0, x1, y1)


def saved(cv: Canvas, tmp_path: Path) -> Path:
    path = tmp_path / f"{cv.cell.name}.gds"
    cv.write(str(path))
    return path


def boxes(*shapes) -> db.Region:
    region = db.Region()
    for x0, y0, x1, y1 in shapes:
        region.insert(db.Box(nm(x0), nm(y0), nm(x1), nm(y1)))
    return region


def test_kit_gives_the_statement_of_works_numbers():
    assert {name: kit.rule(name) for name in SOW} == SOW


def test_every_wide_class_names_a_kit_rule():
    classes = margins.wide_classes()
    assert [wide.rule for wide in classes["Metal1"]] == ["M1_e"]
    assert all([wide.rule for wide in classes[f"Metal{n}"]] == ["Mn_e", "Mn_f"] for n in range(2, 6))
    assert [wide.rule for wide in classes["TopMetal2"]] == ["TM2_bR"]


# -- LU.b


@pytest.mark.parametrize("far, margin", [(20.995, "0.005"), (21.005, "-0.005")])
def test_lu_b_just_inside_and_just_past(tmp_path, capsys, far, margin):
    cv = Canvas("lub")
    tie(cv, 0, 0, 1, 1)
    nplus(cv, 5, 0, far, 1)
    path = saved(cv, tmp_path)
    row = margins.measure(path)
    assert row.lu_b == pytest.approx(far - 1, abs=margins.TOL_UM)
    assert (row.lu_b_margin > 0) == (margin[0] != "-")
    assert margins.main([str(path)]) == 0
    cells = capsys.readouterr().out.splitlines()[1].split()
    assert cells[:3] == ["lub", f"{far - 1:.3f}", margin]
    assert cells[-1] == margin


def test_lu_b_by_pythagoras(tmp_path):
    cv = Canvas("corner")
    tie(cv, 0, 0, 1, 1)
    nplus(cv, 3, 4, 5, 9)
    # the far corner (5, 9) to the tie's corner (1, 1): sqrt(4^2 + 8^2) = sqrt(80) = 8.94427191 um
    assert margins.measure(saved(cv, tmp_path)).lu_b == pytest.approx(math.sqrt(80), abs=NM)


def test_lu_b_on_a_bisector(tmp_path):
    cv = Canvas("bisector")
    tie(cv, 0, 0, 1, 1)
    tie(cv, 40, 10, 41, 11)
    nplus(cv, 2, 0, 39, 1)
    # along y = 0 the ties are x - 1 and sqrt((40 - x)^2 + 10^2) away, equal at x = 1699/78,
    # where both are 1621/78 = 20.782051 um: not at a corner of the N+
    row = margins.measure(saved(cv, tmp_path))
    assert row.lu_b == pytest.approx(1621 / 78, abs=NM)
    assert row.lu_b >= 1621 / 78 - 1e-9
    assert row.lu_b_margin < 0


def test_lu_b_between_two_facing_ties_is_half_their_gap(tmp_path):
    cv = Canvas("ridge")
    tie(cv, 0, 0, 1, 30)
    tie(cv, 40, 0, 41, 30)
    nplus(cv, 2, 0, 39, 30)
    # every point of the line x = 20.5 is 19.5 um from both
    assert margins.measure(saved(cv, tmp_path)).lu_b == pytest.approx(19.5, abs=margins.TOL_UM)


@pytest.mark.parametrize("order", ["near first", "far first"])
def test_lu_b_takes_the_farther_of_two_n_plus_shapes(tmp_path, order):
    cv = Canvas("two")
    tie(cv, 0, 0, 1, 1)
    shapes = [(3, 0, 11, 1), (3, 5, 4, 16)]
    for shape in shapes if order == "near first" else shapes[::-1]:
        nplus(cv, *shape)
    # (3, 0, 11, 1): 10 um; (3, 5, 4, 16): its corner (4, 16) is sqrt(3^2 + 15^2) = 15.29706 um away
    assert margins.measure(saved(cv, tmp_path)).lu_b == pytest.approx(math.sqrt(234), abs=NM)


def test_n_plus_in_a_well_is_ignored(tmp_path):
    cv = Canvas("well")
    tie(cv, 0, 0, 1, 1)
    nplus(cv, 3, 0, 4, 1)
    nplus(cv, 50, 0, 51, 1)
    cv.box("NWell.drawing", 49, -1, 52, 2)
    assert margins.measure(saved(cv, tmp_path)).lu_b == pytest.approx(3.0, abs=margins.TOL_UM)


def test_only_n_plus_in_a_well_gives_none(tmp_path, capsys):
    cv = Canvas("wellonly")
    tie(cv, 0, 0, 1, 1)
    nplus(cv, 50, 0, 51, 1)
    cv.box("NWell.drawing", 49, -1, 52, 2)
    path = saved(cv, tmp_path)
    row = margins.measure(path)
    assert row.lu_b is None and row.lu_b_margin is None and row.worst is None
    margins.main([str(path)])
    assert capsys.readouterr().out.splitlines()[1].split() == ["wellonly"] + ["none"] * 9


def test_a_tie_without_a_contact_is_not_counted(tmp_path):
    cv = Canvas("nocont")
    tie(cv, 0, 0, 1, 1, contact=False)
    tie(cv, -10, 0, -9, 1)
    nplus(cv, 3, 0, 4, 1)
    # 13 um to the contacted tie, not 3 um to the bare one
    assert margins.measure(saved(cv, tmp_path)).lu_b == pytest.approx(13.0, abs=margins.TOL_UM)


def test_no_tie_at_all_is_an_infinite_distance(tmp_path, capsys):
    cv = Canvas("notie")
    tie(cv, 0, 0, 1, 1, contact=False)
    nplus(cv, 3, 0, 4, 1)
    path = saved(cv, tmp_path)
    assert margins.measure(path).lu_b == math.inf
    assert margins.main([str(path)]) == 0
    cells = capsys.readouterr().out.splitlines()[1].split()
    assert cells[1:3] == ["inf", "-inf"] and cells[-1] == "-inf"


def test_a_tie_in_a_well_is_not_counted(tmp_path):
    cv = Canvas("welltie")
    tie(cv, 0, 0, 1, 1)
    cv.box("NWell.drawing", -1, -1, 2, 2)
    tie(cv, -10, 0, -9, 1)
    nplus(cv, 3, 0, 4, 1)
    assert margins.measure(saved(cv, tmp_path)).lu_b == pytest.approx(13.0, abs=margins.TOL_UM)


def test_activ_under_psd_is_not_n_plus(tmp_path):
    cv = Canvas("pplus")
    tie(cv, 0, 0, 1, 1)
    cv.box("Activ.drawing", 30, 0, 31, 1)
    cv.box("pSD.drawing", 30, 0, 31, 1)
    assert margins.measure(saved(cv, tmp_path)).lu_b is None


def test_n_plus_butting_a_tie_counts_from_the_tie(tmp_path):
    cv = Canvas("butted")
    # one Activ, its left part under pSD with a contact: the N+ part touches the tie, so its near
    # edge is at 0 and its far edge 2 um away
    cv.box("Activ.drawing", 0, 0, 3, 1)
    cv.box("pSD.drawing", 0, 0, 1, 1)
    cv.cut("Cont", 0.5, 0.5)
    assert margins.measure(saved(cv, tmp_path)).lu_b == pytest.approx(2.0, abs=margins.TOL_UM)


def test_slanted_n_plus_is_kept_conservative():
    ties = boxes((0, 0, 1, 1))
    triangle = db.Region(db.Polygon([db.Point(3000, 0), db.Point(10000, 0), db.Point(3000, 7000)]))
    # the corner (10, 0) is 9 um from the tie; half a database unit is added for the slant
    found = margins.farthest(triangle, ties)
    assert 9.0 <= found <= 9.0 + 0.0005 + margins.TOL_UM


@pytest.mark.parametrize("seed", range(6))
def test_lu_b_against_a_sampled_maximum(seed):
    rng = np.random.default_rng(seed)
    step = 0.05

    def some(count: int) -> list[tuple[float, float, float, float]]:
        found = []
        for _ in range(count):
            x, y = rng.integers(0, 800, 2) * step
            w, h = rng.integers(2, 120, 2) * step
            found.append((x, y, x + w, y + h))
        return found

    ties, n = boxes(*some(3)), boxes(*some(4)) - boxes(*some(3))
    n = n - ties
    if n.is_empty():
        pytest.skip("the draw left no N+")
    segs = margins.segments(ties.merged())
    sampled = 0.0
    for piece in n.decompose_trapezoids_to_region().each():
        box = piece.bbox()
        xs = np.arange(box.left, box.right + 1, step * 1000)
        ys = np.arange(box.bottom, box.top + 1, step * 1000)
        grid = np.stack([a.ravel() for a in np.meshgrid(xs, ys)], axis=1)
        sampled = max(sampled, margins.distances(grid, segs).min(axis=1).max() / 1000)
    found = margins.farthest(n, ties)
    # never below a sampled point, never above the best point of a sample cell by more than TOL
    assert sampled - 1e-9 <= found <= sampled + step / math.sqrt(2) + margins.TOL_UM


# -- wide-line spacing


def lines(cv: Canvas, metal: str, width: float, length: float, space: float, other: float = 0.2) -> None:
    """A line of width along x, and a line of width other above it at space."""
    cv.box(f"{metal}.drawing", 0, 0, length, width)
    cv.box(f"{metal}.drawing", 0, width + space, length, width + space + other)


# metal, its column, the class, a width just past the class's, its run, its space, a width just under
CLASSES = [
    ("Metal1", "M1", "M1_e", 0.305, 2.0, 0.22, 0.295),
    *[(f"Metal{n}", f"M{n}", "Mn_e", 0.395, 2.0, 0.24, 0.385) for n in range(2, 6)],
    *[(f"Metal{n}", f"M{n}", "Mn_f", 10.005, 12.0, 0.6, 9.995) for n in (2, 5)],
    ("TopMetal2", "TM2", "TM2_bR", 5.005, 55.0, 5.0, 4.995),
]


@pytest.mark.parametrize("metal, column, rule, width, run, space, _", CLASSES)
@pytest.mark.parametrize("off", [-0.005, 0.005])
def test_wide_space_just_inside_and_just_past(tmp_path, metal, column, rule, width, run, space, _, off):
    cv = Canvas("wide")
    lines(cv, metal, width, run, space + off)
    row = margins.measure(saved(cv, tmp_path))
    assert row.metals[column] == pytest.approx(off, abs=1e-9)
    assert all(value is None for name, value in row.metals.items() if name != column)
    assert row.worst == pytest.approx(off, abs=1e-9)


@pytest.mark.parametrize("metal, column, rule, _, run, space, under", CLASSES)
def test_a_line_just_under_the_width_is_not_measured(tmp_path, metal, column, rule, _, run, space, under):
    cv = Canvas("narrow")
    lines(cv, metal, under, run, 0.1)
    found = margins.measure(saved(cv, tmp_path)).metals[column]
    if rule == "Mn_f":
        # not wide for Mn.f, still wide for Mn.e: 0.10 - 0.24
        assert found == pytest.approx(0.1 - kit.rule("Mn_e"), abs=1e-9)
    else:
        assert found is None


@pytest.mark.parametrize("metal, column, width", [("Metal1", "M1", 0.3), ("Metal3", "M3", 0.39),
                                                  ("TopMetal2", "TM2", 5.0)])
def test_a_line_exactly_at_the_width_is_not_wide(tmp_path, metal, column, width):
    cv = Canvas("exact")
    lines(cv, metal, width, 60.0, 0.1)
    assert margins.measure(saved(cv, tmp_path)).metals[column] is None


def test_mn_f_under_its_width_is_held_to_mn_e(tmp_path):
    cv = Canvas("nearly")
    lines(cv, "Metal4", 9.995, 12.0, 0.3)
    # wide for Mn.e only: 0.30 - 0.24
    assert margins.measure(saved(cv, tmp_path)).metals["M4"] == pytest.approx(0.06, abs=1e-9)


@pytest.mark.parametrize("length, wide", [(1.0, False), (1.005, True)])
def test_the_run_must_pass_its_limit(tmp_path, length, wide):
    cv = Canvas("run")
    lines(cv, "Metal1", 0.5, length, 0.1)
    found = margins.measure(saved(cv, tmp_path)).metals["M1"]
    assert (found == pytest.approx(0.1 - 0.22, abs=1e-9)) if wide else found is None


@pytest.mark.parametrize("order", ["tight first", "tight last"])
def test_the_worst_of_two_wide_lines(tmp_path, order):
    cv = Canvas("pairs")
    pairs = [(0.0, 0.25), (10.0, 0.23)]
    for y, space in pairs if order == "tight first" else pairs[::-1]:
        cv.box("Metal1.drawing", 0, y, 5, y + 0.5)
        cv.box("Metal1.drawing", 0, y + 0.5 + space, 5, y + 0.7 + space)
    assert margins.measure(saved(cv, tmp_path)).metals["M1"] == pytest.approx(0.01, abs=1e-9)


def test_the_worst_of_mn_e_and_mn_f(tmp_path):
    cv = Canvas("classes")
    lines(cv, "Metal2", 10.5, 12.0, 0.7)
    # Mn.e: 0.70 - 0.24 = 0.46; Mn.f: 0.70 - 0.60 = 0.10
    assert margins.measure(saved(cv, tmp_path)).metals["M2"] == pytest.approx(0.1, abs=1e-9)


def test_space_to_a_corner_is_euclidean(tmp_path):
    cv = Canvas("diagonal")
    cv.box("Metal1.drawing", 0, 0, 2, 0.5)
    cv.box("Metal1.drawing", 2.1, 0.6, 4, 1.1)
    # corner (2, 0.5) to corner (2.1, 0.6): sqrt(0.1^2 + 0.1^2) = 0.141421 um
    assert margins.measure(saved(cv, tmp_path)).metals["M1"] == pytest.approx(math.sqrt(0.02) - 0.22, abs=NM)


def test_space_across_a_notch_of_the_same_shape_counts(tmp_path):
    cv = Canvas("notch")
    # a U: two wide arms 0.2 apart, joined at the bottom
    cv.box("Metal1.drawing", 0, 0, 0.5, 5)
    cv.box("Metal1.drawing", 0.7, 0, 1.2, 5)
    cv.box("Metal1.drawing", 0, -1, 1.2, 0)
    assert margins.measure(saved(cv, tmp_path)).metals["M1"] == pytest.approx(-0.02, abs=1e-9)


def test_space_across_a_hole_counts(tmp_path):
    cv = Canvas("hole")
    for shape in [(0, 0, 3, 0.5), (0, 0.7, 3, 1.2), (0, 0, 0.5, 1.2), (2.5, 0, 3, 1.2)]:
        cv.box("Metal1.drawing", *shape)
    assert margins.measure(saved(cv, tmp_path)).metals["M1"] == pytest.approx(-0.02, abs=1e-9)


def test_a_concave_corner_is_no_space(tmp_path):
    cv = Canvas("ell")
    cv.box("Metal1.drawing", 0, 0, 2, 0.5)
    cv.box("Metal1.drawing", 0, 0, 0.5, 2)
    assert margins.measure(saved(cv, tmp_path)).metals["M1"] == math.inf


def test_a_notch_between_narrow_parts_of_the_same_shape_is_not_the_wide_lines(tmp_path):
    cv = Canvas("fingers")
    # a wide rail; two narrow fingers 0.1 apart above it, joined at their top; the lower finger's
    # end faces the rail 1.0 um up
    for shape in [(0, 0, 5, 0.5), (4.0, 0.5, 4.1, 3), (4.2, 1.5, 4.3, 3), (4.0, 2.9, 4.3, 3)]:
        cv.box("Metal1.drawing", *shape)
    assert margins.measure(saved(cv, tmp_path)).metals["M1"] == pytest.approx(1.0 - 0.22, abs=1e-9)


def test_metal_touching_the_wide_line_is_connected(tmp_path):
    cv = Canvas("touch")
    # a narrow line on from its end
    cv.box("Metal1.drawing", 0, 0, 5, 0.5)
    cv.box("Metal1.drawing", 5, 0, 8, 0.2)
    assert margins.measure(saved(cv, tmp_path)).metals["M1"] == math.inf


def test_a_kissing_corner_is_a_notch_of_no_width(tmp_path):
    cv = Canvas("kiss")
    cv.box("Metal1.drawing", 0, 0, 5, 0.5)
    cv.box("Metal1.drawing", -1, 0.5, 0, 0.7)
    assert margins.measure(saved(cv, tmp_path)).metals["M1"] == pytest.approx(-0.22, abs=1e-9)


def test_a_connected_line_that_turns_back_is_across_a_notch(tmp_path):
    cv = Canvas("hook")
    # a narrow line on from the wide line's end, then up: its left edge faces the wide line's end
    cv.box("Metal1.drawing", 0, 0, 5, 0.5)
    cv.box("Metal1.drawing", 5, 0, 6, 0.2)
    cv.box("Metal1.drawing", 6, 0.2, 7, 0.4)
    assert margins.measure(saved(cv, tmp_path)).metals["M1"] == pytest.approx(1.0 - 0.22, abs=1e-9)


# -- rows, files and failures


def test_worst_column_takes_both_rules(tmp_path):
    cv = Canvas("both")
    tie(cv, 0, 0, 1, 1)
    nplus(cv, 3, 0, 4, 1)
    lines(cv, "Metal1", 0.5, 2.0, 0.25)
    lines(cv, "Metal2", 0.5, 2.0, 0.25)
    row = margins.measure(saved(cv, tmp_path))
    assert row.lu_b_margin == pytest.approx(17.0, abs=margins.TOL_UM)
    assert row.worst == pytest.approx(0.01, abs=1e-9)


def case(tmp_path: Path, name: str, space: float) -> Path:
    cv = Canvas(name)
    lines(cv, "Metal1", 0.5, 2.0, space)
    return saved(cv, tmp_path)


@pytest.mark.parametrize("order", ["worse first", "worse last"])
def test_two_layouts_keep_their_own_rows(tmp_path, capsys, order):
    paths = [case(tmp_path, "worse", 0.215), case(tmp_path, "better", 0.3)]
    if order == "worse last":
        paths.reverse()
    assert margins.main([str(path) for path in paths]) == 0
    out = capsys.readouterr().out.splitlines()
    rows = {line.split()[0]: line.split() for line in out[1:-1]}
    assert rows["worse"][3] == "-0.005" and rows["worse"][-1] == "-0.005"
    assert rows["better"][3] == "0.080" and rows["better"][-1] == "0.080"
    assert [line.split()[0] for line in out[1:-1]] == [path.stem for path in paths]
    assert out[-1] == "worst of 2 layouts: -0.005 um in worse"


def test_a_missing_layout_fails(tmp_path, capsys):
    good = case(tmp_path, "good", 0.3)
    assert margins.main([str(good), str(tmp_path / "absent.gds")]) == 1
    captured = capsys.readouterr()
    assert "no layout at" in captured.err and "absent.gds" in captured.err
    assert captured.out.splitlines()[1].split()[0] == "good"
    with pytest.raises(margins.LayoutError, match="no layout"):
        margins.measure(tmp_path / "absent.gds")


def test_a_garbled_layout_fails(tmp_path, capsys):
    path = tmp_path / "garbled.gds"
    path.write_bytes(b"\x00\x06\x00\x02\x00\x07 junk, not a layout \xff\xfe" * 4)
    assert margins.main([str(path)]) == 1
    assert "cannot be read" in capsys.readouterr().err


def test_a_layout_with_no_top_cell_fails(tmp_path, capsys):
    path = tmp_path / "empty.gds"
    layout = db.Layout()
    layout.dbu = kit.DBU_UM
    layout.write(str(path))
    assert margins.main([str(path)]) == 1
    assert "0 top cells" in capsys.readouterr().err


def test_no_layout_to_measure_fails(tmp_path, capsys, monkeypatch):
    monkeypatch.setattr(margins, "LAYOUTS", tmp_path / "nothing")
    assert margins.main([]) == 1
    assert "run make layouts" in capsys.readouterr().err


def test_figures_round_to_the_safe_side():
    assert margins.figure(19.9991, up=True) == "20.000"
    assert margins.figure(19.995000000001, up=True) == "19.995"
    assert margins.figure(-0.0004) == "-0.001"
    assert margins.figure(0.0049999999999) == "0.005"
    assert margins.figure(None) == "none" and margins.figure(-math.inf) == "-inf"


def test_every_built_layout_has_a_row():
    built = sorted(Path("build/gds").glob("*.gds"))
    assert built, "no build/gds/*.gds: run make layouts first"
    env = dict(os.environ, PYTHONPATH="src")
    run = subprocess.run([sys.executable, "-m", "wolcellkit.layout.margins"], capture_output=True, text=True, env=env)
    assert run.returncode == 0, run.stderr
    lines_out = run.stdout.splitlines()
    assert lines_out[0].split() == ["cell", "LU.b_um", "LU.b_margin", "M1", "M2", "M3", "M4", "M5", "TM2", "worst"]
    assert [line.split()[0] for line in lines_out[1:-1]] == [path.stem for path in built]
    assert all(len(line.split()) == 10 for line in lines_out[1:-1])
    assert lines_out[-1].startswith(f"worst of {len(built)} layouts: ")


# -- known misses (tests/misses.md)


M1_F = ("the statement of work gives Metal1 one wide class; the kit's M1.f asks 0.6 um beside lines wider "
        "than 10 um over 10 um, which is not measured")
IND = ("the kit does not check TM2.bR inside IND; the measurement ignores IND and holds an inductor's wide "
       "TopMetal2 to it")


@pytest.mark.xfail(strict=True, reason=M1_F)
def test_metal1_over_10_um_wide_is_held_to_m1_f(tmp_path):
    cv = Canvas("m1f")
    lines(cv, "Metal1", 10.5, 12.0, 0.5)
    found = margins.measure(saved(cv, tmp_path)).metals["M1"]
    assert found == pytest.approx(0.5 - kit.rule("M1_f"), abs=1e-9)


@pytest.mark.xfail(strict=True, reason=IND)
def test_wide_topmetal2_inside_ind_is_not_measured(tmp_path):
    cv = Canvas("ind")
    lines(cv, "TopMetal2", 5.5, 55.0, 4.0, other=2.0)
    cv.box("IND.drawing", -1, -1, 56, 12.5)
    assert margins.measure(saved(cv, tmp_path)).metals["TM2"] is None
