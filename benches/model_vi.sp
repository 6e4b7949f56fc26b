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
* checks). Two .dc temp sweeps in 1 K steps, 28 C down to the lowest temperature and 26 C up to
* the highest, each point seeded by the last; the mismatch seeds take one sweep from the highest
* temperature down ($DNFROM = the highest, $UPSWEEP = 0), and the two where that one fails.
.param code=16
.param b4='floor(code/16)' b3='floor(code/8)-2*floor(code/16)' b2='floor(code/4)-2*floor(code/8)'
.param b1='floor(code/2)-2*floor(code/4)' b0='code-2*floor(code/2)'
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
    alterparam code = $c
    alterparam vdd = $vs
    reset
    optran 1 1 1 0 1u 0
    dc temp $DNFROM $TMIN -1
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
.endc
.end
