# hr_bgamp -- drawing of the bandgap loop's two-stage Miller amplifier (cells/hr_bgamp.spice).
#
# Floor plan, bottom to top (um):
#   RB: ten straight 113u rppd segments, turned horizontal along the bottom, joined by M1 at
#       their heads; substrate (bn = VSS) taps below and above.
#   NMOS: M3/M4/M3C column (halves, common centroid, dummies at both ends) on the left, M6 and
#       the MB/MBI/MBP bias mirror beside it; the M3 signal band (one horizontal track a net)
#       above M6, with the bypass caps CNP, CP7, CNB over the band (their bottom plates are
#       VDD/VSS, a quiet shield over the tracks).
#   TAIL well: pair M1/M2 as ABBA halves (drain in each half's centre, sources on top), one
#       n-well tied to TAIL through an ntap1 at its left end.
#   VDD well: M7 (ng=17), then MPB/SNP/MPT/MP7D flipped (sources up to the VDD ntap rail, but
#       SNP's, which is NP); MPT has its drain finger in the centre. MPB's gate (NP) and MPT's
#       (NPF) are apart: SNP sits between them, its drain strapped to MPT's gate bar.
#   CC at the right, apart from the input tracks (its bottom plate is OUT).
#   Start-up aids (H4): SP7 and MP7X at the right end of the VDD-well row (SP7's drain dropped onto
#       M7's gate bar, P7); MNS right of the pair above CNB, with its own substrate tap row, NP and
#       VSS down to their band tracks; ports KON (MNS's gate) and KONB (SP7's gate) on Metal2.
#   Above the VDD well (F1, F2): RNP, sixteen straight 96u rppd segments on the VDD well carried
#       up under them (body VDD), its two free heads at the left (NPF on the lowest row, NP on the highest); CP7 (51u) and CNPF (42u) over RNP
#       and the VDD well, bottom plates VDD (joined on Metal5), top plates P7 and NPF. NPF runs
#       on its own Metal3 line under CP7's VDD plate, from RNP to MPT's gate and CNPF; it meets
#       no diode net, OUT or VBG on the way.
#   P7 (F2): M7's gate bar holds P7 in the VDD well; MP7D and CP7 drop onto it; P7 leaves for the
#       M3C drains by one Metal2 vertical right of the pair (away from OUT's and KICK's) and its
#       band track lies between NP and a VDD track that shields it from OUT.
# Routing: M1 inside a device (a source bar, a drain bar and a poly gate bar for each), M2
# vertical only, M3 horizontal only, so that crossings of different nets never touch.
import klayout.db as db

from mos import Mos, Router, cap_terms, cont_row, m2_up, tbox, via1, via12, via2, vstack  # noqa: F401
from common import box, layer, pcell, place, rect, wire, pin, shapes_um, um

# --- device sizes, named as in the schematic (cells/hr_bgamp.spice and the LVS copy) ---
RB_SEG_L, RB_W, RB_NSEG = 113.0, 0.5, 10        # RB = 10 x 113u = 1130u, w 0.5u
MB = dict(w=20.0, l=2.0, ng=2)
MBI = dict(w=40.0, l=2.0, ng=4)
MBP = dict(w=20.0, l=2.0, ng=2)
MPB = dict(w=8.0, l=4.0, ng=2)
MPT = dict(w=8.0, l=4.0, ng=2)                 # centre finger = drain (ad 1.52p, small C_T)
M12_HALF = dict(w=16.0, l=8.0, ng=2)           # M1, M2: two halves each of 32u/8u ng=4
M34_HALF = dict(w=2.0, l=16.0, ng=1)           # M3, M4, M3C: two halves each of 4u/16u
M6 = dict(w=19.0, l=16.0, ng=2)
MP7D = dict(w=2.0, l=4.0, ng=1)
M7 = dict(w=34.0, l=4.0, ng=17)
CC = dict(w=18.0, l=18.0)
CBYP = dict(w=15.0, l=15.0)                    # CNP, CNB
CP7 = dict(w=51.0, l=51.0)                     # XCP7 (F2: 3.9 pF)
CNPF = dict(w=42.0, l=42.0)                    # XCNPF (F1)
SNP = dict(w=1.0, l=1.0, ng=1)                 # XSNP: RNP's bypass (gate BYPB)
RNP_SEG_L, RNP_NSEG = 96.0, 16                 # XRNP1..16, w 0.5u
MNS = dict(w=0.5, l=20.0, ng=1)                # XMNS: tail pre-bias sink on NP (gate KON)
SP7 = dict(w=2.0, l=1.0, ng=1)                 # XSP7: switch of the P7 start-up diode (gate KONB)
MP7X = dict(w=8.0, l=4.0, ng=2)                # XMP7X: P7 start-up diode, 4x MP7D

# --- drawing constants (BAR, GAP_SD, GAP_G, WT: layout/mos.py) ---
from mos import BAR, GAP_SD, GAP_G, WT  # noqa: E402,F401
TRK = 0.9        # pitch of the M3 signal band


def draw(ly):
    top = ly.create_cell("hr_bgamp")
    R = Router(top)

    # ------------------------------------------------------------------ RB and substrate taps
    # ten segments turned horizontal (rot 90: local (px, py) -> (XR - py, y + px)), 1.5 um pitch
    XR, YR, PR = 115.0, 2.5, 1.5
    rppd = pcell(ly, "rppd", w=f"{RB_W:g}u", l=f"{RB_SEG_L:g}u", b="0")
    heads = []
    for i in range(RB_NSEG):
        y = YR + i * PR
        place(top, rppd, XR, y, rot=90)
        heads.append(((XR + 0.13, XR + 0.43), (XR - RB_SEG_L - 0.43, XR - RB_SEG_L - 0.13), y))
    # series joints: 0-1 left, 1-2 right, ...; segment 0 right = OUT, segment 9 right = NB
    for i in range(RB_NSEG - 1):
        hx = heads[i][1] if i % 2 == 0 else heads[i][0]
        rect(top, "Metal1", hx[0], heads[i][2] + 0.02, hx[1], heads[i + 1][2] + 0.48)
    rb_out = heads[0][0]
    rb_nb = heads[RB_NSEG - 1][0]
    rect(top, "Metal1", rb_out[0], YR + 0.02, XR + 2.6, YR + 0.48)                       # OUT end stub
    rect(top, "Metal1", rb_nb[0], heads[-1][2] + 0.02, XR + 1.4, heads[-1][2] + 0.48)    # NB end stub
    # substrate taps below and above the resistor (its bn and the NMOS bulks are VSS)
    pt = pcell(ly, "ptap1", w="114u", l="0.6u")
    place(top, pt, 1.0, 0.0)
    place(top, pt, 1.0, 18.0)
    rect(top, "Metal1", 0.0, 0.17, 0.4, 18.43)                 # joins the two tap rows at the left
    rect(top, "Metal1", 0.0, 0.17, 1.3, 0.43)
    rect(top, "Metal1", 0.0, 18.17, 1.3, 18.43)

    # ------------------------------------------------------------------ NMOS region
    YN = 21.5
    # M3/M4/M3C column, bottom to top: dummy, M3C, M3, M4, M4, M3, M3C, dummy (common centroid;
    # M3/M4 in the centre, where their gradient error is smallest)
    order = ["DUM", "M3C", "M3", "M4", "M4", "M3", "M3C", "DUM"]
    col = []
    XS = 3.0
    for k, name in enumerate(order):
        m = Mos(top, "nmosHV", XS, YN + k * 4.6, **M34_HALF)
        col.append((name, m))
    xl = XS - 1.0          # VSS strap left of the column (sources, dummies)
    xk = None
    for name, m in col:
        rect(top, "Metal1", xl, m.sbar[0], m.x0, m.sbar[1])
        if name == "DUM":
            rect(top, "Metal1", xl, m.dbar[0], m.x0, m.dbar[1])
            rect(top, "Metal1", xl, m.gbar[0], m.x0, m.gbar[1])
        else:
            xk = m.gx1 + 0.4
            rect(top, "Metal1", m.gx1, m.gbar[0], xk + 0.4, m.gbar[1])      # gate to KICK strap
        if name == "M3":
            rect(top, "Metal1", m.x1, m.dbar[0], xk + 0.4, m.dbar[1])       # diode: drain to KICK strap
    rect(top, "Metal1", xl, 18.17, xl + 0.4, col[-1][1].gbar[1])             # VSS strap, down to the taps
    ptc = pcell(ly, "ptap1", w="0.6u", l=f"{col[-1][1].gbar[1] - 19.2:.2f}u")  # latch-up: taps along the column
    place(top, ptc, xl - 0.1, 19.2)
    kick_y0, kick_y1 = col[1][1].gbar[0], col[-2][1].gbar[1]
    rect(top, "Metal1", xk, kick_y0, xk + 0.4, kick_y1)                      # KICK strap
    x_n1c = XS + 5.0       # N1: M4 drains
    x_p7c = XS + 10.0      # P7: M3C drains
    n1_pins = [(x_n1c, m.yc("d"), "m1") for n, m in col if n == "M4"]
    p7_pins = [(x_p7c, m.yc("d"), "m1") for n, m in col if n == "M3C"]
    kick_pins = [(xk + 0.2, col[4][1].yc("g"), "m1")]

    # M6: next to the column
    m6 = Mos(top, "nmosHV", 22.0, YN, **M6)
    # bias mirror MBP | MB | MBI, gates joined on one M1 bar (NB)
    mbp = Mos(top, "nmosHV", m6.x1 + 2.5, YN, **MBP)
    mb = Mos(top, "nmosHV", mbp.x1 + 1.5, YN, **MB)
    mbi = Mos(top, "nmosHV", mb.x1 + 1.5, YN, **MBI)
    rect(top, "Metal1", mbp.gx0, mbp.gbar[0], mbi.gx1, mbp.gbar[1])
    mb.diode(top, right=True)
    # sources to the tap row below
    for m in (m6, mbp, mb, mbi):
        rect(top, "Metal1", m.x0, 18.17, m.x0 + 0.4, m.sbar[1])
        rect(top, "Metal1", m.x1 - 0.4, 18.17, m.x1, m.sbar[1])
    # one thick-oxide marker over the whole NMOS region (no gaps under TGO spacing)
    rect(top, "ThickGateOx", XS - 0.5, YN - 0.6, mbi.x1 + 0.5, col[-1][1].y1 + 0.6)

    # ------------------------------------------------------------------ caps over the band
    # band: y 34 .. 34 + 11 x 0.9, one track a net
    YB = 34.0
    # P7 between NP and a VDD track, which shields it from OUT (F2)
    tracks = ["INN", "INP", "KICK", "N1", "OUT", "VDD", "P7", "NP", "NB", "IBN", "VSS"]
    ty = {n: YB + i * TRK for i, n in enumerate(tracks)}
    YC = 40.5
    # tabs: bottom plate high, top plate low, so that neighbours' tabs never face each other
    cnp_b, cnp_t = cap_terms(top, 26.0, YC, CBYP["w"], CBYP["l"], 13.0, 5.0)
    cnb_b, cnb_t = cap_terms(top, 68.0, YC, CBYP["w"], CBYP["l"], 13.0, 5.0)
    # CC at the right, its terminals straight on the N1 and OUT tracks
    XCC = 116.0 - CC["w"]   # right edge (and N1's tab) where the 26u CC had it: the OUT track ends left of it
    cc_b, cc_t = cap_terms(top, XCC, 22.0, CC["w"], CC["l"], ty["OUT"] - 22.0, ty["OUT"] - 22.0)

    # ------------------------------------------------------------------ TAIL well: the pair
    YP = 59.5
    XP = 5.0
    units = []
    x = XP
    for name in ["M1", "M2", "M2", "M1"]:       # ABBA: common centroid on one row
        m = Mos(top, "pmosHV", x, YP, flip=True, **M12_HALF)
        units.append((name, m))
        x = m.x1 + 1.2
    pair_x1 = units[-1][1].x1
    # sources (TAIL) on one bar over the row, the ntap1 of the well at the left end
    sb = units[0][1].sbar
    rect(top, "Metal1", units[0][1].x0, sb[0], pair_x1, sb[1])
    # TAIL ntap1 (1 um wide) turned along the row over the source bar: every pair finger within
    # 20 um of a well tie (LU.a), the well tied to TAIL along its whole length
    ynt = sb[1] + 0.4
    lnt = pair_x1 - XP - 1.0
    ntt = pcell(ly, "ntap1", w="1u", l=f"{lnt:.2f}u")
    place(top, ntt, XP + 0.5 + lnt, ynt, rot=90)
    rect(top, "Metal1", XP + 1.0, sb[0], pair_x1 - 1.0, ynt + 0.5)
    ytw = ynt + 1.0 + 0.62                                                    # top of the TAIL well
    rect(top, "NWell", XP - 0.62, YP - 0.62, pair_x1 + 0.62, ytw)           # the pair's one well
    rect(top, "ThickGateOx", XP - 0.62, YP - 0.62, pair_x1 + 0.62, ytw)
    rect(top, "pSD", XP - 0.18, YP - 0.4, pair_x1 + 0.18, YP + 8.4)
    # drains and gates: M1 halves (KICK, INN) at the ends, M2 halves (N1, INP) in the middle
    pin_x = {"M1": [], "M2": []}
    for i, (name, m) in enumerate(units):
        pin_x[name].append(m)
    inn_pins = [(m.x0 + 2.0, m.yc("g"), "m1") for m in pin_x["M1"]]
    kick_pins += [(m.x0 + 4.0, m.yc("d"), "m1") for m in pin_x["M1"]]
    inp_pins = [(m.x0 + 6.0, m.yc("g"), "m1") for m in pin_x["M2"]]
    n1_pins += [(m.x0 + 8.0, m.yc("d"), "m1") for m in pin_x["M2"]]

    # ------------------------------------------------------------------ VDD well
    YM = 73.5
    m7 = Mos(top, "pmosHV", XP, YM, **M7)
    YT = YM + 5.3
    mpb = Mos(top, "pmosHV", XP, YT, flip=True, **MPB)
    snp = Mos(top, "pmosHV", mpb.x1 + 1.5, YT, flip=True, **SNP)
    mpt = Mos(top, "pmosHV", snp.x1 + 1.6, YT, flip=True, **MPT)
    mp7d = Mos(top, "pmosHV", mpt.x1 + 1.5, YT, flip=True, **MP7D)
    # start-up aids (H4), right of CP7's top-plate stack: SP7 (drain P7, source P7X), MP7X (diode)
    sp7 = Mos(top, "pmosHV", 65.5, YT, flip=True, **SP7)
    mp7x = Mos(top, "pmosHV", sp7.x1 + 1.6, YT, flip=True, **MP7X)
    mpb.diode(top, right=False)
    mp7d.diode(top, right=True)
    mp7x.diode(top, right=True)
    # P7X: SP7's source bar (top) down a Metal1 strap in the gap onto MP7X's drain bar
    xg = sp7.x1 + 0.6
    rect(top, "Metal1", sp7.x0, sp7.sbar[0], xg + 0.2, sp7.sbar[1])
    rect(top, "Metal1", xg - 0.2, mp7x.dbar[0], xg + 0.2, sp7.sbar[1])
    rect(top, "Metal1", xg - 0.2, mp7x.dbar[0], mp7x.x0, mp7x.dbar[1])
    # NPF: SNP's drain bar carried right, down past its gate bar's end and onto MPT's gate bar
    xs_ = snp.gx1 + 0.5                                                       # the strap's centre
    rect(top, "Metal1", snp.x1, snp.dbar[0], xs_ + 0.2, snp.dbar[1])
    rect(top, "Metal1", xs_ - 0.2, mpt.gbar[0], xs_ + 0.2, snp.dbar[1])
    rect(top, "Metal1", xs_ - 0.2, mpt.gbar[0], mpt.gx0, mpt.gbar[1])
    # VDD rail: an ntap1 turned horizontal over the top, M7's sources by a strap at the left
    YV = YT + 5.4
    ntv = pcell(ly, "ntap1", w="1u", l="76u")
    place(top, ntv, XP + 76.0 - 1.0, YV, rot=90)                             # spans x XP-1 .. XP+75
    for m in (mpb, mpt, mp7d, mp7x):                                          # (not SNP: its source is NP)
        rect(top, "Metal1", m.x0, m.sbar[0], m.x0 + 0.4, YV + 0.5)
        rect(top, "Metal1", m.x1 - 0.4, m.sbar[0], m.x1, YV + 0.5)
    rect(top, "Metal1", XP - 1.0, m7.sbar[0], m7.x0, m7.sbar[1])
    rect(top, "Metal1", XP - 1.0, m7.sbar[0], XP - 0.6, YV + 0.5)
    rect(top, "NWell", XP - 1.7, YM - 0.62, XP + 76.3, YV + 1.7)
    rect(top, "ThickGateOx", XP - 1.7, YM - 0.62, XP + 76.3, YV + 1.7)
    rect(top, "pSD", m7.x0 - 0.18, YM - 0.4, m7.x1 + 0.18, YM + 2.4)
    rect(top, "pSD", mpb.x0 - 0.18, YT - 0.4, mp7d.x1 + 0.18, YT + 4.4)
    rect(top, "pSD", sp7.x0 - 0.18, YT - 0.4, mp7x.x1 + 0.18, YT + 4.4)

    # ------------------------------------------------------------------ above the VDD well: RNP, CP7, CNPF
    # RNP turned horizontal like RB, 1.5 um pitch; joints 0-1 right, 1-2 left, ..., 14-15 right, so
    # both free heads are at the left: row 0 (lowest) = NPF, row 15 = NP
    YRN = YV + 5.3
    XHL = 7.0                                             # left head centres
    XRN = XHL + RNP_SEG_L + 0.28                          # right end of the bodies
    rpn = pcell(ly, "rppd", w=f"{RB_W:g}u", l=f"{RNP_SEG_L:g}u", b="0")
    yrn = [YRN + 1.5 * i for i in range(RNP_NSEG)]
    for y in yrn:
        place(top, rpn, XRN, y, rot=90)
    # RNP's body on VDD: the VDD well carried up under the rows (the rppd's bn, as the schematic)
    rect(top, "NWell", XP - 1.7, YV + 1.0, XRN + 1.5, yrn[-1] + 2.0)
    for i in range(RNP_NSEG - 1):
        hx = XRN + 0.28 if i % 2 == 0 else XHL
        rect(top, "Metal1", hx - 0.15, yrn[i] + 0.02, hx + 0.15, yrn[i + 1] + 0.48)
    y_npf_h, y_np_h = yrn[0] + 0.25, yrn[-1] + 0.25
    # caps: bottom plates VDD (Metal5, joined between the two), top plates P7 / NPF
    XC7, YC7 = 9.0, YM + 1.0
    y_p7g = m7.yc("g")
    Y_NPF = YV + 2.8                                      # NPF's Metal3 line (under CP7's VDD plate)
    cp7_b, cp7_t = cap_terms(top, XC7, YC7, CP7["w"], CP7["l"], YV + 0.5 - YC7, y_p7g - YC7)
    XCF = XC7 + CP7["w"] + 10.0
    cnf_b, cnf_t = cap_terms(top, XCF, YC7, CNPF["w"], CNPF["l"], 20.0, Y_NPF - YC7, top_left=True)
    top.shapes(ly.layer(67, 0)).insert(box(XC7 + CP7["w"] - 1.0, YC7 + 30.0, XCF + 1.0, YC7 + 33.0))
    # CP7's bottom plate straight down to the VDD rail; its top plate onto M7's gate bar (P7)
    for (x_, y_) in (cp7_b, cp7_t):
        via12(top, x_, y_)
    # P7: MP7D's drain down to M7's gate bar; SP7's drain likewise
    R.drop("P7", mp7d.x0 + 1.0, mp7d.yc("d"), y_p7g)
    R.drop("P7", sp7.x0 + 0.35, sp7.yc("d"), y_p7g)
    # KONB: SP7's gate, a port on Metal2
    via1(top, sp7.x1 - 0.35, sp7.yc("g"))
    pin(top, "Metal2", "KONB", sp7.x1 - 0.495, sp7.yc("g") - 0.26, sp7.x1 - 0.205, sp7.yc("g") + 0.26)
    # NPF: SNP/MPT strap up to the NPF line; the line from RNP's lowest head to CNPF's top plate
    m2_up(top, xs_, mpt.yc("g"), Y_NPF)
    m2_up(top, XHL, y_npf_h, Y_NPF)
    R.v += [("NPF", xs_, mpt.yc("g"), Y_NPF), ("NPF", XHL, Y_NPF, y_npf_h)]
    wire(top, "Metal3", [(XHL, Y_NPF), (cnf_t[0], Y_NPF)], WT)
    # NP: SNP's source bar by a Metal2 jumper to NP's vertical at the left (x_np), which also
    # climbs to RNP's highest head
    x_np = mpb.x0 + 0.3
    via1(top, snp.x0 + 0.35, snp.yc("s"))
    wire(top, "Metal2", [(x_np, snp.yc("s")), (snp.x0 + 0.35, snp.yc("s"))], WT)
    rect(top, "Metal1", x_np - 0.145, yrn[-1] + 0.02, XHL + 0.15, yrn[-1] + 0.48)
    # BYPB: SNP's gate, a port on Metal2
    via1(top, snp.x0 + 0.5, snp.yc("g"))
    pin(top, "Metal2", "BYPB", snp.x0 + 0.355, snp.yc("g") - 0.26, snp.x0 + 0.645, snp.yc("g") + 0.26)

    # ------------------------------------------------------------------ MNS: NP's start-up sink (H4)
    # right of the pair, above CNB; its own substrate tap row below it, joined to VSS's track
    YS = 51.0
    mns = Mos(top, "nmosHV", 84.0, YS, **MNS)
    rect(top, "ThickGateOx", mns.x0 - 0.6, YS - 0.6, mns.x1 + 0.6, mns.gbar[1] + 0.6)
    ptn = pcell(ly, "ptap1", w=f"{mns.x1 - mns.x0:.2f}u", l="0.6u")
    place(top, ptn, mns.x0, mns.sbar[0] - 1.3)
    rect(top, "Metal1", mns.x0, mns.sbar[0] - 1.25, mns.x0 + 0.4, mns.sbar[1])
    rect(top, "Metal1", mns.x1 - 0.4, mns.sbar[0] - 1.25, mns.x1, mns.sbar[1])
    # KON: MNS's gate, a port on Metal2
    via1(top, mns.x1 - 1.0, mns.yc("g"))
    pin(top, "Metal2", "KON", mns.x1 - 1.145, mns.yc("g") - 0.26, mns.x1 - 0.855, mns.yc("g") + 0.26)

    # ------------------------------------------------------------------ nets
    out_pins = [(m7.x0 + 20.0, m7.yc("d"), "m1"), (m6.x0 + 20.0, m6.yc("d"), "m1"),
                (rb_out[0] + 2.2, YR + 0.25, "m1"), (cc_b[0], cc_b[1], "m3")]
    n1_pins += [(m6.x0 + 14.0, m6.yc("g"), "m1"), (cc_t[0], cc_t[1], "m3")]
    # P7 leaves M7's gate bar right of the pair, away from OUT's and KICK's verticals
    p7_pins += [(m7.gx1 - 0.3, y_p7g, "m1")]
    np_pins = [(mbp.x0 + 2.5, mbp.yc("d"), "m1"), (x_np, y_np_h, "m1"), (x_np, mpb.yc("d"), "m1"),
               (cnp_t[0], cnp_t[1], "m3"), (mns.x0 + 0.3, mns.yc("d"), "m1")]
    nb_pins = [(mb.x0 + 3.5, mb.yc("g"), "m1"), (rb_nb[0] + 1.0, heads[-1][2] + 0.25, "m1"),
               (cnb_t[0], cnb_t[1], "m3")]
    ibn_pins = [(mbi.x0 + 5.0, mbi.yc("d"), "m1")]
    vdd_pins = [(cnp_b[0], cnp_b[1], "m3"), (XP - 0.8, YV + 0.3, "m1")]
    vss_pins = [(cnb_b[0], cnb_b[1], "m3"), (xl + 0.2, 20.0, "m1"), (mns.x0 + 3.0, mns.yc("s"), "m1")]
    # TAIL: MPT's centre drain straight down to the pair's source bar
    xt = mpt.xs_d[0]
    via1(top, xt, mpt.yc("d"))
    via1(top, xt, units[0][1].yc("s"))
    wire(top, "Metal2", [(xt, mpt.yc("d")), (xt, units[0][1].yc("s"))], WT)
    R.v.append(("TAIL", xt, units[0][1].yc("s"), mpt.yc("d")))

    XL = -1.0     # left end of the port tracks
    ends = {}
    for name, pins in [("INN", inn_pins), ("INP", inp_pins), ("KICK", kick_pins), ("N1", n1_pins),
                       ("OUT", out_pins), ("P7", p7_pins), ("NP", np_pins), ("NB", nb_pins),
                       ("IBN", ibn_pins), ("VDD", vdd_pins), ("VSS", vss_pins)]:
        ext = (XL,) if name in ("INN", "INP", "KICK", "OUT", "IBN", "VDD", "VSS") else ()
        if name == "VDD":                          # the shield spans P7's track
            ext = (XL, m7.gx1 + 0.5)
        ends[name] = R.net(name, pins, ty[name], x_ext=ext)
    R.check()
    # ports on the left ends of their tracks (M3)
    for name in ("INN", "INP", "KICK", "OUT", "IBN", "VDD", "VSS"):
        pin(top, "Metal3", name, XL, ty[name] - 0.15, XL + 1.0, ty[name] + 0.15)
    return top
