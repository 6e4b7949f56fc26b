model_noise_dist: hr_dist alone, .noise of IOUT0 (for the model's output noise)
* benches/model_run.py includes the header (the corner's temperature and supply) and the leaf
* cells after this title line, fills the dollar-sign placeholders and reads what this deck writes.
* No benches/dut.inc and no KLU: KLU breaks .noise.
* Fixtures as in benches/model_dist.sp: IIN from an ideal (noiseless) 10 uA source, so that the
* loop's IMIR noise is the V-to-I deck's alone; IOUT0's current through its ammeter is read by a
* current-controlled voltage source (noiseless, 1 V per A): v(nout0). Input source of .noise:
* the supply (ac 1). Two analyses as in model_noise_bg.sp.
VDDP vddp 0 dc {vdd} ac 1
VLD vload 0 {vdd}
IFIX vddp iin 10u
XDUT vddp 0 iin iout3 iout2 iout1 iout0 hr_dist
XL0 l0 l0 vload vload sg13_hv_pmos w=4u l=2u
VA0 l0 iout0 0
HOUT nout0 0 VA0 1
XL1 l1 l1 vload vload sg13_hv_pmos w=4u l=2u
VA1 l1 iout1 0
XL2 l2 l2 vload vload sg13_hv_pmos w=4u l=2u
VA2 l2 iout2 0
XL3 l3 l3 vload vload sg13_hv_pmos w=4u l=2u
VA3 l3 iout3 0
.control
optran 1 1 1 0 1u 0
op
let d1 = i(va0)
echo "@op"
print d1
noise v(nout0) vddp dec 1 0.1 1e4 1
setplot noise1
set filetype = ascii
write model_noise_dist_$TAG.raw
noise v(nout0) vddp dec 20 0.1 10
echo "@total"
print onoise_total
.endc
.end
