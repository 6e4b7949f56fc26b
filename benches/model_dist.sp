model_dist: hr_dist alone for the model: IOUTk against IIN, and the outputs' leakage, over temperature
* benches/model_run.py includes the header and the leaf cells after this title line, fills the
* dollar-sign placeholders (input currents, supplies, temperatures) and reads the records.
* Fixtures (bench only): VDD and VLOAD supplies at the same voltage; IFIX (.param iin) stands in for
* hr_pass's IMIR; each IOUT drives the standard next-stage load (diode-connected sg13_hv_pmos
* 4u/2u to VLOAD) through a 0 V ammeter, so the outputs sit where they sit in use (load term).
* Records "@dist IIN T VDD", then i(va0..3) and v(iin), for IIN = 10 uA and IIN = 0 (the outputs'
* leakage); one operating point from scratch at each temperature (a .dc temp sweep from 27 C
* stopped near -17 C at tt, where fresh operating points converge).
.param iin=10u rin=1e18
VDDP vddp 0 {vdd}
VLD vload 0 {vdd}
IFIX vddp iin {iin}
* with IIN = 0 the input node has no DC path of its own: RIN (1 Mohm, only then) holds it at VSS,
* so the mirror is off and the outputs carry their junction leakage alone; 1e18 ohm otherwise
RIN iin 0 {rin}
XDUT vddp 0 iin iout3 iout2 iout1 iout0 hr_dist
XL0 l0 l0 vload vload sg13_hv_pmos w=4u l=2u
VA0 l0 iout0 0
XL1 l1 l1 vload vload sg13_hv_pmos w=4u l=2u
VA1 l1 iout1 0
XL2 l2 l2 vload vload sg13_hv_pmos w=4u l=2u
VA2 l2 iout2 0
XL3 l3 l3 vload vload sg13_hv_pmos w=4u l=2u
VA3 l3 iout3 0
.control
optran 1 1 1 0 1u 0
foreach ii $CURRENTS
  foreach vs $SUPPLIES
    alterparam iin = $ii
    if $ii = 0
      alterparam rin = 1e6
    else
      alterparam rin = 1e18
    end
    alterparam vdd = $vs
    reset
    optran 1 1 1 0 1u 0
    foreach t $TEMPS
      option temp = $t
      op
      let d1 = i(va0)
      let d2 = i(va1)
      let d3 = i(va2)
      let d4 = i(va3)
      let d5 = v(iin)
      echo "@dist $ii $t $vs"
      print d1 d2 d3 d4 d5
    end
  end
end
.endc
.end
