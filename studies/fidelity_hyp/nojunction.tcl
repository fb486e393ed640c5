# nojunction.tcl -- hypothesis: the drain and source areas and perimeters
# Magic writes. Their whole effect bounded: every device's ad, as, pd
# and ps set to 0 (no junction capacitance, as in the kit's plain
# netlist, which carries none).
source [file join [file dirname [info script]] devices.tcl]
proc ::fidelity::netlist {kit nl} {
    ::fidelity::rewrite $kit $nl nojunction {apply {{p m} {
        foreach k {ad as pd ps} { dict set p $k 0 }; return $p}}}
}
