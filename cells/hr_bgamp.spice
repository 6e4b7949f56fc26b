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
* Compensation: CC (cap_cmim, ~0.5 pF) from N1 to OUT; loop UGF ~ beta gm1 / (2 pi CC) with
*   beta = (VB - VA)/VBG ~ 0.05 small-signal, so the loop is slow and easy; stab_bg measures it.

.subckt hr_bgamp VDD VSS INP INN OUT IBN KICK BYPB KON KONB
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
* Tail gate isolated from its diode (F1): NP -> RNP -> NPF, NPF held to VDD by CNPF, so that the
* tail's Vsg does not follow the RF that MBP's gate (NB, fed from VBG through RB) puts on NP.
* RNP: 16 straight rppd segments of 96u (1536u, ~0.79 Mohm), with CNPF 42u x 42u (~2.7 pF): corner
* 75 kHz tt, 63 kHz slow, 91 kHz fast, 94 kHz at res/cap bcs and -40 C, the highest (scratch ac
* deck of RNP + CNPF, build/h1-scratch/rc); 38u x 38u gave 110 kHz fast and 114 kHz bcs cold,
* over the 100 kHz bound. No DC current flows in RNP (gate only): at ff, 125 C, 3.6 V the
* junction leakage into NPF drops 1.7 uV on it (operating point of the bandgap, scratch deck).
* Rest of M2: the RC sits in the start-up path; SNP bypasses RNP while the kick is on, but CNPF
* still hangs on NP then (3.1 pF with CNP): MBP's sub-uA early in the kick pulls it 0.85 V below
* VDD in ~4 us, so the tail turns on late; at slow, drawn, BYPB held low, VBG's first peak comes at
* 22 us and settles by ~40 us (CNPF cut to 0.15 pF in a scratch copy: 18 us, ~30 us; 889c6b4:
* 14 us, 22 us). An .option rshunt=1e10 (bg_startup, startup_static; emi and op_run now 1e12) draws
* 0.24 nA from each of RNP's nodes: NPF sits 5.3..5.6 mV below NP there (0.1 mV at 1e12), ~20 %
* of the tail current at slow, a bench artefact that shrinks only with fewer, larger resistors.
* RNP's body (bn) is VDD: it is drawn over the VDD well. The kit's rppd card carries ~0.15 pF
* of distributed body capacitance on 1536u x 0.5u (cax 0.09 fF/um^2, cpx 0.025 fF/um); with the
* body on VSS it divided VDD's RF against CNPF and left 9.8 mV of 1 MHz on VDD - NPF (half of
* NP's 21 mV; drawn core at ss, -40 C, 3.3 V, 300 mV at the pin, scratch copy of the emi deck).
XRNP1 NP np1 VDD rppd w=0.5u l=96u
XRNP2 np1 np2 VDD rppd w=0.5u l=96u
XRNP3 np2 np3 VDD rppd w=0.5u l=96u
XRNP4 np3 np4 VDD rppd w=0.5u l=96u
XRNP5 np4 np5 VDD rppd w=0.5u l=96u
XRNP6 np5 np6 VDD rppd w=0.5u l=96u
XRNP7 np6 np7 VDD rppd w=0.5u l=96u
XRNP8 np7 np8 VDD rppd w=0.5u l=96u
XRNP9 np8 np9 VDD rppd w=0.5u l=96u
XRNP10 np9 np10 VDD rppd w=0.5u l=96u
XRNP11 np10 np11 VDD rppd w=0.5u l=96u
XRNP12 np11 np12 VDD rppd w=0.5u l=96u
XRNP13 np12 np13 VDD rppd w=0.5u l=96u
XRNP14 np13 np14 VDD rppd w=0.5u l=96u
XRNP15 np14 np15 VDD rppd w=0.5u l=96u
XRNP16 np15 NPF VDD rppd w=0.5u l=96u
XCNPF NPF VDD cap_cmim w=42u l=42u
* SNP: bypass of RNP while hr_startup kicks and for a few us after (M2): BYPB low closes it
* (Vsg ~1.7..2.6 V: Ron ~ tens of kohm << RNP); in operation BYPB sits at VDD (gate at its rail,
* Vsg ~ -0.85 V: off; Vds ~ 0, so only its drain junction leaks, inside the 1.7 uV above).
* W/L 1/1: small junctions on NPF and NP.
XSNP NPF BYPB NP VDD sg13_hv_pmos w=1u l=1u
* MPT: tail, 1x MPB -> 1.0 uA; long L for output resistance (tail R0 in the EMI model).
XMPT TAIL NPF VDD VDD sg13_hv_pmos w=8u l=4u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u  ; centre drain: small C_T; junctions as drawn (extraction of layout/hr_bgamp.py)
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
* CC: Miller capacitor N1 -> OUT, 18u x 18u cap_cmim ~ 0.5 pF (26u x 26u, ~1.0 pF, until issue 13).
*   Why smaller: the bias loop (R8: VBG -> RB -> IB -> tail -> M1's share -> M3C -> M7, 17 x
*   half the tail into OUT) is positive feedback, ~0.6 of the output node's conductance, and slow
*   through RNP/CNPF and NP/P7's capacitors; it puts a pole-zero doublet into the bandgap loop
*   between ~5 and ~60 kHz (loop phase -117 deg at 25 kHz, ss, 27 C, 3.3 V; with IB fed from a fixed
*   source instead of VBG the doublet is gone and the phase stays at -86 deg: scratch copies of
*   stab_bg, design note 82). With 1 pF the loop crossed at 55 kHz, inside the doublet: the whole
*   circuit rang after the start-up at ~28 kHz with a 6.5 us decay (whole-circuit probe at ss,
*   27 C, 3.3 V: IOUT0 -0.019..-0.024 % between 50-60 us and 60-70 us in two samples, the trim
*   bench's settle bound 0.02 %). 0.5 pF puts the crossing at 80-100 kHz, above the doublet's zero,
*   where the phase has recovered: stab_bg (drawn, tt / slow / fast) 76.0 / 76.4 / 74.2 deg (1 pF:
*   75.5 / 75.8 / 73.7 on the schematic), bg_step 2.4..3.0 %, and the same probe, drawn, four
*   samples: 0.001..0.009 % between the two windows. 0.7 pF (22u) left 0.006..0.014 % on the
*   schematic; 2 pF (32u) rang longer.
XCC N1 OUT cap_cmim w=18u l=18u
* --- bypass (held to the rail at RF) ---
* NP, NB: 15u x 15u cap_cmim ~ 0.34 pF each. P7 (F2): 51u x 51u ~ 3.9 pF, so that the drawn
* coupling onto P7 (extraction of layout/hr_bgamp.py: OUT 15 fF, VSS 12 fF, KICK 8 fF; 20, 7.5 and
* 9 fF in the first drawing) is divided ~11x further than with 0.34 pF. Its cost
* to the loops is small (schematic, ss, -40 C, 2.7 V, scratch copies of the stab_bg and bg_step
* decks): 0.34 / 1.9 / 3.9 pF give bg_phase_margin 77.2 / 75.0 / 73.8 deg and bg_step 16.6 / 19.1 /
* 20.3 % (with CNPF 38u and RNP's body on VSS); so the largest of "a few pF" is kept. As committed
* (CNPF 42u, RNP on the VDD well), tt / slow / fast: schematic stab_bg 75.5 / 75.8 / 73.7 deg,
* bg_step 5.4 / 3.9 / 5.7 %; drawn leaves extracted 74.9 / 75.3 / 73.1 deg, 2.9 / 2.3 / 3.4 %.
* Drawn core at 1 MHz, 300 mV at the pin, settled (scratch copy of the emi deck with RF from 70 us):
* 1.9 pF and 3.9 pF give the same shift at slow (-0.009 %), VBG's RF 14 / 8 mV, P7's 5.3 / 2.9 mV;
* 0.34 pF gives -0.036 % and 38 mV. 3.9 pF delays the kick's first VBG rise by ~1.5 us against
* 1.9 pF (slow), which the start-up's margin pays (M2).
XCNP NP VDD cap_cmim w=15u l=15u
XCP7 P7 VDD cap_cmim w=51u l=51u
XCNB NB VSS cap_cmim w=15u l=15u
* --- start-up aids (H4): KON is hr_startup's Y (high from power-up until the kick ends, then
* 0 V), KONB its inverse (hr_startup's MYBN/MYBP) ---
* Drawn core at ss, -40 C, 2.7 V before these (startup deck with wrdata, commit 3db05f0): the
* kick pulled P7 to 1.62 V (1.73 V in operation), so that M7 drove ~17x the kick's share into
* VBG (1.79 V at 11 us); the tail was still off then (NP at 2.44 V: MBP's sub-uA into NP's
* 3.1 pF), so the first stage could not hold N1, which fell to 0.35 V with VBG's undershoot
* (0.97 V at 14 us) and climbed back to M6's 0.83 V over ~15 us: VBG +12 % at 20 us, 0.96 %
* at the startup row's window (29..30 us), up to 8.1 % in 10 samples.
* MNS: tail pre-bias, sinks ~1 uA from NP while KON is high (through the ramp and the kick),
* so that the tail and the pair run before VBG rises and the first stage holds N1 through the
* kick's end. W/L 0.5/20 (its gate, KON, at VDD while kicking: ~1 uA). Scratch copies of the drawn startup deck (ss,
* -40 C and 125 C, 2.7 V; nominal and samples 2, 5, 10): 1u/5u (8x) drove the tail so hard that
* the comparator re-tripped (kick on and off, 5.5 % at -40 C); 0.5u/40u gave 1.0 % at -40 C and
* 5.4 % at 125 C (sample 10); 0.5u/10u 2.7 % at 125 C (sample 10); 0.5u/20u 0.20 / 0.93 %.
* In operation KON = 0 V: off, its drain junction on NP only.
XMNS NP KON VSS VSS sg13_hv_nmos w=0.5u l=20u
* MP7X / SP7: a second diode (4x MP7D) in parallel with MP7D while KONB is low, so that M7
* mirrors the kick's share at 17/5 (not 17) and P7 stays nearer its working level (scratch
* probe, ss, -40 C: VBG's first peak 1.39 V, was 1.79 V). The same scratch decks: 2x gave 0.89 %
* at 125 C (sample 5); 6x 0.63 % over samples 1..10 at -40 C and 125 C but 1.04 % at 125 C in
* sample 24 (4x: 0.19 % there); 8x (17/9) was too weak at 125 C (the core came up at 15 us,
* 1.49 % nominal). SP7 W/L 2/1: Ron ~ tens of kohm at Vsg ~ 1 V, beside the 1/gm of MP7X. Off
* in operation (KONB at VDD, Vsg ~ -1 V); its junction on P7 only (P7 ~3.9 pF).
* Drawn core with these (signoff sim signoff/horiref.toml startup, commit c324d18, 10 samples
* unless said): the startup row at slow 0.0025..0.20 % (was 0.27..8.11 %), tt 0.13..0.25 %, fast
* 0.04..0.11 %; ff, -40 C, 3.6 V 0.001..0.026 %; ss, 125 C, 2.7 V, 30 samples 0.19..0.93 %, 10
* of them over 0.5 % (was up to 1.68 %, 7 over 1 %).
* Not cured: the bandgap loop's slow mode after the kick (VBG -4 % at 14 us, +0.26 % at
* 28..30 us, settled by ~38 us at ss, -40 C, 3.3 V in the emi bench): the self-bias loop (R8)
* with RNP/CNPF in it once BYPB opens, and N1's ~7 pF (M6's gate and CC with a second-stage gain
* of ~3; estimated from the slopes of a scratch probe, ss, 125 C, sample 10) charged by a few
* tens of nA of the pair's differential current.
XSP7 P7 KONB P7X VDD sg13_hv_pmos w=2u l=1u
XMP7X P7X P7X VDD VDD sg13_hv_pmos w=8u l=4u ng=2
.ends hr_bgamp
