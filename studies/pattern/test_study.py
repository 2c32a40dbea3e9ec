import re
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).parent))

import study  # noqa: E402
from wolcellkit.measure import pattern  # noqa: E402

VDD = 1.2
SOURCE = re.compile(r"^V(\w+) (\w+) 0 pwl\((.*)\)$", re.MULTILINE)


def case(duty=0.5, period=3e-9):
    corner = study.Corner("tt", "tt", 27.0, VDD)
    setup = study.Setup(period, 150e-12, 20e-12, 20e-12, pattern.Timing(500e-12, period, 20e-12))
    return study.Case(corner, duty, setup)


@pytest.fixture(scope="module")
def sources(monkeypatch_module):
    cycles = pattern.schedule()
    text = study.deck(case(), cycles, pattern.initial(cycles))
    found = {}
    for name, node, points in SOURCE.findall(text):
        words = points.split()
        times = np.array([study.seconds(word) for word in words[0::2]])
        found[node] = (times, np.array([float(word) for word in words[1::2]]))
    return found


@pytest.fixture(scope="module")
def monkeypatch_module():
    patch = pytest.MonkeyPatch()
    patch.setattr(study.kit, "paths", lambda: study.kit.Paths(Path("/models"), Path("/models/.spiceinit")))
    yield patch
    patch.undo()


def at(sources, node, when):
    times, values = sources[node]
    return float(np.interp(when, times, values))


def test_inputs_at_each_edge_are_the_cycles_values(sources):
    timing = case().setup.timing
    for cycle in pattern.schedule():
        edge = timing.edge(cycle.index)
        assert at(sources, "we", edge) == (VDD if cycle.write else 0.0)
        assert [at(sources, f"sel{row}", edge) for row in range(8)] == [VDD if row == cycle.row else 0.0 for row in range(8)]
        if cycle.write:
            assert [at(sources, f"din{column}", edge) / VDD for column in range(8)] == list(cycle.word)


def test_inputs_change_hold_after_the_edge(sources):
    timing = case().setup.timing
    # row 0 is selected for cycle 0 and row 1 for cycle 1, so SEL0 falls 150 ps after the first edge
    assert at(sources, "sel0", timing.edge(0) + 139e-12) == VDD
    assert at(sources, "sel0", timing.edge(0) + 161e-12) == 0.0
    assert at(sources, "sel1", timing.edge(0) + 161e-12) == VDD


@pytest.mark.parametrize("duty", [0.25, 0.5])
def test_clock_is_high_for_its_duty(duty):
    cycles = pattern.schedule()
    text = study.deck(case(duty), cycles, pattern.initial(cycles))
    words = dict((node, points) for _, node, points in SOURCE.findall(text))["clk"].split()
    times = np.array([study.seconds(word) for word in words[0::2]])
    values = np.array([float(word) for word in words[1::2]])
    timing = case(duty).setup.timing
    for index in (0, 17, 31):
        edge = timing.edge(index)
        assert np.interp(edge + 11e-12, times, values) == VDD
        assert np.interp(edge + duty * 3e-9 - 11e-12, times, values) == VDD
        assert np.interp(edge + duty * 3e-9 + 11e-12, times, values) == 0.0


@pytest.mark.parametrize("rshunt", [None, 1e12])
def test_shunt_only_when_asked(monkeypatch_module, rshunt):
    cycles = pattern.schedule()
    base = case()
    setup = study.Setup(base.setup.period, base.setup.hold, base.setup.edge, base.setup.step, base.setup.timing, rshunt)
    text = study.deck(study.Case(base.corner, 0.5, setup), cycles, pattern.initial(cycles))
    options = [line for line in text.splitlines() if line.startswith(".option")]
    assert options == [".option seed=1 rshunt=1e+12" if rshunt else ".option seed=1"]


@pytest.mark.parametrize("text, value", [("3n", 3e-9), ("150p", 150e-12), ("2.5ns", 2.5e-9), ("1e-9", 1e-9)])
def test_times(text, value):
    assert study.seconds(text) == pytest.approx(value)


@pytest.mark.parametrize("text", ["", "3x", "n3", "-1n"])
def test_garbled_time_fails(text):
    with pytest.raises(Exception):
        study.seconds(text)


def test_top_subckt_alone(tmp_path):
    path = tmp_path / "block.spice"
    path.write_text(".SUBCKT cell\n+ A B\nxn A B C D m\n.ENDS\n\n.SUBCKT top\n+ A B\nxa\n+ A B\n+ cell\n.ENDS\n")
    assert study.top_subckt(path, "top") == ".SUBCKT top\n+ A B\nxa\n+ A B\n+ cell\n.ENDS\n"


def test_top_subckt_without_ends_fails(tmp_path):
    path = tmp_path / "block.spice"
    path.write_text(".SUBCKT top\n+ A B\nxa A B cell\n")
    with pytest.raises(study.StudyError, match="no .ENDS"):
        study.top_subckt(path, "top")


def test_unknown_corner_fails():
    with pytest.raises(study.StudyError, match="no corner xx_cold"):
        study.corners(["xx_cold"])


def test_cells_from_extracted_netlists_where_they_exist(tmp_path, monkeypatch):
    netlist, extracted = tmp_path / "netlist", tmp_path / "extracted"
    netlist.mkdir()
    extracted.mkdir()
    (netlist / f"{study.BLOCK}.spice").write_text(f".SUBCKT {study.BLOCK}\n+ A B\nx1 A B one\nx2 A B two\n.ENDS\n")
    for cell in ("one", "two"):
        (netlist / f"{cell}.spice").write_text(f".SUBCKT {cell} A B\n.ENDS\n")
    (extracted / "two.spice").write_text(".subckt two A B\n.ends\n")
    monkeypatch.setattr(study, "NETLIST", netlist)
    monkeypatch.setattr(study, "EXTRACTED", extracted)
    assert study.cell_netlists() == {"one": netlist / "one.spice", "two": extracted / "two.spice"}
    assert study.cell_netlists(schematics=True) == {"one": netlist / "one.spice", "two": netlist / "two.spice"}


def test_cell_without_a_netlist_fails(tmp_path, monkeypatch):
    (tmp_path / f"{study.BLOCK}.spice").write_text(f".SUBCKT {study.BLOCK}\n+ A B\nx1 A B one\n.ENDS\n")
    monkeypatch.setattr(study, "NETLIST", tmp_path)
    monkeypatch.setattr(study, "EXTRACTED", tmp_path / "absent")
    with pytest.raises(study.StudyError, match="no netlist of one"):
        study.cell_netlists()
