* hr_bgcore -- Kuijk bandgap core of horiref (npn13G2 1:8, rppd resistors)
*
* VBG feeds two equal resistors R2a, R2b. R2a drops to VA on the diode Q1 (one npn13G2).
* R2b drops to VB, then R1 to the diode bank Q2 (eight separate npn13G2, so that each
* draws its own mismatch). hr_bgamp holds VA = VB, so both branches carry
* I = dVBE / R1 = VT ln(8) / R1 (PTAT) and VBG = VBE1 + (R2/R1) VT ln(8).
* Branch current about 2 uA each at tt; divider VBG -> VTAP -> VSS about 1.1 uA;
* core total about 5.2 uA against the 8 uA budget. VBG = 1.095 V at tt.
*
* Tilt: VTAP (a fixed fraction of VBG) must carry the TC of the trim string's rppd R(tap->VSS) so that
* VTAP/R is flat. R2/R1 sets the tilt: raise l2 (R2) for a more positive TC. The
* first-cut target is +150 ppm/K (l2 = 392u; ideal-loop sweep at tt gave TC(VTAP) = +80,
* +176, +268 ppm/K for l2 = 370u, 400u, 430u). Retune l2 against the drawn string (l1 only
* for the branch current, ldt/ldb for VTAP). All four are the parameters below.
* Loop sign: VB moves with VBG through R1 + re2 (~28k of ~290k), VA through re1
* (~13k of ~280k), so VB rises faster than VA: hr_bgamp takes INP = VA, INN = VB.
* npn13G2: collector and base tied (diode-connected) at VA / the R1 foot, emitter and
* substrate pin bn at VSS. selft=0: self-heating at 2 uA is nil and selft=1 stalls the
* operating point at zero current.

.subckt hr_bgcore VBG VA VB VTAP VSS PC
.param l1=53u l2=392u ldt=880u ldb=1066u
* Drawn (layout/hr_bgcore.py): every resistor is straight rppd segments in series (LVS merges
* them; the split is listed here so that the schematic simulates the contact heads as drawn).
* Divider: 31 equal units of ldu = (ldt + ldb)/31 = 62.77u, RDT 14 and RDB 17 (880:1066 ->
* 14:17: RDT -0.14 %, RDB +0.10 %, VTAP/VBG = 17/31 = 0.5484 against 0.5478, +0.11 %); every
* unit carries its own two heads, so the ratio is 17/31 to the heads too. ldt + ldb now sets
* the divider current; the ratio is fixed by the drawing (14:17).
.param ldu={(ldt+ldb)/31}
* R2a, R2b: 2 uA branch resistors, ~775 squares (~200 kohm), w=0.5u; matched pair (drawn
* interdigitated), their ratio sets the branch-current ratio.
* Drawn: R2a and R2b as 8 series segments of l2/8 = 49u each (XR2A1..8, XR2B1..8), interdigitated
* ABAB.., with a dummy segment at each row end (both heads on VSS: LVS drops shorted dummies, so
* they are not listed). The seven extra head pairs add ~1 kohm (+0.5 %) to each of R2a and R2b
* (VBG +2 mV at tt; with the divider's 17/31, VTAP +1.7 mV: benches/core_hr_bgcore.sp).
XR2A1 VBG r2a_1 VSS rppd w=0.5u l={l2/8}
XR2A2 r2a_1 r2a_2 VSS rppd w=0.5u l={l2/8}
XR2A3 r2a_2 r2a_3 VSS rppd w=0.5u l={l2/8}
XR2A4 r2a_3 r2a_4 VSS rppd w=0.5u l={l2/8}
XR2A5 r2a_4 r2a_5 VSS rppd w=0.5u l={l2/8}
XR2A6 r2a_5 r2a_6 VSS rppd w=0.5u l={l2/8}
XR2A7 r2a_6 r2a_7 VSS rppd w=0.5u l={l2/8}
XR2A8 r2a_7 VA VSS rppd w=0.5u l={l2/8}
XR2B1 VBG r2b_1 VSS rppd w=0.5u l={l2/8}
XR2B2 r2b_1 r2b_2 VSS rppd w=0.5u l={l2/8}
XR2B3 r2b_2 r2b_3 VSS rppd w=0.5u l={l2/8}
XR2B4 r2b_3 r2b_4 VSS rppd w=0.5u l={l2/8}
XR2B5 r2b_4 r2b_5 VSS rppd w=0.5u l={l2/8}
XR2B6 r2b_5 r2b_6 VSS rppd w=0.5u l={l2/8}
XR2B7 r2b_6 r2b_7 VSS rppd w=0.5u l={l2/8}
XR2B8 r2b_7 VB VSS rppd w=0.5u l={l2/8}
* R1: dVBE = VT ln 8 = 54 mV at 2 uA -> ~27 kohm. Drawn as one segment beside R2b, same width.
XR1 VB VE2 VSS rppd w=0.5u l={l1}
* The HBT array (architecture rev 4, review M1), drawn as one common-centroid array with a
* ring of dummies (layout/hr_bgcore.py, MAP; the dummies have no emitter window: no devices).
* [Layout branch h13b: only the lines LVS of the drawing needs; the sizing comments and the
* retuned l1, l2 come with the schematic's own branch.]
* Q1: k = 6 unit npn13G2 (Nx=1), separate instances, each with its own area error (M1).
XQ1_1 VA VA VSS VSS npn13G2 Nx=1 selft=0
XQ1_2 VA VA VSS VSS npn13G2 Nx=1 selft=0
XQ1_3 VA VA VSS VSS npn13G2 Nx=1 selft=0
XQ1_4 VA VA VSS VSS npn13G2 Nx=1 selft=0
XQ1_5 VA VA VSS VSS npn13G2 Nx=1 selft=0
XQ1_6 VA VA VSS VSS npn13G2 Nx=1 selft=0
* Q2: 8k = 48 unit npn13G2, separate instances, diode-connected at VE2.
XQ2_1 VE2 VE2 VSS VSS npn13G2 Nx=1 selft=0
XQ2_2 VE2 VE2 VSS VSS npn13G2 Nx=1 selft=0
XQ2_3 VE2 VE2 VSS VSS npn13G2 Nx=1 selft=0
XQ2_4 VE2 VE2 VSS VSS npn13G2 Nx=1 selft=0
XQ2_5 VE2 VE2 VSS VSS npn13G2 Nx=1 selft=0
XQ2_6 VE2 VE2 VSS VSS npn13G2 Nx=1 selft=0
XQ2_7 VE2 VE2 VSS VSS npn13G2 Nx=1 selft=0
XQ2_8 VE2 VE2 VSS VSS npn13G2 Nx=1 selft=0
XQ2_9 VE2 VE2 VSS VSS npn13G2 Nx=1 selft=0
XQ2_10 VE2 VE2 VSS VSS npn13G2 Nx=1 selft=0
XQ2_11 VE2 VE2 VSS VSS npn13G2 Nx=1 selft=0
XQ2_12 VE2 VE2 VSS VSS npn13G2 Nx=1 selft=0
XQ2_13 VE2 VE2 VSS VSS npn13G2 Nx=1 selft=0
XQ2_14 VE2 VE2 VSS VSS npn13G2 Nx=1 selft=0
XQ2_15 VE2 VE2 VSS VSS npn13G2 Nx=1 selft=0
XQ2_16 VE2 VE2 VSS VSS npn13G2 Nx=1 selft=0
XQ2_17 VE2 VE2 VSS VSS npn13G2 Nx=1 selft=0
XQ2_18 VE2 VE2 VSS VSS npn13G2 Nx=1 selft=0
XQ2_19 VE2 VE2 VSS VSS npn13G2 Nx=1 selft=0
XQ2_20 VE2 VE2 VSS VSS npn13G2 Nx=1 selft=0
XQ2_21 VE2 VE2 VSS VSS npn13G2 Nx=1 selft=0
XQ2_22 VE2 VE2 VSS VSS npn13G2 Nx=1 selft=0
XQ2_23 VE2 VE2 VSS VSS npn13G2 Nx=1 selft=0
XQ2_24 VE2 VE2 VSS VSS npn13G2 Nx=1 selft=0
XQ2_25 VE2 VE2 VSS VSS npn13G2 Nx=1 selft=0
XQ2_26 VE2 VE2 VSS VSS npn13G2 Nx=1 selft=0
XQ2_27 VE2 VE2 VSS VSS npn13G2 Nx=1 selft=0
XQ2_28 VE2 VE2 VSS VSS npn13G2 Nx=1 selft=0
XQ2_29 VE2 VE2 VSS VSS npn13G2 Nx=1 selft=0
XQ2_30 VE2 VE2 VSS VSS npn13G2 Nx=1 selft=0
XQ2_31 VE2 VE2 VSS VSS npn13G2 Nx=1 selft=0
XQ2_32 VE2 VE2 VSS VSS npn13G2 Nx=1 selft=0
XQ2_33 VE2 VE2 VSS VSS npn13G2 Nx=1 selft=0
XQ2_34 VE2 VE2 VSS VSS npn13G2 Nx=1 selft=0
XQ2_35 VE2 VE2 VSS VSS npn13G2 Nx=1 selft=0
XQ2_36 VE2 VE2 VSS VSS npn13G2 Nx=1 selft=0
XQ2_37 VE2 VE2 VSS VSS npn13G2 Nx=1 selft=0
XQ2_38 VE2 VE2 VSS VSS npn13G2 Nx=1 selft=0
XQ2_39 VE2 VE2 VSS VSS npn13G2 Nx=1 selft=0
XQ2_40 VE2 VE2 VSS VSS npn13G2 Nx=1 selft=0
XQ2_41 VE2 VE2 VSS VSS npn13G2 Nx=1 selft=0
XQ2_42 VE2 VE2 VSS VSS npn13G2 Nx=1 selft=0
XQ2_43 VE2 VE2 VSS VSS npn13G2 Nx=1 selft=0
XQ2_44 VE2 VE2 VSS VSS npn13G2 Nx=1 selft=0
XQ2_45 VE2 VE2 VSS VSS npn13G2 Nx=1 selft=0
XQ2_46 VE2 VE2 VSS VSS npn13G2 Nx=1 selft=0
XQ2_47 VE2 VE2 VSS VSS npn13G2 Nx=1 selft=0
XQ2_48 VE2 VE2 VSS VSS npn13G2 Nx=1 selft=0
* QP: 5k = 30 unit copies of Q1 for IPTAT, base on VA, collectors on PC (hr_ptat's cascode).
XQP_1 PC VA VSS VSS npn13G2 Nx=1 selft=0
XQP_2 PC VA VSS VSS npn13G2 Nx=1 selft=0
XQP_3 PC VA VSS VSS npn13G2 Nx=1 selft=0
XQP_4 PC VA VSS VSS npn13G2 Nx=1 selft=0
XQP_5 PC VA VSS VSS npn13G2 Nx=1 selft=0
XQP_6 PC VA VSS VSS npn13G2 Nx=1 selft=0
XQP_7 PC VA VSS VSS npn13G2 Nx=1 selft=0
XQP_8 PC VA VSS VSS npn13G2 Nx=1 selft=0
XQP_9 PC VA VSS VSS npn13G2 Nx=1 selft=0
XQP_10 PC VA VSS VSS npn13G2 Nx=1 selft=0
XQP_11 PC VA VSS VSS npn13G2 Nx=1 selft=0
XQP_12 PC VA VSS VSS npn13G2 Nx=1 selft=0
XQP_13 PC VA VSS VSS npn13G2 Nx=1 selft=0
XQP_14 PC VA VSS VSS npn13G2 Nx=1 selft=0
XQP_15 PC VA VSS VSS npn13G2 Nx=1 selft=0
XQP_16 PC VA VSS VSS npn13G2 Nx=1 selft=0
XQP_17 PC VA VSS VSS npn13G2 Nx=1 selft=0
XQP_18 PC VA VSS VSS npn13G2 Nx=1 selft=0
XQP_19 PC VA VSS VSS npn13G2 Nx=1 selft=0
XQP_20 PC VA VSS VSS npn13G2 Nx=1 selft=0
XQP_21 PC VA VSS VSS npn13G2 Nx=1 selft=0
XQP_22 PC VA VSS VSS npn13G2 Nx=1 selft=0
XQP_23 PC VA VSS VSS npn13G2 Nx=1 selft=0
XQP_24 PC VA VSS VSS npn13G2 Nx=1 selft=0
XQP_25 PC VA VSS VSS npn13G2 Nx=1 selft=0
XQP_26 PC VA VSS VSS npn13G2 Nx=1 selft=0
XQP_27 PC VA VSS VSS npn13G2 Nx=1 selft=0
XQP_28 PC VA VSS VSS npn13G2 Nx=1 selft=0
XQP_29 PC VA VSS VSS npn13G2 Nx=1 selft=0
XQP_30 PC VA VSS VSS npn13G2 Nx=1 selft=0
* Divider VBG -> VTAP -> VSS: 1 Mohm of rppd in one width, split 0.452 : 0.548 so that
* VTAP = 0.6 V from VBG = 1.095 V (1.1 uA; Thevenin 248 kohm <= 300 kohm). Same width and
* material, so the ratio holds over process and temperature; drawn as unit segments.
* Drawn: RDT as 14 units (XRDT1..14), RDB as 17 (XRDB1..17), common centroid in one row of 31.
XRDT1 VBG rdt_1 VSS rppd w=0.5u l={ldu}
XRDT2 rdt_1 rdt_2 VSS rppd w=0.5u l={ldu}
XRDT3 rdt_2 rdt_3 VSS rppd w=0.5u l={ldu}
XRDT4 rdt_3 rdt_4 VSS rppd w=0.5u l={ldu}
XRDT5 rdt_4 rdt_5 VSS rppd w=0.5u l={ldu}
XRDT6 rdt_5 rdt_6 VSS rppd w=0.5u l={ldu}
XRDT7 rdt_6 rdt_7 VSS rppd w=0.5u l={ldu}
XRDT8 rdt_7 rdt_8 VSS rppd w=0.5u l={ldu}
XRDT9 rdt_8 rdt_9 VSS rppd w=0.5u l={ldu}
XRDT10 rdt_9 rdt_10 VSS rppd w=0.5u l={ldu}
XRDT11 rdt_10 rdt_11 VSS rppd w=0.5u l={ldu}
XRDT12 rdt_11 rdt_12 VSS rppd w=0.5u l={ldu}
XRDT13 rdt_12 rdt_13 VSS rppd w=0.5u l={ldu}
XRDT14 rdt_13 VTAP VSS rppd w=0.5u l={ldu}
XRDB1 VTAP rdb_1 VSS rppd w=0.5u l={ldu}
XRDB2 rdb_1 rdb_2 VSS rppd w=0.5u l={ldu}
XRDB3 rdb_2 rdb_3 VSS rppd w=0.5u l={ldu}
XRDB4 rdb_3 rdb_4 VSS rppd w=0.5u l={ldu}
XRDB5 rdb_4 rdb_5 VSS rppd w=0.5u l={ldu}
XRDB6 rdb_5 rdb_6 VSS rppd w=0.5u l={ldu}
XRDB7 rdb_6 rdb_7 VSS rppd w=0.5u l={ldu}
XRDB8 rdb_7 rdb_8 VSS rppd w=0.5u l={ldu}
XRDB9 rdb_8 rdb_9 VSS rppd w=0.5u l={ldu}
XRDB10 rdb_9 rdb_10 VSS rppd w=0.5u l={ldu}
XRDB11 rdb_10 rdb_11 VSS rppd w=0.5u l={ldu}
XRDB12 rdb_11 rdb_12 VSS rppd w=0.5u l={ldu}
XRDB13 rdb_12 rdb_13 VSS rppd w=0.5u l={ldu}
XRDB14 rdb_13 rdb_14 VSS rppd w=0.5u l={ldu}
XRDB15 rdb_14 rdb_15 VSS rppd w=0.5u l={ldu}
XRDB16 rdb_15 rdb_16 VSS rppd w=0.5u l={ldu}
XRDB17 rdb_16 VSS VSS rppd w=0.5u l={ldu}
* CVA, CVB: matched RF decoupling of the diode nodes (R2). Supply RF reaches VA and VB as common
* mode through the amplifier's tail and its pair's Cgs (~0.3 pF a side); each diode rectifies
* it, v^2/4VT, and VA's shift reaches VBG x(1 + R2/R1) ~ 8.4. 4.5 mV peak at 100 MHz spent
* 90 % of the 0.2 % VTAP line. 2 pF (0.8 kohm at 100 MHz) against ~12 kohm (VA) and ~25 kohm
* (VB) cuts it >10x at 100 MHz; the poles it adds (6.6 MHz at VA, 3.2 MHz at VB) sit >20x
* above the loop's crossover (stab_bg). Equal on both nodes, so the pair sees equal loads.
XCVA VA VSS cap_cmim w=36.5u l=36.5u
XCVB VB VSS cap_cmim w=36.5u l=36.5u
* Cw_VBG, Cw_VA, Cw_VB (estimated wire loads) left out: the drawn wires are extracted.
.ends hr_bgcore
