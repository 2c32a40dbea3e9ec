from pathlib import Path

import numpy as np
import pytest

import postrun
from wolcellkit.measure.delay import DelayError, crossing, last_crossing, picoseconds, read_waves, swing_delay, worse

VDD = 1.2
PS = 1e-12
TIME = np.arange(0, 3001) * PS


def ramp(*points: tuple[float, float]) -> np.ndarray:
    """Piecewise-linear wave through (ps, V) points, flat outside them."""
    return np.interp(TIME, [p[0] * PS for p in points], [p[1] for p in points])


def falling_trigger(at_ps: float) -> np.ndarray:
    return ramp((at_ps - 10, VDD), (at_ps + 10, 0.0))


def delay_of(trigger, target, direction="rise", settled_ps=3000.0, after_ps=0.0):
    return swing_delay(TIME, trigger, target, trigger_level=VDD / 2, trigger_direction="fall", after=after_ps * PS,
                       direction=direction, before=after_ps * PS, settled=settled_ps * PS)


# hand calculation

def test_linear_ramps_match_the_hand_calculation():
    # The trigger falls from 1.2 V at 100 ps to 0 at 120 ps, so it passes 0.6 V at 110 ps. The target
    # rises from 0.1 V at 150 ps to 1.1 V at 250 ps. Its swing is 1.0 V, so 90 % of it is 1.0 V,
    # reached at 150 + 0.9 * 100 = 240 ps. The delay is 240 - 110 = 130 ps.
    found = delay_of(falling_trigger(110), ramp((150, 0.1), (250, 1.1)))
    assert found.trigger == pytest.approx(110 * PS, abs=1e-6 * PS)
    assert found.level == pytest.approx(1.0)
    assert found.target == pytest.approx(240 * PS, abs=1e-6 * PS)
    assert found.delay == pytest.approx(130 * PS, abs=1e-6 * PS)


def test_falling_target_matches_the_hand_calculation():
    # 1.2 V at 200 ps to 0 at 260 ps; 90 % of the swing is 0.12 V, at 200 + 0.9 * 60 = 254 ps
    found = delay_of(falling_trigger(110), ramp((200, VDD), (260, 0.0)), direction="fall")
    assert found.delay == pytest.approx(144 * PS, abs=1e-6 * PS)


def test_crossing_between_samples_is_interpolated():
    time = np.array([0.0, 10.0, 20.0]) * PS
    assert crossing(time, np.array([0.0, 0.3, 1.2]), 0.6, "rise", 0.0) == pytest.approx(40 / 3 * PS)


@pytest.mark.parametrize("delay_ps, limit_ps", [(299, 300), (301, 300), (239, 240), (241, 240)])
def test_case_just_past_the_limit(delay_ps, limit_ps):
    target = ramp((110 + delay_ps - 90, 0.0), (110 + delay_ps + 10, VDD))
    found = delay_of(falling_trigger(110), target)
    assert picoseconds(found.delay) == pytest.approx(delay_ps, abs=0.05)
    assert (picoseconds(found.delay) <= limit_ps) == (delay_ps < limit_ps)


# the worse of two

@pytest.mark.parametrize("first, second", [(180e-12, 120e-12), (120e-12, 180e-12)], ids=["delay0_worse", "delay1_worse"])
def test_worse_picks_the_longer_in_both_orders(first, second):
    assert worse(first, second) == 180e-12


@pytest.mark.parametrize("value", [0.0, -5e-12, float("nan")])
def test_worse_refuses_a_delay_that_is_no_positive_time(value):
    with pytest.raises(DelayError, match="not a positive time"):
        worse(value, 100e-12)


# edges that never come or come too early

def test_target_that_never_comes_fails():
    with pytest.raises(DelayError, match="which is no rise"):
        delay_of(falling_trigger(110), np.zeros_like(TIME))


def test_target_that_swings_and_falls_back_fails():
    # a write that starts and is lost: QB climbs to 0.7 V and returns to 0
    with pytest.raises(DelayError, match="which is no rise"):
        delay_of(falling_trigger(110), ramp((150, 0.0), (300, 0.7), (600, 0.0)))


def test_target_still_moving_when_taken_as_settled_fails():
    # a slow creep would put 90 % of its swing early and give a short delay
    with pytest.raises(DelayError, match="has not settled"):
        delay_of(falling_trigger(110), ramp((0, 0.0), (3000, 0.5)), settled_ps=2000)


def test_target_that_comes_only_before_its_trigger_fails():
    # the target has swung by 100 ps, the trigger passes 0.6 V at 1000 ps
    with pytest.raises(DelayError, match="no rise"):
        delay_of(falling_trigger(1000), ramp((50, 0.0), (100, VDD)))


def test_trigger_that_never_comes_fails():
    with pytest.raises(DelayError, match="no fall"):
        delay_of(np.full_like(TIME, VDD), ramp((150, 0.0), (250, VDD)))


def test_crossing_at_the_trigger_itself_is_not_taken():
    # a target that crosses at the trigger's instant would give a zero delay
    time = np.array([0.0, 10.0, 20.0]) * PS
    with pytest.raises(DelayError, match="no rise"):
        crossing(time, np.array([0.0, 0.6, 1.2]), 0.6, "rise", 10 * PS)


# direction

def test_rising_target_is_not_taken_for_a_fall():
    with pytest.raises(DelayError, match="which is no fall"):
        delay_of(falling_trigger(110), ramp((150, 0.0), (250, VDD)), direction="fall")


def test_target_that_dips_back_through_its_level_is_timed_at_its_last_crossing():
    # W falls at 300 ps; the restoring W lifts QB through 1.08 V at 574 ps, QB sags to 1.0 V and
    # rises through 1.08 V for good at 614 ps, so the write takes 314 ps, not 274 ps
    target = ramp((400, 0.0), (570, 1.06), (578, 1.10), (590, 1.0), (610, 1.06), (618, 1.10), (700, VDD))
    found = delay_of(falling_trigger(300), target)
    assert found.target == pytest.approx(614 * PS, abs=1e-3 * PS)
    assert picoseconds(found.delay) == 314.0
    assert crossing(TIME, target, 1.08, "rise", 300 * PS) == pytest.approx(574 * PS, abs=1e-3 * PS)


def test_falling_target_kicked_back_after_its_edge_is_timed_at_its_return():
    # writing 1: QB falls through 0.12 V at 390 ps, a kick lifts it to 0.2 V at 570 ps and it falls
    # through 0.12 V again at 570 + 0.4 * 50 = 590 ps, from which it stays low
    target = ramp((300, VDD), (400, 0.0), (550, 0.0), (570, 0.2), (620, 0.0))
    found = delay_of(falling_trigger(300), target, direction="fall")
    assert found.target == pytest.approx(590 * PS, abs=1e-3 * PS)
    assert picoseconds(found.delay) == 290.0


def test_last_crossing_takes_only_the_window():
    wave = ramp((100, 0.0), (200, VDD), (300, 0.0), (400, VDD), (500, 0.0), (600, VDD))
    assert last_crossing(TIME, wave, 0.6, "rise", 0.0, 3000 * PS) == pytest.approx(550 * PS)
    assert last_crossing(TIME, wave, 0.6, "rise", 0.0, 500 * PS) == pytest.approx(350 * PS)
    assert last_crossing(TIME, wave, 0.6, "fall", 0.0, 3000 * PS) == pytest.approx(450 * PS)
    with pytest.raises(DelayError, match="no rise through 0.6 V between 160.0 ps and 340.0 ps"):
        last_crossing(TIME, wave, 0.6, "rise", 160 * PS, 340 * PS)
    with pytest.raises(DelayError, match="neither rise nor fall"):
        last_crossing(TIME, wave, 0.6, "up", 0.0, 3000 * PS)


def test_crossing_skips_an_edge_of_the_wrong_direction():
    # rises through 0.6 V at 200 ps, falls back through it at 700 ps
    wave = ramp((100, 0.0), (300, VDD), (600, VDD), (800, 0.0))
    assert crossing(TIME, wave, 0.6, "fall", 0.0) == pytest.approx(700 * PS)
    assert crossing(TIME, wave, 0.6, "rise", 0.0) == pytest.approx(200 * PS)
    with pytest.raises(DelayError, match="no rise"):
        crossing(TIME, wave, 0.6, "rise", 200 * PS)


def test_unknown_direction_fails():
    with pytest.raises(DelayError, match="neither rise nor fall"):
        crossing(TIME, TIME, 0.6, "up", 0.0)


def test_target_that_crosses_again_only_after_the_window_fails():
    # above the level before its trigger, then a dip and a second rise after the settled instant
    target = ramp((50, 0.0), (100, VDD), (2500, VDD), (2600, 0.0), (2800, VDD))
    with pytest.raises(DelayError, match="after it was taken as settled"):
        delay_of(falling_trigger(1000), target, settled_ps=2000)


def test_level_read_outside_the_waveform_fails():
    with pytest.raises(DelayError, match="outside the waveform"):
        delay_of(falling_trigger(110), ramp((150, 0.0), (250, VDD)), settled_ps=3500)


# waveform files

HEADER = " time v(w) v(x8.qb)\n"


def test_waveform_file_is_read_by_name(tmp_path):
    path = tmp_path / "write.dat"
    path.write_text(HEADER + " 0 1.2 0\n 1e-12 1.1 0.05\n 2e-12 1.0 0.1\n")
    waves = read_waves(path)
    assert sorted(waves) == ["time", "v(w)", "v(x8.qb)"]
    assert waves["v(x8.qb)"] == pytest.approx([0, 0.05, 0.1])


def test_missing_waveform_file_fails(tmp_path):
    with pytest.raises(DelayError, match="no waveform file"):
        read_waves(tmp_path / "absent.dat")


@pytest.mark.filterwarnings("ignore:loadtxt")
@pytest.mark.parametrize("text, message", [
    (HEADER + " 0 1.2 0\n 1e-12 ****** 0\n", "cannot be read"),
    (HEADER + " 0 1.2 0\nError: no such vector x8.qb\n", "cannot be read"),
    (HEADER + " 0 1.2 0\n 1e-12 1.2\n", "cannot be read"),
    (HEADER + " 0 1.2\n 1e-12 1.2\n", "2 columns under 3 names"),
    (HEADER + " 0 1.2 0\n 1e-12 nan 0\n", "not a number"),
    (HEADER + " 0 1.2 0\n", "1 rows"),
    (HEADER + " 0 1.2 0\n 0 1.2 0\n", "does not increase"),
    (" 0 1.2 0\n 1e-12 1.2 0\n", "header line"),
    (" time v(w) v(w)\n 0 1.2 0\n 1e-12 1.2 0\n", "names a column twice"),
    ("", "header line")], ids=["stars", "error_line", "ragged", "columns", "nan", "one_row", "time", "no_header",
                               "twice", "empty"])
def test_garbled_waveform_file_fails(tmp_path, text, message):
    path = tmp_path / "write.dat"
    path.write_text(text)
    with pytest.raises(DelayError, match=message):
        read_waves(path)


def test_binary_waveform_file_fails(tmp_path):
    path = tmp_path / "write.dat"
    path.write_bytes(b"\x00\xff\xfe not a waveform")
    with pytest.raises(DelayError, match="cannot be read"):
        read_waves(path)


# post script on a synthetic run

def synthetic_run(restore_ps=570.0, q_written1=VDD, restore1_ps=None):
    """Both cells write 0 with W falling at 300 ps and 1 with W falling at 1800 ps; WL rises 20 ps
    later each time. The 8T's QB ramps from 0 at 330 ps to 1.2 V at 430 ps, so it reaches 1.08 V at
    420 ps, 120 ps after W and 100 ps after WL. It falls from 1.2 V at 1830 ps to 0 at 1880 ps and
    passes 0.12 V at 1875 ps, 75 ps after W. The 6T's QB reaches 1.08 V at 393 ps and 0.12 V at
    1866 ps, 73 ps and 46 ps after WL. The driven bitline ramps up over 100 ps from the precharge's
    50 % point and reaches 90 % of vdd 90 ps after it. W returns at restore_ps and restore1_ps
    (by default 1500 ps after restore_ps)."""
    restore1_ps = restore_ps + 1500 if restore1_ps is None else restore1_ps
    waves = {
        "v(w)": ramp((290, VDD), (310, 0), (restore_ps - 10, 0), (restore_ps + 10, VDD),
                     (1790, VDD), (1810, 0), (restore1_ps - 10, 0), (restore1_ps + 10, VDD)),
        "v(wl)": ramp((310, 0), (330, VDD), (760, VDD), (780, 0), (1810, 0), (1830, VDD), (2260, VDD), (2280, 0)),
        "v(pc8)": ramp((270, 0), (290, VDD), (780, VDD), (800, 0), (1770, 0), (1790, VDD), (2280, VDD), (2300, 0)),
        "v(bl8)": ramp((300, VDD), (360, 0), (790, 0), (890, VDD)),
        "v(blb8)": ramp((1800, VDD), (1860, 0), (2290, 0), (2390, VDD)),
        "v(x8.q)": ramp((320, VDD), (400, 0), (1830, 0), (2100, q_written1)),
        "v(x8.qb)": ramp((330, 0), (430, VDD), (1830, VDD), (1880, 0)),
        "v(x6.q)": ramp((320, VDD), (400, 0), (1830, 0), (1900, VDD)),
        "v(x6.qb)": ramp((330, 0), (400, VDD), (1830, VDD), (1870, 0)),
    }
    waves["v(wl6)"], waves["v(pc6)"] = waves["v(wl)"], waves["v(pc8)"]
    waves["v(bl6)"], waves["v(blb6)"] = waves["v(bl8)"], waves["v(blb8)"]
    return waves


MEASURED = {"delay0": 120e-12, "delay1": 75e-12, "delay6t0": 73.25e-12, "delay6t1": 46e-12}


def meas_log(**changed: float) -> str:
    return "\n".join(f"meas_{name}  =  {value:e} targ= 0 trig= 0" for name, value in (MEASURED | changed).items())


def run_post(folder: Path, waves: dict, log: str | None = None):
    names = list(waves)
    table = np.column_stack([TIME] + [waves[name] for name in names])
    np.savetxt(folder / "write.dat", table, header=" ".join(["time"] + names), comments="")
    if log is None:
        log = meas_log()
    (folder / "run.log").write_text(log + "\n")
    done = postrun.run("write", folder, SIGNOFF_VDD=str(VDD))
    return done, postrun.printed(done)


def test_post_script_prints_the_hand_calculation(tmp_path):
    done, figures = run_post(tmp_path, synthetic_run())
    assert done.returncode == 0, done.stderr
    assert figures["delay0_ps"] == 120.0 and figures["delay1_ps"] == 75.0 and figures["delay_ps"] == 120.0
    assert figures["access0_ps"] == 100.0 and figures["access1_ps"] == 55.0
    assert figures["delay6t0_ps"] == 73.0 and figures["delay6t1_ps"] == 46.0 and figures["delay6t_ps"] == 73.0
    assert figures["precharge_ps"] == 90.0
    assert figures["meas_gap_ps"] == pytest.approx(0.25, abs=1e-3)


def test_restore_slack_matches_the_hand_calculation(tmp_path):
    # W returns at 570 ps, 150 ps after QB's 90 % point at 420 ps, and at 2070 ps, 195 ps after
    # QB's 90 % point of the write of 1 at 1875 ps
    done, figures = run_post(tmp_path, synthetic_run())
    assert done.returncode == 0, done.stderr
    assert figures["restore_slack0_ps"] == 150.0 and figures["restore_slack1_ps"] == 195.0
    assert figures["restore_slack_ps"] == 150.0


@pytest.mark.parametrize("restore_ps, restore1_ps, least", [(570.0, 2070.0, 150.0), (700.0, 1950.0, 75.0)],
                         ids=["write0_least", "write1_least"])
def test_restore_slack_is_the_least_in_both_orders(tmp_path, restore_ps, restore1_ps, least):
    done, figures = run_post(tmp_path, synthetic_run(restore_ps=restore_ps, restore1_ps=restore1_ps))
    assert done.returncode == 0, done.stderr
    assert figures["restore_slack0_ps"] == restore_ps - 420.0
    assert figures["restore_slack1_ps"] == restore1_ps - 1875.0
    assert figures["restore_slack_ps"] == least


@pytest.mark.parametrize("name, gap_ps, agrees", [("delay0", 0.5, True), ("delay0", 1.5, False), ("delay0", 50.0, False),
                                                  ("delay6t1", -1.5, False), ("delay1", -0.5, True)])
def test_cross_check_just_past_its_limit(tmp_path, name, gap_ps, agrees):
    log = meas_log(**{name: MEASURED[name] + gap_ps * PS})
    done, figures = run_post(tmp_path, synthetic_run(), log=log)
    assert done.returncode == (0 if agrees else 1), done.stderr
    assert "Traceback" not in done.stderr
    if agrees:
        assert figures["delay_ps"] == 120.0
        return
    assert "delay_ps" not in figures and "meas_gap_ps" not in figures
    ours = {"delay0": 120.0, "delay1": 75.0, "delay6t0": 73.0, "delay6t1": 46.0}[name]
    assert f"{name} is {ours:.3f} ps by the post script" in done.stderr
    assert f"{(MEASURED[name] + gap_ps * PS) * 1e12:.3f} ps by ngspice's meas_{name}" in done.stderr
    assert "the run is void" in done.stderr


def test_failed_write_leaves_its_delay_unprinted(tmp_path):
    done, figures = run_post(tmp_path, synthetic_run(q_written1=0.6))
    assert done.returncode == 1
    assert "8T write 1: as the accesses close" in done.stderr and "does not hold 1" in done.stderr
    assert "delay1_ps" not in figures and "delay_ps" not in figures
    assert figures["delay0_ps"] == 120.0 and figures["delay6t_ps"] == 73.0


@pytest.mark.parametrize("q_volts, written", [(0.97, True), (0.95, False)])
def test_written_margin_just_past_its_limit(tmp_path, q_volts, written):
    # a written node must lie within 20 % of vdd (0.24 V) of its rail as the accesses close
    done, figures = run_post(tmp_path, synthetic_run(q_written1=q_volts))
    assert done.returncode == (0 if written else 1)
    assert ("delay_ps" in figures) == written
    if written:
        assert figures["written_pct"] == pytest.approx(100 * q_volts / VDD, abs=0.05)
        assert figures["written6t_pct"] == 100.0


def test_write_from_the_wrong_state_is_refused(tmp_path):
    # the 8T never moves: write 0 fails, so write 1 starts from a stored 1
    waves = synthetic_run()
    waves["v(x8.q)"], waves["v(x8.qb)"] = np.full_like(TIME, VDD), np.zeros_like(TIME)
    done, figures = run_post(tmp_path, waves)
    assert done.returncode == 1
    assert "8T write 0: as the accesses close" in done.stderr
    assert "8T write 1: before the write" in done.stderr and "does not hold 0" in done.stderr
    assert not {"delay_ps", "delay0_ps", "delay1_ps"} & set(figures)
    assert figures["delay6t_ps"] == 73.0


def test_restore_after_the_accesses_close_is_refused(tmp_path):
    done, figures = run_post(tmp_path, synthetic_run(restore_ps=800.0))
    assert done.returncode == 1
    assert "after the accesses close" in done.stderr
    assert "delay0_ps" not in figures and "delay_ps" not in figures


def test_post_script_without_the_cross_check_fails(tmp_path):
    done, _ = run_post(tmp_path, synthetic_run(), log="meas_delay0 failed")
    assert done.returncode == 1
    assert "cross-check cannot run" in done.stderr
    assert "Traceback" not in done.stderr


def test_post_script_without_a_waveform_column_fails(tmp_path):
    waves = synthetic_run()
    del waves["v(x6.qb)"]
    done, _ = run_post(tmp_path, waves)
    assert done.returncode == 1
    assert "no column v(x6.qb)" in done.stderr
    assert "Traceback" not in done.stderr
