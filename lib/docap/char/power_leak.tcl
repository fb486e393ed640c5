# power_leak.tcl --
#
#	Leakage power per input state from DC operating points at the
#	corner's temperature and supply (templates/leakage.sp), and the
#	capacitance of a disabled three-state output measured as an input's
#	(templates/outcap.sp).
#
#	Leakage of a state: Vdd times the DC current drawn from the supplies
#	at Vdd, VPWR and the n-well VPB (those whose charge the internal
#	energies integrate); the VPB part is kept apart for the report.
#	Outputs are held at their level (a disabled output: the mean of
#	the state at 0 V and at Vdd).
#	cell_leakage_power: the mean over every state of the truth table,
#	the kit's convention (its nand2_1: the mean of its four
#	leakage_power values, 0.00211796 nW, is its cell_leakage_power;
#	reports/power.md checks this on every mission cell).

namespace eval ::docap::power::leakage {
    namespace export deck states attach outcap
    # simulator options of the DC runs: leakages are pA; ngspice's
    # default abstol (1 pA) and gmin (1e-12 S across every junction)
    # are of that size. Measured on the mission cells (reports/power.md):
    # these settings against gmin 1e-18, abstol 1e-21.
    # abstol 1e-18 made clkinv_8's A=0 point fail to converge (gmin and
    # source stepping failed, 51 nA read), hence 1e-16.
    variable options "gmin=1e-15 abstol=1e-16 reltol=1e-5"
    # gmin puts a conductance across every junction, so a supply current
    # is I0 + k*gmin; each state is solved at the two gmins below and
    # extrapolated to gmin = 0. At gmin 1e-15 the Magic netlist of
    # a2bb2o_1 at tt -40 C (B1&B2) and mux2i_1 at ff -40 C found no
    # operating point (ngspice's transient fallback then read 60 nA
    # for 2.3 pA); at 1e-13 and 1e-14 both converge. Measured on
    # a2bb2o_1's 16 states at tt -40 C: the current is linear in gmin
    # (VGND 2.4284, 2.26644, 2.25045 pA at 1e-13, 1e-14, 1e-15), the
    # extrapolation 2.2484 pA, the 1e-15 run's own gmin share 0.002 pA.
    # A deck where some state still finds no operating point is run
    # again at the second pair (fa_1, a2bb2o_1, nor3_4 Magic at ff -40 C
    # 1.56-1.76 V: converged there; the current stays linear, fa_1 !A&!B&
    # !CIN VGND 1.42286, 1.00187 pA at 1e-13, 1e-14 and 5.63517 at 1e-12:
    # both pairs extrapolate to 0.9551 pA).
    variable gmins {1e-13 1e-14}
    variable fallback {1e-12 1e-13}
}

# docap::power::leakage::deck --
#
#	The DC deck of one cell: every input vector, one operating point
#	each.
#
# Arguments:
#	kit	kit dict
#	cell	full cell name
#
# Results:
#	{deck-text ins} with ins the input pins (bit n-1-i of a vector is
#	ins[i]).

proc ::docap::power::leakage::deck {kit cell {gmins ""}} {
    variable options
    if {$gmins eq ""} { set gmins $::docap::power::leakage::gmins }
    set nl [::docap::netlist::get $kit $cell]
    set tt [::docap::arcs::truth $kit $cell]
    set ins [dict get $tt inputs]
    set outs [dict get $tt outputs]
    set vdd [dict get $kit vdd]
    set src [lmap p $ins {string cat "VIN_$p $p 0 0"}]
    # a disabled output is held through 1 ohm, in turn at 0 V and at Vdd
    # (a floating node's DC level is ill-posed: with gmin 1e-18 the
    # operating point of ebufn_2 A&TE_B did not converge, tens of nA in
    # the wells); a driven one sees 1e15 ohm to its own level (held
    # firmly it would take the leakage from its driver: measured, nand2_1
    # !A&!B then drew nothing from VPWR)
    foreach o $outs { lappend src "RZO_$o $o zo_$o 1" "VZO_$o zo_$o 0 0" }
    set sup [::docap::power::supplies $nl]
    set body {}; set keys {}
    for {set v 0} {$v < (1 << [llength $ins])} {incr v} {
        set zs {}
        foreach o $outs { if {[lindex [dict get $tt table $o] $v] eq "Z"} { lappend zs $o } }
        set levels [expr {[llength $zs] ? {0 1} : {-}}]
        foreach zl $levels {
            lappend body {*}[::docap::arcs::alters $ins $v $vdd]
            foreach o $outs {
                set b [lindex [dict get $tt table $o] $v]
                set r 1e15
                if {$b eq "Z"} { set b $zl; set r 1 }
                lappend body "alter VZO_$o = [expr {$b ? $vdd : 0.0}]" "alter RZO_$o = $r"
            }
            set key l${v}[expr {$zl eq "-" ? "" : "_z$zl"}]
            foreach g $gmins gk {a b} {
                lappend body "option gmin=$g" "op"
                set echo "DOCAP $key$gk"
                set k 0
                foreach vs $sup {
                    lappend body "let dcp_i$k = i($vs)"
                    append echo " \$&dcp_i$k"
                    incr k
                }
                lappend body "echo \"$echo\"" "destroy all"
            }
            dict lappend keys $v $key
        }
    }
    set map [::docap::deck::head $kit $nl "leakage of $cell"]
    dict set map HEAD [::docap::deck::fill head $map]
    dict set map INPUTS [join $src \n]
    dict set map OPTIONS $options
    dict set map BODY [join $body \n]
    return [list [::docap::deck::fill leakage $map] $ins $sup $keys]
}

# docap::power::leakage::states --
#
#	Leakage of every input state of cells, one DC deck per cell, all in
#	one pool round.
#
# Arguments:
#	kit	kit dict
#	cells	full cell names
#
# Results:
#	dict cell -> list of dicts {side value nwell}: value the leakage
#	(leakage_power_unit), nwell the VPB part of it (same unit). A state
#	whose supplies deliver no positive power is an error naming the
#	deck.

proc ::docap::power::leakage::states {kit cells} {
    set decks {}; set infos {}
    foreach cell $cells {
        lassign [deck $kit $cell] text ins sup keys
        lappend decks $text; lappend infos [list $cell $ins $sup $keys]
    }
    set res [::docap::ngspice::run $decks "leakage"]
    # decks with a state that found no operating point: once more at the
    # fallback pair of gmins
    variable fallback
    set again {}; set idx {}
    set pairs [lrepeat [llength $cells] $::docap::power::leakage::gmins]
    foreach r $res cell $cells {
        if {[NoOp $r] ne ""} { lappend again [lindex [deck $kit $cell $fallback] 0]; lappend idx [lsearch -exact $cells $cell] }
    }
    if {[llength $again]} {
        foreach r [::docap::ngspice::run $again "leakage, fallback gmins"] i $idx {
            lset res $i $r
            lset pairs $i $fallback
        }
    }
    set vdd [dict get $kit vdd]
    set ps [::docap::power::pscale $kit]
    set out [dict create]
    foreach r $res info $infos pair $pairs {
        lassign $info cell ins sup keys
        set n [llength $ins]
        # an operating point ngspice could not find is not a measurement
        if {[set bad [NoOp $r]] ne ""} {
            return -code error "docap: leakage of $cell: ngspice found no operating point in deck [dict get $r deck] (gmins $pair): $bad"
        }
        set vals [::docap::ngspice::values $r [concat {*}[lmap k [concat {*}[dict values $keys]] {list ${k}a ${k}b}]] [llength $sup]]
        set l {}
        dict for {v ks} $keys {
            set side [dict create]
            for {set i 0} {$i < $n} {incr i} { dict set side [lindex $ins $i] [expr {($v >> ($n-1-$i)) & 1}] }
            # i(V) is positive into the source: a supply that delivers
            # gives a negative current. A disabled output: the mean of
            # its two levels
            set p 0.0; set b 0.0
            foreach k $ks {
                set is [extrapolate [dict get $vals ${k}a] [dict get $vals ${k}b] $pair]
                set p [expr {$p - $vdd * [::tcl::mathop::+ {*}$is] / $ps / [llength $ks]}]
                set b [expr {$b - $vdd * [lindex $is end] / $ps / [llength $ks]}]
            }
            if {!($p > 0)} {
                return -code error "docap: leakage of $cell at [::docap::liberty::when $side] in deck [dict get $r deck]: the supplies deliver [format %.4g [expr {$p * $ps}]] W, not a positive power"
            }
            lappend l [dict create side $side value $p nwell $b]
        }
        dict set out $cell $l
    }
    return $out
}

# docap::power::leakage::NoOp --
#
#	The line of a DC run's log that says an operating point was not
#	found, or "".

proc ::docap::power::leakage::NoOp {r} {
    if {[regexp -line {^.*(?:source stepping failed|aborted|singular matrix).*$} [dict get $r text] bad]} {
        return [string trim $bad]
    }
    return ""
}

# docap::power::leakage::extrapolate --
#
#	Supply currents at gmin = 0 from the same state solved at the two
#	gmins of the deck (linear in gmin).
#
# Arguments:
#	ia	currents at the first gmin
#	ib	currents at the second
#	pair	the two gmins (default: the deck's first pair)
#
# Results:
#	The currents extrapolated to gmin = 0.

proc ::docap::power::leakage::extrapolate {ia ib {pair ""}} {
    if {$pair eq ""} { set pair $::docap::power::leakage::gmins }
    lassign $pair ga gb
    lmap a $ia b $ib { expr {$b - ($a - $b) * $gb / ($ga - $gb)} }
}

# docap::power::leakage::attach --
#
#	Leakage states, cell_leakage_power and the three-state outputs'
#	capacitance into a characterisation.
#
# Arguments:
#	kit	kit dict
#	res	characterisation dict
#
# Results:
#	The dict with leakage, cell_leakage_power per cell and capacitance
#	(rise, fall, mean) on each three-state output.

proc ::docap::power::leakage::attach {kit res} {
    set cells [dict keys $res]
    set leak [states $kit $cells]
    foreach cell $cells {
        set l [dict get $leak $cell]
        dict set res $cell leakage $l
        set vs [lmap s $l {dict get $s value}]
        dict set res $cell cell_leakage_power [expr {[::tcl::mathop::+ {*}$vs] / [llength $vs]}]
    }
    set zs {}
    foreach cell $cells {
        dict for {o od} [dict get $res $cell outputs] {
            if {[dict get $od three_state] eq ""} continue
            # at the slew of the runs that set its tables' load offset
            lappend zs [list $cell $o [::docap::zload::slew $kit $cell $o]]
        }
    }
    if {[llength $zs]} {
        set caps [outcap $kit $zs]
        dict for {co c} $caps {
            lassign $co cell o
            dict set res $cell outputs $o capacitance [dict get $c capacitance]
            dict set res $cell outputs $o rise_capacitance [dict get $c rise]
            dict set res $cell outputs $o fall_capacitance [dict get $c fall]
        }
    }
    return $res
}

# docap::power::leakage::outcap --
#
#	Capacitance of disabled three-state outputs: for every input vector
#	that leaves the output at Z, the output driven by the kit's ramp at
#	the slew of the inputs' capacitance runs, rise and fall; the charge
#	over the ramp over Vdd, as docap::measure::pincap does for inputs.
#
# Arguments:
#	kit	kit dict
#	outs	list of {cell output slew}
#
# Results:
#	dict {cell output} -> {rise C fall C capacitance C vectors n} in
#	library capacitance units (means over the disabled vectors).

proc ::docap::power::leakage::outcap {kit outs} {
    set vdd [dict get $kit vdd]
    set cs [dict get $kit cap_scale]
    set decks {}; set infos {}
    foreach x $outs {
        lassign $x cell o slew
        set nl [::docap::netlist::get $kit $cell]
        set tt [::docap::arcs::truth $kit $cell]
        set ins [dict get $tt inputs]
        set n [llength $ins]
        set src [lmap p $ins {string cat "VIN_$p $p 0 0"}]
        set body {}; set keys {}
        set t0 10e-12
        for {set v 0} {$v < (1 << $n)} {incr v} {
            if {[lindex [dict get $tt table $o] $v] ne "Z"} continue
            foreach dir {rise fall} {
                lassign [::docap::measure::ramp $kit $slew $dir $t0] pwl dur
                set tend [expr {$t0 + $dur}]
                set tmax [::docap::measure::tstep $dur]
                lappend body {*}[::docap::arcs::alters $ins $v $vdd] \
                    "alter @VOUT_$o\[pwl\] = \[ $pwl \]" \
                    "let dcp_q = -1e30" \
                    "tran $tmax [expr {$tend + 0.3e-9}] 0 $tmax" \
                    "meas tran dcp_q integ i(VOUT_$o) from=$t0 to=$tend" \
                    "echo \"DOCAP z${v}_$dir \$&dcp_q\"" "destroy all"
                lappend keys [list z${v}_$dir $dir]
            }
        }
        if {![llength $keys]} {
            return -code error "docap: $cell output $o is never at Z in its truth table"
        }
        set map [::docap::deck::head $kit $nl "disabled output capacitance of $cell $o"]
        dict set map HEAD [::docap::deck::fill head $map]
        dict set map INPUTS [join $src \n]
        dict set map OUT $o
        dict set map BODY [join $body \n]
        lappend decks [::docap::deck::fill outcap $map]
        lappend infos [list $cell $o $keys]
    }
    set res [::docap::ngspice::run $decks "three-state output capacitance"]
    set out [dict create]
    foreach r $res info $infos {
        lassign $info cell o keys
        set vals [::docap::ngspice::values $r [lmap k $keys {lindex $k 0}] 1]
        set sum [dict create rise 0.0 fall 0.0]; set cnt [dict create rise 0 fall 0]
        foreach k $keys {
            lassign $k key dir
            set q [dict get $vals $key]
            # a rising ramp delivers charge: negative current into the source
            set c [expr {($dir eq "rise" ? -$q : $q) / $vdd / $cs}]
            if {!($c > 0)} {
                return -code error "docap: capacitance of $cell $o at point $key in deck [dict get $r deck] is [format %.4g $c], not positive"
            }
            dict set sum $dir [expr {[dict get $sum $dir] + $c}]
            dict incr cnt $dir
        }
        set ri [expr {[dict get $sum rise] / [dict get $cnt rise]}]
        set fa [expr {[dict get $sum fall] / [dict get $cnt fall]}]
        dict set out [list $cell $o] [dict create rise $ri fall $fa capacitance [expr {($ri + $fa) / 2.0}] vectors [dict get $cnt rise]]
    }
    return $out
}
