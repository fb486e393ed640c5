# seq_cons.tcl --
#
#	The stimulus of one constraint point of a sequential cell (see
#	seq_char.tcl for the criteria): setup, hold, recovery, removal and
#	min_pulse_width, for flip-flops, latches and the clock gate. Each
#	returns the point's pins, reference time, end time and criterion;
#	the moving edge's time is base + coef * x (x the skew bisected).

namespace eval ::docap::seq::char {}

# docap::seq::char::Constraint --
#
# Arguments:
#	kit	kit dict
#	f	the cell's function (Prepare)
#	how	setup, hold, recovery or removal
#	p	the constrained pin
#	d	its level after its edge (1: rise_constraint)
#	sc sd	related (clock) and constrained slews (library units)
#	x	the async spec {pin active-level value} (recovery, removal)
#
# Results:
#	A partial point dict: pins tref tend crit and oedge final (delay
#	criterion) or level from (glitch criterion).

proc ::docap::seq::char::Constraint {kit f how p d sc sd x} {
    variable brackets
    variable settle
    lassign [dict get $brackets $how] xpass xfail
    set kind [dict get $f kind]
    set clk [dict get $f clock]
    set on [dict get $f on]
    set o1 [lindex [dict get $f outputs] 0]
    set s [Sc [dict get $f idle]]
    set dc [::docap::seq::deck::Dur $kit $sc]
    set dd [::docap::seq::deck::Dur $kit $sd]
    set pt [dict create]
    set nd [expr {1 - $d}]
    if {$kind eq "clock_gate"} {
        # the latch closes at the clock's rise; the output is low before
        Set s $p 0.2e-9 [expr {$how eq "setup" ? $nd : $nd}]
        set t 0.5e-9
        if {$how eq "setup"} {
            set tc [expr {$t + $xpass + $dd}]
            Set s $p $tc $d $sd -1
            set keep [expr {$d == 0}]
            set q1 $d
        } else {
            set tc [expr {$t - $xfail + $dd}]
            Set s $p $tc $d $sd 1
            set keep [expr {$nd == 0}]
            set q1 $nd
        }
        Set s $clk $tc 1 $sc
        if {$keep} {
            dict set pt crit glitch; dict set pt level 0; dict set pt from 0.4e-9
        } else {
            dict set pt crit delay; dict set pt final 1; dict set pt oedge rise
        }
        dict set pt tref [list $tc 0]
    } elseif {$how in {setup hold}} {
        # a vector where p decides the next state; the state before the
        # edge differs from what must be captured (held, for a latch's
        # hold)
        set cap [expr {$how eq "setup" ? $d : $nd}]
        if {$kind eq "latch"} {
            set a [Vec $f "\[{*}\$ev {$p 1}\] != \[{*}\$ev {$p 0}\] && \[dict get \$a IQ\] == \[{*}\$ev {$p $nd}\]" "sensitising $p"]
        } elseif {[catch {Vec $f "\[{*}\$ev {$p 1}\] != \[{*}\$ev {$p 0}\] && \[dict get \$a IQ\] != \[{*}\$ev {$p $cap}\]" "sensitising $p"} a]} {
            # no vector where the captured value moves the output (an
            # enable falling keeps IQ): the output must stay, and a
            # violation moves it (glitch criterion)
            set a [Vec $f "\[{*}\$ev {$p 1}\] != \[{*}\$ev {$p 0}\] && \[dict get \$a IQ\] == \[{*}\$ev {$p $cap}\]" "sensitising $p"]
            set stay 1
        }
        set q0 [dict get $a IQ]
        set q1 [EvalWith [expr {$kind eq "ff" ? [dict get $f next_state] : [dict get $f data_in]}] $a [list $p $cap]]
        set t [Load s $f $q0 0.2e-9]
        foreach o [dict get $f others] { Set s $o $t [expr {$o eq $p ? $nd : [dict get $a $o]}] }
        if {$kind eq "latch"} {
            # open, then the closing edge is the related one
            Set s $clk [expr {$t + 0.1e-9}] $on
            set t [expr {$t + 0.3e-9}]
            set edge [expr {1 - $on}]
        } else {
            set edge $on
        }
        if {$how eq "setup"} {
            set tc [expr {$t + 0.3e-9 + $xpass + $dd}]
            Set s $p $tc $d $sd -1
        } else {
            set tc [expr {$t + 0.3e-9 - $xfail + $dd}]
            Set s $p $tc $d $sd 1
        }
        Set s $clk $tc $edge $sc
        if {($kind eq "latch" && $how eq "hold") || [info exists stay]} {
            dict set pt crit glitch; dict set pt level [OutLevel $f $o1 $q1]; dict set pt from $t
            dict set pt tref [list $tc 0]
        } else {
            dict set pt crit delay
            dict set pt final [OutLevel $f $o1 $q1]
            dict set pt oedge [expr {[OutLevel $f $o1 $q1] ? "rise" : "fall"}]
            # a latch's setup: the delay from the data edge
            dict set pt tref [expr {$kind eq "latch" ? [list $tc -1] : [list $tc 0]}]
        }
    } else {
        # recovery/removal: the async pin active from the start, released
        # before (recovery) or after (removal) the clock edge
        lassign $x ap al av
        dict set s $ap [list $al {} $al]
        set a [Vec $f "\[dict get \$a IQ\] == $av && \[{*}\$ev {}\] != $av" "that captures [expr {1 - $av}]"]
        foreach o [dict get $f others] { Set s $o 0.2e-9 [dict get $a $o] }
        set t 0.5e-9
        if {$how eq "recovery"} {
            set tc [expr {$t + $xpass + $dd}]
            Set s $ap $tc [expr {1 - $al}] $sd -1
            dict set pt crit delay
            dict set pt final [OutLevel $f $o1 [expr {1 - $av}]]
            dict set pt oedge [expr {[dict get $pt final] ? "rise" : "fall"}]
        } else {
            set tc [expr {$t - $xfail + $dd}]
            Set s $ap $tc [expr {1 - $al}] $sd 1
            dict set pt crit glitch; dict set pt level [OutLevel $f $o1 $av]; dict set pt from 0.4e-9
        }
        Set s $clk $tc $on $sc
        dict set pt tref [list $tc 0]
    }
    dict set pt pins [Pins $s]
    # the last edge at either end of the bracket
    set shift [expr {$how in {setup recovery} ? -$xfail : $xpass}]
    dict set pt tend [expr {$tc + max($dc, $shift + $dd) + $settle}]
    dict set pt xpass $xpass
    dict set pt xfail $xfail
    return $pt
}

# docap::seq::char::Pulse --
#
#	A min_pulse_width point: a pulse of pin p at level lvl of width x
#	(between its 50 % crossings), at least its two full ramps wide.
#
# Arguments:
#	kit	kit dict
#	f	the function (Prepare)
#	p	the pin
#	lvl	the level of the pulse (1: high pulse, rise_constraint)
#	sl	the pulse's slew (library units)
#	x	async spec of p, or "" for the clock
#
# Results:
#	A partial point dict as Constraint's, with xpass and xfail.

proc ::docap::seq::char::Pulse {kit f p lvl sl x} {
    variable xpass
    variable settle
    set kind [dict get $f kind]
    set clk [dict get $f clock]
    set on [dict get $f on]
    set o1 [lindex [dict get $f outputs] 0]
    set s [Sc [dict get $f idle]]
    set dur [::docap::seq::deck::Dur $kit $sl]
    set nl [expr {1 - $lvl}]
    if {$x ne ""} {
        # the async pin's active pulse moves the state to its value
        lassign $x ap al av
        set t [Load s $f [expr {1 - $av}] 0.2e-9]
        set t1 [expr {$t + 0.3e-9 + $dur}]
        Set s $p $t1 $lvl $sl
        Set s $p $t1 $nl $sl 1
        set q1 $av
        set tref [list $t1 0]
    } elseif {$kind eq "clock_gate"} {
        # clock high (gate off), enable on, then the low pulse opens the
        # latch and the next rise passes the clock
        Set s $clk 0.3e-9 1
        Set s [lindex [dict get $f data] 0] 0.6e-9 1
        set t1 [expr {1.0e-9 + $dur}]
        Set s $clk $t1 0 $sl
        Set s $clk $t1 1 $sl 1
        set q1 1
        set tref [list $t1 1]
    } else {
        set a [Vec $f "\[{*}\$ev {}\] == 1 && \[dict get \$a IQ\] == 0" "that captures 1"]
        set t [Load s $f 0 0.2e-9]
        if {$lvl == $on} {
            # the active (open) pulse: data ready, the pulse captures
            foreach o [dict get $f others] { Set s $o $t [dict get $a $o] }
            set t1 [expr {$t + 0.5e-9 + $dur}]
            set tref [list $t1 0]
        } else {
            # the inactive pulse of a flip-flop: the master must take the
            # data while it lasts; the edge that ends it captures
            Set s $clk $t $on
            foreach o [dict get $f others] { Set s $o [expr {$t + 0.3e-9}] [dict get $a $o] }
            set t1 [expr {$t + 0.6e-9 + $dur}]
            set tref [list $t1 1]
        }
        Set s $clk $t1 $lvl $sl
        Set s $clk $t1 $nl $sl 1
        set q1 1
    }
    set fin [OutLevel $f $o1 $q1]
    return [dict create pins [Pins $s] tref $tref crit delay final $fin \
        oedge [expr {$fin ? "rise" : "fall"}] xpass [expr {$dur + $xpass}] xfail [expr {$dur + 0.05e-12}] \
        tend [expr {$t1 + $xpass + 1.5 * $dur + $settle}]]
}
