* hr_lshift: five 1.2 V -> VDD level shifters for the trim code (D at VDDD level from the trim
* register; Q = D at VDD level, QB its complement), driving hr_trim's RC-filtered tree gates.
*
* Each bit: an inverter on VDDD makes DB (VDDD feeds nothing else); nMOS pull-downs on D and DB
* set the latch nodes A (low for D = 1) and B (low for D = 0); cross-coupled pMOS pull-ups, each
* in series with a long pMOS whose gate is on VSS (current limit, so that the 1.08 V pull-down at
* ss, -40 C, 3.6 V wins with margin); one nMOS keeper holds the code-16 low node when VDDD is
* absent; Q = inv(A), QB = inv(B) at VDD. Static current: none in either state (every gate is
* at a rail; leakage only: lshift bench, < 5 nA for all five bits at ff, 125 C).
*
* VDDD absent (VDDD = 0, D = 0, both pull-downs off): each latch is skewed to its code-16 state
* (Q4 = 1, Q3..Q0 = 0) while VDD comes up: the node that must end high (H) has the wider
* cross-coupled pMOS, no keeper and a cap_cmim to VDD; the node that must end low (L) has the
* keeper (gate on H) and a cap_cmim to VSS. Bits 3..0: H = A, L = B. Bit 4: H = B, L = A.
* A keeper on H too (a symmetric keeper pair) lost to a 0.3 V residue left on L when VDD restarts
* from 0 at ff, 125 C (H's keeper, gated by L, held H low): H has none, so it follows VDD.
* A latch that already holds a code when VDDD goes away keeps that code (a valid code, not a
* metastable one) until VDD is cycled: a zero-current latch cannot tell a missing VDDD from D = 0.
*
* Sizes (all sg13_hv, L in um):
*   DB inverter (VDDD): p 1/0.5, n 0.5/0.5: drives two gates of a few fF.
*   pull-downs 2/0.5: 72 uA at Vgs = 1.08 V (ss, -40 C, 3.6 V) against the limiter's 6.4 uA: 11x.
*   limiters 0.5/10, gate on VSS: 3.3 uA (ss, 2.7 V) .. 6.4 uA (ss, 3.6 V); toggle <= 41 ns.
*   cross-coupled pMOS 2/0.5 on H, 0.5/0.5 on L (skew); keeper 1/1 on L only (skew).
*   output inverters p 4/0.5, n 2/0.5: a few kohm against the 10 kohm + 1 pF tree-gate filter.
*   skew caps cmim 6u x 6u (~55 fF).
.subckt hr_lshift VDD VDDD VSS D4 D3 D2 D1 D0 Q4 Q3 Q2 Q1 Q0 QB4 QB3 QB2 QB1 QB0
*
* --- bit 4: code-16 state Q4 = 1 (H = B4, L = A4)
* DB inverter on VDDD (p 1/0.5, n 0.5/0.5: two small gates), pMOS in its own VDDD well
XPI4 DB4 D4 VDDD VDDD sg13_hv_pmos w=1u l=0.5u
XNI4 DB4 D4 VSS VSS sg13_hv_nmos w=0.5u l=0.5u
* pull-downs 2/0.5: D = 1 pulls A low, DB = 1 pulls B low; 11x the limiter at 1.08 V, ss
XNA4 A4 D4 VSS VSS sg13_hv_nmos w=2u l=0.5u
XNB4 B4 DB4 VSS VSS sg13_hv_nmos w=2u l=0.5u
* current limiters 0.5/10, gate on VSS: 3.3..6.4 uA at Vsg = VDD
XPLA4 PA4 VSS VDD VDD sg13_hv_pmos w=0.5u l=10u
XPLB4 PB4 VSS VDD VDD sg13_hv_pmos w=0.5u l=10u
* cross-coupled pull-ups, 2/0.5 on B4, 0.5/0.5 on A4 (skew)
XPA4 A4 B4 PA4 VDD sg13_hv_pmos w=0.5u l=0.5u
XPB4 B4 A4 PB4 VDD sg13_hv_pmos w=2u l=0.5u
* keeper 1/1 on A4 only (gate B4): holds A4 low with VDDD absent; B4 has none (skew)
XK4 A4 B4 VSS VSS sg13_hv_nmos w=1u l=1u
* skew caps, cmim 6u x 6u (~55 fF): B4 to VDD, A4 to VSS
XCH4 B4 VDD cap_cmim w=6u l=6u
XCL4 A4 VSS cap_cmim w=6u l=6u
* output inverters at VDD, p 4/0.5, n 2/0.5 (a few kohm against the 10 kohm + 1 pF gate filter)
XPQ4 Q4 A4 VDD VDD sg13_hv_pmos w=4u l=0.5u
XNQ4 Q4 A4 VSS VSS sg13_hv_nmos w=2u l=0.5u
XPQB4 QB4 B4 VDD VDD sg13_hv_pmos w=4u l=0.5u
XNQB4 QB4 B4 VSS VSS sg13_hv_nmos w=2u l=0.5u
* estimated wire load, leaves the schematic once drawn
Cw_Q4 Q4 VSS 10f
* estimated wire load, leaves the schematic once drawn
Cw_QB4 QB4 VSS 10f
*
* --- bit 3: code-16 state Q3 = 0 (H = A3, L = B3)
* DB inverter on VDDD (p 1/0.5, n 0.5/0.5: two small gates), pMOS in its own VDDD well
XPI3 DB3 D3 VDDD VDDD sg13_hv_pmos w=1u l=0.5u
XNI3 DB3 D3 VSS VSS sg13_hv_nmos w=0.5u l=0.5u
* pull-downs 2/0.5: D = 1 pulls A low, DB = 1 pulls B low; 11x the limiter at 1.08 V, ss
XNA3 A3 D3 VSS VSS sg13_hv_nmos w=2u l=0.5u
XNB3 B3 DB3 VSS VSS sg13_hv_nmos w=2u l=0.5u
* current limiters 0.5/10, gate on VSS: 3.3..6.4 uA at Vsg = VDD
XPLA3 PA3 VSS VDD VDD sg13_hv_pmos w=0.5u l=10u
XPLB3 PB3 VSS VDD VDD sg13_hv_pmos w=0.5u l=10u
* cross-coupled pull-ups, 2/0.5 on A3, 0.5/0.5 on B3 (skew)
XPA3 A3 B3 PA3 VDD sg13_hv_pmos w=2u l=0.5u
XPB3 B3 A3 PB3 VDD sg13_hv_pmos w=0.5u l=0.5u
* keeper 1/1 on B3 only (gate A3): holds B3 low with VDDD absent; A3 has none (skew)
XK3 B3 A3 VSS VSS sg13_hv_nmos w=1u l=1u
* skew caps, cmim 6u x 6u (~55 fF): A3 to VDD, B3 to VSS
XCH3 A3 VDD cap_cmim w=6u l=6u
XCL3 B3 VSS cap_cmim w=6u l=6u
* output inverters at VDD, p 4/0.5, n 2/0.5 (a few kohm against the 10 kohm + 1 pF gate filter)
XPQ3 Q3 A3 VDD VDD sg13_hv_pmos w=4u l=0.5u
XNQ3 Q3 A3 VSS VSS sg13_hv_nmos w=2u l=0.5u
XPQB3 QB3 B3 VDD VDD sg13_hv_pmos w=4u l=0.5u
XNQB3 QB3 B3 VSS VSS sg13_hv_nmos w=2u l=0.5u
* estimated wire load, leaves the schematic once drawn
Cw_Q3 Q3 VSS 10f
* estimated wire load, leaves the schematic once drawn
Cw_QB3 QB3 VSS 10f
*
* --- bit 2: code-16 state Q2 = 0 (H = A2, L = B2)
* DB inverter on VDDD (p 1/0.5, n 0.5/0.5: two small gates), pMOS in its own VDDD well
XPI2 DB2 D2 VDDD VDDD sg13_hv_pmos w=1u l=0.5u
XNI2 DB2 D2 VSS VSS sg13_hv_nmos w=0.5u l=0.5u
* pull-downs 2/0.5: D = 1 pulls A low, DB = 1 pulls B low; 11x the limiter at 1.08 V, ss
XNA2 A2 D2 VSS VSS sg13_hv_nmos w=2u l=0.5u
XNB2 B2 DB2 VSS VSS sg13_hv_nmos w=2u l=0.5u
* current limiters 0.5/10, gate on VSS: 3.3..6.4 uA at Vsg = VDD
XPLA2 PA2 VSS VDD VDD sg13_hv_pmos w=0.5u l=10u
XPLB2 PB2 VSS VDD VDD sg13_hv_pmos w=0.5u l=10u
* cross-coupled pull-ups, 2/0.5 on A2, 0.5/0.5 on B2 (skew)
XPA2 A2 B2 PA2 VDD sg13_hv_pmos w=2u l=0.5u
XPB2 B2 A2 PB2 VDD sg13_hv_pmos w=0.5u l=0.5u
* keeper 1/1 on B2 only (gate A2): holds B2 low with VDDD absent; A2 has none (skew)
XK2 B2 A2 VSS VSS sg13_hv_nmos w=1u l=1u
* skew caps, cmim 6u x 6u (~55 fF): A2 to VDD, B2 to VSS
XCH2 A2 VDD cap_cmim w=6u l=6u
XCL2 B2 VSS cap_cmim w=6u l=6u
* output inverters at VDD, p 4/0.5, n 2/0.5 (a few kohm against the 10 kohm + 1 pF gate filter)
XPQ2 Q2 A2 VDD VDD sg13_hv_pmos w=4u l=0.5u
XNQ2 Q2 A2 VSS VSS sg13_hv_nmos w=2u l=0.5u
XPQB2 QB2 B2 VDD VDD sg13_hv_pmos w=4u l=0.5u
XNQB2 QB2 B2 VSS VSS sg13_hv_nmos w=2u l=0.5u
* estimated wire load, leaves the schematic once drawn
Cw_Q2 Q2 VSS 10f
* estimated wire load, leaves the schematic once drawn
Cw_QB2 QB2 VSS 10f
*
* --- bit 1: code-16 state Q1 = 0 (H = A1, L = B1)
* DB inverter on VDDD (p 1/0.5, n 0.5/0.5: two small gates), pMOS in its own VDDD well
XPI1 DB1 D1 VDDD VDDD sg13_hv_pmos w=1u l=0.5u
XNI1 DB1 D1 VSS VSS sg13_hv_nmos w=0.5u l=0.5u
* pull-downs 2/0.5: D = 1 pulls A low, DB = 1 pulls B low; 11x the limiter at 1.08 V, ss
XNA1 A1 D1 VSS VSS sg13_hv_nmos w=2u l=0.5u
XNB1 B1 DB1 VSS VSS sg13_hv_nmos w=2u l=0.5u
* current limiters 0.5/10, gate on VSS: 3.3..6.4 uA at Vsg = VDD
XPLA1 PA1 VSS VDD VDD sg13_hv_pmos w=0.5u l=10u
XPLB1 PB1 VSS VDD VDD sg13_hv_pmos w=0.5u l=10u
* cross-coupled pull-ups, 2/0.5 on A1, 0.5/0.5 on B1 (skew)
XPA1 A1 B1 PA1 VDD sg13_hv_pmos w=2u l=0.5u
XPB1 B1 A1 PB1 VDD sg13_hv_pmos w=0.5u l=0.5u
* keeper 1/1 on B1 only (gate A1): holds B1 low with VDDD absent; A1 has none (skew)
XK1 B1 A1 VSS VSS sg13_hv_nmos w=1u l=1u
* skew caps, cmim 6u x 6u (~55 fF): A1 to VDD, B1 to VSS
XCH1 A1 VDD cap_cmim w=6u l=6u
XCL1 B1 VSS cap_cmim w=6u l=6u
* output inverters at VDD, p 4/0.5, n 2/0.5 (a few kohm against the 10 kohm + 1 pF gate filter)
XPQ1 Q1 A1 VDD VDD sg13_hv_pmos w=4u l=0.5u
XNQ1 Q1 A1 VSS VSS sg13_hv_nmos w=2u l=0.5u
XPQB1 QB1 B1 VDD VDD sg13_hv_pmos w=4u l=0.5u
XNQB1 QB1 B1 VSS VSS sg13_hv_nmos w=2u l=0.5u
* estimated wire load, leaves the schematic once drawn
Cw_Q1 Q1 VSS 10f
* estimated wire load, leaves the schematic once drawn
Cw_QB1 QB1 VSS 10f
*
* --- bit 0: code-16 state Q0 = 0 (H = A0, L = B0)
* DB inverter on VDDD (p 1/0.5, n 0.5/0.5: two small gates), pMOS in its own VDDD well
XPI0 DB0 D0 VDDD VDDD sg13_hv_pmos w=1u l=0.5u
XNI0 DB0 D0 VSS VSS sg13_hv_nmos w=0.5u l=0.5u
* pull-downs 2/0.5: D = 1 pulls A low, DB = 1 pulls B low; 11x the limiter at 1.08 V, ss
XNA0 A0 D0 VSS VSS sg13_hv_nmos w=2u l=0.5u
XNB0 B0 DB0 VSS VSS sg13_hv_nmos w=2u l=0.5u
* current limiters 0.5/10, gate on VSS: 3.3..6.4 uA at Vsg = VDD
XPLA0 PA0 VSS VDD VDD sg13_hv_pmos w=0.5u l=10u
XPLB0 PB0 VSS VDD VDD sg13_hv_pmos w=0.5u l=10u
* cross-coupled pull-ups, 2/0.5 on A0, 0.5/0.5 on B0 (skew)
XPA0 A0 B0 PA0 VDD sg13_hv_pmos w=2u l=0.5u
XPB0 B0 A0 PB0 VDD sg13_hv_pmos w=0.5u l=0.5u
* keeper 1/1 on B0 only (gate A0): holds B0 low with VDDD absent; A0 has none (skew)
XK0 B0 A0 VSS VSS sg13_hv_nmos w=1u l=1u
* skew caps, cmim 6u x 6u (~55 fF): A0 to VDD, B0 to VSS
XCH0 A0 VDD cap_cmim w=6u l=6u
XCL0 B0 VSS cap_cmim w=6u l=6u
* output inverters at VDD, p 4/0.5, n 2/0.5 (a few kohm against the 10 kohm + 1 pF gate filter)
XPQ0 Q0 A0 VDD VDD sg13_hv_pmos w=4u l=0.5u
XNQ0 Q0 A0 VSS VSS sg13_hv_nmos w=2u l=0.5u
XPQB0 QB0 B0 VDD VDD sg13_hv_pmos w=4u l=0.5u
XNQB0 QB0 B0 VSS VSS sg13_hv_nmos w=2u l=0.5u
* estimated wire load, leaves the schematic once drawn
Cw_Q0 Q0 VSS 10f
* estimated wire load, leaves the schematic once drawn
Cw_QB0 QB0 VSS 10f
.ends hr_lshift
