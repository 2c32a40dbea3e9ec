"""Helpers of the sizing study that produce figures. Run from the project's root:
PYTHONPATH=src .venv/bin/python -m pytest -q studies/sizing"""

import re
from pathlib import Path

import pytest

import bench
import sweep
from wolcellkit import devices
from wolcellkit.sizing import SRAM6T, SRAM8T

EMITTED = bench.ROOT / "build" / "netlist"


def instances(text: str) -> dict[str, tuple]:
    """{device: (nodes, model, w, l)} from either form: one line, or the emitter's continuation lines."""
    joined = re.sub(r"\n\+", " ", text)
    found = {}
    for line in joined.splitlines():
        words = line.split()
        if words and words[0].lower().startswith("x") and len(words) > 5:
            sizes = dict(re.findall(r"(\w+)='?([\d.]+)u", line))
            found[words[0][1:].upper()] = (tuple(w.upper() for w in words[1:5]), words[5],
                                           float(sizes["w"]), float(sizes["l"]))
    return found


@pytest.mark.parametrize("name, ports, table, sizing", [
    ("sram8t", devices.SRAM8T_PORTS, devices.SRAM8T_DEVICES, SRAM8T),
    ("sram6t", devices.SRAM6T_PORTS, devices.SRAM6T_DEVICES, SRAM6T),
])
def test_subcircuit_matches_the_emitted_netlist(name, ports, table, sizing):
    emitted = EMITTED / f"{name}.spice"
    if not emitted.is_file():
        pytest.skip(f"{emitted} is missing: make netlists")
    ours = bench.subcircuit(name, ports, table, sizing.widths(), sizing.l)
    assert " m=" not in ours
    assert instances(ours) == instances(emitted.read_text())


def test_values_reads_print_and_meas_lines():
    log = "Doing analysis at TEMP = 27.000000\nicell8_ua = 7.279018e+01\nvgp                 =  7.023686e-01\n" \
          "No. of Data Rows : 1\nq8 = 1.200000e+00 extra\n"
    assert bench.values(log) == {"icell8_ua": 72.79018, "vgp": 0.7023686}


def write_log(folder: Path, q8: float, qb8: float) -> Path:
    folder.mkdir(exist_ok=True)
    (folder / "run.log").write_text(f"icell8_ua = 5.4e+01\nicell6_ua = 5.7e+01\nq8 = {q8}\nqb8 = {qb8}\n"
                                    "q6 = 0.05\nqb6 = 1.2\n")
    return folder


def test_read_current_of_a_held_cell(tmp_path):
    assert bench.read_current(write_log(tmp_path, 1.2, 0.1)) == {"icell8t": 54.0, "icell6t": 57.0}


def test_read_current_of_a_flipped_cell_is_zero(tmp_path):
    assert bench.read_current(write_log(tmp_path, 0.1, 1.2))["icell8t"] == 0.0


def test_read_current_without_its_lines_fails(tmp_path):
    (tmp_path / "run.log").write_text("icell8_ua = 5.4e+01\n")
    with pytest.raises(bench.RunError, match="no icell6_ua"):
        bench.read_current(tmp_path)


def test_single_thread_goes_first_in_the_control_block():
    assert bench.single_thread("x\n.control\nop\n.endc\n") == "x\n.control\nset num_threads=1\nop\n.endc\n"
    with pytest.raises(ValueError):
        bench.single_thread("x\n.end\n")


def test_corners_are_the_seven_of_the_limits():
    names = [corner.name for corner in bench.corners()]
    assert names == ["tt", "tt_cold", "tt_hot", "ss_cold", "ss_hot", "ff_cold", "ff_hot"]
    with pytest.raises(KeyError, match="nokit"):
        bench.corners(("nokit",))


def test_margin_is_the_worse_snm_at_its_worst_corner():
    candidate = sweep.Candidate("8t_00", SRAM8T, {
        "tt": {"hold8t": 450.0, "read8t": 240.0, "icell8t": 70.0},
        "ff_hot": {"hold8t": 390.0, "read8t": 190.0, "icell8t": 80.0},
        "ss_hot": {"hold8t": 420.0, "read8t": 230.0, "icell8t": 50.0}})
    bounds = {"hold": 300.0, "read": 150.0, "icell": 15.0}
    assert candidate.worst("icell") == (50.0, "ss_hot")
    # hold 390 / 300 = +30 %, read 190 / 150 = +26.7 %
    assert candidate.margin(bounds) == pytest.approx(190 / 150 - 1)
