idd: supply current into the VDD pin, the delivered outputs excluded
* Row supply_current. The four standard loads run from their own source VLOAD = vdd (D5), so
* I(VDD) holds the macro alone. Taken from a transient (idle current from a transient, not an op),
* averaged over 80..100 us after a 10 us ramp.
* The D5 case (R7), one that fails if the outputs are counted: the loads' supply node vload is fed
* through a 0 V ammeter (Vload) from their own source (run 1) or from the VDD pin (run 2), chosen
* by two fixture resistors (1 mohm / 1 Gohm). Printed: idd_ua and iload_ua (the four outputs,
* ~40 uA, through Vload) in run 1; idd_loads_on_vdd_ua and its rise in run 2, which must be
* about iload_ua: the figure of run 1 holds no output current.
.include $ROOT/benches/dut.inc
.param onvdd=0
Vdd vdd 0 PWL(0 0 10u {vdd})
Vls vls 0 PWL(0 0 10u {vdd})
Rown vls vsel {1e-3 + onvdd*1e9}
Rvdd vdd vsel {1e9 - onvdd*(1e9 - 1e-3)}
Vload vsel vload 0
Vddd vddd 0 {vddd}
.tran 20n 100u
.control
run
meas tran idd avg i(Vdd) from=80u to=100u
meas tran iload avg i(Vload) from=80u to=100u
let idd_ua = -idd*1e6
let iload_ua = iload*1e6
echo "idd_ua = $&idd_ua"
echo "iload_ua = $&iload_ua"
set idd_first = "$&idd_ua"
alterparam onvdd=1
reset
run
meas tran idd2 avg i(Vdd) from=80u to=100u
let idd_on_vdd_ua = -idd2*1e6
let idd_rise_ua = idd_on_vdd_ua - $idd_first
echo "idd_loads_on_vdd_ua = $&idd_on_vdd_ua"
echo "idd_loads_on_vdd_rise_ua = $&idd_rise_ua"
.endc
.end
