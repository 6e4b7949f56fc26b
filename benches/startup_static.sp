startup_static: start-up with no ramp to help
* Row startup_static (D9). Two starts, neither of which a capacitive kick can help:
*  (a) a quasi-static supply sweep: .dc of VDD 0 -> vdd in 10 mV steps, each point solved from the
*      one before (VLOAD hangs on the VDD pin through its own 0 V source);
*  (b) an operating point at vdd from a zero-state nodeset (every node at 0 V).
* Figure: the worst of IOUT0..3 from 10 uA over both starts (untrimmed window: 15 %).
.include $ROOT/benches/dut.inc
Vdd vdd 0 {vdd}
Vload vload vdd 0
Vddd vddd 0 {vddd}
.nodeset all=0
.option rshunt=1e10 itl1=1000 itl2=1000
.csparam vtop={vdd}
.control
* turn the transient-op fallback off (D11): a failed operating point is then an error
optran 1 1 1 0 10u 0
dc vdd 0 $&vtop 0.01
let n = length(i(vam0)) - 1
let ia = vector(4)
let ia[0] = i(vam0)[n]
let ia[1] = i(vam1)[n]
let ia[2] = i(vam2)[n]
let ia[3] = i(vam3)[n]
let vtap_sweep = v(xdut.vtap)[n]
let vdd_reached = v(vdd)[n]
let err_sweep_pct = maximum(100*abs(ia/10e-6 - 1))
echo "vdd_reached = $&vdd_reached"
echo "vtap_sweep = $&vtap_sweep"
echo "err_sweep_pct = $&err_sweep_pct"
set err_sweep = "$&err_sweep_pct"
set reached = 0
if abs(vdd_reached - vtop) < 1e-3
  set reached = 1
end
op
let ib = vector(4)
let ib[0] = i(vam0)
let ib[1] = i(vam1)
let ib[2] = i(vam2)
let ib[3] = i(vam3)
let vtap_zero_state = v(xdut.vtap)
let err_zero_state_pct = maximum(100*abs(ib/10e-6 - 1))
echo "vtap_zero_state = $&vtap_zero_state"
echo "err_zero_state_pct = $&err_zero_state_pct"
let both = vector(2)
let both[0] = $err_sweep
let both[1] = err_zero_state_pct
let iout_err_abs_pct = maximum(both)
if $reached = 1
  echo "iout_err_abs_pct = $&iout_err_abs_pct"
else
  echo "startup_static: the supply sweep stopped short, no figure"
end
.endc
.end
