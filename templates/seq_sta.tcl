# OpenSTA: time a sequential design under one written Liberty; the
# clock's period is 10 ns, its slew and the ports' as given
read_liberty {{LIB}}
read_verilog {{VERILOG}}
link_design {{TOP}}
create_clock -name clk -period 10 [get_ports {{CLOCK}}]
set_input_transition {{SLEW}} [all_inputs]
set_input_delay 0 -clock clk [get_ports {{{INPUTS}}}]
set_output_delay 0 -clock clk [all_outputs]
set_load {{LOAD}} [all_outputs]
{{EXTRA}}
report_checks -path_delay max -from [get_pins {{FROM}}] -to [get_pins {{TO}}] -format full_clock_expanded -digits 4
report_checks -path_delay min -digits 4
