* hr_startup -- start-up of the horiref bandgap
*
* Injects current into KICK (hr_bgamp's M3 diode, low impedance) until the core carries current,
* judged by VBG - VA = I(R2a) * R2 (~0.31..0.55 V in operation, ~0 in the zero state and in the
* near-zero state of the second review's case 1). The kick is not ended on VBG alone.
* Bias: MSR1..4 (PMOS, gate at VSS, 0.21 uA at ss, 125 C .. 0.47 uA at tt) into the NMOS diode MSN; MSN2 copies it 1:1 into
*   the PMOS diode MSP (gate NPS), which feeds the comparator tail, the inverter pull-up and the
*   BYPB pull-up. Runs from VDD alone, so it works from the zero state (startup_static).
* Comparator: pMOS pair MS1 (gate VA, 1x) / MS2 (gate VBG, 16x), weak inversion, NMOS load
*   MS3 (diode, MS2 side) / MS4 (4x, output X). X goes high when I(MS1) > 64 I(MS2), i.e. when
*   VBG - VA > n VT ln(64) ~ 0.15 V (0.11 V at -40 C, 0.19 V at 125 C), 36 % of the core's
*   VBG - VA at every temperature (both scale with VT), well above the ~10 mV of the near-zero state.
* Kick (F3, M2): proportional to I(MS2), not a fixed current. MK1 (4x MS3) -> MK2 diode -> MINJ
*   (16x MK2): ~64 x I(MS2), up to 6.9 uA at ss, 125 C, 9.4 uA at tt, 10.1 uA at ss, -40 C, and
*   falling as exp(-(VBG - VA)/n VT) as the core comes up, so it fades as the amplifier takes over
*   instead of stopping at full strength. The size is set by hr_bgamp's CP7 (~3.9 pF, F2): the kick
*   reaches P7 through the M3 -> M3C mirror at about half its value (the rest leaks through M1
*   while the tail is off), and a 1 uA kick (the 0.34 pF design) moved P7 at 0.1 V/us, so that P7
*   took ~8 us to reach M7's threshold at ss, 125 C (scratch probe of the startup deck).
*   Inverter MI / MIP: Y = not X; Y drives the series switch MSER (NMOS) between MINJ and KICK
*   and MKR, which pulls NK to VDD (MINJ off) once Y is low: the kick's end does not wait for MK2's
*   diode node to discharge by its own fading current (a first try with 0.15 pF on NK and no MKR
*   still drove 1.2 uA 1.5 us after the trip, and VBG reached 1.93 V at ss, 125 C).
*   MI's source through MIL (a 1x copy of the bias) and CY (~30 fF to VDD) make Y fall ~0.5 us
*   after X rises, so the fading kick keeps P7 held while the amplifier's tail gate NP (0.34 pF,
*   plus 2.2 pF of CNPF through the bypass) comes down once VBG has lifted NB. With a hard cut at
*   the trip the tail was still off, M7 let go, VBG fell from 1.1 to 0.85 V and crept back over
*   ~15 us (ss, 125 C: 7.6 % at 29..30 us, the startup row's window). A slower fall (CY 80 fF and
*   more) kept the kick on past the working point: 30 samples at ss, 125 C reached 1.4..1.9 %.
*   Core on: Y = 0 V, MSER has VGS = -V(KICK) ~ -0.8 V: off; NK at VDD, MINJ off; the injector's
*   drain J then rests at VDD with zero current.
* Bypass of the isolation RCs (M2): BYPB low closes hr_bgamp's and hr_ea's bypass switches. In the
*   first cut BYPB followed VDD through CBY until the bias came (switches open through the ramp,
*   15 us late at ss, 125 C). Now Y follows VDD through CY from power-up, so MBYN (gate Y) holds
*   BYPB low from VDD ~ 0.6 V on (BYPB 0.5 V at 2 us, 9 mV at 4 us at ss, 125 C), through the
*   whole ramp and the kick; once Y falls, MBYP (1/8 of MSP, 25..60 nA) charges CBY + wire
*   (~0.36 pF) at 0.07 V/us (ss, 125 C) .. 0.1 V/us (ss, -40 C, tt), so the switches open
*   11..21 us after the kick ends (BYPB at VDD - 1.45 V: ~22 us at ss, -40 C and tt, ~33 us at
*   ss, 125 C), once the amplifier's self-bias loop (R8) has settled with the RCs shorted. With
*   MBYP at 1/2 of MSP they opened 3..6 us after the kick, the RC entered the R8 loop while it was
*   still settling, and 10 samples at ss, -40 C read up to 3.66 %; never opened, 0.48 %; at 1/8
*   of MSP, 0.80 %; at 1/16, 0.43 %, but then the release fell at 35..52 us, inside the emi
*   bench's RF-off window (30..40 us) and the trim benches' 40..60 us windows of that time: not
*   taken. (Those windows have since moved to 40..50 us and 60..70 us, design notes 64-65.)
*   BYPB then sits at VDD, its rail, held there by MBYP and at RF by CBY (to VDD), so the off
*   switches' Vsg (~-0.85 V) carries no RF.
* Speed (startup deck, nominal, schematic; H2's runs, before hr_bgamp's start-up aids of H4): the kick starts at 9.8 us at ss, 125 C
*   (15.5 us on the drawn core before, review F3), 9.4 us at ss, -40 C, 8.0 us at tt. VBG still
*   overshoots on the way up (1.62 V at 12 us at ss, 125 C; 1.73 V at 11 us at ss, -40 C; 1.92 V
*   at 9.5 us at tt): P7 (3.9 pF) is pulled below its working level before the comparator trips,
*   and only MP7D's diode current brings it back. The bias chain of the first
*   cut (4 x 0.5u/100u) filled its own channel charge (~1 pF of gate, gate at VSS) from its own
*   ~0.1 uA: NN stayed at or below 0.17 V until 14 us at ss, 125 C; L = 25 um gives 4x the
*   current and 1/4 of the charge (a 16x shorter fill) and NN reaches 0.36 V at 6 us.
* Static current with the core on (device currents read at 90 us in the startup deck, nominal,
*   schematic, H2's runs): tt: chain 0.47, MSP 0.47, MST 0.26, MIP 0.26 (through MI and MIL),
*   MBYP 0 (BYPB at VDD): 1.45 uA, against the 1 uA budget of the first cut (0.64 uA): the chain's
*   current is the price of its speed. ss, 125 C: chain 0.21 uA, ~0.65 uA in all.
* EMI: NPS held to VDD by CNPS, BYPB by CBY; Y held to VDD by CY (MSER and MBYN stay off by >= 0.47 V at the
*   300 mV peak); NK has no capacitor (MINJ sits behind the off MSER).

.subckt hr_startup VDD VSS VBG VA KICK BYPB Y YB
* --- bias ---
* MSR1..4: 4 x (0.5u/25u) PMOS in series, gate at VSS: W/L = 0.5/100. L = 25u (was 100u): 4x the
* current and 1/4 of the gate charge that the chain must fill from itself before NN rises.
XMSR1 R1 VSS VDD VDD sg13_hv_pmos w=0.5u l=25u
XMSR2 R2 VSS R1 VDD sg13_hv_pmos w=0.5u l=25u
XMSR3 R3 VSS R2 VDD sg13_hv_pmos w=0.5u l=25u
XMSR4 NN VSS R3 VDD sg13_hv_pmos w=0.5u l=25u
* MSN / MSN2: NMOS 1:1 mirror, W/L 8/4 (weak inversion at 0.21..0.47 uA): MSP carries the chain's
* current, so NPS is pulled down as fast as the chain allows.
XMSN NN NN VSS VSS sg13_hv_nmos w=8u l=4u
XMSN2 NPS NN VSS VSS sg13_hv_nmos w=8u l=4u
* MSP: PMOS diode, W/L 2/4.
XMSP NPS NPS VDD VDD sg13_hv_pmos w=2u l=4u
* --- comparator ---
* MST: comparator tail, W/L 1/4, half of MSP. (A 4x tail made the pair leave weak inversion at
* ff, -40 C, its threshold rose to the core's VBG - VA and one sample relaxed between kick and
* trip: startup, fast, -40 C, one of 10 samples at 25.8 %.)
XMST TS NPS VDD VDD sg13_hv_pmos w=1u l=4u
* MS1 (gate VA) 1x, MS2 (gate VBG) 16x: W/L 2/2 and 32/2, weak inversion; bulk on TS.
XMS1 X VA TS TS sg13_hv_pmos w=2u l=2u
XMS2 D2 VBG TS TS sg13_hv_pmos w=32u l=2u ng=4
* MS3 diode 1x, MS4 4x: W/L 1/4 and 4/4.
XMS3 D2 D2 VSS VSS sg13_hv_nmos w=1u l=4u
XMS4 X D2 VSS VSS sg13_hv_nmos w=4u l=4u
* --- inverter ---
* MI: W/L 1/2, pulls Y to VSS when X is high, through MIL (1x MSN: the chain's current) so that
* CY (4u x 4u cap_cmim, ~30 fF, to VDD) sets Y's fall to ~0.5 us; MIP: pull-up, 1/2 of MSP.
XMI Y X YS VSS sg13_hv_nmos w=1u l=2u
XMIL YS NN VSS VSS sg13_hv_nmos w=8u l=4u
XCY Y VDD cap_cmim w=4u l=4u
XMIP Y NPS VDD VDD sg13_hv_pmos w=1u l=4u
* --- proportional injector ---
* MK1: 4x MS3, copies I(MS2) x 4 into the PMOS diode MK2 (W/L 1/1); MINJ (W/L 16/1) mirrors it
* 16x: kick ~64 x I(MS2). Short L keeps MK2's node fast (the kick must fade as I(MS2) does).
XMK1 NK D2 VSS VSS sg13_hv_nmos w=4u l=4u
XMK2 NK NK VDD VDD sg13_hv_pmos w=1u l=1u
XMINJ J NK VDD VDD sg13_hv_pmos w=16u l=1u
* MKR: W/L 1/1, NK to VDD once Y is low: MINJ off at once when the kick ends, and in operation.
XMKR NK Y VDD VDD sg13_hv_pmos w=1u l=1u
* MSER: series switch W/L 1/1, gate Y; reverse VGS when off.
XMSER J Y KICK VSS sg13_hv_nmos w=1u l=1u
* NPS held to VDD at RF: 10u x 10u cap_cmim ~ 0.15 pF.
XCNPS NPS VDD cap_cmim w=10u l=10u
* --- bias-gate bypass (M2): BYPB low closes the series-rppd bypass switches of hr_bgamp's tail
* gate and hr_ea's bias gates from power-up, through the kick and for 11..21 us after ---
* MBYN: W/L 1/2, pulls BYPB to VSS while Y is high. MBYP: pull-up, W/L 1/16, 1/8 of MSP.
* CBY: 15u x 15u cap_cmim (~0.34 pF) to VDD: sets the rise (~0.07..0.1 V/us once Y falls) and
* holds BYPB to VDD at RF in operation.
XMBYN BYPB Y VSS VSS sg13_hv_nmos w=1u l=2u
XMBYP BYPB NPS VDD VDD sg13_hv_pmos w=1u l=16u
XCBY BYPB VDD cap_cmim w=15u l=15u
* --- drivers for hr_bgamp's start-up aids (H4): Y itself (its tail pre-bias sink MNS) and YB,
* its inverse (the P7 diode switch SP7); W/L 1/1 each, no static current (Y at 0 V or VDD) ---
XMYBN YB Y VSS VSS sg13_hv_nmos w=1u l=1u
XMYBP YB Y VDD VDD sg13_hv_pmos w=1u l=1u
Cw_BYPB BYPB VSS 20f  $ estimated wire load (BYPB runs from hr_bandgap into hr_vtoi), leaves the schematic once drawn
Cw_KICK KICK VSS 5f  $ estimated wire load, leaves the schematic once drawn
.ends hr_startup
