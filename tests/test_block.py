"""The emitted netlist of the 8x8 block (build/netlist/sram8t_array8x8.spice): instances and wiring."""

from collections import Counter
from pathlib import Path

import pytest

from wolcellkit.circuits.spice import SpiceError, read_subckt

NETLIST = Path("build/netlist/sram8t_array8x8.spice")
NAME = "sram8t_array8x8"
PORTS = ("CLK WE SEL0 SEL1 SEL2 SEL3 SEL4 SEL5 SEL6 SEL7 DIN0 DIN1 DIN2 DIN3 DIN4 DIN5 DIN6 DIN7 "
         "DOUT0 DOUT1 DOUT2 DOUT3 DOUT4 DOUT5 DOUT6 DOUT7 VDD VSS")
COUNTS = {"sram8t": 64, "sram_dff": 17, "sram_control": 1, "sram_rowdrv": 8, "sram_precharge": 8,
          "sram_wdriver": 8, "sram_readout": 8}


@pytest.fixture(scope="module")
def block():
    sub = read_subckt(NETLIST, NAME)
    return sub, {instance.name: instance for instance in sub.instances}


def test_ports_in_their_planned_order(block):
    sub, _ = block
    assert " ".join(sub.ports) == PORTS


def test_instance_counts(block):
    sub, _ = block
    assert Counter(instance.model for instance in sub.instances) == COUNTS


def test_no_multiplier_on_any_instance(block):
    sub, _ = block
    assert not [instance.name for instance in sub.instances if "m" in instance.params]


@pytest.mark.parametrize("row, column", [(0, 0), (3, 5), (7, 7), (6, 1)])
def test_cell_sits_on_its_column_and_row_lines(block, row, column):
    _, found = block
    assert found[f"xr{row}c{column}"].nodes == (f"BL{column}", f"BLB{column}", f"WL{row}", f"R{row}", f"W{row}",
                                                f"WB{row}", "VDD", "VSS")


@pytest.mark.parametrize("row", [0, 4, 7])
def test_row_driver_takes_the_stored_select(block, row):
    _, found = block
    stored = found[f"xdff_sel{row}"].nodes
    assert stored[:2] == (f"SEL{row}", "CLK")
    driver = found[f"xrowdrv{row}"].nodes
    assert driver[0] == stored[2]
    assert driver[5:9] == (f"W{row}", f"WB{row}", f"WL{row}", f"R{row}")


@pytest.mark.parametrize("column", [0, 2, 7])
def test_write_driver_takes_the_stored_data_and_both_phases(block, column):
    _, found = block
    stored = found[f"xdff_din{column}"].nodes
    assert stored[:2] == (f"DIN{column}", "CLK")
    bl, blb, d, db, wen, vss = found[f"xwdriver{column}"].nodes
    assert (bl, blb, d, db, vss) == (f"BL{column}", f"BLB{column}", stored[2], stored[3], "VSS")
    assert wen == found["xcontrol"].nodes[3]


def test_control_takes_the_stored_write_enable_and_drives_every_column_and_row(block):
    _, found = block
    control = found["xcontrol"].nodes
    assert control[:2] == ("CLK", found["xdff_we"].nodes[2])
    assert found["xdff_we"].nodes[0] == "WE"
    pcb, sae = control[2], control[8]
    for column in range(8):
        assert found[f"xprecharge{column}"].nodes == (f"BL{column}", f"BLB{column}", pcb, "VDD")
        assert found[f"xreadout{column}"].nodes == (f"BLB{column}", sae, f"DOUT{column}", "VDD", "VSS")
    for row in range(8):
        assert found[f"xrowdrv{row}"].nodes[1:5] == control[4:8]


def test_every_flip_flop_on_clk(block):
    sub, _ = block
    flops = [instance for instance in sub.instances if instance.model == "sram_dff"]
    assert len(flops) == 17 and all(instance.nodes[1] == "CLK" for instance in flops)


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(SpiceError, match="no netlist"):
        read_subckt(tmp_path / f"{NAME}.spice", NAME)
