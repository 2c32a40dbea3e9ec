"""The emitted netlists (build/netlist, written by `make netlists`): port order and devices as planned."""

from pathlib import Path

import pytest

from wolcellkit.devices import SRAM6T_DEVICES, SRAM8T_DEVICES
from wolcellkit.circuits.spice import SpiceError, read_subckt
from wolcellkit.primitives import DEMOS, bulk, demo_devices
from wolcellkit.sizing import SRAM6T, SRAM8T

CASES = Path(__file__).parent / "cases"
# The planned orders, written out here as the architecture gives them (sections 3 and 10).
PLANNED = {"sram6t": "BL BLB WL VDD VSS", "sram8t": "BL BLB WL R W WB VDD VSS"}
TABLES = {"sram6t": (SRAM6T_DEVICES, SRAM6T), "sram8t": (SRAM8T_DEVICES, SRAM8T)}
MODELS = {"nmos": "sg13_lv_nmos", "pmos": "sg13_lv_pmos"}


@pytest.mark.parametrize("cell", sorted(PLANNED))
def test_subckt_line_has_the_planned_port_order(cell):
    sub = read_subckt(Path("build/netlist") / f"{cell}.spice", cell)
    assert " ".join(sub.ports) == PLANNED[cell]


@pytest.mark.parametrize("cell", sorted(PLANNED))
def test_devices_follow_the_table_and_the_sizes(cell):
    devices, sizing = TABLES[cell]
    sub = read_subckt(Path("build/netlist") / f"{cell}.spice", cell)
    got = {i.name: i for i in sub.instances}
    assert sorted(got) == sorted(f"x{name}" for name, *_ in devices)
    for name, kind, drain, gate, source in devices:
        inst = got[f"x{name}"]
        bulk = "VDD" if kind == "pmos" else "VSS"
        assert inst.nodes == (drain, gate, source, bulk), name
        assert inst.model == MODELS[kind]
        assert float(inst.params["w"].rstrip("u")) == pytest.approx(sizing.widths()[name])
        assert float(inst.params["l"].rstrip("u")) == pytest.approx(sizing.l)


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(SpiceError, match="no netlist"):
        read_subckt(tmp_path / "absent.spice", "sram8t")


def test_subckt_without_ends_fails():
    with pytest.raises(SpiceError, match="no .ENDS"):
        read_subckt(CASES / "no_ends.spice", "sram8t")


def test_absent_subckt_fails():
    with pytest.raises(SpiceError, match="0 times"):
        read_subckt(CASES / "no_ends.spice", "sram6t")


def test_swapped_ports_are_seen():
    sub = read_subckt(CASES / "swapped_ports.spice", "sram8t")
    assert " ".join(sub.ports) != PLANNED["sram8t"]


@pytest.mark.parametrize("demo", DEMOS, ids=lambda demo: demo.name)
def test_demonstration_cells_follow_their_parameters(demo):
    sub = read_subckt(Path("build/netlist") / f"{demo.name}.spice", demo.name)
    assert sub.ports == demo.ports
    expected = demo_devices(demo)
    assert len(sub.instances) == len(expected)
    for inst, (name, kind, drain, gate, source, w, l) in zip(sub.instances, expected):
        assert inst.name == f"x{name}"
        assert inst.nodes == (drain, gate, source, bulk(kind))
        assert inst.model == MODELS[kind]
        assert float(inst.params["w"].rstrip("u")) == pytest.approx(w)
        assert inst.params["m"] == "1"


TILES = {"prim_tile_sram8t_2x2": ("sram8t", "BL0 BLB0 BL1 BLB1 WL0 R0 W0 WB0 WL1 R1 W1 WB1 VDD VSS"),
         "prim_tile_sram6t_2x2": ("sram6t", "BL0 BLB0 BL1 BLB1 WL0 WL1 VDD VSS")}


@pytest.mark.parametrize("tile", sorted(TILES))
def test_tile_repeats_its_cell_by_row_and_column(tile):
    cell, ports = TILES[tile]
    path = Path("build/netlist") / f"{tile}.spice"
    sub = read_subckt(path, tile)
    assert " ".join(sub.ports) == ports
    assert sorted(inst.name for inst in sub.instances) == ["xr0c0", "xr0c1", "xr1c0", "xr1c1"]
    for inst in sub.instances:
        row, column = inst.name[2], inst.name[4]
        expected = [f"{port}{column}" if port in ("BL", "BLB") else port if port in ("VDD", "VSS") else f"{port}{row}"
                    for port in PLANNED[cell].split()]
        assert inst.model == cell
        assert list(inst.nodes) == expected
        assert "m" not in inst.params

    # the cell itself is defined in the same file, so nothing is left as a black box
    assert " ".join(read_subckt(path, cell).ports) == PLANNED[cell]
