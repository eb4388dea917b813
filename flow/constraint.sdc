# Test clock TCK at 5 MHz, 50% duty, with a 5% derate
create_clock -name tck -period 200 -waveform {0 100} [get_ports tck]
set_clock_uncertainty -setup 1.0 [get_clocks tck]
set_clock_uncertainty -hold 0.1 [get_clocks tck]
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# The tester drives TEST_EN and RST_N up to 40 ns after TCK falls and strobes SDO and DONE as it falls. COMP follows
# a fall by the latch's 1.2 to 2.1 ns, and the DAC bits switch within 5 ns of a rise so that the chain settles.
set_input_delay -clock tck -clock_fall -max 40 [get_ports {test_en rst_n}]
set_input_delay -clock tck -clock_fall -min 0 [get_ports {test_en rst_n}]
set_input_delay -clock tck -clock_fall -max 5 [get_ports comp]
set_input_delay -clock tck -clock_fall -min 1 [get_ports comp]
set_output_delay -clock tck -clock_fall -max 10 [get_ports {sdo done}]
set_output_delay -clock tck -clock_fall -min -5 [get_ports {sdo done}]
set_output_delay -clock tck -clock_fall -max 95 [get_ports {dac[*]}]

set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 [all_inputs]
set_load 0.05 [all_outputs]
