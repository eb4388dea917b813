# Test clock TCK at 5 MHz, 50% duty
create_clock -name tck -period 200 -waveform {0 100} [get_ports tck]
set_clock_uncertainty -setup 1.0 [get_clocks tck]
set_clock_uncertainty -hold 0.1 [get_clocks tck]
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# The tester moves TEST_EN and RST_N 20 to 40 ns after a falling edge, and the latch moves COMP 1 to 5 ns after
# one (decision time 1.2 to 2.1 ns). SDO and DONE meet the tester's 10 ns strobe setup at the falling edge, and
# the DAC bits switch within 5 ns of the rising edge to leave the chain its settling time.
set_input_delay -clock tck -clock_fall -max 40 [get_ports {test_en rst_n}]
set_input_delay -clock tck -clock_fall -min 20 [get_ports {test_en rst_n}]
set_input_delay -clock tck -clock_fall -max 5 [get_ports comp]
set_input_delay -clock tck -clock_fall -min 1 [get_ports comp]
set_output_delay -clock tck -clock_fall -max 10 [get_ports {sdo done}]
set_output_delay -clock tck -clock_fall -min -5 [get_ports {sdo done}]
set_output_delay -clock tck -clock_fall -max 95 [get_ports {dac[*]}]
set_output_delay -clock tck -clock_fall -min 0 [get_ports {dac[*]}]

set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 [all_inputs]
set_load 0.05 [all_outputs]
