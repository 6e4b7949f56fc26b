vtoi: V-to-I loop alone at code 16 (hr_ea + hr_pass + hr_trim wired as hr_vtoi does)
* Leaves are wired as in cells/hr_vtoi.spice, with 0 V ammeters (fixtures) in the string and
* copy paths and separate supply fixtures so that each leaf's current is read.
* Fixtures (ideal, bench only): VTAP = 0.6 V through 300 kohm (hr_bgcore's divider stand-in),
* IBN = 2.0 uA sink (hr_bgamp's mirror stand-in), IMIR into a 1.5 V fixture (hr_dist's IIN),
* T/TB at VDD level through 10 kohm (hr_lshift stand-in), code 16 = 10000b.
* Operating point with the transient-op fallback off (D11); no figure if the loop is off
* equilibrium. Equilibrium: |v(INPF) - v(INNF)| < 10 mV (the loop settles at the pair's own
* offset, 1 mV sigma, under mismatch; without mismatch it is a few uV) and the pass gate in
* its range, 0.2 V < v(GATE) < VDD - 0.2 V (the EA not railed).

* --- supplies (fixtures) ---
vdd_ea vdd_ea 0 {vdd}
vdd_p vdd_p 0 {vdd}
* --- neighbour stand-ins (fixtures) ---
vtapsrc vtsrc 0 0.6
rtap vtsrc vtap 300k
ibn ibn 0 2u
vimir imir_f 0 1.5
vam_imir imir imir_f 0
* --- code 16: T4 high, T3..T0 low; TB complement; 10 kohm source resistance ---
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

* --- device under test: the three leaves, wired as hr_vtoi ---
xea vdd_ea 0 sense vtap gate ibn vdd_ea hr_ea
xpass vdd_p 0 gate istr imir hr_pass
vam_str istr top 0
xtrim top sense 0 t4 t3 t2 t1 t0 tb4 tb3 tb2 tb1 tb0 hr_trim

.control
optran 1 1 1 0 1u 0
op
let istr = i(vam_str)
let imir = i(vam_imir)
let dvin = v(xea.inpf) - v(xea.innf)
let idd_ea = -i(vdd_ea)
let idd_pbias = -i(vdd_p) - istr - imir
let ok = 1
if abs(dvin) >= 10e-3 | v(gate) < 0.2 | v(gate) > v(vdd_p) - 0.2
  echo ERROR: loop off equilibrium, dv_in = $&dvin
  let ok = 0
end
if istr < 1e-6
  echo ERROR: string current collapsed
  let ok = 0
end
if ok > 0.5
  let istr_ua = istr*1e6
  let imir_ua = imir*1e6
  let mir_err_pct = (imir/istr - 1)*100
  let dv_in_uv = abs(dvin)*1e6
  let idd_ea_ua = idd_ea*1e6
  let idd_pbias_ua = idd_pbias*1e6
  let v_sense = v(sense)
  let v_top = v(top)
  let v_gate = v(gate)
  echo istr_ua = $&istr_ua
  echo imir_ua = $&imir_ua
  echo mir_err_pct = $&mir_err_pct
  echo dv_in_uv = $&dv_in_uv
  echo idd_ea_ua = $&idd_ea_ua
  echo idd_pbias_ua = $&idd_pbias_ua
  echo v_sense = $&v_sense
  echo v_top = $&v_top
  echo v_gate = $&v_gate
  let v_tail = v(xea.tail)
  let v_f1 = v(xea.f1)
  let v_x1 = v(xea.x1)
  let v_vcp = v(xpass.vcp)
  let v_p1 = v(xpass.p1)
  echo v_tail = $&v_tail
  echo v_f1 = $&v_f1
  echo v_x1 = $&v_x1
  echo v_vcp = $&v_vcp
  echo v_p1 = $&v_p1
end
.endc
.end
