# seq_nonseq.tcl --
#
#	What a cell that has both a clear and a preset (dfbbn, dfbbp,
#	sdfbbn, sdfbbp) has beside its other arcs, from the two async pins
#	active together (the state clear_preset_var1/2 there):
#
#	- the secondary clear/preset tables (Secondary): released while the
#	  other pin stays active, an async pin lets the other act, and an
#	  output whose level under the other alone differs from its level
#	  under both moves. That edge is written in the released pin's own
#	  clear/preset group beside its primary edge (dfbbn_1: SET_B->Q
#	  preset has cell_rise from SET_B falling and cell_fall from SET_B
#	  rising while RESET_B is low), on the kit's 7x7 grid of that arc;
#	- non_seq_setup_<edge> and non_seq_hold_<edge> (NonSeq), where <edge>
#	  is the related pin's releasing edge and rise_constraint/
#	  fall_constraint the constrained pin's.
#
#	Released one after the other, the pin released last decides the
#	state: it is alone active for a while. For a constrained pin X and a
#	related pin Y (their 50 % crossings t_X and t_Y):
#
#	- non_seq_setup: the smallest s = t_Y - t_X (X released s before Y)
#	  for which the output ends at Y's level (Y released last);
#	- non_seq_hold: the smallest h = t_X - t_Y (X released h after Y)
#	  for which the output ends at X's level (X released last).
#
#	The criterion is docap's (seq_char.tcl): where that level is the
#	both-active level the output must hold it within the glitch bound
#	(10 % of Vdd) over the whole run; where it is not, the output must
#	end there with at most the kit's violation_delay_degrade_pct (10 %)
#	push-out of its delay from the first release, against the run at the
#	pass end of the bracket. Both found by bisection to 0.5 ps.
#
#	One event, two names: X's hold against Y is Y's setup against X (the
#	same release order, the same output level), on transposed slews. The
#	clear pin's setup and hold are simulated; the preset pin's tables
#	are those two transposed (index_1 the related pin's slews). probe
#	below builds each written table's own stimulus, the preset pin's
#	included, so the transposition is checked by fresh runs.

namespace eval ::docap::seq::char {
    # the bracket of the skew (s): pass end, fail end; the kit's values
    # reach 0.4 ns at 1.5 ns slews (dfbbn_1)
    variable nonseq_bracket {1.5e-9 -1.5e-9}
}

# docap::seq::char::NonSeqPins --
#
#	The clear and preset async entries of a function, {} when the cell
#	does not have both.
#
# Results:
#	{clear-entry preset-entry}, each {pin active-level value}.

proc ::docap::seq::char::NonSeqPins {f} {
    set c ""; set p ""
    foreach x [dict get $f async] {
        if {[lindex $x 2]} { set p $x } else { set c $x }
    }
    if {$c eq "" || $p eq "" || [dict get $f clear_preset_var1] eq ""} { return {} }
    return [list $c $p]
}

# docap::seq::char::BothLevel --
#
#	The level of output o with both async pins active.

proc ::docap::seq::char::BothLevel {f o} {
    set v [expr {[dict get $f functions $o] eq "IQ_N" ? [dict get $f clear_preset_var2] : [dict get $f clear_preset_var1]}]
    return [expr {$v eq "H" ? 1 : 0}]
}

# docap::seq::char::Secondary --
#
#	The delay points of the secondary clear/preset tables (called from
#	Points): both async pins active from the start, then Y released
#	with X held, for every output whose level under X alone differs
#	from its level under both, on the kit's grid of Y's arc to it.
#
# Arguments:
#	kit	kit dict
#	cell	full cell name
#	f	the function (Prepare)
#	only	"" (every such point) or Points' dict out rel slews loads
#
# Results:
#	{points meta} in Points' form (meta: the where of Y's own group).

proc ::docap::seq::char::Secondary {kit cell f only} {
    # the settling after the last edge: the cell's time base (seq_time.tcl)
    set settle [T $f settle]
    set pair [NonSeqPins $f]
    if {![llength $pair]} { return [list {} {}] }
    set cs [dict get $kit cap_scale]
    set arcs [OutArcs $f]
    set pts {}; set meta {}; set k 0
    foreach {x y} [list {*}$pair [lindex $pair 1] [lindex $pair 0]] {
        lassign $x xp xa xv
        lassign $y yp ya yv
        foreach o [dict get $f outputs] {
            set both [BothLevel $f $o]
            set to [OutLevel $f $o $xv]
            if {$to == $both} continue
            if {$only ne "" && ($o ne [dict get $only out] || $yp ne [dict get $only rel])} continue
            set arc [lsearch -inline -exact -index 1 [lsearch -all -inline -exact -index 0 $arcs $o] $yp]
            lassign $arc - - type sense
            set g [::docap::kit::grid $kit $cell $o $yp]
            set slews [dict get $g slews]; set loads [dict get $g loads]
            if {$only ne ""} { set slews [dict get $only slews]; set loads [dict get $only loads] }
            set oe [expr {$to ? "rise" : "fall"}]
            set ri 0
            foreach sl $slews {
                set ci 0
                foreach c $loads {
                    set s [Sc [dict get $f idle]]
                    dict set s $xp [list $xa {} $xa]
                    dict set s $yp [list $ya {} $ya]
                    set dur [::docap::seq::deck::Dur $kit $sl]
                    set tc [expr {0.5e-9 + $dur}]
                    Set s $yp $tc [expr {1 - $ya}] $sl
                    set id d[incr k]
                    lappend pts [dict create id $id kind delay pins [Pins $s] out $o load $c oedge $oe \
                        tref [list $tc 0] tend [expr {$tc + $dur + $settle + 4 * [Rdrive $f] * $c * $cs}]]
                    lappend meta [list $id [list out $o $yp $type $sense] $oe $ri $ci $slews $loads]
                    incr ci
                }
                incr ri
            }
        }
    }
    return [list $pts $meta]
}

# docap::seq::char::NonSeqType --
#
#	Timing type and table of X's constraint against Y.
#
# Arguments:
#	how	setup or hold
#	x y	async entries of the constrained and related pins
#
# Results:
#	{timing_type table}.

proc ::docap::seq::char::NonSeqType {how x y} {
    # a pin's release edge: to its inactive level
    set yrise [expr {1 - [lindex $y 1]}]
    set xrise [expr {1 - [lindex $x 1]}]
    return [list non_seq_${how}_[expr {$yrise ? "rising" : "falling"}] [expr {$xrise ? "rise_constraint" : "fall_constraint"}]]
}

# docap::seq::char::NonSeqPoint --
#
#	The stimulus of one non-sequential point: both async pins active
#	from the start, then released, X's edge moving with the skew.
#
# Arguments:
#	kit	kit dict
#	f	the function (Prepare)
#	how	setup or hold (of X against Y)
#	x y	async entries {pin active-level value} of X and Y
#	sy sx	related (Y) and constrained (X) slews (library units)
#
# Results:
#	A partial point dict as Constraint's: pins tref tend crit xpass
#	xfail and final oedge (delay criterion) or level from (glitch).

proc ::docap::seq::char::NonSeqPoint {kit f how x y sy sx} {
    variable nonseq_bracket
    # the settling after the last edge: the cell's time base (seq_time.tcl)
    set settle [T $f settle]
    lassign $nonseq_bracket xpass xfail
    lassign $x xp xa xv
    lassign $y yp ya yv
    set o1 [lindex [dict get $f outputs] 0]
    set s [Sc [dict get $f idle]]
    dict set s $xp [list $xa {} $xa]
    dict set s $yp [list $ya {} $ya]
    set dx [::docap::seq::deck::Dur $kit $sx]
    set dy [::docap::seq::deck::Dur $kit $sy]
    # Y's release late enough that X's full ramp fits before it at the
    # far end of the bracket
    set span [expr {max(abs($xpass), abs($xfail))}]
    set ty [expr {0.5e-9 + max($span + $dx, $dy)}]
    Set s $yp $ty [expr {1 - $ya}] $sy
    # setup: t_X = t_Y - skew; hold: t_X = t_Y + skew
    set coef [expr {$how eq "setup" ? -1 : 1}]
    Set s $xp $ty [expr {1 - $xa}] $sx $coef
    # the level both active give the first output, and the level of the
    # pin released last
    set both [BothLevel $f $o1]
    set last [OutLevel $f $o1 [expr {$how eq "setup" ? $yv : $xv}]]
    set pt [dict create pins [Pins $s] xpass $xpass xfail $xfail]
    if {$last == $both} {
        dict set pt crit glitch; dict set pt level $last; dict set pt from 0.4e-9
        dict set pt tref [list $ty 0]
    } else {
        # the output moves when the pin released first lets the other act
        dict set pt crit delay; dict set pt final $last
        dict set pt oedge [expr {$last ? "rise" : "fall"}]
        dict set pt tref [expr {$how eq "setup" ? [list $ty $coef] : [list $ty 0]}]
    }
    dict set pt tend [expr {$ty + $span + max($dx, $dy) + $settle}]
    return $pt
}

# docap::seq::char::NonSeq --
#
#	The non-sequential points of a cell (called from Points): the clear
#	pin's setup and hold against the preset pin on the kit's grid, each
#	point written twice (the preset pin's table transposed).
#
# Arguments:
#	kit	kit dict
#	cell	full cell name
#	f	the function (Prepare)
#	cload	the output load of constraint points (library units)
#
# Results:
#	{points meta} in Points' form; {{} {}} for a cell without both
#	async pins.

proc ::docap::seq::char::NonSeq {kit cell f cload} {
    set pair [NonSeqPins $f]
    if {![llength $pair]} { return [list {} {}] }
    lassign $pair x y
    set pts {}; set meta {}; set k 0
    foreach how {setup hold} other {hold setup} {
        lassign [NonSeqType $how $x $y] type tab
        lassign [NonSeqType $other $y $x] ytype ytab
        lassign [CGrid $kit $cell [lindex $x 0] [lindex $y 0] $type] i1 i2
        set ri 0
        foreach sy $i1 {
            set ci 0
            foreach sx $i2 {
                set pt [NonSeqPoint $kit $f $how $x $y $sy $sx]
                set id n[incr k]
                dict set pt id $id; dict set pt kind bisect; dict set pt out [lindex [dict get $f outputs] 0]
                dict set pt load $cload; dict set pt pct [dict get $f pct]
                lappend pts $pt
                lappend meta [list $id [list in [lindex $x 0] [lindex $y 0] $type ""] $tab $ri $ci $i1 $i2] \
                    [list $id [list in [lindex $y 0] [lindex $x 0] $ytype ""] $ytab $ci $ri $i2 $i1]
                incr ci
            }
            incr ri
        }
    }
    return [list $pts $meta]
}

# docap::seq::char::nonseqprobe --
#
#	Check written non_seq_setup/non_seq_hold values against fresh
#	simulation, as docap::seq::char::probe does for the other
#	constraints: each value v simulated at v + delta (must pass) and
#	v - delta (must fail), each table with its own stimulus (the preset
#	pin's too, not the clear pin's transposed).
#
# Arguments:
#	kit	kit dict
#	data	dict cell -> characterisation (as written)
#	delta	the margin (s)
#
# Results:
#	A list of dicts: cell pin related type table i j value (library
#	units), pass (at v + delta), fail (1 when v - delta fails, as it
#	must).

proc ::docap::seq::char::nonseqprobe {kit data delta} {
    set ts [dict get $kit time_scale]
    set all [dict create]; set meta [dict create]
    set k 0
    dict for {cell d} $data {
        if {![dict exists $d seq]} continue
        set f [Prepare $kit $cell]
        set pair [NonSeqPins $f]
        if {![llength $pair]} continue
        set o1 [lindex [dict get $f outputs] 0]
        set cload [lindex [dict get [::docap::kit::grid $kit $cell $o1 [dict get $f clock]] loads] $::docap::seq::char::cload_index]
        set pts {}
        dict for {p pd} [dict get $d inputs] {
            foreach c [dict get $pd constraints] {
                set type [dict get $c timing_type]
                if {![regexp {^non_seq_(setup|hold)_} $type -> how]} continue
                set x [lindex $pair [expr {[lindex $pair 0 0] eq $p ? 0 : 1}]]
                set y [lindex $pair [expr {[lindex $pair 0 0] eq $p ? 1 : 0}]]
                dict for {tab rows} [dict get $c tables] {
                    set i 0
                    foreach sy [dict get $c index_1] row $rows {
                        set j 0
                        foreach sx [dict get $c index_2] v $row {
                            set pt [NonSeqPoint $kit $f $how $x $y $sy $sx]
                            set vs [expr {$v * $ts}]
                            set id p[incr k]
                            dict set pt id $id; dict set pt kind probe; dict set pt out $o1
                            dict set pt load $cload; dict set pt pct [dict get $f pct]
                            set lo [dict get $pt xfail]; set hi [dict get $pt xpass]
                            dict set pt xs [list [expr {min($hi, $vs + $delta)}] [expr {max($lo, $vs - $delta)}]]
                            lappend pts $pt
                            dict set meta $id [dict create cell $cell pin $p related [dict get $c related_pin] type $type table $tab i $i j $j value $v]
                            incr j
                        }
                        incr i
                    }
                }
            }
        }
        dict set all $cell $pts
    }
    set vals [::docap::seq::deck::run $kit $all "non-sequential probes"]
    set out {}
    dict for {cell byid} $vals {
        dict for {id v} $byid {
            lassign $v okp okm
            lappend out [dict merge [dict get $meta $id] [dict create pass [expr {round($okp)}] fail [expr {1 - round($okm)}]]]
        }
    }
    return $out
}
