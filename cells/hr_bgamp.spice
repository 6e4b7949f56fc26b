* hr_bgamp -- two-stage Miller amplifier of the horiref bandgap loop
*
* Holds VA = VB in hr_bgcore: INP = VA, INN = VB, OUT = VBG. VB rises faster than VA with
* VBG (through R1), so OUT must fall when INN rises: OUT = A (INP - INN).
* Stage 1: pMOS pair M1 (gate INN) / M2 (gate INP), pair n-well on the common source TAIL,
*   NMOS mirror load M3 (diode at KICK, on the INN side) / M4, output N1.
* Stage 2: NMOS common source M6 (gate N1) sinks from OUT; PMOS M7 sources the core's current
*   into OUT. M7 is a 17x copy of M1's current (M3 -> M3C -> diode MP7D -> M7), so that a
*   current into the M3 diode both pulls N1 down and turns M7 on: that diode is KICK, a
*   low-impedance node (1/gm ~ 70 kohm), where hr_startup injects while the core is off. An
*   injected current acts as an input offset of I/gm1 towards a higher VBG, so the kick wins
*   over the pair's own offset (second review, case 1).
* Bias: self-biased from VBG: RB drops VBG - VGS(MB) ~ 0.52 V -> IB ~ 1 uA, which tracks the
*   PTAT core current over corners (VGS and VBE fall together with temperature). MB mirrors
*   to the tail (via MBP -> MPB -> MPT, 1 uA), and to IBN (MBI, sinks 2.0 uA for hr_ea). With
*   VBG = 0 all is off: hr_startup covers the zero state.
* Currents at tt: tail 1.0, MPB 1.0, MP7D 0.5, M7 8.7 (core 5.2 + RB 1.0 + M6 2.5) uA from VDD;
*   plus the 2.0 uA sunk at IBN. Own budget (without the core and IBN): ~5 uA <= 8 uA.
* EMI: tail gate NP, M7 gate P7 bypassed to VDD, MB gate NB to VSS (cap_cmim), pair well on
*   its common source so that the tail node moves with the sources.
* Pair sizing with the EMI offset model (Lavarda, sec. 2.1.1, eqs 2.1-2.18; D3), for this pMOS
*   pair with its well on the common source and RF on VDD (v_CM = 300 mV, the gates on VA/VB are
*   held to VSS by the diodes): an input-referred rectified offset reaches VBG x(1 + R2/R1) ~ 8.4,
*   so the pair must keep it <= 0.1 mV (0.2 % VTAP allocation).
*   C_T (tail node to VDD, eq 2.18 for the well drawn): the sources' junctions are shorted (well on
*   TAIL); the tail MPT's centre drain, ad = 1.52 um^2 (2 fingers of 4 um, z2 = 0.38 um), at
*   C_j = 0.81 fF/um^2 / (1 + 2.0 V / 0.726 V)^0.331 = 0.52 fF/um^2 gives 0.8 fF; with its
*   sidewall and gate edge 0.2 fF and its Cgd (gate on VDD) 1.4 fF, C_T ~ 2.4 fF.
*   2 C_gs: weak inversion, 0.25 Cox W L + overlap = 0.25 x 4.97 fF/um^2 x 256 um^2 + 5.6 fF
*   = 324 fF a side. g_m = I_T/(2 n V_t) = 1 uA / (2 x 1.35 x 25.85 mV) = 14.3 uS, g_p = 14.3 /V.
*   |Y| = 2 g_m C_T w / |2 g_m + (2 C_gs + C_T) j w| = 0.09 uS at 10 MHz, 0.11 uS at 100 MHz.
*   V_OS / V_D = (g_p/2) V_CM |Y| / g_m = 0.013 (10 MHz), 0.016 (100 MHz): the ~1 mV of RF that
*   reaches VA - VB (emi bench, bg_rf_mv) gives <= 16 uV, six times under the 0.1 mV bound, so no
*   RC is added at VA/VB (it would sit inside the loop). horiref/emi.py holds this pair as BG_PAIR.
* Compensation: CC (cap_cmim, ~1 pF) from N1 to OUT; loop UGF ~ beta gm1 / (2 pi CC) with
*   beta = (VB - VA)/VBG ~ 0.05 small-signal, so the loop is slow and easy; stab_bg measures it.

.subckt hr_bgamp VDD VSS INP INN OUT IBN KICK
* --- bias from VBG ---
* RB: (1.09 - 0.57) V / 1 uA ~ 580 kohm, rppd w=0.5u (~2250 squares, drawn folded);
* l = 1130u gave IB = 1.0 uA, IBN = 2.0 uA at tt.
* Drawn: RB as 10 equal straight rppd segments of 113u in series, joined by metal (a bent
* resistor differs in LVS); the nine extra contact-head pairs add ~1.3 kohm (0.2 %).
XRB1 OUT RB1 VSS rppd w=0.5u l=113u
XRB2 RB1 RB2 VSS rppd w=0.5u l=113u
XRB3 RB2 RB3 VSS rppd w=0.5u l=113u
XRB4 RB3 RB4 VSS rppd w=0.5u l=113u
XRB5 RB4 RB5 VSS rppd w=0.5u l=113u
XRB6 RB5 RB6 VSS rppd w=0.5u l=113u
XRB7 RB6 RB7 VSS rppd w=0.5u l=113u
XRB8 RB7 RB8 VSS rppd w=0.5u l=113u
XRB9 RB8 RB9 VSS rppd w=0.5u l=113u
XRB10 RB9 NB VSS rppd w=0.5u l=113u
* MB: bias diode, W/L 20/2 (moderate inversion at 1 uA, VGS ~ 0.57 V leaves ~0.5 V on RB).
XMB NB NB VSS VSS sg13_hv_nmos w=20u l=2u ng=2
* MBI: IBN sink for hr_ea, 2x MB -> 2.0 uA; IBN sits ~1 V below VDD (well in saturation).
XMBI IBN NB VSS VSS sg13_hv_nmos w=40u l=2u ng=4
* MBP: 1x MB -> 1 uA into the PMOS bias diode.
XMBP NP NB VSS VSS sg13_hv_nmos w=20u l=2u ng=2
* MPB: PMOS bias diode, W/L 8/4 at 1 uA (VSG ~ 0.85 V).
XMPB NP NP VDD VDD sg13_hv_pmos w=8u l=4u ng=2
* MPT: tail, 1x MPB -> 1.0 uA; long L for output resistance (tail R0 in the EMI model).
XMPT TAIL NP VDD VDD sg13_hv_pmos w=8u l=4u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u  ; centre drain: small C_T; junctions as drawn (extraction of layout/hr_bgamp.py)
* --- stage 1 ---
* M1, M2: pMOS pair, W/L 32/8 at 0.5 uA each (weak inversion, gm ~ 14 uS); bulk on TAIL.
* L = 8u for output resistance: the first-stage gain sets the systematic VA - VB.
* Drawn: M1 as two halves W/L 16/8 ng=2 (drain in the centre), placed ABBA with the other side.
XM1A KICK INN TAIL TAIL sg13_hv_pmos w=16u l=8u ng=2
XM1B KICK INN TAIL TAIL sg13_hv_pmos w=16u l=8u ng=2
* Drawn: M2 as two halves W/L 16/8 ng=2 (drain in the centre), placed ABBA with the other side.
XM2A N1 INP TAIL TAIL sg13_hv_pmos w=16u l=8u ng=2
XM2B N1 INP TAIL TAIL sg13_hv_pmos w=16u l=8u ng=2
* M3, M4: NMOS mirror load, W/L 4/16 at 0.5 uA; long L for gain (ro4) and matching.
* Drawn: M3 as two halves W/L 2/16, interleaved with M3/M4/M3C in one centroid column.
XM3A KICK KICK VSS VSS sg13_hv_nmos w=2u l=16u
XM3B KICK KICK VSS VSS sg13_hv_nmos w=2u l=16u
* Drawn: M4 as two halves W/L 2/16, interleaved with M3/M4/M3C in one centroid column.
XM4A N1 KICK VSS VSS sg13_hv_nmos w=2u l=16u
XM4B N1 KICK VSS VSS sg13_hv_nmos w=2u l=16u
* --- stage 2 ---
* M6: NMOS common source, 4.75x M4 (W/L 19/16): it carries M7 - core - RB, 4.2x (slow) to
* 5.1x (fast) the M4 current, so N1 sits near the M3 diode voltage (small systematic offset).
XM6 OUT N1 VSS VSS sg13_hv_nmos w=19u l=16u ng=2
* M3C: 1x M3 -> 0.5 uA (the M1 current, plus any kick) into MP7D.
* Drawn: M3C as two halves W/L 2/16, interleaved with M3/M4/M3C in one centroid column.
XM3CA P7 KICK VSS VSS sg13_hv_nmos w=2u l=16u
XM3CB P7 KICK VSS VSS sg13_hv_nmos w=2u l=16u
* MP7D / M7: PMOS 1:17, 0.5 uA -> 8.7 uA: core + RB (6.2 uA at tt, 8.4 uA at fast) plus M6.
* The ratio keeps M6's share of M7 nearly constant over corners (M6 ratio above).
XMP7D P7 P7 VDD VDD sg13_hv_pmos w=2u l=4u
XM7 OUT P7 VDD VDD sg13_hv_pmos w=34u l=4u ng=17
* CC: Miller capacitor N1 -> OUT, 26u x 26u cap_cmim ~ 1.0 pF.
XCC N1 OUT cap_cmim w=26u l=26u
* --- bypass (held to the rail at RF) ---
* NP, P7 to VDD, NB to VSS: 15u x 15u cap_cmim ~ 0.34 pF each (poles ~ gm/C > 5 MHz).
XCNP NP VDD cap_cmim w=15u l=15u
XCP7 P7 VDD cap_cmim w=15u l=15u
XCNB NB VSS cap_cmim w=15u l=15u
.ends hr_bgamp
