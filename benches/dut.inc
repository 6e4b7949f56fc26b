* Whole-circuit fixture for the benches (bench only, not part of the IP).
* The macro horiref with its parents; its code pins driven as a standard cell of the trim register
* would drive them (VDDD level, ~2 kohm output); each IOUT loaded by the standard
* next-stage load of the plan: a diode-connected sg13_hv_pmos W/L = 4u/2u to VLOAD, through a
* 0 V ammeter Vamk (i(Vamk) is the delivered sink current); IPTAT loaded the same way through
* Vamp (issue 13: every whole-circuit bench runs with IPTAT in use).
* The deck drives the nodes vdd (the VDD pin), vddd and vload, and sets the parameters
* code (0..31). The code sources sit at their DC level from t = 0 (R3): a transient's operating
* point is at the code that the deck names (the register holds its code through a supply ramp).
* Solver: KLU. The extracted core's C-only parasitics (about 1,900 capacitors) made Sparse 1.3's
* factorisation 60 % of a transient's time; with KLU a 60 us trim transient at tt takes 8 s
* against 30 s, with the same currents to seven digits (doc/design-notes.md, note 41).
* rshunt = 1e12 (1 pS from every node to ground, 1 pA per volt): at a supply ramp's first point
* (VDD = 0) every device is off and a gate-only node such as the EA's cascode bias has no DC
* path; KLU then stops on a singular matrix (ss, -40 C) where Sparse 1.3 went on. A deck that
* sets its own rshunt after this text overrides it (emi, startup_static, op_run: 1e10).
.option klu rshunt=1e12
.include $ROOT/cells/hr_bandgap.spice
.include $ROOT/cells/hr_vtoi.spice
.include $ROOT/cells/horiref.spice
.param code=16
.param b4='floor(code/16)' b3='floor(code/8)-2*floor(code/16)' b2='floor(code/4)-2*floor(code/8)'
.param b1='floor(code/2)-2*floor(code/4)' b0='code-2*floor(code/2)'
Vc4 c4 0 DC {b4*vddd}
Vc3 c3 0 DC {b3*vddd}
Vc2 c2 0 DC {b2*vddd}
Vc1 c1 0 DC {b1*vddd}
Vc0 c0 0 DC {b0*vddd}
Rc4 c4 trim4 2k
Rc3 c3 trim3 2k
Rc2 c2 trim2 2k
Rc1 c1 trim1 2k
Rc0 c0 trim0 2k
Xdut vdd 0 vddd trim4 trim3 trim2 trim1 trim0 iout3 iout2 iout1 iout0 iptat horiref
Vam0 ld0 iout0 0
Vam1 ld1 iout1 0
Vam2 ld2 iout2 0
Vam3 ld3 iout3 0
XL0 ld0 ld0 vload vload sg13_hv_pmos w=4u l=2u
XL1 ld1 ld1 vload vload sg13_hv_pmos w=4u l=2u
XL2 ld2 ld2 vload vload sg13_hv_pmos w=4u l=2u
XL3 ld3 ld3 vload vload sg13_hv_pmos w=4u l=2u
Vamp ldp iptat 0
XLP ldp ldp vload vload sg13_hv_pmos w=4u l=2u
