"""The bitcells' series chain of devices, the pitches it is built on, and the bitcells' own edges.
DRC and LVS of the cells are signoff's."""

from pathlib import Path

import klayout.db as db
import pytest

from wolcellkit import kit
from wolcellkit.layout import bitcell as bc
from wolcellkit.layout import inspect, tiler
from wolcellkit.layout.draw import Canvas, r
from wolcellkit.layout.mos import chain, contact_diffusion

L = 0.13
GRID = 0.005


def region(cv: Canvas, layer: str) -> db.Region:
    found = cv.region(layer)
    found.merge()
    return found


def um(value: int) -> float:
    return round(value * kit.DBU_UM, 4)


def pair(first: float, second: float, w1: float = 0.5, w2: float = 0.5, contacted: bool = True):
    """Two gates with one place between them, contacted ends a contact pitch outside."""
    gates = [(first, w1), (second, w2)]
    ends = [bc.gate_to_contact(L, w1), bc.gate_to_contact(L, w2)]
    places = [(round(first - ends[0], 3), True), (round((first + second) / 2, 3), contacted),
              (round(second + ends[1], 3), True)]
    return gates, places


def test_contact_pitch_of_a_device_as_wide_as_a_contact():
    assert bc.gate_to_contact(L, 0.3) == pytest.approx(L / 2 + r("Cnt_f") + r("Cnt_a") / 2)


def test_contact_pitch_of_a_narrow_device_keeps_gat_d():
    assert bc.gate_to_contact(L, 0.15) == pytest.approx(L / 2 + r("Gat_d") + contact_diffusion() / 2)


def test_gate_pitch_with_unequal_widths_keeps_act_c():
    assert bc.gate_to_gate(L, 0.5, 0.5) == pytest.approx(L + r("Gat_b"))
    assert bc.gate_to_gate(L, 0.3, 0.15) == pytest.approx(L + r("Act_c") + r("Gat_d"))
    assert bc.gate_to_gate(L, 0.15, 0.3) == bc.gate_to_gate(L, 0.3, 0.15)


def test_contact_exactly_cnt_f_from_both_gates_is_drawn():
    pitch = 2 * bc.gate_to_contact(L, 0.5)
    gates, places = pair(1.0, 1.0 + pitch)
    cv = Canvas("case")
    found = chain(cv, "nmos", gates, places, 0.0, "bottom", L)
    assert sorted(found.contacts) == [0, 1, 2]
    cuts = region(cv, "Cont.drawing") & region(cv, "Activ.drawing")
    assert cuts.count() == sum(len(ys) for ys in found.contacts.values())


def test_contact_a_grid_step_inside_cnt_f_is_refused():
    pitch = 2 * bc.gate_to_contact(L, 0.5) - 2 * GRID
    gates, places = pair(1.0, round(1.0 + pitch, 3))
    with pytest.raises(ValueError, match="Cnt.f"):
        chain(Canvas("case"), "nmos", gates, places, 0.0, "bottom", L)


def test_widened_contact_at_gat_d_from_narrow_gates_is_drawn():
    gates, places = pair(1.0, round(1.0 + 2 * bc.gate_to_contact(L, 0.15), 3), 0.15, 0.15)
    found = chain(Canvas("case"), "pmos", gates, places, 0.0, "bottom", L)
    x0, y0, x1, y1 = found.regions[1]
    assert x1 - x0 == pytest.approx(contact_diffusion()) and y1 - y0 == pytest.approx(contact_diffusion())


@pytest.mark.parametrize("side", [-1, 1])
def test_widened_contact_a_grid_step_inside_gat_d_is_refused(side):
    gates, places = pair(1.0, round(1.0 + 2 * bc.gate_to_contact(L, 0.15), 3), 0.15, 0.15)
    places[1] = (round(places[1][0] + side * GRID, 3), True)
    with pytest.raises(ValueError, match="Gat.d"):
        chain(Canvas("case"), "pmos", gates, places, 0.0, "bottom", L)


def test_equal_gates_at_gat_b_share_diffusion():
    gates, places = pair(1.0, round(1.0 + bc.gate_to_gate(L, 0.5, 0.5), 3), contacted=False)
    cv = Canvas("case")
    chain(cv, "nmos", gates, places, 0.0, "bottom", L)
    assert region(cv, "Activ.drawing").count() == 1


def test_equal_gates_a_grid_step_inside_gat_b_are_refused():
    gates, places = pair(1.0, round(1.0 + bc.gate_to_gate(L, 0.5, 0.5) - GRID, 3), contacted=False)
    with pytest.raises(ValueError, match="Gat.b"):
        chain(Canvas("case"), "nmos", gates, places, 0.0, "bottom", L)


@pytest.mark.parametrize("w1, w2", [(0.3, 0.15), (0.15, 0.3)])
def test_unequal_gates_just_inside_and_past_act_c(w1, w2):
    pitch = bc.gate_to_gate(L, w1, w2)
    gates, places = pair(1.0, round(1.0 + pitch, 3), w1, w2, contacted=False)
    cv = Canvas("case")
    chain(cv, "pmos", gates, places, 0.0, "bottom", L)
    wide = max(gates, key=lambda gate: gate[1])
    narrow = min(gates, key=lambda gate: gate[1])
    # the wider channel reaches exactly Act.c past its gate, towards the narrower one
    between = db.Box(round(gates[0][0] / kit.DBU_UM), round(0.2 / kit.DBU_UM), round(gates[1][0] / kit.DBU_UM), round(0.29 / kit.DBU_UM))
    band = (region(cv, "Activ.drawing") & db.Region(between)).bbox()
    if wide[0] < narrow[0]:
        reach = um(band.right) - (wide[0] + L / 2)
    else:
        reach = (wide[0] - L / 2) - um(band.left)
    assert reach == pytest.approx(r("Act_c"))
    gates, places = pair(1.0, round(1.0 + pitch - GRID, 3), w1, w2, contacted=False)
    with pytest.raises(ValueError, match="Act.c"):
        chain(Canvas("case"), "pmos", gates, places, 0.0, "bottom", L)


def test_end_without_a_contact_is_refused():
    gates, places = pair(1.0, 1.6)
    places[0] = (places[0][0], False)
    with pytest.raises(ValueError, match="both ends"):
        chain(Canvas("case"), "nmos", gates, places, 0.0, "bottom", L)


@pytest.mark.parametrize("kind, align, count, message", [
    ("nokind", "bottom", 3, "kind"), ("nmos", "middle", 3, "align"), ("nmos", "bottom", 2, "n \\+ 1")])
def test_garbled_chain_is_refused(kind, align, count, message):
    gates, places = pair(1.0, 1.6)
    with pytest.raises(ValueError, match=message):
        chain(Canvas("case"), kind, gates, places[:count], 0.0, align, L)


def test_places_out_of_order_are_refused():
    gates, places = pair(1.0, 1.6)
    places[1] = (1.7, True)
    with pytest.raises(ValueError, match="alternate"):
        chain(Canvas("case"), "nmos", gates, places, 0.0, "bottom", L)


def test_top_aligned_chain_hangs_from_its_edge():
    gates, places = pair(1.0, 1.0 + 2 * bc.gate_to_contact(L, 0.8), 0.3, 0.8)
    cv = Canvas("case")
    found = chain(cv, "nmos", gates, places, 2.0, "top", L)
    assert found.high == pytest.approx(2.0)
    assert found.low == pytest.approx(1.2)
    assert found.bands == [pytest.approx((1.7, 2.0)), pytest.approx((1.2, 2.0))]


def test_pads_at_m1_b_pass_and_a_step_closer_fail():
    left, right, closer = (0.0, 0.0, 0.2, 0.2), (0.38, 0.0, 0.2, 0.2), (0.375, 0.0, 0.2, 0.2)
    bc.spaced(left, right, "pads")
    bc.spaced(right, left, "pads")
    for first, second in ((left, closer), (closer, left)):
        with pytest.raises(ValueError, match="M1.b"):
            bc.spaced(first, second, "pads")


def test_pads_apart_on_a_diagonal_are_measured_corner_to_corner():
    # 0.108 and 0.144 between the corners: 0.180 by Pythagoras; 0.103 and 0.144: 0.177
    bc.spaced((0.0, 0.0, 0.2, 0.2), (0.308, 0.344, 0.2, 0.2), "pads")
    with pytest.raises(ValueError, match="0.177 um"):
        bc.spaced((0.0, 0.0, 0.2, 0.2), (0.303, 0.344, 0.2, 0.2), "pads")


@pytest.mark.parametrize("cell", ["sram6t", "sram8t"])
def test_built_cell_survives_mirroring_on_every_edge(cell):
    layout, top = inspect.read(Path("build/gds") / f"{cell}.gds")
    box = tiler.abutment_box(top)
    assert tiler.edge_faults(top, box) == []


@pytest.mark.parametrize("cell", ["sram6t", "sram8t"])
def test_built_cell_carries_both_ties(cell):
    layout, top = inspect.read(Path("build/gds") / f"{cell}.gds")

    def merged(name: str) -> db.Region:
        return db.Region(top.begin_shapes_rec(layout.find_layer(*kit.layer(name)))).merged()

    contacted = merged("Activ.drawing").interacting(merged("Cont.drawing"))
    gates = merged("GatPoly.drawing")
    ties = contacted - contacted.interacting(gates)
    p_ties = ties & merged("pSD.drawing") - merged("NWell.drawing")
    n_ties = (ties & merged("NWell.drawing")) - merged("pSD.drawing")
    assert not p_ties.is_empty() and not n_ties.is_empty()
