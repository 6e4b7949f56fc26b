bg_step: the bandgap's loops after a small step (R8: the bias loop through RB and M7)
* hr_bgamp is biased from VBG through RB; more VBG gives more tail and more M7 current into VBG: a
* positive common-mode loop inside the main loop, which the Tian probe of stab_bg does not open.
* Shown here by steps at every corner on the whole bandgap (hr_bandgap, as the parent wires it):
* (1) +0.5 uA into VBG at 60 us, 10 ns edges (a fixture source on the node), off at 90 us;
* (2) VDD +100 mV at 120 us, 100 ns edge.
* Fixtures: VDD from {vdd}; IBN into a copy of hr_ea's IBN diode; VTAP loaded by hr_ea's input
* filter (rppd 2 x 48u x 0.5u + cap_cmim 26u x 26u).
* Figures, from VBG before each step (v0) and the deviation d(t) = VBG - v0 after it:
*   peak_mv (largest |d - final|), overshoot_pct (the largest excursion on the other side of the
*   final value, against the peak: ringing), tail_mv (|d| at the end of the window against its final
*   part: it settled, no growth). A loop that oscillates or latches shows a large overshoot_pct
*   or tail.
*   overshoot_pct is the worst of the two steps.
.include $ROOT/cells/hr_bandgap.spice
VDD vdd 0 PWL(0 0 10u {vdd} 120u {vdd} 120.1u {vdd+0.1})
XBG vdd 0 vtap ibn bypb iptat hr_bandgap
IST 0 xbg.vbg PULSE(0 0.5u 60u 10n 10n 30u 1)
XEAB ibn ibn vdd vdd sg13_hv_pmos w=4u l=4u
XRF1 vtap vf1 0 rppd w=0.5u l=48u
XRF2 vf1 vf 0 rppd w=0.5u l=48u
XCF vf 0 cap_cmim w=26u l=26u
* IPTAT's standard next-stage load: diode-connected sg13_hv_pmos 4u/2u from vdd (its step too),
* through the ammeter VIPT (i(vipt) = IPTAT)
XLD ipl ipl vdd vdd sg13_hv_pmos w=4u l=2u
VIPT ipl iptat 0
.tran 20n 160u
.control
option noinit
run
meas tran v0a avg v(xbg.vbg) from=55u to=60u
meas tran v0b avg v(xbg.vbg) from=115u to=120u
let da = v(xbg.vbg) - v0a
let db2 = v(xbg.vbg) - v0b
meas tran mxa max da from=60u to=90u
meas tran mna min da from=60u to=90u
meas tran enda avg da from=85u to=90u
meas tran mxb max db2 from=120u to=160u
meas tran mnb min db2 from=120u to=160u
meas tran endb avg db2 from=150u to=160u
meas tran endb2 avg db2 from=155u to=160u
let ua = abs(mxa - enda)
let la = abs(mna - enda)
let ub = abs(mxb - endb)
let lb = abs(mnb - endb)
let peak_a_mv = 1e3*max(ua, la)
let peak_b_mv = 1e3*max(ub, lb)
let os_a = 100*min(ua, la)/max(ua, la)
let os_b = 100*min(ub, lb)/max(ub, lb)
let overshoot_pct = max(os_a, os_b)
let tail_mv = 1e3*abs(endb2 - endb)
echo "peak_a_mv = $&peak_a_mv"
echo "peak_b_mv = $&peak_b_mv"
echo "overshoot_a_pct = $&os_a"
echo "overshoot_b_pct = $&os_b"
echo "overshoot_pct = $&overshoot_pct"
echo "tail_mv = $&tail_mv"
.endc
.end
