# Constraints of llsc_blk, written by block/gen.py from spec/library.yaml (block); do not edit.
# Units: ns and pF (the Liberty files' units).
# The clock port clk drives nothing in the block; it is the reference of the input and output delays.
create_clock -name clk -period 20.0 [get_ports clk]
set_input_delay 2.0 -clock clk [all_inputs -no_clocks]
set_output_delay 2.0 -clock clk [all_outputs]
set_load 0.01 [all_outputs]
set_input_transition 0.2 [all_inputs]
set_max_transition 1.5 [current_design]
set_max_capacitance 0.2 [current_design]
set_timing_derate -early 0.95
set_timing_derate -late 1.05
