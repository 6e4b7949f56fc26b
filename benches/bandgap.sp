hr_bandgap alone: operating point, IBN, supply current, VTAP and VTAP/R_ref over -40..125 C
* Fixtures (bench only): VDD supply; VEA feeds the stand-in of hr_ea's IBN diode from its own
* source so that idd is the bandgap's pin current; ERR copies VTAP onto R_ref without loading it;
* IPTAT into its standard load from VLOAD (idd excludes IPTAT; iptat_ua and v(xdut.pc) printed).
.include $ROOT/cells/hr_bandgap.spice
.param vdd={vdd}
VDD vdd 0 {vdd}
XDUT vdd 0 vtap ibn bypb iptat hr_bandgap
* stand-in for hr_ea's bias input: diode-connected sg13_hv_pmos from VDD, through an ammeter
VEA vea 0 {vdd}
XEA ibnd ibnd vea vea sg13_hv_pmos w=4u l=4u
VIBN ibnd ibn 0
* VTAP load: the EA's input filter capacitor (~1 pF)
CT vtap 0 1p
* IPTAT's standard next-stage load: diode-connected sg13_hv_pmos 4u/2u from its own supply VLOAD = vdd,
* through the ammeter VIPT (i(vipt) = IPTAT)
VLOAD vld 0 {vdd}
XLD ipl ipl vld vld sg13_hv_pmos w=4u l=2u
VIPT ipl iptat 0
* R_ref: rppd w=1u l=230u (~60 kohm) carrying VTAP/R_ref, the string current's stand-in
ERR rt 0 vtap 0 1
VRR rt rr 0
XRR rr 0 0 rppd w=1u l=230u
.control
* transient-op fallback off (D11): Newton, gmin and source stepping stay, optran is deselected
optran 1 1 1 0 10u 0
op
let vab = abs(v(xdut.va) - v(xdut.vb))
let ok = vab lt 1e-4
if ok
  let vbg = v(xdut.vbg)
  let vtap_v = v(vtap)
  let vab_uv = (v(xdut.va) - v(xdut.vb))*1e6
  let ibn_ua = i(vibn)*1e6
  let idd_ua = -i(vdd)*1e6
  let kick_na = @n.xdut.xsu.xmser.nsg13_hv_nmos[ids]*1e9
  echo "vbg = $&vbg"
  echo "vtap = $&vtap_v"
  echo "vab_uv = $&vab_uv"
  echo "ibn_ua = $&ibn_ua"
  echo "idd_ua = $&idd_ua"
  * branch currents of hr_bgamp (uA) and the start-up injector current (nA, off)
  let i6 = @n.xdut.xamp.xm6.nsg13_hv_nmos[ids]*1e6
  let i7 = @n.xdut.xamp.xm7.nsg13_hv_pmos[ids]*1e6
  let itail = @n.xdut.xamp.xmpt.nsg13_hv_pmos[ids]*1e6
  echo "i6_ua = $&i6"
  echo "i7_ua = $&i7"
  echo "itail_ua = $&itail"
  echo "kick_na = $&kick_na"
  let iptat_ua = i(vipt)*1e6
  let pc_v = v(xdut.pc)
  echo "iptat_ua = $&iptat_ua"
  echo "pc_v = $&pc_v"
else
  echo "operating point off equilibrium: |VA-VB| = $&vab V, no figure printed"
end
dc temp -40 125 5
let vabt = abs(v(xdut.va) - v(xdut.vb))
let iref = i(vrr)
meas dc vt27 find v(vtap) at=25
meas dc vtlo find v(vtap) at=-40
meas dc vthi find v(vtap) at=125
meas dc i27 find iref at=25
meas dc imax max iref
meas dc imin min iref
meas dc vabmax max vabt
if vabmax lt 1e-4
  let vtap_tc_ppm = (vthi - vtlo)/vt27/165*1e6
  let iref_hi_pct = (imax/i27 - 1)*100
  let iref_lo_pct = (imin/i27 - 1)*100
  let vab_tmax_uv = vabmax*1e6
  echo "vtap_tc_ppm = $&vtap_tc_ppm"
  echo "iref_hi_pct = $&iref_hi_pct"
  echo "iref_lo_pct = $&iref_lo_pct"
  echo "vab_tmax_uv = $&vab_tmax_uv"
else
  echo "temperature sweep off equilibrium: max |VA-VB| = $&vabmax V, no figure printed"
end
.endc
.end
