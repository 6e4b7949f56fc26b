startup_wave: the start-up waveform for the datasheet (outside CI: make plots)
* As benches/startup.sp: VDD and VLOAD ramp 0 -> vdd in 10 us with VDDD present and code 16
* applied, steps of at most 50 ns. Writes VDD, VBG, VTAP and IOUT0 on a 0.1 us grid to
* startup_wave.txt in the run folder (a waveform: read by doc/plots.py, never committed), and
* prints IOUT0's average over 80..100 us.
.include $ROOT/benches/dut.inc
Vdd vdd 0 PWL(0 0 10u {vdd})
Vload vload 0 PWL(0 0 10u {vdd})
Vddd vddd 0 {vddd}
.control
optran 1 1 1 0 10u 0
save v(vdd) v(xdut.xbg.vbg) v(xdut.vtap) i(vam0)
tran 20n 100u 0 50n
meas tran iout0_final avg i(vam0) from=80u to=100u
let iout0_final_ua = iout0_final*1e6
echo "iout0_final_ua = $&iout0_final_ua"
linearize v(vdd) v(xdut.xbg.vbg) v(xdut.vtap) i(vam0)
set wr_singlescale
wrdata startup_wave.txt v(vdd) v(xdut.xbg.vbg) v(xdut.vtap) i(vam0)
.endc
.end
