current_design hurpi_mode

# virtual clock of the control registers that launch en and tx_en
# a mode pin moves at most once a packet, so a 20 ns period is a loose budget. the input delay stands for the
# launching register and the route to the switch, the output delay for the route to the driver's gate stages
# and permits, which leaves 4 ns to the decode. the permit and gate-sense inputs are slow analog levels and
# are held to the same budget.
create_clock -name pins -period 20
set_input_delay -max 8 -clock pins [all_inputs]
set_input_delay -min 1 -clock pins [all_inputs]
set_output_delay -max 8 -clock pins [all_outputs]
set_output_delay -min 0 -clock pins [all_outputs]

# kit buffer on every input, driver gate inputs and their route on every output
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 [all_inputs]
set_load 0.01 [all_outputs]

# 5% derate on every cell and net
set_timing_derate -early 0.95
set_timing_derate -late 1.05
