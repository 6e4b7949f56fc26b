stab_vi: V-to-I loop stability, Tian probe at hr_ea OUT -> hr_pass GATE
* Leaves wired as cells/hr_vtoi.spice does; the loop is broken only by the probe (0 V source
* vi from eo to gp with a current injection ii at eo, both fixtures). Code 16.
* Fixtures (ideal, bench only): VTAP = 0.6 V through 300 kohm, IBN = 2.0 uA sink, IMIR into
* 1.5 V, T/TB at VDD level through 10 kohm.
* Tian (double injection): run 1 AC voltage vi = 1, run 2 AC current ii = 1;
* Tv = -v(eo)/v(gp) (run 1), Ti = i_eo/i_gp (run 2), T = (Tv*Ti - 1)/(Tv + Ti + 2).
* T is the return ratio: T > 0 at low frequency is negative feedback, i.e. the loop gain -T
* starts at 180 deg (D1). pm_deg = 180 + phase(T) where |T| = 1.
* Operating point with the transient-op fallback off (D11); no figure if off equilibrium:
* |v(INPF) - v(INNF)| < 10 mV (pair offset under mismatch, 1 mV sigma; a few uV without) and
* 0.2 V < v(GATE) < VDD - 0.2 V.

.param vinj=1 iinj=0
* --- fixtures ---
vdd vdd 0 {vdd}
vtapsrc vtsrc 0 0.6
rtap vtsrc vtap 300k
ibn ibn 0 2u
vimir imir 0 1.5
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
* --- Tian probe (fixture) ---
vi gp eo dc 0 ac {vinj}
ii 0 eo dc 0 ac {iinj}

* --- the loop's leaves, wired as hr_vtoi ---
xea vdd 0 sense vtap eo ibn hr_ea
xpass vdd 0 gp top imir hr_pass
xtrim top sense 0 t4 t3 t2 t1 t0 tb4 tb3 tb2 tb1 tb0 hr_trim

.control
optran 1 1 1 0 1u 0
op
let dvin = v(xea.inpf) - v(xea.innf)
let ok = 1
if abs(dvin) >= 10e-3 | v(gp) < 0.2 | v(gp) > v(vdd) - 0.2
  echo ERROR: loop off equilibrium, dv_in = $&dvin
  let ok = 0
end
ac dec 20 0.1 1g
alterparam vinj = 0
alterparam iinj = 1
reset
ac dec 20 0.1 1g
let tv = -ac1.v(eo)/ac1.v(gp)
let ix = 1 + ac2.i(vi)
let iy = -ac2.i(vi)
let ti = ix/iy
let t = (tv*ti - 1)/(tv + ti + 2)
let tmag = mag(t)
let tph = unwrap(ph(t))*180/pi
let f = frequency
let tmagdb = db(t)
meas ac fu when tmagdb = 0 fall=1
if fu > 0
  meas ac phu find tph at = fu
  let pm_deg = 180 + phu
  let lg_lf_db = tmagdb[0]
  let lg_lf_phase_deg = ph(-t[0])*180/pi
  let fu_khz = fu/1e3
  if op1.ok > 0.5
    echo pm_deg = $&pm_deg
    echo fu_khz = $&fu_khz
    echo lg_lf_db = $&lg_lf_db
    echo lg_lf_phase_deg = $&lg_lf_phase_deg
  end
else
  echo ERROR: no unity-gain crossing found
end
.endc
.end
