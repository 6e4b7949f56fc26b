* hr_bgcore -- Kuijk bandgap core of horiref (npn13G2 unit array 6:48, IPTAT's 30 copies, rppd)
*
* VBG feeds two equal resistors R2a, R2b. R2a drops to VA on Q1 (k = 6 unit npn13G2 in parallel).
* R2b drops to VB, then R1 to the diode bank Q2 (8k = 48 units). Every unit is a separate
* instance, so that each draws its own area error (M1). hr_bgamp holds VA = VB, so both branches
* carry I = dVBE / R1 = VT ln(8) / R1 (PTAT; density ratio 48/6 = 8) and
* VBG = VBE1 + (R2/R1) VT ln(8), VBE1 that of a unit at I/6.
* PC: collectors of IPTAT's 30 copies of Q1's units (QP), 5 x I ~ 10 uA, held by hr_ptat.
* Branch current about 2 uA each at tt; divider VBG -> VTAP -> VSS about 1.1 uA;
* core total about 5.2 uA against the 8 uA budget (IPTAT's 10 uA comes from its pin's load).
*
* Tilt: VTAP (a fixed fraction of VBG) must carry the TC of the trim string's rppd R(tap->VSS) so that
* VTAP/R is flat. R2/R1 sets the tilt: raise l2 (R2) for a more positive TC. With one Q1 unit at
* 2 uA, l2 = 392u gave TC(VTAP) = +152.9 ppm/K (-40..125 C end points) on hr_bandgap (benches/
* bandgap.sp, tt, schematic, 9d7d176: run build/run/base_bandgap); the D7 note and the review's D7
* row (string 158.6 ppm/K, iout0 slope -21 ppm/K at tt) leave that tilt's retune to the next pass.
* Q1's units now run at I/6: VBE1 falls by VT ln 6 = 46 mV and its TC by k ln 6 = -0.15 mV/K, so
* R2/R1 grows by about ln 6 / ln 8 (7.40 -> 8.26): l2 = 392u x 8.26/7.40 ~ 437u as a start;
* the same bench with the IPTAT load (tt, schematic, build/run/tune) gave +132.7 / +155.1 /
* +164.6 ppm/K at l2 = 437u / 444u / 447u (3.2 ppm/K per um): l2 = 443.2u gives +152.6 ppm/K,
* VBG 1.0950 V (was 1.0920 V), VTAP 0.60047 V (was 0.59885 V), IPTAT 10.04 uA, its slope
* 3248 ppm/K (run build/run/tune/k). l1 = 53u is kept: I ~ 2.0 uA sets IPTAT = 5 I ~ 10 uA.
* Retune l2 against the drawn string (l1 only for the branch current and IPTAT, ldt/ldb for VTAP).
* All four are the parameters below.
* Loop sign: VB moves with VBG through R1 + re2 (~28k of ~320k), VA through re1
* (~13k of ~310k), so VB rises faster than VA: hr_bgamp takes INP = VA, INN = VB.
* npn13G2: collector and base tied (diode-connected) at VA / the R1 foot, emitter and
* substrate pin bn at VSS. selft=0: self-heating at 2 uA is nil and selft=1 stalls the
* operating point at zero current.

.subckt hr_bgcore VBG VA VB VTAP VSS PC
.param l1=53u l2=443.2u ldt=880u ldb=1066u
* Drawn (layout/hr_bgcore.py): every resistor is straight rppd segments in series (LVS merges
* them; the split is listed here so that the schematic simulates the contact heads as drawn).
* Divider: 31 equal units of ldu = (ldt + ldb)/31 = 62.77u, RDT 14 and RDB 17 (880:1066 ->
* 14:17: RDT -0.14 %, RDB +0.10 %, VTAP/VBG = 17/31 = 0.5484 against 0.5478, +0.11 %); every
* unit carries its own two heads, so the ratio is 17/31 to the heads too. ldt + ldb now sets
* the divider current; the ratio is fixed by the drawing (14:17).
.param ldu={(ldt+ldb)/31}
* R2a, R2b: 2 uA branch resistors, ~886 squares (~230 kohm), w=0.5u; matched pair (drawn
* interdigitated), their ratio sets the branch-current ratio.
* Drawn: R2a and R2b as 8 series segments of l2/8 = 55.4u each (XR2A1..8, XR2B1..8), interdigitated
* ABAB.., with a dummy segment at each row end (both heads on VSS: LVS drops shorted dummies, so
* they are not listed). The seven extra head pairs add ~1 kohm (+0.45 %) to each of R2a and R2b
* (VBG +2 mV at tt with l2 = 392u; with the divider's 17/31, VTAP +1.7 mV: benches/core_hr_bgcore.sp).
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
* --- the HBT array: one common-centroid array of unit npn13G2 (Nx=1), each a separate instance
* so that each draws its own area error (the array's drawing: /work/coord/array.txt order).
* Why k = 6 units for Q1 (M1): the kit gives every npn13G2 instance area = agauss(1, 0.1, 1), a
* 10 % area sigma whatever its Nx, so one Q1 instance set ~91 % of sigma(VBG) = 2.2 % (model, 100
* seeds, 889c6b4 extracted: 2.18 %, slope 68.7 ppm/K; design note 58). k units average it:
* sigma(VBG) = VT 10 % sqrt((1 + R2/R1)^2/k + (R2/R1)^2/8k) = 2.59 mV x sqrt(85.7/k + 68.2/8k)
* = 10.3 mV (0.94 %) at k = 6 with R2/R1 = 8.26 (~2.2 %/sqrt(k)); k = 4 would halve the slope
* spread; k >= 6 holds IPTAT's +-20 % at 3 sigma untrimmed: IPTAT = 5 I (A_copies/A_Q1), sigma =
* 10 % sqrt(1.48^2 + 0.48^2/8 + 1/5)/sqrt(k) = 15.6 %/sqrt(k) = 6.4 % (3 sigma 19 %) at k = 6.
* Measured (model_bg seeds 1001-1100, tt, 3.3 V, schematic, build/run/mc; design note 77):
* sigma(VTAP) 1.13 %, slope sigma 30.9 ppm/K (one Q1 unit, cells of 9d7d176, same seeds: 2.47 %,
* 82.0 ppm/K); the rest over the array's 0.94 % is hr_bgamp's offset (VA - VB 0.72 mV rms x 9.4).
* IPTAT(27 C) sigma 6.35 %, seeds -16.7..+20.1 % (one of 100 just over the +20 % window).
* Q1: k = 6 units in parallel at VA, each at I/6 ~ 0.33 uA (VBE ~ VT ln 6 = 46 mV below a lone
* unit at I: R2/R1 grows by ln 6/ln 8 to keep VBG and the tilt, see l2 above).
XQ1_1 VA VA VSS VSS npn13G2 Nx=1 selft=0
XQ1_2 VA VA VSS VSS npn13G2 Nx=1 selft=0
XQ1_3 VA VA VSS VSS npn13G2 Nx=1 selft=0
XQ1_4 VA VA VSS VSS npn13G2 Nx=1 selft=0
XQ1_5 VA VA VSS VSS npn13G2 Nx=1 selft=0
XQ1_6 VA VA VSS VSS npn13G2 Nx=1 selft=0
* Q2: 8k = 48 units at VE2 (density ratio 8 kept: dVBE = VT ln 8).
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
* QP: IPTAT's copies, 5k = 30 units of Q1's size with base on VA, emitter on VSS, collectors on PC
* (held near V_BE by hr_ptat's cascode, so that the copies' VCE is Q1's and VEF = 189 V leaves
* < 0.05 % between them): 5 x I(Q1) ~ 10 uA, PTAT with R1's TC.
* Budgeted error, not buffered: their base current, 5 x 2 uA / beta = 10 uA/beta (beta ~350-1830
* over corners and temperature: 5.5-29 nA), is drawn from VA through R2a, so R2a's current exceeds
* R2b's by it and VA - VB moves; after the 27 C trim it moves the outputs by -0.05 to -0.17 % at
* 125 C and +0.05 to +0.09 % at -40 C (architecture rev 4, Error budget, inside the EA-offset line).
* A MOS buffer on VA would be worse: its offset reaches IPTAT at ~3.9 % per mV.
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
* it, v^2/4VT, and VA's shift reaches VBG x(1 + R2/R1) ~ 9.4 (8.4 with l2 = 392u). 4.5 mV peak at 100 MHz spent
* 90 % of the 0.2 % VTAP line. 2 pF (0.8 kohm at 100 MHz) against ~12 kohm (VA) and ~25 kohm
* (VB) cuts it >10x at 100 MHz; the poles it adds (6.6 MHz at VA, 3.2 MHz at VB) sit >20x
* above the loop's crossover (stab_bg). Equal on both nodes, so the pair sees equal loads.
XCVA VA VSS cap_cmim w=36.5u l=36.5u
XCVB VB VSS cap_cmim w=36.5u l=36.5u
* Cw_VBG, Cw_VA, Cw_VB (estimated wire loads) left out: the drawn wires are extracted.
.ends hr_bgcore
