import json
from pathlib import Path

import pytest

import candidates as study
from candidates import Candidate, Limit, StudyError

CORNERS = ["tt", "ss_hot", "ff_hot"]

SIZING = '''@dataclass(frozen=True)
class Sram6tSizing:
    ax: float = 0.30
    cell_ratio: float = 5 / 3  # PD against AX
    pullup_ratio: float = 0.5  # PU against AX
    l: float = 0.13

    def __post_init__(self) -> None:
        pass


@dataclass(frozen=True)
class Sram8tSizing:
    n4: float = 0.30
    cell_ratio: float = 4 / 3  # N1 in series with N5, against N4
    pullup_ratio: float = 0.5  # P1 against N4
    n5_wl: float = 0.80 / 0.13  # the NMOS cut
    q_trip: float = 0.2  # P2 in series with P3, against N2
    l: float = 0.13

    def __post_init__(self) -> None:
        pass
'''

NETLIST = """.SUBCKT sram8t
+ BL BLB WL R W WB VDD VSS 

xP2
+ a QB VDD VDD 
+ sg13_lv_pmos
+ w='0.150u' l='0.130u' ng='1' m='1' 

xN5
+ QB W b VSS 
+ sg13_lv_nmos
+ w='0.800u' l='0.130u' ng='1' m='1' 

.ENDS
"""


# candidates.toml

def write_candidates(tmp_path: Path, text: str) -> Path:
    path = tmp_path / "candidates.toml"
    path.write_text(text)
    return path


def test_candidates_are_read_with_their_sizes(tmp_path):
    path = write_candidates(tmp_path, '[[candidate]]\nname = "a"\nsizing = {}\n\n'
                                      '[[candidate]]\nname = "b"\nsizing = {n5_wl = "0.60 / 0.13", q_trip = "0.3"}\n')
    found = study.candidates(path)
    assert [candidate.name for candidate in found] == ["a", "b"]
    assert found[1].arguments() == "Sram8tSizing(n5_wl=0.60 / 0.13, q_trip=0.3)"


@pytest.mark.parametrize("text, message", [
    ('[[candidate]]\nname = "a"\nsizing = {p4 = "0.3"}\n', "does not have"),
    ('[[candidate]]\nname = "a"\nsizing = {q_trip = 0.3}\n', "not a number"),
    ('[[candidate]]\nname = "a"\nsizing = {q_trip = "0.3 + 1"}\n', "not a number"),
    ('[[candidate]]\nname = "a"\nsizing = {}\n[[candidate]]\nname = "a"\nsizing = {}\n', "twice"),
    ('[[candidate]]\nname = "a"\n', "no sizing"),
    ('[[candidate]]\nsizing = {}\n', "no usable name"),
    ('', "no candidates"),
    ('[[candidate]\n', "cannot be read"),
])
def test_bad_candidates_are_refused(tmp_path, text, message):
    with pytest.raises(StudyError, match=message):
        study.candidates(write_candidates(tmp_path, text))


def test_the_committed_candidates_are_readable():
    assert study.candidates(Path(study.__file__).with_name("candidates.toml"))


# the edit of sizing.py

def test_edit_changes_only_the_8t_defaults():
    edited = study.edit_sizing(SIZING, {"cell_ratio": "8 / 7", "q_trip": "0.29"})
    assert "    cell_ratio: float = 5 / 3  # PD against AX" in edited
    assert "    cell_ratio: float = 8 / 7  # N1 in series with N5, against N4" in edited
    assert "    q_trip: float = 0.29  # P2 in series with P3, against N2" in edited
    assert edited.replace("8 / 7", "4 / 3").replace("0.29", "0.2") == SIZING


def test_edit_of_a_field_the_file_lacks_fails():
    with pytest.raises(StudyError, match="p3_wl appears 0 times"):
        study.edit_sizing(SIZING, {"p3_wl": "0.45 / 0.13"})


def test_edit_without_the_8t_class_fails():
    with pytest.raises(StudyError, match="no Sram8tSizing"):
        study.edit_sizing(SIZING.split("@dataclass(frozen=True)\nclass Sram8tSizing")[0], {"q_trip": "0.3"})


def test_netlist_widths_read_the_emitter_form():
    assert study.netlist_widths(NETLIST) == {"P2": 0.15, "N5": 0.8}


def test_netlist_with_a_device_twice_fails():
    with pytest.raises(StudyError, match="twice"):
        study.netlist_widths(NETLIST + NETLIST)


# rows from values.csv

def write_values(folder: Path, lines: list[str], head: str = "row,where,value,unit,netlist") -> Path:
    path = folder / "spec" / "values.csv"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join([head, *lines]) + "\n")
    return path


def test_row_values_keep_one_row(tmp_path):
    path = write_values(tmp_path, ["hold_snm,tt,471.7,mV,layout", "read_snm,tt,268.8,mV,layout",
                                   "hold_snm,ff_hot,401.1,mV,layout"])
    assert study.row_values(path, "hold_snm") == [("tt", 471.7), ("ff_hot", 401.1)]


@pytest.mark.parametrize("lines, head, message", [
    (["hold_snm,tt,abc,mV,layout"], "row,where,value,unit,netlist", "no number"),
    (["hold_snm,tt,nan,mV,layout"], "row,where,value,unit,netlist", "no number"),
    (["hold_snm,tt,471.7,mV,schematic"], "row,where,value,unit,netlist", "schematic netlist"),
    (["hold_snm,tt,471.7,mV"], "row,where,value,unit", "no column netlist"),
])
def test_garbled_values_fail(tmp_path, lines, head, message):
    with pytest.raises(StudyError, match=message):
        study.row_values(write_values(tmp_path, lines, head), "hold_snm")


def test_missing_values_file_fails(tmp_path):
    with pytest.raises(StudyError, match="no "):
        study.row_values(tmp_path / "values.csv", "hold_snm")


# judging a row

HOLD = Limit("hold_snm", "min", 300.0, 0, ["tt", "ff_hot"])
DELAY = Limit("write_delay", "max", 300.0, 0, ["tt", "ff_hot"])
MISMATCH = Limit("hold_snm_mc", "min", 300.0, 2, ["tt"])


@pytest.mark.parametrize("limit, worst, holds", [
    (HOLD, 360.0, True), (HOLD, 359.9, False),
    (DELAY, 240.0, True), (DELAY, 240.1, False),
])
def test_corner_rows_need_the_margin(limit, worst, holds):
    judged = study.judge([("tt", 450.0 if limit is HOLD else 100.0), ("ff_hot", worst)], limit, 0.2)
    assert judged.holds is holds
    assert judged.where == "ff_hot"


@pytest.mark.parametrize("worst, holds", [(300.0, True), (299.9, False)])
def test_mismatch_rows_hold_at_the_limit(worst, holds):
    judged = study.judge([("tt sample 1", 420.0), ("tt sample 2", worst)], MISMATCH, 0.0)
    assert judged.holds is holds
    assert judged.value == worst


@pytest.mark.parametrize("values", [[("tt", 420.0), ("ff_hot", 401.0)], [("ff_hot", 401.0), ("tt", 420.0)]])
def test_the_least_of_a_min_row_is_taken_in_either_order(values):
    judged = study.judge(values, HOLD, 0.2)
    assert (judged.where, judged.value) == ("ff_hot", 401.0)
    assert judged.margin == pytest.approx(101 / 300)


@pytest.mark.parametrize("values", [[("tt", 146.0), ("ff_hot", 199.0)], [("ff_hot", 199.0), ("tt", 146.0)]])
def test_the_greatest_of_a_max_row_is_taken_in_either_order(values):
    judged = study.judge(values, DELAY, 0.2)
    assert (judged.where, judged.value) == ("ff_hot", 199.0)


def test_a_missing_corner_is_a_miss():
    judged = study.judge([("tt", 450.0)], HOLD, 0.2)
    assert not judged.holds
    assert judged.note == "no value at ff_hot"


def test_a_short_sample_count_is_a_miss():
    judged = study.judge([("tt sample 1", 450.0)], MISMATCH, 0.0)
    assert not judged.holds
    assert judged.note == "1 of 2 samples"


def test_a_row_without_values_is_a_miss():
    judged = study.judge([], HOLD, 0.2)
    assert not judged.holds and judged.value is None


def test_a_corner_with_a_setting_counts_as_its_corner():
    limit = Limit("write_delay_low_supply", "max", 300.0, 0, ["ss_cold"])
    assert study.judge([("ss_cold vdd=1.08", 232.5)], limit, 0.2).holds


# energy figures from the post logs

def write_post(folder: Path, corner: str, figures: dict[str, float], extra: str = "") -> None:
    path = folder / "spec" / "wenergy" / corner / "post.log"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("".join(f"{name} = {value}\n" for name, value in figures.items()) + extra)


def energy(e8t0: float, e8t1: float, saving: float = -20.0) -> dict[str, float]:
    figures = {"e8t0_fj": e8t0, "e8t1_fj": e8t1, "e6t0_fj": 50.0, "e6t1_fj": 49.0, "saving_pct": saving}
    return figures | {name: 1.0 for name in study.PART_FIGURES}


def test_printed_figures_are_read(tmp_path):
    write_post(tmp_path, "tt", energy(61.7, 72.3), "col8t0_fj = 40.0\n")
    assert study.printed(tmp_path / "spec/wenergy/tt/post.log", study.ENERGY)["e8t1_fj"] == 72.3


@pytest.mark.parametrize("extra, message", [
    ("e8t0_fj = 1.0\n", "twice"),
    ("", None),
])
def test_printed_figures_twice_or_missing_fail(tmp_path, extra, message):
    figures = energy(61.7, 72.3)
    if message is None:
        del figures["saving_pct"]
        message = "prints no saving_pct"
    write_post(tmp_path, "tt", figures, extra)
    with pytest.raises(StudyError, match=message):
        study.printed(tmp_path / "spec/wenergy/tt/post.log", study.ENERGY)


def test_a_garbled_figure_fails(tmp_path):
    figures = energy(61.7, 72.3)
    figures["e8t0_fj"] = "inf"
    write_post(tmp_path, "tt", figures)
    with pytest.raises(StudyError, match="no number"):
        study.printed(tmp_path / "spec/wenergy/tt/post.log", study.ENERGY)


def test_a_missing_part_at_tt_is_reported(tmp_path):
    figures = energy(61.7, 72.3)
    del figures["rowline_w1_fj"]
    write_post(tmp_path, "tt", figures)
    found, problems = study.energies(tmp_path, ["tt"])
    assert not found and "rowline_w1_fj" in problems[0]


def test_a_corner_without_figures_is_reported(tmp_path):
    write_post(tmp_path, "tt", energy(61.7, 72.3))
    found, problems = study.energies(tmp_path, ["tt", "ff_hot"])
    assert list(found) == ["tt"]
    assert problems and problems[0].startswith("ff_hot: no ")


def test_an_energy_run_that_never_ran_fails(tmp_path):
    with pytest.raises(StudyError, match="not run"):
        study.energies(tmp_path / "wenergy", ["tt"])


@pytest.mark.parametrize("order", [("tt", "ff_hot"), ("ff_hot", "tt")])
def test_the_costliest_corner_in_either_order(order):
    figures = {"tt": energy(61.7, 72.3), "ff_hot": energy(70.0, 66.0)}
    assert study.costliest({corner: figures[corner] for corner in order}) == "ff_hot"


def test_no_corner_has_no_costliest():
    with pytest.raises(StudyError):
        study.costliest({})


# the drc and lvs report

def write_report(path: Path, drc: str = "pass", lvs: str = "pass", area: object = 9.6432, items: bool = True) -> Path:
    def check(status: str) -> dict:
        names = ["sram6t", "sram8t"] if status == "pass" else ["sram6t", "sram8t/Gat.b"]
        return {"status": status, "items": [{"name": name, "status": "pass" if name == "sram6t" else status}
                                            for name in (names if items else ["sram6t"])]}

    figures = {} if area is None else {"sram8t.area_um2": area}
    path.write_text(json.dumps({"checks": {"drc": check(drc), "lvs": check(lvs)}, "figures": figures}))
    return path


def test_clean_report(tmp_path):
    assert study.layout_checks(write_report(tmp_path / "report.json")) == (True, 9.6432, "")


def test_drc_failure_names_the_item(tmp_path):
    clean, area, failed = study.layout_checks(write_report(tmp_path / "report.json", drc="fail"))
    assert not clean and failed == "drc (sram8t/Gat.b)"


@pytest.mark.parametrize("kwargs, message", [
    ({"area": None}, "no sram8t.area_um2"),
    ({"area": "9.6"}, "no sram8t.area_um2"),
    ({"items": False}, "no item for sram8t"),
])
def test_incomplete_report_fails(tmp_path, kwargs, message):
    with pytest.raises(StudyError, match=message):
        study.layout_checks(write_report(tmp_path / "report.json", **kwargs))


def test_garbled_report_fails(tmp_path):
    (tmp_path / "report.json").write_text("{")
    with pytest.raises(StudyError, match="cannot be read"):
        study.layout_checks(tmp_path / "report.json")


# rows and corners from the configuration

def test_limits_follow_the_include(tmp_path):
    (tmp_path / "signoff").mkdir()
    (tmp_path / "signoff/limits.toml").write_text(
        '[[corner]]\nname = "tt"\n[[corner]]\nname = "ff_hot"\n'
        '[[spec]]\nname = "hold_snm"\nmin = 300\n'
        '[[spec]]\nname = "hold_leakage"\nmax = 1\ncorners = ["tt"]\n')
    (tmp_path / "signoff/wolcellkit.toml").write_text(
        'include = "signoff/limits.toml"\n[[spec]]\nname = "hold_snm_mc"\nmin = 300\nsamples = 30\n')
    found = study.limits(tmp_path)
    assert found["hold_snm"] == Limit("hold_snm", "min", 300.0, 0, ["tt", "ff_hot"])
    assert found["hold_leakage"].corners == ["tt"]
    assert found["hold_snm_mc"].samples == 30


def test_limits_without_the_configuration_fail(tmp_path):
    with pytest.raises(StudyError, match="cannot be read"):
        study.limits(tmp_path)


# the whole table from a made-up worktree

def limits_for_table() -> dict[str, Limit]:
    rows = {}
    for row, bench, _, _ in study.ROWS:
        bound, value = {"hold_snm": ("min", 300), "read_snm": ("min", 150), "write_trip": ("min", 200),
                        "write_delay": ("max", 300), "write_delay_low_supply": ("max", 300),
                        "read_current": ("min", 15), "hold_leakage": ("max", 1), "hold_snm_mc": ("min", 300),
                        "read_snm_mc": ("min", 150), "wenergy_capacitor_check": ("max", 1),
                        "wenergy_bitline_check": ("max", 10)}[row]
        samples = 2 if row.endswith("_mc") else 0
        corners = ["tt"] if row == "hold_leakage" else ["ss_cold"] if row == "write_delay_low_supply" else CORNERS
        rows[row] = Limit(row, bound, float(value), samples, corners)
    return rows


def make_candidate(worktree: Path, candidate: Candidate, hold: float, commit: str = "abc1234",
                   energies: dict | None = None) -> None:
    folder = worktree / study.RUNS / candidate.name
    folder.mkdir(parents=True)
    widths = {name: 0.3 for name in study.DEVICES}
    (folder / "run.json").write_text(json.dumps({
        "candidate": candidate.name, "sizing": candidate.sizing, "commit": commit, "date": "2026-12-25",
        "signoff": "signoff 1.6c", "ngspice": "ngspice-45", "widths": widths, "l": 0.13, "built": True,
        "steps": []}))
    (folder / "drclvs").mkdir()
    write_report(folder / "drclvs" / "report.json")
    typical = {"hold_snm": hold, "read_snm": 250, "write_trip": 600, "write_delay": 150,
               "read_current": 50, "wenergy_capacitor_check": 0.2, "wenergy_bitline_check": 2}
    lines = {bench: [] for bench in study.BENCHES}
    for row, bench, _, _ in study.ROWS:
        if row in typical:
            lines[bench] += [f"{row},{corner},{typical[row]},x,layout" for corner in CORNERS]
    lines["write"].append("write_delay_low_supply,ss_cold vdd=1.08,230,ps,layout")
    lines["leakage"].append("hold_leakage,tt,0.07,nA,layout")
    lines["snm"] += [f"{row},tt sample {n},{value},mV,layout"
                     for row, value in (("hold_snm_mc", 450), ("read_snm_mc", 250)) for n in (1, 2)]
    for bench, bench_lines in lines.items():
        write_values(folder / bench, bench_lines)
    for corner in CORNERS:
        figures = (energies or {}).get(corner, energy(60.0, 70.0))
        if figures:
            write_post(folder / "wenergy", corner, figures)


def test_table_judges_each_candidate(tmp_path):
    listed = [Candidate("good", "", {}), Candidate("weak", "", {"q_trip": "0.3"})]
    make_candidate(tmp_path, listed[0], 401.0, energies={"ff_hot": energy(70.0, 75.0, -30.0)})
    make_candidate(tmp_path, listed[1], 359.9)
    text = "\n".join(study.table(tmp_path, listed, limits_for_table()))
    assert "worktree commit abc1234" in text and "signoff 1.6c" in text
    good = next(line for line in text.splitlines() if line.startswith("| good | 401"))
    assert good.endswith("| none |")
    weak = next(line for line in text.splitlines() if line.startswith("| weak | 359.9"))
    assert weak.endswith("| hold_snm |")
    assert ("| good | 60.0 / 70.0 | 50.0 / 49.0 | -20.0 | ff_hot | 70.0 / 75.0 | 50.0 / 49.0 | -30.0 "
            "| -30.0 (ff_hot) |") in text
    assert "| good | " + " | ".join(["1.0 / 1.0"] * len(study.PARTS)) + " |" in text


def test_table_with_a_corner_lacking_energy_marks_a_miss(tmp_path):
    listed = [Candidate("gap", "", {})]
    make_candidate(tmp_path, listed[0], 401.0, energies={"ff_hot": {}})
    text = "\n".join(study.table(tmp_path, listed, limits_for_table()))
    assert "write energy at 1 corners" in text
    assert "| gap | no value |" in text


def test_table_refuses_runs_of_two_commits(tmp_path):
    listed = [Candidate("a", "", {}), Candidate("b", "", {})]
    make_candidate(tmp_path, listed[0], 401.0)
    make_candidate(tmp_path, listed[1], 401.0, commit="def5678")
    with pytest.raises(StudyError, match="different commits"):
        study.table(tmp_path, listed, limits_for_table())


def test_table_refuses_a_run_of_other_sizes(tmp_path):
    make_candidate(tmp_path, Candidate("a", "", {}), 401.0)
    with pytest.raises(StudyError, match="was run with"):
        study.table(tmp_path, [Candidate("a", "", {"q_trip": "0.3"})], limits_for_table())


def test_table_refuses_a_candidate_never_run(tmp_path):
    with pytest.raises(StudyError, match="no usable run record"):
        study.table(tmp_path, [Candidate("a", "", {})], limits_for_table())


# the worktree's state

def git(folder: Path, *command: str) -> None:
    import subprocess

    subprocess.run(["git", "-c", "user.name=study", "-c", "user.email=study@localhost", *command], cwd=folder,
                   check=True, capture_output=True)


@pytest.fixture
def worktree(tmp_path):
    (tmp_path / "src/wolcellkit").mkdir(parents=True)
    (tmp_path / study.SIZING).write_text(SIZING)
    (tmp_path / "benches").mkdir()
    (tmp_path / "benches/wenergy.sp").write_text("* wenergy\n")
    git(tmp_path, "init", "-q")
    git(tmp_path, "add", ".")
    git(tmp_path, "commit", "-q", "-m", "sizes")
    return tmp_path


def test_a_worktree_changed_in_sizing_alone_is_accepted(worktree):
    (worktree / study.SIZING).write_text(study.edit_sizing(SIZING, {"q_trip": "0.29"}))
    study.check_clean(worktree)


def test_a_worktree_changed_elsewhere_is_refused(worktree):
    (worktree / "benches/wenergy.sp").write_text("* wenergy, edited\n")
    with pytest.raises(StudyError, match="benches/wenergy.sp"):
        study.check_clean(worktree)


def test_restore_brings_back_the_committed_sizes(worktree):
    (worktree / study.SIZING).write_text(study.edit_sizing(SIZING, {"q_trip": "0.29"}))
    study.restore(worktree)
    assert (worktree / study.SIZING).read_text() == SIZING
