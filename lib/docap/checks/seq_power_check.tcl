# seq_power_check.tcl --
#
#	An independent check of a sequential cell's power tables: a deck of
#	its own (templates/seq_power_check.sp, not the decks that made the
#	tables) clocks the cell by a train of cycles with a data pattern, at
#	one slew and one load, and integrates the supply energy over each
#	half cycle. The tables predict each half cycle's energy as OpenSTA
#	adds it up: the plain group of every input edge in it, and for every
#	output the edge moves the output's increment related to that pin
#	plus 1/2 C_load Vdd^2 (OpenSTA's switching energy of the net, added
#	for each output toggle, rise and fall: the tables hold the supply's
#	energy less it), and the leakage of each state times the time spent
#	in it. The logic trace (which edge moves what, the states) comes from
#	the function (docap::seq::power::toggle).
#
#	The sums over the half cycles that begin with a clock rise and with
#	a clock fall are compared apart (an edge's rise and fall tables
#	swapped cancel over a whole cycle), and in total.

namespace eval ::docap::seq::power::check {
    namespace export simulate predict compare
}

# docap::seq::power::check::simulate --
#
#	Run the clock train.
#
# Arguments:
#	kit	kit dict
#	cell	full cell name (a flip-flop)
#	args	-slew (library units, every edge) -load (on -out,
#		library units) -out (default the first output) -period (s)
#		-pattern (per cycle, a list of {phase level} data edges of
#		-pin: phase high or low, the data edge a quarter period into
#		that half) -pin (default the first data pin) -slow (0/1:
#		Gear, the step left free; for long periods)
#
# Results:
#	dict: windows (list of dicts from to half (rise/fall) edges (list
#	of {time pin dir}) measured (J)), trace (list of {time state}: the
#	state from that time on, the states at the edges' 50 % times),
#	spec (the options), tstart tend.

proc ::docap::seq::power::check::simulate {kit cell args} {
    set f [::docap::seq::char::Prepare $kit $cell]
    set o [::docap::util::parseargs docap::seq::power::check::simulate [dict create slew "" load "" \
        out [lindex [dict get $f outputs] 0] period 8e-9 pattern {} pin [lindex [dict get $f data] 0] slow 0] $args]
    if {[dict get $f kind] ne "ff"} {
        return -code error "docap::seq::power::check: $cell is a [dict get $f kind], not a flip-flop"
    }
    foreach k {slew load} {
        if {![string is double -strict [dict get $o $k]] || !([dict get $o $k] >= 0)} {
            return -code error "docap::seq::power::check: -$k \"[dict get $o $k]\" is not a number >= 0"
        }
    }
    set clk [dict get $f clock]
    set on [dict get $f on]
    set pin [dict get $o pin]
    set T [dict get $o period]
    set sl [dict get $o slew]
    set ::docap::seq::char::fast [lindex [dict get $kit driver_waveform slews] 0]
    set dur [::docap::seq::deck::Dur $kit $sl]
    # prologue: the state 0 loaded, then every pin at its idle level
    set s [::docap::seq::char::Sc [dict get $f idle]]
    set t0 [::docap::seq::char::Load s $f 0 0.2e-9]
    set st [dict merge [dict get $f idle] [dict create IQ 0]]
    foreach p [dict get $f others] {
        ::docap::seq::char::Set s $p $t0 [dict get $st $p]
    }
    set t0 [expr {$t0 + 2.0e-9 + $dur}]
    # the cycles: the active edge at t0 + c T, the other at + T/2
    set events {}
    set c 0
    foreach cyc [dict get $o pattern] {
        set r [expr {$t0 + $c * $T}]
        lappend events [list $r $clk $on] [list [expr {$r + $T / 2.0}] $clk [expr {1 - $on}]]
        foreach e $cyc {
            lassign $e ph lvl
            set te [expr {$r + ($ph eq "high" ? 0.25 : 0.75) * $T}]
            lappend events [list $te $pin $lvl]
        }
        incr c
    }
    set events [lsort -real -index 0 $events]
    set trace [list [list 0.0 $st]]
    set edges {}
    foreach e $events {
        lassign $e te p lvl
        if {[dict get $st $p] == $lvl} continue
        ::docap::seq::char::Set s $p $te $lvl $sl
        set st [::docap::seq::power::toggle $f $st $p]
        lappend trace [list $te $st]
        lappend edges [list $te $p [expr {$lvl ? "rise" : "fall"}]]
    }
    set tend [expr {$t0 + $c * $T}]
    # half cycles: from a clock edge's 50 % time less its ramp to the next
    set wins {}
    for {set i 0} {$i < 2 * $c} {incr i} {
        set a [expr {$t0 + $i * $T / 2.0 - $dur}]
        set b [expr {$a + $T / 2.0}]
        set in [lmap e $edges {expr {[lindex $e 0] >= $a && [lindex $e 0] < $b ? $e : [continue]}}]
        lappend wins [dict create from $a to $b half [expr {$i % 2 ? "fall" : "rise"}] edges $in]
    }
    # the deck
    set nl [::docap::netlist::get $kit $cell]
    set cs [dict get $kit cap_scale]
    set src {}
    dict for {p spec} [::docap::seq::char::Pins $s] {
        lassign $spec init es
        set items {}
        foreach q [::docap::seq::deck::pwl $kit $init $es] { lappend items [format %.15g [lindex $q 0]] [lindex $q 2] }
        if {[llength $items] == 2} { lappend items 1 [lindex $items 1] }
        lappend src "VIN_$p $p 0 pwl([join $items])"
    }
    set loads [lmap x [dict get $nl outputs] {
        string cat "CLOAD_$x $x 0 " [expr {$x eq [dict get $o out] ? max([dict get $o load] * $cs, 1e-18) : 1e-18}]
    }]
    set body {}; set keys {}; set k 0
    foreach w $wins {
        lappend body "let dpc_e$k = -1e30" \
            "meas tran dpc_e$k integ dpc_is from=[format %.15g [dict get $w from]] to=[format %.15g [dict get $w to]]" \
            "echo \"DOCAP w$k \$&dpc_e$k\""
        lappend keys w$k
        incr k
    }
    if {[dict get $o slow]} {
        set tmax [format %.6g [expr {$T / 200.0}]]
        # the leakage decks' tolerances (pA currents resolved; the
        # default gmin, 1e-12 S across every junction, alone drew 40 pW
        # at dfxtp_1's 12-18 pW) and Gear (the trapezoidal rule rings at
        # long steps)
        set opts ".option $::docap::seq::leak::options"
    } else {
        set tmax [format %.6g [expr {[::docap::measure::tstep $dur] * $::docap::seq::deck::tmaxodd}]]
        set opts "* the integration and step of the delay decks"
    }
    set map [::docap::deck::head $kit $nl "power check of $cell"]
    dict set map HEAD [::docap::deck::fill head $map]
    dict set map CYCLES $c
    dict set map PERIOD [format %.6g $T]
    dict set map INPUTS [join $src \n]
    dict set map LOADS [join $loads \n]
    dict set map OPTIONS $opts
    dict set map TMAX $tmax
    dict set map TSTOP [format %.8g [expr {$tend + 0.5 * $tmax}]]
    dict set map SUPPLY [join [lmap v [::docap::power::supplies $nl] {string cat i($v)}] +]
    dict set map BODY [join $body \n]
    set r [lindex [::docap::ngspice::run [list [::docap::deck::fill seq_power_check $map]] "power check $cell"] 0]
    set vals [::docap::ngspice::values $r $keys 1]
    set vdd [dict get $kit vdd]
    set out {}
    foreach w $wins key $keys {
        lappend out [dict replace $w measured [expr {-$vdd * [dict get $vals $key]}]]
    }
    return [dict create windows $out trace $trace spec $o tstart $t0 tend $tend deck [dict get $r deck] f $f]
}

# docap::seq::power::check::Lookup --
#
#	A table entry at exact index values (within a relative 1e-6).

proc ::docap::seq::power::check::Lookup {i1 rows x {i2 ""} {y ""}} {
    set r [Pos $i1 $x]
    if {$i2 eq ""} { return [lindex $rows $r] }
    return [lindex $rows $r [Pos $i2 $y]]
}

proc ::docap::seq::power::check::Pos {axis v} {
    set i 0
    foreach a $axis {
        if {abs($a - $v) <= 1e-6 * max(abs($a), abs($v))} { return $i }
        incr i
    }
    return -code error "docap::seq::power::check: $v is not on the axis {$axis}"
}

# docap::seq::power::check::predict --
#
#	The energy of each half cycle of a simulated train by the tables.
#
# Arguments:
#	kit	kit dict
#	sim	the result of simulate
#	pw	the cell's power view in the characterisation's form
#		(docap::seq::power::measure, docap::characterise): inputs
#		(pin -> internal_power, its plain group), outputs (output ->
#		internal_power), leakage (list of {side value})
#
# Results:
#	sim's windows, each with predicted (J) and parts (dict inputs
#	outputs switching leakage, J).

proc ::docap::seq::power::check::predict {kit sim pw} {
    set f [dict get $sim f]
    set o [dict get $sim spec]
    set es [::docap::power::escale $kit]
    set ps [::docap::power::pscale $kit]
    set vdd [dict get $kit vdd]
    set c [expr {[dict get $o load] * [dict get $kit cap_scale]}]
    set sl [dict get $o slew]
    # the leakage of a state by its when-side
    set lk [dict create]
    foreach x [dict get $pw leakage] { dict set lk [::docap::liberty::when [dict get $x side]] [dict get $x value] }
    set trace [dict get $sim trace]
    set out {}
    foreach w [dict get $sim windows] {
        set pin 0.0; set pout 0.0; set psw 0.0; set pl 0.0
        foreach e [dict get $w edges] {
            lassign $e te p dir
            set t [lindex [dict get $pw inputs $p internal_power] 0]
            set pin [expr {$pin + [Lookup [dict get $t index_1] [dict get $t tables ${dir}_power] $sl] * $es}]
            # the outputs this edge moves
            set before ""; set after ""
            foreach tr $trace {
                if {[lindex $tr 0] < $te} { set before [lindex $tr 1] } elseif {[lindex $tr 0] == $te} { set after [lindex $tr 1] }
            }
            set ob [::docap::seq::power::outputs $f $before]
            set oa [::docap::seq::power::outputs $f $after]
            dict for {q lv} $oa {
                if {$lv == [dict get $ob $q]} continue
                set oe [expr {$lv ? "rise" : "fall"}]
                set g ""
                foreach gp [dict get $pw outputs $q internal_power] { if {[dict get $gp related_pin] eq $p} { set g $gp } }
                if {$g eq ""} {
                    return -code error "docap::seq::power::check: $q has no internal_power related to $p"
                }
                set cq [expr {$q eq [dict get $o out] ? $c : 1e-18}]
                set pout [expr {$pout + [Lookup [dict get $g index_1] [dict get $g tables ${oe}_power] $sl \
                    [dict get $g index_2] [expr {$cq / [dict get $kit cap_scale]}]] * $es}]
                set psw [expr {$psw + 0.5 * $cq * $vdd * $vdd}]
            }
        }
        # leakage: each state's time inside the window
        set a [dict get $w from]; set b [dict get $w to]
        foreach tr $trace nx [lrange $trace 1 end] {
            set t1 [lindex $tr 0]
            set t2 [expr {$nx eq "" ? 1e9 : [lindex $nx 0]}]
            set lo [expr {max($a, $t1)}]; set hi [expr {min($b, $t2)}]
            if {$hi <= $lo} continue
            set st [lindex $tr 1]
            set side [dict merge [dict remove $st IQ] [::docap::seq::power::outputs $f $st]]
            set key [::docap::liberty::when $side]
            if {![dict exists $lk $key]} {
                return -code error "docap::seq::power::check: no leakage_power for the state $key"
            }
            set pl [expr {$pl + [dict get $lk $key] * $ps * ($hi - $lo)}]
        }
        lappend out [dict replace $w predicted [expr {$pin + $pout + $psw + $pl}] \
            parts [dict create inputs $pin outputs $pout switching $psw leakage $pl]]
    }
    return $out
}

# docap::seq::power::check::compare --
#
#	Predicted against measured: the sums over the rise halves, the fall
#	halves and all.
#
# Arguments:
#	wins	the windows of predict
#
# Results:
#	dict rise|fall|total -> {measured predicted err} (err relative to
#	measured), worst (the largest |err| of the three).

proc ::docap::seq::power::check::compare {wins} {
    set res [dict create]
    set worst 0.0
    foreach cl {rise fall total} {
        set m 0.0; set p 0.0
        foreach w $wins {
            if {$cl ne "total" && [dict get $w half] ne $cl} continue
            set m [expr {$m + [dict get $w measured]}]
            set p [expr {$p + [dict get $w predicted]}]
        }
        set e [expr {($p - $m) / $m}]
        dict set res $cl [dict create measured $m predicted $p err $e]
        if {abs($e) > abs($worst)} { set worst $e }
    }
    dict set res worst $worst
    return $res
}
