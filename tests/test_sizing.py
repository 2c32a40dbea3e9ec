"""sizing.py: the architecture's starting sizes, the kit's grid and minima, ratios by hand."""

import pytest

from wolcellkit.sizing import SRAM6T, SRAM8T, Sram6tSizing, Sram8tSizing


def test_starting_sizes_are_the_architectures():
    # architecture, section 3: 6T pull-up 0.15, pull-down 0.5, access 0.3; 8T as in its size list
    assert SRAM6T.widths() == {"PU1": 0.15, "PU2": 0.15, "PD1": 0.5, "PD2": 0.5, "AX1": 0.3, "AX2": 0.3}
    assert SRAM8T.widths() == {"P1": 0.15, "P2": 0.15, "P3": 0.3, "N1": 0.8, "N2": 0.5,
                               "N3": 0.3, "N4": 0.3, "N5": 0.8}
    assert SRAM6T.l == SRAM8T.l == 0.13


def test_ratios_by_hand():
    # 6T: 0.5 / 0.3 = 1.667; 8T read stack N1 and N5 in series, 0.8 * 0.8 / 1.6 = 0.4, against N4 0.3
    assert SRAM6T.cell_ratio == pytest.approx(5 / 3)
    assert SRAM8T.cell_ratio == pytest.approx(4 / 3)
    assert SRAM8T.pullup_ratio == pytest.approx(0.5)


def test_just_under_minimum_length_fails_and_minimum_passes():
    Sram8tSizing(l=0.13)
    with pytest.raises(ValueError, match="under the minimum"):
        Sram8tSizing(l=0.125)


def test_just_under_minimum_width_fails_and_minimum_passes():
    # 0.5 * 0.3 = 0.15, the minimum; 0.48 * 0.3 = 0.144 rounds to 0.145
    Sram6tSizing(pullup_ratio=0.5)
    with pytest.raises(ValueError, match="under the minimum"):
        Sram6tSizing(pullup_ratio=0.48)
    with pytest.raises(ValueError, match="under the minimum"):
        Sram8tSizing(n4=0.145)


def test_off_grid_size_fails():
    with pytest.raises(ValueError, match="off the"):
        Sram8tSizing(n4=0.302)


def test_widths_follow_the_ratios_by_hand():
    # N4 0.4: N1 and N5 in series 1.5 * 0.4 = 0.6 with N5 1.0, so N1 = 1 / (1 / 0.6 - 1) = 1.5;
    # N2 2 * 0.4 = 0.8 and its pull-up stack 0.25 * 0.8 = 0.2 with P3 0.4, so P2 = 0.4
    sizing = Sram8tSizing(n4=0.4, cell_ratio=1.5, n5_wl=1.0 / 0.13, pullup_ratio=0.5, p3_wl=0.4 / 0.13,
                          q_trip=0.25, n2_ratio=2.0, n3_ratio=1.25)
    assert sizing.widths() == pytest.approx({"N1": 1.5, "N2": 0.8, "N3": 0.5, "N4": 0.4, "N5": 1.0,
                                             "P1": 0.2, "P2": 0.4, "P3": 0.4})
    assert sizing.ratios()["cell"] == pytest.approx(1.5)
    assert sizing.ratios()["q_trip"] == pytest.approx(0.25)


def test_derived_widths_round_to_the_nearest_grid_point():
    # 0.3 * 0.51 = 0.153, nearer 0.155 than 0.150; 0.3 * 0.508 = 0.1524, nearer 0.150
    assert Sram6tSizing(pullup_ratio=0.51).pu == pytest.approx(0.155)
    assert Sram6tSizing(pullup_ratio=0.508).pu == pytest.approx(0.15)


@pytest.mark.parametrize("field, value", [("cell_ratio", 8 / 3), ("q_trip", 0.6)])
def test_a_stack_that_its_fixed_partner_cannot_reach_is_refused(field, value):
    # the N1 and N5 stack cannot reach 0.8 with N5 at 0.8; P2 and P3 cannot reach 0.3 with P3 at 0.3
    with pytest.raises(ValueError, match="no device has"):
        Sram8tSizing(**{field: value})


def test_weak_pull_down_fault_sizes():
    # the planted fault's sizes: N1 and N5 at the kit's minimum, N4 doubled, the others kept
    weak = Sram8tSizing(n4=0.60, cell_ratio=0.125, n5_wl=0.15 / 0.13, pullup_ratio=0.25, n2_ratio=0.5 / 0.6,
                        n3_ratio=0.5)
    changed = {name: width for name, width in weak.widths().items() if width != SRAM8T.widths()[name]}
    assert changed == {"N1": 0.15, "N5": 0.15, "N4": 0.6}
