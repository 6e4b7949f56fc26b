hr_bandgap loop stability: Tian probe between hr_bgamp OUT and hr_bgcore VBG
* The three leaves are wired as hr_bandgap wires them, with the VBG net cut between the
* amplifier's output (node a) and the core (node x). The probe (bench fixture): VI in series,
* + on the core side, II into the core side. Tian's return ratio (Tian et al., "Striving for
* small-signal stability", IEEE Circuits and Devices 2001):
*   T = -1 / (1 - 1/(2 (I1 V2 - V1 I2) + V1 + I2)),
* run 1: VI = 1 V ac (V1 = v(x), I1 = i(VI)); run 2: II = 1 A ac (V2, I2).
* T > 0 at low frequency is negative feedback; pm_deg = 180 + phase(T) where |T| = 1.
* Fixtures: VDD supply; VEA/XEA stand-in for hr_ea's IBN diode; CT the EA filter at VTAP.
.param vdd={vdd}
VDD vdd 0 {vdd}
XSU vdd 0 x va kick bypb kon konb hr_startup
XAMP vdd 0 va vb a ibn kick bypb kon konb hr_bgamp
VI x a dc 0 ac 1
II 0 x dc 0 ac 0
XCORE x va vb vtap 0 pc hr_bgcore
XPT vdd 0 pc iptat hr_ptat
VEA vea 0 {vdd}
XEA ibn ibn vea vea sg13_hv_pmos w=4u l=4u
CT vtap 0 1p
* IPTAT's standard next-stage load: diode-connected sg13_hv_pmos 4u/2u from its own supply VLOAD = vdd,
* through the ammeter VIPT (i(vipt) = IPTAT)
VLOAD vld 0 {vdd}
XLD ipl ipl vld vld sg13_hv_pmos w=4u l=2u
VIPT ipl iptat 0
* 1 pS from every node to ground: at ss, -40 C, 3.6 V the bandgap's nodes carry only femtoamperes
* at the zero start of the operating point, and gmin stepping met a singular matrix (node
* xamp.rb6). 100 pS (the whole-circuit benches' rshunt) moved |VA - VB| to 0.116 mV at ss, 125 C,
* 2.7 V, over the bench's 0.1 mV equilibrium bound; 1 pS leaves it inside (design note 39).
.option rshunt=1e12
.control
* transient-op fallback off (D11)
optran 1 1 1 0 10u 0
op
let vab = abs(v(va) - v(vb))
let okop = vab lt 1e-4
if okop
  ac dec 20 1 1e9
  let v1 = v(x)
  let i1 = i(vi)
  alter vi acmag=0
  alter ii acmag=1
  ac dec 20 1 1e9
  let v2 = v(x)
  let i2 = i(vi)
  let t = -1/(1-1/(2*(ac1.i1*v2 - ac1.v1*i2) + ac1.v1 + i2))
  let tdb = db(t)
  let tph = cph(t)*180/pi
  meas ac gain_lf_db find tdb at=1
  meas ac phase_lf_deg find tph at=1
  meas ac ugf_hz when tdb=0 fall=1
  meas ac ph_ugf find tph at=ugf_hz
  let pm_deg = 180 + ph_ugf
  echo "pm_deg = $&pm_deg"
else
  echo "operating point off equilibrium: |VA-VB| = $&vab V, no figure printed"
end
.endc
.end
