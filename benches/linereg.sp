linereg: output shift between a 3.6 V and a 2.7 V supply
* Row line_regulation (slow corner, -40 C, every mismatch sample). VDD and VLOAD are set to 3.6 V
* and then 2.7 V; the operating point is taken at each from the previous one. Figure: the worst
* of IOUT0..3 of |I(3.6 V) / I(2.7 V) - 1|. Loop equilibrium and a live bandgap are checked at
* both supplies before a figure is printed (D11): VTAP 0.45..0.75 V, the pass gate off both rails
* by 0.2 V, and |INP - INN|, |VA - VB| under 10 mV. In a mismatch sample each loop settles at its
* pair's own offset (sigma ~1.2 mV for the EA, ~0.6 mV for the bandgap amplifier), so the 0.1 mV
* bound of the nominal benches (rout, startup_static) would reject every sample; 10 mV is ~8 sigma
* and still far inside the pairs' linear range, so an unsettled or railed loop still fails.
.include $ROOT/benches/dut.inc
Vdd vdd 0 {vdd}
Vload vload 0 {vdd}
Vddd vddd 0 {vddd}
.option rshunt=1e10 itl1=1000 itl2=1000
.control
* turn the transient-op fallback off (D11): a failed operating point is then an error
optran 1 1 1 0 10u 0
set bad = 0
alter vdd = 3.6
alter vload = 3.6
op
if abs(v(xdut.xvi.xea.inpf) - v(xdut.xvi.xea.innf)) > 10e-3 | abs(v(xdut.xbg.va) - v(xdut.xbg.vb)) > 10e-3 | v(xdut.vtap) < 0.45 | v(xdut.vtap) > 0.75 | v(xdut.xvi.gate) < 0.2 | v(xdut.xvi.gate) > v(vdd) - 0.2
  set bad = 1
end
set h0 = "$&i(vam0)"
set h1 = "$&i(vam1)"
set h2 = "$&i(vam2)"
set h3 = "$&i(vam3)"
alter vdd = 2.7
alter vload = 2.7
op
if abs(v(xdut.xvi.xea.inpf) - v(xdut.xvi.xea.innf)) > 10e-3 | abs(v(xdut.xbg.va) - v(xdut.xbg.vb)) > 10e-3 | v(xdut.vtap) < 0.45 | v(xdut.vtap) > 0.75 | v(xdut.xvi.gate) < 0.2 | v(xdut.xvi.gate) > v(vdd) - 0.2
  set bad = 1
end
let shift = vector(4)
let shift[0] = 100*abs($h0/i(vam0) - 1)
let shift[1] = 100*abs($h1/i(vam1) - 1)
let shift[2] = 100*abs($h2/i(vam2) - 1)
let shift[3] = 100*abs($h3/i(vam3) - 1)
let shift_abs_pct = maximum(shift)
let iout0_2v7_ua = i(vam0)*1e6
if $bad = 0
  echo "iout0_2v7_ua = $&iout0_2v7_ua"
  echo "shift_abs_pct = $&shift_abs_pct"
else
  echo "linereg: loop not in equilibrium or bandgap not alive, no figure"
end
.endc
.end
