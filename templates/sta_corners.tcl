# OpenSTA: one path timed at every corner, one docap Liberty per corner
# (docap::corners::sta fills the placeholders)
define_corners {{CORNERS}}
{{READS}}
read_verilog {{VERILOG}}
link_design {{TOP}}
create_clock -name vclk -period 10
set_input_delay 0 -clock vclk [all_inputs]
set_output_delay 0 -clock vclk [all_outputs]
set_input_transition {{SLEW}} [all_inputs]
set_load {{LOAD}} [all_outputs]
{{REPORTS}}
