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
* ammeter), v(xdut.pc) (the copies' collectors), R1's r_dc and a Q1 unit's beta (device paths
* RESDEV and HBTDEV, set in benches/model_run.py from the cell's instance names) and v(xdut.va).
* Two .dc temp sweeps in 1 K steps, 28 C down to the
* lowest temperature and 26 C up to the highest, each point seeded by the last: operating points
* from scratch at each temperature did not all converge (tt 85 C 3.6 V, fast 27 C 3.6 V). The
* mismatch seeds (3.3 V alone) take one sweep from the highest temperature down ($DNFROM = the
* highest, $UPSWEEP = 0): one operating point from scratch instead of two, about 1 s less a seed;
* benches/model_run.py runs the two sweeps where that one does not converge.
.include $ROOT/cells/hr_bandgap.spice
* Newton's iteration limits raised as in benches/op_run.py: the first point of a sweep at fast,
* 3.6 V did not converge with the defaults (100 and 50); the other decks keep the defaults (the
* raised limits made the V-to-I deck 7x slower at tt, through its gmin steps)
.option itl1=1000 itl2=1000
VDD vdd 0 {vdd}
XDUT vdd 0 vtap ibn bypb iptat hr_bandgap
VLD vld 0 {vdd}
VIPT vld ipts 0
XLP iptat iptat ipts ipts sg13_hv_pmos w=4u l=2u
VEA vea 0 {vdd}
XEA ibnd ibnd vea vea sg13_hv_pmos w=4u l=4u
VIBN ibnd ibn 0
CT vtap 0 1p
.control
* transient-op fallback off (D11): a failed operating point is an error
optran 1 1 1 0 1u 0
foreach vs $SUPPLIES
  alterparam vdd = $vs
  reset
* device quantities are vectors of a sweep only when saved, and reset drops the list
  save all @$RESDEV[r_dc] @$HBTDEV[beta]
  optran 1 1 1 0 1u 0
  dc temp $DNFROM $TMIN -1
  foreach t $TEMPS
    if $t <= $DNLAST
      let n = $DNFROM - $t
      let d1 = v(vtap)[n]
      let d2 = v(xdut.vbg)[n]
      let d3 = v(xdut.va)[n] - v(xdut.vb)[n]
      let d4 = i(vibn)[n]
      let d5 = i(vipt)[n]
      let d6 = v(xdut.pc)[n]
      let d7 = @$RESDEV[r_dc][n]
      let d8 = @$HBTDEV[beta][n]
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
        let d7 = @$RESDEV[r_dc][n]
        let d8 = @$HBTDEV[beta][n]
        let d9 = v(xdut.va)[n]
        echo "@bg $t $vs"
        print d1 d2 d3 d4 d5 d6 d7 d8 d9
      end
    end
  end
end
.endc
.end
