# korsense_logic: 10.24 MHz, pointer on the rising edge, SEL and CODE taken on the falling edge

current_design korsense_logic

# clock on in_bus[8]
create_clock -name clk -period 97.656 [get_ports {in_bus[8]}]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# on-chip variation
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# port groups
set therm [get_ports {in_bus[0] in_bus[1] in_bus[2] in_bus[3] in_bus[4] in_bus[5] in_bus[6] in_bus[7]}]
set reset [get_ports {in_bus[9]}]
set select [get_ports {out_bus[0] out_bus[1] out_bus[2] out_bus[3] out_bus[4] out_bus[5] out_bus[6] out_bus[7]}]
set code [get_ports {out_bus[8] out_bus[9] out_bus[10] out_bus[11]}]

set_input_transition 0.15 [all_inputs]
set_load 0.01 [all_outputs]

# THERM comes from the comparators' SR latches, which decide after the rising edge. A decision
# near a threshold took up to 30 ns at ss_cold in the flash bench, so 32 ns is budgeted.
set_input_delay -clock clk -max 32.0 $therm
set_input_delay -clock clk -min 0.0 $therm

# SEL is combinational and is taken by the DAC flip-flops on the falling edge. Their setup is
# budgeted at 2 ns and their hold at 0.5 ns.
set_output_delay -clock clk -clock_fall -max 2.0 $select
set_output_delay -clock clk -clock_fall -min -0.5 $select

# CODE is registered on the falling edge. We assume that the reader takes it on the next rising
# edge, and give the reader 20 ns of that half period for its wiring and setup.
set_output_delay -clock clk -max 20.0 $code
set_output_delay -clock clk -min -0.5 $code

# RST_N is asynchronous and is released while the clock runs. Its release is bounded rather than
# timed against an edge, and it has no hold check. The input delay only anchors the bound.
set_input_delay -clock clk 0.0 $reset
set_max_delay 10.0 -ignore_clock_latency -from $reset
set_false_path -hold -from $reset
