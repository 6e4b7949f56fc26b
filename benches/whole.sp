whole: the whole circuit at mid-code from a VDD ramp, four outputs into their next-stage loads
* Function rows function_typical and function_corners. VDD and VLOAD ramp 0 -> vdd in 10 us with
* VDDD present and code 16 applied; each output is averaged over 80..100 us and compared with 10 uA.
* IPTAT (issue 13, row iptat_value at the nominal part of each corner) likewise, against its 10 uA
* at 27 C (architecture, Modes: +-20 %; it is not trimmed).
.include $ROOT/benches/dut.inc
Vdd vdd 0 PWL(0 0 10u {vdd})
Vload vload 0 PWL(0 0 10u {vdd})
Vddd vddd 0 {vddd}
.tran 20n 100u
.meas tran i0 avg i(Vam0) from=80u to=100u
.meas tran i1 avg i(Vam1) from=80u to=100u
.meas tran i2 avg i(Vam2) from=80u to=100u
.meas tran i3 avg i(Vam3) from=80u to=100u
* IPTAT
.meas tran ip avg i(Vamp) from=80u to=100u
.meas tran iptat_err_abs_pct param='100*abs(ip/10u-1)'
.meas tran iout_err_abs_pct param='100*max(max(abs(i0/10u-1),abs(i1/10u-1)),max(abs(i2/10u-1),abs(i3/10u-1)))'
.end
