# Writes chain_tt.rpt: run from the project's root as  sta -no_init -no_splash -exit tests/cases/pathsum/chain.tcl
read_liberty lib/keel_hv_tt.lib
read_verilog tests/cases/pathsum/chain.v
link_design chain
create_clock -name virtual -period 10
set_input_delay 1 -clock virtual [all_inputs]
set_output_delay 1 -clock virtual [all_outputs]
set_input_transition 0.2 [all_inputs]
set_load 0.01 [all_outputs]
report_checks -path_delay max -fields {slew cap input_pins} -digits 4
