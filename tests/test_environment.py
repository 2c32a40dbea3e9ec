"""The run folder and supply that signoff hands a post script."""

import pytest

from wolcellkit.measure.environment import run_folder, supply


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
