# seq_cons.tcl --
#
#	The stimuli of one constraint point of a sequential cell (see
#	seq_char.tcl for the criteria): setup, hold, recovery, removal and
#	min_pulse_width, for flip-flops, latches and the clock gate. Each
#	gives the point's pins, reference time, end time, criterion and
#	bracket; the moving edge's time is base + coef * x (x the skew
#	bisected). Times are multiples of the cell's clock-to-output delay
#	at the corner and ramps are placed by their extent (seq_time.tcl).
#
#	A constraint is measured from every history that matters, one point
#	each, and the table keeps the worst (seq_time.tcl, Keep):
#
#	- setup and hold: every side vector that sensitises the pin (an
#	  enable or scan pin at each level of the other data pins, IQ
#	  either way where the function allows), and for a flip-flop two
#	  clock phases before the capturing edge: a long one (the state
#	  loaded, the data set, the clock idle since) and a short one (the
#	  data set while the load pulse still holds the master closed, then
#	  the clock's inactive phase short x tq before the capturing edge).
#	  The short phase is why: sdfxtp_1's D hold at the fastest slews
#	  moves from -43 ps (a 2 ns low phase) to -37, -29 and -21 ps as the
#	  low phase shrinks to 0.35, 0.27 and 0.22 ns (plain netlist, tt):
#	  the master, transparent only that long, has not settled (its
#	  clocked feedback stack nodes) when it closes, and holds the old
#	  value less firmly; slow ramps hide it. At the written
#	  min_pulse_width itself the old value is not captured at all
#	  (Magic netlist), so the short phase is a stated multiple of tq,
#	  not the pulse limit (reports/seq_history.md); a latch's setup
#	  also from the latch open since the operating point with the data
#	  at its old level (held), and the same closed by a pulse clocked x
#	  tq wide holding it, then opened again (clocked): dlxtp_1's D setup
#	  at 0.01/0.01 ns (plain netlist, tt), rising, is 130.2 ps from the
#	  long phase and 131.3 ps from held in an independent deck
#	  (tests/setup_check.tcl), where the long phase's stimulus in the
#	  same deck gives 129.9-130.3 ps however long the latch stayed open
#	  or closed before (0.35-2 ns); falling at 0.5/0.5 ns, 24.2 ps from
#	  the long phase and held, 24.9 ps from clocked;
#	- recovery and removal: the state before the async pin is asserted
#	  either way (IQ 0 and 1), then the release against the clock edge;
#	- a clock gate's enable (setup and hold): the enable at its old
#	  level from the start, or at its new level and set to the old one
#	  shortly before, each with the latch open since the start or closed
#	  once by a clock pulse holding that first level (GateCons,
#	  seq_gate.tcl).

namespace eval ::docap::seq::char {}

# docap::seq::char::ChooseAll --
#
#	Every assignment of names (pins and IQ) for which a test holds, as
#	Choose gives the first.

proc ::docap::seq::char::ChooseAll {names test} {
    set n [llength $names]
    set out {}
    for {set m 0} {$m < (1 << $n)} {incr m} {
        set a [dict create]
        set i 0
        foreach p $names { dict set a $p [expr {($m >> ($n-1-$i)) & 1}]; incr i }
        if {[{*}$test $a]} { lappend out $a }
    }
    return $out
}

# docap::seq::char::Vecs --
#
#	Every assignment of the other pins and IQ for a condition (as Vec).

proc ::docap::seq::char::Vecs {f cond} {
    set expr [expr {[dict get $f kind] eq "ff" ? [dict get $f next_state] : [dict get $f data_in]}]
    return [ChooseAll [concat [dict get $f others] IQ] [list ::docap::seq::char::VecTest $expr $cond]]
}

# docap::seq::char::VecName --
#
#	A side vector in words: the other pins but p, and IQ.

proc ::docap::seq::char::VecName {a p} {
    set w {}
    dict for {k v} $a { if {$k ne $p} { lappend w $k=$v } }
    return [join $w " "]
}

# docap::seq::char::Constraints --
#
#	The points of one constraint grid entry, one per history.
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
#	A list of partial point dicts: pins tref tend xpass xfail history
#	crit and oedge final (delay criterion) or level from (glitch).

proc ::docap::seq::char::Constraints {kit f how p d sc sd x} {
    set kind [dict get $f kind]
    if {$kind eq "clock_gate"} { return [GateCons $kit $f $how $p $d $sc $sd] }
    set out {}
    if {$how in {setup hold}} {
        set nd [expr {1 - $d}]
        set cap [expr {$how eq "setup" ? $d : $nd}]
        set stay 0
        if {$kind eq "latch"} {
            set vs [Vecs $f "\[{*}\$ev {$p 1}\] != \[{*}\$ev {$p 0}\] && \[dict get \$a IQ\] == \[{*}\$ev {$p $nd}\]"]
        } else {
            set vs [Vecs $f "\[{*}\$ev {$p 1}\] != \[{*}\$ev {$p 0}\] && \[dict get \$a IQ\] != \[{*}\$ev {$p $cap}\]"]
            if {![llength $vs]} {
                # no vector where the captured value moves the output (an
                # enable falling keeps IQ): the output must stay, and a
                # violation moves it (glitch criterion)
                set vs [Vecs $f "\[{*}\$ev {$p 1}\] != \[{*}\$ev {$p 0}\] && \[dict get \$a IQ\] == \[{*}\$ev {$p $cap}\]"]
                set stay 1
            }
        }
        if {![llength $vs]} { return -code error "docap: no input vector sensitising $p" }
        # p's own level in a vector is the stimulus's: one vector each
        set vs [lsort -unique [lmap a $vs { dict remove $a $p }]]
        set phases [expr {$kind eq "ff" ? {long short} : $how eq "setup" ? {long held clocked} : {long}}]
        foreach a $vs {
            foreach ph $phases {
                lappend out [DataCons $kit $f $how $p $d $sc $sd $a $stay $ph]
            }
        }
        return $out
    }
    lassign $x ap al av
    set vs [Vecs $f "\[dict get \$a IQ\] == $av && \[{*}\$ev {}\] != $av"]
    if {![llength $vs]} { return -code error "docap: no input vector that captures [expr {1 - $av}] after $ap" }
    foreach a $vs {
        foreach qb {0 1} { lappend out [AsyncCons $kit $f $how $sc $sd $x $a $qb] }
    }
    return $out
}

# docap::seq::char::Place --
#
#	The time of the related edge: its ramp, and the constrained ramp
#	at the end of the bracket where it comes first, start no earlier
#	than ready.
#
# Arguments:
#	kit, how, sc, sd, xpass, xfail	as Constraints, Bracket
#	ready	the earliest start of a measured ramp (s)
#
# Results:
#	tc (s).

proc ::docap::seq::char::Place {kit how sc sd xpass xfail ready} {
    lassign [Ramp $kit $sc] dc bc ac
    lassign [Ramp $kit $sd] dd bd ad
    set first [expr {$how in {setup recovery} ? $xpass : -$xfail}]
    return [expr {max($ready + $bc, $ready + $first + $bd)}]
}

# docap::seq::char::Finish --
#
#	A constraint point completed: its pins, end time and bracket.
#
# Arguments:
#	pt	the partial point dict (criterion, tref)
#	s	its scenario (Sc, Set)
#	kit f how sc sd xpass xfail tc	as End
#
# Results:
#	The point dict.

proc ::docap::seq::char::Finish {pt s kit f how sc sd xpass xfail tc} {
    dict set pt pins [Pins $s]
    dict set pt tend [End $kit $f $how $sc $sd $xpass $xfail $tc]
    dict set pt xpass $xpass
    dict set pt xfail $xfail
    return $pt
}

# docap::seq::char::End --
#
#	tend of a constraint point: the last ramp at either end of the
#	bracket ended, then the settling time.

proc ::docap::seq::char::End {kit f how sc sd xpass xfail tc} {
    lassign [Ramp $kit $sc] dc bc ac
    lassign [Ramp $kit $sd] dd bd ad
    set last [expr {$how in {setup recovery} ? -$xfail : $xpass}]
    return [expr {max($tc + $ac, $tc + $last + $ad) + [T $f settle]}]
}

# docap::seq::char::DataCons --
#
#	A setup or hold point of a flip-flop's or latch's data pin from one
#	side vector a (with IQ) and clock phase (long, short; a latch's
#	setup also held and clocked, see this file's header).

proc ::docap::seq::char::DataCons {kit f how p d sc sd a stay phase} {
    set kind [dict get $f kind]
    set clk [dict get $f clock]
    set on [dict get $f on]
    set o1 [lindex [dict get $f outputs] 0]
    set s [Sc [dict get $f idle]]
    set gap [T $f gap]
    set nd [expr {1 - $d}]
    set cap [expr {$how eq "setup" ? $d : $nd}]
    lassign [Bracket $kit $f $how $sc $sd] xpass xfail
    set q0 [dict get $a IQ]
    set q1 [EvalWith [expr {$kind eq "ff" ? [dict get $f next_state] : [dict get $f data_in]}] $a [list $p $cap]]
    if {$phase eq "long"} {
        set t [Load s $f $q0 0.2e-9]
        foreach o [dict get $f others] { Set s $o $t [expr {$o eq $p ? $nd : [dict get $a $o]}] }
        if {$kind eq "latch"} {
            # open, then the closing edge is the related one
            Set s $clk [expr {$t + $gap}] $on
            set ready [expr {$t + 2 * $gap}]
            set edge [expr {1 - $on}]
        } else {
            set ready [expr {$t + $gap}]
            set edge $on
        }
        set tc [Place $kit $how $sc $sd $xpass $xfail $ready]
        set hist "long $clk phase"
    } elseif {$phase eq "held"} {
        # a latch open from the operating point on, the data at its old
        # level and the side vector since: the state a latch left
        # transparent for long reaches (see this file's header)
        set lv [dict get $f idle]
        foreach o [dict get $f others] { dict set lv $o [expr {$o eq $p ? $nd : [dict get $a $o]}] }
        dict set lv $clk $on
        set s [Sc $lv]
        set ready [expr {0.2e-9 + $gap}]
        set edge [expr {1 - $on}]
        set tc [Place $kit $how $sc $sd $xpass $xfail $ready]
        set hist "$clk open and $p=$nd from the start"
    } elseif {$phase eq "clocked"} {
        # the same, then the latch closed clocked x tq holding the old
        # level and opened again (see this file's header)
        set lv [dict get $f idle]
        foreach o [dict get $f others] { dict set lv $o [expr {$o eq $p ? $nd : [dict get $a $o]}] }
        dict set lv $clk $on
        set s [Sc $lv]
        set w [T $f clocked]
        Set s $clk 0.2e-9 [expr {1 - $on}]
        Set s $clk [expr {0.2e-9 + $w}] $on
        set ready [expr {0.2e-9 + $w + $gap}]
        set edge [expr {1 - $on}]
        set tc [Place $kit $how $sc $sd $xpass $xfail $ready]
        set hist "$clk open and $p=$nd from the start, closed [format %.0f [expr {$w / 1e-12}]] ps"
    } else {
        # the data set while the load pulse keeps the master closed; the
        # clock's inactive phase before the capturing edge is w wide
        # (threshold to threshold): short x tq, or the clock's and the
        # data's full ramps where they are longer (a phase shorter than
        # the data's own ramp gives the master no settled old value to
        # hold: dfrtp_1's hold at CLK 0.01 ns, D 1.5 ns went from -188 to
        # +274 ps against the kit's -187 ps with a 0.52 ns phase)
        set tv [Load s $f $q0 0.2e-9 1]
        foreach o [dict get $f others] { Set s $o $tv [expr {$o eq $p ? $nd : [dict get $a $o]}] }
        lassign [Ramp $kit $sc] dc bc ac
        set w [expr {max([T $f short], $dc + [::docap::seq::deck::Dur $kit $sd] + 1e-12)}]
        set ready [expr {$tv + $gap}]
        set tc [expr {max([Place $kit $how $sc $sd $xpass $xfail $ready], $ready + $bc + $w)}]
        Set s $clk [expr {$tc - $w}] [expr {1 - $on}] $sc
        set edge $on
        set hist "short $clk phase [::docap::util::fmt [expr {$w / 1e-12}]] ps"
    }
    if {$how eq "setup"} { Set s $p $tc $d $sd -1 } else { Set s $p $tc $d $sd 1 }
    Set s $clk $tc $edge $sc
    set pt [dict create history "history [VecName $a $p], $hist"]
    if {($kind eq "latch" && $how eq "hold") || $stay} {
        dict set pt crit glitch; dict set pt level [OutLevel $f $o1 $q1]; dict set pt from $ready
        dict set pt tref [list $tc 0]
    } else {
        dict set pt crit delay
        dict set pt final [OutLevel $f $o1 $q1]
        dict set pt oedge [expr {[OutLevel $f $o1 $q1] ? "rise" : "fall"}]
        # a latch's setup: the delay from the data edge
        dict set pt tref [expr {$kind eq "latch" ? [list $tc -1] : [list $tc 0]}]
    }
    return [Finish $pt $s $kit $f $how $sc $sd $xpass $xfail $tc]
}

# docap::seq::char::AsyncCons --
#
#	A recovery or removal point: state qb loaded, the side vector a
#	that captures the other value set, the async pin asserted (the
#	output at the async value), then released before (recovery) or
#	after (removal) the edge that captures: a flip-flop's active edge,
#	a latch's closing edge. A latch is opened while the async pin is
#	still asserted (the output held at the async value), so that at the
#	release only the closing edge decides whether the open latch passes
#	its data: against the opening edge, as before, the open latch
#	passed the data whatever the release time, and dlrtp_1's removal
#	failed at the pass end of its bracket (Q rose 0.2 ns after RESET_B's
#	release 0.96 ns after GATE opened). A latch's recovery is the
#	release's own delay to the output (as a latch's setup is the data's),
#	pushed out by the degrade criterion as the release nears the close.

proc ::docap::seq::char::AsyncCons {kit f how sc sd x a qb} {
    lassign $x ap al av
    set kind [dict get $f kind]
    set clk [dict get $f clock]
    set on [dict get $f on]
    set o1 [lindex [dict get $f outputs] 0]
    set gap [T $f gap]
    lassign [Bracket $kit $f $how $sc $sd] xpass xfail
    set s [Sc [dict get $f idle]]
    set t [Load s $f $qb 0.2e-9]
    foreach o [dict get $f others] { Set s $o $t [dict get $a $o] }
    Set s $ap [expr {$t + $gap}] $al
    set edge $on
    set hist "history IQ=$qb before $ap asserts, [VecName $a IQ]"
    if {$kind eq "latch"} {
        # opened with the async pin asserted; the related edge closes it
        Set s $clk [expr {$t + 2 * $gap}] $on
        set edge [expr {1 - $on}]
        append hist ", $clk opened while $ap is asserted"
    }
    # the asserted state settled
    set ready [expr {$t + 3 * $gap}]
    set tc [Place $kit $how $sc $sd $xpass $xfail $ready]
    set pt [dict create history $hist]
    if {$how eq "recovery"} {
        Set s $ap $tc [expr {1 - $al}] $sd -1
        dict set pt crit delay
        dict set pt final [OutLevel $f $o1 [expr {1 - $av}]]
        dict set pt oedge [expr {[dict get $pt final] ? "rise" : "fall"}]
    } else {
        Set s $ap $tc [expr {1 - $al}] $sd 1
        dict set pt crit glitch; dict set pt level [OutLevel $f $o1 $av]; dict set pt from $ready
    }
    Set s $clk $tc $edge $sc
    # a latch's recovery: the delay from the release (the open latch
    # passes its data at the release, not at the closing edge)
    dict set pt tref [expr {$kind eq "latch" && $how eq "recovery" ? [list $tc -1] : [list $tc 0]}]
    return [Finish $pt $s $kit $f $how $sc $sd $xpass $xfail $tc]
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
    set kind [dict get $f kind]
    set clk [dict get $f clock]
    set on [dict get $f on]
    set o1 [lindex [dict get $f outputs] 0]
    set s [Sc [dict get $f idle]]
    set dur [::docap::seq::deck::Dur $kit $sl]
    set gap [T $f gap]
    set nl [expr {1 - $lvl}]
    if {$x ne ""} {
        # the async pin's active pulse moves the state to its value
        lassign $x ap al av
        set t [Load s $f [expr {1 - $av}] 0.2e-9]
        set t1 [expr {$t + $gap + $dur}]
        Set s $p $t1 $lvl $sl
        Set s $p $t1 $nl $sl 1
        set q1 $av
        set tref [list $t1 0]
    } elseif {$kind eq "clock_gate"} {
        # clock high (gate off), enable on, then the low pulse opens the
        # latch and the next rise passes the clock
        Set s $clk 0.2e-9 1
        Set s [lindex [dict get $f data] 0] [expr {0.2e-9 + $gap}] 1
        set t1 [expr {0.2e-9 + 2 * $gap + $dur}]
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
            set t1 [expr {$t + $gap + $dur}]
            set tref [list $t1 0]
        } else {
            # the inactive pulse of a flip-flop: the master must take the
            # data while it lasts; the edge that ends it captures
            Set s $clk $t $on
            foreach o [dict get $f others] { Set s $o [expr {$t + $gap}] [dict get $a $o] }
            set t1 [expr {$t + 2 * $gap + $dur}]
            set tref [list $t1 1]
        }
        Set s $clk $t1 $lvl $sl
        Set s $clk $t1 $nl $sl 1
        set q1 1
    }
    set fin [OutLevel $f $o1 $q1]
    set xpass [expr {$dur + [T $f margin]}]
    return [dict create pins [Pins $s] tref $tref crit delay final $fin \
        oedge [expr {$fin ? "rise" : "fall"}] xpass $xpass xfail [expr {$dur + 0.05e-12}] \
        tend [expr {$t1 + $xpass + 1.5 * $dur + [T $f settle]}]]
}
