"""Mismatch summary of wolcellkit.measure.mc on sample folders written here."""

import math

import pytest

from wolcellkit.measure import mc


def sample(folder, number, hold=470.0, read=270.0, hold6t=475.0, read6t=240.0, extra=""):
    run = folder / f"tt_sample_{number}"
    run.mkdir(parents=True)
    (run / "post.log").write_text(
        f"hold lobes: {hold + 5:.1f} {hold:.1f} mV\nhold_mv = {hold:.1f}\nhold6t_mv = {hold6t:.1f}\n"
        f"read lobes: {read:.1f} {hold:.1f} mV\nread_mv = {read:.1f}\nread6t_mv = {read6t:.1f}\n{extra}")
    return run


def by_figure(folder):
    return {row.figure: row for row in mc.summarise(folder)}


def test_mean_and_sigma_by_hand(tmp_path):
    # 460, 470, 480, 490: mean 475, squares of the deviations 225 + 25 + 25 + 225 = 500,
    # sigma sqrt(500 / 3) = 12.910
    for number, hold in enumerate((460.0, 470.0, 480.0, 490.0), start=1):
        sample(tmp_path, number, hold=hold)
    hold = by_figure(tmp_path)["hold_mv"]
    assert hold.count == 4
    assert hold.mean == pytest.approx(475.0)
    assert hold.sigma == pytest.approx(math.sqrt(500.0 / 3.0))
    assert hold.six_sigma == pytest.approx(475.0 - 6.0 * 12.9099, abs=1e-3)
    assert by_figure(tmp_path)["read_mv"].sigma == 0.0


@pytest.mark.parametrize("values, worst, number", [((250.0, 262.5, 271.0), 250.0, 1), ((271.0, 262.5, 250.0), 250.0, 3)])
def test_worst_sample_is_the_least_in_both_orders(tmp_path, values, worst, number):
    for index, read in enumerate(values, start=1):
        sample(tmp_path, index, read=read)
    read = by_figure(tmp_path)["read_mv"]
    assert (read.worst, read.worst_sample) == (worst, number)


def test_samples_are_numbered_not_sorted_by_name(tmp_path):
    for number, read6t in ((2, 230.0), (10, 220.0), (9, 225.0)):
        sample(tmp_path, number, read6t=read6t)
    (tmp_path / "tt").mkdir()
    assert list(mc.samples(tmp_path)) == [2, 9, 10]
    assert by_figure(tmp_path)["read6t_mv"].worst_sample == 10


def test_missing_figure_names_the_sample(tmp_path):
    sample(tmp_path, 1)
    run = sample(tmp_path, 2)
    log = run / "post.log"
    log.write_text(log.read_text().replace("read6t_mv = 240.0\n", ""))
    with pytest.raises(mc.McError, match="tt_sample_2: read6t_mv not printed"):
        mc.summarise(tmp_path)


def test_missing_log_names_the_sample(tmp_path):
    sample(tmp_path, 1)
    (tmp_path / "tt_sample_2").mkdir()
    with pytest.raises(mc.McError, match="tt_sample_2: no post.log"):
        mc.summarise(tmp_path)


@pytest.mark.parametrize("line", ["hold_mv = 47o.1", "hold_mv =", "hold_mv = nan"])
def test_garbled_figure_names_the_sample(tmp_path, line):
    sample(tmp_path, 1)
    run = sample(tmp_path, 7)
    log = run / "post.log"
    log.write_text(log.read_text().replace("hold_mv = 470.0", line))
    with pytest.raises(mc.McError, match="tt_sample_7: .* is not a number"):
        mc.summarise(tmp_path)


def test_figure_printed_twice_fails(tmp_path):
    sample(tmp_path, 1)
    sample(tmp_path, 2, extra="read_mv = 200.0\n")
    with pytest.raises(mc.McError, match="tt_sample_2: read_mv is printed twice"):
        mc.summarise(tmp_path)


@pytest.mark.parametrize("count", [0, 1])
def test_folder_without_enough_samples_fails(tmp_path, count):
    for number in range(1, count + 1):
        sample(tmp_path, number)
    with pytest.raises(mc.McError, match=f"holds {count} folders"):
        mc.summarise(tmp_path)


def test_main_prints_the_table_and_fails_on_a_bad_sample(tmp_path, capsys):
    sample(tmp_path, 1)
    sample(tmp_path, 2, hold=440.0)
    assert mc.main([str(tmp_path)]) == 0
    lines = capsys.readouterr().out.splitlines()
    assert lines[2].split() == ["hold_mv", "2", "455.0", "21.21", "440.0", "2", "327.7"]

    (tmp_path / "tt_sample_2" / "post.log").write_text("snm: the two curves never cross\n")
    assert mc.main([str(tmp_path)]) == 1
    assert "tt_sample_2" in capsys.readouterr().err
    assert mc.main([str(tmp_path / "absent")]) == 1
