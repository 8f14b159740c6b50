# times in ps and loads in fF, the units of the kit's Liberty
current_design fp_ctrl

# reference
create_clock -name clk -period 4000 [get_ports clk]
set_clock_uncertainty -setup 40 [get_clocks clk]
set_clock_uncertainty -hold 20 [get_clocks clk]

# feedback, 250 MHz in lock, constrained at the divider's 4.6 GHz over its smallest ratio of 8
create_clock -name fb -period 1700 [get_ports fb]
set_clock_uncertainty -setup 40 [get_clocks fb]
set_clock_uncertainty -hold 20 [get_clocks fb]

# The gray count is sampled on the falling reference edge through two flops, so its bits need only
# arrive within one fb period of each other.
set_max_delay 1700 -ignore_clock_latency -from [get_clocks fb] -to [get_clocks clk]
set_false_path -hold -from [get_clocks fb] -to [get_clocks clk]

# en is low in reset and the ring stops with it, so fb is still when rst_n is released and the
# gray counter's recovery is not timed.
set_false_path -from [get_ports rst_n] -to [get_clocks fb]

# ports
set_input_transition 20 [all_inputs]
set_load 4 [all_outputs]

# pwin, dcmp_i and dcmp_q are asynchronous and are sampled without synchronisers by design.
# They keep the bus budget of a quarter period, so every path from them is still timed.
set inputs [all_inputs -no_clocks]
set_input_delay -max 1000 -clock clk $inputs
set_input_delay -min 100 -clock clk $inputs
set_output_delay -max 1000 -clock clk [all_outputs]
set_output_delay -min 0 -clock clk [all_outputs]

# on-chip variation
set_timing_derate -early 0.95
set_timing_derate -late 1.05
