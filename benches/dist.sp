* hr_dist alone: mirror ratios IOUTk/IIN, output compliance of IOUT0, bias current
* Fixtures (ideal, bench only): VDD and VLOAD supplies; IFIX stands in for hr_pass's IMIR;
* VSW sweeps the IOUT0 node of the second copy. Loads: the standard next-stage load, a
* diode-connected sg13_hv_pmos 4u/2u from each IOUT to VLOAD through a 0 V ammeter.
VDDA VDD 0 {vdd}
* fixture: hr_dist's own VDD pin, on its own source so that its bias current is read alone
VDDP VDDP 0 {vdd}
* fixture: load supply VLOAD = vdd
VLD VLOAD 0 {vdd}
* fixture: 10 uA into IIN (stand-in for hr_pass's IMIR)
IFIX VDD IIN 10u
XDUT VDDP 0 IIN IOUT3 IOUT2 IOUT1 IOUT0 hr_dist
XL0 L0 L0 VLOAD VLOAD sg13_hv_pmos w=4u l=2u
VA0 L0 IOUT0 0
XL1 L1 L1 VLOAD VLOAD sg13_hv_pmos w=4u l=2u
VA1 L1 IOUT1 0
XL2 L2 L2 VLOAD VLOAD sg13_hv_pmos w=4u l=2u
VA2 L2 IOUT2 0
XL3 L3 L3 VLOAD VLOAD sg13_hv_pmos w=4u l=2u
VA3 L3 IOUT3 0
* second copy: IOUT0 forced by VSW (fixture), the other outputs on standard loads
IFIX2 VDD IIN2 10u
XDUT2 VDDP 0 IIN2 J3 J2 J1 J0 hr_dist
VSW J0 0 {vdd}
XK1 K1 K1 VLOAD VLOAD sg13_hv_pmos w=4u l=2u
VB1 K1 J1 0
XK2 K2 K2 VLOAD VLOAD sg13_hv_pmos w=4u l=2u
VB2 K2 J2 0
XK3 K3 K3 VLOAD VLOAD sg13_hv_pmos w=4u l=2u
VB3 K3 J3 0
.control
* the op has no loop to settle (the mirror is one diode); its figures are range-checked below (D11)
op
let ok = 1
let i0 = i(VA0)
let i1 = i(VA1)
let i2 = i(VA2)
let i3 = i(VA3)
let ib = i(VDDP)
let vng = v(xdut.ng)
let viin = v(iin)
let vs0 = v(xdut.s0)
let viout0 = v(iout0)
if (i0 < 9e-6) | (i0 > 11e-6)
  let ok = 0
end
* the cascode-to-mirror gate step must be RB's drop (clamp off, input branch settled)
if (viin - vng < 0.3) | (viin - vng > 0.6)
  let ok = 0
end
if ok > 0
  let r0 = i0/10e-6
  let r1 = i1/10e-6
  let r2 = i2/10e-6
  let r3 = i3/10e-6
  let r10 = i1/i0
  let r20 = i2/i0
  let r30 = i3/i0
  echo "ratio0 = $&r0"
  echo "ratio1 = $&r1"
  echo "ratio2 = $&r2"
  echo "ratio3 = $&r3"
  echo "ratio_1_0 = $&r10"
  echo "ratio_2_0 = $&r20"
  echo "ratio_3_0 = $&r30"
  let ibua = abs(ib)*1e6
  echo "bias_ua = $&ibua"
  echo "v_iin = $&viin"
  echo "v_ng = $&vng"
  echo "v_s0 = $&vs0"
  echo "v_iout0 = $&viout0"
end
* output compliance: IOUT0 of the second copy forced from 0.8 V to vdd; change = (max - min) / I(0.8 V)
let vtop = v(vdd)
dc VSW 0.8 $&vtop 0.01
let isw = -i(VSW)
meas dc imax max isw
meas dc imin min isw
meas dc i08 find isw at=0.8
meas dc ivmin find v(xdut2.s0) at=0.8
let okc = 1
if (i08 < 9e-6) | (imin < 9e-6) | (imax > 11e-6)
  let okc = 0
end
if okc > 0
  let chg = 100*(imax - imin)/i08
  echo "change_pct = $&chg"
  echo "vds_mirror_at_0p8 = $&ivmin"
end
.endc
.end
