"""Layout of the 8T feedback-cut cell `sram8t` (ports BL BLB WL R W WB VDD VSS).

NMOS strip, left to right:  BL |N3 WL| Q |N2 QB| VSS |N1 Q| b |N5 W| QB |N4 R| BLB
PMOS strip, same columns:    Q |P3 WB| a |P2 QB| VDD |P1 Q| QB
The shared gates QB (column 2) and Q (column 3) run through both strips. Q reaches the gate of
column 3 on a Metal1 line just above the NMOS strip; QB reaches column 2 on a Metal1 line above
that, so the two storage nets never cross. WL, W and R are contacted below the NMOS strip and WB
above the PMOS strip; each climbs to its Metal3 row line. Q and QB carry net labels on Metal1.
"""

from __future__ import annotations

from wolcellkit.devices import SRAM8T_PORTS
from wolcellkit.layout import bitcell as bc
from wolcellkit.layout.draw import Canvas, abutment, r, snap
from wolcellkit.layout.mos import contact_diffusion, contacted_pitch, poly_contact, strip
from wolcellkit.sizing import SRAM8T, Sram8tSizing

NAME = "sram8t"
PORTS = SRAM8T_PORTS


def draw(sizing: Sram8tSizing = SRAM8T) -> Canvas:
    cv = Canvas(NAME)
    d, l = bc.dims(), sizing.l
    pitch, hole, m = contacted_pitch(l), contact_diffusion(), bc.MARGIN
    x0 = snap(bc.FIRST_COLUMN)  # first source/drain column (BL)
    # --- y levels, bottom up, each from the rules that bind it ---
    vss0 = 0.0
    pad_lo = snap(vss0 + d.rail + r("M1_b") + d.m1pad / 2)  # WL, W, R gate contacts
    sd_m1_below = r("Cnt_c") + r("Cnt_a") / 2 - d.v1pad / 2  # lowest Metal1 of a contact column, over yn
    yn = snap(pad_lo + d.m1pad / 2 + r("M1_b") - sd_m1_below + m)
    nmos_w = [sizing.n3, sizing.n2, sizing.n1, sizing.n5, sizing.n4]
    nmos = strip(cv, "nmos", x0, yn, "bottom", nmos_w, [True, True, True, False, True, True], l)
    g = nmos.gate_x
    s = nmos.sd_x
    y_q = snap(nmos.far + r("Cnt_e") + r("Cnt_a") / 2)  # gate contact of column 3, and the Q line
    y_qb = snap(y_q + d.line / 2 + r("M1_b") + d.m1pad / 2 + m)  # gate contact of column 2, and the QB line
    pmos_w = [sizing.p3, sizing.p2, sizing.p1]
    # The PMOS contacts' Metal1 (Cnt.c - M1.c1 over the strip's low edge) clears the QB pad by M1.b.
    pmos_low = snap(y_qb + max(r("Cnt_a") / 2 + r("Cnt_e"), (r("Cnt_a") / 2 + r("Cnt_d")) + r("Gat_d"),
                               d.m1pad / 2 + r("M1_b") - (r("Cnt_c") - r("M1_c1")) + m))
    ypt = snap(pmos_low + max(max(pmos_w), hole))
    pmos = strip(cv, "pmos", x0, ypt, "top", pmos_w, [True, False, True, True], l)
    sd_m1_top = ypt - r("Cnt_c") + r("M1_c1")
    pad_hi = snap(sd_m1_top + r("M1_b") + d.m1pad / 2 + m)  # WB gate contact
    psd_top = ypt + r("pSD_i")
    vdd0 = snap(max(pad_hi + d.m1pad / 2 + r("M1_b"), psd_top + r("pSD_d1")))
    f = bc.frame(cv, s[0], s[-1], vss0, vdd0, pmos_low)
    x_bl, x_blb, width, height = f.x_bl, f.x_blb, f.width, f.height
    # --- pSD over the PMOS strip ---
    bc.psd_over(cv, (pmos.left, pmos_low, pmos.right, ypt),
                (g[0] - l / 2, ypt - max(pmos_w), g[2] + l / 2, ypt))
    # --- gates: row lines below the NMOS strip and above the PMOS strip ---
    cap = r("Gat_c")
    for x, top in ((g[0], yn + sizing.n3 + cap), (g[3], yn + sizing.n5 + cap), (g[4], yn + sizing.n4 + cap)):
        poly_contact(cv, x, pad_lo, d.m1pad)
        cv.box("GatPoly.drawing", x - l / 2, pad_lo, x + l / 2, top)
    poly_contact(cv, g[0], pad_hi, d.m1pad)  # WB, on the PMOS gate of column 1
    cv.box("GatPoly.drawing", g[0] - l / 2, ypt - sizing.p3 - cap, g[0] + l / 2, pad_hi)
    # Shared gates QB (column 2) and Q (column 3), NMOS to PMOS.
    for x, top_n, top_p in ((g[1], yn + sizing.n2, ypt - sizing.p2), (g[2], yn + sizing.n1, ypt - sizing.p1)):
        cv.box("GatPoly.drawing", x - l / 2, top_n, x + l / 2, top_p)
    poly_contact(cv, g[2], y_q, d.m1pad)
    poly_contact(cv, g[1], y_qb, d.m1pad)
    # --- storage nets on Metal1 ---
    half = d.line / 2
    # Q: NMOS column 1, PMOS column 0, gate of column 3.
    cv.box("Metal1.drawing", s[1] - half, nmos.contacts[1][0], s[1] + half, y_q + half)
    cv.box("Metal1.drawing", s[0] - half, y_q - half, g[2], y_q + half)
    cv.box("Metal1.drawing", s[0] - half, y_q - half, s[0] + half, pmos.contacts[0][1])
    # QB: NMOS column 4, PMOS column 3, gate of column 2.
    cv.box("Metal1.drawing", s[4] - half, nmos.contacts[4][0], s[4] + half, y_qb + half)
    cv.box("Metal1.drawing", g[1], y_qb - half, s[4] + half, y_qb + half)
    cv.box("Metal1.drawing", s[3] - half, y_qb - half, s[3] + half, pmos.contacts[3][1])
    cv.cell.shapes(cv.index("Metal1.text")).insert(_text("Q", snap((s[1] + g[1]) / 2), y_q))
    cv.cell.shapes(cv.index("Metal1.text")).insert(_text("QB", snap((s[3] + g[2]) / 2), y_qb))
    # --- supplies: NMOS column 2 to VSS, PMOS column 2 to VDD ---
    cv.box("Metal1.drawing", s[2] - half, vss0, s[2] + half, nmos.contacts[2][1])
    cv.box("Metal1.drawing", pmos.sd_x[2] - half, pmos.contacts[2][0], pmos.sd_x[2] + half, vdd0)
    # --- bitlines and row lines ---
    bc.bitline(cv, "BL", x_bl, height, s[0], snap(sum(nmos.contacts[0]) / 2))
    bc.bitline(cv, "BLB", x_blb, height, s[5], snap(sum(nmos.contacts[5]) / 2))
    step = snap(d.m2 + r("Mn_b") + m)
    rows = {"WL": (g[0], pad_lo, snap(pad_lo + step + d.v1pad / 2)),
            "W": (g[3], pad_lo, snap(pad_lo + 2 * step + d.v1pad / 2)),
            "R": (g[4], pad_lo, snap(pad_lo + 3 * step + d.v1pad / 2)),
            "WB": (g[0], pad_hi, snap(pad_hi - step - d.v1pad / 2))}
    for net in ("WL", "R", "W", "WB"):
        x, pad, line = rows[net]
        bc.row_stack(cv, x, pad, line)
        bc.row_line(cv, net, line, width)
    abutment(cv, cv.bbox_um())
    return cv


def _text(name: str, x: float, y: float):
    import klayout.db as db

    from wolcellkit.layout.draw import nm

    return db.Text(name, nm(x), nm(snap(y)))
