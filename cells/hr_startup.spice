* hr_startup -- start-up of the horiref bandgap
*
* Injects ~0.5 uA into KICK (hr_bgamp's M3 diode, low impedance) until the core carries
* current, judged by VBG - VA = I(R2a) * R2 (~0.45 V at tt, ~0 in the zero state and in the
* near-zero state of the second review's case 1). The kick is not ended on VBG alone.
* Bias: MSR1..4 (long PMOS, gate at VSS, ~0.1 uA) into the NMOS diode MSN; MSN2 copies it into
*   the PMOS diode MSP (gate NPS), which feeds the comparator tail, the inverter pull-up and the
*   injector. Runs from VDD alone, so it works from the zero state.
* Comparator: pMOS pair MS1 (gate VA, 1x) / MS2 (gate VBG, 4x), weak inversion, NMOS load
*   MS3 (diode, MS2 side) / MS4 (4x, output X). X goes high when I(MS1) > 4 I(MS2), i.e. when
*   VBG - VA > n VT ln(16) ~ 0.1 V (75 mV at -40 C, 130 mV at 125 C), below the 0.33 V that
*   the core gives at slow, well above the ~10 mV of the near-zero state.
* Inverter MI / MIP: Y = not X. Y drives the series switch MSER (NMOS) between the injector
*   MINJ and KICK. Core on: Y = 0 V, MSER has VGS = -V(KICK) ~ -0.6 V: off, leakage << 3 nA
*   at ff/125 C (D8); the injector's drain J then rests at VDD with zero current.
* EMI: the injector's gate NPS is held to VDD by cap_cmim.
* Static current with the core on: MSR 0.1 + MSP 0.1 + tail 0.1 + MIP 0.1 ~ 0.4 uA (<= 1 uA).

.subckt hr_startup VDD VSS VBG VA KICK
* --- bias ---
* MSR1..4: 4 x (0.5u/100u) PMOS in series, gate at VSS: W/L = 0.5/400 -> ~0.11 uA at 3.3 V
* (0.08 uA at slow 2.7 V): a resistor-like source that needs nothing but VDD.
XMSR1 R1 VSS VDD VDD sg13_hv_pmos w=0.5u l=100u
XMSR2 R2 VSS R1 VDD sg13_hv_pmos w=0.5u l=100u
XMSR3 R3 VSS R2 VDD sg13_hv_pmos w=0.5u l=100u
XMSR4 NN VSS R3 VDD sg13_hv_pmos w=0.5u l=100u
* MSN / MSN2: NMOS 1:1 mirror, W/L 2/4 (weak inversion at 0.1 uA).
XMSN NN NN VSS VSS sg13_hv_nmos w=2u l=4u
XMSN2 NPS NN VSS VSS sg13_hv_nmos w=2u l=4u
* MSP: PMOS diode, W/L 1/4 at 0.1 uA. Copies: MST (tail, 1x), MIP (1x), MINJ (5x: ~0.5 uA).
XMSP NPS NPS VDD VDD sg13_hv_pmos w=1u l=4u
* --- comparator ---
XMST TS NPS VDD VDD sg13_hv_pmos w=1u l=4u
* MS1 (gate VA) 1x, MS2 (gate VBG) 4x: W/L 2/2 and 8/2, weak inversion; bulk on TS.
XMS1 X VA TS TS sg13_hv_pmos w=2u l=2u
XMS2 D2 VBG TS TS sg13_hv_pmos w=8u l=2u ng=2
* MS3 diode 1x, MS4 4x: W/L 1/4 and 4/4.
XMS3 D2 D2 VSS VSS sg13_hv_nmos w=1u l=4u
XMS4 X D2 VSS VSS sg13_hv_nmos w=4u l=4u
* --- inverter ---
* MI: W/L 1/2, pulls Y to VSS when X is high; MIP: 0.1 uA pull-up (1x MSP).
XMI Y X VSS VSS sg13_hv_nmos w=1u l=2u
XMIP Y NPS VDD VDD sg13_hv_pmos w=1u l=4u
* --- injector ---
* MINJ: 5x MSP, W/L 5/4 -> ~0.5 uA, about the M1 current in hr_bgamp: as an input offset it is
* ~35 mV, far above the pair's mismatch.
XMINJ J NPS VDD VDD sg13_hv_pmos w=5u l=4u
* MSER: series switch W/L 1/1, gate Y; reverse VGS when off.
XMSER J Y KICK VSS sg13_hv_nmos w=1u l=1u
* NPS held to VDD at RF: 10u x 10u cap_cmim ~ 0.15 pF.
XCNPS NPS VDD cap_cmim w=10u l=10u
Cw_KICK KICK VSS 5f  $ estimated wire load, leaves the schematic once drawn
.ends hr_startup
