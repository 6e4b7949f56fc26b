core_hr_bgcore: hr_bgcore alone at the bandgap loop's equilibrium (VA = VB), with its next stages
* The core as hr_bandgap uses it, the loop opened at the amplifier's output: VBG is driven from a
* source VS through RFX (fixture for hr_bgamp's output; the figures use v(vbg) itself, so its
* value only moves the sweep). Loads, as drawn in the next stages:
*   VTAP: hr_ea's INN filter, rppd 2 x 48u x 0.5u in series and cap_cmim 26u x 26u to VSS
*         (no DC current; the divider's 248 kohm Thevenin is inside the core),
*   VA, VB: hr_bgamp's pair gates, pmosHV W/L 32u/8u ng=4 each, source/drain/bulk on a fixture
*         node at VDD - 1 V (gate leakage and Cgs only).
*   PC: the collectors of IPTAT's 30 copies, held by hr_ptat's cascode (its source, a low-ohm node):
*         stood in for by VPC at 0.63 V, PC's value on hr_bandgap at tt, 27 C (hr_ptat.spice).
* A .dc sweep of VS finds the loop's equilibrium, v(va) = v(vb), where hr_bgamp holds it.
* Figures, there: vbg_eq = v(vbg); vtap_ratio = v(vtap)/v(vbg); ibranch_ua = Q1's emitter
* current (the six units XQ1_1..6) = the R2a current less the copies' base current (VA feeds Q1,
* the 30 copies' bases, CVA and a gate), in uA; iptat_ua = the copies' collector current, in uA.
* No crossing in the sweep (core stalled or off its law): no figure.
.param vdd={vdd}
VDD vdd 0 {vdd}
VS vs 0 1.1
RFX vs vbg 1k
XCORE vbg va vb vtap 0 pc hr_bgcore
VPC pc 0 0.63
* hr_ea INN filter (fixture of kit devices)
XRF1 vtap f1 0 rppd w=0.5u l=48u
XRF2 f1 innf 0 rppd w=0.5u l=48u
XCF innf 0 cap_cmim w=26u l=26u
* hr_bgamp pair gates (fixture of kit devices)
VFX fx 0 {vdd-1}
XMA fx va fx fx sg13_hv_pmos w=32u l=8u ng=4
XMB fx vb fx fx sg13_hv_pmos w=32u l=8u ng=4
.control
save v(vbg) v(va) v(vb) v(vtap) i(vpc)
dc VS 0.9 1.4 0.5m
let vd = v(va) - v(vb)
let ratio = v(vtap) / v(vbg)
* Q1's current from its copies: the 30 copies carry 5 x Q1's collector current (same VBE, VCE
* within tens of mV), and the R2a current is that times (1 + 6/beta), ~1 % more. The extracted
* netlist names its devices by number, so no device of the core is probed.
let iq1 = -i(vpc) * 1e6 / 5
let ipt = -i(vpc) * 1e6
meas dc vbg_eq find v(vbg) when vd=0 cross=last
meas dc vtap_ratio find ratio when vd=0 cross=last
meas dc ibranch_ua find iq1 when vd=0 cross=last
meas dc iptat_ua find ipt when vd=0 cross=last
.endc
.end
