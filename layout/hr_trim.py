# hr_trim drawn: 5-bit rppd trim string, 32-tap binary NMOS switch tree, T/TB gate RC filters.
# Schematic: cells/hr_trim.spice (tools/gen_hr_trim.py). Kit PCells of SG13_dev only, hand
# placement and short hand routes; every device is its own PCell instance as in the schematic.
#
# Floorplan (x to the right, y up):
#   top:    the string: 31 segments in one row, all rppd l = 10 um unrotated (same orientation,
#           same length, so the heads' share is equal in every segment), joined as a serpentine
#           by Metal1 at the heads; one dummy segment at each end, tied to VSS at both heads.
#           Right of the row: the four long bottom bodies (also unrotated, same poly direction
#           as the segments, since R(tap->VSS) is mostly these bodies).
#   middle: VSS rail with substrate taps, then the switch tree: level 1 under the taps (each
#           tap drops on Metal2 straight down the gap beside its junction to its switch), level j
#           under the nodes of level j-1; Metal3 gate buses (two a level) under each level.
#   bottom: VSS rail, then the 20 filter rppd (rotated, 98 um long) as 10 serpentine pairs, with
#           the 10 cap_cmim over them (one Metal5 VSS sheet as bottom plate); a Metal2 channel
#           at the left joins each bus to its filter node and its cap's top plate.
# Ports: TOP (Metal2, top edge), SENSE (Metal3, right edge), VSS (Metal1, left edge),
# T0..T4 / TB0..TB4 (Metal3, left edge).
import klayout.db as db

from common import LAYERS, box, pcell, place, pin, shapes_um, um
from common import rect as _rect

# --- device sizes, named as in cells/hr_trim.spice ---
SEG_W = [2.57, 2.605, 2.64, 2.68, 2.715, 2.755, 2.795, 2.83, 2.87, 2.91, 2.955, 2.995, 3.035,
         3.08, 3.125, 3.165, 3.21, 3.255, 3.3, 3.35, 3.395, 3.445, 3.49, 3.54, 3.59, 3.64, 3.69,
         3.745, 3.795, 3.85, 3.905]          # XRS0..XRS30 widths (um): set dR_k at equal head share
SEG_L = 10.0                                 # XRS* length: the same in every segment (ratio law)
DUM_W = (SEG_W[0], SEG_W[-1])                # end dummies: as wide as their neighbours, same l
RB_W, RB_L = 1.0, 47.12                      # XRB0..XRB3: long bottom bodies (heads < 1 %, D7)
RF_W, RF_L = 0.5, 98.0                       # XRF*_1/_2: 50 kohm halves of the gate filters
CF_W = 15.0                                  # XCF*: cap_cmim 15 x 15 um, 0.34 pF
SW_W, SW_L = 1.0, 1.0                        # XS*: sg13_hv_nmos switches

# --- placement constants (um) ---
GAP = 1.0          # poly-to-poly gap between string segments (SalBlock/EXTBlock spacing + a tap line)
X0 = 11.0          # left edge of the left dummy and of the filter rows
YS = 0.0           # bottom of the string bodies
LP = 3.5 + SW_W    # pitch of the tree levels: gate contact and two buses under each row
RF_PITCH = 1.5     # filter row pitch
CAP_PITCH = 17.0   # cap column pitch (TopMetal1 space 1.64 um)
CH_X = [8.4 - 0.8 * i for i in range(10)]   # Metal2 channel lines, one per gate signal

# rppd head Metal1 (from the PCell): 0.13..0.43 um beyond the body, 0.02 um in from the sides
HEAD_LO, HEAD_HI = 0.13, 0.43


# layers that common.LAYERS does not name (sg13g2.lyp)
MORE = {"Metal5": (67, 0), "TopMetal1": (126, 0)}


def rect(top, lname, x1, y1, x2, y2):
    """common.rect on the 5 nm grid, with the upper metals of the cap connections as well."""
    x1, y1, x2, y2 = (round(v / 0.005) * 0.005 for v in (x1, y1, x2, y2))
    if lname in LAYERS:
        return _rect(top, lname, x1, y1, x2, y2)
    ly = top.layout()
    top.shapes(ly.layer(*MORE[lname])).insert(box(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))


def via(top, n, x, y, pad=0.4):
    """Via n (1: M1-M2, 2: M2-M3, 3: M3-M4) 0.19 um square at (x, y) with pads on both metals."""
    lo, hi = ("Metal%d" % n), ("Metal%d" % (n + 1))
    vl = {1: (19, 0), 2: (29, 0), 3: (49, 0)}[n]
    ly = top.layout()
    x, y = round(x / 0.005) * 0.005, round(y / 0.005) * 0.005
    top.shapes(ly.layer(*vl)).insert(db.Box(um(x - 0.095), um(y - 0.095), um(x + 0.095), um(y + 0.095)))
    pl = 0.3 if n == 1 else pad
    rect(top, lo, x - pl / 2, y - pl / 2, x + pl / 2, y + pl / 2)
    rect(top, hi, x - pad / 2, y - pad / 2, x + pad / 2, y + pad / 2)


def vline(top, lname, x, y1, y2, w=0.3):
    rect(top, lname, x - w / 2, min(y1, y2) - w / 2, x + w / 2, max(y1, y2) + w / 2)


def hline(top, lname, y, x1, x2, w=0.3):
    rect(top, lname, min(x1, x2) - w / 2, y - w / 2, max(x1, x2) + w / 2, y + w / 2)


def draw(ly):
    top = ly.create_cell("hr_trim")
    ptap = pcell(ly, "ptap1", w="1u", l="1u")
    nsw = pcell(ly, "nmosHV", w="%gu" % SW_W, l="%gu" % SW_L, ng="1")
    # the switch's terminals, read from its PCell: S/D Metal1 strips, gate poly, active
    sd = sorted(shapes_um(nsw, "Metal1"))
    sdl, sdr = (sd[0][0] + sd[0][2]) / 2, (sd[-1][0] + sd[-1][2]) / 2   # S/D centres
    gp = shapes_um(nsw, "GatPoly")[0]
    act_w = shapes_um(nsw, "Activ")[0][2]
    ym = SW_W / 2                                                     # mid-active height

    def rppd(w, l):
        return pcell(ly, "rppd", w="%gu" % w, l="%gu" % l, b="0")

    def taps(y, x1, x2, step=10.0):
        """Substrate ties (ptap1, VSS) along a Metal1 rail centred at y from x1 to x2."""
        rect(top, "Metal1", x1, y - 0.5, x2, y + 0.5)
        x = x1 + 0.5
        while x + 1.0 <= x2:
            place(top, ptap, x, y - 0.5)
            x += step

    # ------------------------------------------------------------------ string row
    ytop = YS + SEG_L
    yb_head = YS - (HEAD_LO + HEAD_HI) / 2     # centre of the bottom heads' Metal1
    yt_head = ytop + (HEAD_LO + HEAD_HI) / 2   # centre of the top heads' Metal1
    xs = []                                    # left x of each row element: dummyL, seg0..30, dummyR
    widths = [DUM_W[0]] + SEG_W + [DUM_W[1]]
    x = X0
    for w in widths:
        xs.append(x)
        x += w + GAP
    for i, w in enumerate(widths):
        place(top, rppd(w, SEG_L), xs[i], YS)
    seg_x = xs[1:32]
    seg_w = SEG_W
    # tap k's Metal2 line runs down the gap left of segment k (k = 0..30); tap 31 right of seg 30
    tapx = [seg_x[k] - GAP / 2 for k in range(31)] + [seg_x[30] + seg_w[30] + GAP / 2]
    tap_y = {}
    # serpentine: even segment k has tap k at its bottom head, tap k+1 at its top head
    for k in range(1, 31):
        yh = yt_head if k % 2 else yb_head
        hline(top, "Metal1", yh, seg_x[k - 1] + seg_w[k - 1] - 0.1, seg_x[k] + 0.1)
        tap_y[k] = yh
    # tap 0 (TOP) at seg 0's bottom head, tap 31 at seg 30's top head: stubs into the outer gaps
    hline(top, "Metal1", yb_head, tapx[0] - 0.05, seg_x[0] + 0.1)
    tap_y[0] = yb_head
    hline(top, "Metal1", yt_head, seg_x[30] + seg_w[30] - 0.1, tapx[31] + 0.05)
    tap_y[31] = yt_head
    for k in range(32):
        via(top, 1, tapx[k], tap_y[k])

    # bottom bodies, right of the right dummy: order dummyR, XRB3, XRB2, XRB1, XRB0
    rb_x0 = xs[32] + DUM_W[1] + GAP
    rb_x = {3: rb_x0, 2: rb_x0 + (RB_W + GAP), 1: rb_x0 + 2 * (RB_W + GAP), 0: rb_x0 + 3 * (RB_W + GAP)}
    rb_y = ytop - RB_L
    for b in range(4):
        place(top, rppd(RB_W, RB_L), rb_x[b], rb_y)
    ybb_head = rb_y - (HEAD_LO + HEAD_HI) / 2
    hline(top, "Metal1", ybb_head, rb_x[3] + RB_W - 0.1, rb_x[2] + 0.1)   # rb3
    hline(top, "Metal1", yt_head, rb_x[2] + RB_W - 0.1, rb_x[1] + 0.1)    # rb2
    hline(top, "Metal1", ybb_head, rb_x[1] + RB_W - 0.1, rb_x[0] + 0.1)   # rb1
    # tp31 -> XRB0 top head on Metal2, 1 um above the row's top heads (clear of the VSS drop)
    via(top, 1, rb_x[0] + RB_W / 2, yt_head)
    y_hi = yt_head + 1.0
    vline(top, "Metal2", tapx[31], yt_head, y_hi)
    hline(top, "Metal2", y_hi, tapx[31], rb_x[0] + RB_W / 2)
    vline(top, "Metal2", rb_x[0] + RB_W / 2, y_hi, yt_head)
    # XRB3 top head (VSS) joined to the right dummy's top head
    hline(top, "Metal1", yt_head, xs[32] + DUM_W[1] - 0.1, rb_x[3] + 0.1)

    # ------------------------------------------------------------------ VSS rail 1 (under the row)
    y_r1 = YS - 2.0
    x_join = 9.5
    x_r1_end = xs[32] + DUM_W[1] + GAP / 2 + 0.3
    taps(y_r1, x_join - 0.3, x_r1_end)
    # dummies: bottom heads straight down to the rail
    for i in (0, 32):
        vline(top, "Metal1", xs[i] + widths[i] / 2, yb_head, y_r1, w=0.6)
    # left dummy top head: Metal1 down its outer side
    hline(top, "Metal1", yt_head, xs[0] - 0.8, xs[0] + 0.1)
    vline(top, "Metal1", xs[0] - 0.8, yt_head, y_r1, w=0.4)
    # right dummy top head / XRB3 top: Metal2 down the gap between them to the rail
    xg = xs[32] + DUM_W[1] + GAP / 2
    via(top, 1, xg, yt_head)
    vline(top, "Metal2", xg, yt_head, y_r1)
    via(top, 1, xg, y_r1)

    # TOP: Metal2 from tap 0 up to the top edge (port) and down to its switch
    y_top_pin = ytop + 1.2
    vline(top, "Metal2", tapx[0], tap_y[0], y_top_pin)
    pin(top, "Metal2", "TOP", tapx[0] - 0.2, y_top_pin - 0.4, tapx[0] + 0.2, y_top_pin + 0.2)

    # ------------------------------------------------------------------ switch tree
    A = [None] + [YS - 5.0 - (j - 1) * LP for j in range(1, 6)]   # active bottom of level j
    bus_y = {}                                                    # (level, polarity) -> y
    for j in range(1, 6):
        bus_y[(j, "tb")] = A[j] - 1.3
        bus_y[(j, "t")] = A[j] - 2.1
    inx = {1: tapx}                                               # input x of each level's switches
    node_x = {}
    xmin, xmax = 1e9, -1e9
    for j in range(1, 6):
        xin = inx[j]
        n = len(xin)
        outs = []
        for i in range(n):
            # even switch: input on its left S/D, odd: on its right; outputs face each other
            dx = xin[i] - sdl if i % 2 == 0 else xin[i] - sdr
            place(top, nsw, dx, A[j])
            xmin, xmax = min(xmin, dx), max(xmax, dx + act_w)
            # input: Metal2 from above lands on the outer S/D
            yin = A[j] + ym
            via(top, 1, xin[i], yin)
            if j == 1:
                vline(top, "Metal2", xin[i], tap_y[i], yin)
            else:
                vline(top, "Metal2", xin[i], A[j - 1] + ym, yin)
            # gate: poly extended down to a contact, Metal1 pad, Metal2 stub to its bus
            gx, gy = dx + (gp[0] + gp[2]) / 2, A[j] - 0.42              # Cont 0.18 um off Activ
            rect(top, "GatPoly", dx + gp[0], A[j] - 0.57, dx + gp[2], A[j] + gp[1])
            rect(top, "Cont", gx - 0.08, gy - 0.08, gx + 0.08, gy + 0.08)
            via(top, 1, gx, gy)
            by = bus_y[(j, "tb" if i % 2 == 0 else "t")]
            vline(top, "Metal2", gx, gy, by)
            via(top, 2, gx, by)
            outs.append(dx + sdr if i % 2 == 0 else dx + sdl)
        # outputs of each pair joined on Metal1 at mid-active height; the node drops from the middle
        nxt = []
        for m in range(n // 2):
            xa, xb = outs[2 * m], outs[2 * m + 1]
            hline(top, "Metal1", A[j] + ym, xa, xb)
            xm = round((xa + xb) / 2 / 0.005) * 0.005
            via(top, 1, xm, A[j] + ym)
            nxt.append(xm)
        node_x[j] = nxt
        if j < 5:
            inx[j + 1] = nxt
    # thick-oxide marker over the whole tree (gate contacts included), one shape
    rect(top, "ThickGateOx", xmin - 0.5, A[5] - 0.8, xmax + 0.5, A[1] + SW_W + 0.52)

    # SENSE: from the level-5 node down, then on Metal3 to the right edge, 1.3 um clear of the
    # level-5 gate bus (at 0.5 um it coupled 5.8 fF of ft4 into SENSE)
    xr = rb_x[0] + RB_W + 1.0
    y_sense = A[5] - 3.6
    xs5 = node_x[5][0]
    vline(top, "Metal2", xs5, A[5] + ym, y_sense)
    via(top, 2, xs5, y_sense)
    hline(top, "Metal3", y_sense, xs5, xr - 0.2, w=0.4)
    pin(top, "Metal3", "SENSE", xr - 0.6, y_sense - 0.2, xr, y_sense + 0.2)
    # VSS shield on Metal3 between SENSE and the level-5 gate bus over their parallel run (D2: the
    # gate lines carry the level shifters' supply RF, filtered only 21x at 100 MHz)
    y_sh = A[5] - 2.85
    hline(top, "Metal3", y_sh, xs5 - 1.0, xr - 0.8)
    x_sh = X0 + RF_L - 4.0
    via(top, 2, x_sh, y_sh)
    via(top, 1, x_sh, y_sh)
    vline(top, "Metal1", x_sh, y_sh, A[5] - 4.6)

    # ------------------------------------------------------------------ VSS rail 2 (under the tree)
    y_r2 = A[5] - 4.6
    x_r2_end = X0 + RF_L + 3.0
    taps(y_r2, 0.0, max(x_r2_end, xmax + 0.5))          # ties under the whole tree (LU.b)
    vline(top, "Metal1", x_join, y_r1, y_r2, w=0.6)           # joins rail 1 to rail 2
    pin(top, "Metal1", "VSS", 0.0, y_r2 - 0.5, 0.6, y_r2 + 0.5)

    # ------------------------------------------------------------------ gate filters
    sigs = []
    for b in range(5):
        sigs += [("TB%d" % b, b + 1, "tb"), ("T%d" % b, b + 1, "t")]
    y_trA = [y_r2 - 1.3 - 0.8 * c for c in range(5)]           # Metal4 tracks of cap row A
    capA_top = y_trA[-1] - 0.9 - 0.6 - 0.6                     # MIM top of row A
    capA_y = capA_top - CF_W
    capB_top = capA_y - 2.0
    capB_y = capB_top - CF_W
    y_trB = [capB_y - 2.2 - 0.8 * c for c in range(5)]          # Metal4 tracks of cap row B
    yf0 = capA_top - 0.5                                        # top filter row (poly bottom)
    ch_bot = y_trB[-1]
    rf = rppd(RF_W, RF_L)
    cap = pcell(ly, "cmim", w="%gu" % CF_W, l="%gu" % CF_W)
    tm_via = pcell(ly, "via_stack", b_layer="Metal4", t_layer="TopMetal1")
    for p, (name, lev, pol) in enumerate(sigs):
        xc = CH_X[p]
        # pair p: row 2p = second half (f at left, m at right), row 2p+1 = first half (T at left)
        y2 = yf0 - 2 * p * RF_PITCH
        y1 = y2 - RF_PITCH
        for yy in (y1, y2):
            place(top, rf, X0 + RF_L, yy, rot=90)
        xl = X0 - (HEAD_LO + HEAD_HI) / 2
        xrr = X0 + RF_L + (HEAD_LO + HEAD_HI) / 2
        vline(top, "Metal1", xrr, y1 + RF_W / 2, y2 + RF_W / 2)   # m: the two right heads
        # filtered node f: head -> Metal3 -> channel line (Metal2) -> gate bus (Metal3)
        yfn = y2 + RF_W / 2
        via(top, 1, xl, yfn)
        via(top, 2, xl, yfn)
        hline(top, "Metal3", yfn, xc, xl)
        via(top, 2, xc, yfn)
        by = bus_y[(lev, pol)]
        vline(top, "Metal2", xc, by, ch_bot)
        via(top, 2, xc, by)
        hline(top, "Metal3", by, xc, xmax + 0.3, w=0.4)
        # T/TB input: left head of the first half, Metal3 to the left edge (port)
        yt = y1 + RF_W / 2
        via(top, 1, xl, yt)
        via(top, 2, xl, yt)
        hline(top, "Metal3", yt, 0.2, xl)
        pin(top, "Metal3", name, 0.0, yt - 0.15, 0.4, yt + 0.15)
        # cap p: row A for p < 5, row B for p >= 5; top plate through its own TopMetal1 tab and
        # via stack to a Metal4 track, which lands on channel line p
        c = p % 5
        cx = X0 + c * CAP_PITCH
        if p < 5:
            cy = capA_y
            ty = y_trA[c]
            rect(top, "TopMetal1", cx, cy + CF_W, cx + 1.64, ty)
        else:
            cy = capB_y
            ty = y_trB[c]
            rect(top, "TopMetal1", cx, ty, cx + 1.64, cy)
        place(top, cap, cx, cy)
        place(top, tm_via, cx + 0.82, ty)
        hline(top, "Metal4", ty, xc, cx + 0.82, w=0.4)
        via(top, 3, xc, ty)
        via(top, 2, xc, ty)
    # bottom plates: one Metal5 VSS sheet under both cap rows, tied down to rail 2 at its right end
    sx2 = X0 + 4 * CAP_PITCH + CF_W + 0.6
    rect(top, "Metal5", X0 - 0.6, capB_y - 0.6, sx2, capA_top + 0.6)
    xv = x_r2_end - 1.0
    rect(top, "Metal5", sx2 - 1.0, capA_top, xv + 0.6, y_r2 + 0.5)
    place(top, pcell(ly, "via_stack", b_layer="Metal1", t_layer="Metal5"), xv, y_r2)
    return top
