# compare_when.tcl --
#
#	Which table of the shipped Liberty a timing table of ours is compared
#	with. The hd kit writes one timing group per related pin, sense and
#	type, as ours does. The hdll kit writes only state-dependent groups
#	(`when : "(B)"` on nand2_1's A arc, three conditions on a2bb2o_1's
#	A1_N) and splits the three-state types by edge
#	(three_state_enable_rise / _fall). Ours holds the entry-wise worst
#	over the sensitising vectors in the plain group and one conditional
#	group per vector beside it (README, Tables), so:
#	  - a group of ours with a `when` is matched to the kit's group whose
#	    `when` is the same condition (literals compared as a set, outer
#	    parentheses and spaces ignored);
#	  - our plain group is matched to the kit's plain group, or, when the
#	    kit has none for that related pin, sense and type, to the
#	    entry-wise worst (largest value) over the kit's conditional groups
#	    of that pin, sense and type: the same reduction ours made. The
#	    kit's groups must then share one grid, else nothing is matched.
#	  - a three-state type of ours (three_state_enable) is matched, for a
#	    rise table (cell_rise, rise_transition), to the kit's
#	    three_state_enable_rise group, for a fall table to _fall, when the
#	    kit has no group of the plain type.
#	The kit's values enter only the error statistics, as in compare.tcl.

namespace eval ::docap::compare {}

# docap::compare::WhenKey --
#
#	A `when` condition in a canonical form: the sorted set of its
#	literals, for a conjunction of literals; else the text without
#	spaces and outer parentheses.
#
# Arguments:
#	w	the condition text ("" for none)
#
# Results:
#	The canonical text.

proc ::docap::compare::WhenKey {w} {
    set t [string map {" " ""} $w]
    while {[string index $t 0] eq "(" && [string index $t end] eq ")"
           && [string first ( $t 1] < 0} {
        set t [string range $t 1 end-1]
    }
    if {[regexp {^!?[A-Za-z0-9_]+(&!?[A-Za-z0-9_]+)*$} $t]} {
        return [join [lsort [split $t &]] &]
    }
    return $t
}

# docap::compare::RefTable --
#
#	The kit's table a table of ours is compared with.
#
# Arguments:
#	kp	the kit's pin group
#	key	our timing key {related sense type when} (TimingKey)
#	tab	the table name (cell_rise, ..., fall_transition)
#
# Results:
#	A table group (index_1, index_2, values), the kit's own or the
#	entry-wise worst of several, or "" when the kit has none to match.

proc ::docap::compare::RefTable {kp key tab} {
    lassign $key rel sense type when
    set types [list $type]
    if {[string match three_state_* $type]} {
        lappend types ${type}_[expr {[string match *rise* $tab] ? "rise" : "fall"}]
    }
    foreach ty $types {
        set same {}; set conds {}
        foreach t [::docap::liberty::groups $kp timing] {
            lassign [TimingKey $t] r s y w
            if {$r ne $rel || $s ne $sense || $y ne $ty} continue
            set g [lindex [::docap::liberty::groups $t $tab] 0]
            if {$g eq ""} continue
            if {[WhenKey $w] eq [WhenKey $when]} { lappend same $g }
            if {$w ne ""} { lappend conds $g }
        }
        if {[llength $same]} { return [lindex $same 0] }
        if {$when eq "" && [llength $conds]} { return [WorstOf $conds] }
    }
    return ""
}

# docap::compare::WorstOf --
#
#	The entry-wise largest of tables on one grid.
#
# Arguments:
#	gs	table groups
#
# Results:
#	A table group with the first one's index_1/index_2 and the largest
#	value at each entry; "" when the grids or shapes differ.

proc ::docap::compare::WorstOf {gs} {
    set first [lindex $gs 0]
    set rows [Rows $first]
    foreach g [lrange $gs 1 end] {
        if {![SameGrid $first $g]} { return "" }
        set r2 [Rows $g]
        if {[Shape $r2] ne [Shape $rows]} { return "" }
        set rows [lmap a $rows b $r2 { lmap x $a y $b { expr {max($x, $y)} } }]
    }
    set attrs [list index_1 [::docap::liberty::attr $first index_1 {}] \
        index_2 [::docap::liberty::attr $first index_2 {}] \
        values [lmap r $rows {join $r {, }}]]
    return [dict create type [dict get $first type] name [dict get $first name] \
        attrs $attrs groups {}]
}
