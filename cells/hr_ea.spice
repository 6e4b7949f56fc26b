* hr_ea - EMI-hardened folded-cascode error amplifier of the V-to-I loop (horiref, IHP SG13G2)
*
* pMOS input pair (M1a/M1b on INP, M2a/M2b on INN) in its own n-well tied to the common
* source (tail node TAIL); tail MT from VDD mirrored from the IBN diode MB, whose gate net IBN
* is bypassed to VDD (CB). NMOS folding sinks MN1/MN2, NMOS cascodes MC1/MC2, wide-swing
* cascoded pMOS mirror MP3..MP6 as the single-ended load. OUT drives the pass gate.
* Loop sign (D1): SENSE -> INP, filtered VTAP -> INN. INP up -> M1 current down -> more
* current through MC1 into the mirror input -> MP4 sources more while MC2 sinks less -> OUT up.
* With the pMOS pass device, GATE up lowers the string current, so SENSE falls: negative feedback.
*
* Currents (tt): IBN diode 2.0 uA (sunk by hr_bgamp), tail 2.0 uA, folded branches 2 x 1 uA,
* bias branches 3 x 1 uA, slew-assist detector 0.5 uA and replica 0.5 uA: 10.4 uA from VDD
* (an operating point of the whole circuit at tt in a scratch deck; budget 12 uA).
*
* Slew assist (start-up; off in steady state). The pass gate starts at VDD (CG holds it there
* through the ramp) and must fall ~1.1 V into ~20 pF; the folding sink alone gives 2 uA (1.45 uA
* at slow), ~9 us: the first cut's outputs settled only at ~34 us at slow (startup row). A
* detector pair MA1 (INPF) / MA2 (INNF) with a 1:8 NMOS load sends I(MA1) - 8 I(MA2) into the
* diode MA5 only while INPF < INNF - n VT ln 8 (56 mV at -40 C, 96 mV at 125 C: far outside the
* loop's steady-state error, pair offset sigma 1.2 mV); MAP mirrors it 16x onto OUT (up to 8 uA
* at tt, ~6 uA at slow). A replica of the pass device (MXR, 1/16 of MP1, gate OUT) against a
* 0.5 uA sink (MXN) ends the assist (MAK shorts XA) once the gate has reached the region where
* the pass carries ~60..80 % of its current, whether or not SENSE has caught up (the pass
* cascode bias VCP lags the gate by ~1..2 us at start-up). Start-up at slow (startup row,
* nominal): the gate reaches its operating point ~2.5 us after VTAP (was ~12 us); outputs within
* 1 % by ~23.5 us, limited by the bandgap's own VBG overshoot (VTAP +20..30 % at 15..19 us)
* and its decay. IOUT peaks at ~1.5x (slow) to ~1.7x (tt) for ~1 us on the way.
* stab_vi with the assist: 62.8 deg tt, 55.1 deg slow, 70.6 deg fast (unchanged).
* In steady state XA sits at ~1 mV (MA4 in triode, MAK on): MAP's off-current into OUT is
* 0.16 nA at fast, 125 C (a scratch operating-point deck), 6 uV input-referred.
* EMI (emi bench, fast, 10 MHz): shift 0.028 % with the assist, as without it (the pair and
* its tail are unchanged).
* Detector gates: 2 um x 2 um on each filtered input, equal on both, so the matched input RC
* (D2) stays matched.
*
* Input filter (D2): the SAME RC on both inputs, inside the cell, in front of the pair:
* rppd 2 x 48 um x 0.5 um (~50 kohm) and cap_cmim 26 um x 26 um (1.0 pF) to VSS: 3.2 MHz
* alone; the source adds in series (tree Ron + tap on INP, 300 kohm of the divider on INN).
* It is inside the V-to-I loop on INP: a first cut of 98 kohm (1.6 MHz) left 49 deg at slow,
* 50 kohm gives 55 deg (stab_vi). 10 MHz is cut >= 3.3x, 100 MHz >= 32x.
*
* ---------------------------------------------------------------------------------------------
* Pair sizing with the EMI offset model (Lavarda, sec. 2.1.1, eqs 2.1-2.18), written for this
* pMOS pair: RF rides on VDD, both gates sit on filtered nodes held to VSS, the pair's well is
* on its sources. The common-mode drive is v_CM = v(VDD) - v(gates), 300 mV peak.
*   C_T (tail node to VDD, eq 2.18 for the well drawn): the pair's source-to-well junctions are
*   shorted (well = source) and drop out; what ties TAIL to VDD is the tail's drain junction in
*   its VDD well plus the tail's Cgd (gate bypassed to VDD) and Cds.
*   Kit PSP junction (sg13g2_moshv_parm.lib, hv pMOS): cjorbot 0.81 fF/um^2, vbirbot 0.726 V,
*   pbot 0.331; cjorsti 42.6 aF/um (psti 0.224, vbirsti 0.698); cjorgat 31 aF/um (pgat 0.447,
*   vbirgat 1.199). Reverse bias on the tail drain VDD - V(TAIL) = 3.3 - 1.3 = 2.0 V (tt):
*   C_j,bot = 0.81/(1 + 2.0/0.726)^0.331 = 0.52 fF/um^2.
*   Tail drawn as 2 fingers of 2 um with the drain in the middle: A_db,tail = 0.76 um^2 (ad),
*   pd 4.76 um -> junction 0.40 + 0.02 (STI) + 0.08 (gate edge) = 0.50 fF; Cgd,tail (overlap
*   lov 34.7 nm x 4 um x 4.97 fF/um^2 + fringe) ~ 1.0 fF.  C_T ~ 1.5 fF.
*   The joining side (2 C_gs of eq 2.6): with the well on the source, each half's whole gate
*   capacitance (Cgs + Cgb) ties the gate to TAIL: weak inversion, 0.25 x Cox W L + overlap
*   = 0.25 x 4.97 fF/um^2 x 40 um^2 + 3.5 fF = 53 fF a side -> 106 fF; the pair drains to
*   well (4 x ad 3.4 um^2 at 0.8 V reverse) 11 fF; the pair's n-well to substrate (407 um^2 as
*   drawn, in neither the device model nor the C-only extraction) would only add here.
*   C_sum = 2C_gs + C_T ~ 122 fF. Drawn: the extraction adds ~1.0 fF of wiring from TAIL to VDD
*   (and to IBN, bypassed to VDD) to C_T, and ~16 fF from TAIL to the gates and f1/f2 on the
*   quiet side; horiref/emi.py holds both versions (EA_PAIR, EA_PAIR_DRAWN).
*   g_m = I_T/(2 n V_t) = 2 uA/(2 x 1.35 x 25.85 mV) = 28.7 uS; g_p = 1/(2 n V_t) = 14.3 /V.
*   Y(s) = 2 g_m C_T s / (2 g_m + C_sum s): pole 75 MHz.
*     |Y| = 9.4 nS at 1 MHz (89 deg), 93 nS at 10 MHz (82 deg), 0.56 uS at 100 MHz (37 deg).
*   (The tail's output conductance, ~50 nS, adds a real part to Y; it dominates at 1 MHz.)
*   V_OS = (g_p/2) V_D V_CM |Y| / g_m with V_CM = 300 mV:
*     V_OS / V_D = 0.004 (1 MHz, with g_ds), 0.008 (10 MHz), 0.045 (100 MHz).
*   RF that reaches the pair: V_D <= 1 mV after the matched input RC (D2) -> V_OS <= 45 uV,
*   against 1.8 mV allocated (0.3 %). Even 10 mV of differential RF stays under 0.5 mV.
*   What sets it apart: a small tail drain (2 fingers, centre drain) keeps C_T/C_sum ~ 1/80,
*   and the large-area weak-inversion pair (40 um^2 a side, also 1.0 mV sigma offset)
*   makes C_sum large. horiref/emi.py holds the same model.
* Drawn pair: cross-interleaved 2 x 2 common centroid (row 1: M1a S M2a, row 2: M2b S M1b),
*   each half W = 10 um, L = 2 um, one finger; a source diffusion (z2 = 0.38 um) shared by the
*   two halves of a row, drains at the row ends (z1 = 0.34 um):
*   as = 10 x 0.38/2 = 1.9 um^2, ps = 10 + 0.38 = 10.38 um (half of the shared region);
*   ad = 10 x 0.34 = 3.4 um^2, pd = 2 x (10 + 0.34) = 20.68 um.
* Tail (2 fingers, drain shared in the middle): ad 0.76 um^2, pd 4.76 um, as 1.36 um^2, ps 9.36 um.
* ---------------------------------------------------------------------------------------------

.subckt hr_ea VDD VSS INP INN OUT IBN BYPB

* --- matched input RC filters (D2) ---
XRFP1 INP inpm VSS rppd w=0.5u l=48u  ; 25 kohm, half of the INP filter resistor
XRFP2 inpm INPF VSS rppd w=0.5u l=48u  ; 25 kohm
XCFP INPF VSS cap_cmim w=26u l=26u  ; 1.0 pF to VSS: 3.2 MHz with 50 kohm (the tree's Ron adds in series on SENSE)
XRFN1 INN innm VSS rppd w=0.5u l=48u  ; same as INP: equal RF phase and amplitude on both gates
XRFN2 innm INNF VSS rppd w=0.5u l=48u  ; 25 kohm
XCFN INNF VSS cap_cmim w=26u l=26u  ; 1.0 pF, same as XCFP

* --- bias input and tail ---
XMB IBN IBN VDD VDD sg13_hv_pmos w=4u l=4u  ; IBN diode: 2.0 uA from hr_bgamp, Vsg ~1.03 V (IBN ~1 V below VDD)
XCB VDD IBN cap_cmim w=15u l=15u  ; 0.34 pF: the diode's own node held to VDD at RF
* Tail and bias gates isolated from the IBN diode (F1): IBN -> RIB -> IBNF, IBNF held to VDD by
* CIBF. The diode MB (1/gm ~ 13..40 kohm) swamps CB, so IBN follows its sink MBI (in hr_bgamp),
* whose gate carries VBG's RF; the tail's Vsg must not. RIB 16 x 96u rppd (~0.79 Mohm), CIBF
* 42u x 42u (~2.7 pF): corner 75 kHz tt, 63 kHz slow, 91 kHz fast, 94 kHz at res/cap bcs and
* -40 C, the highest (<= 100 kHz; scratch ac deck of the RC, build/h1-scratch/rc); 38u x 38u gave
* 114 kHz there. Gate current only: at ff, 125 C, 3.6 V the junction leakage into IBNF drops
* 2.0 uV on RIB (operating point of core_hr_ea's fixture, scratch deck), 0.005 % of the tail.
* RIB's body (bn) is VDD, drawn over P2's VDD well: the kit's rppd card puts ~0.15 pF of body
* capacitance on the 16 segments, which on VSS divided VDD's RF against CIBF (10.2 mV of 1 MHz on
* VDD - IBNF at ss, -40 C, drawn core, scratch copy of the emi deck).
XRIB1 IBN ib1 VDD rppd w=0.5u l=96u  ; RIB segment
XRIB2 ib1 ib2 VDD rppd w=0.5u l=96u  ; RIB segment
XRIB3 ib2 ib3 VDD rppd w=0.5u l=96u  ; RIB segment
XRIB4 ib3 ib4 VDD rppd w=0.5u l=96u  ; RIB segment
XRIB5 ib4 ib5 VDD rppd w=0.5u l=96u  ; RIB segment
XRIB6 ib5 ib6 VDD rppd w=0.5u l=96u  ; RIB segment
XRIB7 ib6 ib7 VDD rppd w=0.5u l=96u  ; RIB segment
XRIB8 ib7 ib8 VDD rppd w=0.5u l=96u  ; RIB segment
XRIB9 ib8 ib9 VDD rppd w=0.5u l=96u  ; RIB segment
XRIB10 ib9 ib10 VDD rppd w=0.5u l=96u  ; RIB segment
XRIB11 ib10 ib11 VDD rppd w=0.5u l=96u  ; RIB segment
XRIB12 ib11 ib12 VDD rppd w=0.5u l=96u  ; RIB segment
XRIB13 ib12 ib13 VDD rppd w=0.5u l=96u  ; RIB segment
XRIB14 ib13 ib14 VDD rppd w=0.5u l=96u  ; RIB segment
XRIB15 ib14 ib15 VDD rppd w=0.5u l=96u  ; RIB segment
XRIB16 ib15 IBNF VDD rppd w=0.5u l=96u  ; RIB segment
XCIBF IBNF VDD cap_cmim w=42u l=42u  ; 2.7 pF: with RIB the 75 kHz (tt) .. 94 kHz (bcs, -40 C) corner; top plate IBNF, so the VDD bottom plate shields it from the wiring below
XSIB IBNF BYPB IBN VDD sg13_hv_pmos w=1u l=1u  ; bypass of RIB while hr_startup kicks and a few us after (M2); BYPB at VDD in operation (off, Vds ~ 0: junction leakage only); 1u/1u: small junctions on IBNF
XMT TAIL IBNF VDD VDD sg13_hv_pmos w=4u l=4u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u  ; tail 2.0 uA (1:1), centre drain: small C_T

* --- input pair: well (bulk) on TAIL, four half-width instances as drawn ---
XM1a f1 INPF TAIL TAIL sg13_hv_pmos w=10u l=2u as=1.9p ad=3.4p ps=10.38u pd=20.68u  ; half of M1, weak inversion at 0.5 uA
XM1b f1 INPF TAIL TAIL sg13_hv_pmos w=10u l=2u as=1.9p ad=3.4p ps=10.38u pd=20.68u  ; half of M1 (diagonal to M1a)
XM2a f2 INNF TAIL TAIL sg13_hv_pmos w=10u l=2u as=1.9p ad=3.4p ps=10.38u pd=20.68u  ; half of M2
XM2b f2 INNF TAIL TAIL sg13_hv_pmos w=10u l=2u as=1.9p ad=3.4p ps=10.38u pd=20.68u  ; half of M2 (diagonal to M2a)

* --- folding sinks and NMOS cascodes ---
XMN1 f1 VBN VSS VSS sg13_hv_nmos w=4u l=8u  ; 2 uA sink (1 uA pair + 1 uA branch), long l for low offset
XMN2 f2 VBN VSS VSS sg13_hv_nmos w=4u l=8u  ; as MN1
XMC1 x1 VCN f1 VSS sg13_hv_nmos w=4u l=1u  ; cascode, weak inversion: low Vgs keeps f1 ~0.5 V
XMC2 OUT VCN f2 VSS sg13_hv_nmos w=4u l=1u  ; as MC1

* --- cascoded pMOS mirror load ---
XMP3 y1 x1 VDD VDD sg13_hv_pmos w=8u l=8u  ; mirror input, 1 uA; W/L 1 keeps Vdsat <= ~0.3 V at ff/125 C (2/8 needed 0.51 V, R1), long l for low offset
XMP4 y2 x1 VDD VDD sg13_hv_pmos w=8u l=8u  ; mirror output, as MP3
XMP5 x1 VCPE y1 VDD sg13_hv_pmos w=16u l=1u  ; cascode of the mirror input; W/L 16, near weak inversion: small Vdsat
XMP6 OUT VCPE y2 VDD sg13_hv_pmos w=16u l=1u  ; cascode of the output: high Rout at OUT; Vsd = Vsg(pass) - I*RCB >= 0.38 V

* --- bias branches (1 uA each) ---
XMPB1 VBN IBNF VDD VDD sg13_hv_pmos w=2u l=4u  ; 1 uA (half of MB) into the sink diode
XMNB VBN VBN VSS VSS sg13_hv_nmos w=2u l=8u  ; sink diode: MN1/MN2 at 2x its current
XMPB2 VCN IBNF VDD VDD sg13_hv_pmos w=2u l=4u  ; 1 uA into the cascode-bias diode
XMNCB VCN VCN VSS VSS sg13_hv_nmos w=1u l=20u  ; strong-inversion diode: VCN = Vgs(MC) + ~0.5 V
XMNS VCPE VBN VSS VSS sg13_hv_nmos w=2u l=8u  ; 1 uA pulled through the pMOS cascode-bias stack
* pMOS cascode bias (R1): VCPE = VDD - I*RCB - Vsg(MPCB), MPCB a copy of the cascodes MP5/MP6 at
* their current (same W/L, same body), so y1 = y2 = VDD - I*RCB: the mirror's Vsd is I*RCB.
* I (MNS, mirrored from IBN) is set by hr_bgamp's RB: I ~ (VBG - Vgs(MB))/RB, an rppd of the same
* width, so I*RCB = (RCB/RB)(VBG - Vgs) is free of the sheet resistance and grows with
* temperature as the mirror's Vdsat does (headroom record). The first
* cut's strong-inversion diode (1/20 um) dropped 2.2 V at ff/125 C and put MP6 in triode.
XRCB1 VDD vcr1 VSS rppd w=0.5u l=96u  ; RCB = 8 x 96 um (768 um ~ 0.68 RB) in straight unit segments
XRCB2 vcr1 vcr2 VSS rppd w=0.5u l=96u  ; RCB segment
XRCB3 vcr2 vcr3 VSS rppd w=0.5u l=96u  ; RCB segment
XRCB4 vcr3 vcr4 VSS rppd w=0.5u l=96u  ; RCB segment
XRCB5 vcr4 vcr5 VSS rppd w=0.5u l=96u  ; RCB segment
XRCB6 vcr5 vcr6 VSS rppd w=0.5u l=96u  ; RCB segment
XRCB7 vcr6 vcr7 VSS rppd w=0.5u l=96u  ; RCB segment
XRCB8 vcr7 vcr VSS rppd w=0.5u l=96u  ; RCB segment
XMPCB VCPE VCPE vcr VDD sg13_hv_pmos w=16u l=1u  ; copy of MP5/MP6 at 1 uA: Vsg(MPCB) = Vsg(MP5)
XCBN VBN VSS cap_cmim w=10u l=10u  ; 0.15 pF: sink gates held to VSS at RF
XCCN VCN VSS cap_cmim w=10u l=10u  ; 0.15 pF: NMOS cascode gates held to VSS at RF
XCCP VDD VCPE cap_cmim w=10u l=10u  ; 0.15 pF: pMOS cascode gates held to VDD at RF

* --- slew assist (start-up): off in steady state ---
XMAT TA IBNF VDD VDD sg13_hv_pmos w=1u l=4u  ; detector tail, 1/4 of MB: 0.5 uA (0.36 uA at slow)
XMA1 XA INPF TA TA sg13_hv_pmos w=2u l=2u  ; detector, SENSE side; small (4 um^2) so the filter load stays ~15 fF; well on TA
XMA2 DA INNF TA TA sg13_hv_pmos w=2u l=2u  ; detector, VTAP side, equal to MA1 (same load on both filtered inputs)
XMA3 DA DA VSS VSS sg13_hv_nmos w=1u l=4u  ; load diode of MA2
XMA4 XA DA VSS VSS sg13_hv_nmos w=8u l=4u ng=2  ; 8x MA3: holds XA low unless I(MA1) > 8 I(MA2) (threshold n VT ln 8)
XMA5 XA XA VSS VSS sg13_hv_nmos w=1u l=4u  ; takes the excess I(MA1) - 8 I(MA2) <= the 0.5 uA tail
XMAP OUT XA VSS VSS sg13_hv_nmos w=16u l=4u ng=4  ; 16x MA5: up to 8 uA pull-down on OUT, 4x the folding sink
XMXR XE OUT VDD VDD sg13_hv_pmos w=2u l=8u  ; replica of the pass MP1 (32u/8u) at 1/16: 0.63 uA at the operating point
XMXN XE VBN VSS VSS sg13_hv_nmos w=1u l=8u  ; half of MNB: 0.5 uA (0.36 uA at slow): XE rises at ~80 % (63 % slow) of the pass current
XMAK XA XE VSS VSS sg13_hv_nmos w=1u l=1u  ; XE high shorts XA: assist off once the gate is in range
* Drawn (layout/hr_ea.py): the estimated wire loads left the schematic; the extraction carries
* the wiring (OUT 36 fF, INPF/INNF 34 fF each, TAIL 17 fF in the C-only extraction).
.ends hr_ea
