# seq_run.tcl --
#
#	The spice view of sequential cells: every point of every cell
#	(seq_char.tcl) run through one pool round, assembled into the dict
#	docap::characterise::cells returns (area, inputs, outputs with
#	timings), with the function (seq) and, per input pin, its
#	constraint groups and whether it is a clock.
#
#	Pin capacitance of a sequential cell: the charge the pin's source
#	delivers over its ramp at the middle slew of its cell's output grid
#	(the combinational cells' choice, see reports/pincap.md), with the
#	outputs held: the state is loaded first and the data set equal to
#	it, so no edge moves an output.

namespace eval ::docap::seq::char {}

# docap::seq::char::Charges --
#
#	Pin-capacitance points of a cell: each input toggled both ways with
#	the outputs held.
#
# Arguments:
#	kit, cell, f	kit dict, full cell name, function (Prepare)
#	only	"" (every input at the middle slew of the cell's output
#		grid) or a dict pin, slew: that pin alone at that slew
#		(docap::pincap)

proc ::docap::seq::char::Charges {kit cell f {only ""}} {
    variable fast
    set fast [lindex [dict get $kit driver_waveform slews] 0]
    set clk [dict get $f clock]
    set o1 [lindex [dict get $f outputs] 0]
    set g [::docap::kit::grid $kit $cell $o1 $clk]
    set sl [lindex [dict get $g slews] $::docap::characterise::capslew_index]
    if {$only ne ""} { set sl [dict get $only slew] }
    set dur [::docap::seq::deck::Dur $kit $sl]
    set pts {}; set meta {}
    set k 0
    foreach p [dict get $f inputs] {
        if {$only ne "" && $p ne [dict get $only pin]} continue
        set s [Sc [dict get $f idle]]
        set q 0
        foreach x [dict get $f async] {
            if {[lindex $x 0] eq $p} { set q [lindex $x 2] }
        }
        set t 0.5e-9
        if {[dict get $f kind] ne "clock_gate"} {
            set t [Load s $f $q 0.2e-9]
            set a [Vec $f "\[{*}\$ev {}\] == $q && \[dict get \$a IQ\] == $q" "that holds $q"]
            foreach o [dict get $f others] { Set s $o $t [dict get $a $o] }
            set t [expr {$t + 0.3e-9}]
        }
        set l0 [lindex [dict get $s $p] 2]
        set t1 [expr {$t + $dur}]
        set t2 [expr {$t1 + 1.0e-9 + $dur}]
        Set s $p $t1 [expr {1 - $l0}] $sl
        Set s $p $t2 $l0 $sl
        foreach tt [list $t1 $t2] lv [list [expr {1 - $l0}] $l0] {
            set id c[incr k]
            lappend pts [dict create id $id kind charge pins [Pins $s] pin $p out $o1 load 0 \
                window [list [expr {$tt - $dur / 2.0}] [expr {$tt + $dur / 2.0}]] tend [expr {$t2 + $dur + 0.5e-9}]]
            lappend meta [list $id $p [expr {$lv ? "rise" : "fall"}]]
        }
    }
    return [list $pts $meta]
}

# docap::seq::char::cells --
#
#	Characterise sequential cells.
#
# Arguments:
#	kit	kit dict
#	cells	full cell names (each must be sequential)
#
# Results:
#	dict cell -> characterisation as docap::characterise::cells, plus
#	seq (the function) and per input: clock (0/1) and constraints (a
#	list of timings with rise_constraint/fall_constraint tables).

proc ::docap::seq::char::cells {kit cells} {
    set ts [dict get $kit time_scale]
    set cs [dict get $kit cap_scale]
    set vdd [dict get $kit vdd]
    set derate [dict get $kit slew_derate_from_library]
    set all [dict create]; set metas [dict create]; set fs [dict create]
    foreach cell $cells {
        set f [Prepare $kit $cell]
        dict set fs $cell $f
        lassign [Points $kit $cell $f] pts meta
        lassign [Charges $kit $cell $f] cpts cmeta
        # the power view (seq_power.tcl): the delay points' supply
        # energy, the input pins' held edges
        lassign [::docap::seq::power::points $kit $cell $f] epts emeta
        dict set all $cell [concat [::docap::seq::power::windows $kit $pts] $cpts $epts]
        dict set metas $cell [list $meta $cmeta $emeta]
    }
    set vals [::docap::seq::deck::run $kit $all "sequential cells"]
    set res [dict create]
    foreach cell $cells {
        set f [dict get $fs $cell]
        lassign [dict get $metas $cell] meta cmeta
        set v [dict get $vals $cell]
        set d [dict create area [::docap::characterise::area $kit $cell] seq $f inputs {} outputs {}]
        set caps [dict create]
        foreach m $cmeta {
            lassign $m id p dir
            set q [lindex [dict get $v $id] 0]
            set c [expr {($dir eq "rise" ? -$q : $q) / $vdd / $cs}]
            if {$c <= 0} {
                return -code error "docap: $cell pin $p: the $dir charge [format %.4g $q] C gives a capacitance that is not positive"
            }
            dict set caps $p $dir $c
        }
        foreach p [dict get $f inputs] {
            set r [dict get $caps $p rise]; set fa [dict get $caps $p fall]
            dict set d inputs $p [dict create capacitance [expr {($r + $fa) / 2.0}] rise_capacitance $r \
                fall_capacitance $fa clock [expr {$p eq [dict get $f clock]}] constraints {}]
        }
        foreach o [dict get $f outputs] {
            dict set d outputs $o [dict create function [dict get $f functions $o] three_state "" max_capacitance "" timings {}]
        }
        # tables: key -> table name -> rows
        set tabs [dict create]; set grids [dict create]
        foreach m $meta {
            lassign $m id where oe ri ci i1 i2
            set val [dict get $v $id]
            # an entry measured from several histories keeps the worst
            if {[lindex $where 0] eq "out"} {
                lassign $val dl tr
                set dn [expr {$oe eq "rise" ? "cell_rise" : "cell_fall"}]
                set tn [expr {$oe eq "rise" ? "rise_transition" : "fall_transition"}]
                Keep tabs [list $where $dn $ri $ci] [expr {$dl / $ts}]
                Keep tabs [list $where $tn $ri $ci] [expr {$tr / $ts / $derate}]
            } else {
                Keep tabs [list $where $oe $ri $ci] [expr {[lindex $val 0] / $ts}]
            }
            dict set grids $where [list $i1 $i2]
        }
        dict for {where t} $tabs {
            lassign $where side pin rel type sense
            lassign [dict get $grids $where] i1 i2
            set tables [dict create]
            dict for {name rows} $t {
                dict set tables $name [lmap {ri row} $rows {dict values $row}]
            }
            if {$side eq "out"} {
                set tm [dict create related_pin $rel timing_type $type timing_sense $sense index_1 $i1 index_2 $i2 tables $tables]
                set od [dict get $d outputs $pin]
                dict lappend od timings $tm
                set mc [lindex $i2 end]
                if {[dict get $od max_capacitance] eq "" || $mc < [dict get $od max_capacitance]} { dict set od max_capacitance $mc }
                dict set d outputs $pin $od
            } else {
                if {$type eq "min_pulse_width"} {
                    dict for {name rows} $tables { dict set tables $name [lindex $rows 0] }
                }
                set tm [dict create related_pin $rel timing_type $type index_1 $i1 index_2 $i2 tables $tables]
                set id [dict get $d inputs $pin]
                dict lappend id constraints $tm
                dict set d inputs $pin $id
            }
        }
        dict set res $cell $d
    }
    return [::docap::seq::power::attach $kit $res $fs $metas $vals]
}

# docap::seq::char::probe --
#
#	Check written constraint values against fresh simulation, from every
#	history: each value v of setup, hold, recovery and removal tables
#	is simulated at v + delta and v - delta from each history the
#	characterisation measures (Constraints), in plain runs at those
#	skews (not a bisection). A right value passes from every history at
#	v + delta and fails from at least one (the worst) at v - delta.
#
# Arguments:
#	kit	kit dict
#	data	dict cell -> characterisation (as written)
#	delta	the margin (s)
#
# Results:
#	A list of dicts: cell pin related type table i j value (library
#	units), pass (1 when every history passes at v + delta), fail (1
#	when some history fails at v - delta), and histories: a list of
#	{history pass fail} (fail 1: that history fails at v - delta). A
#	table whose value is right gives pass 1 fail 1.

proc ::docap::seq::char::probe {kit data delta} {
    set specs {}
    dict for {cell d} $data {
        if {![dict exists $d seq]} continue
        dict for {p pd} [dict get $d inputs] {
            foreach c [dict get $pd constraints] {
                set type [dict get $c timing_type]
                if {[lindex [split $type _] 0] ni {setup hold recovery removal}} continue
                dict for {tab rows} [dict get $c tables] {
                    set i 0
                    foreach sc [dict get $c index_1] row $rows {
                        set j 0
                        foreach sd [dict get $c index_2] v $row {
                            lappend specs [dict create cell $cell pin $p related [dict get $c related_pin] \
                                type $type table $tab i $i j $j sc $sc sd $sd value $v]
                            incr j
                        }
                        incr i
                    }
                }
            }
        }
    }
    return [ProbeRun $kit $specs $delta]
}

# docap::seq::char::ProbeRun --
#
#	The probe runs of constraint values (probe), every history of each.
#
# Arguments:
#	kit	kit dict
#	specs	a list of dicts: cell pin related type table i j, sc sd (the
#		slews, library units) and value (library units)
#	delta	the margin (s)
#
# Results:
#	As probe: each spec with pass, fail and histories added.

proc ::docap::seq::char::ProbeRun {kit specs delta} {
    set ts [dict get $kit time_scale]
    set all [dict create]; set hists [dict create]; set fs [dict create]
    set k 0; set e 0
    foreach m $specs {
        dict with m {}
        if {![dict exists $fs $cell]} { dict set fs $cell [Prepare $kit $cell] }
        set f [dict get $fs $cell]
        set o1 [lindex [dict get $f outputs] 0]
        set load [lindex [dict get [::docap::kit::grid $kit $cell $o1 [dict get $f clock]] loads] 0]
        set how [lindex [split $type _] 0]
        set x ""
        foreach a [dict get $f async] { if {[lindex $a 0] eq $pin} { set x $a } }
        set dlev [expr {$table eq "rise_constraint" ? 1 : 0}]
        set vs [expr {$value * $ts}]
        incr e
        foreach pt [Constraints $kit $f $how $pin $dlev $sc $sd $x] {
            set id q[incr k]
            dict set pt id $id; dict set pt kind probe; dict set pt out $o1
            dict set pt load $load; dict set pt pct [dict get $f pct]
            dict set pt label [Label $kit $cell $pin $type $table "($i,$j)" probe, [dict get $pt history]]
            # within the bracket the stimulus was built for
            set lo [dict get $pt xfail]; set hi [dict get $pt xpass]
            dict set pt xs [list [expr {min($hi, $vs + $delta)}] [expr {max($lo, $vs - $delta)}]]
            dict lappend all $cell $pt
            dict lappend hists $e [list $cell $id [dict get $pt history]]
        }
    }
    set vals [::docap::seq::deck::run $kit $all "constraint probes"]
    set out {}
    set e 0
    foreach m $specs {
        set pass 1; set fail 0; set hs {}
        foreach h [dict get $hists [incr e]] {
            lassign $h cell id hist
            lassign [dict get $vals $cell $id] okp okm
            set hp [expr {round($okp)}]; set hf [expr {1 - round($okm)}]
            if {!$hp} { set pass 0 }
            if {$hf} { set fail 1 }
            lappend hs [list $hist $hp $hf]
        }
        lappend out [dict merge [dict remove $m sc sd] [dict create pass $pass fail $fail histories $hs]]
    }
    return $out
}

# docap::seq::char::capslew --
#
#	The input slew of a sequential cell's pin-capacitance runs: the
#	middle slew of its first output's grid from the clock (Charges).

proc ::docap::seq::char::capslew {kit cell f} {
    set g [::docap::kit::grid $kit $cell [lindex [dict get $f outputs] 0] [dict get $f clock]]
    return [lindex [dict get $g slews] $::docap::characterise::capslew_index]
}

# docap::seq::char::pincap --
#
#	The capacitance of a sequential cell's input pin as write_liberty
#	measures it (Charges: the charge over the input ramp with the
#	outputs held), at one slew; for docap::pincap.
#
# Arguments:
#	kit	kit dict
#	cell	full cell name (sequential)
#	pin	an input pin
#	slew	input slew (library time units), "" for Charges' own
#
# Results:
#	dict rise|fall -> capacitance (library units), slew -> the slew; an
#	error naming the cell's inputs when pin is none of them.

proc ::docap::seq::char::pincap {kit cell pin slew} {
    set f [Prepare $kit $cell]
    if {$pin ni [dict get $f inputs]} {
        return -code error "docap::pincap: \"$pin\" is not an input of $cell (inputs: [join [dict get $f inputs] {, }])"
    }
    if {$slew eq ""} { set slew [capslew $kit $cell $f] }
    lassign [Charges $kit $cell $f [dict create pin $pin slew $slew]] pts meta
    set short [regsub "^[dict get $kit lib]__" $cell ""]
    set v [dict get [::docap::seq::deck::run $kit [dict create $cell $pts] "pin capacitance $short $pin"] $cell]
    set res [dict create slew $slew]
    foreach m $meta {
        lassign $m id p dir
        set q [lindex [dict get $v $id] 0]
        dict set res $dir [expr {($dir eq "rise" ? -$q : $q) / [dict get $kit vdd] / [dict get $kit cap_scale]}]
    }
    return $res
}

# docap::seq::char::arcgrid --
#
#	The kit's grid of a sequential cell's output arc, or an error that
#	names the arcs the cell has and, for a data pin, where its timing
#	is (setup and hold constraints written by docap::write_liberty).
#
# Arguments:
#	kit	kit dict
#	cell	full cell name (sequential)
#	from	related pin
#	to	output pin
#
# Results:
#	dict slews loads (docap::kit::grid).

proc ::docap::seq::char::arcgrid {kit cell from to} {
    set f [Prepare $kit $cell]
    set have {}
    foreach a [OutArcs $f] {
        lassign $a o rel type
        if {$o eq $to && $rel eq $from} { return [::docap::kit::grid $kit $cell $to $from] }
        lappend have "$rel->$o ($type)"
    }
    set msg "docap::delay: no arc from \"$from\" to \"$to\" in $cell, a sequential cell: its arcs are [join $have {, }]"
    if {$from in [dict get $f data]} {
        append msg "; the setup and hold of $from to [dict get $f clock] are constraints, which docap::write_liberty writes"
    }
    return -code error $msg
}

# docap::seq::char::delay --
#
#	Delay and output transition of a sequential cell's output arc from
#	one pin to another (clock to output, async pin to output, a
#	latch's data to output), measured as write_liberty measures them
#	(Points), on given axes; for docap::delay.
#
# Arguments:
#	kit	kit dict
#	cell	full cell name (sequential)
#	from	related pin
#	to	output pin
#	slews	input slews (library time units)
#	loads	output loads (library capacitance units)
#
# Results:
#	dict "timing_type timing_sense" -> table name (cell_rise cell_fall
#	rise_transition fall_transition) -> rows (one per slew).

proc ::docap::seq::char::delay {kit cell from to slews loads} {
    set f [Prepare $kit $cell]
    lassign [Points $kit $cell $f [dict create out $to rel $from slews $slews loads $loads]] pts meta
    if {![llength $pts]} {
        return -code error "docap::delay: no arc from \"$from\" to \"$to\" in $cell"
    }
    set short [regsub "^[dict get $kit lib]__" $cell ""]
    set v [dict get [::docap::seq::deck::run $kit [dict create $cell $pts] "delay $short $from->$to"] $cell]
    set ts [dict get $kit time_scale]
    set derate [dict get $kit slew_derate_from_library]
    set tabs [dict create]
    foreach m $meta {
        lassign $m id where oe ri ci
        lassign [dict get $v $id] dl tr
        set key [join [lrange $where 3 4]]
        set dn [expr {$oe eq "rise" ? "cell_rise" : "cell_fall"}]
        set tn [expr {$oe eq "rise" ? "rise_transition" : "fall_transition"}]
        Keep tabs [list $key $dn $ri $ci] [expr {$dl / $ts}]
        Keep tabs [list $key $tn $ri $ci] [expr {$tr / $ts / $derate}]
    }
    set res [dict create]
    dict for {key t} $tabs {
        dict for {name rows} $t {
            dict set res $key $name [lmap {ri row} $rows {dict values $row}]
        }
    }
    return $res
}
