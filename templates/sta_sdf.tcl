# OpenSTA: write the delays of the timed design as SDF, twice.
#
# docap's writer: every IOPATH carries its input edge ((posedge A) and
# (negedge A) apart), and a conditional timing group (when/sdf_cond) its
# COND, so that a pin pair with two timing groups (an xnor2's
# positive_unate and negative_unate arcs from A to Y) keeps its four
# delays. OpenSTA's write_sdf writes one "(IOPATH A Y (rise) (fall))" per
# timing group with no edge; read back, each line annotates both groups
# and the last one wins (measured: reports/path_chain.md). Delays are the
# arc delays OpenSTA computed (min::max), in ns with {{DIGITS}} decimals.
proc docap_sdf_tuple {pair} {
    if {![llength $pair]} { return "()" }
    lassign $pair lo hi
    return [format "(%.{{DIGITS}}f::%.{{DIGITS}}f)" [expr {$lo / 1e-9}] [expr {$hi / 1e-9}]]
}
# the SDF condition of a conditional timing group, from its "when" as
# OpenSTA prints it (A0*!A1 -> A0==1'b1 & A1==1'b0), the form docap's
# Liberty writer gives its sdf_cond; "" for a plain group
proc docap_sdf_cond {when} {
    if {$when eq ""} { return "" }
    set t {}
    foreach x [split $when *] {
        if {![regexp {^(!?)([A-Za-z_][A-Za-z0-9_]*)$} $x -> neg p]} {
            error "docap: SDF writer: condition \"$when\" is not a product of pins"
        }
        lappend t "$p==1'b[expr {$neg eq "!" ? 0 : 1}]"
    }
    return [join $t " & "]
}
proc docap_sdf_edges {to} {
    return [concat {*}[get_timing_edges -to $to]]
}
set docap_f [open {{SDF}} w]
puts $docap_f "(DELAYFILE\n (SDFVERSION \"3.0\")\n (DESIGN \"{{TOP}}\")\n (VENDOR \"docap\")\n (PROGRAM \"docap::path::sdf\")\n (DIVIDER /)\n (TIMESCALE 1ns)"
# the nets: one INTERCONNECT per driver -> load
puts $docap_f " (CELL\n  (CELLTYPE \"{{TOP}}\")\n  (INSTANCE)\n  (DELAY\n   (ABSOLUTE"
foreach docap_to [concat [concat {*}[get_pins */*]] [concat {*}[get_ports *]]] {
    foreach docap_e [docap_sdf_edges $docap_to] {
        if {[$docap_e role] ne "wire"} continue
        set docap_d [dict create]
        foreach docap_a [$docap_e timing_arcs] {
            dict set docap_d [$docap_a to_edge] [$docap_e arc_delays $docap_a]
        }
        set docap_r [expr {[dict exists $docap_d ^] ? [dict get $docap_d ^] : {}}]
        set docap_v [expr {[dict exists $docap_d v] ? [dict get $docap_d v] : {}}]
        puts $docap_f "    (INTERCONNECT [get_full_name [$docap_e from_pin]] [get_full_name [$docap_e to_pin]] [docap_sdf_tuple $docap_r] [docap_sdf_tuple $docap_v])"
    }
}
puts $docap_f "   )\n  )\n )"
# the cells: one IOPATH per input pin, input edge and output pin
set docap_slot [dict create ^ 0 v 1 0Z 2 Z1 3 1Z 4 Z0 5]
foreach docap_inst [concat {*}[get_cells *]] {
    set docap_paths [dict create]
    foreach docap_out [concat {*}[get_pins -of_objects $docap_inst]] {
        foreach docap_e [docap_sdf_edges $docap_out] {
            set docap_role [$docap_e role]
            if {$docap_role eq "wire"} continue
            if {$docap_role ni {combinational {tristate enable} {tristate disable}}} {
                error "docap: SDF writer: arc role \"$docap_role\" of [get_full_name $docap_inst] is not handled"
            }
            foreach docap_a [$docap_e timing_arcs] {
                set docap_key [list [get_property [$docap_e from_pin] lib_pin_name] [$docap_a from_edge] [get_property $docap_out lib_pin_name] [docap_sdf_cond [$docap_e cond]]]
                set docap_i [dict get $docap_slot [$docap_a to_edge]]
                if {[dict exists $docap_paths $docap_key $docap_i]} {
                    error "docap: SDF writer: two arcs of [get_full_name $docap_inst] for $docap_key to [$docap_a to_edge] (a conditional arc needs COND)"
                }
                dict set docap_paths $docap_key $docap_i [$docap_e arc_delays $docap_a]
            }
        }
    }
    if {![dict size $docap_paths]} continue
    puts $docap_f " (CELL\n  (CELLTYPE \"[get_property $docap_inst ref_name]\")\n  (INSTANCE [get_full_name $docap_inst])\n  (DELAY\n   (ABSOLUTE"
    dict for {docap_key docap_slots} $docap_paths {
        lassign $docap_key docap_from docap_edge docap_to docap_cond
        set docap_n [expr {[tcl::mathfunc::max {*}[dict keys $docap_slots]] + 1}]
        set docap_t {}
        for {set docap_i 0} {$docap_i < $docap_n} {incr docap_i} {
            lappend docap_t [docap_sdf_tuple [expr {[dict exists $docap_slots $docap_i] ? [dict get $docap_slots $docap_i] : {}}]]
        }
        set docap_spec [expr {$docap_edge eq "^" ? "posedge" : "negedge"}]
        set docap_io "(IOPATH ($docap_spec $docap_from) $docap_to [join $docap_t])"
        if {$docap_cond ne ""} { set docap_io "(COND $docap_cond $docap_io)" }
        puts $docap_f "    $docap_io"
    }
    puts $docap_f "   )\n  )\n )"
}
puts $docap_f ")"
close $docap_f
# OpenSTA's own writer, for the comparison in the report
write_sdf -digits {{DIGITS}} -no_timestamp {{STA_SDF}}
puts "DOCAP-SDF-WRITTEN"
