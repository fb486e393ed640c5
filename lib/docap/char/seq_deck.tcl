# seq_deck.tcl --
#
#	Transient decks of sequential cells: many points per deck (one
#	model load), each point a set of PWL inputs built from edges placed
#	by their 50 % crossing, some of which may move with a skew x.
#
#	A delay point measures the output's last crossing of its threshold
#	after a reference time (an input's 50 % crossing) and its
#	transition. A constraint point finds by bisection, in the ngspice
#	control loop, the smallest skew that passes:
#
#	- delay criterion: the output ends at the expected level and its
#	  last crossing comes at most degrade % later (the kit's
#	  violation_delay_degrade_pct) than in a reference run at the pass
#	  end of the bracket;
#	- glitch criterion: the output stays within glitch (a fraction of
#	  Vdd) of its level over the whole measured phase.
#
#	The fail end of the bracket must fail and the pass end pass, else
#	the point is an error (never a clamped value). The bisection stops
#	when the bracket is narrower than resolution.

namespace eval ::docap::seq::deck {
    namespace export edge pwl deck run
    variable resolution 0.5e-12
    variable glitch 0.1
    # points per deck: a constraint point is ~15 transients
    variable perdeck_bisect 6
    variable perdeck_delay 25
    # the maximum time step. Delay points: measure::tstep of the
    # measured ramp (the slowest of the point: precondition edges are the
    # fastest; the combinational tables' rule) times tmaxodd; constraint
    # points: tmaxbisect. Measured on dfxtp_1 (4 clock-to-Q, 8 setup/hold,
    # 3 pulse points): 5 ps against 2 ps changed no constraint by more
    # than its 0.5 ps resolution and delays by 0.02 %, 30x faster; 10 ps
    # moved transitions by 4 %. Not round numbers: a tstop a whole number
    # of maximum steps after a PWL corner fails with "timestep too small"
    # at tstop (12 of 12 such tstops failed on dfxtp_1, 0 of 8 others),
    # and the deck's times are printed on a 10 fs grid
    variable tmaxbisect 4.99937e-12
    variable tmaxodd 0.999685
    # the maximum step of a clock gate's glitch points (seq_gate.tcl,
    # GateCons): the output's peak near the limit is a few % of Vdd per
    # ps of skew, and 5 ps steps read it low. Measured on sdlclkp_1's and
    # dlclkp_1's enable setup at the slow clock (1.5 and 0.5 ns, plain
    # netlist, tt): at the skew a 5 ps bisection wrote, an independent
    # deck read GCLK's peak at 9.8-9.9 % of Vdd with 5 ps steps, 10.0-10.2 %
    # with 2 ps and 10.1-10.4 % with 0.5 ps
    variable tmaxglitch 0.99937e-12
}

# docap::seq::deck::edge --
#
#	One input edge of a point.
#
# Arguments:
#	t50	time of its 50 % crossing (s), with coef x added
#	slew	the kit's slew (library units)
#	level	the level after the edge (0/1)
#	coef	0 (fixed), 1 or -1 (moves with +x or -x)
#
# Results:
#	An edge list.

proc ::docap::seq::deck::edge {t50 slew level {coef 0}} {
    return [list $t50 $slew $level $coef]
}

# docap::seq::deck::pwl --
#
#	PWL points of a pin: its initial level and its edges, each the
#	kit's driver waveform placed so that its input threshold crossing
#	lies at the edge's time.
#
# Arguments:
#	kit	kit dict
#	init	initial level (0/1)
#	edges	list of edge lists, in time order
#
# Results:
#	A list of {base coef volts}; time = base + coef * x.

proc ::docap::seq::deck::pwl {kit init edges} {
    set vdd [dict get $kit vdd]
    set out [list [list 0 0 [expr {$init * $vdd}]]]
    foreach e $edges {
        lassign $e t50 slew level coef
        set dir [expr {$level ? "rise" : "fall"}]
        lassign [::docap::measure::ramp $kit $slew $dir 0.0] pts dur
        set vth [expr {[dict get $kit input_threshold_pct_$dir] / 100.0 * $vdd}]
        set off [Cross $pts $vth]
        foreach {t v} [lrange $pts 2 end] {
            lappend out [list [expr {$t50 - $off + $t}] $coef $v]
        }
    }
    return $out
}

# docap::seq::deck::Cross --
#
#	Time at which a PWL list {t v t v ...} first crosses v.

proc ::docap::seq::deck::Cross {pts v} {
    foreach {t0 v0} [lrange $pts 0 end-2] {t1 v1} [lrange $pts 2 end] {
        if {$t1 eq ""} break
        if {($v0 - $v) * ($v1 - $v) <= 0 && $v0 != $v1} {
            return [expr {$t0 + ($v - $v0) / ($v1 - $v0) * ($t1 - $t0)}]
        }
    }
    return -code error "docap: the driver waveform never crosses $v V"
}

# docap::seq::deck::Dur --
#
#	Duration of the kit's ramp for a slew (s).

proc ::docap::seq::deck::Dur {kit slew} {
    return [lindex [::docap::measure::ramp $kit $slew rise 0.0] 1]
}

# docap::seq::deck::Name --
#
#	A point in messages: its id and, where it has one, its label (the
#	cell, pin, constraint or arc, table, grid point and history).

proc ::docap::seq::deck::Name {pt} {
    set id [dict get $pt id]
    if {[dict exists $pt label] && [dict get $pt label] ne ""} { return "$id ([dict get $pt label])" }
    return $id
}

# docap::seq::deck::CheckPwl --
#
#	A PWL must have increasing times at every skew of the bracket: a
#	point that cannot be placed is an error that names it.

proc ::docap::seq::deck::CheckPwl {id pin pts xs} {
    foreach x $xs {
        set last -1
        foreach p $pts {
            lassign $p b c v
            set t [expr {$b + $c * $x}]
            if {$t <= $last || $t < 0} {
                return -code error "docap: point $id cannot be placed: the PWL of $pin is not increasing in time at skew [format %.4g $x] s ([format %.4g $t] s after [format %.4g $last] s)"
            }
            set last $t
        }
    }
}

# docap::seq::deck::Transients --
#
#	How many transients a point runs: one for a delay, charge or energy
#	point; a probe's reference and one per skew; a bisection's two ends
#	and the halvings of its bracket down to resolution.

proc ::docap::seq::deck::Transients {pt} {
    variable resolution
    switch -- [dict get $pt kind] {
        bisect {
            set w [expr {abs([dict get $pt xpass] - [dict get $pt xfail])}]
            return [expr {2 + max(1, int(ceil(log(max($w, $resolution) / $resolution) / log(2))))}]
        }
        probe { return [expr {1 + [llength [dict get $pt xs]]}] }
        default { return 1 }
    }
}

# docap::seq::deck::deck --
#
#	The deck of a list of points of one cell.
#
# Arguments:
#	kit	kit dict
#	nl	netlist dict
#	points	list of point dicts: id, pins (pin -> {init edges}), out,
#		load (library units), tend (s), kind (delay, bisect or
#		charge: pin and window {from to}, the charge its source
#		delivers; energy: windows, a list of {from to}, the
#		charge the supplies at Vdd deliver over each);
#		delay: tref {base coef} (the reference input's 50 %
#		time), oedge, ?ewin {from to}? (the supplies' charge over
#		it, a third value); bisect: crit (delay or glitch), xpass, xfail,
#		tref, oedge and final (delay criterion) or level and from
#		(glitch criterion); any kind: label (what the point is, in
#		messages), tmax (s: its own maximum step)
#	title	deck title
#
# Results:
#	{deck-text keys}: keys is a list of {id count}.

proc ::docap::seq::deck::deck {kit nl points title} {
    variable resolution
    variable glitch
    variable tmaxbisect
    variable tmaxodd
    set vdd [dict get $kit vdd]
    set th [::docap::measure::Thresholds $kit]
    set cs [dict get $kit cap_scale]
    set ins [dict get $nl inputs]
    set outs [dict get $nl outputs]
    set src [lmap p $ins {string cat "VIN_$p $p 0 pwl(0 0 1 0)"}]
    set loads [lmap o $outs {string cat "CLOAD_$o $o 0 1e-18"}]
    set body {}; set keys {}
    # the deck's CPU estimate (its "* docap cost" line, from which the
    # pool sets its CPU-time limit): device-steps of every transient
    set steps 0.0
    foreach pt $points {
        set id [dict get $pt id]
        set name [Name $pt]
        set kind [dict get $pt kind]
        set xs [switch -- $kind {
            bisect { list [dict get $pt xpass] [dict get $pt xfail] }
            probe { list [dict get $pt xpass] {*}[dict get $pt xs] }
            default { list 0 }
        }]
        set fixed {}; set moving {}
        set minslew 1e9; set maxslew 0
        dict for {p spec} [dict get $pt pins] {
            lassign $spec init edges
            foreach e $edges {
                set minslew [expr {min($minslew, [lindex $e 1])}]
                set maxslew [expr {max($maxslew, [lindex $e 1])}]
            }
            set pts [pwl $kit $init $edges]
            CheckPwl [Name $pt] $p $pts $xs
            if {[llength [lsearch -all -inline -not -index 1 $pts 0]]} {
                set lets {}; set items {}; set k 0
                foreach q $pts {
                    lassign $q b c v
                    if {$c == 0} { lappend items [format %.6g $b] $v; continue }
                    lappend lets "let dcs_${p}_$k = [format %.8g $b] + ($c) * dcs_x"
                    lappend items "\$&dcs_${p}_$k" $v
                    incr k
                }
                lappend moving {*}$lets "alter @VIN_$p\[pwl\] = \[ [join $items] \]"
            } else {
                set items {}
                foreach q $pts { lappend items [format %.6g [lindex $q 0]] [lindex $q 2] }
                lappend fixed "alter @VIN_$p\[pwl\] = \[ [join $items] \]"
            }
        }
        set out [dict get $pt out]
        foreach o $outs {
            lappend fixed "alter CLOAD_$o = [expr {$o eq $out ? max([dict get $pt load] * $cs, 1e-18) : 1e-18}]"
        }
        set tmax [expr {$kind in {bisect probe} ? $tmaxbisect : [::docap::measure::tstep [Dur $kit $maxslew]] * $tmaxodd}]
        if {[dict exists $pt tmax]} { set tmax [dict get $pt tmax] }
        # tstop on a 0.1 ns multiple plus half a maximum step
        set tend [format %.6g [expr {ceil([dict get $pt tend] / 1e-10) * 1e-10 + 0.5 * $tmax}]]
        set steps [expr {$steps + [Transients $pt] * $tend / $tmax}]
        set tfin [format %.6g [expr {$tend - 5e-12}]]
        lassign [expr {[dict exists $pt tref] ? [dict get $pt tref] : {0 0}}] rb rc
        set tref "let dcs_tref = [format %.8g $rb] + ($rc) * dcs_x"
        set run [list {*}$moving $tref "tran $tmax $tend 0 $tmax"]
        if {$kind eq "delay" || ($kind in {bisect probe} && [dict get $pt crit] eq "delay")} {
            set oe [dict get $pt oedge]
            set vo [dict get $th output_threshold_pct_$oe]
            lappend run "let dcs_t = -1e30" "let dcs_f = -1e30" \
                "meas tran dcs_t when v($out)=$vo $oe=LAST" \
                "meas tran dcs_f find v($out) at=$tfin" \
                "let dcs_d = dcs_t - dcs_tref"
        }
        # the supplies' charge over a window (docap::seq::power): an
        # energy point's windows, a delay point's ewin
        if {$kind eq "energy" || [dict exists $pt ewin]} {
            set vsup [join [lmap vs [::docap::power::supplies $nl] {string cat i($vs)}] +]
        }
        if {$kind eq "energy"} {
            set ms {}; set echo ""; set j 0
            foreach w [dict get $pt windows] {
                lassign $w f t
                lappend ms "let dcs_e$j = -1e30" \
                    "meas tran dcs_e$j integ dcs_is from=[format %.6g $f] to=[format %.6g $t]"
                append echo " \$&dcs_e$j"
                incr j
            }
            lappend body "* point $name: supply energy" "let dcs_x = 0" {*}$fixed {*}$run \
                "let dcs_is = $vsup" {*}$ms "echo \"DOCAP $id$echo\"" "destroy all"
            lappend keys [list $id $j]
            continue
        }
        if {$kind eq "charge"} {
            # the charge drawn from the pin's source over its ramp
            lassign [dict get $pt window] f t
            lappend body "* point $name: charge" "let dcs_x = 0" {*}$fixed {*}$run "let dcs_q = -1e30" \
                "meas tran dcs_q integ i(VIN_[dict get $pt pin]) from=[format %.6g $f] to=[format %.6g $t]" \
                "echo \"DOCAP $id \$&dcs_q\"" "destroy all"
            lappend keys [list $id 1]
            continue
        }
        if {$kind eq "delay"} {
            set lo [dict get $th slew_lower_threshold_pct_$oe]
            set hi [dict get $th slew_upper_threshold_pct_$oe]
            set tr [expr {$oe eq "rise" ? "trig v($out) val=$lo rise=LAST targ v($out) val=$hi rise=LAST" : "trig v($out) val=$hi fall=LAST targ v($out) val=$lo fall=LAST"}]
            set want [expr {$oe eq "rise" ? $vdd : 0.0}]
            set em {}; set ee ""
            if {[dict exists $pt ewin]} {
                lassign [dict get $pt ewin] f t
                set em [list "let dcs_is = $vsup" "let dcs_e = -1e30" \
                    "meas tran dcs_e integ dcs_is from=[format %.6g $f] to=[format %.6g $t]"]
                set ee " \$&dcs_e"
            }
            lappend body "* point $name: delay" "let dcs_x = 0" {*}$fixed {*}$run "let dcs_s = -1e30" \
                "meas tran dcs_s $tr" {*}$em \
                "if (dcs_t < -1e29) or (abs(dcs_f - $want) > [expr {$glitch * $vdd}]) or (dcs_d <= 0)" \
                "echo \"Error: point $name: output $out does not end its $oe edge after the reference edge\"" \
                "let dcs_d = -1e30" "end" \
                "echo \"DOCAP $id \$&dcs_d \$&dcs_s$ee\"" "destroy all"
            lappend keys [list $id [expr {[dict exists $pt ewin] ? 3 : 2}]]
            continue
        }
        # bisection: ok is computed after each run
        set ok {}
        if {[dict get $pt crit] eq "delay"} {
            set want [expr {[dict get $pt final] ? $vdd : 0.0}]
            lappend ok "let dcs_ok = 0" \
                "if (dcs_t > -1e29) and (abs(dcs_f - $want) < [expr {$glitch * $vdd}]) and (dcs_d > 0) and (dcs_d <= dcs_lim)" \
                "let dcs_ok = 1" "end"
        } else {
            set lvl [dict get $pt level]
            set fn [expr {$lvl ? "min" : "max"}]
            lappend run "let dcs_m = -1e30" "meas tran dcs_m $fn v($out) from=[format %.6g [dict get $pt from]] to=$tend"
            lappend ok "let dcs_ok = 0" \
                "if (dcs_m > -1e29) and (abs(dcs_m - [expr {$lvl * $vdd}]) < [expr {$glitch * $vdd}])" \
                "let dcs_ok = 1" "end"
        }
        # the run's vectors live in its tran plot: the verdict and the
        # delay are carried over "destroy all" as shell variables into
        # the const plot, where the bisection's own vectors live
        if {[dict get $pt crit] ne "delay"} { lappend ok "let dcs_d = 0" }
        set keep [list "set dcs_oks = \$&dcs_ok" "set dcs_ds = \$&dcs_d" "destroy all" \
            "let dcs_ok = \$dcs_oks" "let dcs_d = \$dcs_ds"]
        if {$kind eq "probe"} {
            # pass (1) or fail (0) at given skews, after the reference run
            # at the pass end of the bracket
            lappend body "* point $name: probe, [dict get $pt crit] criterion" {*}$fixed \
                "let dcs_lim = 1" "let dcs_x = [format %.6g [dict get $pt xpass]]" {*}$run {*}$ok {*}$keep
            if {[dict get $pt crit] eq "delay"} {
                lappend body "let dcs_lim = dcs_d * [expr {1.0 + [dict get $pt pct] / 100.0}]"
            }
            set echo {}; set j 0
            foreach x [dict get $pt xs] {
                lappend body "let dcs_x = [format %.8g $x]" {*}$run {*}$ok {*}$keep "let dcs_o$j = dcs_ok"
                append echo " \$&dcs_o$j"
                incr j
            }
            lappend body "echo \"DOCAP $id$echo\""
            lappend keys [list $id $j]
            continue
        }
        set xp [format %.6g [dict get $pt xpass]]
        set xf [format %.6g [dict get $pt xfail]]
        lappend body "* point $name: bisection, [dict get $pt crit] criterion" {*}$fixed \
            "let dcs_lim = 1" "let dcs_ref = 0" "let dcs_x = $xp" {*}$run {*}$ok {*}$keep \
            "if dcs_ok = 0" "echo \"Error: point $name: the pass end of the bracket (x = $xp) fails\"" "end" \
            "let dcs_bad = 1 - dcs_ok"
        if {[dict get $pt crit] eq "delay"} {
            lappend body "let dcs_ref = dcs_d" "let dcs_lim = dcs_d * [expr {1.0 + [dict get $pt pct] / 100.0}]"
        }
        lappend body "let dcs_x = $xf" {*}$run {*}$ok {*}$keep \
            {*}[expr {[dict exists $pt floor] && [dict get $pt floor] ? [list "if dcs_ok = 1" "let dcs_floor = 1" "else" "let dcs_floor = 0" "end"] : [list "if dcs_ok = 1" "echo \"Error: point $name: the fail end of the bracket (x = $xf) passes\"" "let dcs_bad = 1" "end" "let dcs_floor = 0"]}] \
            "let dcs_hi = $xp" "let dcs_lo = $xf" "let dcs_n = 2" \
            "if dcs_floor = 1" "let dcs_hi = $xf" "let dcs_lo = $xf - [expr {0.5 * $resolution}]" "end" \
            "while (abs(dcs_hi - dcs_lo) > $resolution) and (dcs_bad = 0)" \
            "let dcs_x = (dcs_hi + dcs_lo) / 2" {*}$run {*}$ok {*}$keep \
            "if dcs_ok = 1" "let dcs_hi = dcs_x" "else" "let dcs_lo = dcs_x" "end" \
            "let dcs_n = dcs_n + 1" "end" \
            "if dcs_bad = 1" "let dcs_hi = -1e30" "end" \
            "echo \"DOCAP $id \$&dcs_hi \$&dcs_lo \$&dcs_ref \$&dcs_n\""
        lappend keys [list $id 4]
    }
    # a netlist dict with a head of its own (a design of several cells,
    # seq_reg.tcl) gives its models, includes and instances itself
    if {[dict exists $nl head]} {
        set map [dict create HEAD [dict get $nl head]]
    } else {
        set map [::docap::deck::head $kit $nl $title]
        dict set map HEAD [::docap::deck::fill head $map]
    }
    dict set map INPUTS [join $src \n]
    dict set map LOADS [join $loads \n]
    dict set map BODY [join $body \n]
    set text [::docap::deck::fill seq_tran $map]
    if {[dict exists $nl devices]} {
        set dev [expr {[llength [dict get $nl devices]] + 0.1 * [llength [dict get $nl caps]]}]
        set text [::docap::measure::Costed $text [expr {$::docap::measure::stepcost * $dev * $steps}]]
    }
    return [list $text $keys]
}

# docap::seq::deck::run --
#
#	Run the points of several cells through one pool round, a few
#	points per deck (one deck holds one cell's points of one kind).
#
# Arguments:
#	kit	kit dict
#	all	dict full cell name -> point dicts (see deck)
#	label	progress label
#
# Results:
#	dict cell -> id -> values: delay points {delay transition} (s)
#	and, with ewin, the supplies' charge (C), charge points {charge}
#	(C), energy points the supplies' charge per window (C), bisection
#	points {x lo ref n}: the
#	smallest passing skew x (s), the last failing one, the reference
#	delay and the number of transients.

proc ::docap::seq::deck::run {kit all label} {
    variable perdeck_bisect
    variable perdeck_delay
    set decks {}; set keysets {}
    dict for {cell points} $all {
        set nl [::docap::netlist::get $kit $cell]
        set groups [dict create]
        foreach pt $points { dict lappend groups [dict get $pt kind] $pt }
        dict for {kind pts} $groups {
            set per [expr {$kind eq "bisect" ? $perdeck_bisect : $perdeck_delay}]
            if {$kind eq "probe"} { set per [expr {3 * $perdeck_bisect}] }
            for {set i 0} {$i < [llength $pts]} {incr i $per} {
                lassign [deck $kit $nl [lrange $pts $i [expr {$i + $per - 1}]] "$cell $kind points"] text keys
                lappend decks $text
                lappend keysets [list $cell $keys]
            }
        }
    }
    set res [::docap::ngspice::run $decks $label]
    set out [dict create]
    foreach r $res ks $keysets {
        lassign $ks cell keys
        foreach kc $keys {
            lassign $kc id c
            dict set out $cell $id [dict get [::docap::ngspice::values $r [list $id] $c] $id]
        }
    }
    return $out
}
