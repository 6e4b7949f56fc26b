model_str: hr_trim alone for the model: R(tap k -> VSS) of all 32 taps over temperature
* benches/model_run.py includes the header and the leaf cells after this title line, fills the
* dollar-sign placeholders (temperatures) and reads the records ("@str T", then the 33 values).
* 10 uA (the loop's current at mid-code) into TOP from a fixture source; the taps carry no other
* current, so R(tap k) = v(tap k)/10 uA (tap 0 = TOP). Code 16 on the pins (VDD-level fixtures
* through 10 kohm): v(sense) - v(tp16) is the switch tree's own error (leakage at 125 C).
itop 0 top 10u
vt4 t4s 0 {vdd}
vt3 t3s 0 0
vt2 t2s 0 0
vt1 t1s 0 0
vt0 t0s 0 0
vtb4 tb4s 0 0
vtb3 tb3s 0 {vdd}
vtb2 tb2s 0 {vdd}
vtb1 tb1s 0 {vdd}
vtb0 tb0s 0 {vdd}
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
foreach t $TEMPS
  option temp = $t
  op
  let d0 = v(top)
  let d1 = v(xdut.tp1)
  let d2 = v(xdut.tp2)
  let d3 = v(xdut.tp3)
  let d4 = v(xdut.tp4)
  let d5 = v(xdut.tp5)
  let d6 = v(xdut.tp6)
  let d7 = v(xdut.tp7)
  let d8 = v(xdut.tp8)
  let d9 = v(xdut.tp9)
  let d10 = v(xdut.tp10)
  let d11 = v(xdut.tp11)
  let d12 = v(xdut.tp12)
  let d13 = v(xdut.tp13)
  let d14 = v(xdut.tp14)
  let d15 = v(xdut.tp15)
  let d16 = v(xdut.tp16)
  let d17 = v(xdut.tp17)
  let d18 = v(xdut.tp18)
  let d19 = v(xdut.tp19)
  let d20 = v(xdut.tp20)
  let d21 = v(xdut.tp21)
  let d22 = v(xdut.tp22)
  let d23 = v(xdut.tp23)
  let d24 = v(xdut.tp24)
  let d25 = v(xdut.tp25)
  let d26 = v(xdut.tp26)
  let d27 = v(xdut.tp27)
  let d28 = v(xdut.tp28)
  let d29 = v(xdut.tp29)
  let d30 = v(xdut.tp30)
  let d31 = v(xdut.tp31)
  let d32 = v(sense)
  echo "@str $t"
  print d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15 d16 d17 d18 d19 d20 d21 d22 d23 d24 d25 d26 d27 d28 d29 d30 d31 d32
end
.endc
.end
