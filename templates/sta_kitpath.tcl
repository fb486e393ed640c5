# OpenSTA: the end ports' arrivals of a design under one Liberty (the
# kit's or docap's), its wires from a SPEF, its conditions from an SDC.
# Arrivals are read as slacks against a virtual clock whose period is
# far past any arrival: max = period - setup slack, min = hold slack
# (output delay 0, input delay 0).
read_liberty {{LIB}}
read_verilog {{VERILOG}}
link_design {{TOP}}
read_spef {{SPEF}}
create_clock -name docap_vclk -period {{PERIOD}}
set_input_delay 0 -clock docap_vclk [all_inputs]
set_output_delay 0 -clock docap_vclk [all_outputs]
source {{SDC}}
foreach p [get_ports -filter "direction == output" *] {
    foreach mm {max min} {
        foreach rf {rise fall} {
            puts "DOCAP-SLACK [get_full_name $p] $rf $mm [get_property $p slack_${mm}_$rf]"
        }
    }
}
puts "DOCAP-STA-DONE"
