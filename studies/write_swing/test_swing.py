from pathlib import Path

import numpy as np
import pytest

import swing
from swing import Run, StudyError

VDD = 1.2
DECK = """* write
.param vdd=1.2
.param pulse={pulse}
.param pre=20p drive=0 lead=20p restore=250p
.param pulse={{lead+access-drive}} wbcut=1
.param vdd=1.2
.param pulse={pulse}
"""


def ramp(time, points):
    """A piecewise-linear wave through (ps, V) points."""
    when, value = zip(*points)
    return np.interp(time, np.array(when) * 1e-12, value)


def write_waves(folder: Path, low0: float, low1: float, drop: str = "") -> None:
    time = np.arange(0, 3300e-12, 1e-12)
    w = ramp(time, [(0, VDD), (290, VDD), (310, 0), (650, 0), (750, VDD), (1790, VDD), (1810, 0), (2150, 0),
                    (2250, VDD), (3300, VDD)])
    wl = ramp(time, [(0, 0), (310, 0), (330, VDD), (760, VDD), (780, 0), (1810, 0), (1830, VDD), (2260, VDD),
                     (2280, 0), (3300, 0)])

    # each driven line falls to its low, then dips below ground as the accesses close
    def line(start, low):
        return ramp(time, [(0, VDD), (start, VDD), (start + 60, low), (start + 470, low), (start + 478, -0.1),
                           (start + 490, low), (start + 600, VDD), (3300, VDD)])

    columns = {"time": time, "v(w)": w, "v(wl)": wl, "v(bl8)": line(300, low0), "v(blb8)": line(1800, low1),
               "v(wl6)": wl, "v(bl6)": line(300, low0 + 0.1), "v(blb6)": line(1800, low1 + 0.1)}
    columns.pop(drop, None)
    table = np.column_stack(list(columns.values()))
    np.savetxt(folder / "write.dat", table, header=" ".join(columns), comments="")


def make_run(folder: Path, pulse: str = "120p", post: str = "delay_ps = 150.0\ndelay6t_ps = 130.0\n",
             low0: float = 0.2, low1: float = 0.05) -> Path:
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "run.sp").write_text(DECK.format(pulse=pulse))
    (folder / "post.log").write_text(post)
    write_waves(folder, low0, low1)
    return folder


def run(delay8: float | None = 150.0, delay6: float | None = 130.0, failures=None) -> Run:
    figures = {name: value for name, value in (("delay_ps", delay8), ("delay6t_ps", delay6)) if value is not None}
    found = {"8T": [], "6T": []} | (failures or {})
    return Run(Path("run"), figures, found, {"8T": (1.2, 1.2), "6T": (1.2, 1.2)}, {"8T": (0, 0), "6T": (0, 0)})


# spice numbers and the deck's parameters

@pytest.mark.parametrize("text, value", [("120p", 120e-12), ("1.5n", 1.5e-9), ("0", 0.0), ("0.0", 0.0),
                                         ("470ps", 470e-12), ("2meg", 2e6)])
def test_number_reads_spice_suffixes(text, value):
    assert swing.number(text) == pytest.approx(value)


@pytest.mark.parametrize("text", ["abc", "{lead+access-drive}", ""])
def test_number_refuses_what_is_no_number(text):
    with pytest.raises(StudyError):
        swing.number(text)


def test_the_last_assignment_of_a_parameter_wins(tmp_path):
    deck = tmp_path / "run.sp"
    deck.write_text(DECK.format(pulse="80p"))
    values = swing.parameters(deck)
    assert values["pulse"] == "80p"
    assert swing.parameter(values, "drive", deck) == 0.0


def test_a_pulse_left_as_the_decks_expression_fails(tmp_path):
    deck = tmp_path / "run.sp"
    deck.write_text(".param vdd=1.2\n.param pulse={lead+access-drive} drive=0\n")
    with pytest.raises(StudyError, match="no number"):
        swing.parameter(swing.parameters(deck), "pulse", deck)


def test_a_missing_deck_or_parameter_fails(tmp_path):
    with pytest.raises(StudyError, match="no "):
        swing.parameters(tmp_path / "run.sp")
    deck = tmp_path / "run.sp"
    deck.write_text(".param vdd=1.2\n")
    with pytest.raises(StudyError, match="sets no drive"):
        swing.parameter(swing.parameters(deck), "drive", deck)


# the post script's log

def test_post_log_figures_and_each_cells_failures(tmp_path):
    log = tmp_path / "post.log"
    log.write_text("delay0_ps = 489.3\nmeas_gap_ps = 0.001\n"
                   "write: 8T write 1: as the accesses close: Q -0.022 V and QB 1.159 V\n"
                   "write: 6T write 0: as the accesses close: Q 1.156 V and QB -0.023 V\n"
                   "write: no delay printed for 8T write 1, 6T write 0; the lines above give each reason\n")
    figures, reasons = swing.read_post(log, "write")
    assert figures == {"delay0_ps": 489.3, "meas_gap_ps": 0.001}
    failures = swing.cell_failures(reasons)
    assert failures["8T"] == ["8T write 1: as the accesses close: Q -0.022 V and QB 1.159 V"]
    assert failures["6T"] == ["6T write 0: as the accesses close: Q 1.156 V and QB -0.023 V"]


def test_a_reason_naming_no_cell_fails_both():
    failures = swing.cell_failures(["delay0 is 150.000 ps by the post script and 152.000 ps by ngspice's meas"])
    assert failures["8T"] and failures["6T"]


@pytest.mark.parametrize("text, message", [
    ("delay_ps = 150.0\ndelay_ps = 151.0\n", "twice"),
    ("delay_ps = nan\n", "no number"),
    ("delay_ps = fast\n", "no number"),
    ("Traceback (most recent call last):\n", "cannot read"),
])
def test_a_garbled_post_log_fails(tmp_path, text, message):
    log = tmp_path / "post.log"
    log.write_text(text)
    with pytest.raises(StudyError, match=message):
        swing.read_post(log, "write")


def test_a_missing_post_log_fails(tmp_path):
    with pytest.raises(StudyError, match="no "):
        swing.read_post(tmp_path / "post.log", "write")


# swing from the waveforms

def test_swing_is_vdd_less_the_least_level_before_the_accesses_close(tmp_path):
    found = swing.read_run(make_run(tmp_path / "tt_pulse_120p", low0=0.2, low1=0.05), "120p")
    assert found.swing["8T"] == pytest.approx((1.0, 1.15), abs=1e-6)
    assert found.swing["6T"] == pytest.approx((0.9, 1.05), abs=1e-6)
    assert found.driven["8T"] == pytest.approx((0.2, 0.05), abs=1e-6)


def test_the_least_of_the_two_writes_is_taken_in_either_order(tmp_path):
    one = swing.read_run(make_run(tmp_path / "one", low0=0.3, low1=0.1), "120p")
    other = swing.read_run(make_run(tmp_path / "other", low0=0.1, low1=0.3), "120p")
    assert swing.least_swing(one, "8T") == pytest.approx(0.9, abs=1e-6)
    assert swing.least_swing(other, "8T") == pytest.approx(0.9, abs=1e-6)


def test_the_driven_level_is_read_as_the_driver_turns_off(tmp_path):
    found = swing.read_run(make_run(tmp_path / "short", pulse="30p", low0=0.2, low1=0.2), "30p")
    # half-way down the 60 ps fall from 1.2 V to 0.2 V
    assert found.driven["8T"][0] == pytest.approx(0.7, abs=1e-6)


def test_a_missing_bitline_column_fails(tmp_path):
    folder = make_run(tmp_path / "run")
    write_waves(folder, 0.2, 0.05, drop="v(blb6)")
    with pytest.raises(StudyError, match="v\\(blb6\\)"):
        swing.read_run(folder, "120p")


def test_a_run_at_another_pulse_fails(tmp_path):
    with pytest.raises(StudyError, match="not 130p"):
        swing.read_run(make_run(tmp_path / "run", pulse="120p"), "130p")


def test_a_missing_run_folder_fails(tmp_path):
    with pytest.raises(StudyError):
        swing.read_run(tmp_path / "tt_pulse_120p", "120p")


# the rule

@pytest.mark.parametrize("delay, met, words", [(240.0, True, "met"), (240.1, False, "over 240"),
                                               (300.0, False, "over 240"), (300.1, False, "over 300")])
def test_the_rule_just_either_side_of_each_limit(delay, met, words):
    assert swing.verdict(run(delay8=delay), "8T")[0] is met
    assert words in swing.verdict(run(delay8=delay), "8T")[1]
    assert swing.verdict(run(delay6=delay), "6T")[0] is met


def test_a_failed_write_misses_the_rule_for_its_cell_alone():
    failed = run(delay8=None, failures={"8T": ["8T write 1: as the accesses close"]})
    assert swing.verdict(failed, "8T") == (False, "failed: 8T write 1: as the accesses close")
    assert swing.verdict(failed, "6T") == (True, "met")


def test_a_missing_delay_without_a_reason_fails():
    with pytest.raises(StudyError, match="no delay6t_ps"):
        swing.verdict(run(delay6=None), "6T")


@pytest.mark.parametrize("first, second, expected", [(150.0, 199.5, (199.5, "ss_hot")), (199.5, 150.0, (199.5, "tt"))])
def test_worst_is_the_greater_delay_in_either_order(first, second, expected):
    runs = {"tt": run(delay8=first), "ss_hot": run(delay8=second)}
    assert swing.worst(runs, "8T") == expected


def grid_of(table: dict[str, list[float | None]]) -> dict[str, dict[str, Run]]:
    return {pulse: {f"corner{k}": run(delay8=delay) if delay is not None else
                    run(delay8=None, failures={"8T": ["8T write 1: failed"]}) for k, delay in enumerate(delays)}
            for pulse, delays in table.items()}


def test_a_candidate_needs_every_longer_pulse_to_pass():
    grid = grid_of({"50p": [None, 150.0], "60p": [150.0, 200.0], "70p": [150.0, 380.0], "80p": [150.0, 200.0],
                    "470p": [150.0, 199.0]})
    assert swing.candidates(grid, "8T") == ["80p", "470p"]


def test_the_samples_move_the_choice_to_the_next_longer_pulse():
    grid = grid_of({"80p": [150.0, 200.0], "120p": [150.0, 200.0], "470p": [150.0, 199.0]})
    samples = {"80p": {"1": run(delay8=230.0), "2": run(delay8=240.5)}, "120p": {"1": run(delay8=160.0)}}
    choice = swing.choose(grid, samples, "8T")
    assert (choice.pulse, choice.refused) == ("120p", ["80p"])


def test_a_candidate_without_its_mismatch_run_stops_the_study():
    grid = grid_of({"80p": [150.0, 200.0], "470p": [150.0, 199.0]})
    with pytest.raises(StudyError, match="no mismatch run at pulse 80p"):
        swing.choose(grid, {"470p": {"1": run()}}, "8T")


def test_no_pulse_meeting_the_rule_chooses_none():
    grid = grid_of({"80p": [150.0, 380.0], "470p": [150.0, 241.0]})
    assert swing.choose(grid, {}, "8T").pulse is None


# energy at each cell's own pulse

@pytest.mark.parametrize("eight", [{"e8t0_fj": 50.0, "e8t1_fj": 60.0}, {"e8t0_fj": 60.0, "e8t1_fj": 50.0}])
def test_the_saving_at_own_pulses_is_the_smaller_in_either_order(eight):
    assert swing.own_saving(eight, {"e6t0_fj": 100.0, "e6t1_fj": 100.0}) == pytest.approx(40.0)


def test_the_saving_without_an_energy_fails():
    with pytest.raises(StudyError, match="e6t1_fj"):
        swing.own_saving({"e8t0_fj": 50.0, "e8t1_fj": 60.0}, {"e6t0_fj": 100.0})
    with pytest.raises(StudyError, match="not positive"):
        swing.own_saving({"e8t0_fj": 50.0, "e8t1_fj": 60.0}, {"e6t0_fj": 100.0, "e6t1_fj": 0.0})


# corners

def test_corners_must_be_exactly_the_configurations_own(tmp_path):
    config = tmp_path / "config.toml"
    config.write_text('[[corner]]\nname = "tt"\n\n[[corner]]\nname = "ss_hot"\n')
    assert len(swing.own_corners(config, ["ss_hot", "tt"])) == 2
    with pytest.raises(StudyError, match="not tt"):
        swing.own_corners(config, ["tt"])
    config.write_text("[[corner]\n")
    with pytest.raises(StudyError, match="cannot be read"):
        swing.own_corners(config, ["tt"])


def test_the_locked_corners_are_those_the_makefile_names():
    makefile = (Path(__file__).parent / "Makefile").read_text()
    locked = next(line.split(":=")[1].strip() for line in makefile.splitlines() if line.startswith("LOCKED"))
    swing.own_corners(Path(__file__).parents[2] / swing.LIMITS, locked.split(","))


# the energy runs

def write_energy_waves(folder: Path, lag: float, drop: str = "") -> None:
    time = np.arange(0, 3000e-12, 1e-12)

    def falls(at):
        return ramp(time, [(0, VDD), (at - 10, VDD), (at + 10, 0), (at + 110, 0), (at + 130, VDD), (3000, VDD)])

    def rises(*times):
        points = [(0, 0)]
        for at in times:
            points += [(at - 10, 0), (at + 10, VDD), (at + 400, VDD), (at + 420, 0)]
        return ramp(time, points + [(3000, 0)])

    columns = {"time": time, "v(d08in)": falls(300), "v(d18in)": falls(1300), "v(d06in)": falls(300),
               "v(d16in)": falls(1300), "v(wl8)": rises(400, 1400), "v(r8)": rises(300 + lag, 1300 + lag),
               "v(wl6)": rises(410, 1410)}
    columns.pop(drop, None)
    np.savetxt(folder / "wenergy.dat", np.column_stack(list(columns.values())), header=" ".join(columns),
               comments="")


def make_energy_run(folder: Path, post: str, lag: float = 150.0) -> Path:
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "run.sp").write_text(".param vdd=1.2\n")
    (folder / "post.log").write_text(post)
    write_energy_waves(folder, lag)
    return folder


ENERGY_POST = "".join(f"{name} = 10.0\n" for name in swing.ENERGY_FIGURES)


def test_each_access_is_timed_from_its_drivers_input(tmp_path):
    found = swing.read_energy(make_energy_run(tmp_path / "tt_pulse_120p", ENERGY_POST, lag=150.0))
    assert found.access["8T"] == pytest.approx((100.0, 150.0), abs=0.01)
    assert found.access["6T"] == pytest.approx((110.0, 110.0), abs=0.01)


def test_a_missing_access_column_fails(tmp_path):
    folder = make_energy_run(tmp_path / "run", ENERGY_POST)
    write_energy_waves(folder, 150.0, drop="v(r8)")
    with pytest.raises(StudyError, match="v\\(r8\\)"):
        swing.read_energy(folder)


def test_an_energy_missing_with_its_reason_is_kept_and_without_one_fails(tmp_path):
    post = "".join(f"{name} = 10.0\n" for name in swing.ENERGY_FIGURES if name != "e8t1_fj")
    failed = swing.read_energy(make_energy_run(tmp_path / "failed", post + "wenergy: 8T write 1, at its window's end\n"))
    assert failed.reasons == ["8T write 1, at its window's end"]
    assert swing.saving_text(failed, failed) == "none, a write printed no energy"
    with pytest.raises(StudyError, match="prints no e8t1_fj and gives no reason"):
        swing.read_energy(make_energy_run(tmp_path / "silent", post))


def test_the_swing_table_gives_each_cells_least_swing_by_corner():
    first, second = run(), run()
    first.swing = {"8T": (1.2, 1.1), "6T": (0.9, 1.25)}
    lines = swing.swing_lines({"120p": {"tt": first, "ss_hot": second}})
    assert lines[0] == "| pulse | tt | ss_hot |"
    assert lines[2] == "| 120p | 1.100/0.900 | 1.200/1.200 |"
