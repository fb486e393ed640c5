# seq_time.tcl --
#
#	The time base of a sequential cell's stimuli at the kit's corner.
#	No wait of a stimulus is a fixed number of seconds: the kit's
#	corners differ by more than 2x in speed (the ss_n40C_1v60 grids have
#	slews up to 5 ns, tt's 1.5 ns), so every load pulse, settling time
#	and bisection margin is a multiple of the cell's own clock-to-output
#	delay at that corner (tq: the fastest slew of the output's grid, its
#	smallest load), measured by a short run before the cell's points are
#	built (Timebase), and every ramp is placed by its own extent in the
#	kit's driver waveform at its slew (Ramp).
#
#	A constraint's bisection bracket (Bracket) follows from the same: at
#	the pass end the constrained edge's ramp lies wholly on the safe
#	side of the related edge's ramp with margin x tq between them, at the
#	fail end wholly on the other side with the same margin. Each point
#	carries a label naming the cell, pin, constraint, table, grid point
#	and history: a point that cannot be placed, or whose bracket ends do
#	not pass and fail, is an error that names it.
#
#	A table entry measured from several histories (side vectors, the
#	state before an async assert, the clock level at an async edge, the
#	clock phase before the capturing edge) keeps the worst (Keep), as the
#	plain group of a combinational arc is the worst over its sensitising
#	vectors.

namespace eval ::docap::seq::char {
    # multiples of tq: the load pulse (data load_setup before the clock's
    # active edge, the pulse load_width wide, load_after after its end),
    # the gap between setting a vector and the next edge that depends on
    # it, the settling after the last edge, the bisection margin, and the
    # short clock phase before a flip-flop's capturing edge (one history
    # of setup and hold, seq_cons.tcl), and the pulse that closes the
    # latch in the clocked histories of a clock gate's and a latch's
    # setup (seq_cons.tcl, seq_gate.tcl): the latch's floating stack
    # node moves on while the latch is closed, so the longer the pulse
    # the later the data may move; measured on sdlclkp_1 (plain netlist, tt, 0.01 ns
    # slews, an independent deck): GATE's setup 110.75, 110.80, 110.81,
    # 110.86 and 110.89 ps after a closing pulse of 0.2, 0.5, 1, 3 and
    # 10 ns, SCE's 121.91 to 122.05 ps; dlxtp_1's D (falling) 38.79,
    # 38.99 and 39.20 ps after 0.3, 1 and 3.5 ns. 20 tq is 1.19 ns for
    # sdlclkp_1 there, 3.49 ns for dlxtp_1
    variable times {load_setup 2.0 load_width 1.5 load_after 1.0 gap 2.0 settle 3.5 margin 3.0 short 1.5 clocked 20.0}
    # the clock-to-output delay the time-base run itself assumes (s):
    # long enough for every corner of the kit
    variable tqguess 2.0e-9
    # the least output resistance a loaded output's settling assumes
    # (ohm; Rdrive)
    variable rfloor 5e3
    # the output resistance the time-base run itself assumes (ohm): more
    # than any corner's (ss_n40C_1v60's dfxtp_1 Q: 13.8 kohm)
    variable rguess 50e3
}

# docap::seq::char::T --
#
#	A stimulus time of the cell at its corner.
#
# Arguments:
#	f	the function (Prepare), with tq
#	name	a key of times
#
# Results:
#	Seconds.

proc ::docap::seq::char::T {f name} {
    variable times
    return [expr {[dict get $times $name] * [dict get $f tq]}]
}

# docap::seq::char::Ramp --
#
#	The extent of the kit's driver ramp at a slew about its input
#	threshold crossing, the larger of rise and fall.
#
# Arguments:
#	kit	kit dict
#	slew	the kit's slew (library units)
#
# Results:
#	{dur before after}: the full duration, the time from the ramp's
#	start to its threshold crossing, and from the crossing to its end (s).

proc ::docap::seq::char::Ramp {kit slew} {
    set vdd [dict get $kit vdd]
    set before 0.0; set after 0.0
    foreach dir {rise fall} {
        lassign [::docap::measure::ramp $kit $slew $dir 0.0] pts dur
        set vth [expr {[dict get $kit input_threshold_pct_$dir] / 100.0 * $vdd}]
        set off [::docap::seq::deck::Cross $pts $vth]
        set before [expr {max($before, $off)}]
        set after [expr {max($after, $dur - $off)}]
    }
    return [list $dur $before $after]
}

# docap::seq::char::Bracket --
#
#	The bisection bracket of a constraint at a grid point.
#
# Arguments:
#	kit	kit dict
#	f	the function, with tq
#	how	setup, recovery (the constrained edge x before the related
#		one) or hold, removal (x after it)
#	sc sd	related and constrained slews (library units)
#
# Results:
#	{xpass xfail} (s): at xpass the constrained ramp ends margin x tq
#	before the related ramp starts (setup, recovery) or starts that much
#	after it ends (hold, removal); at xfail the other way round.

proc ::docap::seq::char::Bracket {kit f how sc sd} {
    set m [T $f margin]
    lassign [Ramp $kit $sc] dc bc ac
    lassign [Ramp $kit $sd] dd bd ad
    # constrained ramp wholly before the related one, and wholly after
    set before [expr {$ad + $bc + $m}]
    set after [expr {$ac + $bd + $m}]
    if {$how in {setup recovery}} { return [list $before [expr {-$after}]] }
    return [list $after [expr {-$before}]]
}

# docap::seq::char::Timebase --
#
#	The cell's clock-to-output delay at the kit's corner: the clock (a
#	latch's opening edge, a clock gate's CLK) to the first output, the
#	larger of its two edges, at the fastest slew and smallest load of
#	the output's grid, from a run whose waits assume tqguess; and the
#	output's delay per unit load at that corner (the same arc at the
#	grid's largest load), which sets how long a loaded output takes to
#	settle (Rdrive).
#
# Arguments:
#	kit	kit dict
#	cell	full cell name
#	f	the function (Prepare, without tq)
#
# Results:
#	{tq slope}: seconds, and seconds per farad (ohms); an error naming
#	the cell when the run gives no delay.

proc ::docap::seq::char::Timebase {kit cell f} {
    variable tqguess
    variable rguess
    dict set f tq $tqguess
    dict set f slope $rguess
    set o1 [lindex [dict get $f outputs] 0]
    set clk [dict get $f clock]
    set g [::docap::kit::grid $kit $cell $o1 $clk]
    set loads [dict get $g loads]
    set only [dict create out $o1 rel $clk slews [lrange [dict get $g slews] 0 0] \
        loads [list [lindex $loads 0] [lindex $loads end]]]
    lassign [Points $kit $cell $f $only] pts meta
    # the time base needs no finer step than a constraint point's
    set pts [lmap pt $pts { dict set pt tmax $::docap::seq::deck::tmaxbisect }]
    set short [regsub "^[dict get $kit lib]__" $cell ""]
    set v [dict get [::docap::seq::deck::run $kit [dict create $cell $pts] "time base $short"] $cell]
    set tq 0.0; set big 0.0
    foreach pt $pts {
        set d [lindex [dict get $v [dict get $pt id]] 0]
        if {[dict get $pt load] == [lindex $loads 0]} { set tq [expr {max($tq, $d)}] } else { set big [expr {max($big, $d)}] }
    }
    if {!($tq > 0 && $tq < $tqguess)} {
        return -code error "docap: $short: the clock-to-output delay of its time base ([format %.4g $tq] s) is not between 0 and [format %.4g $tqguess] s"
    }
    set dc [expr {([lindex $loads end] - [lindex $loads 0]) * [dict get $kit cap_scale]}]
    set slope [expr {$dc > 0 ? max(0.0, ($big - $tq) / $dc) : 0.0}]
    return [list $tq $slope]
}

# docap::seq::char::Rdrive --
#
#	The resistance that sets a loaded output's settling at the corner:
#	the output's measured delay per unit load (Timebase), at least
#	rfloor. A delay point waits 4 x Rdrive x C beyond its ramp and the
#	settling time. Measured (Magic): dfxtp_1's Q takes 6.5 kohm (tt) and
#	13.8 kohm (ss_n40C_1v60) per unit load; a fixed 5 kohm left Q short
#	of its rail at ss at the grid's largest load (0.263 pF).
#
# Arguments:
#	f	the function (Prepare), with slope

proc ::docap::seq::char::Rdrive {f} {
    variable rfloor
    return [expr {max($rfloor, [dict exists $f slope] ? [dict get $f slope] : 0.0)}]
}

# docap::seq::char::Label --
#
#	What a point is, for error messages and deck comments: no quote,
#	dollar, bracket, redirection or separator (the label is echoed by
#	ngspice).

proc ::docap::seq::char::Label {kit cell args} {
    set short [regsub "^[dict get $kit lib]__" $cell ""]
    return [string map {\" ' \$ "" \[ ( \] ) \{ ( \} ) > "" < "" | "" ; "" & ""} [join [concat $short $args]]]
}

# docap::seq::char::Keep --
#
#	Store a table value, the worst (largest) over the histories that
#	measured the same entry.
#
# Arguments:
#	var	name of a dict variable in the caller
#	keys	the entry's keys
#	value	the new value

proc ::docap::seq::char::Keep {var keys value} {
    upvar 1 $var d
    if {[dict exists $d {*}$keys]} { set value [expr {max([dict get $d {*}$keys], $value)}] }
    dict set d {*}$keys $value
}
