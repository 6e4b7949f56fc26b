# Shared drawing pieces of the hand-drawn MOS leaves (layout/hr_bgamp.py, layout/hr_ea.py): a MOS
# PCell with its source, drain and gate bars, via helpers, a two-layer band router with its own
# spacing checks, and a cap_cmim with its plate tabs brought out to Metal3 pads.
import klayout.db as db

from common import layer, pcell, place, rect, wire, um

BAR = 0.4        # M1 source/drain/gate bar height
GAP_SD = 0.3     # Activ edge to S/D bar
GAP_G = 1.05     # Activ edge to poly gate bar (over the drain bar)
WT = 0.3         # M2/M3 signal width


def tbox(inst, lname):
    """Boxes (um) of a layer of the placed instance, in the top cell's coordinates."""
    ly = inst.cell.layout()
    child = ly.cell(inst.cell_index)
    r = db.Region(child.begin_shapes_rec(layer(ly, lname))).merged().transformed(inst.trans)
    return sorted([(p.bbox().left / 1000, p.bbox().bottom / 1000, p.bbox().right / 1000, p.bbox().top / 1000)
                   for p in r.each()])


def cont_row(top, x1, x2, yc):
    """A row of contacts between x1 and x2 centred on yc (0.16 squares at 0.36 pitch)."""
    n = max(1, int((x2 - x1 - 0.16) / 0.36) + 1)
    span = (n - 1) * 0.36 + 0.16
    x0 = (x1 + x2 - span) / 2
    for i in range(n):
        rect(top, "Cont", x0 + i * 0.36, yc - 0.08, x0 + i * 0.36 + 0.16, yc + 0.08)


class Mos:
    """One MOS PCell with its three M1 bars: source bar on one side,
    drain bar and the poly gate bar on the other. flip=False: drain/gate above; True: below."""

    def __init__(self, top, kind, x, y, w, l, ng, flip=False, dspan=None):
        ly = top.layout()
        self.c = pcell(ly, kind, w=f"{w:g}u", l=f"{l:g}u", ng=str(ng))
        wf = w / ng
        self.inst = place(top, self.c, x, y + wf, mirror=True) if flip else place(top, self.c, x, y)
        self.x0, self.y0, self.x1, self.y1 = tbox(self.inst, "Activ")[0]
        xs = sorted((s[0] + s[2]) / 2 for s in tbox(self.inst, "Metal1"))
        gates = tbox(self.inst, "GatPoly")
        s = -1 if flip else 1
        ya, yb = (self.y0, self.y1) if not flip else (self.y1, self.y0)   # source side, drain side
        sb = yb - s * wf - s * (GAP_SD + BAR), ya - s * GAP_SD
        self.sbar = (min(sb), max(sb))
        d_ = (yb + s * GAP_SD, yb + s * (GAP_SD + BAR))
        self.dbar = (min(d_), max(d_))
        g_ = (yb + s * GAP_G, yb + s * (GAP_G + BAR))
        self.gbar = (min(g_), max(g_))
        self.xs_s, self.xs_d = xs[0::2], xs[1::2]
        rect(top, "Metal1", self.x0, self.sbar[0], self.x1, self.sbar[1])
        dx0, dx1 = dspan if dspan else (self.x0, self.x1)      # dspan: a short drain bar
        rect(top, "Metal1", dx0, self.dbar[0], dx1, self.dbar[1])
        for xc in self.xs_s:
            rect(top, "Metal1", xc - 0.08, min(self.sbar[0], ya), xc + 0.08, max(self.sbar[1], ya))
        for xc in self.xs_d:
            rect(top, "Metal1", xc - 0.08, min(self.dbar[0], yb), xc + 0.08, max(self.dbar[1], yb))
        gx0 = min(g[0] for g in gates)
        gx1 = max(g[2] for g in gates)
        for g in gates:
            rect(top, "GatPoly", g[0], min(yb, self.gbar[0]), g[2], max(yb, self.gbar[1]))
            cont_row(top, g[0] + 0.07, g[2] - 0.07, (self.gbar[0] + self.gbar[1]) / 2)
        rect(top, "GatPoly", gx0, self.gbar[0], gx1, self.gbar[1])
        rect(top, "Metal1", min(gx0, self.x0), self.gbar[0], max(gx1, self.x1), self.gbar[1])
        self.gx0, self.gx1 = min(gx0, self.x0), max(gx1, self.x1)

    def yc(self, bar):
        b = {"s": self.sbar, "d": self.dbar, "g": self.gbar}[bar]
        return (b[0] + b[1]) / 2

    def diode(self, top, right=True):
        """Gate to drain with an M1 strap at one end of the bars."""
        x = self.x1 - 0.4 if right else self.x0
        rect(top, "Metal1", x, min(self.dbar[0], self.gbar[0]), x + 0.4, max(self.dbar[1], self.gbar[1]))

    def short(self, top):
        """A dummy: source, drain and gate bars joined by an M1 strap at both ends."""
        for x in (self.x0, self.x1 - 0.4):
            rect(top, "Metal1", x, min(self.sbar[0], self.gbar[0]), x + 0.4, max(self.sbar[1], self.gbar[1]))


def via1(top, x, y):
    rect(top, "Via1", x - 0.095, y - 0.095, x + 0.095, y + 0.095)
    rect(top, "Metal1", x - 0.145, y - 0.145, x + 0.145, y + 0.145)
    rect(top, "Metal2", x - 0.145, y - 0.145, x + 0.145, y + 0.145)


def via2(top, x, y):
    rect(top, "Via2", x - 0.095, y - 0.095, x + 0.095, y + 0.095)
    rect(top, "Metal2", x - 0.145, y - 0.145, x + 0.145, y + 0.145)
    rect(top, "Metal3", x - 0.145, y - 0.145, x + 0.145, y + 0.145)


class Router:
    """M2 verticals from pins to one M3 horizontal track per net; records the verticals so that
    two nets' M2 never come closer than the M2 space (checked in check())."""

    def __init__(self, top):
        self.top, self.v, self.t = top, [], []
        self.cell = top.name

    def drop(self, name, x, y1, y2):
        """A local M2 vertical between two via1 (not on the band)."""
        via1(self.top, x, y1)
        via1(self.top, x, y2)
        wire(self.top, "Metal2", [(x, y1), (x, y2)], WT)
        self.v.append((name, x, min(y1, y2), max(y1, y2)))

    def net(self, name, pins, ty, w=WT, x_ext=()):
        xs = list(x_ext)
        for (x, y, kind) in pins:
            if kind == "m1":
                via1(self.top, x, y)
            if kind == "m3" and abs(y - ty) > 1e-6:
                via2(self.top, x, y)
            if abs(y - ty) > 1e-6:
                wire(self.top, "Metal2", [(x, y), (x, ty)], WT)
                self.v.append((name, x, min(y, ty), max(y, ty)))
            if kind in ("m1", "m2") or abs(y - ty) > 1e-6:
                via2(self.top, x, ty)
                self.t.append((ty, x))
            xs.append(x)
        wire(self.top, "Metal3", [(min(xs), ty), (max(xs), ty)], w)
        return min(xs), max(xs)

    def check(self):
        bad = []
        for i, a in enumerate(self.v):
            for b in self.v[i + 1:]:
                if a[0] != b[0] and abs(a[1] - b[1]) < WT + 0.25 and a[2] < b[3] + 0.5 and b[2] < a[3] + 0.5:
                    bad.append((a, b))
        for a, b in bad:
            print(self.cell, ": M2 conflict", a, b)
        for i, a in enumerate(self.t):              # two vias on one track that would merge (V2.a)
            for b in self.t[i + 1:]:
                if a[0] == b[0] and 1e-6 < abs(a[1] - b[1]) < 0.5:
                    print(self.cell, ": Via2 merge on a track", a, b)
                    bad.append((a, b))
        return bad


def vstack(top, t_layer, x, y):
    """The kit's via_stack from Metal3 up to t_layer, centred at (x, y)."""
    c = top.layout().create_cell("via_stack", "SG13_dev", {"b_layer": "Metal3", "t_layer": t_layer,
                                                           "vn_columns": 2, "vn_rows": 2,
                                                           "vt1_columns": 1, "vt1_rows": 1})
    place(top, c, x, y)


def cap_terms(top, x, y, w, l, yb, yt, top_left=False):
    """A cap_cmim with its corner at (x, y); bottom plate (Metal5 tab) and top plate (TopMetal1
    tab) brought out at heights yb / yt above the corner to M3 pads; top_left puts the top-plate
    tab on the left (the mirror image). Returns the pad centres ((xb, yb), (xt, yt))."""
    place(top, pcell(top.layout(), "cmim", w=f"{w:g}u", l=f"{l:g}u"), x, y)
    lyr = top.layout()
    m5, tm1 = lyr.layer(67, 0), lyr.layer(126, 0)
    if not top_left:
        xb, xt = x - 2.2, x + w + 2.9
        top.shapes(m5).insert(db.Box(um(x - 2.8), um(y + yb - 0.6), um(x), um(y + yb + 0.6)))
        top.shapes(tm1).insert(db.Box(um(x + w - 1.0), um(y + yt - 0.82), um(xt + 0.82), um(y + yt + 0.82)))
    else:
        xb, xt = x + w + 2.2, x - 2.9
        top.shapes(m5).insert(db.Box(um(x + w), um(y + yb - 0.6), um(x + w + 2.8), um(y + yb + 0.6)))
        top.shapes(tm1).insert(db.Box(um(xt - 0.82), um(y + yt - 0.82), um(x + 1.0), um(y + yt + 0.82)))
    vstack(top, "Metal5", xb, y + yb)
    vstack(top, "TopMetal1", xt, y + yt)
    return (xb, y + yb), (xt, y + yt)


def via12(top, x, y):
    """Via1 and Via2 stacked at (x, y): Metal1 up to Metal3, its Metal2 landing long enough for
    M2's minimum area (M2.d)."""
    via1(top, x, y)
    via2(top, x, y)
    rect(top, "Metal2", x - 0.145, y - 0.26, x + 0.145, y + 0.26)


def m2_up(top, x, y1, y2):
    """A Metal2 vertical from a via1 on Metal1 at y1 to a via2 onto Metal3 at y2 (no Metal1 at y2)."""
    via1(top, x, y1)
    via2(top, x, y2)
    wire(top, "Metal2", [(x, y1), (x, y2)], WT)
