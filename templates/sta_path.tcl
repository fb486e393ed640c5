# OpenSTA: time the path5 design under one written Liberty
read_liberty {{LIB}}
read_verilog {{VERILOG}}
link_design {{TOP}}
create_clock -name vclk -period 10
set_input_delay 0 -clock vclk [all_inputs]
set_output_delay 0 -clock vclk [all_outputs]
set_input_transition {{SLEW}} [all_inputs]
set_load {{LOAD}} [all_outputs]
report_checks -from [get_ports a] -to [get_ports z] -path_delay max -fields {slew cap input_pins} -digits 4
report_checks -from [get_ports a] -to [get_ports z] -path_delay min -fields {slew cap input_pins} -digits 4
