# power_limits.tcl --
#
#	Design-rule limits from our own tables: max_transition on every pin
#	is the header's default_max_transition; max_capacitance of an output
#	is the load at which our own output transition, the worst over the
#	output's arcs (three-state disable excepted: it has no transition of
#	its own), their sensitising vectors and the input slews of the grid
#	up to max_transition, reaches max_transition. It is found by linear
#	interpolation in load between the grid's loads, and confirmed by a
#	fresh run of that arc at that load and slew. An output whose
#	transition stays below max_transition over the whole grid gets the
#	grid's last load (our tables say nothing beyond it).

namespace eval ::docap::power::limits {
    namespace export fromtables confirm attach
}

# docap::power::limits::fromtables --
#
#	The load at which a set of transition tables first reaches a bound.
#
# Arguments:
#	timings	list of timing dicts (related_pin timing_type timing_sense
#		index_1 index_2 tables)
#	mt	the bound (library time units)
#
# Results:
#	dict: load, reached (1 if a table reaches mt within the grid), ti
#	(index of the timing), table (rise_transition or fall_transition),
#	slew (the row's input slew).

proc ::docap::power::limits::fromtables {timings mt} {
    set best ""
    set ti 0
    foreach t $timings {
        if {[dict get $t timing_type] eq "three_state_disable"} { incr ti; continue }
        set loads [dict get $t index_2]
        foreach tab {rise_transition fall_transition} {
            if {![dict exists $t tables $tab]} continue
            foreach s [dict get $t index_1] row [dict get $t tables $tab] {
                if {$s > $mt * (1 + 1e-9)} continue
                set L ""
                for {set i 1} {$i < [llength $loads]} {incr i} {
                    set t0 [lindex $row [expr {$i-1}]]; set t1 [lindex $row $i]
                    if {$t1 >= $mt} {
                        set c0 [lindex $loads [expr {$i-1}]]; set c1 [lindex $loads $i]
                        if {$t0 >= $mt} { set L $c0 } else {
                            set L [expr {$c0 + ($mt - $t0) * ($c1 - $c0) / ($t1 - $t0)}]
                        }
                        break
                    }
                }
                set reached [expr {$L ne ""}]
                if {!$reached} { set L [lindex $loads end] }
                if {$best eq "" || $L < [dict get $best load]} {
                    set best [dict create load $L reached $reached ti $ti table $tab slew $s]
                }
            }
        }
        incr ti
    }
    if {$best eq ""} {
        return -code error "docap::power::limits: no transition table to take max_capacitance from"
    }
    return $best
}

# docap::power::limits::attach --
#
#	max_capacitance of every output of a characterisation, from its
#	tables, each confirmed by one fresh run (all in one pool round).
#
# Arguments:
#	kit	kit dict
#	res	characterisation dict (outputs with timings)
#
# Results:
#	The dict with max_capacitance and maxcap (fromtables's dict plus
#	measured: the fresh run's transition, err: its relative distance
#	from max_transition) on each output that has timings.

proc ::docap::power::limits::attach {kit res} {
    set mt [dict get $kit default_max_transition]
    set jobs {}; set refs {}
    dict for {cell d} $res {
        dict for {o od} [dict get $d outputs] {
            if {![llength [dict get $od timings]]} continue
            set f [fromtables [dict get $od timings] $mt]
            set t [lindex [dict get $od timings] [dict get $f ti]]
            # the arc of that timing group, for a fresh run
            set arc ""
            foreach a [::docap::arcs::arcs $kit $cell] {
                if {[dict get $a pin] eq $o && [dict get $a related_pin] eq [dict get $t related_pin]
                    && [dict get $a timing_type] eq [dict get $t timing_type]
                    && [dict get $a timing_sense] eq [dict get $t timing_sense]} { set arc $a; break }
            }
            if {$arc eq ""} {
                return -code error "docap::power::limits: no arc of $cell for $o from [dict get $t related_pin]"
            }
            lappend jobs [dict create cell $cell arc $arc slews [list [dict get $f slew]] loads [list [dict get $f load]]]
            lappend refs [list $cell $o $f]
        }
    }
    set tabs [confirm $kit $jobs]
    foreach r $refs tb $tabs {
        lassign $r cell o f
        set tab [dict get $f table]
        set m ""
        dict for {vi vt} $tb {
            if {![dict exists $vt $tab]} continue
            set x [lindex [dict get $vt $tab] 0 0]
            if {$m eq "" || $x > $m} { set m $x }
        }
        dict set f measured $m
        dict set f err [expr {($m - $mt) / $mt}]
        dict set res $cell outputs $o max_capacitance [dict get $f load]
        dict set res $cell outputs $o maxcap $f
    }
    return $res
}

# docap::power::limits::confirm --
#
#	Fresh delay runs of arcs at single points.
#
# Arguments:
#	kit	kit dict
#	jobs	jobs of docap::measure::arctables (one slew, one load each)
#
# Results:
#	arctables's result.

proc ::docap::power::limits::confirm {kit jobs} {
    if {![llength $jobs]} { return {} }
    return [::docap::measure::arctables $kit $jobs]
}
