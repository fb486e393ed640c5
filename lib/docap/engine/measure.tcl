# measure.tcl --
#
#	Measurements by transient simulation: input-pin capacitance (charge
#	drawn from the driving source over the input ramp) and delay/transition
#	of every arc on a grid of input slews and output loads. One deck (one
#	model load) serves many points: a control loop alters the source and
#	the load and reruns tran.
#
#	This file: the namespace's settings and the deck of a group of points;
#	measure_run.tcl runs points through the pool, measure_points.tcl makes
#	the points of pincap and arc tables and reads their results.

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
    # maximum time step of a driven edge's delay point from the output's
    # own transition: the header-threshold transition estimated from the
    # two points before it in its table row (same arc, vector, edges and
    # slew, smaller loads, in the same deck), extrapolated linearly in
    # the load, over tmaxout; never below the ramp's step (tstep) and at
    # most outmax. A point without two such points before it takes the
    # ramp's step. 0: every point takes the ramp's step. Measured on 980
    # points of ten cells (Magic, tt, one arc each, the kit's grids)
    # against a 0.1 ps step at reltol 1e-5 (studies/step/study.md): the
    # same worst delay and transition errors as the ramp's step alone
    # (0.072 %, 0.75 %), 2.1 times fewer time points.
    variable tmaxout 100
    variable outmax 100e-12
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
    # three_state_disable (a "release" point): the output is held by a
    # source zhold x Vdd away from its driven level toward the other
    # rail (0.5: half the supply; 1: the other rail) through zholdg
    # siemens (0.01 ohm: 20 uV off the held level at the largest
    # driver's current; through 1 ohm, 128 fF on the output moved
    # ebufn_2's reading by 0.23 ps against 0.5 fF, through 0.01 ohm by
    # under 0.05 ps, tests/three_state.test ts-1.load), and the delay
    # runs from the input's threshold to the last time the current the
    # driver pushes into that source falls past zrelease of its value
    # before the edge. The held output carries no current into its load
    # capacitor, so the reading does not depend on the load: the time
    # the driver takes to let go, not the bench's R C. Chosen by
    # measurement (studies/three_state_release/study.md): of the held
    # levels 0.25-1 and fractions 0.05-0.15, half the supply and 7.5 %
    # gave the smallest worst per-table median against the kit's
    # disable tables of ebufn_1, ebufn_2, ebufn_8, einvp_1 and einvn_1
    # (Magic, tt: 21.3 %, ebufn_8; ebufn_2 2.7 % and 3.0 %). Below
    # about 10 % the current of a pull-up released first (ebufn, einvn)
    # falls slowly, the node inside its stack emptying into the output,
    # so that neighbouring fractions move those tables by several
    # points (the study's table).
    variable zhold 0.5
    variable zholdg 100.0
    variable zrelease 0.075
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
    variable zhold
    variable zholdg
    variable zrelease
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
    # three-state points: a weak pull to the rail opposite the driven
    # level, switched in per point (BZ_<out> to VZ_<out>)
    # The pull is a conductance set by a source (VGZ, siemens as volts),
    # so that an enable point can release it as its input edge starts
    foreach o $outs {
        lappend loads "BZ_$o $o zpull_$o I = v($o, zpull_$o) * v(gz_$o)" "VZ_$o zpull_$o 0 0" \
            "VGZ_$o gz_$o 0 pwl(0 0 1 0)"
    }
    set body {}
    set keys {}
    set t0 [expr {10e-12}]
    # the points before this one whose transitions the deck keeps
    # ({row load id}), for the output-based step (tmaxout)
    set prev {}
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
            set gz "0 0 1 0"; set vz 0.0
            if {$o eq $out && [dict get $pt what] eq "release"} {
                # a release point: the output held by a source (see
                # zhold), so that the load capacitor carries no current
                set gz "0 $zholdg 1 $zholdg"
                set vz [expr {[dict get $pt oedge] eq "1_to_z" ? (1.0 - $zhold) * $vdd : $zhold * $vdd}]
            } elseif {$o eq $out && [dict exists $pt rpull]} {
                set g [expr {1.0 / [dict get $pt rpull]}]; set vz [dict get $pt vpull]
                set gz "0 $g 1 $g"
                # an enable point: held until its input edge starts,
                # then released, the output left to its driver and load
                # (with the pull kept, ss_n40C_1v28's ebufn_2 sat below
                # the 80 % threshold; at tt the five small three-state
                # cells' enable transitions were 8-37 % off the kit,
                # released 1-15 %: reports/three_state.md)
                if {[string match z_to_* [dict get $pt oedge]]} {
                    set gz "0 $g $t0 $g [expr {$t0 + 1e-12}] 0 1 0"
                }
            }
            lappend body "alter @VGZ_$o\[pwl\] = \[ $gz \]" "alter VZ_$o = $vz"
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
        # a release point runs `zsettle` past its ramp, no early stop:
        # its reading is the last fall of the held current
        if {[dict get $pt what] eq "release"} { set est $zsettle }
        set tstop [expr {$tend + $est}]
        set tmax [tstep $dur]
        lassign [OutStep $pt $prev $tmax] row step
        set meas {}
        set names {}
        switch -- [dict get $pt what] {
            release {
                # three_state_disable: from the input's threshold to the
                # last fall of the current into the held output past
                # zrelease of its value before the edge (dcp_i0, A,
                # echoed to be checked: a driver that pushes nothing
                # into the held output is not driving it)
                lappend meas "meas tran dcp_i0 find i(VZ_$out) at=$t0" \
                    "let dcp_ir = i(VZ_$out) / dcp_i0" \
                    "meas tran dcp_d trig v($pin) val=$vin $cin targ dcp_ir val=$zrelease fall=LAST"
                set names {dcp_d dcp_i0}
            }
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
        if {[dict get $pt what] ne "release" && ([dict get $pt what] eq "delay" || $out ne "")} {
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
        set keep {}
        if {$row ne ""} {
            lappend prev [list $row [dict get $pt load] $id]
            set keep [list "set dcp_s_$id = \"\$&dcp_s\""]
        }
        lappend body "* point $id" \
            "let dcp_tstop = $tstop" "let dcp_tmax = $tmax" {*}$step "let dcp_tries = 0" {*}$init \
            {*}$pre "delete all" {*}$stop \
            "while ($cond) and (dcp_tries < $retries)" \
            "let dcp_tlast = dcp_tstop" \
            "tran \$&dcp_tmax \$&dcp_tstop 0 \$&dcp_tmax" \
            {*}$meas {*}$guard \
            "let dcp_tstop = dcp_tstop * 4" "let dcp_tries = dcp_tries + 1" "end" \
            "echo \"DOCAP $id[join [lmap n $names {string cat " \$&" $n}] {}] \$&dcp_tlast\"" \
            {*}$keep "destroy all"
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

# docap::measure::OutStep --
#
#	The output-based maximum step of a delay point (see tmaxout): its
#	table row, and the control lines that set dcp_tmax from the two
#	points of that row before it in the deck.
#
# Arguments:
#	pt	the point dict
#	prev	{row load id} of the deck's points before it that keep
#		their transition
#
# Results:
#	{row lines}: row "" for a point that keeps no transition (not a
#	driven edge's delay point, or tmaxout 0); lines empty where the
#	ramp's step stands.

proc ::docap::measure::OutStep {pt prev tramp} {
    variable tmaxout
    variable outmax
    if {$tmaxout <= 0 || [dict get $pt what] ne "delay" ||
        [dict get $pt oedge] ni {rise fall z_to_1 z_to_0}} {
        return [list "" {}]
    }
    set row [list [dict get $pt pin] [dict get $pt dir] [dict get $pt side] \
        [dict get $pt out] [dict get $pt oedge] [dict get $pt slew]]
    if {[llength $prev] < 2} { return [list $row {}] }
    lassign [lindex $prev end-1] ra ca ia
    lassign [lindex $prev end] rb cb ib
    set c [dict get $pt load]
    if {$ra ne $row || $rb ne $row || !($ca < $cb && $cb < $c)} {
        return [list $row {}]
    }
    # linear in the load through the two points before
    set k [expr {($c - $cb) / ($cb - $ca)}]
    set l [list "let dcp_tmax = (\$dcp_s_$ib + (\$dcp_s_$ib - \$dcp_s_$ia) * $k) / $tmaxout" \
        "if dcp_tmax < $tramp" "let dcp_tmax = $tramp" "end" \
        "if dcp_tmax > $outmax" "let dcp_tmax = $outmax" "end"]
    return [list $row $l]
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
