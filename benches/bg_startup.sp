hr_bandgap start-up alone: quasi-static VDD sweep, zero-state operating point, 10 us ramp
* (a) .dc of VDD 0 -> vdd in 10 mV steps: each point starts from the last, so the circuit has
*     no ramp to help it; VTAP at the end. (b) .op from a zero-state nodeset (every node of
*     the block at 0 V), transient-op fallback off; loop equilibrium checked as |VA - VB| < 3 mV:
*     with mismatch VA - VB is the bgamp's input offset (sigma ~0.6 mV over 10 samples at
*     ff -40 C), without it < 0.1 mV (bandgap.sp prints it); a zero or near-zero state also
*     has VA ~ VB, and fails on op_err_pct instead. (c) VDD ramped
*     0 -> vdd in 10 us; VTAP 20 us after the ramp against its value at 60 us.
* Errors: (a), (b) from the design value VTAP = 0.600 V (a dead start gives ~ -100 %);
* (c) from its own final value.
* rshunt = 1e10 (0.1 nA/V from each node to ground) lets the .dc continuation and the op
* converge in the sub-threshold range below VDD ~ 0.3 V, where they otherwise stop (1e12 was
* not enough for 9 of 10 mismatch samples at tt); it is < 1e-4 of any branch current. The
* sweep must reach its last point, else no figure.
* Fixtures: VDD (dc for (a), (b); PWL from 0 V for (c)); VEA/XEA stand-in for hr_ea's IBN diode, fed
* by the same ramp; CT the EA filter at VTAP.
.include $ROOT/cells/hr_bandgap.spice
.param vdd={vdd}
.param vtapnom=0.600
VDD vdd 0 dc {vdd} pwl(0 0 10u {vdd})
XDUT vdd 0 vtap ibn bypb iptat hr_bandgap
XEA ibn ibn vdd vdd sg13_hv_pmos w=4u l=4u
CT vtap 0 1p
* IPTAT's standard next-stage load: diode-connected sg13_hv_pmos 4u/2u from vdd (the same ramp),
* through the ammeter VIPT (i(vipt) = IPTAT)
XLD ipl ipl vdd vdd sg13_hv_pmos w=4u l=2u
VIPT ipl iptat 0
.nodeset v(vtap)=0 v(ibn)=0 v(xdut.vbg)=0 v(xdut.va)=0 v(xdut.vb)=0 v(xdut.kick)=0
+ v(xdut.xamp.n1)=0 v(xdut.xamp.tail)=0 v(xdut.xamp.nb)=0 v(xdut.xamp.np)=0 v(xdut.xamp.p7)=0
+ v(xdut.xcore.ve2)=0 v(xdut.xsu.r1)=0 v(xdut.xsu.r2)=0 v(xdut.xsu.r3)=0 v(xdut.xsu.nn)=0
+ v(xdut.xsu.nps)=0 v(xdut.xsu.ts)=0 v(xdut.xsu.x)=0 v(xdut.xsu.d2)=0 v(xdut.xsu.y)=0
+ v(xdut.xsu.j)=0 v(xdut.pc)=0 v(xdut.xpt.vcas)=0 v(xdut.xpt.nb2)=0 v(xdut.xpt.nd)=0 v(xdut.xpt.ncl)=0
+ v(xdut.xpt.rb1)=0 v(xdut.xpt.rb2)=0 v(xdut.xpt.rb3)=0 v(xdut.xpt.rb4)=0 v(iptat)=0 v(ipl)=0
.option rshunt=1e10
.control
* transient-op fallback off (D11)
optran 1 1 1 0 10u 0
let vnom = 0.600
* (a) quasi-static supply sweep
let vddv = @vdd[dc]
dc vdd 0 $&vddv 0.01
let npts = length(v(vtap))
let vend = v(vdd)[npts-1]
if vend gt vddv - 1e-3
  let vtap_dc = v(vtap)[npts-1]
  let dc_err_pct = (vtap_dc/vnom - 1)*100
  echo "vtap_dc = $&vtap_dc"
  echo "dc_err_pct = $&dc_err_pct"
else
  echo "supply sweep stopped at VDD = $&vend V, no figure printed"
end
* (b) operating point from the zero-state nodeset
op
let vab = abs(v(xdut.va) - v(xdut.vb))
if vab lt 3e-3
  let vtap_op = v(vtap)
  let vab_op_uv = (v(xdut.va) - v(xdut.vb))*1e6
  echo "vab_op_uv = $&vab_op_uv"
  let op_err_pct = (vtap_op/vnom - 1)*100
  echo "vtap_op = $&vtap_op"
  echo "op_err_pct = $&op_err_pct"
else
  echo "zero-state operating point off equilibrium: |VA-VB| = $&vab V, no figure printed"
end
* (c) 10 us supply ramp, from a 0 V operating point
alter vdd dc = 0
tran 20n 60u
meas tran vtap_30u find v(vtap) at=30u
meas tran vtap_60u find v(vtap) at=60u
let settle_err_pct = (vtap_30u/vtap_60u - 1)*100
let tr_err_pct = (vtap_60u/vnom - 1)*100
echo "settle_err_pct = $&settle_err_pct"
echo "tr_err_pct = $&tr_err_pct"
.endc
.end
