startup_static: start-up with no ramp to help
* Row startup_static (D9), and the project's row startup_static_ff_cold. Two parts, neither of
* which a capacitive kick can help:
*  (a) the bandgap's equilibria by a loop-broken DC sweep (design review F5): VDD, VLOAD and VDDD at
*      their DC values, VBG forced 0 -> 1.3 V in 5 mV steps by a stiff source (Vf through Rf = 1 ohm:
*      1 uV at the uA that flow) on hr_bandgap's VBG, so that the amplifier's output no longer sets
*      VBG: the loop is open there. i(Vf) is the amplifier's output current net of what the core,
*      RB and hr_startup's comparator draw from VBG; each sign change of it is an equilibrium of the
*      closed loop. A dead band of 10 nA keeps the near-zero currents at VBG ~ 0 (every device off,
*      pA that change sign with mismatch) from counting; the working point's crossing is steep
*      (microamps per 10 mV). With hr_startup the kick makes the amplifier source current from
*      VBG = 0, so there is one crossing, the working point. Without it (kick_left_open), the net
*      current is in the dead band or negative below the amplifier's own bias threshold (a stable
*      zero state), turns positive above it and negative again past the working point: two.
*      n_equilibria is printed; any count other than one gives the figure 100 % (the zero state's
*      outputs are ~0 A, 100 % from 10 uA).
*  (b) a quasi-static supply sweep: Rf opened (1e15 ohm), VDD and VLOAD ramp 0 -> vdd in 1 ms
*      (3.6 nA of displacement current per pF, two orders under the ~0.3 uA per pF of the 10 us
*      ramp and three under the core's branch currents), then 0.2 ms at vdd; the outputs averaged
*      over 1.19..1.2 ms.
* The zero-state operating point that part (a) replaces (every node at 0 V, source stepping) was a
* DC copy of part (b): it landed on the working point with KICK open, and at ff, -40 C Newton
* diverged in 9 of 10 samples (design review F5). With VBG forced, each point of (a) is a plain
* operating point of a circuit with no loop around the bandgap.
* The ramp is a slow transient rather than a .dc of VDD: the .dc continuation stopped short in
* mismatch samples at ff, -40 C (doc/design-notes.md, note 18).
* gmin = 1e-10 S (the kit's default 1e-12, and the same order as rshunt): with the core still off
* at VDD ~1.2 V, its junctions carry nothing and the Jacobian of source stepping is near-singular;
* Newton's iterates then overflowed to NaN at tt on the extracted core (doc/design-notes.md, note 30).
* Printed beside it: the VBG of the first and last crossings, and i(Vf) at VBG = 0 (positive: the
* amplifier sources current into the forced node, as the kick makes it do).
* Figure: the worst of IOUT0..3 from 10 uA over the ramp, or 100 % if (a) finds other than one
* equilibrium (untrimmed window: 15 %).
.include $ROOT/benches/dut.inc
Vdd vdd 0 DC {vdd} PWL(0 0 1m {vdd})
Vload vload 0 DC {vdd} PWL(0 0 1m {vdd})
Vddd vddd 0 {vddd}
Vf vf 0 DC 0
Rf vf xdut.xbg.vbg 1
.option rshunt=1e10 gmin=1e-10 itl1=1000 itl2=1000
.control
* --- (a) loop-broken sweep of VBG ---
dc vf 0 1.3 5m
let ivf = i(vf)
let vsw = v(vf)
let npt = length(ivf)
let dband = 10e-9
let sprev = 0
let neq = 0
let vcross = vector(4)
let k = 0
while k < npt
  let s = 0
  if ivf[k] > dband
    let s = 1
  end
  if ivf[k] < -dband
    let s = -1
  end
  if s <> 0
    if sprev <> 0
      if s <> sprev
        if neq < 4
          let vcross[neq] = vsw[k]
        end
        let neq = neq + 1
      end
    end
    let sprev = s
  end
  let k = k + 1
end
let n_equilibria = neq
let vbg_eq_first = vcross[0]
let ilast = neq - 1
if ilast > 3
  let ilast = 3
end
if ilast < 0
  let ilast = 0
end
let vbg_eq_last = vcross[ilast]
let i_at_vbg0_ua = 1e6*ivf[0]
echo "n_equilibria = $&n_equilibria"
echo "vbg_eq_first = $&vbg_eq_first"
echo "vbg_eq_last = $&vbg_eq_last"
echo "i_amp_net_at_vbg0_ua = $&i_at_vbg0_ua"
set n_eq = "$&n_equilibria"
* --- (b) quasi-static supply ramp, the forcing source opened ---
alter rf 1e15
optran 1 1 1 0 10u 0
tran 0.5u 1.2m 0 0.5u
meas tran a0 avg i(vam0) from=1.19m to=1.2m
meas tran a1 avg i(vam1) from=1.19m to=1.2m
meas tran a2 avg i(vam2) from=1.19m to=1.2m
meas tran a3 avg i(vam3) from=1.19m to=1.2m
meas tran vtap_sweep avg v(xdut.vtap) from=1.19m to=1.2m
let ia = vector(4)
let ia[0] = a0
let ia[1] = a1
let ia[2] = a2
let ia[3] = a3
let err_sweep_pct = maximum(100*abs(ia/10e-6 - 1))
echo "vtap_sweep = $&vtap_sweep"
echo "err_sweep_pct = $&err_sweep_pct"
if $n_eq = 1
  let iout_err_abs_pct = err_sweep_pct
else
  echo "startup_static: the loop-broken sweep finds $n_eq equilibria of the bandgap (one expected): a zero state stands beside the working point"
  let iout_err_abs_pct = 100
end
echo "iout_err_abs_pct = $&iout_err_abs_pct"
.endc
.end
