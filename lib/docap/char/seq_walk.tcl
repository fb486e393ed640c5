# seq_walk.tcl --
#
#	The walk of a sequential cell (docap::seq::function reads it): one
#	deck per cell in which one input toggles per step, in a fixed order
#	that reaches each vector from each pin, the outputs sampled near the
#	end of every step; and the latest time into a step at which an
#	output crosses Vdd/2, by which function doubles the step at a slow
#	corner until every output settles within settled x step.

namespace eval ::docap::seq {}

# docap::seq::Walk --
#
#	The pin toggled at each step of the walk: deterministic, the pin
#	least used from the current vector first, ties by a fixed LCG.
#
# Arguments:
#	n	number of inputs
#	len	number of steps
#
# Results:
#	A list of pin indices.

proc ::docap::seq::Walk {n len} {
    set seed 12345
    set used [dict create]
    set v 0
    set out {}
    for {set k 0} {$k < $len} {incr k} {
        set best {}; set bn 1e9
        for {set i 0} {$i < $n} {incr i} {
            set c [expr {[dict exists $used $v,$i] ? [dict get $used $v,$i] : 0}]
            if {$c < $bn} { set bn $c; set best [list $i] } elseif {$c == $bn} { lappend best $i }
        }
        set seed [expr {(1103515245 * $seed + 12345) % 2147483648}]
        set i [lindex $best [expr {($seed >> 16) % [llength $best]}]]
        dict incr used $v,$i
        lappend out $i
        set v [expr {$v ^ (1 << ($n-1-$i))}]
    }
    return $out
}

# docap::seq::walkdeck --
#
#	The walk deck of a cell.
#
# Arguments:
#	kit	a kit dict
#	cell	full cell name
#	st	the step (s), "" for the namespace's step
#
# Results:
#	{deck-text toggles}: toggles is the pin index toggled at each step
#	1..len (step 0 settles at the all-zero vector). The deck echoes the
#	samples s0..slen and "late": per output, the latest time into a
#	step (after the first 2n steps, which are not read) at which it
#	crosses Vdd/2, 0 when it never does.

proc ::docap::seq::walkdeck {kit cell {st ""}} {
    variable edge
    variable load
    # the step of this walk (a local: the namespace's step stays the first)
    set step [expr {$st ne "" ? $st : $::docap::seq::step}]
    set nl [::docap::netlist::get $kit $cell]
    set ins [dict get $nl inputs]
    set outs [dict get $nl outputs]
    set n [llength $ins]
    set vdd [dict get $kit vdd]
    set len [expr {max(64, 12 * $n * (1 << $n))}]
    set tog [Walk $n $len]
    # PWL of each pin: its level changes at the start of the steps that
    # toggle it
    set lvl [lrepeat $n 0]
    set pwl [lrepeat $n [list 0 0]]
    set k 1
    foreach i $tog {
        set t [expr {$k * $step}]
        set l [lindex $lvl $i]
        set nlv [expr {1 - $l}]
        lset lvl $i $nlv
        set p [lindex $pwl $i]
        lappend p [format %.6g $t] [expr {$l * $vdd}] [format %.6g [expr {$t + $edge}]] [expr {$nlv * $vdd}]
        lset pwl $i $p
        incr k
    }
    set src {}
    foreach p $ins w $pwl { lappend src "VIN_$p $p 0 pwl($w)" }
    set loads {}
    foreach o $outs { lappend loads "CLOAD_$o $o 0 $load" }
    set body {}
    for {set k 0} {$k <= $len} {incr k} {
        set t [format %.6g [expr {($k + 1) * $step - 0.1 * $step}]]
        set e "echo \"DOCAP s$k"
        set j 0
        foreach o $outs {
            lappend body "meas tran dw${j}_$k find v($o) at=$t"
            append e " \$&dw${j}_$k"
            incr j
        }
        lappend body "$e\""
    }
    # the latest crossing of Vdd/2 into a step, per output: the crossings
    # are where the output's level (above or below Vdd/2) changes between
    # two time points, their phase the time less the step's start
    set skipt [format %.6g [expr {(2 * $n + 1) * $step}]]
    set sf [format %.6g $step]
    lappend body "let dcw_n = length(time)" "let dcw_tt = time\[1,dcw_n-1\]"
    set e "echo \"DOCAP late"
    set j 0
    foreach o $outs {
        lappend body "let dcw_s$j = v($o) gt [expr {$vdd / 2.0}]" \
            "let dcw_c$j = abs(dcw_s$j\[1,dcw_n-1\] - dcw_s$j\[0,dcw_n-2\])" \
            "let dcw_p$j = (dcw_tt - floor(dcw_tt / $sf) * $sf) * dcw_c$j * (dcw_tt gt $skipt)" \
            "let dcw_l$j = vecmax(dcw_p$j)"
        append e " \$&dcw_l$j"
        incr j
    }
    lappend body "$e\""
    set map [::docap::deck::head $kit $nl "transient walk of $cell"]
    dict set map HEAD [::docap::deck::fill head $map]
    dict set map INPUTS [join $src \n]
    dict set map LOADS [join $loads \n]
    dict set map STEP $step
    dict set map EDGE $edge
    # the maximum time step: 20 ps at the first step, in proportion to a
    # doubled one (the walk reads levels; its edges are breakpoints), so
    # that a doubled walk costs what the first one does per step
    set r [expr {$step / $::docap::seq::step}]
    dict set map TMAX 20e-12
    if {$r > 1.0} { dict set map TMAX [format %.6g [expr {20e-12 * $r}]] }
    dict set map TSTOP [format %.6g [expr {($len + 1) * $step}]]
    dict set map BODY [join $body \n]
    return [list [::docap::deck::fill seq_walk $map] $tog]
}

# docap::seq::walkstep --
#
#	The step of the walk a cell's function was read from (function).
#
# Arguments:
#	kit	a kit dict
#	cell	full cell name
#
# Results:
#	Seconds; an error when its function was not read in this process.

proc ::docap::seq::walkstep {kit cell} {
    variable steps
    set nl [::docap::netlist::get $kit $cell]
    set key [list {*}[::docap::kit::memokey $kit] $cell [dict get $nl file]]
    if {![dict exists $steps $key]} { return -code error "docap: the function of $cell was not read by a walk in this process" }
    return [dict get $steps $key]
}
