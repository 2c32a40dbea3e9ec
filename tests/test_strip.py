"""The strip that draws a cell from its device table, on the six periphery cells and on tables that
it must refuse. DRC, LVS and extraction of the cells are signoff's."""

import dataclasses
import functools

import klayout.db as db
import pytest

from wolcellkit import kit
from wolcellkit.layout import strip
from wolcellkit.layout.cells import periphery, sram8t
from wolcellkit.layout.draw import nm
from wolcellkit.periphery import CELLS, Cell, Device, inv

COLUMN_CELLS = ["sram_precharge", "sram_wdriver", "sram_readout"]


@functools.lru_cache(maxsize=None)
def drawn(name: str):
    return periphery.CELLS[name]()


def um(box: db.Box) -> tuple[float, float, float, float]:
    d = kit.DBU_UM
    return round(box.left * d, 6), round(box.bottom * d, 6), round(box.right * d, 6), round(box.top * d, 6)


def abutment_boxes(cv) -> list[tuple[float, float, float, float]]:
    return [um(shape.box) for shape in cv.cell.shapes(cv.index("prBoundary.boundary")).each()]


def eight_t() -> tuple[tuple[float, float, float, float], dict[str, tuple[float, float, float, float]]]:
    """The 8T's box and its pins on Metal2 and Metal3, read from its own generator."""
    cv = sram8t.draw()
    (box,) = abutment_boxes(cv)
    pins = {}
    for metal in ("Metal2", "Metal3"):
        for shape in cv.cell.shapes(cv.index(f"{metal}.text")).each():
            anchor = shape.text.trans.disp
            for pin in cv.region(f"{metal}.pin").each():
                if pin.bbox().contains(anchor):
                    pins[shape.text.string] = um(pin.bbox())
    return box, pins


def covered(cv, layer: str, box: tuple[float, float, float, float]) -> bool:
    wanted = db.Region(db.Box(*(nm(value) for value in box)))
    return (wanted - cv.region(layer)).is_empty()


def labelled_ports(cv) -> set[str]:
    """Texts on a metal's text layer that stand on a pin and on drawn metal of that metal."""
    found = set()
    for metal in ("Metal1", "Metal2", "Metal3", "Metal4"):
        pins, metal_shapes = cv.region(f"{metal}.pin"), cv.region(f"{metal}.drawing")
        for shape in cv.cell.shapes(cv.index(f"{metal}.text")).each():
            p = shape.text.trans.disp
            spot = db.Region(db.Box(p.x - 1, p.y - 1, p.x + 1, p.y + 1))
            if not pins.interacting(spot).is_empty() and not metal_shapes.interacting(spot).is_empty():
                found.add(shape.text.string)
    return found


# the six cells


@pytest.mark.parametrize("name", list(CELLS))
def test_one_abutment_box_at_the_origin(name):
    boxes = abutment_boxes(drawn(name))
    assert len(boxes) == 1
    assert boxes[0][:2] == (0.0, 0.0)


@pytest.mark.parametrize("name", COLUMN_CELLS)
def test_column_cell_is_as_wide_as_the_8t(name):
    (x0, _, x1, _), _ = eight_t()
    (box,) = abutment_boxes(drawn(name))
    assert box[2] - box[0] == pytest.approx(x1 - x0, abs=1e-6)


def test_row_driver_is_as_tall_as_the_8t():
    (_, y0, _, y1), _ = eight_t()
    (box,) = abutment_boxes(drawn("sram_rowdrv"))
    assert box[3] - box[1] == pytest.approx(y1 - y0, abs=1e-6)


@pytest.mark.parametrize("name", list(CELLS))
def test_every_port_has_a_pin(name):
    assert set(CELLS[name].ports) <= labelled_ports(drawn(name))


@pytest.mark.parametrize("name", COLUMN_CELLS)
def test_bitlines_run_the_full_height_on_metal2_where_the_8t_has_them(name):
    _, pins = eight_t()
    cv = drawn(name)
    (_, y0, _, y1), = abutment_boxes(cv)
    nets = [net for net in ("BL", "BLB") if net in CELLS[name].ports]
    assert nets
    for net in nets:
        x0, _, x1, _ = pins[net]
        assert covered(cv, "Metal2.drawing", (x0, y0, x1, y1)), net


def test_row_lines_reach_the_right_edge_on_metal3_where_the_8t_has_them():
    _, pins = eight_t()
    cv = drawn("sram_rowdrv")
    (_, _, right, _), = abutment_boxes(cv)
    for net in ("W", "WB", "WL", "R"):
        _, y0, _, y1 = pins[net]
        assert covered(cv, "Metal3.drawing", (right - strip.least_length(), y0, right, y1)), net


@pytest.mark.parametrize("shift", [-0.015, 0.015])
def test_row_driver_draws_when_the_upper_row_lines_move(shift):
    # W, R and the top edge 15 nm lower is the 8T drawn one grid step under Gat.d, the layout
    # fault's copy, where WL's track once landed above WB's and their exits crossed
    base = periphery.frame(CELLS["sram_rowdrv"])
    exits = {net: (round(a + shift, 6), round(b + shift, 6)) if net in ("W", "R") else (a, b)
             for net, (a, b) in base.exits.items()}
    frame = dataclasses.replace(base, exits=exits, height=round(base.height + shift, 6))
    cv = strip.draw(CELLS["sram_rowdrv"], frame)
    (_, _, right, _), = abutment_boxes(cv)
    for net, (y0, y1) in exits.items():
        assert covered(cv, "Metal3.drawing", (right - strip.least_length(), y0, right, y1)), net


def test_row_driver_keeps_its_metal1_off_the_8t_rail_at_its_right_edge():
    cv = drawn("sram_rowdrv")
    (_, _, right, top), = abutment_boxes(cv)
    clear = periphery.frame(CELLS["sram_rowdrv"]).ends[1]["m1"]
    assert clear >= kit.rule("M1_b")
    strip_at_edge = (right - clear + kit.grid_um(), -1.0, right + 1.0, top + 1.0)
    assert (cv.region("Metal1.drawing") & db.Region(db.Box(*(nm(v) for v in strip_at_edge)))).is_empty()


# tables the strip refuses


def table(*devices, ports=("A", "Y", "VDD", "VSS")) -> Cell:
    return Cell("probe", ports, tuple(devices))


def test_a_plain_inverter_draws():
    cv = strip.draw(table(*inv("I", "A", "Y", 0.15, 0.3)))
    assert {"A", "Y", "VDD", "VSS"} <= labelled_ports(cv)


def test_unknown_kind_is_refused():
    cell = table(Device("N", "nfet", "Y", "A", "VSS", 0.3), Device("P", "pmos", "Y", "A", "VDD", 0.3))
    with pytest.raises(ValueError, match="unknown kind 'nfet'"):
        strip.draw(cell)


def test_net_on_one_terminal_that_is_no_port_is_refused():
    cell = table(*inv("I", "A", "Y", 0.15, 0.3), Device("N2", "nmos", "Y", "A", "dangling", 0.15))
    with pytest.raises(ValueError, match="net dangling is on one terminal and is no port"):
        strip.draw(cell)


def test_off_grid_width_is_refused():
    cell = table(*inv("I", "A", "Y", 0.152, 0.3))
    with pytest.raises(ValueError, match="off the"):
        strip.draw(cell)


def test_width_just_under_the_least_diffusion_is_refused():
    least = kit.rule("Act_a")
    cell = table(*inv("I", "A", "Y", round(least - kit.grid_um(), 6), 0.3))
    with pytest.raises(ValueError, match="Act_a"):
        strip.draw(cell)


def test_port_on_no_device_is_refused():
    cell = table(*inv("I", "A", "Y", 0.15, 0.3), ports=("A", "Y", "Z", "VDD", "VSS"))
    with pytest.raises(ValueError, match="port Z is on no device"):
        strip.draw(cell)


def test_gate_on_a_supply_is_refused():
    cell = table(*inv("I", "A", "Y", 0.15, 0.3), Device("T", "nmos", "Y", "VDD", "A", 0.15))
    with pytest.raises(ValueError, match="gate on VDD"):
        strip.draw(cell)


def bus(width: int) -> Cell:
    """width nets that each cross the whole line, from a first rank of inverters to a last."""
    first = [d for k in range(width) for d in inv(f"F{k}", f"a{k}", f"m{k}", 0.15, 0.3)]
    last = [d for k in range(width) for d in inv(f"L{k}", f"m{k}", f"y{k}", 0.15, 0.3)]
    ports = tuple(f"a{k}" for k in range(width)) + tuple(f"y{k}" for k in range(width)) + ("VDD", "VSS")
    return Cell("bus", ports, tuple(first + last))


def test_tracks_fill_the_height_and_one_grid_step_less_is_refused():
    cell = bus(8)
    free = strip.Strip(cell, strip.Frame())
    free.draw()
    # free height spreads the tracks a track apart; a given height packs them at the least pitch
    assert free.height >= 2 * strip.track_margin() + 7 * 2 * strip.pitch() - 1e-9
    tight = None
    for k in range(100):
        height = round(2 * strip.track_margin() + 7 * strip.pitch() + k * kit.grid_um(), 6)
        try:
            strip.draw(cell, strip.Frame(height=height))
        except ValueError as error:
            assert "tracks fit" in str(error)
            continue
        tight = height
        break
    assert tight is not None and tight < free.height
    with pytest.raises(ValueError, match="tracks fit"):
        strip.draw(cell, strip.Frame(height=round(tight - kit.grid_um(), 6)))


# clearances at an end that faces a neighbour


def test_facing_takes_the_larger_bound_whichever_layer_gives_it():
    well, implant = kit.rule("NW_d"), kit.rule("pSD_d")
    by_well = strip.facing({"NWell": 0.2, "pSD": 0.0})
    by_implant = strip.facing({"NWell": -0.5, "pSD": 0.3})
    assert by_well["nplus"] == pytest.approx(0.2 + well)
    assert by_implant["nplus"] == pytest.approx(0.3 + implant)


def test_facing_a_layer_that_is_absent_asks_nothing():
    assert "m1" not in strip.facing({"NWell": 0.0})
    assert strip.facing({}) == {}
