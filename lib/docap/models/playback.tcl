# playback.tcl --
#
#	Playback of docap's square-law delay model in ngspice, against the
#	transistor-level cell in the same deck.
#
#	The model (analytic.tcl, method sqlaw) reads an arc as a chain of
#	stages; each stage is the equivalent circuit of Kurnaz et al. (see
#	/work/shared/seeds), eq. (1):
#	    C du/dt = i_in(t) - beta*(u - VT)^2,   u(0) = VT,
#	whose device current beta*(u-VT)^2 = I*tanh^2(sqrt(I*beta)*t/C) for a
#	step i_in = I (eq. 10) is the stage's output swing, I = beta*(Vdd-VT)^2.
#	Here that circuit is written out as a deck (templates/playback.sp,
#	one templates/playback_stage.sp per stage): a capacitor C (the same C
#	as the model: the node's junction, overlap and gate capacitance plus,
#	on the output stage, the load), a behavioural current source for the
#	device current with the model's beta and VT, and a behavioural voltage
#	source that maps i/I onto the swing, Vdd*i/I for a rising stage,
#	Vdd*(1-i/I) for a falling one. The cell, with the same load, is in the
#	same deck, driven by the same source (docap::measure::ramp).
#
#	The drive i_in of a stage:
#	  gate: the square-law current of the switching device at its gate
#	        voltage, beta*max(g-VT, 0)^2, g the voltage of the gate node
#	        (the related pin for the first stage, the previous stage's
#	        output voltage after it) for an n device, Vdd minus it for a p
#	        device. At full gate drive it is the model's I. This is the
#	        equivalent circuit driven as the cell is.
#	  step: the first stage as above; every later stage gets its full I
#	        when the previous stage's output crosses its threshold. At a
#	        step input this is exactly the model's sum of stage delays.
#	Both are measured; a single-stage arc gives the same number twice.
#
#	The delays are measured like the cell's, from the related pin at the
#	kit's input threshold to the output at the kit's output threshold.
#	A "step" point (slew step) drives the pin by a 0.01 ps linear step:
#	there the step playback must reproduce the closed form
#	(docap::analytic::delay ... sqlaw), a check that the circuit
#	implements the same equation.

namespace eval ::docap::playback {
    namespace export arc run batch parallel
    # the linear step standing for a step input, s
    variable steptime 1e-14
    # maximum time step: the ramp / tmaxdiv within [tmaxmin, tmaxabs]
    # (docap::measure's rule)
    variable tmaxdiv 50
    variable tmaxabs 2e-12
    variable tmaxmin 0.5e-12
    variable retries 3
}

# docap::playback::arc --
#
#	The combinational arc of a cell from pin to out.
#
# Arguments:
#	kit	a kit dict
#	cell	full cell name
#	pin out	related pin, output pin
#	sense	timing sense, or "" for the first arc found
#
# Results:
#	The arc dict of docap::arcs::arcs; an error naming the arcs there are
#	when none matches.

proc ::docap::playback::arc {kit cell pin out {sense ""}} {
    set have {}
    foreach a [::docap::arcs::arcs $kit $cell] {
        if {[dict get $a timing_type] ne "combinational"} continue
        lappend have "[dict get $a related_pin]->[dict get $a pin] [dict get $a timing_sense]"
        if {[dict get $a related_pin] ne $pin || [dict get $a pin] ne $out} continue
        if {$sense ne "" && [dict get $a timing_sense] ne $sense} continue
        return $a
    }
    return -code error "docap::playback: no combinational arc $pin->$out[expr {$sense eq "" ? "" : " $sense"}] in $cell (arcs: [join $have {, }])"
}

# docap::playback::run --
#
#	Play the sqlaw model of one arc back against the cell.
#
# Arguments:
#	kit	a kit dict
#	cell	cell name (short or full)
#	pin out	related pin, output pin
#	args	-sense positive_unate|negative_unate|"" (which arc, default the
#		first), -vector k (sensitising vector of the arc, default 0),
#		-slews list (library time units; "step" for the 0.01 ps step),
#		-loads list (library capacitance units)
#
# Results:
#	dict: cell, arc, vector, decks (paths, one per slew), model (the
#	sqlaw model at the first load), points: list (one per slew x load x
#	output edge) of dicts slew, load (library units), edge (output
#	edge), cell, gate, step, closed (delays, s), err_gate, err_step
#	(playback against the cell, relative), cons (step playback against
#	the closed form, relative), stages (number of stages).

proc ::docap::playback::run {kit cell pin out args} {
    return [lindex [batch $kit [list [list $cell $pin $out {*}$args]]] 0]
}

# docap::playback::batch --
#
#	Several arcs at once: their decks share one pool run.
#
# Arguments:
#	kit	a kit dict
#	jobs	list of {cell pin out ?options?}, options as for run
#
# Results:
#	A list of run's results, one per job.

proc ::docap::playback::batch {kit jobs} {
    set specs {}
    foreach j $jobs {
        lassign $j cell pin out
        set o [::docap::util::parseargs docap::playback::run \
            {sense "" vector 0 slews {step 0.1224745} loads {0.0017}} [lrange $j 3 end]]
        set cell [::docap::kit::fullname $kit $cell]
        foreach s [dict get $o slews] {
            if {$s ne "step" && (![string is double -strict $s] || $s <= 0)} {
                return -code error "docap::playback::run: slew \"$s\" must be a positive number (library units) or step"
            }
        }
        foreach l [dict get $o loads] {
            if {![string is double -strict $l] || $l < 0} {
                return -code error "docap::playback::run: load \"$l\" must be a non-negative number (library units)"
            }
        }
        set a [arc $kit $cell $pin $out [dict get $o sense]]
        set vi [dict get $o vector]
        if {![string is integer -strict $vi] || $vi < 0 || $vi >= [llength [dict get $a vectors]]} {
            return -code error "docap::playback::run: -vector \"$vi\" out of range 0..[expr {[llength [dict get $a vectors]]-1}] for $cell $pin->$out"
        }
        lappend specs [list $cell $a $vi [dict get $o slews] [dict get $o loads]]
    }
    return [Run $kit $specs]
}

# docap::playback::Run --
#
#	The work of batch: the model of every arc at every load, one deck
#	per arc and slew, one pool run, the results.

proc ::docap::playback::Run {kit specs} {
    set cs [dict get $kit cap_scale]
    set decks {}; set owners {}
    set jobs {}
    foreach sp $specs {
        lassign $sp cell a vi slews loads
        set models [dict create]
        foreach l $loads {
            dict set models $l [::docap::analytic::delay $kit $cell $a 0.0 [expr {$l * $cs}] sqlaw -vector $vi]
        }
        set m0 [dict get $models [lindex $loads 0]]
        foreach s $slews {
            lassign [Deck $kit $cell $a $vi $m0 [list $s] $loads] text pts
            lappend decks $text
            lappend owners [list [llength $jobs] $pts]
        }
        lappend jobs [list $cell $a $vi $models $m0]
    }
    set rs [::docap::ngspice::run $decks "playback of [llength $specs] arc(s)"]
    set res [lmap j $jobs {list}]
    set paths [lmap j $jobs {list}]
    foreach r $rs ow $owners {
        lassign $ow ji pts
        lassign [lindex $jobs $ji] cell a vi models m0
        set vals [::docap::ngspice::values $r [lmap p $pts {dict get $p id}] 3]
        lset paths $ji [concat [lindex $paths $ji] [list [dict get $r deck]]]
        foreach p $pts {
            lassign [dict get $vals [dict get $p id]] dc dg ds
            set e [dict get $p edge]
            set cf [dict get $models [dict get $p load] cell_$e]
            foreach {n v} [list cell $dc gate $dg step $ds] {
                if {$v <= 0} {
                    return -code error "docap::playback: non-positive $n delay $v at slew [dict get $p slew], load [dict get $p load], $e, in deck [dict get $r deck]"
                }
            }
            lset res $ji [concat [lindex $res $ji] [list [dict create slew [dict get $p slew] \
                load [dict get $p load] edge $e cell $dc gate $dg step $ds closed $cf \
                err_gate [expr {($dg - $dc) / $dc}] err_step [expr {($ds - $dc) / $dc}] \
                cons [expr {($ds - $cf) / $cf}] stages [llength [dict get $m0 $e stages]]]]]
        }
    }
    set out {}
    foreach j $jobs pts $res ds $paths {
        lassign $j cell a vi models m0
        lappend out [dict create cell $cell arc $a vector $vi decks $ds points $pts model $m0]
    }
    return $out
}

# docap::playback::Chain --
#
#	Deck lines of one equivalent circuit: the stages of one output edge
#	of the model with one coupling.
#
# Arguments:
#	kit	a kit dict
#	mc	docap::analytic::modelcards of the cell
#	pin	the related pin
#	edge	output edge (rise, fall)
#	coupling	gate or step
#	stages	the edge's stages from docap::analytic::delay
#
# Results:
#	{text outcap-name outcap-node-value y-node}: the output-stage
#	capacitor's name and its value without the load.

proc ::docap::playback::Chain {kit mc pin edge coupling stages load} {
    set vdd [dict get $kit vdd]
    set text {}
    set prev "v($pin)"
    set prevedge ""
    set k 1
    foreach s $stages {
        set id [string cat pb_ [string index $edge 0] [string index $coupling 0] $k]
        set vt [dict get $s VT]; set beta [dict get $s beta]; set I [dict get $s I]
        set type [dict get $mc devices [dict get $s switch] type]
        set sedge [dict get $s edge]
        if {$coupling eq "step" && $k > 1} {
            set th [expr {[dict get $kit output_threshold_pct_$prevedge] / 100.0 * $vdd}]
            set arg [expr {$prevedge eq "rise" ? "$prev - $th" : "$th - $prev"}]
            set drive "$I * u($arg)"
            set note "the full I = beta*(Vdd-VT)^2 once the previous stage crosses $th V"
        } else {
            set g [expr {$type eq "n" ? $prev : "($vdd - $prev)"}]
            set drive "$beta * max($g - $vt, 0) * max($g - $vt, 0)"
            set note "square-law current of the switching device at its gate voltage"
        }
        if {$sedge eq "rise"} {
            set outx "$vdd * $beta * max(v(${id}_u) - $vt, 0) * max(v(${id}_u) - $vt, 0) / $I"
        } else {
            set outx "$vdd * (1 - $beta * max(v(${id}_u) - $vt, 0) * max(v(${id}_u) - $vt, 0) / $I)"
        }
        set C [dict get $s C]
        if {$k == [llength $stages]} { set C [expr {$C - $load}] ; set cnode $C }
        lappend text [::docap::deck::fill playback_stage [dict create K $k EDGE $edge \
            COUPLING $coupling NODE [dict get $s node] SWITCH [dict get $s switch] TYPE $type \
            PATH [join [dict get $s path] ,] ID $id C [format %.6g [expr {max($C, 1e-18)}]] VT $vt BETA $beta \
            DRIVE_NOTE $note DRIVE $drive EDGE_STAGE $sedge OUT $outx]]
        set prev "v(${id}_y)"
        set prevedge $sedge
        incr k
    }
    return [list [join $text \n] C$id $cnode ${id}_y]
}

# docap::playback::Deck --
#
#	The playback deck of one arc: the cell and the four equivalent
#	circuits (two edges x two couplings), one control-loop point per
#	slew x load x input direction.
#
# Arguments:
#	kit cell a vi	kit, full cell name, arc, vector index
#	m	the model at the first load (stages with their C)
#	slews loads	library units ("step" allowed among slews)
#
# Results:
#	{deck-text points}: points are dicts id, slew, load, edge.

proc ::docap::playback::Deck {kit cell a vi m slews loads} {
    variable steptime
    variable tmaxdiv
    variable tmaxabs
    variable tmaxmin
    variable retries
    set nl [::docap::netlist::get $kit $cell]
    set mc [::docap::analytic::modelcards $kit $cell]
    set pin [dict get $a related_pin]; set out [dict get $a pin]
    set side [lindex [dict get $a vectors] $vi]
    set vdd [dict get $kit vdd]
    set cs [dict get $kit cap_scale]
    set th [::docap::measure::Thresholds $kit]
    set l0 [expr {[lindex $loads 0] * $cs}]
    set src {}
    foreach p [dict get $nl inputs] {
        if {$p eq $pin} {
            lappend src "VIN_$p $p 0 pwl(0 0 1 0)"
        } else {
            set l [expr {[dict get $side $p] ? $vdd : 0.0}]
            lappend src "VIN_$p $p 0 $l"
        }
    }
    set lds {}
    foreach oo [dict get $nl outputs] {
        lappend lds "CLOAD_$oo $oo 0 [expr {$oo eq $out ? max($l0, 1e-18) : 1e-18}]"
    }
    set equiv {}
    set chains [dict create]
    foreach e {rise fall} {
        foreach c {gate step} {
            lassign [Chain $kit $mc $pin $e $c [dict get $m $e stages] $l0] text cname cnode y
            lappend equiv $text
            dict set chains $e $c [list $cname $cnode $y]
        }
    }
    set sense [dict get $a timing_sense]
    set body {}; set pts {}
    set t0 10e-12
    set n 0
    foreach s $slews {
        foreach ld $loads {
            set cl [expr {$ld * $cs}]
            foreach dir {rise fall} {
                set e [expr {($sense eq "positive_unate") == ($dir eq "rise") ? "rise" : "fall"}]
                if {$s eq "step"} {
                    set v0 [expr {$dir eq "rise" ? 0.0 : $vdd}]
                    set v1 [expr {$vdd - $v0}]
                    set pwl [list 0 $v0 $t0 $v0 [expr {$t0 + $steptime}] $v1]
                    set dur $steptime
                } else {
                    lassign [::docap::measure::ramp $kit $s $dir $t0] pwl dur
                }
                set id p$n
                incr n
                lappend pts [dict create id $id slew $s load $ld edge $e]
                set vin [dict get $th input_threshold_pct_$dir]
                set vo [dict get $th output_threshold_pct_$e]
                set closed [dict get $m cell_$e]
                set tstop [expr {$t0 + $dur + 2e-9 + 8e4*$cl + 4.0*$closed}]
                set tmax [expr {max($tmaxmin, min($dur / $tmaxdiv, $tmaxabs))}]
                lappend body "* point $id: slew $s, load $ld, input $dir, output $e" \
                    "alter @VIN_$pin\[pwl\] = \[ $pwl \]" \
                    "alter CLOAD_$out = [expr {max($cl, 1e-18)}]"
                foreach e2 {rise fall} {
                    foreach c {gate step} {
                        lassign [dict get $chains $e2 $c] cname cnode
                        lappend body "alter $cname = [format %.6g [expr {max($cnode + $cl, 1e-18)}]]"
                    }
                }
                set yg [lindex [dict get $chains $e gate] 2]
                set ys [lindex [dict get $chains $e step] 2]
                lappend body "let pb_tstop = $tstop" "let pb_tmax = $tmax" "let pb_tries = 0" \
                    "let pb_dc = -1e30" "let pb_dg = -1e30" "let pb_ds = -1e30" \
                    "while (pb_dc < -1e29 or pb_dg < -1e29 or pb_ds < -1e29) and (pb_tries < $retries)" \
                    "tran \$&pb_tmax \$&pb_tstop 0 \$&pb_tmax" \
                    "meas tran pb_dc trig v($pin) val=$vin $dir=1 targ v($out) val=$vo $e=LAST" \
                    "meas tran pb_dg trig v($pin) val=$vin $dir=1 targ v($yg) val=$vo $e=1" \
                    "meas tran pb_ds trig v($pin) val=$vin $dir=1 targ v($ys) val=$vo $e=1" \
                    "let pb_tstop = pb_tstop * 4" "let pb_tries = pb_tries + 1" "end" \
                    "echo \"DOCAP $id \$&pb_dc \$&pb_dg \$&pb_ds\"" \
                    "destroy all"
            }
        }
    }
    set map [::docap::deck::head $kit $nl "playback of the sqlaw model of $cell $pin->$out (vector $side)"]
    dict set map HEAD [::docap::deck::fill head $map]
    dict set map INPUTS [join $src \n]
    dict set map LOAD [join $lds \n]
    dict set map EQUIV [join $equiv \n]
    dict set map RETRIES $retries
    dict set map BODY [join $body \n]
    return [list [::docap::deck::fill playback $map] $pts]
}

# docap::playback::parallel --
#
#	How many devices of the cell share the gate, drain and source nodes
#	of each device on a stage's path (the device itself included): the
#	fingers a single-path model counts once.
#
# Arguments:
#	kit cell	a kit dict, full cell name
#	stage	a stage dict (docap::analytic::delay: switch, path)
#
# Results:
#	list, one per path device, of the finger count.

proc ::docap::playback::parallel {kit cell stage} {
    set mc [::docap::analytic::modelcards $kit $cell]
    set devs [dict get $mc devices]
    set out {}
    foreach name [dict get $stage path] {
        set d [dict get $devs $name]
        set ends [lsort [list [dict get $d d] [dict get $d s]]]
        set n 0
        dict for {- x} $devs {
            if {[dict get $x g] eq [dict get $d g] && [dict get $x type] eq [dict get $d type]
                && [lsort [list [dict get $x d] [dict get $x s]]] eq $ends} { incr n }
        }
        lappend out $n
    }
    return $out
}
