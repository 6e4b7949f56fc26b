# hr_ea -- drawing of the EMI-hardened folded-cascode error amplifier (cells/hr_ea.spice).
#
# Floor plan, bottom to top (um):
#   filter: four straight rppd rows at the left, RFP2 / RFP1 / RFN1 / RFN2 from the bottom: the
#       two filters are mirror images about the line between their rows (same rppd, same heads,
#       joints inpm/innm at the right heads); the four free ends at the left, next to the pair.
#       CFP and CFN over the band side by side at the left, mirror images, top-plate pads facing
#       each other: INPF and INNF get short, equal wiring (33.9 fF each extracted).
#   NMOS row B: MNCB, MAK, MA3 | MA4 | MA5 | MAP (slew assist, gate bars joined where shared).
#   NMOS row A: the VBN mirror MNB | MNS | MXN on one gate bar, MC1 MC2, then DUM MN1 MN2 DUM
#       (sinks side by side, shorted dummies at both ends) at the right end, out from under the
#       MIM plates (no plate over one device of a matched pair; the same holds for the pair
#       and MP3/MP4, the plates end below them).
#   band: one Metal3 track a net; M2 verticals only, M3 horizontals only; the bypass caps
#       CB, CBN, CCN, CCP over the band with their pads on their own tracks.
#   pair (left, its own n-well on TAIL inside a VSS ptap guard ring): two rows of W = 10 um,
#       L = 2 um halves, row 1 M1a S M2a, row 2 M2b S M1b (cross-coupled common centroid); the
#       two halves of a row are two PCell instances overlapping on the source contact column,
#       so the source diffusion (0.38 um between the gates) is shared and the drains are the
#       0.34 um row ends, as the schematic's as/ad/ps/pd. Shorted dummies (all on TAIL) at the
#       row ends; 1 um ntap1 columns on TAIL at both sides. Row 1 gates leave at the top, row 2
#       gates at the bottom, the routing of the two rows is the mirror image about the source
#       column, so f1/f2 and INPF/INNF get equal wiring.
#   TA well: MA1/MA2 in their own well on TA, ntap1 over their sources.
#   P1 (VDD well): MP5 DUM MP3 MP4 DUM MP6; MP3/MP4 flipped (sources up to the VDD rail), the
#       cascodes MP5/MP6 upright so that their sources meet the mirror drains on one M1 level.
#   RCB: eight straight 96 um rppd segments turned horizontal, joined by M1 at the heads, both
#       free ends at the right (VDD, vcr), substrate taps below and above.
#   P2 (VDD well): MT (right over the pair: centre drain = TAIL, one short M2 drop to the pair's
#       source column), MAT (over the TA well), MPB1, MPB2 on one IBNF gate bar (F1); then SIB
#       (RIB's bypass, gate BYPB), whose drain is strapped onto that bar, and the IBN diode MB
#       beside it; MXR, MPCB.
#   Above P2 (F1): RIB, sixteen straight 96 um rppd segments on P2's well carried up under
#       them (body VDD), both free heads at the left over
#       SIB (IBNF on the lowest row, one Metal2 vertical down to the IBNF bar; IBN on the highest,
#       reached over the rows from MB's right side); CIBF (42 um) over RIB and P2, bottom plate
#       VDD (on P2's rail), top plate IBNF, its pad on IBNF's vertical. IBNF meets no diode net
#       and no OUT wire: MB's IBN is beyond SIB, MXR (gate OUT) beyond MB.
import klayout.db as db

from mos import Mos, Router, cap_terms, cont_row, m2_up, tbox, via1, via12, via2, vstack  # noqa: F401
from common import layer, pcell, place, rect, wire, pin, um

# --- device sizes, named as in the schematic (cells/hr_ea.spice and the LVS copy) ---
RF_W, RF_L = 0.5, 48.0                          # XRFP1/2, XRFN1/2
CF = dict(w=26.0, l=26.0)                       # XCFP, XCFN
CB = dict(w=15.0, l=15.0)                       # XCB
CBY = dict(w=10.0, l=10.0)                      # XCBN, XCCN, XCCP
RCB_W, RCB_L, RCB_N = 0.5, 96.0, 8              # XRCB1..8
RIB_L, RIB_N = 96.0, 16                         # XRIB1..16, w 0.5u
CIBF = dict(w=42.0, l=42.0)                     # XCIBF
SIB = dict(w=1.0, l=1.0, ng=1)                  # XSIB
MB = dict(w=4.0, l=4.0, ng=1)
MT = dict(w=4.0, l=4.0, ng=2)                   # centre finger = drain (ad 0.76p, small C_T)
M12 = dict(w=10.0, l=2.0)                       # XM1a/b, XM2a/b: one finger each
MN12 = dict(w=4.0, l=8.0, ng=1)                 # XMN1, XMN2
MC12 = dict(w=4.0, l=1.0, ng=1)                 # XMC1, XMC2
MP34 = dict(w=8.0, l=8.0, ng=2)                 # XMP3, XMP4 (two 4 um fingers)
MP56 = dict(w=16.0, l=1.0, ng=4)                # XMP5, XMP6 (four 4 um fingers; LVS merges them)
MPB = dict(w=2.0, l=4.0, ng=1)                  # XMPB1, XMPB2
MNB = dict(w=2.0, l=8.0, ng=1)
MNCB = dict(w=1.0, l=20.0, ng=1)
MNS = dict(w=2.0, l=8.0, ng=1)
MPCB = dict(w=16.0, l=1.0, ng=4)                # copy of MP5/MP6, drawn alike
MAT = dict(w=1.0, l=4.0, ng=1)
MA12 = dict(w=2.0, l=2.0, ng=1)                 # XMA1, XMA2
MA3 = dict(w=1.0, l=4.0, ng=1)
MA4 = dict(w=8.0, l=4.0, ng=2)
MA5 = dict(w=1.0, l=4.0, ng=1)
MAP = dict(w=16.0, l=4.0, ng=4)
MXR = dict(w=2.0, l=8.0, ng=1)
MXN = dict(w=1.0, l=8.0, ng=1)
MAK = dict(w=1.0, l=1.0, ng=1)

# --- drawing constants (BAR, GAP_SD, GAP_G, WT: layout/mos.py) ---
from mos import BAR, GAP_SD, GAP_G, WT  # noqa: E402,F401
TRK = 0.9        # pitch of the M3 band
W = 140.0        # cell width


def gate_tie(top, g, edge, side, m1x0, m1x1):
    """Poly of one gate g (box) carried 0.35 um past the Activ edge into a 0.5 um poly bar with
    contacts, and an M1 bar from m1x0 to m1x1 over it. Returns the bar's centre y."""
    y0, y1 = (edge + 0.35, edge + 0.85) if side > 0 else (edge - 0.85, edge - 0.35)
    rect(top, "GatPoly", g[0], min(edge, y0), g[2], max(edge, y1))
    cx0, cx1 = max(g[0] + 0.07, m1x0 + 0.05), min(g[2] - 0.07, m1x1 - 0.05)
    cont_row(top, cx0, cx1, (y0 + y1) / 2)
    rect(top, "Metal1", m1x0, y0, m1x1, y1)
    return (y0 + y1) / 2


def dummy(top, kind, x, y, w, l, side, xto):
    """A shorted one-finger dummy at (x, y): both S/D strips and the gate tied on one side
    (side +1: above, -1: below) to an M1 bar that reaches xto (the net's tap or rail)."""
    inst = place(top, pcell(top.layout(), kind, w=f"{w:g}u", l=f"{l:g}u", ng="1"), x, y)
    a = tbox(inst, "Activ")[0]
    g = tbox(inst, "GatPoly")[0]
    edge = a[3] if side > 0 else a[1]
    yb = gate_tie(top, g, edge, side, min(a[0], xto), max(a[2], xto))
    for s in tbox(inst, "Metal1"):
        rect(top, "Metal1", s[0], min(edge, yb), s[2], max(edge, yb))
    return a


def htap(top, kind, x, y, L, w):
    """A tap turned horizontal: x..x+L, y..y+w, with an M1 bar over its contacts."""
    place(top, pcell(top.layout(), kind, w=f"{w:g}u", l=f"{L:.2f}u"), x + L, y, rot=90)
    h = 0.13 if kind == "ptap1" else 0.42
    rect(top, "Metal1", x + 0.16, y + w / 2 - h, x + L - 0.16, y + w / 2 + h)
    return y + w / 2


def vtap(top, kind, x, y, L, w):
    """A tap upright: x..x+w, y..y+L, with an M1 bar over its contacts."""
    place(top, pcell(top.layout(), kind, w=f"{w:g}u", l=f"{L:.2f}u"), x, y)
    h = 0.13 if kind == "ptap1" else 0.42
    rect(top, "Metal1", x + w / 2 - h, y + 0.16, x + w / 2 + h, y + L - 0.16)
    return x + w / 2


def rseg(top, rp, xr, y):
    """One rppd segment turned horizontal, body xr-L..xr at y..y+w; returns its head centres
    (right, left) x."""
    place(top, rp, xr, y, rot=90)
    return xr + 0.28


def draw(ly):
    top = ly.create_cell("hr_ea")
    R = Router(top)
    P = {}   # net -> pins [(x, y, kind)]

    def add(net, x, y, kind="m1"):
        P.setdefault(net, []).append((x, y, kind))

    # ------------------------------------------------------------------ input filters
    # four straight rows, mirror images about the line between rows 1 and 2:
    #   row 0 RFP2 (INPF end), row 1 RFP1 (INP end), row 2 RFN1 (INN end), row 3 RFN2 (INNF end);
    # joints (inpm, innm) at the right heads, all four free ends at the left, next to the pair
    # and the caps, so that the INPF/INNF wiring stays short.
    rpf = pcell(ly, "rppd", w=f"{RF_W:g}u", l=f"{RF_L:g}u", b="0")
    XRF = 69.0                                        # right end of the filter bodies
    yf = [1.6, 3.1, 4.6, 6.1]
    for y in yf:
        place(top, rpf, XRF, y, rot=90)
    hr_f, hl_f = XRF + 0.28, XRF - RF_L - 0.28        # head centres (right, left)
    rect(top, "Metal1", hr_f - 0.15, yf[0] + 0.02, hr_f + 0.15, yf[1] + 0.48)   # inpm
    rect(top, "Metal1", hr_f - 0.15, yf[2] + 0.02, hr_f + 0.15, yf[3] + 0.48)   # innm
    # left ends: each row's via 0.7 um further out than the row below (verticals go up)
    for k, net in enumerate(("INPF", "INP", "INN", "INNF")):
        xv = hl_f - 0.7 * k
        rect(top, "Metal1", xv - 0.15, yf[k] + 0.02, hl_f + 0.15, yf[k] + 0.48)
        add(net, xv, yf[k] + 0.25)
    XT0, XT1 = 16.5, W - 16.5                         # taps of the lower part
    DY = 3.0                                          # the lower part's height above the filter
    t0 = htap(top, "ptap1", XT0, 0.0, XT1 - XT0, 0.6)
    t1 = htap(top, "ptap1", XT0, 4.6 + DY, XT1 - XT0, 0.6)

    # ------------------------------------------------------------------ NMOS row B (tops at 13.5)
    yBt = 10.5 + DY
    xb = 24.0

    def nrow(specs, yt, x, gap):
        out = {}
        for name, d in specs:
            m = Mos(top, "nmosHV", x, yt - d["w"] / d["ng"], **d)
            out[name] = m
            x = m.x1 + gap
        return out

    rb = nrow([("MNCB", MNCB), ("MAK", MAK), ("MA3", MA3), ("MA4", MA4), ("MA5", MA5), ("MAP", MAP)],
              yBt, xb, 1.6)
    t2 = htap(top, "ptap1", XT0, 13.3 + DY, XT1 - XT0, 0.6)
    # ------------------------------------------------------------------ NMOS row A (tops at 22.0)
    yAt = 19.0 + DY
    # the matched sinks at the right end, out from under CFP/CFN (no MIM over one of a pair)
    ra = nrow([("MNB", MNB), ("MNS", MNS), ("MXN", MXN), ("MC1", MC12), ("MC2", MC12),
               ("DUML", MN12), ("MN1", MN12), ("MN2", MN12), ("DUMR", MN12)], yAt, 24.0, 1.2)
    # sources to the taps below (not MC1/MC2: their sources are f1/f2)
    for row, ty_tap in ((rb, 4.6 + DY), (ra, 13.3 + DY)):
        for name, m in row.items():
            if name in ("MC1", "MC2"):
                continue
            rect(top, "Metal1", m.x0, ty_tap + 0.17, m.x0 + 0.4, m.sbar[1])
            rect(top, "Metal1", m.x1 - 0.4, ty_tap + 0.17, m.x1, m.sbar[1])
    ra["DUML"].short(top)
    ra["DUMR"].short(top)
    # shared gate bars
    rect(top, "Metal1", ra["MN1"].gx1, ra["MN1"].gbar[0], ra["MN2"].gx0, ra["MN1"].gbar[1])   # VBN
    rect(top, "Metal1", ra["MC1"].gx1, ra["MC1"].gbar[0], ra["MC2"].gx0, ra["MC1"].gbar[1])   # VCN
    rect(top, "Metal1", ra["MNB"].gx1, ra["MNB"].gbar[0], ra["MXN"].gx0, ra["MNB"].gbar[1])   # VBN
    ra["MNB"].diode(top, right=False)
    rb["MNCB"].diode(top, right=True)
    rb["MA3"].diode(top, right=False)
    rect(top, "Metal1", rb["MA3"].gx1, rb["MA3"].gbar[0], rb["MA4"].gx0, rb["MA3"].gbar[1])   # DA
    rect(top, "Metal1", rb["MA4"].x1, rb["MA4"].dbar[0], rb["MA5"].x0, rb["MA4"].dbar[1])     # XA
    rb["MA5"].diode(top, right=False)
    rect(top, "Metal1", rb["MA5"].gx1, rb["MA5"].gbar[0], rb["MAP"].gx0, rb["MA5"].gbar[1])   # XA
    for row, y0, y1 in ((rb, 5.9 + DY, 12.6 + DY), (ra, 14.4 + DY, 20.9 + DY)):
        ms = list(row.values())
        rect(top, "ThickGateOx", ms[0].x0 - 0.5, y0, ms[-1].x1 + 0.5, y1)
    # pins of the NMOS rows
    m = ra["MN1"]; add("f1", m.x0 + 2.0, m.yc("d")); add("VBN", m.x1 - 1.0, m.yc("g"))
    m = ra["MN2"]; add("f2", m.x1 - 2.0, m.yc("d"))
    m = ra["MC1"]; add("f1", m.x0 + 0.2, m.yc("s")); add("x1", m.x0 + 0.84, m.yc("d")); add("VCN", m.x0 + 1.48, m.yc("g"))
    m = ra["MC2"]; add("f2", m.x1 - 0.2, m.yc("s")); add("OUT", m.x1 - 0.84, m.yc("d"))
    m = ra["MNS"]; add("VCPE", m.x0 + 3.0, m.yc("d"))
    m = ra["MXN"]; add("XE", m.x0 + 6.5, m.yc("d"))
    m = rb["MNCB"]; add("VCN", m.x0 + 10.0, m.yc("d"))
    m = rb["MAK"]; add("XA", m.x0 + 0.3, m.yc("d")); add("XE", m.x1 - 0.3, m.yc("g"))
    m = rb["MA3"]; add("DA", m.x0 + 2.6, m.yc("d"))
    m = rb["MA5"]; add("XA", m.x0 + 2.6, m.yc("g"))
    m = rb["MAP"]; add("OUT", m.x0 + 14.0, m.yc("d"))
    m = ra["MNB"]; add("VBN", m.x0 + 4.0, m.yc("g"))
    # VSS: the three lower tap rows joined at the left, one drop to the band
    rect(top, "Metal1", XT0 + 0.2, 0.17, XT0 + 0.6, 13.73 + DY)
    add("VSS", XT0 + 0.4, 13.6 + DY)

    # ------------------------------------------------------------------ band
    YB = 21.5 + DY
    # INPF/INNF side by side between f1 and f2: each filtered gate track has its own side's
    # folding node as the other neighbour (mirror-image loads); both span CFP..CFN
    tracks = ["VSS", "INP", "INN", "XE", "DA", "XA", "VCN", "VBN", "f1", "INPF", "INNF", "f2",
              "VCPE", "x1", "OUT", "IBN", "VDD"]
    ty = {n: YB + 0.45 + i * TRK for i, n in enumerate(tracks)}
    band_top = YB + len(tracks) * TRK

    # caps over the band, pads on their own tracks
    def capat(net_b, net_t, x, w, l, cy, top_left=False):
        (xb_, yb2), (xt_, yt2) = cap_terms(top, x, cy, w, l, ty[net_b] - cy, ty[net_t] - cy, top_left)
        add(net_b, xb_, yb2, "m3")
        add(net_t, xt_, yt2, "m3")

    # CFP and CFN side by side at the left, mirror images about x = XCF, top-plate pads facing
    # each other in the middle (short INPF/INNF tracks), bottom-plate (VSS) pads outside
    XCF = 34.0
    # all plates kept below the pair and the P1 mirror (no MIM over part of a matched pair)
    capat("VSS", "INPF", XCF - 5.0 - CF["w"], CF["w"], CF["l"], 11.0)                   # XCFP
    capat("VSS", "INNF", XCF + 5.0, CF["w"], CF["l"], 11.0, top_left=True)              # XCFN
    capat("IBN", "VDD", 71.0, CB["w"], CB["l"], 25.0)                     # XCB  (VDD top, IBN bottom)
    capat("VSS", "VBN", 92.0, CBY["w"], CBY["l"], 23.0)                   # XCBN
    capat("VSS", "VCN", 108.0, CBY["w"], CBY["l"], 23.0)                  # XCCN
    capat("VCPE", "VDD", 124.0, CBY["w"], CBY["l"], 30.0)                 # XCCP (VDD top, VCPE bottom)

    # ------------------------------------------------------------------ pair (TAIL well)
    XA0 = 9.0                  # left Activ edge of the pair rows
    DW = M12["l"] + 0.68       # Activ width of a one-finger half (and of its dummy)
    Y2 = 41.2 + DY                 # row 2 Activ bottom
    Y1 = Y2 + M12["w"] + 0.8   # row 1 Activ bottom (0.8 um gap: the TAIL bar)
    half = pcell(ly, "pmosHV", w=f"{M12['w']:g}u", l=f"{M12['l']:g}u", ng="1")
    # the second half sits on the first one's right contact column: one shared source diffusion
    probe = place(top, half, XA0, Y1)
    sx = sorted((m[0] + m[2]) / 2 for m in tbox(probe, "Metal1"))
    pitch = sx[1] - sx[0]                                          # 2.38 um for L = 2 um
    xd_l, xs_c, xd_r = sx[0], sx[1], sx[1] + pitch               # drain, shared source, drain
    x_pr = tbox(probe, "Activ")[0][2] + pitch                      # right Activ edge of a row
    rows = {Y1: ("M1a", "M2a", tbox(probe, "GatPoly")[0], tbox(place(top, half, XA0 + pitch, Y1), "GatPoly")[0]),
            Y2: ("M2b", "M1b", tbox(place(top, half, XA0, Y2), "GatPoly")[0],
                 tbox(place(top, half, XA0 + pitch, Y2), "GatPoly")[0])}

    def mir(x):
        """Mirror image of x about the shared source column."""
        return 2 * xs_c - x
    # gates: row 1 up, row 2 down; M1 bars kept >= 0.2 um clear of the drain columns
    gl, gr = rows[Y1][2], rows[Y1][3]
    bl = (max(gl[0], xd_l + 0.3), min(gl[2], xs_c - 0.29))            # left gate's M1 bar
    br = (mir(bl[1]), mir(bl[0]))
    g1l = gate_tie(top, rows[Y1][2], Y1 + M12["w"], +1, *bl)    # M1a: INPF
    g1r = gate_tie(top, rows[Y1][3], Y1 + M12["w"], +1, *br)    # M2a: INNF
    g2l = gate_tie(top, rows[Y2][2], Y2, -1, *bl)               # M2b: INNF
    g2r = gate_tie(top, rows[Y2][3], Y2, -1, *br)               # M1b: INPF
    # M2 columns below the pair, mirror-symmetric about the source column xs_c (L = 2 um:
    #   f1 0.15 | INNF 0.72 | INPF 1.35 | f2 2.0 || f1 3.06 | INNF 3.71 | INPF 4.34 | f2 4.91)
    c_g2, c_g1, c_j = xd_l + 0.57, xd_l + 1.2, xs_c - 0.53
    # row 2 drains: strips carried down past the gate bars and jogged inwards to their vias
    yj = Y2 - 1.3
    rect(top, "Metal1", xd_l - 0.08, yj - 0.15, xd_l + 0.08, Y2)
    rect(top, "Metal1", xd_l - 0.08, yj - 0.15, c_j + 0.145, yj + 0.15)            # f2 (M2b)
    rect(top, "Metal1", xd_r - 0.08, yj - 0.15, xd_r + 0.08, Y2)
    rect(top, "Metal1", mir(c_j) - 0.145, yj - 0.15, xd_r + 0.08, yj + 0.15)       # f1 (M1b)
    add("f1", xd_l, Y1 + 0.5)                 # M1a drain (row 1, left)
    add("f2", xd_r, Y1 + 0.5)                 # M2a drain (row 1, right)
    add("f2", c_j, yj)                        # M2b drain (row 2, left, jogged)
    add("f1", mir(c_j), yj)                   # M1b drain (row 2, right, jogged)
    add("INPF", c_g1, g1l)                    # M1a gate
    add("INNF", mir(c_g1), g1r)               # M2a gate
    add("INNF", c_g2, g2l)                    # M2b gate
    add("INPF", mir(c_g2), g2r)               # M1b gate
    # dummies at the row ends (all terminals on TAIL), ntap1 columns (TAIL) at both sides
    xnl = XA0 - 0.6 - DW - 0.8 - 1.0
    xnr = x_pr + 0.6 + DW + 0.8
    yn0, yn1 = Y2 - 1.5, Y1 + M12["w"] + 0.85
    vtap(top, "ntap1", xnl, yn0, yn1 - yn0, 1.0)
    vtap(top, "ntap1", xnr, yn0, yn1 - yn0, 1.0)
    for yr, side in ((Y1, +1), (Y2, -1)):
        dummy(top, "pmosHV", XA0 - 0.6 - DW, yr, M12["w"], M12["l"], side, xnl + 0.5)
        dummy(top, "pmosHV", x_pr + 0.6, yr, M12["w"], M12["l"], side, xnr + 0.5)
    # TAIL: one M1 bar through the gap between the rows (sources of both rows, both ntap columns)
    yg = Y2 + M12["w"] + 0.4
    rect(top, "Metal1", xs_c - 0.08, Y2 + M12["w"], xs_c + 0.08, Y1)
    rect(top, "Metal1", xnl + 0.5, yg - 0.15, xnr + 0.5, yg + 0.15)
    xw0, xw1 = xnl - 0.7, xnr + 1.7                  # ntap1 columns enclosed by 0.62 (NW.e1)
    yw0, yw1 = Y2 - 2.2, Y1 + M12["w"] + 1.5
    rect(top, "NWell", xw0, yw0, xw1, yw1)
    rect(top, "ThickGateOx", xw0, yw0, xw1, yw1)
    rect(top, "pSD", XA0 - 0.6 - DW - 0.18, Y2 - 0.4, x_pr + 0.6 + DW + 0.18, Y1 + M12["w"] + 0.4)
    # guard ring: ptap1 bars 1 um outside the pair's well, tied to VSS
    gx0, gx1, gy0, gy1 = xw0 - 1.6, xw1 + 1.0, yw0 - 1.6, yw1 + 1.0
    vtap(top, "ptap1", gx0, gy0, gy1 + 0.6 - gy0, 0.6)
    vtap(top, "ptap1", gx1, gy0, gy1 + 0.6 - gy0, 0.6)
    htap(top, "ptap1", gx0 + 0.6, gy0, gx1 - gx0 - 0.6, 0.6)
    htap(top, "ptap1", gx0 + 0.6, gy1, gx1 - gx0 - 0.6, 0.6)
    for yy in (gy0, gy1):                          # M1 joints at the corners
        rect(top, "Metal1", gx0 + 0.17, yy + 0.17, gx1 + 0.43, yy + 0.43)
    add("VSS", gx0 + 2.0, gy0 + 0.3)

    # ------------------------------------------------------------------ TA well: MA1/MA2
    YP1 = 39.2 + DY
    ma1 = Mos(top, "pmosHV", 24.5, YP1 + 2.0, flip=True, **MA12)
    ma2 = Mos(top, "pmosHV", 28.7, YP1 + 2.0, flip=True, **MA12)
    yta = htap(top, "ntap1", 23.5, YP1 + 5.0, 9.0, 1.0)
    for m in (ma1, ma2):
        rect(top, "Metal1", m.x0, m.sbar[0], m.x0 + 0.4, yta)
        rect(top, "Metal1", m.x1 - 0.4, m.sbar[0], m.x1, yta)
    rect(top, "NWell", 22.6, YP1 + 1.2, 34.0, YP1 + 6.9)       # ntap1 enclosed by 0.62 (NW.e1)
    rect(top, "ThickGateOx", 22.6, YP1 + 1.2, 34.0, YP1 + 6.9)
    rect(top, "pSD", ma1.x0 - 0.18, YP1 + 1.6, ma2.x1 + 0.18, YP1 + 4.4)
    add("INPF", ma1.x0 + 0.6, ma1.yc("g")); add("XA", ma1.x1 - 0.6, ma1.yc("d"))
    add("INNF", ma2.x0 + 0.6, ma2.yc("g")); add("DA", ma2.x1 - 0.6, ma2.yc("d"))

    # ------------------------------------------------------------------ P1: mirror and cascodes
    XP1 = 38.5
    mp5 = Mos(top, "pmosHV", XP1, YP1, flip=False, **MP56)
    xdl = mp5.x1 + 1.2
    adl = dummy(top, "pmosHV", xdl, YP1, 4.0, MP34["l"], +1, xdl)
    mp3 = Mos(top, "pmosHV", adl[2] + 1.2, YP1, flip=True, **MP34)
    mp4 = Mos(top, "pmosHV", mp3.x1 + 1.2, YP1, flip=True, **MP34)
    xdr = mp4.x1 + 1.2
    adr = dummy(top, "pmosHV", xdr, YP1, 4.0, MP34["l"], +1, xdr)
    mp6 = Mos(top, "pmosHV", adr[2] + 1.2, YP1, flip=False, **MP56)
    rect(top, "Metal1", mp5.x1, mp5.sbar[0], mp3.x0, mp5.sbar[1])      # y1: MP5 source, MP3 drain
    rect(top, "Metal1", mp4.x1, mp4.dbar[0], mp6.x0, mp4.dbar[1])      # y2: MP4 drain, MP6 source
    rect(top, "Metal1", mp3.gx1, mp3.gbar[0], mp4.gx0, mp3.gbar[1])    # x1: mirror gates
    yr1 = htap(top, "ntap1", XP1 - 1.0, YP1 + 6.0, mp6.x1 + 2.0 - XP1, 1.0)
    for m in (mp3, mp4):
        rect(top, "Metal1", m.x0, m.sbar[0], m.x0 + 0.4, yr1)
        rect(top, "Metal1", m.x1 - 0.4, m.sbar[0], m.x1, yr1)
    for a in (adl, adr):                                              # dummies' tie bars to the rail
        rect(top, "Metal1", a[0], a[3] + 0.35, a[0] + 0.4, yr1)
    rect(top, "NWell", XP1 - 1.7, YP1 - 0.7, mp6.x1 + 1.7, YP1 + 7.7)
    rect(top, "ThickGateOx", XP1 - 1.7, YP1 - 0.7, mp6.x1 + 1.7, YP1 + 7.7)
    rect(top, "pSD", mp5.x0 - 0.18, YP1 - 0.4, mp6.x1 + 0.18, YP1 + 4.4)
    add("x1", mp5.x0 + 2.5, mp5.yc("d")); add("VCPE", mp5.x0 + 4.0, mp5.yc("g"))
    add("OUT", mp6.x1 - 1.0, mp6.yc("d")); add("VCPE", mp6.x1 - 2.5, mp6.yc("g"))
    add("x1", mp3.x1 - 3.0, mp3.yc("g"))
    add("VDD", mp6.x1 + 0.5, yr1)

    # ------------------------------------------------------------------ RCB (between P1 and P2)
    XR = 134.0
    YR0 = YP1 + 9.8
    rpc = pcell(ly, "rppd", w=f"{RCB_W:g}u", l=f"{RCB_L:g}u", b="0")
    hr, hl = XR + 0.28, XR - RCB_L - 0.28
    for i in range(RCB_N):
        place(top, rpc, XR, YR0 + 1.5 * i, rot=90)
    for i in range(RCB_N - 1):                       # joints: 0-1 left, 1-2 right, ...
        hx = hl if i % 2 == 0 else hr
        rect(top, "Metal1", hx - 0.15, YR0 + 1.5 * i + 0.02, hx + 0.15, YR0 + 1.5 * (i + 1) + 0.48)
    rect(top, "Metal1", hr - 0.15, YR0 + 0.02, hr + 1.5, YR0 + 0.48)   # VDD end stub (row 0)
    add("VDD", hr + 1.3, YR0 + 0.25)
    yv = YR0 + 1.5 * (RCB_N - 1) + 0.25                                # vcr end (row 7)
    rt0 = htap(top, "ptap1", XR - RCB_L - 3.5, YR0 - 1.5, RCB_L + 4.5, 0.6)
    rt1 = htap(top, "ptap1", XR - RCB_L - 3.5, YR0 + 1.5 * RCB_N + 0.4, RCB_L + 4.5, 0.6)
    xrv = XR - RCB_L - 3.0
    rect(top, "Metal1", xrv - 0.2, rt0 - 0.13, xrv + 0.2, rt1 + 0.13)
    add("VSS", xrv, rt0)

    # ------------------------------------------------------------------ P2: bias and tail
    YT = Y1 + M12["w"] + 5.0
    # MT: centre drain over xs_c, its drain bar only 0.4 um long, clear of the gate poly (C_T: TAIL to VDD/IBN)
    mt = Mos(top, "pmosHV", xs_c - (MT["l"] + 0.53), YT, flip=True, dspan=(xs_c - 0.2, xs_c + 0.2), **MT)
    mat = Mos(top, "pmosHV", 25.0, YT, flip=True, **MAT)
    mpb1 = Mos(top, "pmosHV", mat.x1 + 1.4, YT, flip=True, **MPB)
    mpb2 = Mos(top, "pmosHV", mpb1.x1 + 1.4, YT, flip=True, **MPB)
    sib = Mos(top, "pmosHV", mpb2.x1 + 1.6, YT, flip=True, **SIB)
    mb = Mos(top, "pmosHV", sib.x1 + 1.5, YT, flip=True, **MB)
    mxr = Mos(top, "pmosHV", mb.x1 + 3.0, YT, flip=True, **MXR)
    mpcb = Mos(top, "pmosHV", XR - 4.5, YT, flip=True, **MPCB)
    rect(top, "Metal1", mt.gx0, mt.gbar[0], mpb2.gx1, mt.gbar[1])    # IBNF: MT MAT MPB1 MPB2
    mb.diode(top, right=True)
    # IBNF: SIB's drain bar carried left, down past its gate bar's end and onto the IBNF bar
    xsf = sib.gx0 - 0.5
    rect(top, "Metal1", xsf - 0.2, sib.dbar[0], sib.x0, sib.dbar[1])
    rect(top, "Metal1", xsf - 0.2, mt.gbar[0], xsf + 0.2, sib.dbar[1])
    rect(top, "Metal1", mpb2.gx1, mt.gbar[0], xsf + 0.2, mt.gbar[1])
    # IBN: MB's drain bar carried right to IBN's vertical (x_ibn), which SIB's source joins by a
    # Metal2 jumper and which climbs over RIB to its highest head
    x_ibn = mb.x1 + 0.6
    rect(top, "Metal1", mb.x1, mb.dbar[0], x_ibn + 0.145, mb.dbar[1])
    mpcb.diode(top, right=False)
    yr2 = htap(top, "ntap1", mt.x0 - 1.0, YT + 5.3, XR + 3.5 - mt.x0, 1.0)
    for m in (mt, mb, mat, mpb1, mpb2, mxr):                         # (not SIB: its source is IBN)
        rect(top, "Metal1", m.x0, m.sbar[0], m.x0 + 0.4, yr2)
        rect(top, "Metal1", m.x1 - 0.4, m.sbar[0], m.x1, yr2)
    rect(top, "NWell", mt.x0 - 1.7, YT - 0.8, XR + 3.2, YT + 7.0)
    rect(top, "ThickGateOx", mt.x0 - 1.7, YT - 0.8, XR + 3.2, YT + 7.0)
    rect(top, "pSD", mt.x0 - 0.18, YT - 0.4, mxr.x1 + 0.18, YT + 4.4)
    rect(top, "pSD", mpcb.x0 - 0.18, YT - 0.4, mpcb.x1 + 0.18, YT + 4.4)
    # TAIL: MT's centre drain straight down to the pair's source column
    R.drop("TAIL", xs_c, mt.yc("d"), Y1 + M12["w"] - 0.6)
    # TA: MAT's drain down to the TA well's tap
    R.drop("TA", (mat.x0 + mat.x1) / 2, mat.yc("d"), yta)
    # vcr: RCB's last head up to MPCB's source bar
    R.drop("vcr", hr, yv, mpcb.yc("s"))
    add("IBN", x_ibn, mb.yc("d"))                # off the pair well

    # ------------------------------------------------------------------ above P2: RIB and CIBF
    YRI = YT + 9.0
    XRI = xsf + RIB_L + 0.28                          # left heads over the IBNF strap
    rpi = pcell(ly, "rppd", w=f"{RCB_W:g}u", l=f"{RIB_L:g}u", b="0")
    yri = [YRI + 1.5 * i for i in range(RIB_N)]
    for y in yri:
        place(top, rpi, XRI, y, rot=90)
    # RIB's body on VDD: P2's well carried up under the rows (the rppd's bn, as the schematic)
    rect(top, "NWell", xsf - 1.5, YT - 0.8, XRI + 1.5, yri[-1] + 2.0)
    for i in range(RIB_N - 1):                       # joints 0-1 right, 1-2 left, ...: free heads left
        hx = XRI + 0.28 if i % 2 == 0 else xsf
        rect(top, "Metal1", hx - 0.15, yri[i] + 0.02, hx + 0.15, yri[i + 1] + 0.48)
    # IBNF: one vertical from the strap to the lowest head, CIBF's top-plate pad on it
    y_ibnf_pad = YT + 7.8
    m2_up(top, xsf, mt.yc("g"), y_ibnf_pad)
    via1(top, xsf, yri[0] + 0.25)
    wire(top, "Metal2", [(xsf, y_ibnf_pad), (xsf, yri[0] + 0.25)], WT)
    R.v.append(("IBNF", xsf, mt.yc("g"), yri[0] + 0.25))
    YCI = yr2 - 1.8
    (xcb_, ycb_), (xct_, yct_) = cap_terms(top, xsf + 2.9, YCI, CIBF["w"], CIBF["l"], yr2 - YCI,
                                           y_ibnf_pad - YCI, top_left=True)
    via12(top, xcb_, ycb_)                           # bottom plate (VDD) down to P2's rail
    # IBN: up from MB's drain over RIB, across to the highest head
    y_over = yri[-1] + 1.6
    via1(top, x_ibn, mb.yc("d"))
    wire(top, "Metal2", [(x_ibn, mb.yc("d")), (x_ibn, y_over), (xsf, y_over), (xsf, yri[-1] + 0.25)], WT)
    via1(top, xsf, yri[-1] + 0.25)
    R.v.append(("IBN", x_ibn, mb.yc("d"), y_over))
    via1(top, sib.x1 - 0.35, sib.yc("s"))
    wire(top, "Metal2", [(sib.x1 - 0.35, sib.yc("s")), (x_ibn, sib.yc("s"))], WT)
    # BYPB: SIB's gate, a port on Metal2
    via1(top, sib.x1 - 0.5, sib.yc("g"))
    pin(top, "Metal2", "BYPB", sib.x1 - 0.645, sib.yc("g") - 0.26, sib.x1 - 0.355, sib.yc("g") + 0.26)
    add("VBN", mpb1.x0 + 2.3, mpb1.yc("d"))
    add("VCN", mpb2.x0 + 2.3, mpb2.yc("d"))
    add("XE", mxr.x0 + 4.8, mxr.yc("d")); add("OUT", mxr.x0 + 6.0, mxr.yc("g"))
    add("VCPE", mpcb.x0 + 1.0, mpcb.yc("d"))
    add("VDD", hr + 1.3, yr2)                     # at the right, off the pair well

    # ------------------------------------------------------------------ nets on the band
    XL = -1.0
    ports = ("INP", "INN", "OUT", "IBN", "VDD", "VSS")
    for name in tracks:
        ext = (XL,) if name in ports else ()
        if name in ("INPF", "INNF"):      # equal tracks: both span the union of their pins
            xs = [x for n in ("INPF", "INNF") for (x, y, k) in P[n]]
            ext = (min(xs), max(xs))
        R.net(name, P[name], ty[name], x_ext=ext)
    R.check()
    for name in ports:
        pin(top, "Metal3", name, XL, ty[name] - 0.15, XL + 1.0, ty[name] + 0.15)
    return top
