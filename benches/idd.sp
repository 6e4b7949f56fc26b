idd: supply current into the VDD pin, the delivered outputs excluded
* Row supply_current. The four standard loads run from their own source VLOAD = vdd (D5), so
* I(VDD) holds the macro alone. Taken from a transient (idle current from a transient, not an op),
* averaged over 80..100 us after a 10 us ramp. The D5 case: a fifth standard load on IOUT0 (in
* parallel with the first, switched in through R5) must not move the figure.
.include $ROOT/benches/dut.inc
.param load5=0
Vdd vdd 0 PWL(0 0 10u {vdd})
Vload vload 0 PWL(0 0 10u {vdd})
Vddd vddd 0 {vddd}
XL4 ld4 ld4 vload vload sg13_hv_pmos w=4u l=2u
R5 ld4 iout0 {1/(load5+1e-12)}
.tran 20n 100u
.control
run
meas tran idd avg i(Vdd) from=80u to=100u
meas tran iload avg i(Vload) from=80u to=100u
let idd_ua = -idd*1e6
let iload_ua = -iload*1e6
echo "idd_ua = $&idd_ua"
echo "iload_ua = $&iload_ua"
set idd_first = "$&idd_ua"
alterparam load5=1
reset
run
meas tran idd5 avg i(Vdd) from=80u to=100u
let idd_fifth_ua = -idd5*1e6
let idd_delta_pct = 100*abs(idd_fifth_ua/$idd_first - 1)
echo "idd_fifth_load_ua = $&idd_fifth_ua"
echo "idd_fifth_load_delta_pct = $&idd_delta_pct"
.endc
.end
