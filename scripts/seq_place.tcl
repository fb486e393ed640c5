# seq_place.tcl -- placement of every constraint point of sequential cells
# at given corners (issue 24): for each cell, the constraint entries of
# the kit's Liberty (setup, hold, recovery, removal tables, every grid
# point), the entries docap covers, and the points (one per history)
# whose decks are built, no simulation (the walk and the time-base run
# excepted). A point that cannot be placed is counted and its error
# printed, not fatal, so that the same count can be made of an older
# checkout (-lib).
#
#   DOCAP_JOBS=2 tclsh scripts/seq_place.tcl ?-corners {ss_n40C_1v60 ff_n40C_1v95}?
#       ?-cells {dfxtp_1 dfxtp_4 edfxtp_1 dfrtp_1 sdfxtp_1}? ?-netlist magic? ?-lib DIR?
#   prints a markdown table (corner, cell, kit entries, entries placed,
#   points placed, points not placed)

set repo [file dirname [file dirname [file normalize [info script]]]]
set o [dict create corners {ss_n40C_1v60 ff_n40C_1v95} cells {dfxtp_1 dfxtp_4 edfxtp_1 dfrtp_1 sdfxtp_1} \
    netlist magic lib [file join $repo lib]]
foreach {key v} $argv {
    set key [string trimleft $key -]
    if {![dict exists $o $key]} { puts stderr "seq_place.tcl: unknown option -$key (options: [join [dict keys $o] {, }])"; exit 2 }
    dict set o $key $v
}
set auto_path [linsert $auto_path 0 [dict get $o lib]]
package require docap
set ::env(DOCAP_QUIET) 1

# the kit's constraint entries of a cell: {pin type table i j}
proc kitentries {k cell} {
    set c [docap::liberty::cellblock [dict get $k liberty] $cell]
    set out {}
    foreach p [docap::liberty::groups $c pin] {
        foreach t [docap::liberty::groups $p timing] {
            set ty [docap::liberty::attr $t timing_type]
            if {![regexp {^(setup|hold|recovery|removal)_} $ty]} continue
            foreach tab {rise_constraint fall_constraint} {
                foreach g [docap::liberty::groups $t $tab] {
                    set n1 [llength [docap::liberty::numbers [docap::liberty::attr $g index_1]]]
                    set n2 [llength [docap::liberty::numbers [docap::liberty::attr $g index_2]]]
                    for {set i 0} {$i < $n1} {incr i} {
                        for {set j 0} {$j < $n2} {incr j} { lappend out [list [lindex [dict get $p name] 0] $ty $tab $i $j] }
                    }
                }
            }
        }
    }
    return [lsort -unique $out]
}

puts "| corner | cell | kit entries | entries placed | points placed | points not placed |"
puts "|---|---|---:|---:|---:|---:|"
foreach corner [dict get $o corners] {
    set k [docap::kit -pdk sky130A -lib sky130_fd_sc_hd -corner $corner -netlist [dict get $o netlist]]
    foreach c [dict get $o cells] {
        set full [docap::kit::fullname $k $c]
        set f [docap::seq::char::Prepare $k $full]
        lassign [docap::seq::char::Points $k $full $f] pts meta
        set nl [docap::netlist::get $k $full]
        set placed [dict create]; set n 0; set bad 0; set errs {}
        foreach pt $pts m $meta {
            lassign $m id where tab ri ci
            if {[lindex $where 0] ne "in" || [lindex $where 3] eq "min_pulse_width"} continue
            if {[catch {docap::seq::deck::deck $k $nl [list $pt] placement} err]} {
                incr bad
                lappend errs $err
                continue
            }
            incr n
            dict set placed [list [lindex $where 1] [lindex $where 3] $tab $ri $ci] 1
        }
        set kit [kitentries $k $full]
        set covered [llength [lmap e $kit {expr {[dict exists $placed $e] ? $e : [continue]}}]]
        puts "| $corner | $c | [llength $kit] | $covered | $n | $bad |"
        foreach e [lrange $errs 0 1] { puts stderr "  $c at $corner: $e" }
    }
}
