startup_slow: start-up from a slow supply ramp (outside CI: make startup-slow)
* VDD and VLOAD ramp 0 -> vdd in 1 ms with VDDD present and code 16 applied; a slow ramp gives the
* core no capacitive push, so it shows the start-up circuit alone. Figures: the worst of IOUT0..3
* 20 us after the ramp's end (1.02 ms, 1 us average) from its average over 1.18..1.2 ms, and the
* final error from 10 uA.
.include $ROOT/benches/dut.inc
Vdd vdd 0 PWL(0 0 1m {vdd})
Vload vload 0 PWL(0 0 1m {vdd})
Vddd vddd 0 {vddd}
.tran 0.2u 1.2m 0 0.2u
.meas tran e0 avg i(Vam0) from=1.019m to=1.02m
.meas tran e1 avg i(Vam1) from=1.019m to=1.02m
.meas tran e2 avg i(Vam2) from=1.019m to=1.02m
.meas tran e3 avg i(Vam3) from=1.019m to=1.02m
.meas tran f0 avg i(Vam0) from=1.18m to=1.2m
.meas tran f1 avg i(Vam1) from=1.18m to=1.2m
.meas tran f2 avg i(Vam2) from=1.18m to=1.2m
.meas tran f3 avg i(Vam3) from=1.18m to=1.2m
.meas tran settle_err_abs_pct param='100*max(max(abs(e0/f0-1),abs(e1/f1-1)),max(abs(e2/f2-1),abs(e3/f3-1)))'
.meas tran final_err_abs_pct param='100*max(max(abs(f0/10u-1),abs(f1/10u-1)),max(abs(f2/10u-1),abs(f3/10u-1)))'
.end
