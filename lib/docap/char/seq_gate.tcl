# seq_gate.tcl --
#
#	The setup and hold points of a clock gate's enable pins, one per
#	history (seq_cons.tcl builds the other constraints; the criteria are
#	seq_char.tcl's, the time base seq_time.tcl's).

namespace eval ::docap::seq::char {}

# docap::seq::char::GateCons --
#
#	The setup or hold points of a clock gate's enable p, one per
#	history: the latch is open while the clock is low and closes at its
#	rise, the output low before. p's old level is the one before its
#	measured edge, its new level the one after; the histories are the
#	level p had first (old or new) by whether a clock pulse closed the
#	latch holding that level (the output passes the pulse where the
#	level is 1):
#
#	- held: p at its old level from the operating point, the clock low
#	  (the latch open) since;
#	- clocked: the same, then the clock pulse;
#	- set: p at its new level from the operating point, set to the old
#	  level at 0.2 ns, the clock low;
#	- clocked_new: p at its new level, the clock pulse, p set to the old
#	  level while the latch is closed, the latch opened again.
#
#	The pulse is clocked x tq wide (seq_time.tcl). The measured edges
#	come gap x tq after the last edge of the history, but clocked x tq
#	after set's: with the enable rising, sdlclkp_1's GATE setup at
#	0.01/0.01 ns (plain netlist, tt, independent deck
#	tests/setup_check.tcl) from set is 73.2, 85.4, 87.1 and 87.1 ps with
#	the old level set 0.18, 0.33, 0.83 and 2.33 ns before the constrained
#	edge (held: 85.4 ps; clocked_new 86.8 ps with the latch opened
#	0.48 ns before it, 87.1 ps with 0.63 ns or more).
#
#	Before, the one history was p at 0 from the operating point, set to
#	its old level at 0.2 ns and gap x tq before the measured edges, the
#	latch never clocked. Measured on sdlclkp_1 (enable falling, the
#	same deck): the latch's clocked feedback stack node (a_382_413,
#	between the pull-up gated by the inverted clock and the one gated by
#	the latch's output) floats while the latch is open. Left at the
#	supply by the old state and lifted above it by coupling when the
#	enable rises (2.15 V), it helps the latch take the new value at the
#	clock's rise; after a clock phase with the latch holding 1 it sits
#	near 1.1 V, and 1 is kept longer: SCE's setup at 0.01/0.01 ns is
#	116.3 ps from set, 122.0 ps from clocked, and at the 116.1 ps docap
#	wrote the clock's pulse passed in full. The input NOR's stack node
#	(a_109_369) starts lower the longer the enable was high (0.92 V
#	0.2 ns after its rise, 0.73 V after 3.7 ns, 0.45 V from the
#	operating point): held 121.0 ps.
#
# Arguments:
#	kit	kit dict
#	f	the cell's function (Prepare)
#	how	setup or hold
#	p	the enable pin
#	d	its level after its edge (1: rise_constraint)
#	sc sd	related (clock) and constrained slews (library units)
#
# Results:
#	A list of partial point dicts, one per history (as Constraints');
#	the glitch points carry tmax (docap::seq::deck::tmaxglitch).

proc ::docap::seq::char::GateCons {kit f how p d sc sd} {
    set clk [dict get $f clock]
    set nd [expr {1 - $d}]
    set gap [T $f gap]
    set w [T $f clocked]
    set wps [format %.0f [expr {$w / 1e-12}]]
    lassign [Bracket $kit $f $how $sc $sd] xpass xfail
    set out {}
    foreach h {held clocked set clocked_new} {
        set idle [dict get $f idle]
        dict set idle $p [expr {$h in {held clocked} ? $nd : $d}]
        set s [Sc $idle]
        set t0 0.2e-9
        switch -- $h {
            held { set ready [expr {$t0 + $gap}] }
            set {
                Set s $p $t0 $nd
                set ready [expr {$t0 + $w}]
            }
            default {
                Set s $clk $t0 1
                if {$h eq "clocked_new"} { Set s $p [expr {$t0 + 0.5 * $w}] $nd }
                Set s $clk [expr {$t0 + $w}] 0
                set ready [expr {$t0 + $w + $gap}]
            }
        }
        set hist [dict get {
            held "history %1$s=%2$d from the start, %3$s low since"
            clocked "history %1$s=%2$d from the start, a %3$s pulse %5$s ps holding it"
            set "history %1$s=%4$d from the start, %1$s=%2$d at 0.2 ns, %3$s low"
            clocked_new "history %1$s=%4$d from the start, a %3$s pulse %5$s ps holding it, %1$s=%2$d while it is high"
        } $h]
        set hist [format $hist $p $nd $clk $d $wps]
        set tc [Place $kit $how $sc $sd $xpass $xfail $ready]
        if {$how eq "setup"} {
            Set s $p $tc $d $sd -1
            set keep [expr {$d == 0}]
        } else {
            Set s $p $tc $d $sd 1
            set keep [expr {$nd == 0}]
        }
        Set s $clk $tc 1 $sc
        set pt [dict create history $hist]
        if {$keep} {
            dict set pt crit glitch; dict set pt level 0; dict set pt from $ready
            dict set pt tmax $::docap::seq::deck::tmaxglitch
        } else {
            dict set pt crit delay; dict set pt final 1; dict set pt oedge rise
        }
        dict set pt tref [list $tc 0]
        lappend out [Finish $pt $s $kit $f $how $sc $sd $xpass $xfail $tc]
    }
    return $out
}
