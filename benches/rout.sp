rout: output compliance, IOUT0 held from 0.8 V to the supply
* Row output_compliance. IOUT0's load node is forced by a bench source (the load pMOS still hangs
* on it and takes its current from that source), swept 0.8 V -> vdd by a .dc that continues from
* the operating point; the other three outputs keep their standard loads.
* change_abs_pct = 100 (max - min) / mean of IOUT0 over the sweep. Loop equilibrium (|INP - INN|
* at the EA pair, |VA - VB| at the bandgap amplifier, under 0.1 mV) and a live bandgap (VTAP
* 0.45..0.75 V) are checked at both ends before a figure is printed (D11).
.include $ROOT/benches/dut.inc
Vdd vdd 0 {vdd}
Vload vload 0 {vdd}
Vddd vddd 0 {vddd}
Vforce ld0 0 {vdd}
.option rshunt=1e10 itl1=1000 itl2=1000
.csparam vtop={vdd}
.control
* turn the transient-op fallback off (D11): a failed operating point is then an error
optran 1 1 1 0 10u 0
let bad = 0
op
if abs(v(xdut.xvi.xea.inpf) - v(xdut.xvi.xea.innf)) > 1e-4 | abs(v(xdut.xbg.va) - v(xdut.xbg.vb)) > 1e-4 | v(xdut.vtap) < 0.45 | v(xdut.vtap) > 0.75
  let bad = 1
end
alter Vforce = 0.8
op
if abs(v(xdut.xvi.xea.inpf) - v(xdut.xvi.xea.innf)) > 1e-4 | abs(v(xdut.xbg.va) - v(xdut.xbg.vb)) > 1e-4 | v(xdut.vtap) < 0.45 | v(xdut.vtap) > 0.75
  let bad = 1
end
dc Vforce 0.8 $&vtop 0.02
let imax = maximum(i(Vam0))
let imin = minimum(i(Vam0))
let iavg = mean(i(Vam0))
let change_abs_pct = 100*(imax-imin)/iavg
let iout0_ua = iavg*1e6
if bad = 0
  echo "iout0_ua = $&iout0_ua"
  echo "change_abs_pct = $&change_abs_pct"
else
  echo "rout: loop not in equilibrium or bandgap not alive, no figure"
end
.endc
.end
