# validate_report.tcl --
#
#	The Markdown report of the validation (templates/validate_report.md).

# docap::validate::report --
#
#	Markdown report of an unseen result and fault rows.
#
# Arguments:
#	u	result of unseen
#	rows	result of faults
#	command	the command line that reproduces it
#
# Results:
#	The Markdown text (templates/validate_report.md filled).

proc ::docap::validate::report {u rows command} {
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
    set A {}
    lappend A "| arc | points | delay | transition |" "|---|---|---|---|"
    foreach a [dict get $u arcs] {
        lappend A "| [dict get $a arc] | [dict get $a points] | [join [lmap kind {delay transition} {
            expr {[dict get $a $kind error] < 0 ? "-" : [Pct [dict get $a $kind error]]}}] { | }] |"
    }
    set X {}
    if {[llength [dict get $u failures]]} {
        lappend X "| arc | table | slew | load | table value | simulated | error | abs error | time step | refined cell | reason |" \
            "|---|---|---|---|---|---|---|---|---|---|---|"
        foreach f [dict get $u failures] {
            set r [expr {[dict exists $f refined] ? [Pct [dict get $f refined]] : "-"}]
            set why [dict get {grid "grid too coarse" step "below the time step" "" "UNEXPLAINED"} [dict get $f reason]]
            lappend X "| [dict get $f arc] | [dict get $f table] | [::docap::util::fmt [dict get $f slew] 4] | [::docap::util::fmt [dict get $f load] 4] | [::docap::util::fmt [dict get $f lib] 5] | [::docap::util::fmt [dict get $f sim] 5] | [Pct [dict get $f error]] | [::docap::util::fmt [dict get $f abs] 3] | [::docap::util::fmt [dict get $f tstep] 3] | $r | $why |"
        }
    } else {
        lappend X "(none)"
    }
    set F [lmap r $rows {string cat "    " [line $r]}]
    set nc 0
    foreach r $rows { incr nc [dict get $r caught] }
    return [::docap::deck::fill_file validate_report.md [dict create \
        COMMAND $command GATE [Pct [dict get $u gate]] \
        VERDICT [expr {[dict get $u pass] ? "pass" : ([dict get $u explained] ? "above the gate only where the grid is too coarse or a delay's error is below the time step" : "FAIL")}] \
        WORST_DELAY [Pct [dict get $u worst delay error]] \
        WORST_TRANSITION [Pct [dict get $u worst transition error]] \
        BYTYPE [join $T \n] BYARC [join $A \n] FAILURES [join $X \n] \
        NPOINTS [llength [dict get $u points]] \
        FAULTS [join $F \n] CAUGHT "$nc of [llength $rows]"]]
}
