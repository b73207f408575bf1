create_clock -name clk -period 25.0 [get_ports clk]

set control_inputs [get_ports {rst_n pd}]
set phases [all_outputs]

# rst_n and pd are launched by the chip's control logic on the same 40 MHz clock. They may use
# 10 ns of the period for its clock-to-output and wiring, and change no earlier than 0.5 ns, the
# launching register's own clock-to-output. Both enter two-flop synchronisers.
set_input_delay -clock clk -max 10.0 $control_inputs
set_input_delay -clock clk -min 0.5 $control_inputs
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X $control_inputs
set_driving_cell -lib_cell sky130_fd_sc_hd__clkbuf_4 -pin X [get_ports clk]

# The phases reach the column's switch drivers through about 200 um of wire and a few gates
# (50 fF), which take up to 5 ns of the period. The column holds no phase against the next edge.
set_output_delay -clock clk -max 5.0 $phases
set_output_delay -clock clk -min 0.0 $phases
set_load 0.05 $phases

# 5 % on cells and nets
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# the kit's Liberty has no fanout limit
set_max_fanout 10 [current_design]
