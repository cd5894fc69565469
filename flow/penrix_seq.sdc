current_design penrix_seq

# clock
set period 20.0
create_clock -name clk -period $period [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# derates
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# drive and load
set_input_transition 0.2 [all_inputs]
set_load 0.010 [all_outputs]

# byp_req enters the request synchroniser and rst_n the reset synchroniser, and
# clk_mhz is held by the receiver while the clock runs. None of them has a
# timing relation to clk, so only their on-chip wire is bounded, over one period
# with no input delay, and never checked for hold.
set unrelated [get_ports {byp_req rst_n clk_mhz[*]}]
set_input_delay 0.0 -clock clk $unrelated
set_max_delay $period -ignore_clock_latency -from $unrelated
set_false_path -hold -from $unrelated

# outputs keep 30% of the period for the wire to the amplifier and its switches
set output_share 0.3
set_output_delay [expr {$output_share * $period}] -max -clock clk [all_outputs]
set_output_delay 0.0 -min -clock clk [all_outputs]
