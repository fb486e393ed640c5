# OpenSTA: power of a design under one written Liberty, one input toggling
# at a given density (transitions per library time unit), the others held
# (activity 0, duty at their level: `when` conditions see them).
read_liberty {{LIB}}
read_verilog {{VERILOG}}
link_design {{TOP}}
set_input_transition {{SLEW}} [all_inputs]
set_load {{LOAD}} [all_outputs]
{{CASES}}
{{ACTIVITY}}
puts "DOCAP-POWER-DESIGN"
report_power -digits 8
puts "DOCAP-POWER-INSTANCES"
report_power -instances [get_cells *] -digits 8
puts "DOCAP-POWER-END"
