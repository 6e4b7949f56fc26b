* hr_bgcore -- Kuijk bandgap core of horiref (npn13G2 1:8, rppd resistors)
*
* VBG feeds two equal resistors R2a, R2b. R2a drops to VA on the diode Q1 (one npn13G2).
* R2b drops to VB, then R1 to the diode bank Q2 (eight separate npn13G2, so that each
* draws its own mismatch). hr_bgamp holds VA = VB, so both branches carry
* I = dVBE / R1 = VT ln(8) / R1 (PTAT) and VBG = VBE1 + (R2/R1) VT ln(8).
* Branch current about 2 uA each at tt; divider VBG -> VTAP -> VSS about 1.1 uA;
* core total about 5.2 uA against the 8 uA budget. VBG = 1.095 V at tt.
*
* Tilt: VTAP (a fixed fraction of VBG) must carry the TC of the trim string's rppd R(tap->VSS) so that
* VTAP/R is flat. R2/R1 sets the tilt: raise l2 (R2) for a more positive TC. The
* first-cut target is +150 ppm/K (l2 = 392u; ideal-loop sweep at tt gave TC(VTAP) = +80,
* +176, +268 ppm/K for l2 = 370u, 400u, 430u). Retune l2 against the drawn string (l1 only
* for the branch current, ldt/ldb for VTAP). All four are the parameters below.
* Loop sign: VB moves with VBG through R1 + re2 (~28k of ~290k), VA through re1
* (~13k of ~280k), so VB rises faster than VA: hr_bgamp takes INP = VA, INN = VB.
* npn13G2: collector and base tied (diode-connected) at VA / the R1 foot, emitter and
* substrate pin bn at VSS. selft=0: self-heating at 2 uA is nil and selft=1 stalls the
* operating point at zero current.

.subckt hr_bgcore VBG VA VB VTAP VSS
.param l1=53u l2=392u ldt=880u ldb=1066u
* R2a, R2b: 2 uA branch resistors, ~775 squares (~200 kohm), w=0.5u; matched pair (drawn
* interdigitated), their ratio sets the branch-current ratio.
XR2A VBG VA VSS rppd w=0.5u l={l2}
XR2B VBG VB VSS rppd w=0.5u l={l2}
* R1: dVBE = VT ln 8 = 54 mV at 2 uA -> ~27 kohm.
XR1 VB VE2 VSS rppd w=0.5u l={l1}
* Q1: unit emitter (Nx=1) at 2 uA, centre of the 3x3 centroid.
XQ1 VA VA VSS VSS npn13G2 Nx=1 selft=0
* Q2: eight unit emitters around Q1, separate instances (own mismatch each).
XQ2A VE2 VE2 VSS VSS npn13G2 Nx=1 selft=0
XQ2B VE2 VE2 VSS VSS npn13G2 Nx=1 selft=0
XQ2C VE2 VE2 VSS VSS npn13G2 Nx=1 selft=0
XQ2D VE2 VE2 VSS VSS npn13G2 Nx=1 selft=0
XQ2E VE2 VE2 VSS VSS npn13G2 Nx=1 selft=0
XQ2F VE2 VE2 VSS VSS npn13G2 Nx=1 selft=0
XQ2G VE2 VE2 VSS VSS npn13G2 Nx=1 selft=0
XQ2H VE2 VE2 VSS VSS npn13G2 Nx=1 selft=0
* Divider VBG -> VTAP -> VSS: 1 Mohm of rppd in one width, split 0.452 : 0.548 so that
* VTAP = 0.6 V from VBG = 1.095 V (1.1 uA; Thevenin 248 kohm <= 300 kohm). Same width and
* material, so the ratio holds over process and temperature; drawn as unit segments.
XRDT VBG VTAP VSS rppd w=0.5u l={ldt}
XRDB VTAP VSS VSS rppd w=0.5u l={ldb}
* CVA, CVB: matched RF decoupling of the diode nodes (R2). Supply RF reaches VA and VB as common
* mode through the amplifier's tail and its pair's Cgs (~0.3 pF a side); each diode rectifies
* it, v^2/4VT, and VA's shift reaches VBG x(1 + R2/R1) ~ 8.4. 4.5 mV peak at 100 MHz spent
* 90 % of the 0.2 % VTAP line. 2 pF (0.8 kohm at 100 MHz) against ~12 kohm (VA) and ~25 kohm
* (VB) cuts it >10x at 100 MHz; the poles it adds (6.6 MHz at VA, 3.2 MHz at VB) sit >20x
* above the loop's crossover (stab_bg). Equal on both nodes, so the pair sees equal loads.
XCVA VA VSS cap_cmim w=36.5u l=36.5u
XCVB VB VSS cap_cmim w=36.5u l=36.5u
Cw_VBG VBG VSS 20f    $ estimated wire load, leaves the schematic once drawn
Cw_VA VA VSS 5f       $ estimated wire load, leaves the schematic once drawn
Cw_VB VB VSS 5f       $ estimated wire load, leaves the schematic once drawn
.ends hr_bgcore
