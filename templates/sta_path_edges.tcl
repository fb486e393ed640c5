# OpenSTA: the paths from one input to one output of a design under one
# written Liberty, each launch edge and each end edge, the latest (max) and
# the earliest (min) path of each; parasitics or delays read when given.
read_liberty {{LIB}}
read_verilog {{VERILOG}}
link_design {{TOP}}
create_clock -name vclk -period 100
set_input_delay 0 -clock vclk [all_inputs]
set_output_delay 0 -clock vclk [all_outputs]
set_input_transition {{SLEW}} [all_inputs]
set_load {{LOAD}} [all_outputs]
{{READ}}
foreach docap_from {rise fall} {
    foreach docap_to {rise fall} {
        foreach docap_kind {max min} {
            puts "DOCAP-PATH $docap_from $docap_to $docap_kind"
            report_checks -${docap_from}_from [get_ports {{FROM}}] -${docap_to}_to [get_ports {{TO}}] \
                -path_delay $docap_kind -fields {slew cap input_pins} -digits {{DIGITS}}
        }
    }
}
puts "DOCAP-PATH end"
{{AFTER}}
