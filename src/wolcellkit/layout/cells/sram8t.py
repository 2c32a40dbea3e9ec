"""Layout of the 8T feedback-cut cell `sram8t` (ports BL BLB WL R W WB VDD VSS).

Drawn lying down and turned a quarter at the end, so that in the finished cell the bitlines run up
and the row lines across. Lying down, x runs along the two diffusions:

    NMOS   BL |N3 WL| Q |N2 QB| VSS |N1 Q| b |N5 W| QB |N4 R| BLB
    PMOS         Q |P3 WB| a |P2 QB| VDD |P1 Q| QB      ntap

BL and BLB contacts sit on the cell's ends, shared with the mirrored neighbour in the same column.
The VSS rail runs along the bottom and the VDD rail along the top, each shared with the mirrored
neighbour in the same row. WL, W and R are contacted below the NMOS diffusion, WB above the PMOS.
Q and QB cross in the gap between the wells on two Metal1 runs, Q on the lower.
"""

from __future__ import annotations

import klayout.db as db

from wolcellkit.devices import SRAM8T_PORTS
from wolcellkit.layout import bitcell as bc
from wolcellkit import kit
from wolcellkit.layout.draw import Canvas, abutment, nm, r, snap
from wolcellkit.layout.mos import chain, contact_diffusion
from wolcellkit.layout.rings import well_tap
from wolcellkit.sizing import SRAM8T, Sram8tSizing

NAME = "sram8t"
PORTS = SRAM8T_PORTS


def draw(sizing: Sram8tSizing = SRAM8T) -> Canvas:
    cv = Canvas(NAME)
    s, l = sizing, sizing.l
    hole, cnt, half = contact_diffusion(), r("Cnt_a"), l / 2
    pad = bc.poly_pad()
    long, short = bc.pad_metal()
    rail, line = r("M1_a") / 2, cnt / 2
    clear = bc.pad_clearance()  # poly contact centre to diffusion

    def to_contact(w: float) -> float:
        return bc.gate_to_contact(l, w)

    # positions along the diffusions
    q_p = snap(r("Act_b") / 2 + hole / 2)
    p3 = snap(q_p + to_contact(s.p3))
    p2 = snap(p3 + bc.gate_to_gate(l, s.p3, s.p2))
    vdd = snap(p2 + to_contact(min(s.p2, s.p1)))
    p1 = snap(vdd + to_contact(min(s.p2, s.p1)))
    qb_p = snap(p1 + to_contact(s.p1))
    q_n = snap(p2 - to_contact(s.n2))
    n3 = snap(q_n - to_contact(min(s.n3, s.n2)))
    n5 = snap(p1 + bc.gate_to_gate(l, s.n1, s.n5))
    qb_n = snap(n5 + to_contact(min(s.n5, s.n4)))
    n4 = snap(qb_n + to_contact(min(s.n5, s.n4)))
    length = snap(n4 + to_contact(s.n4))
    if n3 - to_contact(s.n3) < -1e-9:
        raise ValueError("sram8t: the access N3 does not fit between BL and Q")

    # the NMOS chain, and how far below its top edge it reaches near each row-line contact
    gates_n = [(n3, s.n3), (p2, s.n2), (p1, s.n1), (n5, s.n5), (n4, s.n4)]
    places_n = [(0.0, True), (q_n, True), (vdd, True), (snap((p1 + n5) / 2), False), (qb_n, True), (length, True)]
    caps_n = {0: "x", 1: "x", 2: "x", 4: "x", 5: "x"}
    probe = Canvas("probe")
    chain(probe, "nmos", gates_n, places_n, 0.0, "top", l, caps=caps_n)

    def depth(x: float) -> float:
        near = probe.region("Activ.drawing") & db.Region(db.Box(nm(snap(x - clear, up=False)), -nm(10.0), nm(snap(x + clear)), 0))
        return -near.bbox().bottom * kit.DBU_UM if not near.is_empty() else 0.0

    w_x = snap(max(n5, p1 + half + r("Gat_b") + pad / 2))
    r_x = snap(max(n4, n5 + half + r("Act_c") + clear))
    wl_x = snap(min(n3, p2 - half - r("Act_c") - clear), up=False)

    # substrate tie: its implant's half side and its diffusion's
    tap = well_tap(Canvas("size"), "ptap")
    reach, metal = (tap.bbox[2] - tap.bbox[0]) / 2, (tap.metal[2] - tap.metal[0]) / 2

    def substrate_tie(top: float, wl_x: float, wl_y: float) -> tuple[float, float]:
        """The substrate tie's centre under N2: pSD.d from N1's diffusion, pSD.j from N2's gate and
        M1.b from the WL pad, corner to corner."""
        x = snap(p1 - half - r("Act_c") - r("pSD_d") - reach, up=False)
        dx = x - metal - (wl_x + short / 2)
        dy = (max(r("M1_b") ** 2 - max(dx, 0) ** 2, 0)) ** 0.5
        return x, snap(min(wl_y - long / 2 - dy - metal, top - s.n2 - r("pSD_j") - reach), up=False)

    # the tie keeps Act.b from its mirrored neighbour's across the VSS edge
    tie_low = r("Act_b") / 2 + metal
    top_n, w_y, r_y, wl_y = row_contacts(s, (w_x, depth(w_x)), (r_x, depth(r_x)), (wl_x, depth(wl_x)), q_p,
                                         lambda top, y: substrate_tie(top, wl_x, y)[1] >= tie_low - 1e-9)

    # the gap: Q's run, then QB's, then the PMOS diffusion
    q_y = snap(top_n + clear)
    qb_y = snap(q_y + cnt + r("M1_b"))
    low_p = snap(qb_y + clear)
    g1_x = snap(min(p1, n5 - half - r("Gat_b") - pad / 2), up=False)
    g2_x = snap(max(p2, p3 + half + r("Gat_b") + pad / 2))

    # WB above the PMOS diffusion, clear of P2's end cap and of Q's contact metal
    above = max(0.0, low_p + s.p3 + r("Gat_d") - (low_p + min(s.p2, s.p1) + r("Gat_c")))
    wb_x = snap(p2 - half - max(r("Gat_b") ** 2 - above ** 2, 0.0) ** 0.5 - pad / 2, up=False)
    wb_y = snap(max(low_p + s.p3 + clear, low_p + hole / 2 + cnt / 2 + r("M1_b") + short / 2))
    vdd_y = snap(wb_y + short / 2 + r("M1_b") + rail)

    # diffusions
    nmos = chain(cv, "nmos", gates_n, places_n, top_n, "top", l, caps=caps_n)
    pmos = chain(cv, "pmos", [(p3, s.p3), (p2, s.p2), (p1, s.p1)],
                 [(q_p, True), (snap((p3 + p2) / 2), False), (vdd, True), (qb_p, True)],
                 low_p, "bottom", l, caps={0: "x", 2: "x"})

    # gates: shared QB and Q from the NMOS diffusion to the PMOS, the row lines to their pads
    cap = r("Gat_c")
    cv.box("GatPoly.drawing", p2 - half, top_n - s.n2 - cap, p2 + half, low_p + s.p2 + cap)
    cv.box("GatPoly.drawing", p1 - half, top_n - s.n1 - cap, p1 + half, low_p + s.p1 + cap)
    bc.gate_contact(cv, g1_x, q_y, None)
    bc.gate_contact(cv, g2_x, qb_y, None)
    for x, gate, y, bottom in ((wl_x, n3, wl_y, top_n - s.n3), (w_x, n5, w_y, top_n - s.n5), (r_x, n4, r_y, top_n - s.n4)):
        cv.box("GatPoly.drawing", gate - half, y, gate + half, bottom)
    bc.gate_contact(cv, wl_x, wl_y, "y")
    bc.gate_contact(cv, w_x, w_y, "x")
    bc.gate_contact(cv, r_x, r_y, "y")
    cv.box("GatPoly.drawing", p3 - half, low_p + s.p3, p3 + half, wb_y)
    bc.gate_contact(cv, wb_x, wb_y, "x")

    # storage nets
    bc.storage_net(cv, "Q", q_y, ((q_n, nmos.contacts[1][0]), (q_p, pmos.contacts[0][0])), g1_x, snap((q_n + g2_x) / 2))
    bc.storage_net(cv, "QB", qb_y, ((qb_n, nmos.contacts[4][0]), (qb_p, pmos.contacts[3][0])), g2_x, snap((g2_x + vdd) / 2))

    # supplies: rails on both long edges, a substrate tie below N2 and an n-well tie past the PMOS
    bc.rails(cv, length, vdd_y, vdd, nmos.contacts[2][-1], pmos.contacts[2][0])
    tap_x, tap_y = substrate_tie(top_n, wl_x, wl_y)
    ptap = well_tap(cv, "ptap", x=snap(tap_x - reach), y=snap(tap_y - reach))
    cv.box("Metal1.drawing", ptap.metal[0], 0.0, ptap.metal[2], ptap.metal[1])
    # pSD down to the edge, so that it merges with the mirrored neighbour's instead of facing it under pSD.b
    cv.box("pSD.drawing", ptap.bbox[0], 0.0, ptap.bbox[2], ptap.bbox[1])
    tie_x = snap(qb_p + hole / 2 + r("Act_b") - r("NW_e"))
    tie_y = snap(qb_y + line + r("M1_b") - r("NW_e"))
    ntap = well_tap(cv, "ntap", x=tie_x, y=tie_y, upright=True)
    cv.box("Metal1.drawing", ntap.metal[0], ntap.metal[3], ntap.metal[2], vdd_y)
    if ntap.metal[2] > length - r("Act_b") / 2 + 1e-9:
        raise ValueError("sram8t: the n-well tie does not fit past the PMOS diffusion")

    # n-well from NW.c under the PMOS diffusion to the VDD rail, and pSD over the PMOS
    left = pmos.regions[0][0] - r("NW_c")
    cv.box("NWell.drawing", left, low_p - r("NW_c"), max(ntap.bbox[2], length), vdd_y)
    cv.box("pSD.drawing", min(q_p - hole / 2 - r("pSD_c"), p3 - half - r("pSD_i")), low_p - r("pSD_i"),
           max(qb_p + hole / 2 + r("pSD_c"), p1 + half + r("pSD_i")), low_p + s.p3 + r("pSD_i"))

    # bitlines on Metal2 along the diffusions, joined at both ends
    bl_y = bitline_height(w_y, r_y, wl_y)
    blb_y = snap(bl_y + r("Mn_a") + r("Mn_b"))
    bc.bitline(cv, "BL", 0.0, nmos.contacts[0][0], bl_y, length)
    bc.bitline(cv, "BLB", length, nmos.contacts[5][0], blb_y, length)

    # row lines on Metal3 across, each fed from its pad through a Metal2 stub
    gap = r("Mn_a") + r("Mn_b")
    wl_line = snap(r("Mn_b") / 2 + r("Mn_a") / 2 + bc.stub_end())
    wb_line = snap(max(wl_line + gap, wb_x))
    rows = {"WL": (wl_x, wl_y - bc.via_slack(long), wl_line, 1), "W": (w_x, w_y - bc.via_slack(short, False), w_x, 0),
            "R": (r_x, r_y - bc.via_slack(long), r_x, -1), "WB": (wb_x, wb_y, wb_line, 1)}
    for net, (x, y, line_x, grow) in rows.items():
        bc.stub(cv, x, y, line_x, grow)
        bc.row_line(cv, net, line_x, vdd_y)

    abutment(cv, (0.0, 0.0, length, vdd_y))
    bc.stand_up(cv, vdd_y)
    return cv


def bitline_height(w_y: float, r_y: float, wl_y: float) -> float:
    """The BL line just above the row-line stubs below the NMOS chain."""
    long, short = bc.pad_metal()
    vias = (wl_y - bc.via_slack(long), r_y - bc.via_slack(long), w_y - bc.via_slack(short, False))
    return snap(max(vias) + bc.stub_width() + r("Mn_b"))


def row_contacts(s: Sram8tSizing, w: tuple[float, float], rr: tuple[float, float], wl: tuple[float, float],
                 q_p: float, tie_fits) -> tuple[float, float, float, float]:
    """The lowest top edge of the NMOS chain that leaves room below it for the W, R and WL contacts,
    and their heights. Each contact is given by its x and how deep the chain reaches near it.

    W and R sit side by side, so one of them goes low and the other above it; both ways are tried.
    WL and R keep M1.b under the contact metal beside them, whose end caps point along x, and the
    BL line over the stubs must pass under Q's column from the PMOS chain. tie_fits(top, wl_y) says
    whether the substrate tie still fits under N2.
    """
    long, short = bc.pad_metal()
    rail, hole, cnt = r("M1_a") / 2, contact_diffusion(), r("Cnt_a")
    clear, base = bc.pad_clearance(), rail + r("M1_b")
    beside = hole / 2 + cnt / 2 + r("M1_b") + long / 2
    dx = (q_p - cnt / 2) - (r("V1_a") / 2 + r("V1_c"))
    rise = (r("M1_b") ** 2 - dx ** 2) ** 0.5 if 0 < dx < r("M1_b") else (r("M1_b") if dx <= 0 else 0.0)
    under_q = clear - cnt / 2 - rise - snap(r("V1_a") / 2 + r("V1_c1"))
    low = base + short / 2 + clear + max(w[1], rr[1], wl[1]) - 2 * (long - short)
    for step in range(400):
        top = snap(low + step * kit.grid_um())
        wl_y = snap(min(top - wl[1] - clear, top - beside), up=False)
        if wl_y < base + long / 2 - 1e-9 or not tie_fits(top, wl_y):
            continue
        w_span = (snap(base + short / 2), snap(top - w[1] - clear, up=False))
        r_span = (snap(base + long / 2), snap(min(top - rr[1] - clear, top - beside), up=False))
        if w_span[1] < w_span[0] - 1e-9 or r_span[1] < r_span[0] - 1e-9:
            continue
        for w_y, r_y in ((w_span[0], r_span[1]), (w_span[1], r_span[0])):
            try:
                bc.spaced((w[0], w_y, long, short), (rr[0], r_y, short, long), "W and R pads")
            except ValueError:
                continue
            # their Metal2 stubs overlap along x, so they stand a stub and Mn.b apart
            stubs = abs((w_y - bc.via_slack(short, False)) - (r_y - bc.via_slack(long)))
            if stubs < bc.stub_width() + r("Mn_b") - 1e-9:
                continue
            if bitline_height(w_y, r_y, wl_y) <= top + under_q + 1e-9:
                return top, w_y, r_y, wl_y
    raise ValueError("sram8t: no top edge of the NMOS chain leaves room for the W, R and WL contacts")
