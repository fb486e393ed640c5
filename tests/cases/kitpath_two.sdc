# kitpath_two: the input's transition, the end ports' loads (the ends
# docap::path::kitpaths judges), the side inputs held
set_input_transition 0.05 [get_ports a]
set_load 0.005 [get_ports z1]
set_load 0.005 [get_ports z2]
set_case_analysis 0 [get_ports b]
set_case_analysis 0 [get_ports te_b]
