# ------------------------------------------------------------------------------
# constraint.sdc   Test sequencer clock, ports and derate
# ------------------------------------------------------------------------------

current_design gq_sequencer

# clock
set period 10.0
create_clock -name clk -period $period [get_ports clk]
set_clock_uncertainty -setup 0.2  [get_clocks clk]
set_clock_uncertainty -hold  0.05 [get_clocks clk]

# derate
set_timing_derate -early 0.95
set_timing_derate -late  1.05

# ports
set inputs  [get_ports {tmode quad[*]}]
set outputs [get_ports {code[*] strobe}]

set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [get_ports {clk rst_n tmode quad[*]}]
set_load 0.02 $outputs

set_input_delay  -clock clk -max 2.0 $inputs
set_input_delay  -clock clk -min 0.5 $inputs
set_output_delay -clock clk -max 2.0 $outputs
set_output_delay -clock clk -min 0.0 $outputs

# rst_n is released through its own two-flop synchroniser, so its wire to the
# first stage keeps a bound of half a period and no removal check.
set_max_delay [expr {$period / 2}] -ignore_clock_latency -from [get_ports rst_n]
set_false_path -hold -from [get_ports rst_n]
