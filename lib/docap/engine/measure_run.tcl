# measure_run.tcl --
#
#	Running measurement points (namespace docap::measure, see
#	measure.tcl): points split into decks by estimated cost, run through
#	the ngspice pool, aborted early stops detected, values checked for
#	plausibility.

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
            lappend decks [Costed $text $dc]
            lappend keysets [list $keys $names]
            lappend costs $dc
        }
    }
    # the costliest decks first, so that the pool does not end on a long one
    set i -1
    set order [lsort -real -decreasing -index 1 [lmap c $costs {list [incr i] $c}]]
    set decks [lmap x $order {lindex $decks [lindex $x 0]}]
    set keysets [lmap x $order {lindex $keysets [lindex $x 0]}]
    if {[catch {::docap::ngspice::run $decks $label} res]} {
        return -code error [Failed $decks $keysets $points_by_id $res]
    }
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
                if {[catch {Plausible [dict get $r deck] $k [dict get $points_by_id [dict get $names $k]] $v} err]} {
                    # not physically possible: out of the cache too
                    ::docap::ngspice::reject $r
                    return -code error $err
                }
                dict set out [dict get $names $k] [lrange $v 0 end-1]
            }
        }
    }
    return $out
}

# docap::measure::Failed --
#
#	The pool's error for decks of points, each failed deck's line with
#	the point it stopped in named: cell, pin, edge, slew and load (the
#	first point its log does not echo).

proc ::docap::measure::Failed {decks keysets points_by_id err} {
    set bypath [dict create]
    foreach text $decks ks $keysets {
        dict set bypath [::docap::ngspice::deckpath $text] [list $text [lindex $ks 1]]
    }
    set out {}
    foreach line [split $err \n] {
        if {[regexp {^ngspice failed on (\S+): } $line -> path] && [dict exists $bypath $path]} {
            lassign [dict get $bypath $path] text names
            set log [::docap::ngspice::Read [file join [file dirname $path] ngspice.failed.log]]
            set k [::docap::ngspice::failedat [::docap::ngspice::Marked $text] $log]
            if {$k ne "" && [dict exists $names $k]} {
                set line "[Where [dict get $points_by_id [dict get $names $k]]]: $line"
            }
        }
        lappend out $line
    }
    return [join $out \n]
}

# docap::measure::Where --
#
#	A point named for a reader: "cell pin edge, slew S, load L, output
#	O edge".

proc ::docap::measure::Where {pt} {
    set w "[dict get $pt cell] [dict get $pt pin] [dict get $pt dir], slew [dict get $pt slew], load [dict get $pt load]"
    if {[dict exists $pt out] && [dict get $pt out] ne ""} {
        append w ", output [dict get $pt out] [dict get $pt oedge]"
    }
    return $w
}

# docap::measure::Costed --
#
#	A deck with its estimated CPU seconds stated after its title line
#	("* docap cost: S s"), from which the pool sets the run's CPU-time
#	limit (docap::ngspice::Budget).
#
# Arguments:
#	text	the deck text
#	cost	estimated CPU seconds (docap::measure::Cost summed)
#
# Results:
#	The deck text.

proc ::docap::measure::Costed {text cost} {
    set i [string first \n $text]
    set line "* docap cost: [format %.4g $cost] s (CPU estimated from its device-steps)"
    if {$i < 0} { return "$text\n$line\n" }
    return "[string range $text 0 $i]$line\n[string range $text [expr {$i + 1}] end]"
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
#	fails as any failed measure does, with ngspice's message. A run that
#	stopped at its first step is treated the same way.
#
# Arguments:
#	stop	the point's stop lines ("stop when A op B when ..."), or {}
#	names	the point's measure names
#
# Results:
#	A list of control lines.

proc ::docap::measure::Aborted {stop names} {
    # a run that holds a single time point stopped at its first step:
    # aborted too (time is then a scalar that cannot be indexed). Seen on
    # fa_1 A at ss_n40C_1v60, ss_n40C_1v35 and ff_n40C_1v65 (plain): the
    # point p8 paused at t = 0 where its stop condition is false, ran
    # whole in its deck's second try, and ran whole alone in a deck
    set l [list "let dcp_n = length(time) - 1" "let dcp_ab = 1" "if dcp_n > 0" \
        "let dcp_tend = time\[dcp_n\]" "let dcp_ab = 0" \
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
    lappend l "end" "if dcp_ab > 0" {*}[lmap n $names {string cat "let $n = -1e30"}] \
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
        release {
            # a three-state disable: the enabled driver must push current
            # into the held output (1 uA at least: the smallest hd driver,
            # einvn_0, pushes tens of uA at half the supply)
            lassign $v d i0
            if {abs($d) >= $tstop} {
                return -code error "docap: measure dcp_d in deck $deck, $where: release [format %.4g $d] s beyond the simulated window ([format %.4g $tstop] s)"
            }
            if {abs($i0) < 1e-6} {
                return -code error "docap: measure dcp_i0 in deck $deck, $where: the driver pushes [format %.4g $i0] A into the held output before the edge: not driving it"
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
    if {[dict get $pt what] eq "release"} {
        variable zsettle
        set tsim [expr {$dur + $zsettle}]
    }
    set dev [expr {[llength [dict get $nl devices]] + 0.1 * [llength [dict get $nl caps]]}]
    return [expr {$stepcost * $dev * $tsim / $tmax}]
}
