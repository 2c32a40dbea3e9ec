"""mos_stack and well_tap: what they draw and what they refuse. DRC and LVS of the demonstration
cells are signoff's."""

import klayout.db as db
import pytest

from wolcellkit import kit
from wolcellkit.layout.draw import Canvas
from wolcellkit.layout.mos import mos_stack
from wolcellkit.layout.rings import well_tap
from wolcellkit.primitives import Stack, Tap, devices


def region(cv: Canvas, layer: str) -> db.Region:
    found = cv.region(layer)
    found.merge()
    return found


def channels(cv: Canvas) -> list[float]:
    gates = region(cv, "GatPoly.drawing") & region(cv, "Activ.drawing")
    return sorted(polygon.bbox().center().x * kit.DBU_UM for polygon in gates.each())


@pytest.mark.parametrize("kind, fingers, dummies", [("nmos", 1, 1), ("nmos", 4, 2), ("pmos", 3, 1), ("pmos", 6, 3)])
def test_channel_count_is_fingers_and_dummies(kind, fingers, dummies):
    cv = Canvas("case")
    shape = mos_stack(cv, kind, 0.5, 0.13, fingers, dummies)
    found = channels(cv)
    assert len(found) == fingers + 2 * dummies
    assert found == pytest.approx(shape.row.gate_x)
    assert shape.row.gates.count("G") == fingers


def test_every_place_is_contacted():
    cv = Canvas("case")
    shape = mos_stack(cv, "nmos", 1.0, 0.13, 4, 1)
    cuts = region(cv, "Cont.drawing") & region(cv, "Activ.drawing")
    columns = sorted({round(polygon.bbox().center().x * kit.DBU_UM, 3) for polygon in cuts.each()})
    assert columns == pytest.approx(shape.row.place_x)


def test_dummies_sit_on_the_source_and_the_drain_end_of_an_odd_stack():
    spec = Stack("nmos", 0.3, 0.13, 3, 2)
    assert spec.places() == ["S", "S", "S", "D", "S", "D", "S", "S"]
    assert spec.gates() == ["S", "S", "G", "G", "G", "S", "S"]


def test_device_list_takes_the_drain_from_either_side():
    found = devices(["S", "D", "S"], ["G", "G"], "nmos", 0.3, 0.13)
    assert [(d, g, s) for _, _, d, g, s, _, _ in found] == [("D", "G", "S"), ("D", "G", "S")]
    found = devices(["D", "S", "D"], ["G", "G"], "nmos", 0.3, 0.13)
    assert [(d, g, s) for _, _, d, g, s, _, _ in found] == [("D", "G", "S"), ("D", "G", "S")]


def test_schematic_devices_follow_the_drawing():
    spec = Stack("pmos", 0.6, 0.13, 3, 1)
    cv = Canvas("case")
    mos_stack(cv, spec.kind, spec.w, spec.l, spec.fingers, spec.dummies)
    assert len(devices(spec.places(), spec.gates(), spec.kind, spec.w, spec.l)) == len(channels(cv))


def test_gates_are_joined_in_one_poly_shape():
    cv = Canvas("case")
    mos_stack(cv, "nmos", 1.0, 0.13, 4, 1)
    poly = region(cv, "GatPoly.drawing")
    # the four fingers and their bar, plus one shape for each dummy
    assert poly.count() == 1 + 2


@pytest.mark.parametrize("contacts", [1, 2, 5])
def test_tap_contact_count(contacts):
    for kind in ("ptap", "ntap"):
        cv = Canvas("case")
        well_tap(cv, kind, contacts)
        assert region(cv, "Cont.drawing").count() == contacts


def test_ntap_sits_in_its_well_and_ptap_under_psd():
    cv = Canvas("case")
    shape = well_tap(cv, "ntap")
    assert region(cv, "pSD.drawing").is_empty()
    assert (region(cv, "Activ.drawing") - region(cv, "NWell.drawing")).is_empty()
    assert region(cv, "NWell.drawing").bbox() == db.DBox(*shape.bbox).to_itype(kit.DBU_UM)
    cv = Canvas("case")
    well_tap(cv, "ptap")
    assert region(cv, "NWell.drawing").is_empty()
    assert (region(cv, "Activ.drawing") - region(cv, "pSD.drawing")).is_empty()


@pytest.mark.parametrize("change, message", [
    (dict(kind="nokit"), "unknown kind 'nokit'"),
    (dict(w=0.152), "off the"),
    (dict(l=0.132), "off the"),
    (dict(w=0.145), "under the kit's minimum"),
    (dict(l=0.125), "under the kit's minimum"),
    (dict(fingers=0), "fingers"),
    (dict(fingers=2.0), "fingers"),
    (dict(dummies=0), "dummies"),
    (dict(l=0.135), "0.01 um steps"),
])
def test_stack_refuses(change, message):
    values = dict(kind="nmos", w=0.15, l=0.13, fingers=1, dummies=1)
    values.update(change)
    with pytest.raises(ValueError, match=message):
        mos_stack(Canvas("case"), **values)


def test_smallest_sizes_are_accepted():
    mos_stack(Canvas("case"), "pmos", 0.15, 0.13, 1, 1)


@pytest.mark.parametrize("kind, contacts, message", [("nokit", 1, "unknown kind 'nokit'"), ("ptap", 0, "contacts")])
def test_tap_refuses(kind, contacts, message):
    with pytest.raises(ValueError, match=message):
        well_tap(Canvas("case"), kind, contacts)
    with pytest.raises(ValueError, match=message):
        Tap(kind, contacts)


def test_pmos_stack_draws_its_own_well_and_nmos_none():
    cv = Canvas("case")
    mos_stack(cv, "pmos", 0.5, 0.13, 2, 1)
    assert not region(cv, "NWell.drawing").is_empty()
    assert (region(cv, "Activ.drawing") - region(cv, "NWell.drawing")).is_empty()
    assert (region(cv, "Activ.drawing") - region(cv, "pSD.drawing")).is_empty()
    cv = Canvas("case")
    mos_stack(cv, "nmos", 0.5, 0.13, 2, 1)
    assert region(cv, "NWell.drawing").is_empty() and region(cv, "pSD.drawing").is_empty()
