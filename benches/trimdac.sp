trimdac: trim law of the V-to-I loop, codes 0..31 (hr_vtoi with fixtures)
* Current from the loop: IMIR of hr_vtoi (the copy that feeds hr_dist) into a 1.5 V fixture,
* at each code, by operating point with the transient-op fallback off (D11).
* Fixtures (ideal, bench only): VTAP = 0.6 V through 300 kohm, IBN = 2.0 uA sink,
* IMIR into 1.5 V, T/TB at VDD level through 10 kohm; the code is set by .param b4..b0
* (alterparam + reset keeps the run's mismatch sample).
* Figures: span_pct = (I(31) - I(0))/I(16)*100; step_max_pct / step_min_pct: largest and
* smallest of the 31 adjacent-code steps (I(k+1)/I(k) - 1)*100. No figure if any code's loop
* is off equilibrium or its current collapsed. Equilibrium: |v(INPF) - v(INNF)| < 10 mV (the
* loop settles at the pair's own offset, 1 mV sigma, under mismatch; a few uV without) and
* the pass gate in its range, 0.2 V < v(GATE) < VDD - 0.2 V (the EA not railed).

.param b4=1 b3=0 b2=0 b1=0 b0=0
* --- fixtures ---
vdd vdd 0 {vdd}
vtapsrc vtsrc 0 0.6
rtap vtsrc vtap 300k
ibn ibn 0 2u
vimir imir_f 0 1.5
vam_imir imir imir_f 0
vt4 t4s 0 {b4*vdd}
vt3 t3s 0 {b3*vdd}
vt2 t2s 0 {b2*vdd}
vt1 t1s 0 {b1*vdd}
vt0 t0s 0 {b0*vdd}
vtb4 tb4s 0 {(1-b4)*vdd}
vtb3 tb3s 0 {(1-b3)*vdd}
vtb2 tb2s 0 {(1-b2)*vdd}
vtb1 tb1s 0 {(1-b1)*vdd}
vtb0 tb0s 0 {(1-b0)*vdd}
rt4 t4s t4 10k
rt3 t3s t3 10k
rt2 t2s t2 10k
rt1 t1s t1 10k
rt0 t0s t0 10k
rtb4 tb4s tb4 10k
rtb3 tb3s tb3 10k
rtb2 tb2s tb2 10k
rtb1 tb1s tb1 10k
rtb0 tb0s tb0 10k

.include $ROOT/cells/hr_vtoi.spice
xdut vdd 0 vtap ibn t4 t3 t2 t1 t0 tb4 tb3 tb2 tb1 tb0 imir vdd hr_vtoi

.control
optran 1 1 1 0 1u 0
let icode = vector(32)
let bad = 0
let code = 0
while code < 32
  let c = code
  let bb4 = floor(c/16)
  let c = c - 16*bb4
  let bb3 = floor(c/8)
  let c = c - 8*bb3
  let bb2 = floor(c/4)
  let c = c - 4*bb2
  let bb1 = floor(c/2)
  let bb0 = c - 2*bb1
  alterparam b4 = $&bb4
  alterparam b3 = $&bb3
  alterparam b2 = $&bb2
  alterparam b1 = $&bb1
  alterparam b0 = $&bb0
  reset
  op
  let dvin = v(xdut.xea.inpf) - v(xdut.xea.innf)
  let icode[code] = i(vam_imir)
  if abs(dvin) >= 10e-3 | v(xdut.gate) < 0.2 | v(xdut.gate) > v(vdd) - 0.2
    echo ERROR: code $&code off equilibrium, dv_in = $&dvin
    let bad = bad + 1
  end
  if i(vam_imir) < 1e-6
    echo ERROR: code $&code current collapsed
    let bad = bad + 1
  end
  destroy
  let code = code + 1
end
if bad < 0.5
  let k = 0
  let smax = -1e9
  let smin = 1e9
  while k < 31
    let s = (icode[k+1]/icode[k] - 1)*100
    if s > smax
      let smax = s
    end
    if s < smin
      let smin = s
    end
    let k = k + 1
  end
  let span_pct = (icode[31] - icode[0])/icode[16]*100
  let i16_ua = icode[16]*1e6
  let i0_ua = icode[0]*1e6
  let i31_ua = icode[31]*1e6
  echo span_pct = $&span_pct
  echo step_max_pct = $&smax
  echo step_min_pct = $&smin
  echo i0_ua = $&i0_ua
  echo i16_ua = $&i16_ua
  echo i31_ua = $&i31_ua
* the trim law itself, for the datasheet's plot: each code's IMIR in uA (icode_N_ua)
  let k = 0
  while k < 32
    let ik = icode[k]*1e6
    set kk = "$&k"
    echo icode_{$kk}_ua = $&ik
    let k = k + 1
  end
end
.endc
.end
