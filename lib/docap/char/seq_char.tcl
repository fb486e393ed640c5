# seq_char.tcl --
#
#	Arcs and tables of sequential cells from the function docap::seq
#	found, on the kit's grid of each arc (index values only):
#
#	- output arcs: clock to each output (rising_edge/falling_edge, a
#	  latch's opening edge; a clock gate's CLK->GCLK combinational), a
#	  latch's data to output (combinational while transparent), async
#	  pins to outputs (clear when the output falls, preset when it
#	  rises), on the kit's 7x7 grid (related slew x output load);
#	- constraints on the kit's 3x3 grid (related-pin slew x
#	  constrained-pin slew): setup/hold of data pins at the capturing
#	  edge (a latch's closing edge), recovery/removal of async pins,
#	  min_pulse_width of the clock (a flip-flop's both pulses, a latch's
#	  open pulse, a clock gate's low pulse) and of async pins (the
#	  active pulse) over the related slew. rise_constraint is the
#	  constrained pin rising (for min_pulse_width, a high pulse).
#
#	Each point first loads a known state by a clock pulse (or a latch's
#	open pulse) with fast edges (the smallest slew of the kit's driver
#	waveform), then makes its measured edges; every wait is a multiple
#	of the cell's clock-to-output delay at the kit's corner and every
#	ramp is placed by its extent (seq_time.tcl), so that the same points
#	are placed at every corner. A constraint is the smallest skew that
#	passes, found by bisection to docap::seq::deck::resolution (0.5 ps)
#	in one ngspice process between ends derived from the ramps
#	(Bracket); the criterion is the kit's violation_delay_degrade_pct
#	(10 % push-out of the clock-to-output delay against the pass end of
#	the bracket) where the output must move, or a glitch bound (10 % of
#	Vdd) where it must stay (removal, a latch's hold, a clock gate kept
#	off). Constraint points carry the smallest load of the output's
#	grid. A pulse is never narrower than its own two full ramps (the
#	kit's driver waveform): where that narrowest pulse passes, it is the
#	min_pulse_width.
#
#	Every history that matters is simulated and the worst is written
#	(Keep): setup and hold over every sensitising side vector and, for
#	flip-flops, after a long and a short clock phase before the
#	capturing edge, a latch's setup also from the latch open since the
#	start (and closed once), a clock gate's enable from the latch open
#	since the start or clocked once, the enable at its old level from
#	the start or set to it shortly before;
#	recovery and removal from either state before the async assert;
#	clear and preset arcs with the clock at either level and with the
#	data set to the async value (seq_cons.tcl).

namespace eval ::docap::seq::char {
    namespace export arcs cells
    # the output load of constraint points: this index of the output's
    # grid (0: the smallest load)
    variable cload_index 0
}

# docap::seq::char::Eval --
#
#	Value of a Liberty expression under an assignment (dict name -> 0/1).

proc ::docap::seq::char::Eval {expr assign} {
    set e [string map {& " && " | " || " ! " !" * " && " + " || "} $expr]
    set names [lsort -command {apply {{a b} {expr {[string length $b] - [string length $a]}}}} [dict keys $assign]]
    foreach k $names { set e [regsub -all "\\m$k\\M" $e [dict get $assign $k]] }
    return [expr $e]
}

# docap::seq::char::Degrade --
#
#	The kit's constraint criterion: violation_delay_degrade_pct of the
#	cell's timing groups (read as a threshold, like the header's).

proc ::docap::seq::char::Degrade {kit cell} {
    set c [::docap::liberty::cellblock [dict get $kit liberty] $cell]
    foreach p [::docap::liberty::groups $c pin] {
        foreach t [::docap::liberty::groups $p timing] {
            set v [::docap::liberty::attr $t violation_delay_degrade_pct ""]
            if {$v ne ""} { return [expr {double($v)}] }
        }
    }
    return -code error "docap: $cell has no violation_delay_degrade_pct in [dict get $kit liberty]: no constraint criterion"
}

# docap::seq::char::CGrid --
#
#	The kit's grid of a constraint: {index_1 index_2} (index_2 empty for
#	min_pulse_width), of this pin, related pin and type, else of the
#	cell's first constraint of that template size.

proc ::docap::seq::char::CGrid {kit cell pin related type} {
    set c [::docap::liberty::cellblock [dict get $kit liberty] $cell]
    set first [dict create]
    foreach p [::docap::liberty::groups $c pin] {
        foreach t [::docap::liberty::groups $p timing] {
            foreach tab {rise_constraint fall_constraint} {
                foreach g [::docap::liberty::groups $t $tab] {
                    set i1 [::docap::liberty::numbers [::docap::liberty::attr $g index_1]]
                    set i2 [::docap::liberty::attr $g index_2 ""]
                    if {$i2 ne ""} { set i2 [::docap::liberty::numbers $i2] }
                    set ty [::docap::liberty::attr $t timing_type]
                    set mp [expr {$ty eq "min_pulse_width"}]
                    if {![dict exists $first $mp]} { dict set first $mp [list $i1 $i2] }
                    if {[lindex [dict get $p name] 0] eq $pin && [::docap::liberty::attr $t related_pin] eq $related && $ty eq $type} {
                        return [list $i1 $i2]
                    }
                }
            }
        }
    }
    set mp [expr {$type eq "min_pulse_width"}]
    if {[dict exists $first $mp]} { return [dict get $first $mp] }
    return -code error "docap: no constraint grid for $cell $pin ($type, related $related) in [dict get $kit liberty]"
}

# docap::seq::char::Choose --
#
#	The first assignment of the "other" pins and IQ for which a test
#	holds.
#
# Arguments:
#	names	pins to assign (IQ may be among them)
#	test	a command prefix called with the assignment dict
#
# Results:
#	The assignment dict, or an error.

proc ::docap::seq::char::Choose {names test what} {
    set all [ChooseAll $names $test]
    if {![llength $all]} { return -code error "docap: no input vector $what" }
    return [lindex $all 0]
}

# Scenario: dict pin -> {init edges level}; edges added in time order.

proc ::docap::seq::char::Sc {levels} {
    set s [dict create]
    dict for {p l} $levels { dict set s $p [list $l {} $l] }
    return $s
}

proc ::docap::seq::char::Set {sv pin t level {slew ""} {coef 0}} {
    upvar 1 $sv s
    variable fast
    lassign [dict get $s $pin] init edges cur
    if {$cur == $level && $coef == 0} return
    if {$slew eq ""} { set slew $fast }
    lappend edges [::docap::seq::deck::edge $t $slew $level $coef]
    dict set s $pin [list $init $edges $level]
}

proc ::docap::seq::char::Pins {s} {
    set out [dict create]
    dict for {p v} $s { dict set out $p [lrange $v 0 1] }
    return $out
}

# docap::seq::char::Load --
#
#	Edges that load state q (IQ) from time t: data by the function,
#	load_setup x tq before a clock pulse (a latch's open pulse) of
#	load_width x tq (seq_time.tcl). Returns the time load_after x tq
#	after the pulse, or with keep 1 leaves the clock at its active
#	level and returns the time the pulse would have ended (the state
#	loaded, a flip-flop's master closed).

proc ::docap::seq::char::Load {sv f q t {keep 0}} {
    upvar 1 $sv s
    set clk [dict get $f clock]
    set others [dict get $f others]
    set kind [dict get $f kind]
    set expr [expr {$kind eq "ff" ? [dict get $f next_state] : [dict get $f data_in]}]
    set a [Choose [concat $others IQ] [list apply {{e q a} {expr {[Eval $e $a] == $q && [dict get $a IQ] != $q}} ::docap::seq::char} $expr $q] "that loads $q"]
    foreach p $others { Set s $p $t [dict get $a $p] }
    set on [dict get $f on]
    set ton [expr {$t + [T $f load_setup]}]
    Set s $clk $ton $on
    set toff [expr {$ton + [T $f load_width]}]
    if {$keep} { return $toff }
    Set s $clk $toff [expr {1 - $on}]
    return [expr {$toff + [T $f load_after]}]
}

# docap::seq::char::Prepare --
#
#	The cell's function with what points need: others (inputs that are
#	neither clock nor async), on (the clock's active level: the level
#	after a flip-flop's active edge, a latch's open level), inactive
#	async levels, each output's sense to IQ.

proc ::docap::seq::char::Prepare {kit cell} {
    set f [::docap::seq::function $kit $cell]
    set clk [dict get $f clock]
    set apins [lmap x [dict get $f async] {lindex $x 0}]
    set others {}
    foreach p [dict get $f inputs] { if {$p ne $clk && $p ni $apins} { lappend others $p } }
    dict set f others $others
    dict set f on [expr {[dict get $f edge] eq "rise" ? 1 : 0}]
    if {[dict get $f kind] eq "clock_gate"} {
        # the latch is open while the clock is off; "loading" is not used
        dict set f on [expr {[dict get $f enable] eq [dict get $f clock] ? 1 : 0}]
    }
    set lv [dict create]
    foreach p [dict get $f inputs] { dict set lv $p 0 }
    foreach x [dict get $f async] { dict set lv [lindex $x 0] [expr {1 - [lindex $x 1]}] }
    dict set lv $clk [expr {1 - [dict get $f on]}]
    if {[dict get $f kind] eq "clock_gate"} { dict set lv $clk 0 }
    dict set f idle $lv
    dict set f pct [Degrade $kit $cell]
    # the time base of every stimulus at this corner (seq_time.tcl)
    lassign [Timebase $kit $cell $f] tq slope
    dict set f tq $tq
    dict set f slope $slope
    return $f
}

# docap::seq::char::OutLevel --
#
#	The level of output o for state q.

proc ::docap::seq::char::OutLevel {f o q} {
    return [expr {[dict get $f functions $o] eq "IQ_N" ? 1 - $q : $q}]
}

# docap::seq::char::Vec --
#
#	Choose the other pins and IQ for a condition over the function's
#	data expression (next_state, data_in).
#
# Arguments:
#	f	the function (Prepare)
#	cond	an expr over $a (the assignment) and [{*}$ev {pin level ...}]
#		(the expression under the assignment with pins overridden)
#	what	for the error message
#
# Results:
#	The assignment dict.

proc ::docap::seq::char::Vec {f cond what} {
    set expr [expr {[dict get $f kind] eq "ff" ? [dict get $f next_state] : [dict get $f data_in]}]
    return [Choose [concat [dict get $f others] IQ] [list ::docap::seq::char::VecTest $expr $cond] $what]
}

proc ::docap::seq::char::VecTest {e cond a} {
    set ev [list ::docap::seq::char::EvalWith $e $a]
    return [expr $cond]
}

proc ::docap::seq::char::EvalWith {e a x} {
    return [Eval $e [dict merge $a $x]]
}

# docap::seq::char::OutArcs --
#
#	The output arcs of a sequential cell from its function (Prepare):
#	clock to each output, async pins to outputs, a latch's data to
#	outputs.
#
# Results:
#	A list of {out related timing_type sense how extra}, how being clk,
#	async (extra: the async entry) or data (extra: the data pin).

proc ::docap::seq::char::OutArcs {f} {
    set kind [dict get $f kind]
    set clk [dict get $f clock]
    set on [dict get $f on]
    set arcs {}
    foreach o [dict get $f outputs] {
        if {$kind eq "clock_gate"} {
            lappend arcs [list $o $clk combinational positive_unate clk]
            continue
        }
        lappend arcs [list $o $clk [expr {$on ? "rising_edge" : "falling_edge"}] non_unate clk]
        foreach x [dict get $f async] {
            lassign $x a al av
            set ol [OutLevel $f $o $av]
            set sense [expr {($al == $ol) ? "positive_unate" : "negative_unate"}]
            lappend arcs [list $o $a [expr {$ol ? "preset" : "clear"}] $sense async $x]
        }
        if {$kind eq "latch"} {
            foreach p [dict get $f data] {
                lappend arcs [list $o $p combinational data data $p]
            }
        }
    }
    return $arcs
}

# docap::seq::char::Points --
#
#	Every point of a sequential cell.
#
# Arguments:
#	kit	kit dict
#	cell	full cell name
#	f	the cell's function (Prepare)
#	only	"" (every point), or a dict out, rel, slews, loads: the
#		points of the output arcs from rel to out alone, on those
#		axes (docap::delay, seq_cmd.tcl)
#
# Results:
#	{points meta}: meta is a list of {id where ri ci} with where =
#	{out|in pin related type sense table}.

proc ::docap::seq::char::Points {kit cell f {only ""}} {
    variable fast
    set fast [lindex [dict get $kit driver_waveform slews] 0]
    set cs [dict get $kit cap_scale]
    set kind [dict get $f kind]
    set clk [dict get $f clock]
    set on [dict get $f on]
    set off [expr {1 - $on}]
    set outs [dict get $f outputs]
    set o1 [lindex $outs 0]
    set pct [dict get $f pct]
    set settle [T $f settle]
    set pts {}; set meta {}
    set k 0
    # --- output arcs on the 7x7 grid, each entry from every history
    # OutStims gives (seq_out.tcl)
    foreach arc [OutArcs $f] {
        lassign $arc o rel type sense how extra
        if {$only ne "" && ($o ne [dict get $only out] || $rel ne [dict get $only rel])} continue
        set g [::docap::kit::grid $kit $cell $o $rel]
        set slews [dict get $g slews]; set loads [dict get $g loads]
        if {$only ne ""} { set slews [dict get $only slews]; set loads [dict get $only loads] }
        foreach oe {rise fall} {
            set q1 [expr {[OutLevel $f $o 1] == ($oe eq "rise") ? 1 : 0}]
            set q0 [expr {1 - $q1}]
            set dsense $sense
            switch -- $how {
                async {
                    # only the edge the async pin makes
                    if {[OutLevel $f $o [lindex $extra 2]] != ($oe eq "rise")} continue
                }
                data {
                    # the data edge that moves the output this way
                    set p $extra
                    set a [Vec $f "\[{*}\$ev {$p 1}\] != \[{*}\$ev {$p 0}\] && \[dict get \$a IQ\] == $q0" "sensitising $p"]
                    set d [expr {[Eval [dict get $f data_in] [dict merge $a [list $p 1]]] == $q1 ? 1 : 0}]
                    set dsense [expr {$d == ($oe eq "rise") ? "positive_unate" : "negative_unate"}]
                }
            }
            set ri 0
            foreach s $slews {
                set ci 0
                foreach c $loads {
                    set dur [::docap::seq::deck::Dur $kit $s]
                    # the state loaded before the measured edge must have
                    # settled at this load: 4 x Rdrive x C more
                    set wait [expr {4 * [Rdrive $f] * $c * $cs}]
                    set spec [dict create how $how extra $extra oe $oe q0 $q0 q1 $q1 slew $s dur $dur wait $wait]
                    if {$how eq "data"} { dict set spec vec $a; dict set spec d $d }
                    foreach st [OutStims $f $spec] {
                        lassign $st sc tc hist
                        set id s[incr k]
                        lappend pts [dict create id $id kind delay pins [Pins $sc] out $o load $c oedge $oe \
                            tref [list $tc 0] tend [expr {$tc + $dur + $settle + $wait}] \
                            label [Label $kit $cell $rel to $o $type $oe "($ri,$ci)" slew $s load $c, $hist] history $hist]
                        lappend meta [list $id [list out $o $rel $type $dsense] $oe $ri $ci $slews $loads]
                    }
                    incr ci
                }
                incr ri
            }
        }
    }
    # the secondary clear/preset tables of a cell with both async pins (seq_nonseq.tcl)
    lassign [Secondary $kit $cell $f $only] npts nmeta; lappend pts {*}$npts; lappend meta {*}$nmeta
    if {$only ne ""} { return [list $pts $meta] }
    # --- constraints (3x3: related slew x constrained slew), each entry
    # from every history Constraints gives (seq_cons.tcl)
    variable cload_index
    set cload [lindex [dict get [::docap::kit::grid $kit $cell $o1 $clk] loads] $cload_index]
    set cons {}
    # the edge that captures: a flip-flop's active edge, a latch's
    # closing edge, a clock gate's clock edge that closes its latch
    set capedge [expr {$kind eq "latch" ? $off : $on}]
    if {$kind eq "clock_gate"} { set capedge [expr {[dict get $f edge] eq "rise" ? 1 : 0}] }
    set etype [expr {$capedge ? "rising" : "falling"}]
    foreach p [dict get $f data] {
        lappend cons [list $p setup_$etype setup] [list $p hold_$etype hold]
    }
    foreach x [dict get $f async] {
        lappend cons [list [lindex $x 0] recovery_$etype recovery $x] [list [lindex $x 0] removal_$etype removal $x]
    }
    foreach c $cons {
        lassign $c p type how x
        lassign [CGrid $kit $cell $p $clk $type] i1 i2
        foreach d {1 0} {
            if {$how in {recovery removal} && $d != 1 - [lindex $x 1]} continue
            set tab [expr {$d ? "rise_constraint" : "fall_constraint"}]
            set ri 0
            foreach sc_ $i1 {
                set ci 0
                foreach sd $i2 {
                    foreach pt [Constraints $kit $f $how $p $d $sc_ $sd $x] {
                        set id s[incr k]
                        dict set pt id $id; dict set pt kind bisect; dict set pt out $o1
                        dict set pt load $cload; dict set pt pct $pct
                        dict set pt label [Label $kit $cell $p $type $tab "($ri,$ci)" $clk $sc_ $p $sd, [dict get $pt history]]
                        lappend pts $pt
                        lappend meta [list $id [list in $p $clk $type ""] $tab $ri $ci $i1 $i2]
                    }
                    incr ci
                }
                incr ri
            }
        }
    }
    # --- min_pulse_width: {pin level-of-the-pulse}
    set mp {}
    switch -- $kind {
        ff { lappend mp [list $clk $on] [list $clk $off] }
        latch { lappend mp [list $clk $on] }
        clock_gate { lappend mp [list $clk 0] }
    }
    foreach x [dict get $f async] { lappend mp [list [lindex $x 0] [lindex $x 1] $x] }
    foreach m $mp {
        lassign $m p lvl x
        lassign [CGrid $kit $cell $p $p min_pulse_width] i1
        set tab [expr {$lvl ? "rise_constraint" : "fall_constraint"}]
        set ci 0
        foreach s $i1 {
            set pt [Pulse $kit $f $p $lvl $s $x]
            set id s[incr k]
            dict set pt id $id; dict set pt kind bisect; dict set pt out $o1
            dict set pt load $cload; dict set pt pct $pct; dict set pt floor 1
            dict set pt label [Label $kit $cell $p min_pulse_width $tab "(0,$ci)" $p $s]
            lappend pts $pt
            lappend meta [list $id [list in $p $p min_pulse_width ""] $tab 0 $ci $i1 {}]
            incr ci
        }
    }
    # non_seq_setup/non_seq_hold between a clear and a preset (seq_nonseq.tcl)
    lassign [NonSeq $kit $cell $f $cload] npts nmeta; lappend pts {*}$npts; lappend meta {*}$nmeta
    return [list $pts $meta]
}
