* hr_pass - cascoded pMOS pass device and matched cascoded copy (horiref, IHP SG13G2)
*
* MP1/MP1C source the string current into ISTR (hr_trim TOP); MP2/MP2C source a matched copy
* into IMIR (hr_dist IIN, 1.0..1.7 V). The error amplifier drives GATE.
* GATE is held to VDD at RF by CG (cap_cmim, ~19.8 pF, plus ~3 pF of MP1/MP2 gate): the pass Vsg
* stays constant under supply RF, and CG with the EA's output resistance is the V-to-I loop's
* dominant pole. 5.4 pF gave 36 deg of margin at tt; 15 pF (100u x 100u) gave 57.6 deg at tt but
* 49.6 deg at slow, code 0 (stab_vi, schematic, commit dc3b123: the review's 48.2 deg); 115u x
* 115u (~19.8 pF) gives 55.8 / 59.6 / 63.2 deg at slow (codes 0 / 16 / 31), 63.2 deg at tt and
* 70.7 deg at fast (code 0), unity gain 399 / 330 / 243 kHz (stab_vi, schematic, H2's runs,
* design note 57). CI's stab_vi with hr_ea drawn reads 54.7 deg at slow, code 0 (design note 70).
* The cascode gate VCP is held to VDD by CCP and set by a low-voltage-cascode bias branch
* (MB1 replica of the pass -> MNB1/MNB2 mirror -> MA/MD stack), 0.6 uA each of two branches.
*
* Headroom (slow: 2.7 V, ss, -40 C): pass Vsd ~0.45 V + cascode Vsd >= 0.3 V leaves
* 2.7 - 0.75 = 1.95 V for IMIR (>= 1.7 V) and for the string top (<= 0.92 V).
*
* Copy mismatch (kit: sigma Vt = 4.5 mV*um, sigma beta = 0.4 %*um per HV pMOS):
* sigma(I2/I1) = sqrt(2) * sqrt((gm/I * 4.5 mV)^2 + 0.4 %^2) / sqrt(W*L).
* Pass at 10 uA, W/L = 32u/8u, gm/I ~ 5 /V (moderate inversion, Vsg 1.09 V tt):
* sqrt(2)*sqrt(2.25^2 + 0.4^2) %um / 16 um = 0.20 % (budget 0.3 % with the distribution).
* The cascodes add sigma(Vt)*gm_c/gds... divided by their intrinsic gain: negligible.

.subckt hr_pass VDD VSS GATE ISTR IMIR

* --- pass pair: two separate instances so that each draws its own mismatch ---
XMP1 p1 GATE VDD VDD sg13_hv_pmos w=32u l=8u ng=4  ; pass, 10 uA: W*L = 256 um^2 for 0.2 % copy sigma, Vsg 1.09 V
XMP2 p2 GATE VDD VDD sg13_hv_pmos w=32u l=8u ng=4  ; copy, same as MP1 (common centroid with MP1)
XMP1C ISTR VCP p1 VDD sg13_hv_pmos w=32u l=2u ng=4  ; cascode: l = 2 um for low Vsg; keeps MP1 Vsd fixed against TOP
XMP2C IMIR VCP p2 VDD sg13_hv_pmos w=32u l=2u ng=4  ; cascode of the copy: equal Vsd on MP1 and MP2

* --- cascode bias: VCP = VDD - Vsd(MA) - Vsg(MD) ---
XMB1 b1 GATE VDD VDD sg13_hv_pmos w=2u l=8u  ; replica of MP1 at 1/16: 0.6 uA tracking the pass current
XMNB1 b1 b1 VSS VSS sg13_hv_nmos w=2u l=8u  ; diode of the bias mirror, long l for low mismatch
XMNB2 VCP b1 VSS VSS sg13_hv_nmos w=2u l=8u  ; sinks 0.6 uA from the MA/MD stack
XMA a1 VCP VDD VDD sg13_hv_pmos w=1u l=24u  ; weak device in triode: its Vsd (~0.45 V) sets the pass Vsd
XMD VCP VCP a1 VDD sg13_hv_pmos w=2u l=2u  ; diode at the cascode's current density: Vsg(MD) = Vsg(MP1C)

* --- RF hold and dominant pole ---
XCG VDD GATE cap_cmim w=115u l=115u  ; ~19.8 pF: holds Vsg of MP1/MP2 at RF; loop dominant pole with the EA Rout, sized for >= 55 deg at slow, code 0
XCCP VDD VCP cap_cmim w=20u l=20u  ; 0.6 pF: holds the cascode gate to VDD at RF

Cw_GATE GATE VSS 30f  ; estimated wire load, leaves the schematic once drawn
Cw_ISTR ISTR VSS 20f  ; estimated wire load, leaves the schematic once drawn
Cw_IMIR IMIR VSS 20f  ; estimated wire load, leaves the schematic once drawn
.ends hr_pass
