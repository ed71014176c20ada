current_design fts_stim

# CLOCK
set period 10.0
create_clock -name clk -period $period [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]
set_clock_transition 0.15 [get_clocks clk]

# DERATE
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# PORT ELECTRICALS
set config_ports [get_ports {mode[*] dc_level[*] ramp_step[*] sine_step[*] sine_amplitude[*] pattern[*]}]
set trim_ports [get_ports {trim[*]}]
set reset_port [get_ports rst_n]
set data_inputs [concat $config_ports $trim_ports $reset_port]
set dac_outputs [get_ports {tap[*] settle}]
set bias_outputs [get_ports {trim_on[*]}]

set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X $data_inputs
set_driving_cell -lib_cell sky130_fd_sc_hd__clkbuf_8 -pin X [get_ports clk]
set_load 0.010 $dac_outputs
set_load 0.005 $bias_outputs
set_max_fanout 16 [current_design]

# STATIC SETTINGS
# mode, dc_level, ramp_step, sine_step, sine_amplitude and pattern are held for
# a whole run, which starts with a reset and 2**14 cycles of settle. They are
# bounded at four periods from the pin to any register, and have no hold check
# because they never move near an edge.
set_max_delay [expr {4 * $period}] -ignore_clock_latency -from $config_ports
set_false_path -hold -from $config_ports

# ASYNCHRONOUS INPUTS
# trim is asynchronous and enters the clock domain through the two-flop chain
# in fts_settle, and rst_n is asynchronous. Both keep a one-period bound
# (recovery for rst_n) and no hold or removal check. The bound also covers
# trim_on, a combinational decode of trim to a static analog bias.
set_max_delay $period -ignore_clock_latency -from [concat $trim_ports $reset_port]
set_false_path -hold -from [concat $trim_ports $reset_port]

# TAP AND SETTLE
# Registered outputs to the latch drivers of the DAC, which open on the falling
# edge, so data must arrive half a period after the rising edge less 0.5 ns for
# the wiring and the latch. The latches close on the rising edge, so the old
# value must hold 0.1 ns past it.
set_output_delay -max [expr {$period / 2 + 0.5}] -clock clk $dac_outputs
set_output_delay -min -0.1 -clock clk $dac_outputs

