model_bg: hr_bandgap alone for the model: VTAP, VBG and VA - VB at each temperature and supply
* benches/model_run.py includes the header and the leaf cells after this title line, fills the
* dollar-sign placeholders (project root, supplies, temperatures, run tag) and reads the records.
* Fixtures (bench only): VDD supply; the stand-in of hr_ea's IBN diode (sg13_hv_pmos 4u/4u, the
* EA's XMB) from its own source at the same voltage; VTAP loaded by 1 pF (the EA's input filter
* capacitor; the EA input carries no DC current).
* IPTAT (rev 4: hr_bandgap's port after BYPB) into the standard next-stage load: a diode-connected
* sg13_hv_pmos W/L 4u/2u to VLOAD = vdd through a 0 V ammeter (VIPT), as each IOUT in dut.inc.
* Records "@bg T VDD", then v(vtap), v(xdut.vbg), VA - VB (the amplifier's input offset at the
* loop's equilibrium), the IBN current, and for IPTAT's model (horiref/model.py eq. 5): IPTAT (the
* ammeter), v(xdut.pc) (the copies' collectors), R1's resistance and a Q1 unit's beta from two
* probes beside the core (below) and v(xdut.va).
* The nominal run ($JUMP = 0) takes two .dc temp sweeps in 1 K steps, 28 C down to the lowest
* temperature and 26 C up to the highest, each point seeded by the last: operating points from
* scratch at each temperature did not all converge (tt 85 C 3.6 V, fast 27 C 3.6 V). At 3.3 V it
* writes its down sweep's node voltages ($NSWRITE = 1, model_bg_nodes_3.3.raw), from which
* benches/model_run.py writes the mismatch seeds' nodesets (every node at the lowest temperature).
* The mismatch seeds (3.3 V alone) take the short path ($JUMP = 67): the nodesets, then for each
* temperature above the lowest one .dc temp sweep up from the lowest in equal steps of at most
* 67 K (-40/27 C, then -40/15/70/125 C: 6 points). Why (design note 86; tt, drawn leaves extracted,
* seed 1011, the reference run's deck by hand, build/h13e/probe): its one 1 K sweep from 125 C down
* cost 8608 Newton iterations and 11.9 s, 2216 of them the first point's gmin stepping and ~4900
* over 75-65 C, where KLU's factors, reused along the sweep, left BYPB (a node held by 0.5 uS) up
* to 16 mV off until Newton failed at 67 C and gmin stepping restarted; the other points take 4
* iterations, but each point also costs ~25 ms outside Newton (temperature update; ~1 ms in the
* V-to-I deck, which has no HBTs), 165 points ~4 s. From a converged point, steps up of 55-98 K
* take 12-20 iterations; steps down of 11 and 17 K (11 of 11 seeds) and one step up of 165 K (7 of
* 8) fell into gmin stepping (25-55 s a seed), 6 K down did not (4 of 4). From the nodesets the
* first point needs no gmin stepping: 100 of 100 seeds at each of tt, slow and fast, 24 + 54
* iterations, 1.2-1.5 s CPU a seed (tools/model_seed_paths.py, build/h13e/paths_*). Where that path
* fails an analysis or a check, benches/model_run.py runs the deck on one sweep from the highest
* temperature down ($DNFROM = the highest, $UPSWEEP = 0, no nodesets: the path before), and on the
* two sweeps where that fails.
.include $ROOT/cells/hr_bandgap.spice
$NODESETS
* Newton's iteration limits raised as in benches/op_run.py: the first point of a sweep at fast,
* 3.6 V did not converge with the defaults (100 and 50); the other decks keep the defaults (the
* raised limits made the V-to-I deck 7x slower at tt, through its gmin steps)
.option itl1=1000 itl2=1000
* KLU (issue 13): with the drawn unit array (84 npn13G2, their self-heating on: the extracted
* netlist drops selft=0, signoff/pending hbt_selft_extracted) a seed's run took 15.0 s on Sparse
* 1.3 and 6.9 s on KLU, every printed figure the same within 2e-7 relative (seed 1010, tt, drawn;
* design note 83). This deck runs .dc only (KLU breaks .noise, which stays in model_noise_bg.sp).
* The seeds' short path keeps KLU: 100 seeds at tt, median 1.31 s against 1.59 s on Sparse 1.3, no
* gmin stepping on either (design note 86); on the long sweeps its reused factors can stop Newton
* off the solution (BYPB, 16 mV; VTAP of slow seed 1003, 8e-6), which the short path's few points
* and reltol 1e-6 do not show.
.option klu
* The short path runs one supply, set by the line below (.param vdd=V after the header's; a comment
* line on the other paths) instead of alterparam and a re-parse (reset: 0.29 of a seed's 1.16 s,
* tt, seed 1011, build/h13e/model_tt's deck by hand; the same records at slow, seeds 1001-1006)
$VDDPARAM
VDD vdd 0 {vdd}
XDUT vdd 0 vtap ibn bypb iptat hr_bandgap
VLD vld 0 {vdd}
VIPT vld ipts 0
XLP iptat iptat ipts ipts sg13_hv_pmos w=4u l=2u
VEA vea 0 {vdd}
XEA ibnd ibnd vea vea sg13_hv_pmos w=4u l=4u
VIBN ibnd ibn 0
CT vtap 0 1p
* Probes of R1 and of a Q1 unit's beta, beside the core: the drawn core's extracted netlist names
* its devices by number, so no device inside it is read. XPR is R1 as hr_bgcore draws it (rppd
* 0.5u x l1 = 53u, body on VSS) across 1 V: R1 = 1 V / i(VPRM). XQB is a unit npn13G2 (Nx=1, selft=0)
* with base and collector at copies of VA (EVA, ECV: no load on VA), as Q1's units run (VCE = VBE):
* beta = i(VQBC) / i(VQBB). In a mismatch seed each probe draws its own mismatch, a sample of the
* same distribution as R1's and Q1's, not their own values.
VPR pr 0 1
XPR pr prb 0 rppd w=0.5u l=53u
VPRM prb 0 0
EVA qb 0 xdut.va 0 1
VQBB qb qbb 0
ECV qc 0 xdut.va 0 1
VQBC qc qcc 0
XQB qcc qbb 0 0 npn13G2 Nx=1 selft=0
.control
* transient-op fallback off (D11): a failed operating point is an error
optran 1 1 1 0 1u 0
foreach vs $SUPPLIES
  if $JUMP = 0
    alterparam vdd = $vs
    reset
  end
* reset drops the save list
  save all
  optran 1 1 1 0 1u 0
  if $JUMP > 0
* the short path: each jump ends on a Newton step within reltol, so reltol 1e-6 here (the same
* 24 + 54 iterations as at 1e-4, tt, seeds 1001, 1005, 1009): VTAP and IPTAT within 2.0e-8 and
* 7.8e-8 of the reference tt run's 1 K sweep, VA - VB within 1.5 nV, 100 seeds (design note 86)
    option reltol=1e-6
    set first = 1
    foreach t $TEMPS
      if $t > $TMIN
        let k = ceil(($t - $TMIN) / $JUMP)
        let st = ($t - $TMIN) / k
        dc temp $TMIN $t $&st
        if $first = 1
          set pts = ( $TMIN $t )
          set first = 0
        else
          set pts = ( $t )
        end
        foreach m $pts
          let n = ($m - $TMIN) / st
          let d1 = v(vtap)[n]
          let d2 = v(xdut.vbg)[n]
          let d3 = v(xdut.va)[n] - v(xdut.vb)[n]
          let d4 = i(vibn)[n]
          let d5 = i(vipt)[n]
          let d6 = v(xdut.pc)[n]
          let d7 = 1 / i(vprm)[n]
          let d8 = i(vqbc)[n] / i(vqbb)[n]
          let d9 = v(xdut.va)[n]
          echo "@bg $m $vs"
          print d1 d2 d3 d4 d5 d6 d7 d8 d9
        end
      end
    end
  else
    dc temp $DNFROM $TMIN -1
    if $NSWRITE = 1
* the nominal run's node voltages, written before the records' let vectors join the plot
      if $vs = 3.3
        set filetype = ascii
        write model_bg_nodes_3.3.raw
      end
    end
    foreach t $TEMPS
      if $t <= $DNLAST
        let n = $DNFROM - $t
        let d1 = v(vtap)[n]
        let d2 = v(xdut.vbg)[n]
        let d3 = v(xdut.va)[n] - v(xdut.vb)[n]
        let d4 = i(vibn)[n]
        let d5 = i(vipt)[n]
        let d6 = v(xdut.pc)[n]
        let d7 = 1 / i(vprm)[n]
        let d8 = i(vqbc)[n] / i(vqbb)[n]
        let d9 = v(xdut.va)[n]
        echo "@bg $t $vs"
        print d1 d2 d3 d4 d5 d6 d7 d8 d9
      end
    end
    if $UPSWEEP = 1
      dc temp 26 $TMAX 1
      foreach t $TEMPS
        if $t > $DNLAST
          let n = $t - 26
          let d1 = v(vtap)[n]
          let d2 = v(xdut.vbg)[n]
          let d3 = v(xdut.va)[n] - v(xdut.vb)[n]
          let d4 = i(vibn)[n]
          let d5 = i(vipt)[n]
          let d6 = v(xdut.pc)[n]
          let d7 = 1 / i(vprm)[n]
          let d8 = i(vqbc)[n] / i(vqbb)[n]
          let d9 = v(xdut.va)[n]
          echo "@bg $t $vs"
          print d1 d2 d3 d4 d5 d6 d7 d8 d9
        end
      end
    end
  end
end
.endc
.end
