model_noise_bg: hr_bandgap alone, .noise of VTAP (for the model's 0.1-10 Hz output noise)
* benches/model_run.py includes the header (the corner's temperature and supply) and the leaf
* cells after this title line, fills the dollar-sign placeholders and reads what this deck writes.
* No benches/dut.inc and no KLU: KLU breaks .noise.
* Fixtures as in benches/model_bg.sp. The input source of .noise is the supply (ac 1); the output
* is v(vtap), the voltage that the V-to-I loop copies onto the string.
* Two analyses: 0.1 Hz..10 kHz, one point a decade, with each device's contributions (written as
* an ascii raw file: rppd 1/f, MOS flicker and thermal terms by name), then 0.1..10 Hz, 20 points
* a decade, integrated by ngspice (onoise_total, V rms).
.include $ROOT/cells/hr_bandgap.spice
VDD vdd 0 dc {vdd} ac 1
XDUT vdd 0 vtap ibn bypb iptat hr_bandgap
VEA vea 0 {vdd}
XEA ibnd ibnd vea vea sg13_hv_pmos w=4u l=4u
VIBN ibnd ibn 0
CT vtap 0 1p
* IPTAT's standard next-stage load: diode-connected sg13_hv_pmos 4u/2u from its own supply VLOAD = vdd,
* through the ammeter VIPT (i(vipt) = IPTAT)
VLOAD vld 0 {vdd}
XLD ipl ipl vld vld sg13_hv_pmos w=4u l=2u
VIPT ipl iptat 0
.control
optran 1 1 1 0 1u 0
op
let d1 = v(vtap)
let d2 = v(xdut.va) - v(xdut.vb)
echo "@op"
print d1 d2
noise v(vtap) vdd dec 1 0.1 1e4 1
setplot noise1
set filetype = ascii
write model_noise_bg_$TAG.raw
noise v(vtap) vdd dec 20 0.1 10
echo "@total"
print onoise_total
.endc
.end
