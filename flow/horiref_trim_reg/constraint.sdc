# horiref_trim_reg: timing constraints, read by the ORFS flow (flow/horiref_trim_reg/config.mk) and
# by the flow script's timing after routing (benches/logic_flow.py). Units: ns and pF, as in the
# sg13g2_stdcell Liberty.

# clk: 50 MHz. The sensor IC's digital core clock that loads the code is an assumption (20 ns);
# the specification names no clock. The ORFS platform takes ABC's clock period from 'set clk_period'.
set clk_period 20.0
create_clock -name clk -period $clk_period [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# Every input, clk included, is driven from the digital core by a buffer of drive 4.
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
# trim[4:0] drive hr_lshift: per bit its DB inverter (p 1/0.5, n 0.5/0.5) and one 2/0.5 pull-down,
# 1.75 um2 of thick-oxide gate (some 10 fF, an estimate), plus the wire to the macro: 20 fF.
set_load 0.020 [all_outputs]

# Port budgets as fractions of the period, from the registers' mean clock arrival once the tree
# is built (the flow's POST_CTS hook and the timing after routing set ::clock_tree_built 1).
# The core launches d and ld on clk and captures trim on clk: 30 % of the period outside the block
# either way (6 ns), nothing assumed at the early side.
# rst_n comes from the core's reset synchroniser on clk (an assumption, like the clock): its
# assertion is asynchronous (RESET_B sets the code to 16 at once), and its release is timed against
# clk by the registers' recovery and removal checks, with the data inputs' budget.
set io_pct 0.30
source /opt/signoff/sdc.tcl
set outside [at_mean_arrival clk]
set inputs [get_ports {ld d[*] rst_n}]
set_input_delay {*}$outside -max [expr {$io_pct * $clk_period}] $inputs
set_input_delay {*}$outside -min 0.0 $inputs
set_output_delay {*}$outside -max [expr {$io_pct * $clk_period}] [all_outputs]
set_output_delay {*}$outside -min 0.0 [all_outputs]

# On-chip variation: 5 % early and late on cell and net delays, at every corner.
set_timing_derate -early 0.95
set_timing_derate -late 1.05
