* hr_startup -- start-up of the horiref bandgap
*
* Injects ~2.5 uA into KICK (hr_bgamp's M3 diode, low impedance) until the core carries
* current, judged by VBG - VA = I(R2a) * R2 (~0.31..0.45 V in operation, ~0 in the zero state and
* in the near-zero state of the second review's case 1). The kick is not ended on VBG alone.
* Bias: MSR1..4 (long PMOS, gate at VSS, ~0.1 uA) into the NMOS diode MSN; MSN2 copies it at 2x
*   into the PMOS diode MSP (gate NPS), which feeds the comparator tail, the inverter pull-up and
*   the injector. Runs from VDD alone, so it works from the zero state (startup_static).
* Comparator: pMOS pair MS1 (gate VA, 1x) / MS2 (gate VBG, 4x), weak inversion, NMOS load
*   MS3 (diode, MS2 side) / MS4 (4x, output X). X goes high when I(MS1) > 4 I(MS2), i.e. when
*   VBG - VA > n VT ln(16) ~ 0.1 V (75 mV at -40 C, 130 mV at 125 C), below the 0.31 V that
*   the core gives at slow, well above the ~10 mV of the near-zero state.
* Inverter MI / MIP: Y = not X. Y drives the series switch MSER (NMOS) between the injector
*   MINJ and KICK. Core on: Y = 0 V, MSER has VGS = -V(KICK) ~ -0.8 V: off; its off-current into
*   KICK is 29 fA at fast, 125 C (a scratch operating-point deck; <= 3 nA, D8; the kick bench
*   shows its effect on the output); the injector's drain J then
*   rests at VDD with zero current.
* Speed (startup row, slow, ss, 2.7 V, -40 C, 10 us ramp): the first cut (0.08 uA bias at 1:1,
*   0.5 uA kick) switched the injector on at 14.6 us and the core reached VBG = 0.9 V at 18.7 us.
*   The bias now reaches the injector gate at 2x and the kick is 5x: injector on at 13.4 us,
*   VBG = 0.9 V at 14.5 us. What is left of the delay is the ramp itself and the MSR chain's own
*   channel charge (it conducts only above VDD ~ 2.2 V at slow).
* EMI: the injector's gate NPS is held to VDD by cap_cmim.
* Static current with the core on (scratch operating-point deck): 0.64 uA tt, 0.46 uA slow, 0.63 uA fast; 1.04 uA at ff,
*   3.6 V, -40 C, where the gate-at-VSS chain is strongest (budget 1 uA at tt).

.subckt hr_startup VDD VSS VBG VA KICK
* --- bias ---
* MSR1..4: 4 x (0.5u/100u) PMOS in series, gate at VSS: W/L = 0.5/400 -> ~0.11 uA at 3.3 V
* (0.08 uA at slow 2.7 V): a resistor-like source that needs nothing but VDD.
XMSR1 R1 VSS VDD VDD sg13_hv_pmos w=0.5u l=100u
XMSR2 R2 VSS R1 VDD sg13_hv_pmos w=0.5u l=100u
XMSR3 R3 VSS R2 VDD sg13_hv_pmos w=0.5u l=100u
XMSR4 NN VSS R3 VDD sg13_hv_pmos w=0.5u l=100u
* MSN / MSN2: NMOS 1:2 mirror, W/L 2/4 and 4/4 (weak inversion at 0.1 / 0.2 uA). MSN2 at 2x
* discharges NPS (held at VDD by CNPS through the ramp) in half the time of the 1:1 first cut.
XMSN NN NN VSS VSS sg13_hv_nmos w=2u l=4u
XMSN2 NPS NN VSS VSS sg13_hv_nmos w=4u l=4u
* MSP: PMOS diode, W/L 2/4 at 0.2 uA (same density as before, so NPS sits where it did).
* Copies: MST (tail, 1/2: 0.1 uA), MIP (1/2: 0.1 uA), MINJ (W/L 4 against 0.5: ~2.5 uA).
XMSP NPS NPS VDD VDD sg13_hv_pmos w=2u l=4u
* --- comparator ---
* MST: comparator tail, W/L 1/4, half of MSP: 0.1 uA.
XMST TS NPS VDD VDD sg13_hv_pmos w=1u l=4u
* MS1 (gate VA) 1x, MS2 (gate VBG) 4x: W/L 2/2 and 8/2, weak inversion; bulk on TS.
XMS1 X VA TS TS sg13_hv_pmos w=2u l=2u
XMS2 D2 VBG TS TS sg13_hv_pmos w=8u l=2u ng=2
* MS3 diode 1x, MS4 4x: W/L 1/4 and 4/4.
XMS3 D2 D2 VSS VSS sg13_hv_nmos w=1u l=4u
XMS4 X D2 VSS VSS sg13_hv_nmos w=4u l=4u
* --- inverter ---
* MI: W/L 1/2, pulls Y to VSS when X is high; MIP: 0.1 uA pull-up (1/2 of MSP).
XMI Y X VSS VSS sg13_hv_nmos w=1u l=2u
XMIP Y NPS VDD VDD sg13_hv_pmos w=1u l=4u
* --- injector ---
* MINJ: W/L 4/1, 8x MSP's W/L -> 2.5 uA tt (1.8 uA slow, 4.2 uA at ff, -40 C): it pulls the
* bgamp's P7 (M7 gate, ~1.1 pF from VDD) down about 5x faster than the 0.5 uA first cut, and
* the short L keeps its gate small (4 um^2, was 20 um^2), so NPS has less to discharge. As an
* input offset of the bgamp it is far above the pair's mismatch (the kick always wins).
XMINJ J NPS VDD VDD sg13_hv_pmos w=4u l=1u
* MSER: series switch W/L 1/1, gate Y; reverse VGS when off.
XMSER J Y KICK VSS sg13_hv_nmos w=1u l=1u
* NPS held to VDD at RF: 10u x 10u cap_cmim ~ 0.15 pF.
XCNPS NPS VDD cap_cmim w=10u l=10u
Cw_KICK KICK VSS 5f  $ estimated wire load, leaves the schematic once drawn
.ends hr_startup
