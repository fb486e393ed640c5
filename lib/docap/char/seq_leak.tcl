# seq_leak.tcl --
#
#	Leakage power of sequential cells per state (templates/seq_leak.sp).
#	A state (the inputs and the stored state IQ) is loaded by the cell's
#	own inputs (docap::seq::power::reach), the inputs are held and the
#	transient runs on to `tstop` with a free step; the currents of every
#	source are read at its end, at the two gmins of the combinational
#	leakage (power_leak.tcl) and extrapolated to gmin 0, and judged as
#	there (docap::power::leakage::Judge): the power is Vdd times what the
#	sources at 0 V and the inputs take, the supplies' own reading a
#	check. Measured against the operating points of power_leak.tcl on
#	combinational cells (a2bb2o_1's 16 states on the Magic netlist, tt):
#	at 1 ms 0.43 % apart at worst (internal nodes between off devices
#	still settling through pA), at 10 ms 0.018 %, at 1 s 0.000 % and no
#	slower (the step grows to tstop/50); with the trapezoidal rule the
#	sources read uA at the end (ringing), hence Gear.
#
#	The `when` of a state names the inputs and the stored state through
#	the outputs (the kit's form: CLK&D&!Q for dfxtp_1, dfbbn_1's
#	...&Q&!Q_N, dlclkp_1's CLK&GATE&GCLK); every reachable state is one
#	group, and cell_leakage_power is their mean (the kit's convention).

namespace eval ::docap::seq::leak {
    namespace export deck judge
    variable tstop 1.0
    variable options "$::docap::power::leakage::options method=gear"
}

# docap::seq::leak::Side --
#
#	The when-side of a state: the inputs, then the outputs' levels.

proc ::docap::seq::leak::Side {f st} {
    set side [dict remove $st IQ]
    return [dict merge $side [::docap::seq::power::outputs $f $st]]
}

# docap::seq::leak::deck --
#
#	The leakage deck of one sequential cell: every reachable state (one
#	`when` each: states that give one `when` are one).
#
# Arguments:
#	kit	kit dict
#	cell	full cell name
#	f	the function (docap::seq::char::Prepare)
#	gmins	the pair of gmins ("": docap::power::leakage::gmins)
#
# Results:
#	{deck-text names srcs keys expect}: names the inputs and outputs (bit
#	n-1-i of a key's vector is names[i]), srcs the sources in the order
#	each state echoes their currents (the supplies first), keys vector ->
#	{key}, expect key -> the output levels.

proc ::docap::seq::leak::deck {kit cell f {gmins ""}} {
    if {[dict get $kit netlist] eq "magic_rc"} { set kit [dict replace $kit netlist magic] }
    set nl [::docap::netlist::get $kit $cell]
    set ::docap::seq::char::fast [lindex [dict get $kit driver_waveform slews] 0]
    set states {}
    foreach st [::docap::seq::power::states $f] {
        set s [::docap::seq::char::Sc [dict get $f idle]]
        ::docap::seq::power::reach s $f $st 0.2e-9
        lappend states [list [Side $f $st] [::docap::seq::char::Pins $s]]
    }
    return [Deck $kit $nl "leakage per state of $cell" $states $gmins]
}

# docap::seq::leak::combdeck --
#
#	The same deck for a combinational cell (the proof of the method
#	against the operating points of power_leak.tcl): every input vector,
#	its inputs moved from 0 V by fast edges, then held.
#
# Arguments:
#	kit	kit dict
#	cell	full cell name (no three-state output)
#	gmins	as for deck
#
# Results:
#	As deck.

proc ::docap::seq::leak::combdeck {kit cell {gmins ""}} {
    if {[dict get $kit netlist] eq "magic_rc"} { set kit [dict replace $kit netlist magic] }
    set nl [::docap::netlist::get $kit $cell]
    set tt [::docap::arcs::truth $kit $cell]
    set ins [dict get $tt inputs]
    set n [llength $ins]
    set fast [lindex [dict get $kit driver_waveform slews] 0]
    set states {}
    for {set v 0} {$v < (1 << $n)} {incr v} {
        set side [dict create]; set pins [dict create]
        set i 0
        foreach p $ins {
            set b [expr {($v >> ($n-1-$i)) & 1}]
            dict set side $p $b
            dict set pins $p [list 0 [expr {$b ? [list [::docap::seq::deck::edge 0.2e-9 $fast 1]] : {}}]]
            incr i
        }
        foreach o [dict get $tt outputs] {
            set b [lindex [dict get $tt table $o] $v]
            if {$b ni {0 1}} {
                return -code error "docap: $cell output $o is at \"$b\" for [::docap::liberty::when $side]: a driven output only"
            }
            dict set side $o $b
        }
        lappend states [list $side $pins]
    }
    return [Deck $kit $nl "leakage per state of $cell (transient)" $states $gmins]
}

# docap::seq::leak::Deck --
#
#	The deck text of a list of states.
#
# Arguments:
#	kit nl title	kit dict, netlist dict, deck title
#	states	list of {side pins}: side the when-side (inputs, then
#		outputs, 0/1), pins the PWL specs (docap::seq::char::Pins)
#	gmins	as for deck
#
# Results:
#	As deck.

proc ::docap::seq::leak::Deck {kit nl title states gmins} {
    variable tstop
    variable options
    if {$gmins eq ""} { set gmins $::docap::power::leakage::gmins }
    set ins [dict get $nl inputs]
    set outs [dict get $nl outputs]
    set sup [::docap::power::supplies $nl]
    set gnd [lmap p [concat [dict get $nl power] [dict get $nl ground] [dict get $nl wells]] {
        if {"V$p" in $sup} continue; string cat V$p }]
    set srcs [concat $sup $gnd [lmap p $ins {string cat VIN_$p}]]
    set names [concat $ins $outs]
    set tmax [format %.6g [expr {$tstop / 50.0}]]
    lassign $gmins ga gb
    set body {}; set keys [dict create]; set expect [dict create]
    foreach state $states {
        lassign $state side pins
        set v 0
        foreach p $names { set v [expr {($v << 1) | [dict get $side $p]}] }
        if {[dict exists $keys $v]} continue
        set key l$v
        dict set keys $v [list $key]
        dict set expect $key [lmap o $outs {dict get $side $o}]
        set alters {}
        foreach p $ins {
            lassign [dict get $pins $p] init edges
            set items {}
            foreach q [::docap::seq::deck::pwl $kit $init $edges] {
                lappend items [format %.6g [lindex $q 0]] [lindex $q 2]
            }
            # a pin held from t = 0 still needs two points
            if {[llength $items] == 2} { lappend items 1 [lindex $items 1] }
            lappend alters "alter @VIN_$p\[pwl\] = \[ [join $items] \]"
        }
        lappend body "* state $key: [::docap::liberty::when $side]" {*}$alters
        foreach g $gmins tag {a i} {
            lappend body "option gmin=$g" "tran 1e-11 $tstop 0 $tmax"
            set k 0
            foreach vs $srcs {
                lappend body "let dsl_${tag}$k = -1e30" "meas tran dsl_${tag}$k find i($vs) at=$tstop"
                incr k
            }
            if {$tag eq "a"} {
                lappend body "set dsl_pa = \$curplot"
            } else {
                set e "DOCAP o$key"
                set j 0
                foreach o $outs {
                    lappend body "let dsl_o$j = -1e30" "meas tran dsl_o$j find v($o) at=$tstop"
                    append e " \$&dsl_o$j"
                    incr j
                }
            }
        }
        set echo "DOCAP $key"
        set k 0
        foreach vs $srcs {
            lappend body "let dsl_x$k = dsl_i$k - (\{\$dsl_pa\}.dsl_a$k - dsl_i$k) * $gb / ($ga - $gb)"
            append echo " \$&dsl_x$k"
            incr k
        }
        lappend body "echo \"$echo\"" "echo \"$e\"" "destroy all"
    }
    set map [::docap::deck::head $kit $nl $title]
    dict set map HEAD [::docap::deck::fill head $map]
    dict set map INPUTS [join [lmap p $ins {string cat "VIN_$p $p 0 pwl(0 0 1 0)"}] \n]
    dict set map LOADS [join [lmap o $outs {string cat "CLOAD_$o $o 0 1e-15"}] \n]
    dict set map OPTIONS $options
    dict set map TSTOP $tstop
    dict set map BODY [join $body \n]
    return [list [::docap::deck::fill seq_leak $map] $names $srcs $keys $expect]
}

# docap::seq::leak::judge --
#
#	The states of one leakage run: each state's outputs must sit at
#	their levels (within 10 % of Vdd), then docap::power::leakage::Judge.
#
# Arguments:
#	kit	kit dict
#	r	the run
#	info	{cell names srcs keys expect nsup}
#
# Results:
#	A list of dicts {side value} (leakage_power_unit), or an error
#	naming the deck and the state.

proc ::docap::seq::leak::judge {kit r info} {
    lassign $info cell names srcs keys expect nsup
    set vdd [dict get $kit vdd]
    set ok [::docap::ngspice::values $r [lmap k [dict keys $expect] {string cat o$k}]]
    dict for {key want} $expect {
        foreach x [dict get $ok o$key] w $want {
            if {abs($x - $w * $vdd) > 0.1 * $vdd} {
                return -code error "docap: leakage of $cell, state $key in deck [dict get $r deck]: an output ends at [format %.4g $x] V, not at [expr {$w * $vdd}] V: the state was not loaded"
            }
        }
    }
    return [::docap::power::leakage::Judge $kit $r [list $cell $names $srcs $keys $nsup]]
}

# docap::seq::leak::infos --
#
#	Decks and infos of several cells' leakage.
#
# Arguments:
#	kit	kit dict
#	fs	dict cell -> function ("" for a combinational cell: combdeck)
#	gmins	as for deck
#
# Results:
#	{decks infos}

proc ::docap::seq::leak::infos {kit fs {gmins ""}} {
    set decks {}; set infos {}
    dict for {cell f} $fs {
        if {$f eq ""} {
            lassign [combdeck $kit $cell $gmins] text names srcs keys expect
        } else {
            lassign [deck $kit $cell $f $gmins] text names srcs keys expect
        }
        set nsup [llength [::docap::power::supplies [::docap::netlist::get $kit $cell]]]
        lappend decks $text
        lappend infos [list $cell $names $srcs $keys $expect $nsup]
    }
    return [list $decks $infos]
}

# docap::seq::leak::Fn --
#
#	The function of a sequential cell, "" for a combinational one.

proc ::docap::seq::leak::Fn {kit cell} {
    if {[::docap::seq::is $kit $cell]} { return [::docap::seq::char::Prepare $kit $cell] }
    return ""
}

# docap::seq::leak::states --
#
#	Leakage of every state of sequential cells, in one pool round (a
#	deck that does not balance: once more at the fallback gmins, as the
#	combinational leakage).
#
# Arguments:
#	kit	kit dict
#	fs	dict cell -> function ("" for a combinational cell)
#
# Results:
#	dict cell -> list of {side value}.

proc ::docap::seq::leak::states {kit fs} {
    lassign [infos $kit $fs] decks infos
    return [Collect $kit [Runs {} $decks "sequential leakage"] $infos]
}

# docap::seq::leak::Runs --
#
#	Leakage decks through the pool, with other decks alongside. A
#	leakage deck whose transient stops on a timestep too small at an
#	input edge of a state's load runs again with reltol 1e-4 (Relaxed):
#	the value is read at tstop, every node at rest, where the step
#	control no longer acts. Measured on dfxbp_1 (Magic, tt, the discrete
#	set), whose CLK edge stopped the gmin 1e-13 transient of a state at
#	reltol 1e-5: the state reads -2.366300e-12 A at reltol 1e-4 and
#	-2.366298e-12 A with the edge slowed to 100 ps at reltol 1e-5, and a
#	state that runs at both tolerances reads -1.709922e-12 A at each.
#	Any other failure is the error it was.
#
# Arguments:
#	others	decks to run alongside (their failures are errors)
#	decks	leakage decks
#	label	the pool's label
#
# Results:
#	The runs of others, then those of decks.

proc ::docap::seq::leak::Runs {others decks label} {
    if {![catch {::docap::ngspice::run [concat $others $decks] $label} runs]} { return $runs }
    # the decks that ran are in the cache: each again on its own
    set out [expr {[llength $others] ? [::docap::ngspice::run $others $label] : {}}]
    foreach d $decks {
        if {[catch {::docap::ngspice::run [list $d] $label} r o]} {
            if {![string match {*Timestep too small*} $r]} { return -options $o $r }
            set r [::docap::ngspice::run [list [Relaxed $d]] "$label, reltol 1e-4"]
        }
        lappend out [lindex $r 0]
    }
    return $out
}

# docap::seq::leak::Relaxed --
#
#	A leakage deck with reltol 1e-4 on its .option line (Runs).
#
# Arguments:
#	deck	the deck's text
#
# Results:
#	The text; an error when the deck has no reltol option.

proc ::docap::seq::leak::Relaxed {deck} {
    if {![regsub -line {^(\.option .*\m)reltol=\S+} $deck {\1reltol=1e-4} out]} {
        return -code error "docap::seq::leak: no reltol on the .option line of the leakage deck"
    }
    return $out
}

# docap::seq::leak::Collect --
#
#	The states of leakage runs, those that fail judged once more at the
#	fallback gmins.

proc ::docap::seq::leak::Collect {kit res infos} {
    return [::docap::power::leakage::Judged $kit $res $infos [list ::docap::seq::leak::judge $kit] \
        [list apply {{kit info} {
            set cell [lindex $info 0]
            lindex [::docap::seq::leak::infos $kit [dict create $cell [::docap::seq::leak::Fn $kit $cell]] \
                $::docap::power::leakage::fallback] 0 0
        }} $kit] "sequential leakage, fallback gmins"]
}
