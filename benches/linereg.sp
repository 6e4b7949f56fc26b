linereg: output shift between a 3.6 V and a 2.7 V supply
* Row line_regulation (slow corner, -40 C, every mismatch sample). VDD and VLOAD are set to 3.6 V
* and then 2.7 V; the operating point is taken at each from the previous one. Figure: the worst
* of IOUT0..3 of |I(3.6 V) / I(2.7 V) - 1|. Loop equilibrium (|INP - INN|, |VA - VB| < 0.1 mV)
* and a live bandgap (VTAP 0.45..0.75 V) are checked at both supplies before a figure is printed
* (D11).
.include $ROOT/benches/dut.inc
Vdd vdd 0 {vdd}
Vload vload 0 {vdd}
Vddd vddd 0 {vddd}
.control
let bad = 0
alter vdd = 3.6
alter vload = 3.6
op
let eq_ea = abs(v(xdut.xvi.xea.inpf) - v(xdut.xvi.xea.innf))
let eq_bg = abs(v(xdut.xbg.va) - v(xdut.xbg.vb))
if eq_ea > 1e-4 | eq_bg > 1e-4 | v(xdut.vtap) < 0.45 | v(xdut.vtap) > 0.75
  let bad = 1
end
let ih = vector(4)
let ih[0] = i(vam0)
let ih[1] = i(vam1)
let ih[2] = i(vam2)
let ih[3] = i(vam3)
alter vdd = 2.7
alter vload = 2.7
op
let eq_ea = abs(v(xdut.xvi.xea.inpf) - v(xdut.xvi.xea.innf))
let eq_bg = abs(v(xdut.xbg.va) - v(xdut.xbg.vb))
if eq_ea > 1e-4 | eq_bg > 1e-4 | v(xdut.vtap) < 0.45 | v(xdut.vtap) > 0.75
  let bad = 1
end
let il = vector(4)
let il[0] = i(vam0)
let il[1] = i(vam1)
let il[2] = i(vam2)
let il[3] = i(vam3)
let shift = 100*abs(ih/il - 1)
let shift_abs_pct = maximum(shift)
if bad = 0
  let iout0_3v6_ua = ih[0]*1e6
  echo "iout0_3v6_ua = $&iout0_3v6_ua"
  echo "shift_abs_pct = $&shift_abs_pct"
else
  echo "linereg: loop not in equilibrium or bandgap not alive, no figure"
end
.endc
.end
