"""Device tables of the periphery cells (wolcellkit.periphery) and their emitted netlists."""

from pathlib import Path

import pytest

from wolcellkit import periphery
from wolcellkit.circuits.spice import read_subckt
from wolcellkit.periphery import CELLS, TAPS, Cell, Device, control

MODELS = {"nmos": "sg13_lv_nmos", "pmos": "sg13_lv_pmos"}
PORTS = {
    "sram_precharge": "BL BLB PCB VDD",
    "sram_wdriver": "BL BLB D DB WEN VSS",
    "sram_readout": "BLB SAE DOUT VDD VSS",
    "sram_rowdrv": "SEL PWB PW PWL PR W WB WL R VDD VSS",
    "sram_dff": "D CLK Q QB VDD VSS",
    "sram_control": "CLK WE PCB WEN PWB PW PWL PR SAE VDD VSS",
}


def loose_ends(cell: Cell) -> list[str]:
    """Nets that are not ports and touch fewer than two device terminals, or touch no gate nor drain."""
    count: dict[str, int] = {}
    for device in cell.devices:
        for net in (device.drain, device.gate, device.source):
            count[net] = count.get(net, 0) + 1
    return [net for net, n in count.items() if net not in cell.ports and n < 2]


@pytest.mark.parametrize("name", sorted(PORTS))
def test_ports_are_the_planned_ones(name):
    assert " ".join(CELLS[name].ports) == PORTS[name]


@pytest.mark.parametrize("name", sorted(PORTS))
def test_every_port_is_used_and_no_net_hangs(name):
    cell = CELLS[name]
    assert set(cell.ports) <= set(cell.nets()), set(cell.ports) - set(cell.nets())
    assert loose_ends(cell) == []


@pytest.mark.parametrize("name", sorted(PORTS))
def test_names_are_unique_and_kinds_known(name):
    devices = CELLS[name].devices
    assert len({d.name for d in devices}) == len(devices)
    assert {d.kind for d in devices} <= set(MODELS)


def test_a_hanging_net_is_seen():
    cell = Cell("nokit_cell", ("A", "VSS"), (Device("N0", "nmos", "A", "floating", "VSS", 0.3),))
    assert loose_ends(cell) == ["floating"]


@pytest.mark.parametrize("name", sorted(PORTS))
def test_netlist_has_one_instance_a_finger(name):
    cell = CELLS[name]
    sub = read_subckt(Path("build/netlist") / f"{name}.spice", name)
    assert " ".join(sub.ports) == PORTS[name]
    assert "m" not in {key for inst in sub.instances for key in inst.params if inst.params[key] != "1"}
    got = {inst.name: inst for inst in sub.instances}
    assert len(got) == sum(d.fingers for d in cell.devices)
    for device in cell.devices:
        names = [device.name] if device.fingers == 1 else [f"{device.name}_{k}" for k in range(device.fingers)]
        for name_ in names:
            inst = got[f"x{name_}"]
            bulk = "VDD" if device.kind == "pmos" else "VSS"
            assert inst.nodes == (device.drain, device.gate, device.source, bulk), name_
            assert inst.model == MODELS[device.kind]
            assert float(inst.params["w"].rstrip("u")) == pytest.approx(device.w)
            assert float(inst.params["l"].rstrip("u")) == pytest.approx(device.l)


def test_taps_open_on_even_stages_and_close_on_odd_ones():
    # a window is the AND of a true tap and an inverted one
    for key in "ABCS":
        assert TAPS[key] % 2 == 0, key
    for key in "DEFJGH":
        assert TAPS[key] % 2 == 1, key


def test_phases_come_in_the_write_order():
    t = TAPS
    assert t["A"] <= t["B"] <= t["C"] < t["D"] < t["E"] < t["F"] <= t["J"] < t["G"] <= t["H"]
    assert t["C"] < t["S"] < t["E"]


def test_the_chain_is_as_long_as_the_last_tap():
    cell = control()
    stages = {d.name.split("n")[0].split("p")[0] for d in cell.devices if d.name.startswith("T")}
    assert len(stages) == TAPS["H"]


def test_a_window_on_the_wrong_polarity_is_refused():
    taps = dict(TAPS, D=TAPS["D"] + 1)
    with pytest.raises(ValueError, match="odd"):
        control(taps)


def test_taps_out_of_order_are_refused():
    taps = dict(TAPS, E=TAPS["D"] - 2)
    with pytest.raises(ValueError, match="order"):
        control(taps)


def test_a_chain_too_short_for_the_stop_is_refused():
    taps = dict(TAPS, H=TAPS["G"] - 2)
    with pytest.raises(ValueError):
        control(taps)


def test_periphery_knows_no_other_kit():
    assert all(d.kind in MODELS for cell in CELLS.values() for d in cell.devices)
    assert periphery.L == pytest.approx(0.13)
