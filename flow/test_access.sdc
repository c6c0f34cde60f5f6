# test_access at the test port's fastest clock, 20 MHz

set period 50.0

create_clock -name test_clock -period $period [get_ports test_clock]

# Tester clock jitter
set_clock_uncertainty -setup 0.2 [get_clocks test_clock]
set_clock_uncertainty -hold 0.1 [get_clocks test_clock]

set inputs [get_ports {test_data reset_n trim[*]}]
set outputs [get_ports {trim_code[*] test_mode}]

# The inputs come from a tester through the chip's pads, or from fuse registers, and reach
# the macro from a small buffer of the chip's logic. They may change as soon as the clock
# edge reaches the pin, and settle within 30% of the period. reset_n is released from the
# tester's clock as well, so its recovery and removal are timed like the data.
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [get_ports test_clock]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X $inputs
set_input_delay -clock test_clock -max [expr {0.3 * $period}] $inputs
set_input_delay -clock test_clock -min 0.0 $inputs

# Each output drives one level shifter of the analog macro, about 10 fF of thick-oxide
# gate at the end of up to 200 um of wire. The shifter and the trim leg that it switches
# are given 20% of the period before the next edge.
set_load 0.05 $outputs
set_output_delay -clock test_clock -max [expr {0.2 * $period}] $outputs
set_output_delay -clock test_clock -min 0.0 $outputs

# Derate of the specification
set_timing_derate -early -cell_delay 0.95
set_timing_derate -late -cell_delay 1.05
set_timing_derate -early -net_delay 0.95
set_timing_derate -late -net_delay 1.05
