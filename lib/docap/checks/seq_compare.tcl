# seq_compare.tcl --
#
#	Our sequential cells against the kit's shipped tables (read as the
#	reference only), one class per arc kind: clock-to-output delay and
#	transition, latch data-to-output, clear/preset, setup, hold,
#	recovery, removal and min_pulse_width. Delays in % of the kit's
#	value; constraints, which cross zero, in absolute ps as well.

namespace eval ::docap::seq::compare {
    namespace export pairs summary report
}

# docap::seq::compare::Class --
#
#	The class of a table from its timing group.

proc ::docap::seq::compare::Class {type tab} {
    switch -glob -- $type {
        rising_edge - falling_edge { set c clk2q }
        setup_* { return setup }
        hold_* { return hold }
        recovery_* { return recovery }
        removal_* { return removal }
        min_pulse_width { return min_pulse_width }
        clear - preset { set c async }
        combinational { set c data2q }
        default { return "" }
    }
    return [expr {[string match *transition $tab] ? "${c}_transition" : $c}]
}

# docap::seq::compare::Groups --
#
#	Tables of a cell group: key {pin related type table} -> {index_1
#	index_2 values}; conditional groups are skipped.

proc ::docap::seq::compare::Groups {c} {
    set out [dict create]
    foreach p [::docap::liberty::groups $c pin] {
        set pn [lindex [dict get $p name] 0]
        foreach t [::docap::liberty::groups $p timing] {
            if {[::docap::liberty::attr $t when ""] ne ""} continue
            set ty [::docap::liberty::attr $t timing_type combinational]
            set rel [::docap::liberty::attr $t related_pin]
            foreach tab {cell_rise cell_fall rise_transition fall_transition rise_constraint fall_constraint} {
                foreach g [::docap::liberty::groups $t $tab] {
                    set v [::docap::liberty::numbers [::docap::liberty::attr $g values]]
                    set i1 [::docap::liberty::numbers [::docap::liberty::attr $g index_1 ""]]
                    set i2 [::docap::liberty::attr $g index_2 ""]
                    if {$i2 ne ""} { set i2 [::docap::liberty::numbers $i2] } else { set v [list $v] }
                    dict set out [list $pn $rel $ty $tab] [list $i1 $i2 $v]
                }
            }
        }
    }
    return $out
}

# docap::seq::compare::pairs --
#
#	Value pairs of our library against the kit's, cell by cell.
#
# Arguments:
#	kitlib	the kit's Liberty
#	ourlib	our Liberty
#	cells	full cell names
#
# Results:
#	A list of dicts: class cell pin related type table i j ours kit
#	(library time units). A table of ours whose grid differs from the
#	kit's is an error naming it; a kit table we lack is listed in the
#	namespace variable missing.

proc ::docap::seq::compare::pairs {kitlib ourlib cells} {
    variable missing {}
    set out {}
    foreach cell $cells {
        set k [Groups [::docap::liberty::cellblock $kitlib $cell]]
        set o [Groups [::docap::liberty::cellblock $ourlib $cell]]
        dict for {key kv} $k {
            lassign $key pin rel type tab
            set cls [Class $type $tab]
            if {$cls eq ""} continue
            if {![dict exists $o $key]} {
                # an arc of the kit's we do not make: listed, not compared
                lappend missing "[regsub {^[^_]*_[^_]*_[^_]*_[^_]*__} $cell {}] $pin/$rel $type $tab"
                continue
            }
            lassign $kv ki1 ki2 kval
            lassign [dict get $o $key] oi1 oi2 oval
            if {$ki1 ne $oi1 || $ki2 ne $oi2} {
                return -code error "docap: $cell $pin/$rel $type $tab: our grid ($oi1 / $oi2) is not the kit's ($ki1 / $ki2)"
            }
            set i 0
            foreach kr $kval orow $oval {
                set j 0
                foreach a $orow b $kr {
                    lappend out [dict create class $cls cell $cell pin $pin related $rel type $type table $tab i $i j $j ours $a kit $b]
                    incr j
                }
                incr i
            }
        }
    }
    return $out
}

# docap::seq::compare::summary --
#
#	Error statistics per class (and per cell).
#
# Arguments:
#	pairs	the result of pairs
#	ts	the library time unit in seconds
#	by	class, or cell (class and cell)
#
# Results:
#	dict key -> {n median_pct worst_pct median_ps worst_ps worst_at
#	signed_median_pct signed_median_ps}: per cent of the kit's
#	magnitude, absolute in ps; signed: ours minus the kit's.

proc ::docap::seq::compare::summary {pairs ts {by class}} {
    set acc [dict create]
    foreach p $pairs {
        set key [dict get $p class]
        if {$by eq "cell"} { set key [list [dict get $p class] [dict get $p cell]] }
        dict lappend acc $key $p
    }
    set out [dict create]
    dict for {key ps} $acc {
        set pct {}; set abs {}; set worst ""; set wv -1; set sps {}; set spct {}
        foreach p $ps {
            set a [dict get $p ours]; set b [dict get $p kit]
            set d [expr {abs($a - $b) * $ts / 1e-12}]
            lappend abs $d
            lappend sps [expr {($a - $b) * $ts / 1e-12}]
            if {abs($b) > 0} {
                lappend pct [expr {100.0 * abs($a - $b) / abs($b)}]
                lappend spct [expr {100.0 * ($a - $b) / abs($b)}]
            }
            if {$d > $wv} { set wv $d; set worst $p }
        }
        dict set out $key [dict create n [llength $ps] median_pct [Median $pct] worst_pct [tcl::mathfunc::max {*}$pct] \
            median_ps [Median $abs] worst_ps $wv worst_at [dict remove $worst class] \
            signed_median_ps [Median $sps] signed_median_pct [Median $spct]]
    }
    return $out
}

proc ::docap::seq::compare::Median {l} {
    set l [lsort -real $l]
    set n [llength $l]
    if {!$n} { return 0 }
    if {$n % 2} { return [lindex $l [expr {$n / 2}]] }
    return [expr {([lindex $l [expr {$n/2 - 1}]] + [lindex $l [expr {$n/2}]]) / 2.0}]
}

# docap::seq::compare::report --
#
#	Markdown tables: per class, and per class and cell.
#
# Arguments:
#	pairs	the result of pairs
#	ts	library time unit (s)
#
# Results:
#	Markdown text.

proc ::docap::seq::compare::report {pairs ts} {
    set L {}
    lappend L "| class | points | median abs error | worst abs error | median % | worst % | signed median | worst at |" "|---|---:|---:|---:|---:|---:|---:|---|"
    dict for {cls s} [summary $pairs $ts class] {
        set w [dict get $s worst_at]
        lappend L [format "| %s | %d | %.1f ps | %.1f ps | %.1f %% | %.1f %% | %+.1f ps (%+.1f %%) | %s %s/%s %s %s \[%d,%d\]: ours %.4f, kit %.4f |" $cls [dict get $s n] \
            [dict get $s median_ps] [dict get $s worst_ps] [dict get $s median_pct] [dict get $s worst_pct] \
            [dict get $s signed_median_ps] [dict get $s signed_median_pct] \
            [regsub {^sky130_fd_sc_hd__} [dict get $w cell] ""] [dict get $w pin] [dict get $w related] [dict get $w type] [dict get $w table] \
            [dict get $w i] [dict get $w j] [dict get $w ours] [dict get $w kit]]
    }
    lappend L "" "| class | cell | points | median abs | worst abs | median % | signed median |" "|---|---|---:|---:|---:|---:|---:|"
    foreach {key s} [lsort -stride 2 -index 0 [summary $pairs $ts cell]] {
        lassign $key cls cell
        lappend L [format "| %s | %s | %d | %.1f ps | %.1f ps | %.1f %% | %+.1f ps |" $cls [regsub {^sky130_fd_sc_hd__} $cell ""] \
            [dict get $s n] [dict get $s median_ps] [dict get $s worst_ps] [dict get $s median_pct] [dict get $s signed_median_ps]]
    }
    return [join $L \n]
}
