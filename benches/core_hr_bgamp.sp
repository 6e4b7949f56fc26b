hr_bgamp alone: dc gain and input offset at OUT = 1.1 V, loaded by its next stage
* The amplifier of the bandgap loop alone (on the extracted netlist once drawn), each port held
* by what the parent puts there:
*   INP/INN: sources at a common mode of 0.75 V (VA/VB of the core), differential vd swept;
*   OUT: the core as kit rppd of its own sizes: R2a and R2b (w 0.5u, l 392u, ~200 kohm each)
*     into VA and VB held at the input common mode by VLD, the divider RDT + RDB (l 1946u,
*     ~1 Mohm) to VSS (~4.5 uA at OUT = 1.1 V, 100 kohm small-signal), and CL = 20 pF;
*   IBN: hr_ea's bias diode, a pmosHV W/L 4u/4u from a VDD-level source (fixture);
*   KICK: left open (hr_startup's injector is off once the core runs).
* The amplifier is self-biased from OUT through RB, and open-loop at a gain of 60 dB or more its
* dc solution is hard to reach from a cold start: a servo (bench fixture) sets the differential
* input, vd = 1000 (VSET - OUT) limited to +-0.1 V, so that OUT sits within 1 uV of VSET. The .dc
* sweep of VSET over 1.1 V +- 20 mV gives the transfer OUT(vd) around the point.
* Figures: vos_mv, the differential input INP - INN that puts OUT at 1.1 V; gain_db, 20 log of
* |d(OUT)/d(vd)| there, and gain_sign its sign (+1: OUT rises with INP - INN, as the bandgap loop
* needs; -1: the positive bias loop OUT -> RB -> MB -> tail -> M1 -> M3C -> M7 -> OUT exceeds
* unity against this load). A measure that fails, or a servo at its limit, prints no figure.
.param vdd={vdd}
VDD vdd 0 {vdd}
VCM cm 0 0.75
EP inp cm vd 0 0.5
EN inn cm vd 0 -0.5
VSET set 0 1.1
BVD vd 0 V = max(-0.1, min(0.1, 1000 * (v(set) - v(out))))
XAMP vdd 0 inp inn out ibn kick vdd 0 vdd hr_bgamp
VLD vld 0 0.75
XR2A out vld 0 rppd w=0.5u l=392u
XR2B out vld 0 rppd w=0.5u l=392u
XRD out 0 0 rppd w=0.5u l=1946u
CL out 0 20p
VEA vea 0 {vdd}
XEA ibn ibn vea vea sg13_hv_pmos w=4u l=4u
* the sweep starts at 1.12 V: with the tail-gate filter (F1) a nodeset at 1.1 V left the first
* point without a dc solution at every corner (schematic of 8d9ab17); at the first point it converges
.nodeset v(out)=1.12
.control
* transient-op fallback off (D11)
optran 1 1 1 0 10u 0
dc vset 1.12 1.08 -1m
let vos = 1
let gain = 0
let g = deriv(v(out)) / deriv(v(vd))
meas dc vos find v(vd) at=1.1
meas dc gain find g at=1.1
if abs(vos) < 0.09
  if abs(gain) > 0
    let vos_mv = vos * 1000
    let gain_db = 20 * log10(abs(gain))
    let gain_sign = gain / abs(gain)
    echo "vos_mv = $&vos_mv"
    echo "gain_db = $&gain_db"
    echo "gain_sign = $&gain_sign"
  else
    echo "no gain found at OUT = 1.1 V: no figure printed"
  end
else
  echo "servo at its limit or no dc solution: no figure printed"
end
.endc
.end
