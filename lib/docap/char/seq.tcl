# seq.tcl --
#
#	The function of a sequential cell (flip-flop, latch, clock gate) from
#	our own transient simulation, never from the cell's name or the
#	shipped Liberty. One deck per cell walks the inputs: one pin toggles
#	per step, each vector is reached by each pin from both output states,
#	and the outputs are sampled at the end of every step. From the
#	samples:
#
#	- a vector is "forced" to 0 or 1 when every arrival at it gives that
#	  level whatever the level before (async set/clear, a transparent
#	  latch), else it holds history;
#	- an arrival that changes the output at a vector that is not forced
#	  is an edge event: its pin is the clock, its direction the active
#	  edge (a flip-flop); no edge event: level-sensitive (a latch);
#	- a pin whose level forces a constant over every vector not yet
#	  explained is an async clear (0) or preset (1), in order of
#	  dominance; both active: clear_preset_var1/2 from the samples;
#	- an async "clear" on the clock pin itself: a clock gate (the output
#	  is the clock gated by a latch transparent while the clock is low);
#	- next_state from the edge events over the other pins and IQ (a
#	  function of the state, as in an enable flop), minimised by
#	  docap::arcs::minimise; a latch's enable is the pin whose level
#	  makes every vector forced, its data_in the forced levels;
#	- a clock gate's test pin (TestPin): its latch data the OR of two
#	  pins, the test one named by the netlist's port.

namespace eval ::docap::seq {
    namespace export is function walkdeck walkstep infer
    variable cache [dict create]
    # the walk step each function was read at: memo key -> s (walkstep)
    variable steps [dict create]
    # walk step and edge (s): a step is several clock-to-output delays of
    # the slowest cell at the small load; the edge is fast and clean. The
    # step is the first one; a walk whose outputs still cross Vdd/2 later
    # than settled x step into a step is run again with the step doubled,
    # at most maxdouble times (function): at ss_n40C_1v60 sedfxbp_2's Q_N
    # crossed 1.35 ns and dfsbp_2's Q 1.47 ns into 1.5 ns steps, sampled
    # at 1.35 ns (Q_N read at 1.116 V; Q's change read as a CLK fall's)
    variable step 1.5e-9
    variable settled 0.5
    variable maxdouble 4
    variable edge 40e-12
    variable load 2e-15
}

# docap::seq::is --
#
#	Whether a cell holds state, by docap::topology's own detection
#	(the cell's refusal names it "sequential cell").
#
# Arguments:
#	kit	a kit dict
#	cell	full cell name
#
# Results:
#	1 for a sequential cell, 0 otherwise (physical-only cells are 0).

proc ::docap::seq::is {kit cell} {
    if {[catch {::docap::topology::check $kit $cell} err]} {
        return [string match "*sequential cell*" $err]
    }
    return 0
}

# docap::seq::function --
#
#	The sequential function of a cell from its walk.
#
# Arguments:
#	kit	a kit dict
#	cell	full cell name
#
# Results:
#	dict (see infer) plus inputs and outputs.

proc ::docap::seq::function {kit cell} {
    variable cache
    set nl [::docap::netlist::get $kit $cell]
    set key [list {*}[::docap::kit::memokey $kit] $cell [dict get $nl file]]
    if {[dict exists $cache $key]} { return [dict get $cache $key] }
    set ins [dict get $nl inputs]
    set outs [dict get $nl outputs]
    # the walk at its step, doubled while an output crosses Vdd/2 later
    # than settled x step into a step (a slow corner): its samples would
    # miss the change or give it to the next step's pin
    variable step
    variable settled
    variable maxdouble
    set st $step
    for {set i 0} {1} {incr i} {
        lassign [walkdeck $kit $cell $st] text tog
        set r [lindex [::docap::ngspice::run [list $text] "walk $cell"] 0]
        set late [dict get [::docap::ngspice::values $r late [llength $outs]] late]
        set lmax [::tcl::mathfunc::max {*}$late]
        if {$lmax <= $settled * $st} break
        if {$i >= $maxdouble} {
            set short [regsub "^[dict get $kit lib]__" $cell ""]
            return -code error "docap: $short: the walk's outputs do not settle: an output crosses Vdd/2 [format %.4g $lmax] s into a step of [format %.4g $st] s (more than [expr {$settled * 100}] %) after $maxdouble doublings of the step, in deck [dict get $r deck]"
        }
        set st [expr {2 * $st}]
    }
    variable steps
    dict set steps $key $st
    set keys {}
    for {set k 0} {$k <= [llength $tog]} {incr k} { lappend keys s$k }
    set vals [::docap::ngspice::values $r $keys [llength $outs]]
    set vdd [dict get $kit vdd]
    set samples {}
    # the first 2n steps settle a state the operating point may have left
    # between the rails (a latch closed at t=0); they are not read
    set skip [expr {2 * [llength $ins]}]
    for {set k 0} {$k <= [llength $tog]} {incr k} {
        set row {}
        foreach o $outs x [dict get $vals s$k] {
            if {$x < 0.1 * $vdd} { lappend row 0 } elseif {$x > 0.9 * $vdd} { lappend row 1 } elseif {$k <= $skip} {
                lappend row -
            } else {
                return -code error "docap: $cell output $o at [format %.3f $x] V, neither rail, at step $k of the walk in deck [dict get $r deck]"
            }
        }
        lappend samples $row
    }
    # a walk docap cannot read keeps the topology's refusal, with why
    if {[catch {infer $cell $ins $outs $tog $samples} res]} {
        set short [regsub "^[dict get $kit lib]__" $cell ""]
        return -code error "docap: $short: sequential cell (output holds state): not supported yet ([regsub {^docap: [^:]*: } $res {}])"
    }
    dict set res inputs $ins
    dict set res outputs $outs
    dict set res test [TestPin $res]
    dict set cache $key $res
    return $res
}

# docap::seq::TestPin --
#
#	The test pin of a clock gate whose latch takes the OR of two pins
#	(sdlclkp: data_in GATE|SCE). The walk shows that both pins enter
#	through the latch, before it: the test control is "precontrol"
#	(a pin ORed after the latch would show in the output's function,
#	not in data_in). Which of the two is the test pin the function
#	cannot say, GATE|SCE being symmetric, and no device of the netlist
#	does either (both drive one NOR of the latch's input); it is the
#	name of the port on the netlist's .subckt line: SCE, the kit's scan
#	enable (the scan flip-flops' SCE), or TE, a test enable (within a
#	clock gate: the three-state cells' TE is no clock gate's pin).
#
# Arguments:
#	f	the function (infer's dict with inputs)
#
# Results:
#	The test pin, or "" (not a clock gate, not an OR of two pins, or no
#	pin, or both, so named).

proc ::docap::seq::TestPin {f} {
    if {[dict get $f kind] ne "clock_gate" || [llength [dict get $f data]] != 2} { return "" }
    lassign [dict get $f data] a b
    foreach x {0 1} {
        foreach y {0 1} {
            if {[::docap::seq::char::Eval [dict get $f data_in] [dict create $a $x $b $y]] != ($x || $y)} { return "" }
        }
    }
    set t [lsearch -all -inline -regexp [dict get $f data] {^(SCE|TE)$}]
    return [expr {[llength $t] == 1 ? [lindex $t 0] : ""}]
}

# docap::seq::infer --
#
#	Read a walk's samples as a flip-flop, a latch or a clock gate.
#
# Arguments:
#	cell	cell name (for messages)
#	ins outs	input and output pins in netlist order
#	tog	pin index toggled at steps 1..len (the vector starts at 0)
#	samples	per step 0..len, the list of output levels (0/1)
#
# Results:
#	dict: kind (ff, latch, clock_gate), clock (pin), edge (rise/fall:
#	the active edge of a flip-flop, the opening edge of a latch), and
#	the Liberty strings clocked_on next_state (ff), enable data_in
#	(latch, clock gate), clear preset clear_preset_var1/2 ("" when
#	absent), async (list of {pin level value}), data (pins of
#	next_state/data_in), functions (output -> IQ, IQ_N or, for the
#	clock gate, its gated clock).

proc ::docap::seq::infer {cell ins outs tog samples} {
    set n [llength $ins]
    # observations: {a pin b qa qb row-after}, q is the first output
    set obs {}
    set v 0
    set k 1
    foreach i $tog {
        set b [expr {$v ^ (1 << ($n-1-$i))}]
        if {$k > 2 * $n} {
            lappend obs [list $v $i $b [lindex $samples [expr {$k-1}] 0] [lindex $samples $k 0] [lindex $samples $k]]
        }
        set v $b
        incr k
    }
    # forced level of each vector: F(b) 0/1, - (history), ? (not known)
    set at [dict create]
    foreach o $obs {
        lassign $o a i b qa qb
        dict lappend at $b [list $qa $qb]
    }
    set F [dict create]
    for {set b 0} {$b < (1 << $n)} {incr b} {
        if {![dict exists $at $b]} { dict set F $b ?; continue }
        set qbs [lsort -unique [lmap x [dict get $at $b] {lindex $x 1}]]
        set qas [lsort -unique [lmap x [dict get $at $b] {lindex $x 0}]]
        if {[llength $qbs] == 2} { dict set F $b - } elseif {[llength $qas] == 2} {
            dict set F $b [lindex $qbs 0]
        } else { dict set F $b ? }
    }
    # async pins by dominance: a pin level that forces one value over all
    # vectors not yet explained
    set async {}; set explained [dict create]
    set more 1
    while {$more} {
        set more 0
        for {set i 0} {$i < $n && !$more} {incr i} {
            foreach l {0 1} {
                set vals {}; set cnt 0
                for {set b 0} {$b < (1 << $n)} {incr b} {
                    if {(($b >> ($n-1-$i)) & 1) != $l || [dict exists $explained $b]} continue
                    lappend vals [dict get $F $b]; incr cnt
                }
                # a vector reached from one level only ("?") does not
                # contradict; at least one forced vector must support it
                set u [lsort -unique [lsearch -all -inline -not -exact $vals ?]]
                if {$cnt && [llength $u] == 1 && $u in {0 1}} {
                    lappend async [list [lindex $ins $i] $l $u]
                    for {set b 0} {$b < (1 << $n)} {incr b} {
                        if {(($b >> ($n-1-$i)) & 1) == $l} { dict set explained $b 1 }
                    }
                    set more 1
                    break
                }
            }
        }
    }
    # edge events: the output changes at a vector that is not forced
    set edges [dict create]
    foreach o $obs {
        lassign $o a i b qa qb
        if {$qa != $qb && [dict get $F $b] eq "-"} {
            dict set edges [list $i [expr {($b >> ($n-1-$i)) & 1}]] 1
        }
    }
    set res [dict create kind "" clock "" edge "" clocked_on "" next_state "" enable "" data_in "" \
        clear "" preset "" clear_preset_var1 "" clear_preset_var2 "" async {} data {} functions {}]
    set names [lmap p $ins {set p}]
    if {[dict size $edges]} {
        if {[dict size $edges] != 1} {
            return -code error "docap: $cell: the output changes at held vectors on more than one pin edge ([join [lmap e [dict keys $edges] {string cat [lindex $ins [lindex $e 0]] [expr {[lindex $e 1] ? " rise" : " fall"}]}] {, }]): not a single-clock flip-flop"
        }
        lassign [lindex [dict keys $edges] 0] ci cl
        set clk [lindex $ins $ci]
        # next state at the active edge over the other pins and IQ
        set vars [concat [lreplace $names $ci $ci] IQ]
        set tab [dict create]
        foreach o $obs {
            lassign $o a i b qa qb
            if {$i != $ci || (($b >> ($n-1-$ci)) & 1) != $cl || [dict exists $explained $b]} continue
            set m 0
            for {set j 0} {$j < $n} {incr j} {
                if {$j == $ci} continue
                set m [expr {($m << 1) | (($b >> ($n-1-$j)) & 1)}]
            }
            set m [expr {($m << 1) | $qa}]
            if {[dict exists $tab $m] && [dict get $tab $m] != $qb} {
                return -code error "docap: $cell: the state after the $clk edge differs between two runs of one vector: not a flip-flop"
            }
            dict set tab $m $qb
        }
        set ones {}; set dc {}
        for {set m 0} {$m < (1 << $n)} {incr m} {
            if {![dict exists $tab $m]} { lappend dc $m } elseif {[dict get $tab $m]} { lappend ones $m }
        }
        set ns [::docap::arcs::minimise $vars $ones $dc]
        set gate ""
        foreach x $async { if {[lindex $x 0] eq $clk} { set gate $x } }
        if {$gate ne ""} {
            # the clock's own level forces the output: a clock gate, its
            # latch transparent while the clock is at that level
            dict set res kind clock_gate
            dict set res enable [expr {[lindex $gate 1] ? $clk : "!$clk"}]
            dict set res data_in [Strip $ns]
            dict set res async {}
        } else {
            dict set res kind ff
            dict set res clocked_on [expr {$cl ? $clk : "!$clk"}]
            dict set res next_state [Strip $ns]
            dict set res async $async
        }
        dict set res clock $clk
        dict set res edge [expr {$cl ? "rise" : "fall"}]
    } else {
        # a latch: the enable pin's level makes every vector forced
        set found ""
        for {set g 0} {$g < $n && $found eq ""} {incr g} {
            foreach l {0 1} {
                set ok 1; set seen 0
                for {set b 0} {$b < (1 << $n)} {incr b} {
                    if {[dict exists $explained $b]} continue
                    set f [dict get $F $b]
                    set on [expr {(($b >> ($n-1-$g)) & 1) == $l}]
                    if {$on && $f ni {0 1 ?}} { set ok 0 }
                    if {!$on && $f ni {- ?}} { set ok 0 }
                    if {$on && $f in {0 1}} { incr seen }
                }
                if {$ok && $seen} { set found [list $g $l]; break }
            }
        }
        if {$found eq ""} {
            return -code error "docap: $cell: no clock edge and no enable level explain the walk: not a flip-flop, latch or clock gate"
        }
        lassign $found g l
        set vars [lreplace $names $g $g]
        set ones {}; set dc {}
        for {set b 0} {$b < (1 << $n)} {incr b} {
            if {(($b >> ($n-1-$g)) & 1) != $l} continue
            set m 0
            for {set j 0} {$j < $n} {incr j} {
                if {$j != $g} { set m [expr {($m << 1) | (($b >> ($n-1-$j)) & 1)}] }
            }
            set f [dict get $F $b]
            if {[dict exists $explained $b] || $f eq "?"} { lappend dc $m } elseif {$f} { lappend ones $m }
        }
        dict set res kind latch
        dict set res clock [lindex $ins $g]
        dict set res edge [expr {$l ? "rise" : "fall"}]
        dict set res enable [expr {$l ? [lindex $ins $g] : "![lindex $ins $g]"}]
        dict set res data_in [Strip [::docap::arcs::minimise $vars $ones $dc]]
        dict set res async $async
    }
    # clear and preset; both active: the outputs' levels there
    set cl {}; set pr {}
    foreach x [dict get $res async] {
        lassign $x p l val
        set t [expr {$l ? $p : "!$p"}]
        if {$val} { lappend pr $t } else { lappend cl $t }
    }
    if {[llength $cl] > 1 || [llength $pr] > 1} {
        return -code error "docap: $cell: more than one async clear or preset pin ([join [concat $cl $pr] {, }])"
    }
    dict set res clear [join $cl]
    dict set res preset [join $pr]
    # functions of the outputs: IQ or IQ_N (Q_N's level at vectors with
    # both async pins active gives clear_preset_var2)
    set both {}
    if {[llength $cl] && [llength $pr]} {
        for {set b 0} {$b < (1 << $n)} {incr b} {
            set act 0
            foreach x [dict get $res async] {
                set i [lsearch -exact $ins [lindex $x 0]]
                if {(($b >> ($n-1-$i)) & 1) == [lindex $x 1]} { incr act }
            }
            if {$act == 2} { lappend both $b }
        }
    }
    set fns [dict create]
    set bothrow ""
    set j 0
    foreach o $outs {
        set rel ""
        foreach ob $obs {
            lassign $ob a i b qa qb row
            if {$b in $both} { set bothrow $row; continue }
            set r [expr {[lindex $row $j] == $qb ? "IQ" : "IQ_N"}]
            if {$rel eq ""} { set rel $r } elseif {$rel ne $r} {
                return -code error "docap: $cell: output $o is neither the state nor its complement"
            }
        }
        if {[dict get $res kind] eq "clock_gate"} { set rel "[dict get $res clock]&IQ" }
        dict set fns $o $rel
        incr j
    }
    dict set res functions $fns
    if {[llength $both]} {
        if {$bothrow eq ""} {
            return -code error "docap: $cell: the walk never reached clear and preset active together"
        }
        set hl [lmap x $bothrow {expr {$x ? "H" : "L"}}]
        dict set res clear_preset_var1 [lindex $hl 0]
        dict set res clear_preset_var2 [expr {[llength $hl] > 1 ? [lindex $hl 1] : ([lindex $hl 0] eq "H" ? "L" : "H")}]
    }
    # data pins: the support of next_state or data_in
    set expr [expr {[dict get $res kind] eq "ff" ? [dict get $res next_state] : [dict get $res data_in]}]
    dict set res data [lmap p $ins {expr {[regexp "\\m$p\\M" $expr] ? $p : [continue]}}]
    return $res
}

# docap::seq::Strip --
#
#	A one-term expression without its parentheses: (D) -> D.

proc ::docap::seq::Strip {e} {
    if {[regexp {^\(([^()]*)\)$} $e -> in]} { return $in }
    return $e
}
