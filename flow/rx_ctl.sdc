# Timing constraints of the sleep controller

# host clock, 30 MHz
create_clock -name clk -period 33.333 [get_ports clk]

# 5 % on-chip variation on cells and nets
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# kit cells at the boundary
set_input_transition 0.15 [all_inputs]
set_load 0.005 [all_outputs]

# en, ld and por_n are asynchronous levels that only reach reset synchronisers and asynchronous
# set and clear pins, so every path from them, including the combinational ones to awake and
# valid, is false. The clears released inside the block stay timed by recovery and removal.
set_false_path -from [get_ports {en ld por_n}]

# the outputs are levels into the analog blocks; registered ones settle within one period
set_output_delay 0 -clock clk [all_outputs]
