startup: output 20 us after a 10 us supply ramp, against its final value
* Row startup (every corner, 10 mismatch samples). VDD and VLOAD ramp 0 -> vdd in 10 us with VDDD
* present and code 16 applied. The error is that of each output's 1 us average at 29..30 us
* (20 us after the ramp's end) from its average over 60..70 us, the worst of IOUT0..3. The final
* window was 80..100 us until issue 13; since the bandgap loop crosses above its bias loop's
* doublet (hr_bgamp's CC, design note 82) IOUT0 over 60..70 us lies within 0.0015 % of its value at
* 140..150 us (whole-circuit probe, ss, 27 C, 3.3 V, four samples, drawn; 0.0023 % in sample 19
* of the same probe over samples 1-19, design note 85), against the 0.5 % aim; the run simulates
* 30 % less time (design note 83). Not probed at the start-up rows' own ss 125 C and ff -40 C. Time steps: at most 50 ns (ngspice's error control
* may take smaller ones); 200 us at 20 ns took up to 9 min a run at slow (CI run of commit 9dcaa3b).
.include $ROOT/benches/dut.inc
Vdd vdd 0 PWL(0 0 10u {vdd})
Vload vload 0 PWL(0 0 10u {vdd})
Vddd vddd 0 {vddd}
.tran 20n 70u 0 50n
.meas tran e0 avg i(Vam0) from=29u to=30u
.meas tran e1 avg i(Vam1) from=29u to=30u
.meas tran e2 avg i(Vam2) from=29u to=30u
.meas tran e3 avg i(Vam3) from=29u to=30u
.meas tran f0 avg i(Vam0) from=60u to=70u
.meas tran f1 avg i(Vam1) from=60u to=70u
.meas tran f2 avg i(Vam2) from=60u to=70u
.meas tran f3 avg i(Vam3) from=60u to=70u
.meas tran settle_err_abs_pct param='100*max(max(abs(e0/f0-1),abs(e1/f1-1)),max(abs(e2/f2-1),abs(e3/f3-1)))'
.meas tran final_err_abs_pct param='100*max(max(abs(f0/10u-1),abs(f1/10u-1)),max(abs(f2/10u-1),abs(f3/10u-1)))'
.end
