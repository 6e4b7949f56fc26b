ptat: hr_bandgap's PTAT output IPTAT at one process corner (the Modes table's iptat_* rows)
* hr_bandgap as the whole circuit has it, IPTAT into the standard next-stage load: a diode-connected
* sg13_hv_pmos W/L 4u/2u from its own supply VLOAD = VDD, through the ammeter VIPT. The load reaches
* the pin through RL (1 mohm); for compliance RL opens (1e15 ohm) and RF (1e15 -> 1 mohm) puts the
* forcing source VPIN on the pin in the load's place.
* Fixtures (bench only): VDD; the stand-in of hr_ea's IBN diode (sg13_hv_pmos 4u/4u, the EA's XMB)
* from its own source VEA; VTAP loaded by 1 pF (the EA's input filter capacitor).
* Figures (the temperature and supply where named, else the corner's own):
*   iptat_ua         IPTAT at 27 C, 3.3 V
*   slope_ppm_per_k  d ln IPTAT / dT at 27 C (26..28 C), 3.3 V; target 3333 ppm/K +-15 %
*   linearity_pct    largest deviation of IPTAT(T) from its least-squares line over -40..125 C
*                    (1 K steps), % of IPTAT(27 C), 3.3 V; limit 1 %
*   line_pct         |IPTAT(3.6 V) - IPTAT(2.7 V)| at 27 C, % of IPTAT(3.3 V); limit 1 %
*   compliance_pct   IPTAT's largest minus smallest value with the pin forced 0.8 V -> VDD
*                    (10 mV steps), at the corner's supply and temperature, % of IPTAT at VDD's
*                    load point; limit 0.5 %
*   pc_max_v         PC's highest value over two 10 us supply ramps 0 -> VDD (40 us runs) at the
*                    corner's temperature: VDD and VLOAD ramped together, and VDD ramped with
*                    VLOAD already up (the load's supply first); the HBT model's vce_max is 1.6 V
*   pc_v             PC at the corner's operating point (near VBE(Q1), printed beside va_v)
* Written (no figure): ptat_temp.txt, the 27 C part's .dc temp sweep at 3.3 V (-40..125 C, 1 K):
*   temperature (C) and IPTAT (A) a line, the curve of doc/plot_iptat.png (make plots).
* The corner's temperature is used first (compliance, ramps), then 27 C is set for the rest.
.include $ROOT/cells/hr_bandgap.spice
* Newton's iteration limits raised as in benches/model_bg.sp: with the drawn leaves extracted, at
* slow, the compliance sweep and the 27 C temperature sweep stopped at a point where gmin stepping
* failed with the defaults (100 and 50) (doc/design-notes.md, note 84)
.option itl1=1000 itl2=1000
VDD vdd 0 dc {vdd} pwl(0 0 10u {vdd})
XDUT vdd 0 vtap ibn bypb iptat hr_bandgap
VEA vea 0 {vdd}
XEA ibnd ibnd vea vea sg13_hv_pmos w=4u l=4u
VIBN ibnd ibn 0
CT vtap 0 1p
* IPTAT's standard load, through RL
VLOAD vld 0 dc {vdd} pwl(0 0 10u {vdd})
XLD ipl ipl vld vld sg13_hv_pmos w=4u l=2u
VIPT ipl ipm 0
RL ipm iptat 1m
* the forcing source for compliance, off the pin until RF closes
VPIN pf 0 {vdd}
RF pf iptat 1e15
.control
* transient-op fallback off (D11): a failed operating point is an error
optran 1 1 1 0 10u 0
* scalars that cross from one analysis's plot to the next are kept as shell variables (set)
* --- at the corner's temperature and supply: operating point, compliance, ramps
op
let pc_v = v(xdut.pc)
let va_v = v(xdut.va)
let vab_uv = (v(xdut.va) - v(xdut.vb))*1e6
let vsup = v(vdd)
let iload = i(vipt)
set vsup = "$&vsup"
set iload = "$&iload"
echo "pc_v = $&pc_v"
echo "va_v = $&va_v"
echo "vab_uv = $&vab_uv"
alter rl = 1e15
alter rf = 1e-3
dc vpin 0.8 $vsup 0.01
let ipin = -i(vpin)
let compliance_pct = (vecmax(ipin) - vecmin(ipin))/$iload*100
echo "compliance_pct = $&compliance_pct"
alter rl = 1e-3
alter rf = 1e15
* (a) VDD and VLOAD ramped together from 0 (design note 3: dc values at 0 for the transient's start)
alter vdd dc = 0
alter vload dc = 0
tran 20n 40u
let pca = vecmax(v(xdut.pc))
set pca = "$&pca"
* (b) VLOAD up before VDD
alter vload dc = $vsup
alter @vload[pwl] = [ 0 $vsup 10u $vsup ]
tran 20n 40u
let pcb = vecmax(v(xdut.pc))
let pca = $pca
let pc_max_v = pca
if pcb > pca
  let pc_max_v = pcb
end
echo "pc_ramp_together_v = $&pca"
echo "pc_ramp_load_first_v = $&pcb"
echo "pc_max_v = $&pc_max_v"
* --- 27 C: value, line, slope, linearity (reset first: a .dc temp sweep after the transients read
*     IPTAT 13.7 uA at 27 C against 10.04 uA without them, tt, this deck before the reset)
reset
option temp=27
alter vdd dc = 2.7
alter vload dc = 2.7
alter vea dc = 2.7
op
let i27v = i(vipt)
set i27v = "$&i27v"
alter vdd dc = 3.6
alter vload dc = 3.6
alter vea dc = 3.6
op
let i36v = i(vipt)
set i36v = "$&i36v"
alter vdd dc = 3.3
alter vload dc = 3.3
alter vea dc = 3.3
op
let i33v = i(vipt)
let iptat_ua = i33v*1e6
let line_pct = abs($i36v - $i27v)/i33v*100
echo "iptat_ua = $&iptat_ua"
echo "line_pct = $&line_pct"
dc temp -40 125 1
* the curve itself, for doc/plots.py (plot_iptat.png): temperature and IPTAT (A) at 3.3 V, 1 K
* steps, in the run folder (a waveform: never committed)
wrdata ptat_temp.txt i(vipt)
let ip = i(vipt)
* temperatures -40..125 C: index 67 is 27 C
let tk = vector(166) - 40
let i27 = ip[67]
let slope_ppm_per_k = (ip[68] - ip[66])/2/i27*1e6
let tm = mean(tk)
let im = mean(ip)
let bfit = mean((tk - tm)*(ip - im))/mean((tk - tm)*(tk - tm))
let resid = ip - im - bfit*(tk - tm)
let linearity_pct = vecmax(abs(resid))/i27*100
let ilo = ip[0]*1e6
let ihi = ip[165]*1e6
echo "slope_ppm_per_k = $&slope_ppm_per_k"
echo "linearity_pct = $&linearity_pct"
echo "iptat_m40_ua = $&ilo"
echo "iptat_125_ua = $&ihi"
.endc
.end
