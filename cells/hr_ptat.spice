* hr_ptat -- horiref PTAT output: the cascode, its bias, the clamp and the drain shield of IPTAT
*
* IPTAT sinks ~10 uA at 27 C (0.8 V..VDD): the collectors of hr_bgcore's 30 copies of Q1 (QP, base
* on VA, emitter on VSS; their node PC) through the cascode MC and the drain shield MS. The copies
* set the current; this cell only holds their VCE and takes the output's swing.
* PC is held near V_BE, as Q1's collector (diode, VCE = VBE): PC = VCAS - VGS(MC) = VGS(MB2), MB1
* and MC at about one current density (1 uA on 1u vs 10 uA on 8u), both with their source near
* 0.65 V (same body effect). Bandgap bench with the IPTAT load, tt, schematic (build/run/tune/k):
* PC 0.671 / 0.628 / 0.559 V at -40 / 25 / 125 C against VA = VBE(Q1) 0.730 / 0.639 / 0.493 V;
* the copies' VCE is within 66 mV of Q1's, so their Early effect (VEF = 189 V) leaves < 0.04 %.
* PC stays below the HBT model's vce_max of 1.6 V: in use it is ~0.56-0.67 V; with the bias up
* and VA still down (supply ramp, start-up) the cascode, a source follower with no load, would
* pull PC towards VCAS - Vt: 1.11-1.21 V in a DC sweep of VA without the clamp (30 copies, VDD
* 3.6 V, tt 27 C / ss -40 C / ff 125 C: build/run/tune/clamp); the clamp MCL1/MCL2 holds it there
* at 1.10-1.11 V. Over 10 us supply ramps (benches/ptat.sp, tt, schematic: VDD and the load's
* supply together, and the load's first) PC peaks at 1.102 V, the clamp's level.
* With hr_bgcore and hr_bgamp drawn and extracted (sweeps/crossings.toml ptat, tree of 86baa9e) PC
* peaks at 0.974 / 0.960 / 0.919 V at tt / slow / fast: VA comes up sooner, the clamp is not reached.
* IPTAT (benches/ptat.sp, tt, schematic, build/run/x_tt): 10.04 uA at 27 C, 3.3 V; slope
* 3254 ppm/K at 27 C; linearity 0.24 % (-40..125 C); line 0.077 % (2.7 -> 3.6 V); compliance
* 0.007 % (pin 0.8 V -> 3.3 V).
* Bias: derived inside this cell from VDD (no port added): RBP from VDD into the diode stack
* MB1 over MB2, ~1.0 uA at tt 3.3 V, <= ~1.5 uA at 3.6 V, bcs (budget <= 2 uA). It moves with VDD
* (0.5-1.5 uA over 2.7..3.6 V and corners), which moves PC by ~nVT ln 3 ~ 40 mV at most: through
* the copies' VEF of 189 V that is < 0.03 % of IPTAT, so no regulated bias is needed.
* EMI: the cascode gate VCAS is held to VSS (the copies' emitter rail) by CCAS, as the macro's
* other bias gates; the shield's gate is VDD itself (its source follows VDD at the top of the swing,
* as hr_dist's shields).
* Layout duties: MC, MS and IPTAT's route beside hr_bgcore's array but away from VA; PC's route
* from the copies' collectors short and shielded (VSS) from IPTAT, whose swing must not reach
* the copies' C_bc (VA) other than through MC; RBP over a VSS body (bn = VSS).

.subckt hr_ptat VDD VSS PC IPTAT
* --- bias: RBP from VDD, 1.5 Mohm of rhigh (1360 ohm/sq: 1100 squares; rppd at 260 ohm/sq would
*     take 5.8k squares for a current whose value barely matters), 5 straight segments of 110u;
*     (3.3 V - VCAS 1.61 V) / 1.5 Mohm ~ 1.1 uA at tt.
XRBP1 VDD rb1 VSS rhigh w=0.5u l=110u
XRBP2 rb1 rb2 VSS rhigh w=0.5u l=110u
XRBP3 rb2 rb3 VSS rhigh w=0.5u l=110u
XRBP4 rb3 rb4 VSS rhigh w=0.5u l=110u
XRBP5 rb4 VCAS VSS rhigh w=0.5u l=110u
* MB1: top diode, MC's replica at 1/8 of its width (1 uA against 8-13 uA in MC), so that
*   VCAS - NB2 ~ VGS(MC) and PC ~ NB2.
XMB1 VCAS VCAS NB2 VSS sg13_hv_nmos w=1u l=2u
* MB2: bottom diode, sets PC: W/L 4u/2u puts NB2 (and PC) ~10 mV under VBE(Q1) at 27 C with a TC of
*   -0.68 mV/K against VBE's -1.4 mV/K (1u/2u gave 0.72 V, 85 mV over VBE, with -0.35 mV/K).
XMB2 NB2 NB2 VSS VSS sg13_hv_nmos w=4u l=2u
* CCAS: holds VCAS at RF (~1.35 pF, 30u x 30u cap_cmim): with the stack's ~70 kohm it makes a pole
*   near 1.7 MHz; RBP's 1.5 Mohm from VDD passes < 5 % of VDD's RF to VCAS even below it.
XCCAS VCAS VSS cap_cmim w=30u l=30u
* --- output
* MC: the cascode, W/L 8u/2u ng=2 (weak inversion at 8-13 uA); its source holds PC, its drain ND
*   takes the swing below the shield. At IPTAT = 0.8 V it leaves saturation and PC falls a little;
*   the copies (VEF 189 V) keep the current: compliance is the copies' own.
XMC ND VCAS PC VSS sg13_hv_nmos w=8u l=2u ng=2
* MS: drain shield, gate on VDD, as hr_dist's (W/L 10): its source sits at VDD - VGS ~ VDD - 1.1 V at
*   the top of the swing, so MC sees <= ~1.9 V (impact ionisation in the HV nMOS rises above
*   Vds ~2.6 V, design note 9); at IPTAT = 0.8 V it is a low-ohm triode switch (Vgs >= 1.9 V).
XMS IPTAT VDD ND VSS sg13_hv_nmos w=10u l=1u ng=2
* --- clamp on PC: two diode-connected nMOS in series to VSS (~1.1 V with body effect), off in
*   use (~0.3 V each at PC ~ 0.6 V: < 1 nA); it bounds PC while the bias is up before VA.
XMCL1 PC PC NCL VSS sg13_hv_nmos w=0.5u l=4u
XMCL2 NCL NCL VSS VSS sg13_hv_nmos w=0.5u l=4u
* --- estimated wire loads (the cell is not drawn yet, issue 15; they leave the schematic once it is)
* PC: ~30 um of Metal2 from hr_bgcore's PC pin to MC, shielded by VSS on both sides (the layout
*   duty above), ~0.3 fF/um with the shields: ~10 fF (the array's own PC wiring, 108 fF to VSS, is
*   in hr_bgcore's extraction).
Cw_PC PC VSS 10f
* IPTAT: up to ~300 um of Metal3 from MS to the macro's pin across a macro of ~300 x 300 um (the
*   drawn leaves are 120-160 um a side), ~0.1 fF/um over VSS: 30 fF, as hr_dist's IIN.
Cw_IPTAT IPTAT VSS 30f
* Junctions: no as/ad given, so the kit's sg13_hv_nmos takes its pre-layout estimate from W, ng
* and z1/z2 (sg13g2_moshv_mod.lib: as = 0 computes them), as every undrawn leaf here.
.ends hr_ptat
