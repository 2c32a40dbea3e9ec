import pytest

from wolcellkit import kit
from wolcellkit.layout.cells import sram8t
from wolcellkit.layout.draw import nm
from wolcellkit.sizing import Sram8tSizing

SPACINGS = (("GatPoly.drawing", "Gat_b"), ("Metal1.drawing", "M1_b"))


def too_close(sizing: Sram8tSizing) -> dict[str, int]:
    """Pairs of edges closer than the layer's spacing rule in the lone 8T drawn at sizing."""
    cv = sram8t.draw(sizing)
    found = {}
    for layer, rule in SPACINGS:
        shapes = cv.region(layer)
        shapes.merge()
        found[rule] = shapes.space_check(nm(kit.rule(rule))).count()
    return found


@pytest.mark.parametrize("sizing", [Sram8tSizing(), Sram8tSizing(q_trip=0.29)], ids=["default", "q_trip_0.29"])
def test_poly_and_metal1_spacing_of_drawn_sizes(sizing):
    assert too_close(sizing) == {"Gat_b": 0, "M1_b": 0}


@pytest.mark.xfail(strict=True, reason="with P2 as wide as P3 (q_trip 0.3, both 0.30 um) the 8T is drawn with "
                   "its gates and Metal1 closer than Gat.b and M1.b, and no check of the generator refuses it; "
                   "signoff's DRC finds the same rules in studies/sizing/energy (candidate 8t_08)")
def test_equal_p2_and_p3_are_drawn_apart():
    assert too_close(Sram8tSizing(q_trip=0.3)) == {"Gat_b": 0, "M1_b": 0}
