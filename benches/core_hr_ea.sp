hr_ea alone: dc gain and input offset at OUT = VDD - 1.0 V, loaded by hr_pass's gate
* The error amplifier alone (on the extracted netlist once drawn), each port held by what the
* parent puts there:
*   OUT: hr_pass's gate load: CG (cap_cmim 100u x 100u, 15 pF) from VDD to OUT and the pass
*     device's gate (pmosHV W/L 32u/8u ng=4, source and bulk on VDD, drain into a 1.5 V fixture);
*   IBN: hr_bgamp's sink, a 2.0 uA fixture current source from IBN to VSS;
*   INN: 0.6 V through 300 kohm (the divider's Thevenin), INP: a source at 0.6 V + vin.
* The amplifier has ~100 dB of gain, so its operating point at OUT = VDD - 1.0 V is found by a
* servo (bench fixture): vin = 100 (VSET - OUT), limited to +-0.1 V, through RSRV/CSRV (1 ohm,
* 1e12 F). At dc the capacitor is open and the servo closes (OUT within ~1 uV of VSET); at the
* 1 mHz of the ac run the capacitor holds vin, the servo loop gain there is ~2e-3, and the ac
* source VAC in series with vin measures the open-loop d(OUT)/d(vin) (the amplifier's own pole,
* gm/(Rout x 15 pF), is near 1 Hz).
* Figures: vos_mv, INP - INN at OUT = VDD - 1.0 V; gain_db, 20 log |d(OUT)/d(vin)| there, and
* gain_sign (+1: OUT rises with INP, as the V-to-I loop needs, D1). A servo at its limit, an
* operating point away from VSET or a failed measure prints no figure.
.param vdd={vdd}
VDD vdd 0 {vdd}
VSET set 0 {vdd - 1.0}
VCM cm 0 0.6
BSRV srv 0 V = max(-0.1, min(0.1, 100 * (v(set) - v(out))))
RSRV srv vd 1
CSRV vd 0 1e12
VAC vin vd dc 0 ac 1
EP inp cm vin 0 1
VNS nsrc 0 0.6
RNS nsrc inn 300k
IBN ibn 0 2u
XEA vdd 0 inp inn out ibn vdd hr_ea
XCG vdd out cap_cmim w=100u l=100u
XPG pd out vdd vdd sg13_hv_pmos w=32u l=8u ng=4
VPD pd 0 1.5
.nodeset v(out)={vdd - 1.0}
.control
* transient-op fallback off (D11)
optran 1 1 1 0 10u 0
op
let vos_mv = (v(inp) - v(inn)) * 1000
let vlim = abs(v(vd))
let verr = abs(v(out) - v(set))
set vosv = "$&vos_mv"
set vlimv = "$&vlim"
set verrv = "$&verr"
ac lin 1 1m 1m
let gmag = mag(v(out))
let gre = real(v(out))
if $vlimv < 0.099
  if $verrv < 1e-3
    if gmag > 0
      let gain_db = 20 * log10(gmag)
      let gain_sign = gre / abs(gre)
      echo "vos_mv = $vosv"
      echo "gain_db = $&gain_db"
      echo "gain_sign = $&gain_sign"
    else
      echo "no gain found at OUT = VDD - 1.0 V: no figure printed"
    end
  else
    echo "OUT is not at VDD - 1.0 V: no figure printed"
  end
else
  echo "servo at its limit or no dc solution: no figure printed"
end
.endc
.end
