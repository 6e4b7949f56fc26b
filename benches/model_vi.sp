model_vi: V-to-I loop alone for the model (hr_ea + hr_pass + hr_trim wired as hr_vtoi)
* benches/model_run.py includes the header and the leaf cells after this title line, fills the
* dollar-sign placeholders (codes, supplies, temperatures) and reads the records.
* The leaves are wired as in cells/hr_vtoi.spice, with 0 V ammeters (fixtures) in the string and
* copy paths. Fixtures (bench only): VTAP = 0.6 V from an ideal source (the bandgap's own VTAP and
* its temperature law are the bandgap bench's; the EA input carries no DC current), IBN = 2.0 uA
* sink (hr_bgamp's mirror), IMIR into a 1.5 V source (hr_dist's IIN), T/TB at VDD level through
* 10 kohm (hr_lshift), the code from .param code.
* Records "@vi CODE T VDD", then i(vam_str), i(vam_imir), v(sense) - v(vtap) (the loop's error
* referred to VTAP: the EA's offset and finite gain), v(inpf) - v(innf) and v(gate) (equilibrium
* checks). The nominal run ($JUMP = 0) takes two .dc temp sweeps in 1 K steps, 28 C down to the
* lowest temperature and 26 C up to the highest, each point seeded by the last, and at 3.3 V writes
* its down sweep's node voltages ($NSWRITE = 1, model_vi_nodes_3.3.raw: the seeds' nodesets). The
* mismatch seeds take the short path of model_bg.sp ($JUMP = 67: the nodesets, then .dc temp up from
* the lowest temperature to each other one in steps of at most 67 K), and on failure one sweep from
* the highest temperature down ($DNFROM = the highest, $UPSWEEP = 0, no nodesets), then the two.
* Why (design note 86; tt, drawn leaves extracted, seed 1011): the 1 K sweep from 125 C took 1121
* Newton iterations (gmin stepping at its first point, then 4 a point) and 2.0 s, the short path
* 18 + 28 iterations; 100 of 100 seeds at each of tt, slow and fast without gmin stepping
* (tools/model_seed_paths.py, build/h13e/paths_*).
$NODESETS
.param code=16
.param b4='floor(code/16)' b3='floor(code/8)-2*floor(code/16)' b2='floor(code/4)-2*floor(code/8)'
.param b1='floor(code/2)-2*floor(code/4)' b0='code-2*floor(code/2)'
* The short path runs code 16 (the .param above) at one supply, set by the line below (.param vdd=V
* after the header's; a comment line on the other paths) instead of alterparam and a re-parse
* (reset: 0.53 of a seed's 1.59 s, tt, seed 1011, build/h13e/model_tt's deck by hand)
$VDDPARAM
vdd_ea vdd_ea 0 {vdd}
vdd_p vdd_p 0 {vdd}
vtapsrc vtap 0 0.6
ibn ibn 0 2u
vimir imir_f 0 1.5
vam_imir imir imir_f 0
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
xea vdd_ea 0 sense vtap gate ibn vdd_ea hr_ea
xpass vdd_p 0 gate istr imir hr_pass
vam_str istr top 0
xtrim top sense 0 t4 t3 t2 t1 t0 tb4 tb3 tb2 tb1 tb0 hr_trim
.control
optran 1 1 1 0 1u 0
foreach c $CODES
  foreach vs $SUPPLIES
    if $JUMP = 0
      alterparam code = $c
      alterparam vdd = $vs
      reset
    end
    optran 1 1 1 0 1u 0
    if $JUMP > 0
* each jump ends on a Newton step within reltol: at 1e-4 the loop error (d3) of seed 1011 came
* 1.4 uV off a run at reltol 1e-8, at 1e-6 (+4 iterations) under 1 nV in 6 seeds, where the 1 K
* sweep at 1e-4 is 0.001-0.30 uV off (tt, build/h13e/paths_tt)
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
            let d1 = i(vam_str)[n]
            let d2 = i(vam_imir)[n]
            let d3 = v(sense)[n] - v(vtap)[n]
            let d4 = v(xea.inpf)[n] - v(xea.innf)[n]
            let d5 = v(gate)[n]
            echo "@vi $c $m $vs"
            print d1 d2 d3 d4 d5
          end
        end
      end
    else
      dc temp $DNFROM $TMIN -1
      if $NSWRITE = 1
* the nominal run's node voltages, written before the records' let vectors join the plot
        if $vs = 3.3
          set filetype = ascii
          write model_vi_nodes_3.3.raw
        end
      end
      foreach t $TEMPS
        if $t <= $DNLAST
        let n = $DNFROM - $t
        let d1 = i(vam_str)[n]
        let d2 = i(vam_imir)[n]
        let d3 = v(sense)[n] - v(vtap)[n]
        let d4 = v(xea.inpf)[n] - v(xea.innf)[n]
        let d5 = v(gate)[n]
        echo "@vi $c $t $vs"
        print d1 d2 d3 d4 d5
        end
      end
      if $UPSWEEP = 1
        dc temp 26 $TMAX 1
        foreach t $TEMPS
          if $t > $DNLAST
          let n = $t - 26
          let d1 = i(vam_str)[n]
          let d2 = i(vam_imir)[n]
          let d3 = v(sense)[n] - v(vtap)[n]
          let d4 = v(xea.inpf)[n] - v(xea.innf)[n]
          let d5 = v(gate)[n]
          echo "@vi $c $t $vs"
          print d1 d2 d3 d4 d5
          end
        end
      end
    end
  end
end
.endc
.end
