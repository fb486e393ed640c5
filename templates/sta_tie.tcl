# OpenSTA: a design with a tie cell (tests/cases/tie2.v) under one written
# Liberty: the tie cell's outputs must be read as the constants of its
# functions, which disable the arcs they hold (report_disabled_edges) and
# the paths through them
read_liberty {{LIB}}
read_verilog {{VERILOG}}
link_design {{TOP}}
create_clock -name vclk -period 10
set_input_delay 0 -clock vclk [all_inputs]
set_output_delay 0 -clock vclk [all_outputs]
puts "DOCAP-PATH-Y1"
report_checks -to [get_ports y1] -digits 4
puts "DOCAP-PATH-Y2"
report_checks -to [get_ports y2] -digits 4
puts "DOCAP-DISABLED"
report_disabled_edges
puts "DOCAP-LOGIC [sta::pin_sim_logic_value [get_pins u1/B]] [sta::pin_sim_logic_value [get_pins u2/B]] [sta::pin_sim_logic_value [get_pins u2/Y]]"
