# seq_place.tcl -- placement of every constraint point of sequential cells
# at given corners (issue 24): for each cell, the constraint entries of
# the kit's Liberty (setup, hold, recovery, removal tables, every grid
# point), the entries docap covers, and the points (one per history)
# whose decks are built, no simulation (the walk and the time-base run
# excepted). A cell whose function the walk cannot read, or whose time
# base or points cannot be made, and a point that cannot be placed are
# counted and their error printed, not fatal, so that the same count can
# be made of every cell and of an older checkout (-lib).
#
#   DOCAP_JOBS=2 tclsh scripts/seq_place.tcl ?-corners {ss_n40C_1v60 ff_n40C_1v95}?
#       ?-cells {dfxtp_1 dfxtp_4 edfxtp_1 dfrtp_1 sdfxtp_1} | -cells sequential?
#       ?-netlist magic? ?-lib DIR?
#   prints a markdown table (corner, cell, kit entries, entries placed,
#   points placed, points not placed, the first error), then one line of
#   counts per corner. -cells sequential: every cell of the library that
#   holds state (docap::seq::is over the kit's netlist).

set repo [file dirname [file dirname [file normalize [info script]]]]
set o [dict create corners {ss_n40C_1v60 ff_n40C_1v95} cells {dfxtp_1 dfxtp_4 edfxtp_1 dfrtp_1 sdfxtp_1} \
    netlist magic lib [file join $repo lib]]
# the options, then docap from -lib (scripts/seq_common.tcl)
source [file join $repo scripts seq_common.tcl]
set o [seqopts seq_place.tcl $o $argv]

# the kit's constraint entries of a cell (setup, hold, recovery, removal,
# non_seq setup and hold): {pin type table i j}
proc kitentries {k cell} {
    set c [docap::liberty::cellblock [dict get $k liberty] $cell]
    set out {}
    foreach p [docap::liberty::groups $c pin] {
        foreach t [docap::liberty::groups $p timing] {
            set ty [docap::liberty::attr $t timing_type]
            if {![regexp {^(non_seq_)?(setup|hold|recovery|removal)_} $ty]} continue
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


puts "| corner | cell | walk step (ns) | kit entries | entries placed | points placed | points not placed | first error |"
puts "|---|---|---:|---:|---:|---:|---:|---|"
set summary {}
foreach corner [dict get $o corners] {
    set k [docap::kit -pdk sky130A -lib sky130_fd_sc_hd -corner $corner -netlist [dict get $o netlist]]
    set cells [dict get $o cells]
    set ::unclassified {}
    if {$cells eq "sequential"} { set cells [seqcells $k] }
    set cnt [dict create cells [llength $cells] unclassified [expr {[llength $::unclassified] / 2}] walk 0 made 0 bad 0 clean 0 kit 0 covered 0 points 0 notplaced 0]
    foreach c $cells {
        set full [docap::kit::fullname $k $c]
        set kit [kitentries $k $full]
        dict incr cnt kit [llength $kit]
        # the function (the walk) and the time base (one run)
        if {[catch {docap::seq::function $k $full} f]} {
            dict incr cnt walk
            puts "| $corner | $c | - | [llength $kit] | - | - | - | walk: [cellmsg $f] |"
            puts stderr "  $c at $corner: $f"
            flush stdout
            continue
        }
        set ws [format %.3g [expr {[docap::seq::walkstep $k $full] / 1e-9}]]
        if {[catch {docap::seq::char::Prepare $k $full} f]} {
            dict incr cnt made
            puts "| $corner | $c | $ws | [llength $kit] | - | - | - | time base: [cellmsg $f] |"
            puts stderr "  $c at $corner: $f"
            flush stdout
            continue
        }
        if {[catch {docap::seq::char::Points $k $full $f} r]} {
            dict incr cnt made
            puts "| $corner | $c | $ws | [llength $kit] | - | - | - | points: [cellmsg $r] |"
            puts stderr "  $c at $corner: $r"
            flush stdout
            continue
        }
        lassign $r pts meta
        set nl [docap::netlist::get $k $full]
        # a point may fill two entries (a non_seq pair): meta by id
        set ms [dict create]
        foreach m $meta { dict lappend ms [lindex $m 0] $m }
        set placed [dict create]; set n 0; set bad 0; set errs {}
        foreach pt $pts {
            set wm [lmap m [dict get $ms [dict get $pt id]] {
                lassign $m id where
                expr {[lindex $where 0] ne "in" || [lindex $where 3] eq "min_pulse_width" ? [continue] : $m}
            }]
            if {![llength $wm]} continue
            if {[catch {docap::seq::deck::deck $k $nl [list $pt] placement} err]} {
                incr bad
                lappend errs $err
                continue
            }
            incr n
            foreach m $wm {
                lassign $m id where tab ri ci
                dict set placed [list [lindex $where 1] [lindex $where 3] $tab $ri $ci] 1
            }
        }
        set covered [llength [lmap e $kit {expr {[dict exists $placed $e] ? $e : [continue]}}]]
        dict incr cnt covered $covered
        dict incr cnt points $n
        dict incr cnt notplaced $bad
        dict incr cnt [expr {$bad ? "bad" : "clean"}]
        set first [expr {$bad ? [cellmsg [lindex $errs 0]] : ""}]
        puts "| $corner | $c | $ws | [llength $kit] | $covered | $n | $bad | $first |"
        flush stdout
        foreach e [lrange $errs 0 1] { puts stderr "  $c at $corner: $e" }
    }
    foreach {c err} $::unclassified { puts stderr "  $c at $corner: not classified: $err" }
    dict set cnt unclassifiedcells [dict keys $::unclassified]
    lappend summary $corner $cnt
}
puts ""
dict for {corner cnt} $summary {
    dict with cnt {
        puts "$corner: $cells cells; cells not classified $unclassified ([join $unclassifiedcells {, }]); walk not read $walk; time base or points not made $made;\
            with points not placed $bad ($notplaced points); every point placed $clean;\
            kit entries $kit, placed $covered; points placed $points"
    }
}
