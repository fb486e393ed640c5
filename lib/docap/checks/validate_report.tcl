# validate_report.tcl --
#
#	The Markdown report of the validation (templates/validate_report.md).

# docap::validate::report --
#
#	Markdown report of an unseen result and fault rows.
#
# Arguments:
#	u	result of unseen
#	rows	result of faults (may be empty)
#	command	the command line that reproduces it
#	prefix	the id prefix of the figures (see figures), for the GAPS.md
#		column
#
# Results:
#	The Markdown text (templates/validate_report.md filled).

proc ::docap::validate::report {u rows command {prefix unseen/kit}} {
    set bytype [dict create]
    foreach a [dict get $u arcs] {
        set ty "[dict get $a timing_type] [dict get $a timing_sense]"
        foreach kind {delay transition} {
            set e [dict get $a $kind error]
            if {![dict exists $bytype $ty $kind] || $e > [dict get $bytype $ty $kind error]} {
                dict set bytype $ty $kind [dict merge [dict get $a $kind] [dict create arc [dict get $a arc]]]
            }
        }
        dict set bytype $ty n [expr {[dict exists $bytype $ty n] ? [dict get $bytype $ty n] + 1 : 1}]
    }
    set T {}
    lappend T "| arc type | arcs | worst delay error | at | worst transition error | at |" \
        "|---|---|---|---|---|---|"
    dict for {ty d} $bytype {
        set cells {}
        foreach kind {delay transition} {
            set w [dict get $d $kind]
            if {[dict get $w error] < 0} {
                # no such table (three_state_disable: no transitions)
                lappend cells - -
                continue
            }
            lappend cells [Pct [dict get $w error]] [format "%s %s, slew %s, load %s" [dict get $w arc] \
                [dict get $w table] [::docap::util::fmt [dict get $w slew] 4] [::docap::util::fmt [dict get $w load] 4]]
        }
        lappend T "| $ty | [dict get $d n] | [join $cells { | }] |"
    }
    # per arc, with the figure's standing in GAPS.md
    set status [dict create]
    foreach f [figures $u $prefix] {
        dict set status [dict get $f id] [expr {[dict get $f met] ? "met" :
            ([::docap::gaps::has [dict get $f id]] ? "not met, listed" : "**not met, not listed**")}]
    }
    set A {}
    lappend A "| arc | table size | values | delay worst | above | transition worst | above | GAPS.md |" \
        "|---|---|---|---|---|---|---|---|"
    foreach a [dict get $u arcs] {
        set cells {}; set st {}
        foreach kind {delay transition} {
            set w [dict get $a $kind]
            if {[dict get $w n] == 0} { lappend cells - -; continue }
            lappend cells [Pct [dict get $w error]] "[dict get $w above] of [dict get $w n]"
            set id "$prefix/[string map {{ } /} [dict get $a arc]]/$kind"
            lappend st "$kind [dict get $status $id]"
        }
        lappend A "| [dict get $a arc] | [dict get $a size] | [dict get $a points] | [join $cells { | }] | [join $st {; }] |"
    }
    set X {}
    if {[llength [dict get $u failures]]} {
        lappend X "| arc | table | slew | load | table value | simulated | error | abs error | refined cell (diagnostic) |" \
            "|---|---|---|---|---|---|---|---|---|"
        foreach f [dict get $u failures] {
            set r [expr {[dict exists $f refined] ? [Pct [dict get $f refined]] : "-"}]
            lappend X "| [dict get $f arc] | [dict get $f table] | [::docap::util::fmt [dict get $f slew] 4] | [::docap::util::fmt [dict get $f load] 4] | [::docap::util::fmt [dict get $f lib] 5] | [::docap::util::fmt [dict get $f sim] 5] | [Pct [dict get $f error]] | [::docap::util::fmt [dict get $f abs] 3] | $r |"
        }
    } else {
        lappend X "(none)"
    }
    set F [lmap r $rows {string cat "    " [line $r]}]
    set nc 0
    foreach r $rows { incr nc [dict get $r caught] }
    set nf [llength [dict get $u failures]]
    return [::docap::deck::fill_file validate_report.md [dict create \
        COMMAND $command GATE [Pct [dict get $u gate]] \
        VERDICT [expr {[dict get $u pass] ? "pass" : "FAIL, $nf values above the gate"}] \
        WORST_DELAY [Pct [dict get $u worst delay error]] \
        WORST_TRANSITION [Pct [dict get $u worst transition error]] \
        BYTYPE [join $T \n] BYARC [join $A \n] FAILURES [join $X \n] \
        NPOINTS [llength [dict get $u points]] \
        FAULTS [join $F \n] CAUGHT "$nc of [llength $rows]"]]
}

# docap::validate::gridsummary --
#
#	Markdown table of unseen results on several grids side by side: per
#	arc type and per arc, the worst delay and transition error on each
#	grid and the table sizes.
#
# Arguments:
#	results	dict grid -> dict u (an unseen result)
#	command	the command line that reproduces it
#
# Results:
#	The Markdown text.

proc ::docap::validate::gridsummary {results command} {
    set grids [dict keys $results]
    set L [list "# Unseen points on each grid" "" \
        "Worst |error| of the bilinear lookup against fresh ngspice runs at the midpoints of every interval of each grid and 3 random points per arc (gate 5 % on every value); sizes are index_1 x index_2 of each arc's tables." "" \
        "Reproduce:" "" "    $command" ""]
    # per arc type
    set hdr "| arc type | arcs |"; set rule "|---|---:|"
    foreach g $grids { append hdr " $g delay | $g transition |"; append rule "---:|---:|" }
    lappend L "## Per arc type" "" $hdr $rule
    set types {}
    foreach a [dict get $results [lindex $grids 0] u arcs] {
        set ty "[dict get $a timing_type] [dict get $a timing_sense]"
        if {$ty ni $types} { lappend types $ty }
    }
    foreach ty $types {
        set n 0
        set cells {}
        foreach g $grids {
            set n 0
            foreach kind {delay transition} {
                set w -1
                foreach a [dict get $results $g u arcs] {
                    if {"[dict get $a timing_type] [dict get $a timing_sense]" ne $ty} continue
                    if {$kind eq "delay"} { incr n }
                    set w [expr {max($w, [dict get $a $kind error])}]
                }
                lappend cells [expr {$w < 0 ? "-" : [Pct $w]}]
            }
        }
        lappend L "| $ty | $n | [join $cells { | }] |"
    }
    # per arc
    set hdr "| arc |"; set rule "|---|"
    foreach g $grids { append hdr " $g size | $g delay | $g transition |"; append rule "---|---:|---:|" }
    lappend L "" "## Per arc" "" $hdr $rule
    set arcs [lmap a [dict get $results [lindex $grids 0] u arcs] {dict get $a arc}]
    foreach name $arcs {
        set cells {}
        foreach g $grids {
            set a [lsearch -inline -index 1 [lmap x [dict get $results $g u arcs] {list $x [dict get $x arc]}] $name]
            set a [lindex $a 0]
            lappend cells [dict get $a size]
            foreach kind {delay transition} {
                set e [dict get $a $kind error]
                lappend cells [expr {$e < 0 ? "-" : [Pct $e]}]
            }
        }
        lappend L "| $name | [join $cells { | }] |"
    }
    lappend L ""
    return [join $L \n]
}
