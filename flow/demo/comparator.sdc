# PORT BUDGETS
# The block has no clock of its own, so its ports are timed against a virtual one.
create_clock -name virtual_clock -period 10.0
set_input_delay 2.0 -clock virtual_clock [all_inputs]
set_output_delay 2.0 -clock virtual_clock [all_outputs]

# DRIVE AND LOAD
# The rated load of the library, four keel_hv_inv_1 inputs (5.26 fF each) and 5 fF of wire.
set_driving_cell -lib_cell keel_hv_buf_1 -pin X [all_inputs]
set_load 0.026 [all_outputs]
