"""Layout of the 6T reference cell `sram6t` (ports BL BLB WL VDD VSS), in the frame of the 8T.

Drawn lying down and turned a quarter at the end, as the 8T is:

    NMOS   BL |AX1 WL| Q |PD1 QB| VSS |PD2 Q| QB |AX2 WL| ... BLB
    PMOS             Q |PU1 QB| VDD |PU2 Q| QB   ntap

Both word-line contacts sit below the NMOS diffusion on one Metal2 strap. Q and QB cross in the gap
between the wells on two Metal1 runs, Q on the lower; the runs stand further apart than the 8T's
because both gate contacts lie close together between the two storage columns.
"""

from __future__ import annotations

from wolcellkit.devices import SRAM6T_PORTS
from wolcellkit.layout import bitcell as bc
from wolcellkit.layout.draw import Canvas, abutment, r, snap
from wolcellkit.layout.mos import chain, contact_diffusion
from wolcellkit.layout.rings import well_tap
from wolcellkit.sizing import SRAM6T, Sram6tSizing

NAME = "sram6t"
PORTS = SRAM6T_PORTS


def draw(sizing: Sram6tSizing = SRAM6T) -> Canvas:
    cv = Canvas(NAME)
    s, l = sizing, sizing.l
    hole, cnt, half = contact_diffusion(), r("Cnt_a"), l / 2
    pad = bc.poly_pad()
    long, short = bc.pad_metal()
    rail, line = r("M1_a") / 2, cnt / 2
    clear = bc.pad_clearance()

    def to_contact(w: float) -> float:
        return bc.gate_to_contact(l, w)

    # positions along the diffusions
    ax1 = to_contact(s.ax)
    q_n = snap(ax1 + to_contact(min(s.ax, s.pd)))
    g2 = snap(max(q_n + to_contact(s.pd), r("Act_b") / 2 + hole / 2 + to_contact(s.pu)))
    q_p = snap(g2 - to_contact(s.pu))
    vdd = snap(g2 + to_contact(min(s.pd, s.pu)))
    g1 = snap(vdd + to_contact(min(s.pd, s.pu)))
    qb_n = snap(g1 + to_contact(min(s.pd, s.ax)))
    qb_p = snap(g1 + to_contact(s.pu))
    ax2 = snap(qb_n + to_contact(min(s.pd, s.ax)))
    tie_left = snap(qb_p + hole / 2 + r("Act_b"))
    size = well_tap(Canvas("size"), "ntap", upright=True)
    tie_width = size.metal[2] - size.metal[0]
    length = snap(max(ax2 + to_contact(s.ax), tie_left + tie_width + r("Act_b") / 2))

    # word-line contacts below the NMOS diffusion, and a substrate tie under the VSS column
    tap = well_tap(Canvas("size"), "ptap")
    reach = (tap.bbox[2] - tap.bbox[0]) / 2
    top_n = snap(max(rail + r("M1_b") + long / 2 + clear + s.ax,
                     -rail + 2 * reach + r("pSD_j") + s.pd))
    wl_y = snap(top_n - hole / 2 - cnt / 2 - r("M1_b") - long / 2, up=False)
    if wl_y > top_n - s.ax - clear + 1e-9:
        raise ValueError("sram6t: the word-line contacts are too close to their diffusion")
    wl1_x = snap(min(ax1, g2 - half - r("Act_c") - clear), up=False)
    wl2_x = snap(max(ax2, g1 + half + r("Act_c") + clear))

    # the gap: Q's run, then QB's, each gate contact moved clear of the other net's column
    g2_x = snap(max(g2, q_p + line + r("M1_b") + line + r("M1_c1")))
    g1_x = snap(min(g1, qb_n - line - r("M1_b") - line - r("M1_c1")), up=False)
    q_y = snap(top_n + clear)
    step = max(cnt + r("M1_b"), pad + (max(r("Gat_b") ** 2 - max(g1_x - g2_x - pad, 0) ** 2, 0)) ** 0.5)
    qb_y = snap(q_y + step)
    low_p = snap(qb_y + clear)
    # the n-well ends with the rail's outer edge, NW.c over the PMOS diffusion
    vdd_y = snap(max(low_p + hole / 2 + cnt / 2 + r("M1_b") + rail, low_p + hole + r("NW_c") - rail))

    # diffusions
    nmos = chain(cv, "nmos", [(ax1, s.ax), (g2, s.pd), (g1, s.pd), (ax2, s.ax)],
                 [(0.0, True), (q_n, True), (vdd, True), (qb_n, True), (length, True)],
                 top_n, "top", l, caps={j: "x" for j in range(5)})
    pmos = chain(cv, "pmos", [(g2, s.pu), (g1, s.pu)], [(q_p, True), (vdd, True), (qb_p, True)],
                 low_p, "bottom", l, caps={j: "x" for j in range(3)})

    # gates
    cap = r("Gat_c")
    for x in (g2, g1):
        cv.box("GatPoly.drawing", x - half, top_n - s.pd - cap, x + half, low_p + s.pu + cap)
    bc.gate_contact(cv, g1_x, q_y, None)
    bc.gate_contact(cv, g2_x, qb_y, None)
    for gate, x in ((ax1, wl1_x), (ax2, wl2_x)):
        cv.box("GatPoly.drawing", gate - half, wl_y, gate + half, top_n - s.ax)
        bc.gate_contact(cv, x, wl_y, "y")

    # storage nets
    bc.storage_net(cv, "Q", q_y, ((q_n, nmos.contacts[1][0]), (q_p, pmos.contacts[0][0])), g1_x, snap((g2 + vdd) / 2))
    bc.storage_net(cv, "QB", qb_y, ((qb_n, nmos.contacts[3][0]), (qb_p, pmos.contacts[2][0])), g2_x, snap((vdd + g1_x) / 2))

    # supplies: rails on both long edges, the substrate tie on the VSS rail, the n-well tie past the PMOS
    bc.rails(cv, length, vdd_y, vdd, nmos.contacts[2][-1], pmos.contacts[1][0])
    ptap = well_tap(cv, "ptap", x=snap(vdd - reach), y=-rail)
    cv.box("Metal1.drawing", ptap.metal[0], -rail, ptap.metal[2], ptap.metal[3])
    strap_y = snap(wl_y - bc.via_slack(long))
    width = bc.stub_width()
    pad_half = snap(r("V1_a") / 2 + r("V1_c1"))
    bl_y = snap(max(strap_y + width / 2 + r("Mn_b") + r("Mn_a") / 2, wl_y + long / 2 + r("M1_b") + pad_half))
    blb_y = snap(bl_y + r("Mn_a") + r("Mn_b"))
    tie_y = snap(max(top_n + r("NW_d") + r("NW_e"), blb_y + pad_half + r("M1_b")))
    ntap = well_tap(cv, "ntap", x=snap(tie_left - r("NW_e")), y=snap(tie_y - r("NW_e")), upright=True)
    cv.box("Metal1.drawing", ntap.metal[0], ntap.metal[3], ntap.metal[2], vdd_y)

    # n-well and pSD over the PMOS
    cv.box("NWell.drawing", pmos.regions[0][0] - r("NW_c"), low_p - r("NW_c"), max(ntap.bbox[2], length), vdd_y + rail)
    cv.box("pSD.drawing", min(q_p - hole / 2 - r("pSD_c"), g2 - half - r("pSD_i")), low_p - max(r("pSD_c"), r("pSD_i")),
           max(qb_p + hole / 2 + r("pSD_c"), g1 + half + r("pSD_i")), max(low_p + hole + r("pSD_c"), low_p + s.pu + r("pSD_i")))

    # word line: both pads on one Metal2 strap, a Via2 up to the Metal3 line at the first
    for x in (wl1_x, wl2_x):
        cv.cut("Via1", x, strap_y)
    cv.cut("Via2", wl1_x, strap_y)
    cv.box("Metal2.drawing", wl1_x - bc.stub_end(), strap_y - width / 2, wl2_x + bc.stub_end(), strap_y + width / 2)
    bc.row_line(cv, "WL", wl1_x, vdd_y)

    # bitlines
    bc.bitline(cv, "BL", 0.0, nmos.contacts[0][0], bl_y, length, grow=1)
    bc.bitline(cv, "BLB", length, nmos.contacts[4][0], blb_y, length)

    abutment(cv, (0.0, 0.0, length, vdd_y))
    bc.stand_up(cv, vdd_y)
    return cv
