# hr_bgcore, drawn: Kuijk bandgap core (cells/hr_bgcore.spice) with the kit's SG13_dev PCells.
#
# Floorplan (x right, y up):
#   top row    : divider RDT/RDB (33 columns) | R2a/R2b/R1 (19 columns)  | HBT array, 14 x 9 units
#                 one ptap ring around both resistor blocks            | (MAP), its own ptap ring
#   channel    : five Metal3 buses VSS VA VB VBG VTAP, pins at the left end
#   bottom row : CVA | CVB, two cmim side by side (top plate TopMetal1 = VA/VB, bottom Metal5 = VSS)
#   right edge : pin PC (Metal3), toward hr_ptat
# The array: Q1 (6 units), Q2 (48) and IPTAT's copies (30) as separate unit npn13G2 in one
# common-centroid block with a ring of dummies; between its rows, Metal3 tracks (TRK) carry PC,
# VE2 and VA, with VSS tracks between them; Metal4 risers join each net's tracks: VA and VE2 at
# the left (VA straight down to its bus, VE2 up to R1's head), PC at the right, away from VA.
# Every resistor is a straight rppd segment (b=0, no bends: a bent rppd differs in LVS), all of
# w = 0.5 um at one column pitch, vertical, so that all segments see the same etch and gradient.
# Segments of one resistor are joined in series at their heads: one resistor of an interleaved
# pair on Metal2 at head level ("near" track), the other on Metal1 one track out ("far" track),
# so that the two chains cross without touching.
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from common import box, pcell, place, rect, wire, pin  # noqa: E402

# layers that common.LAYERS does not list (sg13g2.lyp): the MIM caps' plates
UPPER = {"Metal5": (67, 0), "TopMetal1": (126, 0)}


def rect_up(top, lname, x1, y1, x2, y2):
    """A rectangle on Metal5 or TopMetal1, in um."""
    top.shapes(top.layout().layer(*UPPER[lname])).insert(box(x1, y1, x2, y2))


# ---- device sizes (named as in the schematic; one edit changes the drawing) ----
L1, L2, LDT, LDB = 53.0, 443.2, 880.0, 1066.0   # um: .param l1 l2 ldt ldb of the schematic
W_RES = 0.5          # rppd width of every resistor (um)
N_R2 = 8             # R2a, R2b: 8 series segments each, l2/8 = 49u (7 more head pairs: +0.5 %)
L2_SEG = round(L2 / N_R2, 2)
N_DT, N_DB = 14, 17  # divider units: RDT 14, RDB 17 (880:1066 -> 14:17, VTAP fraction +0.11 %)
LD_SEG = round((LDT + LDB) / (N_DT + N_DB), 2)   # 62.77u, one unit for both: heads ratio too
L_DUM_R2 = L2_SEG    # dummies at the row ends have the length of their neighbours
L_DUM_DIV = LD_SEG
CAP_W = 36.5         # CVA, CVB: cap_cmim 36.5u x 36.5u (2 pF each)
NPN_NX = "1"         # every unit of the array: one emitter (Nx=1)

# ---- drawing pitches ----
P = 0.8              # resistor column pitch: poly gap 0.3, pSD/SalBlock/EXTBlock of neighbours merge
FAR = 0.9            # far-track offset from the head centre (Metal1 chain)
RAIL = 1.0           # ptap rail width
NPN_PX, NPN_PY = 6.7, 7.11   # npn pitch: the PCells' pSD outlines abut


# ---------------------------------------------------------------- small helpers
def via(top, lname, x, y):
    """One 0.19 um square via centred at (x, y)."""
    rect(top, lname, x - 0.095, y - 0.095, x + 0.095, y + 0.095)


def vias(top, lname, x1, y1, x2, y2, pitch=0.48):
    """An array of 0.19 um vias filling the box (x1, y1, x2, y2) with 0.1 um margin."""
    nx = max(1, int((x2 - x1 - 0.2 - 0.19) / pitch) + 1)
    ny = max(1, int((y2 - y1 - 0.2 - 0.19) / pitch) + 1)
    ox = (x1 + x2) / 2 - (nx - 1) * pitch / 2
    oy = (y1 + y2) / 2 - (ny - 1) * pitch / 2
    for i in range(nx):
        for j in range(ny):
            via(top, lname, ox + i * pitch, oy + j * pitch)


def pad(top, lname, x, y, hx=0.25, hy=0.25):
    rect(top, lname, x - hx, y - hy, x + hx, y + hy)


def m1m2(top, x, y):
    via(top, "Via1", x, y)
    pad(top, "Metal1", x, y, 0.15, 0.15)
    pad(top, "Metal2", x, y, 0.15, 0.15)


def m2m3(top, x, y):
    via(top, "Via2", x, y)
    pad(top, "Metal2", x, y, 0.2, 0.2)
    pad(top, "Metal3", x, y, 0.2, 0.2)


def m3m4(top, x, y):
    via(top, "Via3", x, y)
    pad(top, "Metal3", x, y, 0.2, 0.2)
    pad(top, "Metal4", x, y, 0.2, 0.2)


def ptap(ly, top, x1, y1, x2, y2):
    """A ptap1 substrate tie filling (x1, y1, x2, y2) (VSS)."""
    c = pcell(ly, "ptap1", w="%gu" % round(x2 - x1, 3), l="%gu" % round(y2 - y1, 3))
    place(top, c, x1, y1)


# ---------------------------------------------------------------- resistor rows
class ResRow:
    """A row of straight rppd segments at pitch P; column i has its body at x0 + i P."""

    def __init__(self, ly, top, x0, y0, lengths, gaps=None):
        """gaps: {column: extra space (um) before that column and every later one}."""
        self.top, self.x0, self.y0, self.L = top, x0, y0, lengths
        gaps = gaps or {}
        self.x = []
        extra = 0.0
        for i, L in enumerate(lengths):
            extra += gaps.get(i, 0.0)
            self.x.append(x0 + i * P + extra)
            c = pcell(ly, "rppd", w="%gu" % W_RES, l="%gu" % L, b="0")
            place(top, c, self.x[i], y0)

    def xc(self, i):
        return self.x[i] + W_RES / 2

    def yh(self, i, end):
        """Centre y of the contact head of column i at end 'bot' or 'top'."""
        return self.y0 - 0.28 if end == "bot" else self.y0 + self.L[i] + 0.28

    def near(self, i, j, end):
        """Series link on Metal2 at head level (Via1 on both heads)."""
        y = self.yh(i, end)
        for k in (i, j):
            via(self.top, "Via1", self.xc(k), y)
        wire(self.top, "Metal2", [(self.xc(i), y), (self.xc(j), y)], 0.3)

    def far(self, i, j, end):
        """Series link on Metal1, one track outside the heads."""
        s = -1 if end == "bot" else 1
        yf = self.yh(i, end) + s * FAR
        for k in (i, j):
            wire(self.top, "Metal1", [(self.xc(k), self.yh(k, end)), (self.xc(k), yf)], 0.3)
        wire(self.top, "Metal1", [(self.xc(i), yf), (self.xc(j), yf)], 0.3)

    def chain(self, cols, start, track):
        """Join cols in series, the first link at the end opposite to 'start'."""
        end = "top" if start == "bot" else "bot"
        for a, b in zip(cols[:-1], cols[1:]):
            getattr(self, track)(a, b, end)
            end = "top" if end == "bot" else "bot"

    def stub(self, i, end, y, w=0.3):
        """Metal1 from the head of column i to y (to a rail)."""
        wire(self.top, "Metal1", [(self.xc(i), self.yh(i, end)), (self.xc(i), y)], w)

    def drop(self, i, end, y):
        """Via1 on the head of column i, Metal2 down/up to y, Via2 onto the Metal3 bus at y."""
        yh = self.yh(i, end)
        via(self.top, "Via1", self.xc(i), yh)
        wire(self.top, "Metal2", [(self.xc(i), yh), (self.xc(i), y)], 0.3)
        m2m3(self.top, self.xc(i), y)
        return self.xc(i)


# ---------------------------------------------------------------- the HBT array
# Placement map, top row first: A = Q1 (XQ1_1..6, VA VA), B = Q2 (XQ2_1..48, VE2 VE2),
# P = IPTAT's copies (XQP_1..30, collector PC, base VA), D = dummy: the unit's shapes without its
# emitter window, collector and base bars shorted to the emitter's Metal on VSS, so that no device
# is extracted there (as whole npn13G2 with every terminal on VSS, LVS dropped them but the 42 in
# the extracted netlist made a dc sweep of the core alone 12x slower: design note 76).
# The 7 x 12 core is the same turned by 180 degrees about its centre (each unit's image is of its
# own group), so every group's centroid is the array's centre and a linear gradient cancels in
# Q2/Q1 and QP/Q1. Within that, the pairs were chosen so that the groups' second moments match
# too (a bowl-shaped gradient then cancels nearly as well): rms distance from the centre in x and
# y, um, at the 6.7 x 7.11 pitch, against 23.13 / 14.22 for the whole core: Q1 22.80 / 14.22,
# QP 22.80 / 14.34, Q2 23.37 / 14.15; the mean of x*y is -15.9 um^2 for Q1 (a saddle term; 1.6
# and 1.0 for QP and Q2). Q1's units lie in rows 2 and 6 of the map, none beside another; every
# row holds both copies and Q2 units. (A map mirrored in both axes cancels x*y exactly but puts
# Q1 at 13.8 / 11.6 um: a gradient in x^2 would move Q1 against Q2 14x more than here.)
MAP = [
    "DDDDDDDDDDDDDD",
    "DBBPBPBPPPBBBD",
    "DPBABABBBBPAPD",
    "DBPBPBPBBPBBBD",
    "DPBPBPBBPBPBPD",
    "DBBBPBBPBPBPBD",
    "DPAPBBBBABABPD",
    "DBBBPPPBPBPBBD",
    "DDDDDDDDDDDDDD",
]
# Metal3 tracks of one channel between two unit rows, relative to the lower row's centre (um):
# PC just above that row (its copies' collectors), a VSS shield, VE2, a second VSS shield, VA
# (VE2 and VA serve the upper row's bases: a base's track lies TRK - NPN_PY below its centre).
# PC and VA are 2.8 um apart with three tracks between them, and VA runs beside VSS only.
TRK = {"PC": 1.9, "VSS": 2.6, "VE2": 3.3, "VSS2": 4.0, "VA": 4.7}
XS = 0.5             # x of every unit's stubs from its centre (on its collector/base bars)


def check_map():
    """The map's counts (those of the schematic), its dummy ring, and its symmetry under a turn
    by 180 degrees (so every group's centroid is the array's centre)."""
    n = {k: sum(r.count(k) for r in MAP) for k in "ABPD"}
    assert (n["A"], n["B"], n["P"]) == (6, 48, 30), n
    assert set(MAP[0] + MAP[-1] + "".join(r[0] + r[-1] for r in MAP)) == {"D"}
    assert all(MAP[i] == MAP[-1 - i][::-1] for i in range(len(MAP)))


def unit_cells(ly):
    """One small cell a kind of unit (A, B, P, D): the npn13G2 and its own wiring up to the
    Metal3 tracks (TRK). The PCell: collector bar on Metal1 at y = +1.01..+1.25, base bar at
    -1.26..-1.02, emitter on Metal2 at the centre (met by the row's Metal2 line)."""
    npn = pcell(ly, "npn13G2", Nx=NPN_NX)
    cells = {}
    for kind in "ABPD":
        c = ly.create_cell("hr_bgcore_unit" + kind)
        if kind == "D":
            c.copy_tree(npn)                        # the unit's shapes, flat
            c.shapes(ly.layer(33, 0)).clear()       # without its emitter window (EmWind)
            # (out of a device, the contact bars want 0.05 um of Metal1 round them: CntB.h1)
            rect(c, "Metal1", -1.0, -1.28, 1.0, -1.0)
            rect(c, "Metal1", -1.0, 0.99, 1.0, 1.27)
        else:
            place(c, npn, 0.0, 0.0)
        if kind == "D":
            # dummy: its bars shorted on Metal1 to the emitter's pad (the row's VSS line)
            rect(c, "Metal1", -0.15, -1.26, 0.15, 1.25)
        if kind in "AB":
            # diode: collector and base tied on a Metal1 loop at the left
            rect(c, "Metal1", -1.5, -1.26, -0.9, -1.02)
            rect(c, "Metal1", -1.5, 1.01, -0.9, 1.25)
            rect(c, "Metal1", -1.5, -1.26, -1.2, 1.25)
        if kind in "ABP":
            # base down to its track: VE2 for Q2, VA for Q1 and the copies
            yb = (TRK["VE2"] if kind == "B" else TRK["VA"]) - NPN_PY
            wire(c, "Metal1", [(XS, -1.14), (XS, -2.0)], 0.3)
            m1m2(c, XS, -2.0)
            wire(c, "Metal2", [(XS, -2.0), (XS, yb)], 0.3)
            m2m3(c, XS, yb)
        if kind == "P":
            # collector up to the PC track
            wire(c, "Metal1", [(XS, 1.13), (XS, TRK["PC"])], 0.3)
            m1m2(c, XS, TRK["PC"])
            m2m3(c, XS, TRK["PC"])
        cells[kind] = c
    return cells


# ---------------------------------------------------------------- the cell
def draw(ly):
    top = ly.create_cell("hr_bgcore")

    # -- bottom row: CVA | CVB (cmim origin = MIM corner; its Metal5 reaches 0.6 um further)
    cap = pcell(ly, "cmim", w="%gu" % CAP_W, l="%gu" % CAP_W)
    cva_x, cvb_x, cap_y = 1.6, 1.6 + CAP_W + 1.2 + 2.0, 1.6
    place(top, cap, cva_x, cap_y)   # XCVA: top plate VA
    place(top, cap, cvb_x, cap_y)   # XCVB: top plate VB (equal load on the pair's two gates)
    cap_top = cap_y + CAP_W + 0.6   # top edge of the Metal5 bottom plates

    # -- channel: Metal3 buses, pins at the left end (x = 0.5)
    # (drawn last, each as far right as its rightmost tap in xr_bus)
    bus = {"VSS": 41.0, "VA": 42.8, "VB": 44.6, "VBG": 46.4, "VTAP": 48.2}
    xr_bus = {net: 2.0 for net in bus}

    def tap(net, x):
        xr_bus[net] = max(xr_bus[net], x)

    # cap top plates up to their buses: TopMetal1 strip + via stack Metal3..TopMetal1
    stk_t = pcell(ly, "via_stack", b_layer="Metal3", t_layer="TopMetal1",
                  vn_columns=2, vn_rows=2, vt1_columns=1, vt1_rows=1)
    stk_5 = pcell(ly, "via_stack", b_layer="Metal3", t_layer="Metal5", vn_columns=2, vn_rows=2)
    # (TopMetal1 strip at xs, Metal5 strip at xv; the two stacks 5 um apart and away from
    # the npn's Metal4 VA drop)
    for net, xs, xv in (("VA", cva_x + 8.4, cva_x + 3.4), ("VB", cvb_x + 22.0, cvb_x + 33.0)):
        y = bus[net]
        rect_up(top, "TopMetal1", xs - 0.82, cap_y + CAP_W - 1.0, xs + 0.82, y + 0.82)
        place(top, stk_t, xs, y)
        tap(net, xs)
        # bottom plate (VSS): Metal5 strip up to the VSS bus + via stack Metal3..Metal5
        rect_up(top, "Metal5", xv - 0.5, cap_top - 1.0, xv + 0.5, bus["VSS"] + 0.31)
        place(top, stk_5, xv, bus["VSS"])
        tap("VSS", xv)

    # -- resistor blocks: bodies start at y0
    y0 = 53.0
    ring_bot = y0 - 3.4
    ring_top = y0 + LD_SEG + 2.4

    # divider: columns 0 and 32 are dummies; positions p = 0..30 in columns 1..31.
    # RDT on p = 1,3,..,13 and 17,..,29 (14), RDB on the rest (17): mirror-symmetric about p = 15,
    # so both have the same centroid (a linear gradient leaves the ratio alone).
    xd = 2.0
    div = ResRow(ly, top, xd, y0, [L_DUM_DIV] + [LD_SEG] * 31 + [L_DUM_DIV])
    t_pos = [p for p in range(31) if p % 2 == 1 and p != 15]
    b_pos = [p for p in range(31) if p not in t_pos]
    assert (N_DT, N_DB) == (14, 17), "the divider's common-centroid pattern is drawn for 14:17"
    t_cols = [p + 1 for p in t_pos]                 # VBG (bottom of p=1) ... VTAP (bottom of p=29)
    b_cols = [p + 1 for p in reversed(b_pos)]       # VTAP (bottom of p=30) ... VSS (top of p=0)
    div.chain(t_cols, "bot", "near")
    div.chain(b_cols, "bot", "far")
    # VTAP: RDT's last head and RDB's first head are neighbours at the bottom
    yb = div.yh(30, "bot")
    rect(top, "Metal1", div.xc(30) - 0.23, yb - 0.15, div.xc(31) + 0.23, yb + 0.15)
    tap("VTAP", div.drop(30, "bot", bus["VTAP"]))
    tap("VBG", div.drop(2, "bot", bus["VBG"]))      # VBG: RDT's first head
    div.stub(1, "top", ring_top + 0.5)              # RDB's last head to the VSS rail
    for i in (0, 32):                               # dummies: both heads to VSS
        div.stub(i, "bot", ring_bot + 0.5)
        div.stub(i, "top", ring_top + 0.5)

    # R2 block: D A B A B .. A B R1 D (R2a on odd columns, R2b on even, R1 at column 17)
    xr = div.x[-1] + P + 2.0
    # R1 is 4 um longer than its neighbours: 1 um more space on both sides keeps its SalBlock
    # 0.2 um clear of their contact heads (Sal.d, Sal.e)
    r2 = ResRow(ly, top, xr, y0, [L_DUM_R2] + [L2_SEG] * (2 * N_R2) + [L1, L_DUM_R2],
                gaps={17: 1.0, 18: 1.0})
    a_cols = list(range(1, 2 * N_R2, 2))            # XR2A: VBG (bottom of 1) .. VA (bottom of 15)
    b2_cols = list(range(2, 2 * N_R2 + 1, 2))       # XR2B: VBG (bottom of 2) .. VB (bottom of 16)
    r2.chain(a_cols, "bot", "near")
    r2.chain(b2_cols, "bot", "far")
    yb = r2.yh(1, "bot")
    via(top, "Via1", r2.xc(2), yb)                  # VBG: both first heads on one Metal2 pad
    wire(top, "Metal2", [(r2.xc(1), yb), (r2.xc(2), yb)], 0.3)
    tap("VBG", r2.drop(1, "bot", bus["VBG"]))
    tap("VA", r2.drop(15, "bot", bus["VA"]))        # VA: R2a's last head
    rect(top, "Metal1", r2.xc(16) - 0.23, yb - 0.15, r2.xc(17) + 0.23, yb + 0.15)
    tap("VB", r2.drop(17, "bot", bus["VB"]))        # VB: R2b's last head = R1's bottom head
    for i in (0, 18):
        r2.stub(i, "bot", ring_bot + 0.5)
        r2.stub(i, "top", ring_top + 0.5)

    # ptap ring around both resistor blocks (rppd bulk = VSS), joined on Metal1
    rx1, rx2 = xd - 0.8 - RAIL, r2.x[18] + W_RES + 0.8 + RAIL   # 0.6 um clear of EXTBlock
    ptap(ly, top, rx1, ring_bot, rx2, ring_bot + RAIL)
    ptap(ly, top, rx1, ring_top, rx2, ring_top + RAIL)
    ptap(ly, top, rx1, ring_bot + RAIL + 0.6, rx1 + RAIL, ring_top - 0.6)
    ptap(ly, top, rx2 - RAIL, ring_bot + RAIL + 0.6, rx2, ring_top - 0.6)
    for x in (rx1, rx2 - RAIL):
        rect(top, "Metal1", x + 0.08, ring_bot + 0.5, x + RAIL - 0.08, ring_top + 0.5)
    # ring to the VSS bus (left side, clear of the VBG/VTAP drops)
    xs = rx1 + 0.5
    vias(top, "Via1", xs - 0.3, ring_bot + 0.1, xs + 0.3, ring_bot + 0.9)
    wire(top, "Metal2", [(xs, ring_bot + 0.5), (xs, bus["VSS"])], 0.6)
    m2m3(top, xs, bus["VSS"])

    # -- the HBT array (MAP): 14 x 9 unit npn13G2 at the PCells' abutting pitch, dummies around,
    # a ptap ring outside them; level with the resistor ring, right of it
    check_map()
    units = unit_cells(ly)
    rows = list(reversed(MAP))                      # rows[0] is the bottom row
    ax_l, ay_b = rx2 + 3.0, ring_bot                # ring's outer corner, bottom left
    x_ve2, x_va = rx2 + 1.0, rx2 + 2.0              # Metal4 risers of VE2 and VA, left of the ring
    acx = [ax_l + RAIL + 0.5 + 3.35 + k * NPN_PX for k in range(len(rows[0]))]
    acy = [ay_b + RAIL + 0.5 + 3.33 + k * NPN_PY for k in range(len(rows))]
    ax_r = acx[-1] + 3.35 + 0.5 + RAIL
    ay_t = acy[-1] + 3.78 + 0.5 + RAIL
    x_pc = ax_r + 1.0                               # Metal4 riser of PC, right of the ring
    for k, row in enumerate(rows):
        for c, ch in enumerate(row):
            place(top, units[ch], acx[c], acy[k])
    # ptap ring (VSS), its two sides carrying a Metal2 strip that every row's emitter line meets
    ptap(ly, top, ax_l, ay_b, ax_r, ay_b + RAIL)
    ptap(ly, top, ax_l, ay_t - RAIL, ax_r, ay_t)
    ptap(ly, top, ax_l, ay_b + RAIL + 0.6, ax_l + RAIL, ay_t - RAIL - 0.6)
    ptap(ly, top, ax_r - RAIL, ay_b + RAIL + 0.6, ax_r, ay_t - RAIL - 0.6)
    for x in (ax_l, ax_r - RAIL):
        rect(top, "Metal1", x + 0.08, ay_b + 0.5, x + RAIL - 0.08, ay_t - 0.5)
        rect(top, "Metal2", x + 0.1, ay_b + 0.5, x + RAIL - 0.1, ay_t - 0.5)
        for cy in acy:
            vias(top, "Via1", x + 0.1, cy - 0.3, x + RAIL - 0.1, cy + 0.3)
    for cy in acy:                                  # emitters (and the dummies whole) on VSS
        wire(top, "Metal2", [(ax_l + 0.5, cy), (ax_r - 0.5, cy)], 0.6)
    # the array's VSS down to the bus
    wire(top, "Metal2", [(ax_l + 0.5, ay_b + 0.5), (ax_l + 0.5, bus["VSS"])], 0.6)
    m2m3(top, ax_l + 0.5, bus["VSS"])
    tap("VSS", ax_l + 0.5)
    # Metal3 tracks, one set a channel between rows (see TRK): each unit's stubs end on them
    y_va, y_ve2, y_pc = [], [], []
    for k in range(1, len(rows) - 1):
        row, cy = rows[k], acy[k]
        xs = [acx[c] + XS for c in range(len(row))]
        va = [xs[c] for c, ch in enumerate(row) if ch in "AP"]
        ve = [xs[c] for c, ch in enumerate(row) if ch == "B"]
        pc = [xs[c] for c, ch in enumerate(row) if ch == "P"]
        y = cy + TRK["VA"] - NPN_PY                 # bases of Q1 and the copies, below the row
        wire(top, "Metal3", [(x_va, y), (max(va), y)], 0.4)
        m3m4(top, x_va, y)
        y_va.append(y)
        y = cy + TRK["VE2"] - NPN_PY                # Q2's diodes, below the row
        wire(top, "Metal3", [(x_ve2, y), (max(ve), y)], 0.4)
        m3m4(top, x_ve2, y)
        y_ve2.append(y)
        y = cy + TRK["PC"]                          # the copies' collectors, above the row
        wire(top, "Metal3", [(min(pc), y), (x_pc, y)], 0.4)
        m3m4(top, x_pc, y)
        y_pc.append(y)
        # VSS shields: between PC and the next row's VE2 (VSS), between VE2 and VA (VSS2)
        for y in (cy + TRK["VSS"], cy + TRK["VSS2"] - NPN_PY):
            wire(top, "Metal3", [(ax_l + 0.5, y), (ax_r - 0.5, y)], 0.4)
            m2m3(top, ax_l + 0.5, y)
            m2m3(top, ax_r - 0.5, y)
    # VA: Metal4 riser straight down to the VA bus (the short way to R2a, CVA and the amplifier)
    wire(top, "Metal4", [(x_va, max(y_va)), (x_va, bus["VA"])], 0.6)
    m3m4(top, x_va, bus["VA"])
    tap("VA", x_va)
    # VE2 from R1's top head: Metal2 over the dummy and the resistor ring, up to the Metal4 riser
    yt = r2.yh(17, "top")
    via(top, "Via1", r2.xc(17), yt)
    wire(top, "Metal2", [(r2.xc(17), yt), (x_ve2, yt)], 0.3)
    m2m3(top, x_ve2, yt)
    m3m4(top, x_ve2, yt)
    wire(top, "Metal4", [(x_ve2, min(y_ve2)), (x_ve2, yt)], 0.6)
    # PC: Metal4 riser at the right, away from VA; its pin on the middle row's PC track at the
    # cell's right edge, toward hr_ptat
    wire(top, "Metal4", [(x_pc, min(y_pc)), (x_pc, max(y_pc))], 0.6)
    y = y_pc[len(y_pc) // 2]
    wire(top, "Metal3", [(x_pc, y), (x_pc + 2.0, y)], 0.4)
    pin(top, "Metal3", "PC", x_pc + 0.5, y - 0.4, x_pc + 2.0, y + 0.4)

    # the buses, each from its pin at the left end to its rightmost tap
    for net, y in bus.items():
        wire(top, "Metal3", [(0.5, y), (xr_bus[net], y)], 0.8)
        pin(top, "Metal3", net, 0.5, y - 0.4, 2.0, y + 0.4)
    return top
