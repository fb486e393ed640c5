# seq_hist.tcl --
#
#	A few table entries of a sequential cell as docap::seq::char::cells
#	makes them (the same points, the same worst over histories), each
#	with every history's own value: for tests and reports that need two
#	or three grid points of one arc, not the whole cell.

namespace eval ::docap::seq::char {}

# docap::seq::char::entries --
#
#	Run the points of selected table entries.
#
# Arguments:
#	kit	kit dict
#	cell	full cell name (sequential)
#	sel	dict: type (timing_type), pin (a constraint's constrained
#		pin, an output arc's related pin), table (rise_constraint,
#		fall_constraint; rise or fall for an output arc's edge), and
#		points (a list of {i j} grid indices)
#
# Results:
#	A list of dicts: where (Points' meta: {in pin related type ""} or
#	{out out related type sense}), table, i, j, value (the worst over
#	the histories, library units: the constraint, or for an output arc
#	{delay transition}), histories (a list of {history value}). An
#	error when the selection matches no point.

proc ::docap::seq::char::entries {kit cell sel} {
    set ts [dict get $kit time_scale]
    set derate [dict get $kit slew_derate_from_library]
    set f [Prepare $kit $cell]
    lassign [Points $kit $cell $f] pts meta
    # a point may fill two entries (a non_seq pair, seq_nonseq.tcl): meta
    # is matched to its point by id, not by position
    set byid [dict create]
    foreach pt $pts { dict set byid [dict get $pt id] $pt }
    set keep {}; set kmeta {}; set ids [dict create]
    foreach m $meta {
        lassign $m id where tab ri ci
        set pin [expr {[lindex $where 0] eq "in" ? [lindex $where 1] : [lindex $where 2]}]
        if {[dict get $sel type] ne [lindex $where 3] || [dict get $sel pin] ne $pin || [dict get $sel table] ne $tab} continue
        if {[list $ri $ci] ni [dict get $sel points]} continue
        if {![dict exists $ids $id]} { lappend keep [dict get $byid $id]; dict set ids $id 1 }
        lappend kmeta $m
    }
    set short [regsub "^[dict get $kit lib]__" $cell ""]
    if {![llength $keep]} {
        return -code error "docap: $short has no point of [dict get $sel pin] [dict get $sel type] [dict get $sel table] at [dict get $sel points]"
    }
    set v [dict get [::docap::seq::deck::run $kit [dict create $cell $keep] "entries $short [dict get $sel pin] [dict get $sel type]"] $cell]
    set res [dict create]
    foreach m $kmeta {
        lassign $m id where tab ri ci
        set pt [dict get $byid $id]
        set val [dict get $v $id]
        if {[lindex $where 0] eq "out"} {
            set x [list [expr {[lindex $val 0] / $ts}] [expr {[lindex $val 1] / $ts / $derate}]]
        } else {
            set x [expr {[lindex $val 0] / $ts}]
        }
        set key [list $ri $ci]
        if {![dict exists $res $key]} {
            dict set res $key [dict create where $where table $tab i $ri j $ci value $x histories {}]
        }
        set e [dict get $res $key]
        set w [dict get $e value]
        if {[lindex $where 0] eq "out"} {
            set w [list [expr {max([lindex $w 0], [lindex $x 0])}] [expr {max([lindex $w 1], [lindex $x 1])}]]
        } else {
            set w [expr {max($w, $x)}]
        }
        dict set e value $w
        dict lappend e histories [list [dict get $pt history] $x]
        dict set res $key $e
    }
    return [dict values $res]
}

# docap::seq::char::probeentries --
#
#	Probe constraint entries (as entries gives them, or with values of
#	another origin) by fresh runs at value +- delta from every history
#	(probe, ProbeRun).
#
# Arguments:
#	kit	kit dict
#	cell	full cell name
#	ents	a list of dicts: where ({in pin related type ""}), table, i,
#		j, value (library units)
#	delta	the margin (s)
#
# Results:
#	As probe.

proc ::docap::seq::char::probeentries {kit cell ents delta} {
    set specs {}
    foreach e $ents {
        lassign [dict get $e where] side pin rel type
        if {$side ne "in"} { return -code error "docap: probeentries: [dict get $e where] is not a constraint" }
        lassign [CGrid $kit $cell $pin $rel $type] i1 i2
        set i [dict get $e i]; set j [dict get $e j]
        lappend specs [dict create cell $cell pin $pin related $rel type $type table [dict get $e table] \
            i $i j $j sc [lindex $i1 $i] sd [lindex $i2 $j] value [dict get $e value]]
    }
    return [ProbeRun $kit $specs $delta]
}
