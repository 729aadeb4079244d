# CLOCK
create_clock -name clk -period 8.0 [get_ports clk]    ;# 125 MHz, ten cycles a conversion

# DERATES
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# DRIVE AND LOAD
# The clock reaches the pin with the 100 ps edges of the converter benches, and
# the other inputs are taken to be driven like a kit buffer.
set_input_transition 0.1 [get_ports clk]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [get_ports {rst_n decision}]
# Every output drives one sky130_fd_sc_hd__buf_2 input (1.8 fF at the fast corner)
# through about 5 fF of wire.
set_load 0.007 [all_outputs]

# DECISION
# CLK falls at 4.0 ns and the comparator clock rises about 0.2 ns later. A
# decision at 2 mV may take the comparator's limit of 1.5 ns.
set_input_delay -clock clk -max 5.7 [get_ports decision]
set_input_delay -clock clk -min 4.5 [get_ports decision]    ;# large input at the fast corner

# RESET
# rst_n is asynchronous and is timed as an ordinary input, so recovery and
# removal are checked against a release shortly after the edge.
set_input_delay -clock clk 0.5 [get_ports rst_n]

# OUTPUTS
# Every output must settle within 1.5 ns of the rising edge at the clk pin, so
# the clock tree's latency counts against that budget.
set outputs [get_ports {track cmp_en dac_p[*] dac_n[*] data[*] data_valid}]
set_output_delay -clock clk -max 6.5 $outputs
set_output_delay -clock clk -min 0.0 $outputs    ;# no output may move before the edge
