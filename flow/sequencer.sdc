current_design sequencer

# CLOCK
set period 20.0
create_clock -name clk -period $period [get_ports clk]
set_clock_uncertainty 0.1 [get_clocks clk]

# DERATE
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# SYNCHRONOUS INPUTS
set_input_delay -clock clk -max [expr 0.2 * $period] [get_ports {pd start}]
set_input_delay -clock clk -min 0.0 [get_ports {pd start}]

# cmp comes from the comparator's latch, which samples on the falling edge of latch_clk, half a
# period before the rising edge that registers cmp. Its budget of a tenth of a period after that
# falling edge covers latch_clk's path out, the control buffer and the latch itself.
set_input_delay -clock clk -clock_fall -max [expr 0.1 * $period] [get_ports cmp]
set_input_delay -clock clk -clock_fall -min 0.0 [get_ports cmp]

# RESET
# rst_n is asserted asynchronously and released by a synchroniser outside the macro. On the first
# edge after release only bias_en and bias_en_n change, and every other register and the latch
# clock's gate latch take no edge or load their reset values again. A release that misses removal
# can therefore only delay bias_en or bias_en_n by one clock. The release keeps a bound of half a
# period from the port to every reset pin and to every clock gate's enable, and no hold, removal
# or clock gating hold check from rst_n is timed.
set_input_delay -clock clk 0.0 [get_ports rst_n]
set_max_delay -ignore_clock_latency -from [get_ports rst_n] [expr 0.5 * $period]
set_false_path -hold -from [get_ports rst_n]

# OUTPUTS
# OpenSTA infers no clock gating check at the AND gate that drives latch_clk, whose output leaves
# the macro. Its enable comes from the gate latch, which is shut while clk is high, and the output
# delay below bounds the enable's path to the port.
set_output_delay -clock clk -max [expr 0.2 * $period] [all_outputs]
set_output_delay -clock clk -min 0.0 [all_outputs]

# LOADS
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]
set_load 0.01 [all_outputs]
