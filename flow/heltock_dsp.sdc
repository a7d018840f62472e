# CLOCK
create_clock -name clk -period 10.0 [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]
set_driving_cell -lib_cell sky130_fd_sc_hd__clkbuf_4 -pin X [get_ports clk]

# DERATE
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# PHASE INPUTS
# The sampler latches settle 2.0 ns after the rising edge at the clk pin,
# which the analog clock tree balances against the samplers, so the delays
# count from the port and not from the registers. The earliest change is
# taken as the edge itself.
set phases [get_ports {phase_p[*] phase_n[*]}]
set_input_delay -clock clk -max 2.0 $phases
set_input_delay -clock clk -min 0.0 $phases
set_driving_cell -lib_cell sky130_fd_sc_hd__inv_2 -pin Y $phases

# RESET
# rst_n is asynchronous to clk. Its delay to every register is bounded to
# half a period and its hold is not timed.
set_max_delay 5.0 -ignore_clock_latency -from [get_ports rst_n]
set_false_path -hold -from [get_ports rst_n]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [get_ports rst_n]

# OUTPUTS
# The word, its flags and the test phases go to registers of the
# microcontroller that take them on the next rising edge. 2 ns (a fifth of
# the period) covers the wire to them, their setup and the skew between the
# two clock trees, and 20 fF stands for a few hundred microns of wire and one
# gate.
set_output_delay -clock clk -max 2.0 [all_outputs]
set_output_delay -clock clk -min 0.0 [all_outputs]
set_load 0.02 [all_outputs]
