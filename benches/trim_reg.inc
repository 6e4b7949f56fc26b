* Trim-register fixture of the trim benches (bench only; benches/trim_run.py puts it in place of
* benches/dut.inc's code sources Vc4..Vc0). The register horiref_trim_reg (rtl/horiref_trim_reg.sv,
* compiled by Icarus into $VVP, run by ngspice's d_cosim) drives the TRIM pins as in use: each
* output through a dac_bridge at VDDD level with 0.2 ns edges (a standard cell's edge into the
* few fF of a level-shifter input) and 2 kohm (the cell's output resistance, as dut.inc's
* sources had). The test interface programs it while VDD ramps, every edge with 2 ns ramps at
* VDDD through an adc_bridge (thresholds 30 / 70 % of VDDD):
*   rst_n  low from 0.1 to 0.3 us: the register resets to code 16
*   clk    two rising edges, at 0.9 and 1.1 us (a 5 MHz burst, then held low: every edge is a
*          breakpoint of the analog solution, so a clock through the whole transient would only
*          add time steps)
*   ld     high from 0.8 to 1.0 us: the edge at 0.9 us loads d[4:0], the one at 1.1 us holds it
*   d[4:0] the deck's code (parameter code, through b4..b0 of dut.inc) at VDDD
*   later  a load edge at 80.9, 110.9, 140.9 and 170.9 us (ld high 0.8..1.0 us after 80, 110, 140
*          and 170 us): trim_mc stops the transient at each of those times, sets d[4:0] to the next
*          code (alter of Vd4..Vd0) and resumes, so that the part is programmed while powered, as
*          on the tester; with d unchanged an edge loads the same code again (design note 87)
* At 0.9 us VDD is at 0.3 V of its 10 us ramp: the macro is still off when its code arrives.
* ngspice's d_cosim runs Icarus once per process (after a reset its outputs stay low), so each
* transient of the trim bench is its own ngspice process on the same deck and seed (design
* note 42).
Vrst rst_a 0 PWL(0 {vddd} 0.1u {vddd} 0.102u 0 0.3u 0 0.302u {vddd})
Vclk clk_a 0 PWL(0 0 0.9u 0 0.902u {vddd} 1.0u {vddd} 1.002u 0 1.1u 0 1.102u {vddd} 1.2u {vddd} 1.202u 0
+ 80.9u 0 80.902u {vddd} 81.0u {vddd} 81.002u 0
+ 110.9u 0 110.902u {vddd} 111.0u {vddd} 111.002u 0
+ 140.9u 0 140.902u {vddd} 141.0u {vddd} 141.002u 0
+ 170.9u 0 170.902u {vddd} 171.0u {vddd} 171.002u 0)
Vld ld_a 0 PWL(0 0 0.8u 0 0.802u {vddd} 1.0u {vddd} 1.002u 0
+ 80.8u 0 80.802u {vddd} 81.0u {vddd} 81.002u 0
+ 110.8u 0 110.802u {vddd} 111.0u {vddd} 111.002u 0
+ 140.8u 0 140.802u {vddd} 141.0u {vddd} 141.002u 0
+ 170.8u 0 170.802u {vddd} 171.0u {vddd} 171.002u 0)
Vd4 d4_a 0 DC {b4*vddd}
Vd3 d3_a 0 DC {b3*vddd}
Vd2 d2_a 0 DC {b2*vddd}
Vd1 d1_a 0 DC {b1*vddd}
Vd0 d0_a 0 DC {b0*vddd}
Areg_in [clk_a rst_a ld_a d4_a d3_a d2_a d1_a d0_a] [reg_clk reg_rst_n reg_ld reg_d4 reg_d3 reg_d2 reg_d1 reg_d0] treg_in
.model treg_in adc_bridge(in_low={0.3*vddd} in_high={0.7*vddd})
* the module's ports in order: clk, rst_n, ld, d[4:0] (MSB first); out trim[4:0]
Areg [reg_clk reg_rst_n reg_ld reg_d4 reg_d3 reg_d2 reg_d1 reg_d0] [reg_q4 reg_q3 reg_q2 reg_q1 reg_q0] treg
.model treg d_cosim simulation="ivlng" sim_args=["$VVP"]
Areg_out [reg_q4 reg_q3 reg_q2 reg_q1 reg_q0] [c4 c3 c2 c1 c0] treg_out
.model treg_out dac_bridge(out_low=0 out_high={vddd} out_undef={0.5*vddd} t_rise=0.2n t_fall=0.2n)
Rc4 c4 trim4 2k
Rc3 c3 trim3 2k
Rc2 c2 trim2 2k
Rc1 c1 trim1 2k
Rc0 c0 trim0 2k
