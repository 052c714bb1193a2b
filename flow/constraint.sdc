# lna_ctrl: timing constraints for the stock OpenROAD flow (units: ns, pF).
# The block runs from the 27 MHz reference clock; every output comes from a
# register and drives the core's switch buffers on the same die.

current_design lna_ctrl

set clk_name      clk
set clk_port_name clk
# 27 MHz; the flow's synthesis reads the period from this line.
set clk_period 37.037
set clk_io_pct 0.2

create_clock -name $clk_name -period $clk_period [get_ports $clk_port_name]
# Margin for the reference clock's jitter: setup 0.2 ns, hold 0.05 ns.
set_clock_uncertainty -setup 0.2 [get_clocks $clk_name]
set_clock_uncertainty -hold 0.05 [get_clocks $clk_name]

# 5 % on-chip variation on cell and net delays, data and clock paths alike:
# late paths 5 % slower, early paths 5 % faster.
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Ports: driven by a 4x buffer, loaded by about one buffer input and its wire.
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.010 [all_outputs]

# Outputs: the core's buffers sample nothing, but the outputs are budgeted as
# if a register on the same clock did, 20 % of the period outside the block.
set_output_delay -max [expr {$clk_period * $clk_io_pct}] -clock $clk_name [all_outputs]
set_output_delay -min 0.0 -clock $clk_name [all_outputs]

# mode and rst_n come from another clock domain (mode) or are released
# without regard to clk (rst_n): both asynchronous. They enter through
# synchronisers, so no hold check is meaningful on them; they keep a bound of
# a quarter of the period from the port to the first register, without the
# clock latency, so that the placer keeps them short.
set async_inputs [get_ports {mode[0] mode[1] rst_n}]
set_input_delay 0.0 -clock $clk_name $async_inputs
set_max_delay [expr {$clk_period * 0.25}] -ignore_clock_latency -from $async_inputs
set_false_path -hold -from $async_inputs
