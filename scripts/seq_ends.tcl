# seq_ends.tcl -- the bracket ends of sequential constraints, simulated
# (issue 24): for each cell, every constraint point (setup, hold,
# recovery, removal, non_seq; one per history) at a few grid points is
# run at the pass end of its bracket and at its fail end, two plain
# transients each (no bisection). A right stimulus passes at the pass
# end and fails at the fail end; a point that does not is what the
# characterisation would stop on ("the pass end of the bracket ...
# fails"), found here for every cell at once. A cell whose walk, time
# base or points cannot be made, or whose runs fail, is reported with
# its error and the others go on.
#
#   DOCAP_JOBS=2 tclsh scripts/seq_ends.tcl ?-corners tt_025C_1v80?
#       ?-cells sequential | -cells {dlrtp_1 dfbbn_1}? ?-points {{0 0}}?
#       ?-netlist magic? ?-lib DIR?
#   prints a markdown table (corner, cell, points, pass end fails, fail
#   end passes, the first such point or the cell's error), then one line
#   of counts per corner.

set repo [file dirname [file dirname [file normalize [info script]]]]
set o [dict create corners tt_025C_1v80 cells sequential points {{0 0}} netlist magic lib [file join $repo lib]]
# the options, then docap from -lib (scripts/seq_common.tcl)
source [file join $repo scripts seq_common.tcl]
set o [seqopts seq_ends.tcl $o $argv]


puts "| corner | cell | points | pass end fails | fail end passes | first such point, or the cell's error |"
puts "|---|---|---:|---:|---:|---|"
set summary {}
foreach corner [dict get $o corners] {
    set k [docap::kit -pdk sky130A -lib sky130_fd_sc_hd -corner $corner -netlist [dict get $o netlist]]
    set cells [dict get $o cells]
    if {$cells eq "sequential"} { set cells [seqcells $k] }
    set cnt [dict create cells [llength $cells] error 0 points 0 passfails 0 failpasses 0 clean 0]
    foreach c $cells {
        set full [docap::kit::fullname $k $c]
        set t0 [clock seconds]
        if {[catch {
            set f [docap::seq::char::Prepare $k $full]
            lassign [docap::seq::char::Points $k $full $f] pts meta
        } err]} {
            dict incr cnt error
            puts "| $corner | $c | - | - | - | [cellmsg $err] |"
            flush stdout
            continue
        }
        set ms [dict create]
        foreach m $meta { dict lappend ms [lindex $m 0] $m }
        set sel {}
        foreach pt $pts {
            set ok 0
            foreach m [dict get $ms [dict get $pt id]] {
                lassign $m id where tab ri ci
                if {[lindex $where 0] eq "in" && [lindex $where 3] ne "min_pulse_width" && [list $ri $ci] in [dict get $o points]} { set ok 1 }
            }
            if {!$ok} continue
            dict set pt kind probe
            dict set pt xs [list [dict get $pt xpass] [dict get $pt xfail]]
            lappend sel $pt
        }
        if {[catch {docap::seq::deck::run $k [dict create $full $sel] "bracket ends $c"} v]} {
            dict incr cnt error
            puts "| $corner | $c | [llength $sel] | - | - | runs: [cellmsg $v] |"
            flush stdout
            continue
        }
        set pf {}; set fp {}
        foreach pt $sel {
            lassign [dict get $v $full [dict get $pt id]] okp okf
            if {round($okp) != 1} { lappend pf [dict get $pt label] }
            if {round($okf) != 0} { lappend fp [dict get $pt label] }
        }
        dict incr cnt points [llength $sel]
        dict incr cnt passfails [llength $pf]
        dict incr cnt failpasses [llength $fp]
        if {![llength $pf] && ![llength $fp]} { dict incr cnt clean }
        set first [expr {[llength $pf] ? "pass end fails: [lindex $pf 0]" : ([llength $fp] ? "fail end passes: [lindex $fp 0]" : "")}]
        puts "| $corner | $c | [llength $sel] | [llength $pf] | [llength $fp] | [cellmsg $first] |"
        flush stdout
        foreach l $pf { puts stderr "  $c at $corner: pass end fails: $l" }
        foreach l $fp { puts stderr "  $c at $corner: fail end passes: $l" }
        puts stderr "  $c at $corner: [llength $sel] points, [expr {[clock seconds] - $t0}] s"
    }
    lappend summary $corner $cnt
}
puts ""
dict for {corner cnt} $summary {
    dict with cnt {
        puts "$corner: $cells cells; not run (walk, time base, points or runs) $error;\
            points $points; pass end fails $passfails; fail end passes $failpasses; cells with both ends right $clean"
    }
}
