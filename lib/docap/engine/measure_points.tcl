# measure_points.tcl --
#
#	The points of the measurements (namespace docap::measure, see
#	measure.tcl) and their results: input-pin capacitance and the delay
#	and transition tables of arcs, with the side inputs that sensitise
#	them.

# docap::measure::Sensitising --
#
#	Side-input vectors of a pin: those for which a toggle of the pin moves
#	some output (with the output and edge for a rising pin), and those for
#	which it moves none (held).
#
# Arguments:
#	kit	kit dict
#	cell	full cell name
#	pin	input pin
#
# Results:
#	dict: switching (list of {side out oedge-of-rising-input}), held
#	(list of side dicts)

proc ::docap::measure::Sensitising {kit cell pin} {
    set tt [::docap::arcs::truth $kit $cell]
    set ins [dict get $tt inputs]
    set n [llength $ins]
    set i [lsearch -exact $ins $pin]
    if {$i < 0} {
        return -code error "docap: \"$pin\" is not an input of $cell (inputs: [join $ins {, }])"
    }
    set m [expr {1 << ($n-1-$i)}]
    set sw {}; set held {}
    for {set v 0} {$v < (1 << $n)} {incr v} {
        if {$v & $m} continue
        set side [dict create]
        for {set j 0} {$j < $n} {incr j} {
            if {$j != $i} { dict set side [lindex $ins $j] [expr {($v >> ($n-1-$j)) & 1}] }
        }
        set moved ""
        foreach o [dict get $tt outputs] {
            set a [lindex [dict get $tt table $o] $v]
            set b [lindex [dict get $tt table $o] [expr {$v | $m}]]
            if {$a ne $b && $a ne "Z" && $b ne "Z"} {
                set moved [list $side $o [expr {$b eq "1" ? "rise" : "fall"}]]
                break
            }
        }
        if {$moved eq ""} {
            # an enable pin moves its output between Z and a level: that
            # is switching too (no output delay is measured on it)
            foreach o [dict get $tt outputs] {
                if {[lindex [dict get $tt table $o] $v] ne [lindex [dict get $tt table $o] [expr {$v | $m}]]} {
                    set moved [list $side "" ""]
                }
            }
        }
        if {$moved ne ""} { lappend sw $moved } else { lappend held $side }
    }
    return [dict create switching $sw held $held]
}

# docap::measure::pincap --
#
#	Input-pin capacitance by simulation: the pin is driven by the kit's
#	ramp; the charge drawn from the source over the ramp, divided by the
#	swing, is the capacitance. Run with the outputs held (a side vector for
#	which the pin moves no output) and switching (a sensitising vector,
#	the output loaded), rise and fall apart.
#
# Arguments:
#	kit	kit dict
#	cells	list of {cell pin} pairs
#	slew	input slew (library units)
#	load	load on the switching output (library units)
#	window	ramp (integrate over the input ramp) or full (ramp and settling)
#
# Results:
#	dict {cell pin} -> {rise {held C switching C miller C} fall {...}} in
#	library capacitance units; held and miller are absent when every
#	side vector makes the output move (an inverter). Each value is the
#	mean over the vectors of that kind; the per-vector values are kept
#	under vectors.

proc ::docap::measure::pincap {kit pins slew load {window ramp}} {
    lassign [PincapPoints $kit [lmap cp $pins {list {*}$cp $slew $load}]] points meta
    return [PincapResult $kit $meta [runpoints $kit $points "pin capacitance"] $window]
}

# docap::measure::PincapPoints --
#
#	The charge points of pincap and how they map to its result.
#
# Arguments:
#	kit	kit dict
#	pins	list of {cell pin slew load}: each pin at its own point
#
# Results:
#	{points meta}

proc ::docap::measure::PincapPoints {kit pins} {
    set points {}
    set meta [dict create]
    set k 0
    foreach cp $pins {
        lassign $cp cell pin slew load
        set s [Sensitising $kit $cell $pin]
        foreach dir {rise fall} {
            foreach x [dict get $s switching] {
                lassign $x side out oe
                if {$dir eq "fall"} { set oe [expr {$oe eq "rise" ? "fall" : "rise"}] }
                set id c[incr k]
                lappend points [dict create id $id cell $cell pin $pin dir $dir slew $slew \
                    side $side out $out oedge $oe load $load what charge]
                dict lappend meta [list $cell $pin $dir switching] $id
            }
            foreach side [dict get $s held] {
                set id c[incr k]
                lappend points [dict create id $id cell $cell pin $pin dir $dir slew $slew \
                    side $side out "" load $load what charge]
                dict lappend meta [list $cell $pin $dir held] $id
            }
        }
    }
    return [list $points $meta]
}

# docap::measure::PincapResult --
#
#	Capacitances from the measured charges of PincapPoints.

proc ::docap::measure::PincapResult {kit meta vals window} {
    set vdd [dict get $kit vdd]
    set cs [dict get $kit cap_scale]
    set res [dict create]
    dict for {key ids} $meta {
        lassign $key cell pin dir kind
        set cs_ {}
        foreach id $ids {
            lassign [dict get $vals $id] qr qa
            set q [expr {$window eq "ramp" ? $qr : $qa}]
            # i(V) is positive into the source's + node: a rising ramp
            # delivers charge (negative current)
            set c [expr {($dir eq "rise" ? -$q : $q) / $vdd / $cs}]
            lappend cs_ $c
        }
        set mean [expr {[tcl::mathop::+ {*}$cs_] / [llength $cs_]}]
        dict set res [list $cell $pin] $dir $kind $mean
        dict set res [list $cell $pin] $dir vectors $kind $cs_
    }
    dict for {cp d} $res {
        foreach dir {rise fall} {
            if {[dict exists $d $dir held] && [dict exists $d $dir switching]} {
                dict set res $cp $dir miller [expr {[dict get $d $dir switching] - [dict get $d $dir held]}]
            }
        }
    }
    return $res
}

# docap::measure::arctables --
#
#	NLDM tables of arcs on a grid of input slews and output loads.
#
# Arguments:
#	kit	kit dict
#	jobs	list of dicts: cell, arc (from docap::arcs::arcs), slews,
#		loads (library units)
#
# Results:
#	A list, one per job, of dicts: per vector index, tables keyed by the
#	Liberty table name (cell_rise, cell_fall, rise_transition,
#	fall_transition), each a list of rows (one per slew) in library time
#	units.

proc ::docap::measure::arctables {kit jobs} {
    lassign [TablePoints $kit $jobs 0] points meta
    return [TableResult $kit $jobs $meta [runpoints $kit $points "delay tables"]]
}

# docap::measure::TablePoints --
#
#	The delay points of arctables and how they map to its tables.
#
# Arguments:
#	kit	kit dict
#	jobs	table jobs (cell, arc, slews, loads)
#	energy	1: also the points whose energy the power view reads; a
#		three_state_disable table's delay is a release point per
#		slew (load-independent, written at every load) and its
#		energy a pulled point per slew and load (docap::power)
#
# Results:
#	{points meta}; a meta entry {job vector oedge row column id ?kind?},
#	kind "release" (delay only, one point for a whole row) or "energy"
#	(energy only), none for a point that gives both.

proc ::docap::measure::TablePoints {kit jobs {energy 1}} {
    set points {}
    set meta {}
    set k 0
    set jn 0
    set vdd [dict get $kit vdd]
    # a three-state output's load index includes its own capacitance
    ::docap::zload::offsets $kit $jobs
    foreach job $jobs {
        set cell [dict get $job cell]
        set arc [dict get $job arc]
        set pin [dict get $arc related_pin]
        set out [dict get $arc pin]
        set type [dict get $arc timing_type]
        set vi 0
        foreach side [dict get $arc vectors] edge [dict get $arc edges] {
            # the input edges of this arc and the output edge of each
            set pairs {}
            switch -- $type {
                combinational {
                    set inv [expr {$edge eq "rise" ? "fall" : "rise"}]
                    lappend pairs rise $edge fall $inv
                }
                three_state_enable {
                    # edges are those of the enabling input edge
                    set idir [expr {[dict get $arc timing_sense] eq "negative_unate" ? "fall" : "rise"}]
                    lappend pairs $idir $edge
                }
                three_state_disable {
                    set idir [expr {[dict get $arc timing_sense] eq "positive_unate" ? "rise" : "fall"}]
                    lappend pairs $idir $edge
                }
            }
            foreach {idir oe} $pairs {
                set ri 0
                foreach s [dict get $job slews] {
                    if {$type eq "three_state_disable"} {
                        # the time the driver takes to let go: one run
                        # per slew, its output held (docap::measure::zhold)
                        set rid a[incr k]
                        lappend points [dict create id $rid cell $cell pin $pin dir $idir slew $s \
                            side $side out $out oedge $oe what release \
                            load [::docap::zload::external $kit $cell $out [lindex [dict get $job loads] 0]]]
                        for {set ci 0} {$ci < [llength [dict get $job loads]]} {incr ci} {
                            lappend meta [list $jn $vi $oe $ri $ci $rid release]
                        }
                        if {!$energy} { incr ri; continue }
                    }
                    set ci 0
                    foreach c [dict get $job loads] {
                        set id a[incr k]
                        set pt [dict create id $id cell $cell pin $pin dir $idir slew $s \
                            side $side out $out oedge $oe what delay \
                            load [::docap::zload::external $kit $cell $out $c]]
                        if {[string match *_to_z $oe] || [string match z_to_* $oe]} {
                            # the pull holds a floating output at the rail
                            # opposite its driven level
                            set lvl [expr {[string match *1* $oe] ? 0.0 : $vdd}]
                            dict set pt rpull [ZPull]
                            dict set pt vpull $lvl
                        }
                        lappend points $pt
                        lappend meta [list $jn $vi $oe $ri $ci $id {*}[expr {$type eq "three_state_disable" ? "energy" : ""}]]
                        incr ci
                    }
                    incr ri
                }
            }
            incr vi
        }
        incr jn
    }
    return [list $points $meta]
}

# docap::measure::TableResult --
#
#	Tables from the measured values of TablePoints.

proc ::docap::measure::TableResult {kit jobs meta vals} {
    set ts [dict get $kit time_scale]
    set derate [dict get $kit slew_derate_from_library]
    set res [lrepeat [llength $jobs] {}]
    set tabs [dict create]
    foreach m $meta {
        lassign $m jn vi oe ri ci id kind
        if {$kind eq "energy"} continue
        lassign [dict get $vals $id] d s
        switch -glob -- $oe {
            rise - z_to_1 - 0_to_z { set dn cell_rise; set tn rise_transition }
            default { set dn cell_fall; set tn fall_transition }
        }
        dict set tabs $jn $vi $dn $ri $ci [expr {$d / $ts}]
        # a disabled output drives nothing: no transition (written as
        # scalar 0, docap::liberty)
        if {$kind eq "release"} continue
        dict set tabs $jn $vi $tn $ri $ci [expr {$s / $ts / $derate}]
    }
    set out {}
    for {set jn 0} {$jn < [llength $jobs]} {incr jn} {
        set per [dict create]
        dict for {vi t} [dict get $tabs $jn] {
            dict for {name rows} $t {
                set tab {}
                dict for {ri row} $rows { lappend tab [dict values $row] }
                dict set per $vi $name $tab
            }
        }
        lappend out $per
    }
    return $out
}

# docap::measure::ZPull --
#
#	The resistor that holds a floating output at a rail in three-state
#	runs: 100 kohm. 10 kohm was too strong: ebufn_2 enabled high sat at
#	1.03 V against it (measured), below the 90 % threshold of the
#	disable measure; at 100 kohm the driven level stays within a few
#	tens of mV of the rail. An enable point releases it as its input
#	edge starts (docap::measure, the deck's VGZ source).

proc ::docap::measure::ZPull {} {
    return 100e3
}
