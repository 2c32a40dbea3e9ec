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
    Sram6tSizing(pu=0.15)
    with pytest.raises(ValueError, match="under the minimum"):
        Sram6tSizing(pu=0.145)


def test_off_grid_size_fails():
    with pytest.raises(ValueError, match="off the"):
        Sram8tSizing(n4=0.302)
