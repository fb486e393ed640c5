# analytic_delay.tcl --
#
#	Analytic delay of an arc: the stages of the path (square-law half-swing
#	and idsat forms) from the model cards and the DC vectors.

# docap::analytic::VectorIndex --
#
#	Vector index of side-input levels plus the pin's level.

proc ::docap::analytic::VectorIndex {ins side pin level} {
    set n [llength $ins]
    set v 0
    for {set i 0} {$i < $n} {incr i} {
        set p [lindex $ins $i]
        set b [expr {$p eq $pin ? $level : [dict get $side $p]}]
        if {$b} { set v [expr {$v | (1 << ($n-1-$i))}] }
    }
    return $v
}

# docap::analytic::stages --
#
#	The chain of stages from an input pin to an output for one input
#	transition, by transistor-level reasoning on the DC solutions of the
#	initial and final vectors: a node toggles when its level moves by more
#	than Vdd/2; a device conducts in the final state when its gate is on
#	the active side of Vdd/2 (n: high, p: low). A toggled node is driven
#	by the shortest conducting path to the rail it moves toward that
#	passes through a device whose gate toggled; that gate is the previous
#	stage. The chain is followed back from the output to the pin.
#
# Arguments:
#	mc	a modelcards dict
#	pin out	input pin, output pin
#	vi vf	initial and final vector indices
#	nl	the netlist dict
#
# Results:
#	List of stages, pin side first, each a dict: node, edge (rise/fall),
#	gate (the toggling input of the stage), switch (the device it gates),
#	path (devices from node to rail).

proc ::docap::analytic::stages {mc nl pin out vi vf} {
    set vdd [dict get $mc vdd]
    set Vi [dict get $mc vectors $vi nodes]
    set Vf [dict get $mc vectors $vf nodes]
    set tog [dict create]
    dict for {nd v} $Vf {
        if {abs($v - [dict get $Vi $nd]) > $vdd/2.0} { dict set tog $nd 1 }
    }
    if {![dict exists $tog $out]} {
        return -code error "docap::analytic: output $out does not toggle between vectors $vi and $vf of [dict get $mc cell]"
    }
    set rails [concat [dict get $nl power] [dict get $nl ground]]
    set chain {}
    set node $out
    set seen {}
    while {$node ne $pin} {
        if {$node in $seen} {
            return -code error "docap::analytic: loop tracing $pin -> $out in [dict get $mc cell] at node $node"
        }
        lappend seen $node
        set rise [expr {[dict get $Vf $node] > $vdd/2.0}]
        set target [expr {$rise ? [dict get $nl power] : [dict get $nl ground]}]
        # BFS over (node, used-a-toggled-gate) through conducting devices
        set start [list $node 0]
        set prev [dict create $start {}]
        set queue [list $start]
        set found ""
        while {[llength $queue] && $found eq ""} {
            set q [lindex $queue 0]; set queue [lrange $queue 1 end]
            lassign $q at flag
            dict for {name dev} [dict get $mc devices] {
                set g [dict get $dev g]
                set gv [dict get $Vf $g]
                set on [expr {[dict get $dev type] eq "n" ? $gv > $vdd/2.0 : $gv < $vdd/2.0}]
                if {!$on} continue
                foreach {a b} {d s s d} {
                    if {[dict get $dev $a] ne $at} continue
                    set nx [dict get $dev $b]
                    set nf [expr {$flag || [dict exists $tog $g] && $g ne $node ? 1 : 0}]
                    set st [list $nx $nf]
                    if {[dict exists $prev $st]} continue
                    dict set prev $st [list $q $name]
                    if {$nx in $rails} {
                        if {$nx in $target && $nf} { set found $st; break }
                        continue
                    }
                    lappend queue $st
                }
                if {$found ne ""} break
            }
        }
        if {$found eq ""} {
            return -code error "docap::analytic: no conducting path from $node to [join $target /] through a switching gate in [dict get $mc cell] (vectors $vi -> $vf)"
        }
        set path {}
        set st $found
        while {[dict get $prev $st] ne ""} {
            lassign [dict get $prev $st] st name
            set path [linsert $path 0 $name]
        }
        # the switching device: the first on the path with a toggled gate
        set sw ""
        foreach name $path {
            set g [dict get $mc devices $name g]
            if {[dict exists $tog $g] && $g ne $node} { set sw $name; break }
        }
        set gate [dict get $mc devices $sw g]
        set chain [linsert $chain 0 [dict create node $node edge [expr {$rise ? "rise" : "fall"}] \
            gate $gate switch $sw path $path]]
        set node $gate
    }
    return $chain
}

# docap::analytic::Model --
#
#	Per output edge, the stage chain and the quantities of every stage:
#	C (F), beta (series path, 1/beta = sum 1/beta_i), VT (|vth| of the
#	switching device at the final vector), idsat (series path, 1/I = sum
#	1/I_i), ro (sum of 1/gds of the path).

proc ::docap::analytic::Model {kit cell arc vectors load miller} {
    set nl [::docap::netlist::get $kit $cell]
    set mc [modelcards $kit $cell]
    set ids [dict get [idsat $kit $cell] devices]
    set pin [dict get $arc related_pin]
    set out [dict get $arc pin]
    set ins [dict get $mc inputs]
    set sense [dict get $arc timing_sense]
    set res [dict create]
    foreach oedge {rise fall} {
        # the input edge that gives this output edge
        set inrise [expr {($sense eq "positive_unate") == ($oedge eq "rise")}]
        set best ""
        foreach side $vectors {
            set v0 [VectorIndex $ins $side $pin 0]
            set v1 [VectorIndex $ins $side $pin 1]
            lassign [expr {$inrise ? [list $v0 $v1] : [list $v1 $v0]}] vi vf
            set ch [stages $mc $nl $pin $out $vi $vf]
            set sts {}
            foreach s $ch {
                set node [dict get $s node]
                set C [dict get [NodeCap $mc $nl $node $vi $vf $miller] total]
                if {$node eq $out} { set C [expr {$C + $load}] }
                set ib 0.0; set ii 0.0; set ro 0.0
                set fingers {}
                foreach d [dict get $s path] {
                    # the fingers in parallel with a path device conduct
                    # with it: their beta, Idsat and gds add
                    set b 0.0; set i 0.0; set g 0.0
                    set par [Parallel $mc $d]
                    foreach p $par {
                        set b [expr {$b + [dict get $mc devices $p beta]}]
                        set i [expr {$i + [dict get $ids $p idsat]}]
                        set g [expr {$g + [dict get $ids $p gds]}]
                    }
                    lappend fingers [llength $par]
                    set ib [expr {$ib + 1.0 / $b}]
                    set ii [expr {$ii + 1.0 / $i}]
                    set ro [expr {$ro + 1.0 / $g}]
                }
                set vt [expr {abs([dict get $mc vectors $vf vth [dict get $s switch]])}]
                lappend sts [dict merge $s [dict create C $C beta [expr {1.0/$ib}] VT $vt \
                    idsat [expr {1.0/$ii}] ro $ro fingers $fingers]]
            }
            dict set res $oedge [dict create vi $vi vf $vf side $side stages $sts]
            break
        }
    }
    return $res
}

# docap::analytic::Parallel --
#
#	The devices of a cell in parallel with one device: same gate, same
#	type and the same two diffusion nodes (the device itself included).
#
# Arguments:
#	mc	a modelcards dict
#	name	device name
#
# Results:
#	list of device names.

proc ::docap::analytic::Parallel {mc name} {
    set d [dict get $mc devices $name]
    set ends [lsort [list [dict get $d d] [dict get $d s]]]
    set out {}
    dict for {n x} [dict get $mc devices] {
        if {[dict get $x g] eq [dict get $d g] && [dict get $x type] eq [dict get $d type]
            && [lsort [list [dict get $x d] [dict get $x s]]] eq $ends} { lappend out $n }
    }
    return $out
}

# docap::analytic::delay --
#
#	Analytic delay and output transition of an arc.
#
#	The arc is followed stage by stage (docap::analytic::stages); each
#	stage output node is charged or discharged through the conducting
#	path of its switching device, with C = junction capacitance of the
#	node (NodeCap: diffusions, overlaps with Miller factors, gates it
#	drives, Magic capacitors) plus the load on the cell output. Stage
#	delays add; the transition is the last stage's.
#	  sqlaw:    Kurnaz eq. (12) mapped to a gate stage: the stage output
#	            swing follows the normalised response tanh^2(x), x =
#	            sqrt(I*beta)*t/C, of eq. (10). beta = 1/2*u0*Cox*Weff/Leff
#	            from the model cards (series path: 1/beta = sum 1/beta_i;
#	            fingers in parallel with a path device add their beta),
#	            VT = |vth| of the switching device at the final vector, and
#	            the drive current I = beta*(Vdd-VT)^2, the square-law
#	            saturation current at full gate drive; so the delay is
#	            0.8814*C/(beta*(Vdd-VT)). Delay at the output threshold
#	            fraction f: atanh(sqrt f)*C/sqrt(I*beta); transition from
#	            the slew thresholds the same way.
#	  sqlaw_ro: eqs. (13)-(16) with ro = sum of 1/gds of the path devices
#	            from our idsat DC runs (gds at |Vgs| = |Vds| = Vdd).
#	  idsat:    Ryeo eq. (3) per edge: the average tpd =
#	            C*Vdd/n*(1/Idsatn + 1/Idsatp) is split into
#	            t_edge = 2*C*Vdd/(n*Idsat_edge), Idsat of the conducting
#	            path (1/I = sum 1/I_i of our DC runs); a constant effective
#	            current, so the transition is 2*(f_hi - f_lo)*t_edge.
#	            n comes from -n or docap::analytic::calibrate.
#	Slew: all three are step-input forms; neither delay nor transition
#	depends on the input slew (it is accepted for the interface and
#	returned).
#
# Arguments:
#	kit	a kit dict
#	cell	full cell name
#	arc	an arc dict of docap::arcs::arcs (combinational)
#	slew	input transition, seconds (SI, like the results)
#	load	output load, farads (SI, like the results)
#	method	sqlaw, sqlaw_ro or idsat
#	args	-n value (idsat), -miller 0|1, -vector k (which sensitising
#		vector of the arc, default 0)
#
# Results:
#	dict: cell_rise, cell_fall, rise_transition, fall_transition (s),
#	rise and fall (per edge: delay, transition, stages with their C,
#	beta, VT, idsat, ro and delay), n (idsat), slew, load (s, F), note.

proc ::docap::analytic::delay {kit cell arc slew load method args} {
    set o [::docap::util::parseargs docap::analytic::delay {n "" miller 1 vector 0} $args]
    if {$method ni {sqlaw sqlaw_ro idsat}} {
        return -code error "docap::analytic::delay: unknown method \"$method\", must be sqlaw, sqlaw_ro or idsat"
    }
    foreach {nm v} [list slew $slew load $load] {
        if {![string is double -strict $v] || $v < 0} {
            return -code error "docap::analytic::delay: $nm \"$v\" must be a non-negative number"
        }
    }
    # SI units: a value in library units (ns, pF) would be absurd here
    if {$slew > 1e-6 || $load > 1e-9} {
        return -code error "docap::analytic::delay: slew $slew s or load $load F is implausibly large; both are in SI units (seconds, farads), not library units"
    }
    foreach k {related_pin pin timing_type timing_sense vectors edges} {
        if {![dict exists $arc $k]} {
            return -code error "docap::analytic::delay: arc \"$arc\" has no $k"
        }
    }
    if {[dict get $arc timing_type] ne "combinational"} {
        return -code error "docap::analytic::delay: arc type \"[dict get $arc timing_type]\" is not supported (combinational only)"
    }
    set vi [dict get $o vector]
    set vecs [dict get $arc vectors]
    if {![string is integer -strict $vi] || $vi < 0 || $vi >= [llength $vecs]} {
        return -code error "docap::analytic::delay: -vector \"$vi\" out of range 0..[expr {[llength $vecs]-1}]"
    }
    set vdd [dict get $kit vdd]
    set C_load [expr {double($load)}]
    set n ""
    if {$method eq "idsat"} {
        set n [dict get $o n]
        if {$n eq ""} {
            set n [dict get [calibrate $kit -miller [dict get $o miller]] n]
        } elseif {![string is double -strict $n] || $n <= 0} {
            return -code error "docap::analytic::delay: -n \"$n\" must be a positive number"
        }
    }
    set m [Model $kit $cell $arc [list [lindex $vecs $vi]] $C_load [dict get $o miller]]
    set der [dict get $kit slew_derate_from_library]
    set res [dict create method $method slew [expr {double($slew)}] load $C_load n $n]
    foreach e {rise fall} {
        set fd [expr {[dict get $kit output_threshold_pct_$e] / 100.0}]
        set lo [expr {[dict get $kit slew_lower_threshold_pct_$e] / 100.0}]
        set hi [expr {[dict get $kit slew_upper_threshold_pct_$e] / 100.0}]
        set sts {}
        set total 0.0
        set tr 0.0
        foreach s [dict get $m $e stages] {
            # fractions of the swing completed at the thresholds
            if {[dict get $s edge] eq "rise"} {
                set f1 $lo; set f2 $hi
            } else {
                set f1 [expr {1.0 - $hi}]; set f2 [expr {1.0 - $lo}]
            }
            set C [dict get $s C]; set b [dict get $s beta]; set vt [dict get $s VT]
            if {$vdd <= $vt} {
                return -code error "docap::analytic::delay: Vdd $vdd V is not above VT $vt V of [dict get $s switch] in $cell"
            }
            set I [expr {$b * ($vdd - $vt) * ($vdd - $vt)}]
            switch -- $method {
                sqlaw {
                    set d [halfswing $C $I $b $fd]
                    set t [expr {([halfswing $C $I $b $f2] - [halfswing $C $I $b $f1]) / $der}]
                }
                sqlaw_ro {
                    set ro [dict get $s ro]
                    if {$vt / $ro >= $fd * $I} {
                        return -code error "docap::analytic::delay: sqlaw_ro does not apply to stage [dict get $s node] of $cell: VT/ro = [expr {$vt/$ro}] A already exceeds the threshold fraction of I = $I A (ro = $ro ohm)"
                    }
                    set d [dict get [halfswing_ro $C $I $b $vt $ro $fd] t]
                    set t [expr {([dict get [halfswing_ro $C $I $b $vt $ro $f2] t] -
                                  [dict get [halfswing_ro $C $I $b $vt $ro $f1] t]) / $der}]
                }
                idsat {
                    set te [expr {2.0 * $C * $vdd / ($n * [dict get $s idsat])}]
                    set d [expr {2.0 * $fd * $te}]
                    set t [expr {2.0 * ($f2 - $f1) * $te / $der}]
                }
            }
            dict set s I $I
            dict set s delay $d
            dict set s transition $t
            lappend sts $s
            set total [expr {$total + $d}]
            set tr $t
        }
        dict set res $e [dict create delay $total transition $tr stages $sts \
            vector [dict get $m $e side]]
    }
    dict set res cell_rise [dict get $res rise delay]
    dict set res cell_fall [dict get $res fall delay]
    dict set res rise_transition [dict get $res rise transition]
    dict set res fall_transition [dict get $res fall transition]
    dict set res note "step-input form: no dependence on the input slew"
    return $res
}
