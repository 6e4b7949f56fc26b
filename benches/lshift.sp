* hr_lshift alone: (a) toggle delay of each bit, (b) power-up to code 16 with VDDD absent from
* either latch state, (c) static supply current in each state (from the transient, not .op)
* Fixtures (ideal, bench only): supplies, the D drivers (VDDD-level pulses, 10 ns edges, through
* 10 kohm as the trim register's output resistance); the load on each output is hr_trim's tree
* gate filter as drawn there: 100 kohm (rppd 2 x 98u x 0.5u) into 0.34 pF (cmim 15u x 15u) to VSS.
*
* --- (a) and (c): VDD steady, VDDD = {vddd}; all D rise at 2 us and fall at 12 us
VDA VDDA 0 {vdd}
VDDA_D VDDDA 0 {vddd}
VDIN DIN 0 pulse(0 {vddd} 2u 10n 10n 10u 40u)
RD4 DIN DA4 10k
RD3 DIN DA3 10k
RD2 DIN DA2 10k
RD1 DIN DA1 10k
RD0 DIN DA0 10k
XA VDDA VDDDA 0 DA4 DA3 DA2 DA1 DA0 QA4 QA3 QA2 QA1 QA0 QBA4 QBA3 QBA2 QBA1 QBA0 hr_lshift
RLQA4 QA4 FQA4 100k
CLQA4 FQA4 0 0.34p
RLQA3 QA3 FQA3 100k
CLQA3 FQA3 0 0.34p
RLQA2 QA2 FQA2 100k
CLQA2 FQA2 0 0.34p
RLQA1 QA1 FQA1 100k
CLQA1 FQA1 0 0.34p
RLQA0 QA0 FQA0 100k
CLQA0 FQA0 0 0.34p
RLQBA4 QBA4 FQBA4 100k
CLQBA4 FQBA4 0 0.34p
RLQBA3 QBA3 FQBA3 100k
CLQBA3 FQBA3 0 0.34p
RLQBA2 QBA2 FQBA2 100k
CLQBA2 FQBA2 0 0.34p
RLQBA1 QBA1 FQBA1 100k
CLQBA1 FQBA1 0 0.34p
RLQBA0 QBA0 FQBA0 100k
CLQBA0 FQBA0 0 0.34p
*
* --- (b) VDD ramp 0 -> vdd in 10 us with VDDD = 0 and D = 0; two copies start from opposite
*     latch states (.ic below); the loads as in (a)
VRB VDDR 0 pwl(0 0 10u {vdd})
VDDB VDDDB 0 0
XB1 VDDR VDDDB 0 0 0 0 0 0 R1Q4 R1Q3 R1Q2 R1Q1 R1Q0 R1QB4 R1QB3 R1QB2 R1QB1 R1QB0 hr_lshift
XB2 VDDR VDDDB 0 0 0 0 0 0 R2Q4 R2Q3 R2Q2 R2Q1 R2Q0 R2QB4 R2QB3 R2QB2 R2QB1 R2QB0 hr_lshift
RL1Q4 R1Q4 F1Q4 100k
CL1Q4 F1Q4 0 0.34p
RL1Q3 R1Q3 F1Q3 100k
CL1Q3 F1Q3 0 0.34p
RL1Q2 R1Q2 F1Q2 100k
CL1Q2 F1Q2 0 0.34p
RL1Q1 R1Q1 F1Q1 100k
CL1Q1 F1Q1 0 0.34p
RL1Q0 R1Q0 F1Q0 100k
CL1Q0 F1Q0 0 0.34p
RL1QB4 R1QB4 F1QB4 100k
CL1QB4 F1QB4 0 0.34p
RL1QB3 R1QB3 F1QB3 100k
CL1QB3 F1QB3 0 0.34p
RL1QB2 R1QB2 F1QB2 100k
CL1QB2 F1QB2 0 0.34p
RL1QB1 R1QB1 F1QB1 100k
CL1QB1 F1QB1 0 0.34p
RL1QB0 R1QB0 F1QB0 100k
CL1QB0 F1QB0 0 0.34p
RL2Q4 R2Q4 F2Q4 100k
CL2Q4 F2Q4 0 0.34p
RL2Q3 R2Q3 F2Q3 100k
CL2Q3 F2Q3 0 0.34p
RL2Q2 R2Q2 F2Q2 100k
CL2Q2 F2Q2 0 0.34p
RL2Q1 R2Q1 F2Q1 100k
CL2Q1 F2Q1 0 0.34p
RL2Q0 R2Q0 F2Q0 100k
CL2Q0 F2Q0 0 0.34p
RL2QB4 R2QB4 F2QB4 100k
CL2QB4 F2QB4 0 0.34p
RL2QB3 R2QB3 F2QB3 100k
CL2QB3 F2QB3 0 0.34p
RL2QB2 R2QB2 F2QB2 100k
CL2QB2 F2QB2 0 0.34p
RL2QB1 R2QB1 F2QB1 100k
CL2QB1 F2QB1 0 0.34p
RL2QB0 R2QB0 F2QB0 100k
CL2QB0 F2QB0 0 0.34p
* copy 1 starts in code 15 (every latch against its code-16 state), copy 2 in code 16, at full swing
.ic v(xb1.a4)={vdd} v(xb1.b4)=0 v(xb1.a3)=0 v(xb1.b3)={vdd} v(xb1.a2)=0 v(xb1.b2)={vdd}
+ v(xb1.a1)=0 v(xb1.b1)={vdd} v(xb1.a0)=0 v(xb1.b0)={vdd}
+ v(xb2.a4)=0 v(xb2.b4)={vdd} v(xb2.a3)={vdd} v(xb2.b3)=0 v(xb2.a2)={vdd} v(xb2.b2)=0
+ v(xb2.a1)={vdd} v(xb2.b1)=0 v(xb2.a0)={vdd} v(xb2.b0)=0
.control
tran 2n 22u
let ok = 1
let vd = v(vdda)[length(v(vdda))-1]
let vdl = v(vdddA)[length(v(vdddA))-1]
let vdh = vd/2
let vlh = vdl/2
* (a) delays from D (at the shifter's pin) to Q and QB (at the shifter's pins), both edges
let worst = 0
foreach b 4 3 2 1 0
  meas tran tqr trig v(da$b) val=$&vlh rise=1 targ v(qa$b) val=$&vdh rise=1
  meas tran tqf trig v(da$b) val=$&vlh fall=1 targ v(qa$b) val=$&vdh fall=1
  meas tran tbf trig v(da$b) val=$&vlh rise=1 targ v(qba$b) val=$&vdh fall=1
  meas tran tbr trig v(da$b) val=$&vlh fall=1 targ v(qba$b) val=$&vdh rise=1
  if (tqr <= 0) | (tqf <= 0) | (tbf <= 0) | (tbr <= 0)
    let ok = 0
  end
  if tqr > worst
    let worst = tqr
  end
  if tqf > worst
    let worst = tqf
  end
  if tbf > worst
    let worst = tbf
  end
  if tbr > worst
    let worst = tbr
  end
  let tqr = -1
  let tqf = -1
  let tbf = -1
  let tbr = -1
end
* levels after each edge: Q and QB within 5 % of a rail
meas tran q1 find v(qa0) at=10u
meas tran qb1 find v(qba0) at=10u
meas tran q0 find v(qa0) at=20u
meas tran qb0 find v(qba0) at=20u
if (q1 < 0.95*vd) | (qb1 > 0.05*vd) | (q0 > 0.05*vd) | (qb0 < 0.95*vd)
  let ok = 0
end
if ok > 0
  let worst_ns = worst*1e9
  echo "toggle_delay_max_ns = $&worst_ns"
end
* (c) static current, averaged over 2 us windows late in each state, VDD and VDDD pins
meas tran idd_hi avg i(vda) from=8u to=10u
meas tran idd_lo avg i(vda) from=18u to=20u
meas tran iddd_hi avg i(vdda_d) from=8u to=10u
meas tran iddd_lo avg i(vdda_d) from=18u to=20u
meas tran idd_off avg i(vrb) from=18u to=20u
let imax = abs(idd_hi)
if abs(idd_lo) > imax
  let imax = abs(idd_lo)
end
if abs(idd_off)/2 > imax
  let imax = abs(idd_off)/2
end
let idmax = abs(iddd_hi)
if abs(iddd_lo) > idmax
  let idmax = abs(iddd_lo)
end
let imax_na = imax*1e9
let idmax_na = idmax*1e9
echo "idd_static_na = $&imax_na"
echo "iddd_static_na = $&idmax_na"
* (b) after the ramp with VDDD = 0: expected code 16 (Q4 = 1, Q3..Q0 = 0), QB the complement
let npass = 0
let errmax = 0
foreach b 4 3 2 1 0
  if $b = 4
    let expq = vd
    let expqb = 0
  else
    let expq = 0
    let expqb = vd
  end
  meas tran vq1 find v(r1q$b) at=21u
  meas tran vqb1 find v(r1qb$b) at=21u
  meas tran vq2 find v(r2q$b) at=21u
  meas tran vqb2 find v(r2qb$b) at=21u
  let e1 = abs(vq1 - expq)
  let e2 = abs(vqb1 - expqb)
  let e3 = abs(vq2 - expq)
  let e4 = abs(vqb2 - expqb)
  if (e1 < 0.1*vd) & (e2 < 0.1*vd)
    let npass = npass + 1
  end
  if (e3 < 0.1*vd) & (e4 < 0.1*vd)
    let npass = npass + 1
  end
  if e1 > errmax
    let errmax = e1
  end
  if e2 > errmax
    let errmax = e2
  end
  if e3 > errmax
    let errmax = e3
  end
  if e4 > errmax
    let errmax = e4
  end
  let vq1 = -100
  let vqb1 = -100
  let vq2 = -100
  let vqb2 = -100
end
* pass count: outputs pairs (Q, QB) within 10 % of vdd of code 16, of 10 (5 bits x 2 copies)
echo "vddd_absent_pass = $&npass"
echo "vddd_absent_err_v = $&errmax"
.endc
.end
