core_hr_trim: trim string and switch tree alone, with its next stage (drawn core row)
* hr_trim fed 10 uA into TOP by a fixture current source from VDD (the pass device's place: it
* sources the loop current from the supply), SENSE loaded by the EA's input filter (rppd
* 2 x 48u x 0.5u in series + cap_cmim 26u x 26u to VSS), T/TB at VDD level through 10 kohm (the
* level shifter's output). The code is set by .param b4..b0 (alterparam + reset) and each code
* is one operating point, at codes 0, 16, 17 and 31.
* With the current fixed at 10 uA, R(tap) = V(SENSE)/10u: the switches carry no DC current, so
* V(SENSE) is the tap voltage (to the off-switch leakage, which this bench includes).
* Figures (the loop sets I = VTAP/R(tap)):
*   span_pct   = (R(16)/R(31) - R(16)/R(0)) * 100   trim span referred to mid-code (plan: >= 40 %)
*   step16_pct = (R(16)/R(17) - 1) * 100             the step at mid-code (plan: about 1.4 %)
*   r16_kohm   = R(16)                                 the mid-code tap resistance (60 kohm nominal)
* No figure if an operating point fails or a tap reads outside 0.2..1.0 V (10 uA into 20..100 kohm).

.param b4=1 b3=0 b2=0 b1=0 b0=0
* --- fixtures ---
vdd vdd 0 {vdd}
itop vdd top 10u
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
* the EA's input filter on SENSE
xrea1 sense seam 0 rppd w=0.5u l=48u
xrea2 seam inpf 0 rppd w=0.5u l=48u
xcea inpf 0 cap_cmim w=26u l=26u

xdut top sense 0 t4 t3 t2 t1 t0 tb4 tb3 tb2 tb1 tb0 hr_trim

.control
let codes = vector(4)
let codes[0] = 0
let codes[1] = 16
let codes[2] = 17
let codes[3] = 31
let rtap = vector(4)
let bad = 0
let n = 0
while n < 4
  let c = codes[n]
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
  let vs = v(sense)
  let rtap[n] = vs/10e-6
  if vs < 0.2 | vs > 1.0
    echo ERROR: code $&codes[n] tap at $&vs V
    let bad = bad + 1
  end
  destroy
  let n = n + 1
end
if bad < 0.5
  let span_pct = (rtap[1]/rtap[3] - rtap[1]/rtap[0])*100
  let step16_pct = (rtap[1]/rtap[2] - 1)*100
  let r16_kohm = rtap[1]/1e3
  echo span_pct = $&span_pct
  echo step16_pct = $&step16_pct
  echo r16_kohm = $&r16_kohm
end
.endc
.end
