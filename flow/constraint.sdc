# ---------------------------------------------------------------------------
# constraint.sdc    Timing constraints of winlux_test
# ---------------------------------------------------------------------------
current_design winlux_test

# Clock
create_clock -name tclk -period 5.0 [get_ports tclk]

# Tester ports
set tester_inputs [get_ports {rst_n test_en start sweep code[*]}]
set_input_delay  -clock tclk -max 1.0 $tester_inputs
set_input_delay  -clock tclk -min 0.0 $tester_inputs
set_output_delay -clock tclk -max 1.0 [all_outputs]
set_output_delay -clock tclk -min 0.0 [all_outputs]

set_driving_cell -lib_cell sky130_fd_sc_hd__buf_4 -pin X [all_inputs]
set_load 0.01 [all_outputs]

# Asynchronous receive data
# rx_data comes from the limiter with no timing relation to tclk, and the
# design resolves it in flops on both clock edges. The zero input delay only
# gives the port a launch clock. The bound replaces the cycle check and keeps
# the port to those flops under a fifth of the period, so the two samples stay
# about half a cycle apart. No hold check applies to an asynchronous input.
set_input_delay -clock tclk 0.0 [get_ports rx_data]
set_max_delay 1.0 -ignore_clock_latency -from [get_ports rx_data]
set_false_path -hold -from [get_ports rx_data]

# Derate
set_timing_derate -early 0.95
set_timing_derate -late  1.05
