"""Layout of the 6T reference cell `sram6t` (ports BL BLB WL VDD VSS), in the frame of the 8T.

NMOS strip:  BL |AX1 WL| Q |PD1 QB| VSS |PD2 Q| QB |AX2 WL| BLB
PMOS strip:            Q |PU1 QB| VDD |PU2 Q| QB
Both storage nets have an NMOS and a PMOS contact in the same column, beside the other net's gate,
so each joins its two contacts by a Metal2 riser and its gate by a Metal1 line: Q on the lower line
(to the gate of column 3), QB on the upper (to the gate of column 2). Both access gates climb to one
Metal3 word line. Q and QB carry net labels on Metal1.
"""

from __future__ import annotations

from wolcellkit.devices import SRAM6T_PORTS
from wolcellkit.layout import bitcell as bc
from wolcellkit.layout.cells.sram8t import _text
from wolcellkit.layout.draw import Canvas, abutment, r, snap
from wolcellkit.layout.mos import contact_diffusion, poly_contact, strip
from wolcellkit.sizing import SRAM6T, Sram6tSizing

NAME = "sram6t"
PORTS = SRAM6T_PORTS


def draw(sizing: Sram6tSizing = SRAM6T) -> Canvas:
    cv = Canvas(NAME)
    d, l = bc.dims(), sizing.l
    hole, m = contact_diffusion(), bc.MARGIN
    x0 = snap(bc.FIRST_COLUMN)
    vss0 = 0.0
    pad_lo = snap(vss0 + d.rail + r("M1_b") + d.m1pad / 2)
    sd_m1_below = r("Cnt_c") + r("Cnt_a") / 2 - d.v1pad / 2
    yn = snap(pad_lo + d.m1pad / 2 + r("M1_b") - sd_m1_below + m)
    nmos_w = [sizing.ax, sizing.pd, sizing.pd, sizing.ax]
    nmos = strip(cv, "nmos", x0, yn, "bottom", nmos_w, [True] * 5, l)
    g, s = nmos.gate_x, nmos.sd_x
    y_q = snap(nmos.far + r("Cnt_e") + r("Cnt_a") / 2)
    # QB's via pad in column 3 sits above the gate pad of column 3 (Q).
    y_qb = snap(y_q + d.m1pad / 2 + r("M1_b") + d.m1pad / 2 + m)
    # PMOS contacts: their via pads clear the gate pad of column 2 (QB).
    yp_contact = snap(y_qb + d.m1pad / 2 + r("M1_b") + d.m1pad / 2 + m)
    ypt = snap(yp_contact + r("Cnt_a") / 2 + r("Cnt_c"))
    pmos_w = [sizing.pu, sizing.pu]
    pmos = strip(cv, "pmos", s[1], ypt, "top", pmos_w, [True, True, True], l)
    pmos_low = snap(ypt - max(max(pmos_w), hole))
    if pmos_low < y_qb + r("Cnt_a") / 2 + r("Cnt_e"):
        raise ValueError("sram6t: PMOS strip too close to the QB gate contact")
    top_m1 = max(ypt - r("Cnt_c") + r("M1_c1"), yp_contact + d.m1pad / 2)
    vdd0 = snap(max(top_m1 + r("M1_b"), ypt + r("pSD_i") + r("pSD_d1")))
    f = bc.frame(cv, s[0], s[-1], vss0, vdd0, pmos_low)
    x_bl, x_blb, width, height = f.x_bl, f.x_blb, f.width, f.height
    bc.psd_over(cv, (pmos.left, pmos_low, pmos.right, ypt), (g[1] - l / 2, ypt - sizing.pu, g[2] + l / 2, ypt))
    cap = r("Gat_c")
    for x in (g[0], g[3]):
        poly_contact(cv, x, pad_lo, d.m1pad)
        cv.box("GatPoly.drawing", x - l / 2, pad_lo, x + l / 2, yn + sizing.ax + cap)
    for x in (g[1], g[2]):
        cv.box("GatPoly.drawing", x - l / 2, yn + sizing.pd, x + l / 2, ypt - sizing.pu)
    poly_contact(cv, g[2], y_q, d.m1pad)
    poly_contact(cv, g[1], y_qb, d.m1pad)
    half = d.line / 2
    # Q: NMOS column 1 up to the Q line, to the gate of column 3; Metal2 riser to the PMOS contact.
    cv.box("Metal1.drawing", s[1] - half, nmos.contacts[1][0], s[1] + half, y_q + half)
    cv.box("Metal1.drawing", s[1] - half, y_q - half, g[2], y_q + half)
    bc.via_pad(cv, s[1], y_q)
    bc.via_pad(cv, s[1], yp_contact)
    cv.box("Metal2.drawing", s[1] - d.m2 / 2, y_q, s[1] + d.m2 / 2, yp_contact)
    # QB: PMOS column 3 down to the QB line, to the gate of column 2; Metal2 riser from the NMOS contact.
    cv.box("Metal1.drawing", s[3] - half, y_qb - half, s[3] + half, pmos.contacts[2][1])
    cv.box("Metal1.drawing", g[1], y_qb - half, s[3] + half, y_qb + half)
    low_via = snap(sum(nmos.contacts[3]) / 2 + 0.06)  # clear of the word-line riser in column 4
    cv.box("Metal1.drawing", s[3] - half, nmos.contacts[3][0], s[3] + half, low_via)
    bc.via_pad(cv, s[3], low_via)
    bc.via_pad(cv, s[3], y_qb)
    cv.box("Metal2.drawing", s[3] - d.m2 / 2, low_via, s[3] + d.m2 / 2, y_qb)
    cv.cell.shapes(cv.index("Metal1.text")).insert(_text("Q", snap((s[1] + g[1]) / 2 + 0.05), y_q))
    cv.cell.shapes(cv.index("Metal1.text")).insert(_text("QB", snap((s[2] + g[1]) / 2), y_qb))
    # Supplies.
    cv.box("Metal1.drawing", s[2] - half, vss0, s[2] + half, nmos.contacts[2][1])
    cv.box("Metal1.drawing", pmos.sd_x[1] - half, pmos.contacts[1][0], pmos.sd_x[1] + half, vdd0)
    # Bitlines and the word line.
    bc.bitline(cv, "BL", x_bl, height, s[0], snap(sum(nmos.contacts[0]) / 2))
    bc.bitline(cv, "BLB", x_blb, height, s[4], snap(sum(nmos.contacts[4]) / 2))
    line = snap(pad_lo - d.v1pad / 2 - r("Mn_b") - d.m2 / 2 - m)
    for x in (g[0], g[3]):
        bc.row_stack(cv, x, pad_lo, line)
    bc.row_line(cv, "WL", line, width)
    abutment(cv, cv.bbox_um())
    return cv
