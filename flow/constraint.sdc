# trim search at 400 MHz
current_design trim_search

create_clock -name clk -period 2.5 [get_ports clk]

# vccd moves with the corners, so every path carries 5% either way
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# flag holds the decision of the edge before: valid 1.2 ns after it, never before 0.2 ns
set_input_delay -clock clk -max 1.2 [get_ports flag]
set_input_delay -clock clk -min 0.2 [get_ports flag]

# cal, en and rst_n come from registers of the system on the same clock
set_input_delay -clock clk -max 0.6 [get_ports {cal en rst_n}]
set_input_delay -clock clk -min 0.1 [get_ports {cal en rst_n}]

# rst_n also closes the clock gate, so no flip-flop gets an edge on the clock that releases the
# reset, and their removal checks are false. Recovery at the next edge and the gate's own hold
# check stay timed.
set_false_path -hold -from [get_ports rst_n] -to [all_registers -edge_triggered]

# en clears the wake-up count and closes its gate in the same way
set_false_path -hold -from [get_ports en] -to [all_registers -edge_triggered]

set_output_delay -clock clk 0.5 [get_ports {trim[*] done}]

# trim drives the DAC's switches, and the first decision that counts toward a bit is latched two
# clocks after the code changes, so trim is given two clocks.
set_multicycle_path -setup 2 -to [get_ports {trim[*]}]
set_multicycle_path -hold 1 -to [get_ports {trim[*]}]

set_driving_cell -lib_cell sky130_fd_sc_hd__inv_2 -pin Y [get_ports {cal rst_n en flag}]
set_load 0.01 [all_outputs]
