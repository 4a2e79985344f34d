# mode_logic: port-to-port timing against a virtual clock

current_design mode_logic

# The logic has no register, so a clock without a source pin times the paths
# from the tester's inputs to the enables.
create_clock -name test_clock -period 10
set_input_delay 2 -clock test_clock [all_inputs]
set_output_delay 2 -clock test_clock [all_outputs]

set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]

# every enable drives about 20 fF of transmission-gate gates and wiring
set_load 0.02 [all_outputs]

set_timing_derate -early 0.95
set_timing_derate -late 1.05
