# ---------------------------------------------------------------------------
# constraint.sdc    Timing constraints of winlux_test
# ---------------------------------------------------------------------------
current_design winlux_test

# Clock
create_clock -name tclk -period 5.0 [get_ports tclk]

# Tester pins
# The tester changes its pins near the falling edge of tclk, within 0.5 ns,
# and samples the outputs on the next rising edge.
set tester_inputs [get_ports {test_en start sweep code[*] rate[*] enable channel}]
set_input_delay  -clock tclk -max 3.0 $tester_inputs
set_input_delay  -clock tclk -min 2.0 $tester_inputs
set_output_delay -clock tclk -max 1.0 [all_outputs]
set_output_delay -clock tclk -min 0.0 [all_outputs]

# Analog pins
# code_sel sets the degeneration array, which the logic gives 1536 cycles to
# settle before its first sample, and rate_sel the receiver's constants, two
# slow bits ahead of the search. In normal mode code_sel, rate_sel and
# enable_sel pass their pins through with tclk stopped. tx_bit steers the
# test source, whose timing only moves the latency that the checkers find,
# and source_en switches a source on ahead of the wait. The tester samples
# none of them, so they need only leave their flops within the cycle.
set analog_outputs [get_ports {code_sel[*] rate_sel[*] enable_sel tx_bit source_en[*]}]
set_output_delay -clock tclk -max 0.0 $analog_outputs
set_false_path -from [get_ports {code[*]}] -to [get_ports {code_sel[*]}]
set_false_path -from [get_ports {rate[*]}] -to [get_ports {rate_sel[*]}]
set_false_path -from [get_ports {enable}] -to [get_ports {enable_sel}]

set_driving_cell -lib_cell sky130_fd_sc_hd__buf_4 -pin X [all_inputs]
set_load 0.01 [all_outputs]

# Asynchronous inputs
# rst_n is asserted at any time and its release is re-timed inside, and
# rx_data and rx_pair come from the limiters with no timing relation to tclk
# and are resolved in flops on both clock edges. The zero input delay only
# gives each port a launch clock, and the bound replaces the cycle check. The
# receive bound keeps the flops under a fifth of the period from either pin,
# so the two samples stay about half a cycle apart. No hold or removal check
# applies to any of them.
set asynchronous_inputs [get_ports {rst_n rx_data rx_pair}]
set_input_delay -clock tclk 0.0 $asynchronous_inputs
set_max_delay 2.5 -ignore_clock_latency -from [get_ports rst_n]
set_max_delay 1.0 -ignore_clock_latency -from [get_ports {rx_data rx_pair}]
set_false_path -hold -from $asynchronous_inputs

# Derate
set_timing_derate -early 0.95
set_timing_derate -late  1.05
