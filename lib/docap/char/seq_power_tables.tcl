# seq_power_tables.tcl --
#
#	The points and tables of a sequential cell's power view (the
#	convention is stated in seq_power.tcl): the energy points of the
#	input pins' held edges, the energy windows of the timing tables'
#	delay points, the input pins' plain groups and the outputs'
#	increments, attached to the characterisation; and `measure`, the
#	same on part of the grids.

namespace eval ::docap::seq::power {}

# docap::seq::power::Slews --
#
#	The slews of a pin's input-power table: the related-slew axis of the
#	first output arc the pin is related to, else of the clock's (the
#	combinational view's rule: a pin's own arc, else the cell's first).

proc ::docap::seq::power::Slews {kit cell f p} {
    set first ""
    foreach a [::docap::seq::char::OutArcs $f] {
        lassign $a o rel
        set g [::docap::kit::grid $kit $cell $o $rel]
        if {$rel eq $p} { return [dict get $g slews] }
        if {$first eq "" && $rel eq [dict get $f clock]} { set first [dict get $g slews] }
    }
    return $first
}

# docap::seq::power::points --
#
#	The energy points of a cell's input pins: for every pin, every held
#	state of each edge (Held), at every slew of the pin's grid. A rising
#	edge whose state after it is a held state of the falling edge runs
#	with that falling edge in one transient (two windows).
#
# Arguments:
#	kit	kit dict
#	cell	full cell name
#	f	the function (Prepare)
#	only	"" (every pin on its grid) or a dict pin -> slews
#	clev	the clock's level of the data pins' vectors ("": idle)
#
# Results:
#	{points meta}: points of kind energy (seq_deck.tcl), meta a list of
#	{id pin slew dirs state}: dirs the edge of each window, state the
#	state before the first.

proc ::docap::seq::power::points {kit cell f {only ""} {clev ""}} {
    variable settle
    set ::docap::seq::char::fast [lindex [dict get $kit driver_waveform slews] 0]
    set o1 [lindex [dict get $f outputs] 0]
    set pts {}; set meta {}; set k 0
    foreach p [dict get $f inputs] {
        if {$only ne "" && ![dict exists $only $p]} continue
        set slews [expr {$only ne "" ? [dict get $only $p] : [Slews $kit $cell $f $p]}]
        set rises [Held $f $p rise $clev]
        set falls [Held $f $p fall $clev]
        if {![llength $rises] || ![llength $falls]} {
            return -code error "docap: $cell pin $p: no vector at which its [expr {[llength $rises] ? "falling" : "rising"}] edge moves no output"
        }
        # runs: {state dirs}
        set runs {}
        foreach st $rises {
            set n [toggle $f $st $p]
            set i [lsearch -exact $falls $n]
            if {$i >= 0} {
                lappend runs [list $st {rise fall}]
                set falls [lreplace $falls $i $i]
            } else {
                lappend runs [list $st rise]
            }
        }
        foreach st $falls { lappend runs [list $st fall] }
        foreach run $runs {
            lassign $run st dirs
            foreach sl $slews {
                set s [::docap::seq::char::Sc [dict get $f idle]]
                set t [reach s $f $st 0.2e-9]
                set dur [::docap::seq::deck::Dur $kit $sl]
                set wins {}
                foreach dir $dirs {
                    set t50 [expr {$t + $dur}]
                    ::docap::seq::char::Set s $p $t50 [expr {$dir eq "rise"}] $sl
                    set t [expr {$t50 + $dur + $settle}]
                    lappend wins [list [expr {$t50 - $dur}] $t]
                }
                set id e[incr k]
                lappend pts [dict create id $id kind energy pins [::docap::seq::char::Pins $s] out $o1 load 0 \
                    windows $wins tend $t]
                lappend meta [list $id $p $sl $dirs $st]
            }
        }
    }
    return [list $pts $meta]
}

# docap::seq::power::windows --
#
#	The energy window of each delay point: from its measured edge's 50 %
#	time less that ramp's duration (before the ramp starts, after the
#	loading edges have settled) to the point's end (the output within
#	its settling). Other points are returned as they are.
#
# Arguments:
#	kit	kit dict
#	pts	points of docap::seq::char::Points
#
# Results:
#	The points, delay points with ewin {from to} (s).

proc ::docap::seq::power::windows {kit pts} {
    set out {}
    foreach pt $pts {
        if {[dict get $pt kind] eq "delay"} {
            set tc [lindex [dict get $pt tref] 0]
            set sl ""
            dict for {p spec} [dict get $pt pins] {
                foreach e [lindex $spec 1] {
                    if {abs([lindex $e 0] - $tc) < 1e-15 && [lindex $e 3] == 0} { set sl [lindex $e 1] }
                }
            }
            if {$sl eq ""} {
                return -code error "docap::seq::power: delay point [dict get $pt id] has no edge at its reference time [format %.4g $tc] s"
            }
            dict set pt ewin [list [expr {$tc - [::docap::seq::deck::Dur $kit $sl]}] [dict get $pt tend]]
        }
        lappend out $pt
    }
    return $out
}

# docap::seq::power::Energy --
#
#	Joules from a supply charge (the integral of i(VPWR)+i(VPB), negative
#	while they deliver).

proc ::docap::seq::power::Energy {kit q} {
    return [expr {-[dict get $kit vdd] * $q}]
}

# docap::seq::power::inputs --
#
#	Input-pin tables from the values of points.
#
# Arguments:
#	kit	kit dict
#	meta	meta of points
#	v	dict id -> values (one supply charge per window)
#
# Results:
#	dict pin -> {slews {..} rise_power {..} fall_power {..}} (library
#	energy units, the mean over the held vectors at each slew) and
#	pin -> joules -> dir -> slew -> J (for the increments).

proc ::docap::seq::power::inputs {kit meta v} {
    set es [::docap::power::escale $kit]
    set sum [dict create]; set cnt [dict create]; set slews [dict create]
    foreach m $meta {
        lassign $m id p sl dirs
        if {![dict exists $slews $p] || $sl ni [dict get $slews $p]} { dict lappend slews $p $sl }
        foreach dir $dirs q [dict get $v $id] {
            set e [Energy $kit $q]
            set key [list $p $dir $sl]
            dict set sum $key [expr {([dict exists $sum $key] ? [dict get $sum $key] : 0.0) + $e}]
            dict incr cnt $key
        }
    }
    set out [dict create]
    dict for {p sls} $slews {
        set d [dict create slews $sls]
        foreach dir {rise fall} {
            set row {}
            foreach sl $sls {
                set key [list $p $dir $sl]
                set e [expr {[dict get $sum $key] / [dict get $cnt $key]}]
                lappend row [expr {$e / $es}]
                dict set out $p joules $dir $sl $e
            }
            dict set d ${dir}_power $row
        }
        dict set out $p table $d
    }
    return $out
}

# docap::seq::power::Dir --
#
#	The related pin's edge of an output event: a clock's edge from its
#	timing type, else from the sense (positive_unate: the output's own
#	direction).

proc ::docap::seq::power::Dir {type sense oe} {
    switch -- $type {
        rising_edge { return rise }
        falling_edge { return fall }
    }
    if {$sense eq "positive_unate"} { return $oe }
    return [expr {$oe eq "rise" ? "fall" : "rise"}]
}

# docap::seq::power::Plain --
#
#	A pin's plain-group energy (J) of one edge at a slew (matched within
#	a relative 1e-6).

proc ::docap::seq::power::Plain {ins cell p dir sl} {
    if {![dict exists $ins $p joules $dir]} {
        return -code error "docap: $cell pin $p has no held $dir energy to take out of its output's increment"
    }
    dict for {s e} [dict get $ins $p joules $dir] {
        if {abs($s - $sl) <= 1e-6 * max(abs($s), abs($sl))} { return $e }
    }
    return -code error "docap: $cell pin $p has no held $dir energy at slew $sl (its slews: [dict keys [dict get $ins $p joules $dir]])"
}

# docap::seq::power::outtables --
#
#	Output internal_power groups from the delay points' energies.
#
# Arguments:
#	kit	kit dict
#	cell	full cell name
#	f	the function
#	meta	the timing meta of docap::seq::char::Points
#	v	dict id -> values of the run (delay points: delay transition
#		supply-charge)
#	ins	the result of inputs
#
# Results:
#	dict output -> list of groups {related_pin index_1 index_2 tables
#	vectors {}}, tables rise_power/fall_power rows (library units).

proc ::docap::seq::power::outtables {kit cell f meta v ins} {
    set vdd [dict get $kit vdd]
    set cs [dict get $kit cap_scale]
    set es [::docap::power::escale $kit]
    # an event moves every output at once (Q and Q_N), a clock gate's one
    set moving [llength [dict get $f outputs]]
    set tabs [dict create]; set grids [dict create]
    set sum [dict create]; set cnt [dict create]
    foreach m $meta {
        lassign $m id where oe ri ci slews loads
        if {[lindex $where 0] ne "out"} continue
        lassign $where side o rel type sense
        set val [dict get $v $id]
        if {[llength $val] < 3} {
            return -code error "docap: $cell $rel->$o point $id carries no supply energy"
        }
        set sl [lindex $slews $ri]; set c [lindex $loads $ci]
        set e [Energy $kit [lindex $val 2]]
        set p [Plain $ins $cell $rel [Dir $type $sense $oe] $sl]
        set x [expr {($e - $p - 0.5 * $c * $cs * $vdd * $vdd) / $moving / $es}]
        # several histories of one entry (a clear or preset at either
        # clock level): their mean, as a combinational arc's plain group
        # is the mean over its vectors (OpenSTA weighs them alike)
        set k [list [list $o $rel] ${oe}_power $ri $ci]
        dict set sum {*}$k [expr {([dict exists $sum {*}$k] ? [dict get $sum {*}$k] : 0.0) + $x}]
        dict set cnt {*}$k [expr {([dict exists $cnt {*}$k] ? [dict get $cnt {*}$k] : 0) + 1}]
        dict set tabs {*}$k [expr {[dict get $sum {*}$k] / [dict get $cnt {*}$k]}]
        dict set grids [list $o $rel] [list $slews $loads]
    }
    set out [dict create]
    dict for {key t} $tabs {
        lassign $key o rel
        lassign [dict get $grids $key] i1 i2
        set tables [dict create]
        foreach name {rise_power fall_power} {
            if {![dict exists $t $name]} continue
            dict set tables $name [lmap {ri row} [lsort -stride 2 -integer -index 0 [dict get $t $name]] {
                lmap {ci x} [lsort -stride 2 -integer -index 0 $row] {set x}
            }]
        }
        dict lappend out $o [dict create related_pin $rel index_1 $i1 index_2 $i2 tables $tables vectors {}]
    }
    return $out
}

# docap::seq::power::attach --
#
#	The power view of characterised sequential cells: internal_power of
#	every input (plain group) and output (per related pin), leakage per
#	state and cell_leakage_power (seq_leak.tcl), max_transition on every
#	pin and max_capacitance of every output confirmed by a fresh run
#	(seq_power_limits.tcl). Leakage and the confirmations run in one
#	pool round.
#
# Arguments:
#	kit	kit dict
#	res	dict cell -> characterisation (docap::seq::char::cells)
#	fs	dict cell -> function (Prepare)
#	metas	dict cell -> {timing-meta charge-meta energy-meta}
#	vals	dict cell -> id -> values of the run
#
# Results:
#	The characterisation with the power view.

proc ::docap::seq::power::attach {kit res fs metas vals} {
    set mt [dict get $kit default_max_transition]
    dict for {cell d} $res {
        set f [dict get $fs $cell]
        lassign [dict get $metas $cell] meta cmeta emeta
        set v [dict get $vals $cell]
        set ins [inputs $kit $emeta $v]
        dict for {p pd} [dict get $d inputs] {
            set ip {}
            if {[dict exists $ins $p table]} {
                set t [dict get $ins $p table]
                lappend ip [dict create side {} index_1 [dict get $t slews] \
                    tables [dict create rise_power [dict get $t rise_power] fall_power [dict get $t fall_power]]]
            }
            dict set d inputs $p internal_power $ip
            dict set d inputs $p max_transition $mt
        }
        set outs [outtables $kit $cell $f $meta $v $ins]
        dict for {o od} [dict get $d outputs] {
            dict set d outputs $o internal_power [expr {[dict exists $outs $o] ? [dict get $outs $o] : {}}]
            dict set d outputs $o max_transition $mt
        }
        dict set res $cell $d
    }
    return [::docap::seq::power::limits::attach $kit $res $fs]
}

# docap::seq::power::measure --
#
#	The power view of sequential cells on part of the kit's grids, by
#	the same points and tables as the characterisation (for tests and
#	studies that need a few grid points, not the timing view).
#
# Arguments:
#	kit	kit dict
#	cells	full cell names
#	si li	indices into each arc's slews and loads ("": all)
#	leak	1: the leakage states too
#
# Results:
#	dict cell -> the power view in the characterisation's form: seq
#	(the function), inputs (pin -> internal_power, one plain group),
#	outputs (output -> internal_power), leakage and cell_leakage_power
#	(with leak).

proc ::docap::seq::power::measure {kit cells {si ""} {li ""} {leak 1}} {
    set all [dict create]; set metas [dict create]; set fs [dict create]
    foreach cell $cells {
        set f [::docap::seq::char::Prepare $kit $cell]
        dict set fs $cell $f
        set pts {}; set meta {}; set n 0
        foreach a [::docap::seq::char::OutArcs $f] {
            lassign $a o rel
            set g [::docap::kit::grid $kit $cell $o $rel]
            set sl [Pick [dict get $g slews] $si]; set ld [Pick [dict get $g loads] $li]
            lassign [::docap::seq::char::Points $kit $cell $f [dict create out $o rel $rel slews $sl loads $ld]] p1 m1
            incr n
            foreach pt $p1 m $m1 {
                dict set pt id a${n}_[dict get $pt id]
                lappend pts $pt
                lappend meta [lreplace $m 0 0 [dict get $pt id]]
            }
        }
        set only [dict create]
        foreach p [dict get $f inputs] { dict set only $p [Pick [Slews $kit $cell $f $p] $si] }
        lassign [points $kit $cell $f $only] epts emeta
        dict set all $cell [concat [windows $kit $pts] $epts]
        dict set metas $cell [list $meta $emeta]
    }
    set vals [::docap::seq::deck::run $kit $all "sequential power"]
    set res [dict create]
    foreach cell $cells {
        lassign [dict get $metas $cell] meta emeta
        set v [dict get $vals $cell]
        set ins [inputs $kit $emeta $v]
        set f [dict get $fs $cell]
        set d [dict create seq $f inputs {} outputs {}]
        dict for {p x} $ins {
            set t [dict get $x table]
            dict set d inputs $p internal_power [list [dict create side {} index_1 [dict get $t slews] \
                tables [dict create rise_power [dict get $t rise_power] fall_power [dict get $t fall_power]]]]
        }
        dict for {o gs} [outtables $kit $cell $f $meta $v $ins] { dict set d outputs $o internal_power $gs }
        dict set res $cell $d
    }
    if {$leak} {
        set l [::docap::seq::leak::states $kit $fs]
        foreach cell $cells {
            set vs [lmap s [dict get $l $cell] {dict get $s value}]
            dict set res $cell leakage [dict get $l $cell]
            dict set res $cell cell_leakage_power [expr {[::tcl::mathop::+ {*}$vs] / [llength $vs]}]
        }
    }
    return $res
}

proc ::docap::seq::power::Pick {l idx} {
    if {$idx eq ""} { return $l }
    return [lmap i $idx {lindex $l $i}]
}

# docap::seq::power::note --
#
#	The sentence of the written Liberty's header comment that states the
#	sequential cells' power convention ("" when no sequential cell
#	carries a power view).
#
# Arguments:
#	data	dict cell -> characterisation
#
# Results:
#	Text.

proc ::docap::seq::power::note {data} {
    set any 0
    dict for {cell d} $data {
        if {[dict exists $d seq] && [dict exists $d leakage]} { set any 1 }
    }
    if {!$any} { return "" }
    return "\n   Sequential cells' power (OpenSTA sums an input pin's groups as energy x when-duty x the pin's toggle\
        density, a plain group with duty 1, and an output's group related to pin P as energy x the output's\
        toggle density): each input pin has one plain internal_power group, the mean supply energy of its edge\
        over the vectors (other pins and the stored state) where that edge moves no output: the clock's with\
        next_state = IQ (D = Q), a data, scan or enable pin's with the clock at its idle level (a flip-flop's\
        master latch open, a latch closed, a clock gate's latch open), an async pin's deassert and its assert\
        where the output already holds its value. An output's group related to P is the increment of the event that moves it: the\
        event's supply energy on the timing tables' own delay points, less P's plain-group energy of that\
        edge at that slew (a clock edge that moves Q counts CLK's group plus Q's increment), less 1/2 C_load\
        Vdd^2, shared equally by the outputs the event moves. leakage_power per reachable state (inputs and\
        the stored state through the outputs), each loaded by the cell's own inputs and held to [::docap::util::fmt $::docap::seq::leak::tstop] s in a\
        transient, the currents read at its end and extrapolated to gmin 0."
}
