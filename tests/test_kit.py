"""kit.py reads rule values and layer numbers from the kit's own files and fails plainly without them."""

import json
import os
import shutil
from pathlib import Path

import pytest

from wolcellkit import kit

CASES = Path(__file__).parent / "cases"


def kit_file(relative: str) -> Path:
    return Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2" / relative


def test_rules_equal_the_kits_rule_table():
    table = json.loads(kit_file(kit.DRC_RULES).read_text())["drc_rules"]
    assert kit.rule("Gat_a") == table["Gat_a"]
    assert kit.rule("Cnt_a") == table["Cnt_a"]
    assert kit.grid_um() == table["grid"]
    numeric = {k for k, v in table.items() if isinstance(v, (int, float))}
    assert set(kit.rules()) == numeric


def test_layers_equal_the_kits_layer_table():
    text = kit_file(kit.LAYER_TABLE).read_text()
    assert "<name>Metal1.drawing</name>" in text
    assert kit.layer("Metal1.drawing") == (8, 0)
    assert kit.layer("Metal1.text") == (8, 25)
    assert kit.layer("Activ.drawing") == (1, 0)


def test_unknown_rule_and_layer_fail():
    with pytest.raises(kit.KitError, match="no rule"):
        kit.rule("Nothing_z")
    with pytest.raises(kit.KitError, match="no layer"):
        kit.layer("Nothing.drawing")


def test_unset_pdk_root_fails(monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(kit.KitError, match="PDK_ROOT is not set"):
        kit.rules()


def test_pdk_root_not_a_folder_fails(monkeypatch, tmp_path):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "absent"))
    with pytest.raises(kit.KitError, match="not a folder"):
        kit.rules()


def test_nokit_fails():
    with pytest.raises(kit.KitError, match="unknown kit 'nokit'"):
        kit.rules("nokit")
    with pytest.raises(kit.KitError, match="unknown kit 'nokit'"):
        kit.layer("Metal1.drawing", "nokit")


def test_kit_missing_under_pdk_root_fails(monkeypatch, tmp_path):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(kit.KitError, match="not under PDK_ROOT"):
        kit.rules()


def test_missing_rule_file_fails(monkeypatch, tmp_path):
    (tmp_path / "ihp-sg13g2").mkdir()
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(kit.KitError, match="sg13g2_tech_default.json is missing"):
        kit.rules()
    with pytest.raises(kit.KitError, match="sg13g2.lyp is missing"):
        kit.layers()


def fake_kit(tmp_path: Path, relative: str, case: str) -> None:
    target = tmp_path / "ihp-sg13g2" / relative
    target.parent.mkdir(parents=True, exist_ok=True)
    shutil.copy(CASES / case, target)


def test_garbled_rule_file_fails(monkeypatch, tmp_path):
    fake_kit(tmp_path, kit.DRC_RULES, "garbled_rules.json")
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(kit.KitError, match="not the kit's rule table"):
        kit.rules()


def test_garbled_layer_table_fails(monkeypatch, tmp_path):
    fake_kit(tmp_path, kit.LAYER_TABLE, "garbled_layers.lyp")
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(kit.KitError, match="not a KLayout layer table"):
        kit.layers()


def test_a_new_pdk_root_is_read_anew(monkeypatch, tmp_path):
    assert kit.rule("Gat_a") > 0
    fake_kit(tmp_path, kit.DRC_RULES, "garbled_rules.json")
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(kit.KitError, match="not the kit's rule table"):
        kit.rules()


def test_a_new_pdk_root_gives_its_own_layers(monkeypatch, tmp_path):
    assert kit.layer("Metal1.drawing") == (8, 0)
    fake_kit(tmp_path, kit.LAYER_TABLE, "garbled_layers.lyp")
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(kit.KitError, match="not a KLayout layer table"):
        kit.layers()
