model_noise_vi: V-to-I loop alone, .noise of the copy current IMIR (for the model's output noise)
* benches/model_run.py includes the header (the corner's temperature and supply) and the leaf
* cells after this title line, fills the dollar-sign placeholders (the code is the model's trimmed
* code) and reads what this deck writes. No benches/dut.inc and no KLU: KLU breaks .noise.
* Fixtures as in benches/model_vi.sp, except that VTAP is an ideal source here with no series
* resistor: the bandgap's own VTAP noise is the bandgap deck's, so nothing is counted twice.
* IMIR's current is read by a current-controlled voltage source (noiseless, 1 V per A): v(nimir).
* Input source of .noise: the pass's supply (ac 1). Two analyses as in model_noise_bg.sp.
.param code=$CODE
.param b4='floor(code/16)' b3='floor(code/8)-2*floor(code/16)' b2='floor(code/4)-2*floor(code/8)'
.param b1='floor(code/2)-2*floor(code/4)' b0='code-2*floor(code/2)'
vdd_ea vdd_ea 0 {vdd}
vdd_p vdd_p 0 dc {vdd} ac 1
vtapsrc vtap 0 0.6
ibn ibn 0 2u
vimir imir_f 0 1.5
vam_imir imir imir_f 0
himir nimir 0 vam_imir 1
vt4 t4s 0 {b4*vdd}
vt3 t3s 0 {b3*vdd}
vt2 t2s 0 {b2*vdd}
vt1 t1s 0 {b1*vdd}
vt0 t0s 0 {b0*vdd}
vtb4 tb4s 0 {(1-b4)*vdd}
vtb3 tb3s 0 {(1-b3)*vdd}
vtb2 tb2s 0 {(1-b2)*vdd}
vtb1 tb1s 0 {(1-b1)*vdd}
vtb0 tb0s 0 {(1-b0)*vdd}
rt4 t4s t4 10k
rt3 t3s t3 10k
rt2 t2s t2 10k
rt1 t1s t1 10k
rt0 t0s t0 10k
rtb4 tb4s tb4 10k
rtb3 tb3s tb3 10k
rtb2 tb2s tb2 10k
rtb1 tb1s tb1 10k
rtb0 tb0s tb0 10k
xea vdd_ea 0 sense vtap gate ibn vdd_ea hr_ea
xpass vdd_p 0 gate istr imir hr_pass
vam_str istr top 0
xtrim top sense 0 t4 t3 t2 t1 t0 tb4 tb3 tb2 tb1 tb0 hr_trim
.control
optran 1 1 1 0 1u 0
op
let d1 = i(vam_imir)
let d2 = v(xea.inpf) - v(xea.innf)
echo "@op"
print d1 d2
noise v(nimir) vdd_p dec 1 0.1 1e4 1
setplot noise1
set filetype = ascii
write model_noise_vi_$TAG.raw
noise v(nimir) vdd_p dec 20 0.1 10
echo "@total"
print onoise_total
.endc
.end
