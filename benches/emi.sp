emi: average output shift under 300 mV peak RF at the VDD pin
* Rows emi_shift and emi_shift_stretch, at f_emi = 1, 10 and 100 MHz and 3.3 V. The network of the
* specification: the generator (50 ohm) feeds the VDD pin through 6.8 nF; the DC supply feeds it
* through a 1 uH choke whose loss gives Q = 10 at f_emi. VLOAD is the RF-ridden VDD pin itself (the
* loads are used so), through its own 0 V ammeter.
* Calibration: an .ac of this same circuit at f_emi gives |v(vdd)| per volt of generator; the
* generator is set to 0.3 V over that, and the pin amplitude is measured again in the transient and
* printed beside the figure (pin_rf_mv).
* Timeline: RF off 0..12 us (average 2..12 us), RF on from 12 us, settle 10 us, average 22..32 us.
* benches/emi_post.py takes the averages from the record with horiref/emi.py and prints the figure
* shift_abs_pct (worst of IOUT0..3), the D2/D3 records (RF at the EA pair and at the bandgap
* amplifier's inputs), and emi.py's prediction of the EA pair's rectified offset beside the
* transient's own.
.include $ROOT/benches/dut.inc
.param f_emi=1e7 pi=3.14159265358979
.csparam fe={f_emi}
Vsup vsup 0 {vdd}
Lch vsup nch 1u
Rch nch vdd {2*pi*f_emi*1u/10}
Vgen g 0 DC 0 AC 1 SIN(0 0 {f_emi} 12u 0 0)
Rgen g gs 50
Cc gs vdd 6.8n
Vload vdd vload 0
Vddd vddd 0 {vddd}
.control
set wr_singlescale
set wr_vecnames
ac lin 1 $&fe $&fe
let h = mag(v(vdd))
let amp = 0.3/h
echo "generator_v = $&amp"
alter @vgen[sin] = [ 0 $&amp $&fe 12u 0 0 ]
save i(vam0) i(vam1) i(vam2) i(vam3) v(vdd) v(xdut.vtap) v(xdut.xvi.xea.inpf) v(xdut.xvi.xea.innf) v(xdut.xbg.va) v(xdut.xbg.vb)
let tmax = 1/(25*fe)
tran $&tmax 32u 0 $&tmax
meas tran vpin_pp pp v(vdd) from=22u to=32u
let pin_rf_mv = 1000*vpin_pp/2
echo "pin_rf_mv = $&pin_rf_mv"
let ea_d = v(xdut.xvi.xea.inpf) - v(xdut.xvi.xea.innf)
let bg_d = v(xdut.xbg.va) - v(xdut.xbg.vb)
wrdata emi_rec.txt i(vam0) i(vam1) i(vam2) i(vam3) v(vdd) v(xdut.vtap) ea_d bg_d
.endc
.end
