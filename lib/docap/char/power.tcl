# power.tcl --
#
#	Internal power from the transient runs docap already makes, and the
#	power view of a characterised cell.
#
#	Convention (also in the written Liberty's header comment and the
#	README):
#	  - An output arc's energy per event is the energy drawn from the
#	    supplies at Vdd, VPWR and its n-well VPB (Vdd times the charge
#	    through their sources, integrated from
#	    t = 0 over the whole delay point) minus 1/2 C_load Vdd^2, the
#	    energy OpenSTA adds for the output net as switching power (on a
#	    falling output the supply gives almost nothing, so fall_power is
#	    about -1/2 C Vdd^2 at large loads, as in the kit). C_load is the
#	    table's load index: on a three-state output the external load
#	    plus the pin's own capacitance (docap::zload), which is where
#	    OpenSTA looks the table up and what it counts as the net's
#	    switching capacitance (tests/three_state.test ts-5). A three-state
#	    point whose pull (100 kohm to 0 V) draws from the driven output
#	    has the supply's share of it, Vdd times the pull's charge while the
#	    output is driven, taken out too.
#	  - An input edge that moves several outputs (fa_1's A moving SUM
#	    and COUT): each output's table holds an equal share of the
#	    internal energy, so that OpenSTA, which adds the internal power
#	    of every output, counts the event once.
#	  - Window: a driven output edge runs until the output is within
#	    measure::settle (0.2 %) of its rail and the input ramp is over;
#	    three-state points stop as the delay runs do (95 % of the swing,
#	    a 30 % move for disable). The error of this window against a
#	    long one (no early stop) is measured by windowstudy.
#	  - Input-pin energy: the energy drawn from VPWR by an input edge
#	    for a side vector that moves no output (the held vectors of the
#	    pin-capacitance runs), over the ramp and settling; nothing is
#	    subtracted (the input net's 1/2 C V^2 comes from the driver's
#	    supply, not this cell's). One internal_power group per held
#	    vector, under `when`: OpenSTA weighs each by the probability of
#	    its vector, so a toggle that moves the output (whose energy the
#	    output arc already holds) is not counted twice.
#	  - Energy in library units: capacitive_load_unit x voltage_unit^2
#	    (1 pF x 1 V^2 = 1 pJ for sky130_fd_sc_hd); leakage in the
#	    header's leakage_power_unit.

namespace eval ::docap::power {
    namespace export InputPoints arcenergy inputenergy merge escale
}

# docap::power::supplies --
#
#	The voltage sources of a cell's deck at Vdd whose energy is the
#	cell's power: the power pins and the n-well (docap::deck::head
#	names a pin's source V<pin> and sets VGND, VSS and VNB to 0 V).
#
# Arguments:
#	nl	netlist dict
#
# Results:
#	A list of source names (VVPWR VVPB).

proc ::docap::power::supplies {nl} {
    set l {}
    foreach p [concat [dict get $nl power] [dict get $nl wells]] {
        if {$p ni {VGND VSS VNB}} { lappend l V$p }
    }
    if {![llength $l]} {
        return -code error "docap::power: [dict get $nl cell] has no supply pin at Vdd"
    }
    return $l
}

# docap::power::settlepct --
#
#	The energy window's settling band in per cent of the swing.

proc ::docap::power::settlepct {} {
    return [::docap::util::fmt [expr {100.0 * $::docap::measure::settle}]]
}

# docap::power::escale --
#
#	Joules per library energy unit: the capacitive load unit times the
#	voltage unit squared.
#
# Arguments:
#	kit	kit dict
#
# Results:
#	A number (1e-12 for 1 pF and 1 V).

proc ::docap::power::escale {kit} {
    set vu [dict get $kit voltage_unit]
    if {![regexp {^([0-9.]*)[vV]$} $vu -> n]} {
        return -code error "docap::power: voltage_unit \"$vu\" is not in volts"
    }
    if {$n eq ""} { set n 1 }
    return [expr {[dict get $kit cap_scale] * $n * $n}]
}

# docap::power::pscale --
#
#	Watts per leakage_power_unit of the header (1nW -> 1e-9).
#
# Arguments:
#	kit	kit dict
#
# Results:
#	A number.

proc ::docap::power::pscale {kit} {
    set u [string tolower [dict get $kit leakage_power_unit]]
    if {![regexp {^([0-9.]*)([munpf]?)w$} $u -> n p]} {
        return -code error "docap::power: leakage_power_unit \"$u\" is not a power unit"
    }
    if {$n eq ""} { set n 1 }
    return [expr {$n * [dict get {"" 1.0 m 1e-3 u 1e-6 n 1e-9 p 1e-12 f 1e-15} $p]}]
}

# docap::power::InputPoints --
#
#	The charge points of input-pin energy: every held side vector of
#	every input (one that moves no output), rise and fall, at each slew
#	of the pin's grid. They share the pin's decks with its capacitance
#	and delay points.
#
# Arguments:
#	kit	kit dict
#	pins	list of {cell pin slews}
#
# Results:
#	{points meta}: meta a list of {cell pin vi side dir si id}

proc ::docap::power::InputPoints {kit pins} {
    set points {}; set meta {}; set k 0
    foreach cps $pins {
        lassign $cps cell pin slews
        set held [dict get [::docap::measure::Sensitising $kit $cell $pin] held]
        set vi 0
        foreach side $held {
            foreach dir {rise fall} {
                set si 0
                foreach s $slews {
                    set id w[incr k]
                    lappend points [dict create id $id cell $cell pin $pin dir $dir slew $s \
                        side $side out "" load 0.0 what charge]
                    lappend meta [list $cell $pin $vi $side $dir $si $id]
                    incr si
                }
            }
            incr vi
        }
    }
    return [list $points $meta]
}

# docap::power::inputenergy --
#
#	Input-pin energy tables from the values of InputPoints.
#
# Arguments:
#	kit	kit dict
#	meta	meta of InputPoints
#	vals	dict id -> values of measure::runpoints (qr qa e ?d?)
#
# Results:
#	dict {cell pin} -> list of dicts {side rise_power {..} fall_power
#	{..}}, one per held vector, energies in library units.

proc ::docap::power::inputenergy {kit meta vals} {
    set vdd [dict get $kit vdd]
    set es [escale $kit]
    set t [dict create]
    foreach m $meta {
        lassign $m cell pin vi side dir si id
        set e [expr {-$vdd * [lindex [dict get $vals $id] 2] / $es}]
        dict set t [list $cell $pin] $vi side $side
        dict set t [list $cell $pin] $vi ${dir}_power $si $e
    }
    set out [dict create]
    dict for {cp vs} $t {
        set l {}
        dict for {vi d} $vs {
            lappend l [dict create side [dict get $d side] \
                rise_power [dict values [dict get $d rise_power]] \
                fall_power [dict values [dict get $d fall_power]]]
        }
        dict set out $cp $l
    }
    return $out
}

# docap::power::arcenergy --
#
#	Internal energy tables of the arcs of measure::TablePoints from the
#	same runs' values: Vdd times the charge drawn from VPWR, minus the
#	pull's energy where measured, minus 1/2 C_load Vdd^2.
#
# Arguments:
#	kit	kit dict
#	jobs	the jobs of measure::TablePoints
#	meta	its meta
#	vals	dict id -> values (d s e ?ez?)
#
# Results:
#	A list, one per job, of dicts vi -> {rise_power rows fall_power
#	rows} in library energy units. rise_power holds the output edges
#	measure::TableResult puts in cell_rise (rise, z_to_1, 0_to_z).

proc ::docap::power::arcenergy {kit jobs meta vals} {
    set vdd [dict get $kit vdd]
    set cs [dict get $kit cap_scale]
    set es [escale $kit]
    set tabs [dict create]
    set shares [dict create]
    foreach m $meta {
        lassign $m jn vi oe ri ci id kind
        # a release point holds no energy (the pulled point of the same
        # entry does)
        if {$kind eq "release"} continue
        set v [dict get $vals $id]
        set job [lindex $jobs $jn]
        # the net's switching capacitance as OpenSTA sums it: the load
        # index (a three-state output's own capacitance included)
        set load [lindex [dict get $job loads] $ci]
        if {![dict exists $shares $jn $vi]} {
            dict set shares $jn $vi [Moving $kit [dict get $job cell] [dict get $job arc related_pin] \
                [lindex [dict get $job arc vectors] $vi]]
        }
        set e [expr {-$vdd * [lindex $v 2]}]
        if {[llength $v] > 3} { set e [expr {$e - [lindex $v 3]}] }
        # an edge that moves k outputs: each output's table holds 1/k of
        # the cell's internal energy (OpenSTA adds every output's)
        set e [expr {($e - 0.5 * $load * $cs * $vdd * $vdd) / [dict get $shares $jn $vi] / $es}]
        set n [expr {$oe in {rise z_to_1 0_to_z} ? "rise_power" : "fall_power"}]
        dict set tabs $jn $vi $n $ri $ci $e
    }
    set out {}
    for {set jn 0} {$jn < [llength $jobs]} {incr jn} {
        set per [dict create]
        if {[dict exists $tabs $jn]} {
            dict for {vi t} [dict get $tabs $jn] {
                dict for {name rows} $t {
                    dict set per $vi $name [lmap {ri row} $rows {dict values $row}]
                }
            }
        }
        lappend out $per
    }
    return $out
}

# docap::power::Moving --
#
#	How many outputs an edge of a pin moves at a side vector (from the
#	truth table; a move to or from Z counts): the share of the edge's
#	internal energy each output's table holds is 1/that.
#
# Arguments:
#	kit	kit dict
#	cell	full cell name
#	pin	the toggling input
#	side	dict of the other inputs' levels
#
# Results:
#	An integer >= 1.

proc ::docap::power::Moving {kit cell pin side} {
    set tt [::docap::arcs::truth $kit $cell]
    set ins [dict get $tt inputs]
    set n [llength $ins]
    set v0 0
    for {set i 0} {$i < $n} {incr i} {
        set p [lindex $ins $i]
        if {$p ne $pin && [dict get $side $p]} { set v0 [expr {$v0 | (1 << ($n-1-$i))}] }
    }
    set v1 [expr {$v0 | (1 << ($n-1-[lsearch -exact $ins $pin]))}]
    set k 0
    foreach o [dict get $tt outputs] {
        if {[lindex [dict get $tt table $o] $v0] ne [lindex [dict get $tt table $o] $v1]} { incr k }
    }
    return [expr {max($k, 1)}]
}

# docap::power::merge --
#
#	The internal_power groups of one output: per related pin, the tables
#	of every side vector over all the pin's arcs (a three-state enable
#	pin's enable and disable arcs share the vector's group: rise_power
#	from one, fall_power from the other), and the plain group, the mean
#	over the vectors (OpenSTA weighs the groups of one related pin
#	alike, so the plain group is their mean, not their worst).
#
# Arguments:
#	timings	list of {related_pin index_1 index_2 vectors energies}:
#		vectors the side dicts, energies the dict vi -> tables of
#		arcenergy
#
# Results:
#	A list of dicts: related_pin index_1 index_2 tables (the mean)
#	vectors (list of {side tables}).

proc ::docap::power::merge {timings} {
    set by [dict create]
    set grid [dict create]
    foreach t $timings {
        lassign $t rel i1 i2 vecs en
        dict set grid $rel [list $i1 $i2]
        dict for {vi tabs} $en {
            set side [lindex $vecs $vi]
            dict for {name rows} $tabs {
                dict set by $rel $side $name $rows
            }
        }
    }
    set out {}
    dict for {rel sides} $by {
        lassign [dict get $grid $rel] i1 i2
        set vectors {}
        set sum [dict create]; set cnt [dict create]
        dict for {side tabs} $sides {
            lappend vectors [dict create side $side tables $tabs]
            dict for {name rows} $tabs {
                dict incr cnt $name
                if {![dict exists $sum $name]} { dict set sum $name $rows; continue }
                dict set sum $name [lmap ra [dict get $sum $name] rb $rows {
                    lmap a $ra b $rb {expr {$a + $b}}
                }]
            }
        }
        set mean [dict create]
        dict for {name rows} $sum {
            set n [dict get $cnt $name]
            dict set mean $name [lmap r $rows {lmap a $r {expr {$a / $n}}}]
        }
        lappend out [dict create related_pin $rel index_1 $i1 index_2 $i2 tables $mean vectors $vectors]
    }
    return $out
}

# docap::power::attach --
#
#	Add the power view to a characterisation: internal_power of every
#	output and input, leakage per state, max_transition, max_capacitance
#	from our own tables confirmed by a fresh run, the three-state
#	output's capacitance.
#
# Arguments:
#	kit	kit dict
#	res	characterise::cells's result (modified copy returned)
#	jobref	list of {cell arc grid} per job
#	energies	arcenergy's list (one per job)
#	inputs	inputenergy's dict
#	slews	dict {cell pin} -> slews of the pin's input-power table
#
# Results:
#	The result with, per cell, leakage (list of {side value}),
#	cell_leakage_power; per input pin internal_power (list of {side
#	index_1 tables}), max_transition; per output internal_power (merge's
#	list), max_transition, max_capacitance, maxcap (how it was found).

# docap::power::PowerLoads --
#
#	The load index of an output's internal_power tables: the timing
#	tables' index, on a three-state output the external load plus the
#	pin's own capacitance (docap::zload). OpenSTA looks both kinds of
#	table up at the net's capacitance with every pin's `capacitance`,
#	the driving three-state pin's included (tests/three_state.test ts-5
#	reads a table whose values equal its index). The kit indexes its
#	three-state power tables by the external load alone;
#	docap::compare::power compares ours with them at equal external
#	load.

proc ::docap::power::PowerLoads {kit cell o loads} {
    lmap c $loads { format %.6g $c }
}

proc ::docap::power::attach {kit res jobref energies inputs slews} {
    set mt [dict get $kit default_max_transition]
    # outputs: per cell and pin, the arcs' energies
    set per [dict create]
    foreach jr $jobref en $energies {
        lassign $jr cell a g
        dict lappend per [list $cell [dict get $a pin]] \
            [list [dict get $a related_pin] [dict get $g slews] [PowerLoads $kit $cell [dict get $a pin] [dict get $g loads]] [dict get $a vectors] $en]
    }
    dict for {cell d} $res {
        dict for {o od} [dict get $d outputs] {
            set ip {}
            if {[dict exists $per [list $cell $o]]} { set ip [merge [dict get $per [list $cell $o]]] }
            dict set res $cell outputs $o internal_power $ip
            dict set res $cell outputs $o max_transition $mt
        }
        dict for {p pd} [dict get $d inputs] {
            set ip {}
            if {[dict exists $inputs [list $cell $p]]} {
                foreach v [dict get $inputs [list $cell $p]] {
                    lappend ip [dict create side [dict get $v side] index_1 [dict get $slews [list $cell $p]] \
                        tables [dict filter $v key *_power]]
                }
            }
            dict set res $cell inputs $p internal_power $ip
            dict set res $cell inputs $p max_transition $mt
        }
    }
    set res [::docap::power::leakage::attach $kit $res]
    set res [::docap::power::limits::attach $kit $res]
    return $res
}

# docap::power::strip --
#
#	A characterisation without its power view (for the closed-form
#	views, whose values are not ngspice's).
#
# Arguments:
#	data	characterisation dict
#
# Results:
#	The dict without leakage, internal_power, max_transition, the
#	three-state outputs' capacitance; max_capacitance back to the
#	grid's last load.

proc ::docap::power::strip {data} {
    dict for {cell d} $data {
        foreach k {leakage cell_leakage_power} { dict unset d $k }
        dict for {p pd} [dict get $d inputs] {
            dict set d inputs $p [dict remove $pd internal_power max_transition]
        }
        dict for {o od} [dict get $d outputs] {
            set had [dict exists $od maxcap]
            set od [dict remove $od internal_power max_transition maxcap]
            # a three-state output keeps its own capacitance: its
            # tables' load index includes it (docap::zload)
            if {![dict exists $od three_state] || [dict get $od three_state] eq ""} {
                set od [dict remove $od capacitance rise_capacitance fall_capacitance]
            }
            if {$had} {
                set mc ""
                foreach t [dict get $od timings] {
                    set l [lindex [dict get $t index_2] end]
                    if {$mc eq "" || $l < $mc} { set mc $l }
                }
                dict set od max_capacitance $mc
            }
            dict set d outputs $o $od
        }
        dict set data $cell $d
    }
    return $data
}
