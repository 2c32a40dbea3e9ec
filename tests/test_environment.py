"""The run folder and supply that signoff hands a post script."""

import pytest

from wolcellkit.measure.environment import printed_figures, run_folder, supply


class Refused(RuntimeError):
    pass


def test_supply_is_read_in_volts(monkeypatch):
    monkeypatch.setenv("SIGNOFF_VDD", "1.08")
    assert supply(Refused) == 1.08


@pytest.mark.parametrize("text", ["", "1.2V", "nan", "inf", "0", "-1.2"])
def test_missing_or_garbled_supply_raises_the_callers_error(monkeypatch, text):
    monkeypatch.setenv("SIGNOFF_VDD", text)
    with pytest.raises(Refused, match="SIGNOFF_VDD"):
        supply(Refused)


def test_unset_supply_raises(monkeypatch):
    monkeypatch.delenv("SIGNOFF_VDD", raising=False)
    with pytest.raises(Refused):
        supply(Refused)


def test_run_folder_is_signoff_dir(monkeypatch, tmp_path):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert run_folder() == tmp_path


def test_printed_figures_reads_each_name(tmp_path):
    log = tmp_path / "post.log"
    log.write_text("note = text\ne8t0_fj = 53.53\n  e6t0_fj=42.86  \n")
    assert printed_figures(log, ("e8t0_fj", "e6t0_fj"), ValueError) == {"e8t0_fj": 53.53, "e6t0_fj": 42.86}


@pytest.mark.parametrize("text, message", [
    (None, "no "),
    ("e8t0_fj = 53.53\n", "prints no e6t0_fj"),
    ("e8t0_fj = 53.53\ne6t0_fj = 1\ne6t0_fj = 2\n", "twice"),
    ("e8t0_fj = 53.53\ne6t0_fj = nan\n", "no number"),
    ("e8t0_fj = 53.53\ne6t0_fj = fJ\n", "no number"),
])
def test_printed_figures_refuses_a_missing_or_garbled_log(tmp_path, text, message):
    log = tmp_path / "post.log"
    if text is not None:
        log.write_text(text)
    with pytest.raises(ValueError, match=message):
        printed_figures(log, ("e8t0_fj", "e6t0_fj"), ValueError)
