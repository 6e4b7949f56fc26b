startup_static: start-up with no ramp to help
* Row startup_static (D9), and the project's row startup_static_ff_cold. Two starts, neither of
* which a capacitive kick can help:
*  (a) a quasi-static supply sweep: VDD and VLOAD ramp 0 -> vdd in 1 ms (3.6 nA of displacement
*      current per pF, two orders under the ~0.3 uA per pF of the 10 us ramp and three under the
*      core's branch currents), then 0.2 ms at vdd; the outputs averaged over 1.19..1.2 ms;
*  (b) an operating point at vdd from a zero-state nodeset (every node at 0 V), the transient-op
*      fallback off; a solution that draws over 1 mA from VDD is no operating point of this
*      circuit (a root of the device models' extrapolation) and gives no figure.
* The sweep is a slow transient rather than a .dc: the .dc continuation stopped short in mismatch
* samples at ff, -40 C (doc/design-notes.md, note 18).
* gmin = 1e-10 S (the kit's default 1e-12, and the same order as rshunt): with the core still off
* at VDD ~1.2 V, its junctions carry nothing and the Jacobian of source stepping is near-singular;
* Newton's iterates then overflowed to NaN at tt on the extracted core (doc/design-notes.md, note 30).
* Figure: the worst of IOUT0..3 from 10 uA over both starts (untrimmed window: 15 %).
.include $ROOT/benches/dut.inc
Vdd vdd 0 DC {vdd} PWL(0 0 1m {vdd})
Vload vload 0 DC {vdd} PWL(0 0 1m {vdd})
Vddd vddd 0 {vddd}
.nodeset all=0
.option rshunt=1e10 gmin=1e-10 itl1=1000 itl2=1000
.control
* turn the transient-op fallback off (D11): a failed operating point is then an error
optran 1 1 1 0 10u 0
tran 0.5u 1.2m 0 0.5u
meas tran a0 avg i(vam0) from=1.19m to=1.2m
meas tran a1 avg i(vam1) from=1.19m to=1.2m
meas tran a2 avg i(vam2) from=1.19m to=1.2m
meas tran a3 avg i(vam3) from=1.19m to=1.2m
meas tran vtap_sweep avg v(xdut.vtap) from=1.19m to=1.2m
let ia = vector(4)
let ia[0] = a0
let ia[1] = a1
let ia[2] = a2
let ia[3] = a3
let err_sweep_pct = maximum(100*abs(ia/10e-6 - 1))
echo "vtap_sweep = $&vtap_sweep"
echo "err_sweep_pct = $&err_sweep_pct"
set err_sweep = "$&err_sweep_pct"
* The sweep runs on KLU (the fixture's solver); the zero-state operating point on Sparse 1.3 as
* before: with KLU, sample 4 at ff, -40 C found no operating point too (design note 41).
option sparse
op
let ib = vector(4)
let ib[0] = i(vam0)
let ib[1] = i(vam1)
let ib[2] = i(vam2)
let ib[3] = i(vam3)
let vtap_zero_state = v(xdut.vtap)
let idd_zero_state = -i(vdd)
let err_zero_state_pct = maximum(100*abs(ib/10e-6 - 1))
echo "vtap_zero_state = $&vtap_zero_state"
echo "err_zero_state_pct = $&err_zero_state_pct"
let both = vector(2)
let both[0] = $err_sweep
let both[1] = err_zero_state_pct
let iout_err_abs_pct = maximum(both)
if abs(idd_zero_state) < 1e-3
  echo "iout_err_abs_pct = $&iout_err_abs_pct"
else
  echo "startup_static: the zero-state operating point draws $&idd_zero_state A from VDD: no operating point of this circuit, no figure"
end
.endc
.end
