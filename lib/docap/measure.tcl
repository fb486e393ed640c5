# measure.tcl --
#
#	Measurements by transient simulation: input-pin capacitance (charge
#	drawn from the driving source over the input ramp) and delay/transition
#	of every arc on a grid of input slews and output loads. One deck (one
#	model load) serves many points: a control loop alters the source and
#	the load and reruns tran.

namespace eval ::docap::measure {
    namespace export pincap arctables point
    # maximum time step: the input ramp / tmaxdiv, within [tmaxmin,
    # tmaxabs]. Measured against a 0.2 ps step (slews 0.01/0.05/0.28/1.5
    # ns x loads 0.5/8.8/156 fF, worst error over delay and transition):
    # 50 within 0.5-2 ps gave 0.40 % (fa_1 A->COUT), 0.07 % (mux2i_1),
    # and with the early stop 0.25 % (ebufn_2 A->Z), 0.61 % (ebufn_2
    # TE_B enable), 0.01 % (disable), 5x faster than the reference;
    # 100 within 0.2-5 ps gave 2.1 % on fa_1 (its output edge
    # under-resolved at large slews); no absolute bound gave 11 %.
    # tests/spice.test checks xnor2_1 on every landing.
    variable tmaxdiv 50
    variable tmaxabs 2e-12
    variable tmaxmin 0.5e-12
    # simulator options of transient decks
    variable options ""
    variable retries 3
    # transient points per deck at most (1: one process per point)
    variable chunk 200
    # estimated cost of a deck (Cost units, about CPU seconds): a pin's
    # points are split into decks of about this cost, see runpoints. With
    # the reduced models a process loads in about 0.2 s: at 5 s a deck
    # the eight mission cells make 145 decks, loads are ~4 % of the
    # CPU, and the pool's last deck is short (bench/bench.tcl). Before,
    # one deck per pin of up to 200 points left fa_1's nine 32 s decks
    # at the end of the run.
    variable deckcost 5.0
    # CPU seconds per device and time step, for Cost: measured over the
    # decks of the eight mission cells, 0.7e-5 to 1.3e-5 (clkinv_8 0.3e-5)
    variable stepcost 1.0e-5
    # energy window of a delay point (see power.tcl): a driven output edge
    # stops once the output is within `settle` of its final rail and the
    # input ramp has ended, so that the supply energy of the event is
    # integrated to where the current has settled (issue 14; the error
    # of this window against a long one is measured by
    # docap::power::windowstudy, reports/power.md). "long" in `window`
    # runs every point to its full tstop without an early stop (the
    # reference of that study).
    variable settle 0.002
    variable zsettle 0.5e-9
    variable window settle
}

# docap::measure::edgemeas --
#
#	The .measure lines of a delay and a transition: the delay from the
#	input's threshold crossing to the output's last crossing of its
#	threshold, the transition between the header's slew thresholds of
#	that last edge.
#
# Arguments:
#	th	thresholds (Thresholds)
#	in vin cin	input vector, its threshold (%), "rise=1" or "fall=1"
#	out edge	output vector, its edge (rise or fall)
#	d s	names of the delay and transition measures
#
# Results:
#	list of two meas lines.

proc ::docap::measure::edgemeas {th in vin cin out edge d s} {
    set vo [dict get $th output_threshold_pct_$edge]
    set lo [dict get $th slew_lower_threshold_pct_$edge]
    set hi [dict get $th slew_upper_threshold_pct_$edge]
    set m [list "meas tran $d trig $in val=$vin $cin targ $out val=$vo $edge=LAST"]
    if {$edge eq "rise"} {
        lappend m "meas tran $s trig $out val=$lo rise=LAST targ $out val=$hi rise=LAST"
    } else {
        lappend m "meas tran $s trig $out val=$hi fall=LAST targ $out val=$lo fall=LAST"
    }
    return $m
}

# docap::measure::tstep --
#
#	The maximum time step of a transient run whose input ramp lasts dur
#	seconds: dur / tmaxdiv within [tmaxmin, tmaxabs].
#
# Arguments:
#	dur	ramp duration (s)
#
# Results:
#	The step (s).

proc ::docap::measure::tstep {dur} {
    variable tmaxdiv
    variable tmaxabs
    variable tmaxmin
    return [expr {max($tmaxmin, min($dur / $tmaxdiv, $tmaxabs))}]
}

# docap::measure::ramp --
#
#	PWL points of the kit's normalized driver waveform for a slew.
#
# Arguments:
#	kit	kit dict
#	slew	input transition in library time units
#	dir	rise or fall
#	t0	start time (s)
#
# Results:
#	{pwl-list ramp-duration-seconds}

proc ::docap::measure::ramp {kit slew dir t0} {
    set wf [dict get $kit driver_waveform]
    set slews [dict get $wf slews]
    set rows [dict get $wf times]
    set volts [dict get $wf volts]
    # times at each normalised voltage, linear in the slew between rows
    set n [llength $slews]
    set i 0
    while {$i < $n-2 && $slew > [lindex $slews [expr {$i+1}]]} { incr i }
    set s0 [lindex $slews $i]; set s1 [lindex $slews [expr {$i+1}]]
    set f [expr {($slew - $s0) / ($s1 - $s0)}]
    set ts [dict get $kit time_scale]
    set vdd [dict get $kit vdd]
    set pwl [list 0 [expr {$dir eq "rise" ? 0.0 : $vdd}]]
    foreach v $volts a [lindex $rows $i] b [lindex $rows [expr {$i+1}]] {
        set t [expr {($a + $f*($b-$a)) * $ts}]
        set vv [expr {$dir eq "rise" ? $v*$vdd : (1.0-$v)*$vdd}]
        lappend pwl [expr {$t0 + $t}] $vv
    }
    set dur [expr {[lindex $pwl end-1] - $t0}]
    # the waveform's derate: the kit's table slew is the 20-80 (or the
    # header's thresholds) time of this ramp times slew_derate_from_library
    return [list $pwl $dur]
}

# docap::measure::Thresholds --
#
#	Voltages of the kit's thresholds.

proc ::docap::measure::Thresholds {kit} {
    set vdd [dict get $kit vdd]
    set d [dict create]
    foreach k {input_threshold_pct_rise input_threshold_pct_fall
               output_threshold_pct_rise output_threshold_pct_fall
               slew_lower_threshold_pct_rise slew_lower_threshold_pct_fall
               slew_upper_threshold_pct_rise slew_upper_threshold_pct_fall} {
        dict set d $k [expr {[dict get $kit $k] / 100.0 * $vdd}]
    }
    return $d
}

# docap::measure::Deck --
#
#	A transient deck for a list of points of one cell.
#
# Arguments:
#	kit	kit dict
#	nl	netlist dict
#	points	list of point dicts: id, pin (driven), dir (rise/fall), slew
#		(library units), side (dict pin -> 0/1), out (measured output
#		or ""), oedge (rise/fall/z_to_0 ...), load (library units),
#		what (delay or charge)
#	title	deck title
#
# Results:
#	{deck-text list-of-{key count}}

proc ::docap::measure::Deck {kit nl points title} {
    variable options
    variable retries
    variable settle
    variable zsettle
    variable window
    # the supplies at Vdd whose energy is integrated (docap::deck::head
    # names them V<pin>): VPWR and the n-well VPB
    set vsup [::docap::power::supplies $nl]
    set vdd [dict get $kit vdd]
    set th [Thresholds $kit]
    set ts [dict get $kit time_scale]
    set cs [dict get $kit cap_scale]
    set derate [dict get $kit slew_derate_from_library]
    set ins [dict get $nl inputs]
    set outs [dict get $nl outputs]
    set src {}
    foreach p $ins { lappend src "VIN_$p $p 0 pwl(0 0 1 0)" }
    set loads {}
    foreach o $outs { lappend loads "CLOAD_$o $o 0 1e-18" }
    # three-state disable: a weak pull to the rail opposite the driven
    # level, switched in per point (RPULL_<out> to VPULLZ)
    foreach o $outs { lappend loads "RZ_$o $o zpull_$o 1e12" "VZ_$o zpull_$o 0 0" }
    set body {}
    set keys {}
    set t0 [expr {10e-12}]
    foreach pt $points {
        set id [dict get $pt id]
        set pin [dict get $pt pin]
        set dir [dict get $pt dir]
        lassign [ramp $kit [dict get $pt slew] $dir $t0] pwl dur
        foreach p $ins {
            if {$p eq $pin} {
                lappend body "alter @VIN_$p\[pwl\] = \[ $pwl \]"
            } else {
                set l [expr {[dict get $pt side $p] ? $vdd : 0.0}]
                lappend body "alter @VIN_$p\[pwl\] = \[ 0 $l 1 $l \]"
            }
        }
        set out [dict get $pt out]
        foreach o $outs {
            set c [expr {$o eq $out ? max([dict get $pt load]*$cs, 1e-18) : 1e-18}]
            lappend body "alter CLOAD_$o = $c"
            set rz 1e12; set vz 0.0
            if {$o eq $out && [dict exists $pt rpull]} {
                set rz [dict get $pt rpull]; set vz [dict get $pt vpull]
            }
            lappend body "alter RZ_$o = $rz" "alter VZ_$o = $vz"
        }
        set cin [expr {$dir eq "rise" ? "rise=1" : "fall=1"}]
        set vin [dict get $th input_threshold_pct_$dir]
        set tend [expr {$t0 + $dur}]
        # a generous end time: a delay point stops as soon as its output
        # has passed its last threshold (ngspice "stop when"), so tstop
        # only bounds a run that never gets there; the loop extends it
        # when a crossing is late
        set est [expr {2e-9 + 4.0 * 20e3 * [dict get $pt load] * $cs}]
        if {[dict get $pt what] eq "charge"} {
            # charge runs: the ramp and the settling of the input's own
            # node; a switching run also stops at its output edge
            set est [expr {0.3e-9 + 2.0 * 10e3 * [dict get $pt load] * $cs}]
        }
        # the long window of the energy study: four times as long, no stop
        if {$window eq "long"} { set est [expr {4.0 * $est}] }
        set tstop [expr {$tend + $est}]
        set tmax [tstep $dur]
        set meas {}
        set names {}
        switch -- [dict get $pt what] {
            charge {
                # charge drawn from the source over the input ramp, and
                # over the whole run (the ramp plus the settling)
                lappend meas "meas tran dcp_qr integ i(VIN_$pin) from=$t0 to=$tend"
                lappend meas "meas tran dcp_qa integ i(VIN_$pin) from=$t0 to=\$&dcp_tstop"
                # the charge through the supply over the run (energy:
                # times Vdd), docap::power
                lappend meas "let dcp_is = [join [lmap v $vsup {string cat i($v)}] +]" "meas tran dcp_e integ dcp_is"
                set names {dcp_qr dcp_qa dcp_e}
                if {$out ne ""} {
                    set oe [dict get $pt oedge]
                    set vo [dict get $th output_threshold_pct_$oe]
                    lappend meas "meas tran dcp_d trig v($pin) val=$vin $cin targ v($out) val=$vo ${oe}=LAST"
                    lappend names dcp_d
                }
            }
            delay {
                set oe [dict get $pt oedge]
                switch -glob -- $oe {
                    rise - fall - z_to_1 - z_to_0 {
                        # a driven edge, or from high impedance (held at
                        # the opposite rail by the pull) to driven: 50 %
                        # crossing, slew between the header's thresholds
                        set oe2 [dict get {rise rise fall fall z_to_1 rise z_to_0 fall} $oe]
                        lappend meas {*}[edgemeas $th "v($pin)" $vin $cin "v($out)" $oe2 dcp_d dcp_s]
                        set names {dcp_d dcp_s}
                    }
                    1_to_z - 0_to_z {
                        # from driven to high impedance, the pull toward
                        # the opposite rail: delay to a 10 % move of the
                        # output (Liberty's convention for disable), slew
                        # not defined (the pull sets it): the table holds
                        # the time from the 10 % to the 20 % move. A weak
                        # driver that the pull holds short of the 10 %
                        # point (einvn_0 enabled high: 1.56 V, under the
                        # 90 % point 1.62 V, measured) never crosses it:
                        # its moves are counted from the level it is
                        # driven to before the edge (dcp_z0). An output
                        # driven past the 10 % point keeps the rail-based
                        # points, as before.
                        set oe2 [expr {$oe eq "1_to_z" ? "fall" : "rise"}]
                        set sg [expr {$oe eq "1_to_z" ? "-" : "+"}]
                        set r10 [expr {$oe eq "1_to_z" ? 0.9*$vdd : 0.1*$vdd}]
                        set past [expr {$oe eq "1_to_z" ? "dcp_z0 gt $r10" : "dcp_z0 lt $r10"}]
                        lappend meas "meas tran dcp_z0 find v($out) at=$t0" "let dcp_past = $past"
                        foreach {v f} {dcp_v10 0.1 dcp_v20 0.2} {
                            set r [expr {$oe eq "1_to_z" ? (1.0-$f)*$vdd : $f*$vdd}]
                            lappend meas "let $v = dcp_past * $r + (1 - dcp_past) * (dcp_z0 $sg [expr {$f*$vdd}])"
                        }
                        lappend meas "meas tran dcp_d trig v($pin) val=$vin $cin targ v($out) val=\$&dcp_v10 ${oe2}=LAST"
                        lappend meas "meas tran dcp_s trig v($out) val=\$&dcp_v10 ${oe2}=LAST targ v($out) val=\$&dcp_v20 ${oe2}=LAST"
                        set names {dcp_d dcp_s}
                    }
                    default { return -code error "docap: unknown output edge \"$oe\"" }
                }
                # the supply's charge over the whole run (docap::power);
                # a pull to 0 V draws from the driven-high output, its
                # current through the pull-up from the supply: Vdd*i(pull)
                # while the output is driven (enable: from the output's
                # 50 % crossing on; disable: until its 10 % move) is
                # measured to be taken out
                lappend meas "let dcp_is = [join [lmap v $vsup {string cat i($v)}] +]" "meas tran dcp_e integ dcp_is"
                lappend names dcp_e
                if {[dict exists $pt rpull] && [dict get $pt vpull] == 0.0} {
                    lappend meas "let dcp_pz = $vdd*i(VZ_$out)"
                    if {$oe eq "z_to_1"} {
                        lappend meas "meas tran dcp_tx when v($out)=[expr {0.5*$vdd}] rise=LAST" \
                            "meas tran dcp_ez integ dcp_pz from=\$&dcp_tx"
                    } else {
                        lappend meas "meas tran dcp_tx when v($out)=\$&dcp_v10 fall=LAST" \
                            "meas tran dcp_ez integ dcp_pz from=0 to=\$&dcp_tx"
                    }
                    lappend names dcp_ez
                }
            }
        }
        set stop {}; set pre {}
        if {[dict get $pt what] eq "delay" || $out ne ""} {
            # stop once the output is past the last threshold measured: 95 %
            # of its swing (10 % past the 10 %-move point for disable),
            # and the input past 95 % of its own: an output that moves
            # before the input crosses its threshold (a negative delay at
            # a slow ramp) must not stop the run before the trigger
            # A driven edge of a delay point runs on until the output is
            # within `settle` of its rail and the input ramp is over: the
            # energy window (docap::power)
            set f 0.95; set fi 0.95
            if {[dict get $pt what] eq "delay" && [dict get $pt oedge] in {rise fall}} {
                set f [expr {1.0 - $settle}]; set fi [expr {1.0 - $settle}]
            }
            switch -glob -- [dict get $pt oedge] {
                rise - z_to_1 { set sw "v($out) > [expr {$f*$vdd}]" }
                fall - z_to_0 { set sw "v($out) < [expr {(1.0-$f)*$vdd}]" }
                1_to_z - 0_to_z {
                    # 10 % past the 10 %-move point: from the rail, or
                    # from the driven level (an operating point before
                    # the run) where a weak driver sits short of the rail
                    # (see the disable measure above)
                    set up [expr {[dict get $pt oedge] eq "1_to_z"}]
                    set r10 [expr {$up ? 0.9*$vdd : 0.1*$vdd}]
                    set r30 [expr {$up ? 0.7*$vdd : 0.3*$vdd}]
                    set pre [list "op" "let dcp_sp = v($out) [expr {$up ? "gt" : "lt"}] $r10" \
                        "let dcp_sv = dcp_sp * $r30 + (1 - dcp_sp) * (v($out) [expr {$up ? "-" : "+"}] [expr {0.3*$vdd}])" \
                        "set dcp_svs = \"\$&dcp_sv\"" "setplot const" "destroy all"]
                    set sw "v($out) [expr {$up ? "<" : ">"}] \$dcp_svs"
                }
            }
            set iw [expr {$dir eq "rise" ? "v($pin) > [expr {$fi*$vdd}]" : "v($pin) < [expr {(1.0-$fi)*$vdd}]"}]
            # every other driven output within `settle` of its final rail
            # too (an edge that moves several outputs, fa_1's A moving
            # SUM and COUT: the event's energy is the cell's)
            if {[dict get $pt what] eq "delay"} {
                foreach {o lvl} [OtherFinals $kit $nl $pt] {
                    append iw [expr {$lvl ? " when v($o) > [expr {(1.0 - $settle)*$vdd}]" : " when v($o) < [expr {$settle*$vdd}]"}]
                }
            }
            set stop [list "stop when $sw when $iw"]
            # a three-state point runs at least `zsettle` past its ramp:
            # its output stops short of the rail (the pull), so the
            # settling of the cell's own nodes sets the energy window
            if {[dict get $pt what] eq "delay" && [dict get $pt oedge] ni {rise fall}} {
                set stop [list "stop when $sw when $iw when time > [expr {$tend + $zsettle}]"]
            }
            if {$window eq "long"} { set stop {}; set pre {} }
        }
        set init {}
        # a sentinel no measure can give: a failed measure leaves it
        foreach n $names { lappend init "let $n = -1e30" }
        set guard [Aborted $stop $names]
        set cond [join [lmap n $names {expr {"$n < -1e29"}}] " or "]
        lappend body "* point $id" \
            "let dcp_tstop = $tstop" "let dcp_tmax = $tmax" "let dcp_tries = 0" {*}$init \
            {*}$pre "delete all" {*}$stop \
            "while ($cond) and (dcp_tries < $retries)" \
            "let dcp_tlast = dcp_tstop" \
            "tran \$&dcp_tmax \$&dcp_tstop 0 \$&dcp_tmax" \
            {*}$meas {*}$guard \
            "let dcp_tstop = dcp_tstop * 4" "let dcp_tries = dcp_tries + 1" "end" \
            "echo \"DOCAP $id[join [lmap n $names {string cat " \$&" $n}] {}] \$&dcp_tlast\"" \
            "destroy all"
        # the values, then the last tstop tried (a delay beyond the window
        # that was simulated is not a measurement)
        lappend keys [list $id [expr {[llength $names] + 1}]]
    }
    set map [::docap::deck::head $kit $nl $title]
    dict set map HEAD [::docap::deck::fill head $map]
    dict set map INPUTS [join $src \n]
    dict set map LOADS [join $loads \n]
    dict set map RETRIES $retries
    dict set map OPTIONS $options
    dict set map BODY [join $body \n]
    return [list [::docap::deck::fill tran $map] $keys]
}

# docap::measure::OtherFinals --
#
#	The final levels of a cell's driven outputs other than a delay
#	point's own, from the truth table at the point's final input vector.
#
# Arguments:
#	kit	kit dict
#	nl	netlist dict
#	pt	a delay point
#
# Results:
#	A flat list output level (0/1); outputs at Z are left out.

proc ::docap::measure::OtherFinals {kit nl pt} {
    set outs [dict get $nl outputs]
    if {[llength $outs] < 2} { return {} }
    set tt [::docap::arcs::truth $kit [dict get $nl cell]]
    set ins [dict get $tt inputs]
    set n [llength $ins]
    set v 0
    for {set i 0} {$i < $n} {incr i} {
        set p [lindex $ins $i]
        set b [expr {$p eq [dict get $pt pin] ? ([dict get $pt dir] eq "rise") : [dict get $pt side $p]}]
        if {$b} { set v [expr {$v | (1 << ($n-1-$i))}] }
    }
    set l {}
    foreach o [dict get $tt outputs] {
        if {$o eq [dict get $pt out]} continue
        set b [lindex [dict get $tt table $o] $v]
        if {$b in {0 1}} { lappend l $o $b }
    }
    return $l
}

# docap::measure::runpoints --
#
#	Run points of cells through the pool, grouped into decks by cell and
#	driven pin. A pin whose points cost (estimated by Cost) more than
#	`deckcost` is split into that many decks of about equal cost (and of
#	at most `chunk` points); the decks run costliest first. The split
#	depends on the pin's own points only, not on -jobs or on what else
#	runs, so a deck's text (its cache key) does not either.
#
# Arguments:
#	kit	kit dict
#	points	list of point dicts with a cell key added
#	label	progress label
#
# Results:
#	dict id -> list of measured values (seconds, coulombs). A failed
#	measure is an error naming the deck.

proc ::docap::measure::runpoints {kit points label} {
    variable chunk
    variable deckcost
    set groups [dict create]
    set points_by_id [dict create]
    foreach pt $points {
        dict lappend groups [list [dict get $pt cell] [dict get $pt pin]] $pt
        dict set points_by_id [dict get $pt id] $pt
    }
    set decks {}; set keysets {}; set costs {}
    dict for {g pts} $groups {
        lassign $g cell pin
        set nl [::docap::netlist::get $kit $cell]
        set cs [lmap pt $pts {Cost $kit $nl $pt}]
        set total [::tcl::mathop::+ 0.0 {*}$cs]
        set n [expr {max(int(ceil($total / $deckcost)), ($chunk > 0 ? ([llength $pts] + $chunk - 1) / $chunk : 1), 1)}]
        # contiguous runs of points, cutting where the running cost passes
        # each k/n of the total (and at `chunk` points)
        set pieces {}; set cur {}; set acc 0.0; set k 1
        foreach pt $pts c $cs {
            if {[llength $cur] && ($acc + $c/2.0 > $k * $total / $n || [llength $cur] >= $chunk)} {
                lappend pieces $cur; set cur {}; incr k
            }
            lappend cur [list $pt $c]
            set acc [expr {$acc + $c}]
        }
        if {[llength $cur]} { lappend pieces $cur }
        foreach piece $pieces {
            # ids local to the deck, so that its text (and cache key)
            # depends on its own points only, not on what else runs
            set local {}; set names {}; set j 0; set dc 0.0
            foreach pc $piece {
                lassign $pc pt c
                lappend names p$j [dict get $pt id]
                dict set pt id p$j
                lappend local $pt
                set dc [expr {$dc + $c}]
                incr j
            }
            lassign [Deck $kit $nl $local "$cell pin $pin"] text keys
            lappend decks $text
            lappend keysets [list $keys $names]
            lappend costs $dc
        }
    }
    # the costliest decks first, so that the pool does not end on a long one
    set i -1
    set order [lsort -real -decreasing -index 1 [lmap c $costs {list [incr i] $c}]]
    set decks [lmap x $order {lindex $decks [lindex $x 0]}]
    set keysets [lmap x $order {lindex $keysets [lindex $x 0]}]
    set res [::docap::ngspice::run $decks $label]
    set out [dict create]
    foreach r $res ks $keysets {
        lassign $ks keys names
        # each point echoes exactly as many values as it measures
        set bycount [dict create]
        foreach kc $keys { dict lappend bycount [lindex $kc 1] [lindex $kc 0] }
        dict for {c ids} $bycount {
            if {[catch {::docap::ngspice::values $r $ids $c} vals]} {
                # name the point: cell, pin, edge, slew and load
                if {[regexp {of point (p\d+) } $vals -> k]} {
                    set pt [dict get $points_by_id [dict get $names $k]]
                    append vals " \[[dict get $pt cell] [dict get $pt pin] [dict get $pt dir], slew [dict get $pt slew], load [dict get $pt load][expr {[dict get $pt out] ne "" ? ", output [dict get $pt out] [dict get $pt oedge]" : ""}]\]"
                }
                return -code error $vals
            }
            foreach k $ids {
                set v [dict get $vals $k]
                Plausible [dict get $r deck] $k [dict get $points_by_id [dict get $names $k]] $v
                dict set out [dict get $names $k] [lrange $v 0 end-1]
            }
        }
    }
    return $out
}

# docap::measure::Aborted --
#
#	Control lines, after a point's measures, that find a run ngspice
#	aborted ("Timestep too small"): it ended before tstop with its stop
#	condition unmet. Such a run's measures are discarded (set back to the
#	-1e30 sentinel) and the point runs again with a 10 % smaller maximum
#	step, which moves the time points off the breakpoint where the
#	solver gave up (measured: hdll ss_n40C_1v44, the 5 ns ramp's end at
#	6.26 ns on the 2 ps step lattice). A point whose every try aborts
#	fails as any failed measure does, with ngspice's message.
#
# Arguments:
#	stop	the point's stop lines ("stop when A op B when ..."), or {}
#	names	the point's measure names
#
# Results:
#	A list of control lines.

proc ::docap::measure::Aborted {stop names} {
    set l [list "let dcp_n = length(time) - 1" "let dcp_tend = time\[dcp_n\]" "let dcp_ab = 0" \
        "if dcp_tend < dcp_tlast * 0.999" "let dcp_ab = 1" "end"]
    if {[llength $stop]} {
        set conds {}
        set k 0
        foreach {- lhs op rhs} [regexp -all -inline {when\s+(\S+)\s+([<>])\s+(\S+)} [lindex $stop 0]] {
            if {$lhs eq "time"} {
                lappend conds "(dcp_tend $op $rhs)"
            } else {
                lappend l "let dcp_c$k = $lhs\[dcp_n\]"
                lappend conds "(dcp_c$k $op $rhs)"
                incr k
            }
        }
        lappend l "if [join $conds { and }]" "let dcp_ab = 0" "end"
    }
    lappend l "if dcp_ab > 0" {*}[lmap n $names {string cat "let $n = -1e30"}] \
        "let dcp_tmax = dcp_tmax * 0.9" "echo \"DOCAP_ABORTED run of this point cut short: tried again\"" "end"
    return $l
}

# docap::measure::Plausible --
#
#	A measured point must be physically possible: a delay within the
#	simulated window, a transition above zero, a charge of the sign the
#	input edge gives it. Anything else is an error naming the deck, the
#	point and the measure.
#
# Arguments:
#	deck	the deck path
#	local	the point's id in the deck (p0, p1 ...)
#	pt	the point dict
#	v	the echoed values, the last tstop last

proc ::docap::measure::Plausible {deck local pt v} {
    set tstop [lindex $v end]
    set where "point $local ([dict get $pt cell] [dict get $pt pin] [dict get $pt dir], slew [dict get $pt slew], load [dict get $pt load]"
    append where [expr {[dict get $pt out] ne "" ? ", output [dict get $pt out] [dict get $pt oedge])" : ")"}]
    switch -- [dict get $pt what] {
        delay {
            lassign $v d s
            if {abs($d) >= $tstop} {
                return -code error "docap: measure dcp_d in deck $deck, $where: delay [format %.4g $d] s beyond the simulated window ([format %.4g $tstop] s)"
            }
            if {$s <= 0} {
                return -code error "docap: measure dcp_s in deck $deck, $where: transition [format %.4g $s] s is not positive"
            }
        }
        charge {
            lassign $v qr qa
            # i(V) is positive into the source: a rising ramp delivers
            # charge (negative), a falling one takes it back
            set sign [expr {[dict get $pt dir] eq "rise" ? -1 : 1}]
            if {$sign * $qr <= 0} {
                return -code error "docap: measure dcp_qr in deck $deck, $where: charge [format %.4g $qr] C gives a capacitance that is not positive"
            }
            # qr qa e ?d? tstop
            if {[llength $v] > 4 && abs([lindex $v 3]) >= $tstop} {
                return -code error "docap: measure dcp_d in deck $deck, $where: delay [format %.4g [lindex $v 3]] s beyond the simulated window"
            }
        }
    }
}

# docap::measure::Cost --
#
#	Estimated CPU seconds of one point's transient: devices of the cell
#	times time steps (the simulated time over the maximum step, as Deck
#	sets them). For scheduling only: no result depends on it.
#
# Arguments:
#	kit	kit dict
#	nl	netlist dict of the point's cell
#	pt	a point dict
#
# Results:
#	A positive number.

proc ::docap::measure::Cost {kit nl pt} {
    variable stepcost
    set dur [lindex [ramp $kit [dict get $pt slew] [dict get $pt dir] 0.0] 1]
    set tmax [tstep $dur]
    set c [expr {[dict get $pt load] * [dict get $kit cap_scale]}]
    set tsim [expr {$dur + 0.1e-9 + 5e3 * $c}]
    set dev [expr {[llength [dict get $nl devices]] + 0.1 * [llength [dict get $nl caps]]}]
    return [expr {$stepcost * $dev * $tsim / $tmax}]
}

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
    lassign [TablePoints $kit $jobs] points meta
    return [TableResult $kit $jobs $meta [runpoints $kit $points "delay tables"]]
}

# docap::measure::TablePoints --
#
#	The delay points of arctables and how they map to its tables.
#
# Results:
#	{points meta}

proc ::docap::measure::TablePoints {kit jobs} {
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
                        lappend meta [list $jn $vi $oe $ri $ci $id]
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
        lassign $m jn vi oe ri ci id
        lassign [dict get $vals $id] d s
        switch -glob -- $oe {
            rise - z_to_1 - 0_to_z { set dn cell_rise; set tn rise_transition }
            default { set dn cell_fall; set tn fall_transition }
        }
        dict set tabs $jn $vi $dn $ri $ci [expr {$d / $ts}]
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
#	tens of mV of the rail.

proc ::docap::measure::ZPull {} {
    return 100e3
}
