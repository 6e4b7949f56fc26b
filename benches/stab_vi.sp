stab_vi: V-to-I loop stability, Tian probe at hr_ea OUT -> hr_pass GATE
* Leaves wired as cells/hr_vtoi.spice does; the loop is broken only by the probe (0 V source
* vi from eo to gp with a current injection ii at eo, both fixtures).
* Fixtures (ideal, bench only): VTAP = 0.6 V through 300 kohm, IBN = 2.0 uA sink, IMIR into
* 1.5 V, T/TB at VDD level through 10 kohm.
* The string is inside the loop (R6): codes 0, 16 and 31 are each measured (the code set by
* alterparam + reset of b4..b0, which keeps a run's mismatch sample); pm_deg_c<k> is printed for
* each, and pm_deg is the worst of the three. A code that gives no figure voids pm_deg.
* Tian (double injection): run 1 AC voltage vi = 1, run 2 AC current ii = 1;
* Tv = -v(eo)/v(gp) (run 1), Ti = i_eo/i_gp (run 2), T = (Tv*Ti - 1)/(Tv + Ti + 2).
* T is the return ratio: T > 0 at low frequency is negative feedback, i.e. the loop gain -T
* starts at 180 deg (D1). pm_deg = 180 + phase(T) where |T| = 1.
* Operating point with the transient-op fallback off (D11); no figure if off equilibrium:
* |v(INPF) - v(INNF)| < 10 mV (pair offset under mismatch, 1 mV sigma; a few uV without) and
* 0.2 V < v(GATE) < VDD - 0.2 V.

.param vinj=1 iinj=0 b4=1 b3=0 b2=0 b1=0 b0=0
* --- fixtures ---
vdd vdd 0 {vdd}
vtapsrc vtsrc 0 0.6
rtap vtsrc vtap 300k
ibn ibn 0 2u
vimir imir 0 1.5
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
* --- Tian probe (fixture) ---
vi gp eo dc 0 ac {vinj}
ii 0 eo dc 0 ac {iinj}

* --- the loop's leaves, wired as hr_vtoi ---
xea vdd 0 sense vtap eo ibn vdd hr_ea
xpass vdd 0 gp top imir hr_pass
xtrim top sense 0 t4 t3 t2 t1 t0 tb4 tb3 tb2 tb1 tb0 hr_trim

.control
let pm_worst = 1000
let n_ok = 0
set k = 0
foreach code 0 16 31
  let c = $code
  let bb4 = floor(c/16)
  let bb3 = floor(c/8) - 2*floor(c/16)
  let bb2 = floor(c/4) - 2*floor(c/8)
  let bb1 = floor(c/2) - 2*floor(c/4)
  let bb0 = c - 2*floor(c/2)
  alterparam b4 = $&bb4
  alterparam b3 = $&bb3
  alterparam b2 = $&bb2
  alterparam b1 = $&bb1
  alterparam b0 = $&bb0
  alterparam vinj = 1
  alterparam iinj = 0
  reset
  optran 1 1 1 0 1u 0
  op
  let dvin = v(xea.inpf) - v(xea.innf)
  set okop = 1
  if abs(dvin) >= 10e-3 | v(gp) < 0.2 | v(gp) > v(vdd) - 0.2
    echo ERROR: loop off equilibrium at code $code, dv_in = $&dvin
    set okop = 0
  end
  ac dec 20 0.1 1g
  set p1 = $curplot
  alterparam vinj = 0
  alterparam iinj = 1
  reset
  optran 1 1 1 0 1u 0
  ac dec 20 0.1 1g
  let tv = -{$p1}.v(eo)/{$p1}.v(gp)
  let ix = 1 + i(vi)
  let iy = -i(vi)
  let ti = ix/iy
  let t = (tv*ti - 1)/(tv + ti + 2)
  let tph = unwrap(ph(t))*180/pi
  let tmagdb = db(t)
  meas ac fu when tmagdb = 0 fall=1
  if fu > 0
    meas ac phu find tph at = fu
    let pm = 180 + phu
    let fu_khz = fu/1e3
    let lg_lf_db = tmagdb[0]
    let lg_lf_phase_deg = ph(-t[0])*180/pi
    if $okop = 1
      echo pm_deg_c$code = $&pm
      echo fu_khz_c$code = $&fu_khz
      echo lg_lf_db_c$code = $&lg_lf_db
      echo lg_lf_phase_deg_c$code = $&lg_lf_phase_deg
      let n_ok = n_ok + 1
      if pm < pm_worst
        let pm_worst = pm
      end
    end
  else
    echo ERROR: no unity-gain crossing found at code $code
  end
end
if n_ok = 3
  echo pm_deg = $&pm_worst
end
.endc
.end
