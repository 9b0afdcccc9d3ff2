# Auctra controller constraints

current_design auctra_ctrl

# Clock at 5 MHz
create_clock -name clk -period 200 [get_ports clk]

# Budget a fifth of the period outside on each side
# TEST and RST_N are asynchronous and pass through synchronisers, so this bound is a budget
# for the wiring from the pins rather than an interface timing.
set inputs [get_ports {rst_n test[*]}]
set_input_delay -clock clk -max 40 $inputs
set_input_delay -clock clk -min 0 $inputs
set_output_delay -clock clk -max 40 [all_outputs]
set_output_delay -clock clk -min 0 [all_outputs]

# Drive the inputs and load the outputs
# Each output feeds one sky130_fd_sc_hd__buf_1 beside the analog blocks, so 10 fF holds its pin and wire.
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_4 -pin X [all_inputs]
set_load 0.010 [all_outputs]

# Derate cells and nets by 5% each way
set_timing_derate -early -cell_delay 0.95
set_timing_derate -early -net_delay 0.95
set_timing_derate -late -cell_delay 1.05
set_timing_derate -late -net_delay 1.05
