trim_rt: hr_trim alone, R(tap->VSS) at codes 16, 0 and 31 over -40..125 C (D7)
* A 10 uA fixture current source feeds TOP; SENSE carries no current, so
* R(tap->VSS) = v(SENSE)/10 uA exactly. Code set by .param b4..b0 at VDD level (fixtures,
* through 10 kohm). Temperature swept by .dc temp at the corner's process and resistor corner.
* Figures: r16_kohm, r0_kohm, r31_kohm at 27 C; tc16_ppm, tc0_ppm, tc31_ppm = mean slope
* (R(125) - R(-40))/(165 K * R(27)); tc2_16_ppm = curvature of code 16,
* (R(125) + R(-40) - 2 R(42.5))/R(27) /(2 (82.5 K)^2), in ppm/K^2 (the TC2 of R(T) about 27 C);
* tc27_16_ppm: local slope of code 16 at 27 C, (R(30) - R(22.5))/(7.5 K R(27)); ratio0_pct, ratio31_pct:
* R(0)/R(16) and R(16)/R(31) - 1 at 27 C (the span, 15 and 16 steps).

.param b4=1 b3=0 b2=0 b1=0 b0=0
vdd vdd 0 {vdd}
itop 0 top 10u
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
xdut top sense 0 t4 t3 t2 t1 t0 tb4 tb3 tb2 tb1 tb0 hr_trim

.control
optran 1 1 1 0 1u 0
* code 16
dc temp -40 125 2.5
let r16 = v(sense)/10u
* code 0
alterparam b4 = 0
reset
dc temp -40 125 2.5
let r0 = v(sense)/10u
* code 31
alterparam b4 = 1
alterparam b3 = 1
alterparam b2 = 1
alterparam b1 = 1
alterparam b0 = 1
reset
dc temp -40 125 2.5
let r31 = v(sense)/10u
* index: -40 + 2.5 k -> 27 C at k = 26.8 (interpolate), 42.5 C at k = 33, 125 C at k = 66
let n = length(r31)
if n = 67
  let r16_27 = dc1.r16[26] + 0.8*(dc1.r16[27] - dc1.r16[26])
  let r0_27 = dc2.r0[26] + 0.8*(dc2.r0[27] - dc2.r0[26])
  let r31_27 = r31[26] + 0.8*(r31[27] - r31[26])
  let tc16_ppm = (dc1.r16[66] - dc1.r16[0])/(165*r16_27)*1e6
  let tc0_ppm = (dc2.r0[66] - dc2.r0[0])/(165*r0_27)*1e6
  let tc31_ppm = (r31[66] - r31[0])/(165*r31_27)*1e6
  let tc2_16_ppm = (dc1.r16[66] + dc1.r16[0] - 2*dc1.r16[33])/r16_27/(2*82.5*82.5)*1e6
  let tc27_16_ppm = (dc1.r16[28] - dc1.r16[25])/(7.5*r16_27)*1e6
  let r16_kohm = r16_27/1e3
  let r0_kohm = r0_27/1e3
  let r31_kohm = r31_27/1e3
  let ratio0_pct = (r0_27/r16_27 - 1)*100
  let ratio31_pct = (r16_27/r31_27 - 1)*100
  echo r16_kohm = $&r16_kohm
  echo r0_kohm = $&r0_kohm
  echo r31_kohm = $&r31_kohm
  echo tc16_ppm = $&tc16_ppm
  echo tc0_ppm = $&tc0_ppm
  echo tc31_ppm = $&tc31_ppm
  echo tc2_16_ppm = $&tc2_16_ppm
  echo tc27_16_ppm = $&tc27_16_ppm
  echo ratio0_pct = $&ratio0_pct
  echo ratio31_pct = $&ratio31_pct
else
  echo ERROR: temperature sweep incomplete
end
.endc
.end
