# analytic_cap.tcl --
#
#	Analytic input-pin capacitance: overlap (eqs. 18, 20, with the Miller
#	factor of each overlap from the DC swing of its terminal) and junction
#	(eq. 19) methods of Kurnaz et al.

# docap::analytic::JunctionEq --
#
#	Large-signal equivalent of a junction capacitance C0/(1+V/PB)^M for a
#	reverse bias going from Va to Vb: the charge moved divided by the
#	swing, C0*PB/((1-M)(Vb-Va)) * [(1+Vb/PB)^(1-M) - (1+Va/PB)^(1-M)];
#	at a fixed bias, the small-signal value.

proc ::docap::analytic::JunctionEq {C0 PB M Va Vb} {
    if {$C0 == 0.0} { return 0.0 }
    # a forward bias of a few mV from the DC solution is read as zero
    set Va [expr {max($Va, 0.0)}]; set Vb [expr {max($Vb, 0.0)}]
    if {abs($Vb - $Va) < 1e-6} {
        return [expr {$C0 / pow(1.0 + $Va/$PB, $M)}]
    }
    if {abs(1.0 - $M) < 1e-9} {
        return [expr {$C0 * $PB / ($Vb - $Va) * log((1.0 + $Vb/$PB) / (1.0 + $Va/$PB))}]
    }
    return [expr {$C0 * $PB / ((1.0 - $M) * ($Vb - $Va)) *
                  (pow(1.0 + $Vb/$PB, 1.0 - $M) - pow(1.0 + $Va/$PB, 1.0 - $M))}]
}

# docap::analytic::Junction --
#
#	Junction capacitance of one diffusion terminal (d or s) of a device
#	for a node swing Va -> Vb (the bulk at its DC value): Kurnaz eq. (19)
#	in its usual form, CJ*A/(1+V/PB)^MJ + CJSW*P/(1+V/PBSW)^MJSW, plus
#	the BSIM4 gate-edge sidewall CJSWG*W/(1+V/PBSWG)^MJSWG that eq. (19)
#	lacks. As BSIM4 evaluates them: W the drawn width times nf (weffCJ,
#	dwj = 0 in these cards); with permod = 1 the sidewall perimeter
#	excludes the gate edge (P - W), and a non-positive one adds nothing
#	(BSIM4's reverse-bias branch); CJ* scaled by (1 + tcj*dT) and PB*
#	lowered by tpb*dT, dT = T - Tnom. Eq. (19) as printed puts the
#	exponent over CJ as well; that is a typesetting slip.
#
# Arguments:
#	dev	a device of modelcards
#	term	d or s
#	Va Vb	node voltages at the two ends of the swing
#	Vbulk	bulk voltage
#	temp	circuit temperature, degC
#
# Results:
#	dict: total, area, side, gate (F).

proc ::docap::analytic::Junction {dev term Va Vb Vbulk temp} {
    set mod [dict get $dev card]
    set inst [dict get $dev inst]
    set x [expr {$term eq "d" ? "d" : "s"}]
    # reverse bias: n+ in p-well V(node)-V(bulk); p+ in n-well the opposite
    if {[dict get $dev type] eq "n"} {
        set ra [expr {$Va - $Vbulk}]; set rb [expr {$Vb - $Vbulk}]
    } else {
        set ra [expr {$Vbulk - $Va}]; set rb [expr {$Vbulk - $Vb}]
    }
    set dT [expr {$temp + 273.15 - [dict get $mod tnom]}]
    set nf [dict get $inst nf]
    set A [dict get $inst a$x]
    set W [expr {[dict get $dev w] * $nf}]
    set P [dict get $inst p$x]
    if {[dict get $mod permod] != 0} { set P [expr {$P - $W}] }
    set P [expr {max(0.0, $P)}]
    set out [dict create]
    set tot 0.0
    foreach {name cj mj pb tc tp geo} [list \
            area cj$x mj$x pb$x tcj tpb $A \
            side cjsw$x mjsw$x pbsw$x tcjsw tpbsw $P \
            gate cjswg$x mjswg$x pbswg$x tcjswg tpbswg $W] {
        set c0 [expr {[dict get $mod $cj] * max(0.0, 1.0 + [dict get $mod $tc]*$dT) * $geo}]
        set phi [expr {[dict get $mod $pb] - [dict get $mod $tp]*$dT}]
        set c [JunctionEq $c0 $phi [dict get $mod $mj] $ra $rb]
        dict set out $name $c
        set tot [expr {$tot + $c}]
    }
    dict set out total $tot
    return $out
}

# docap::analytic::Swing --
#
#	Voltages of a node at two vectors (of a modelcards dict).

proc ::docap::analytic::Swing {mc node v0 v1} {
    return [list [dict get $mc vectors $v0 nodes $node] [dict get $mc vectors $v1 nodes $node]]
}

# docap::analytic::MillerFactor --
#
#	Effective multiplier of an overlap capacitance seen from a node x
#	whose other plate y also moves: the charge through it is
#	Cov*(dVx - dVy), so the factor is 1 - dVy/dVx (2 when y swings fully
#	opposite: the Miller doubling; 1 when y is held; below 1 when y
#	follows). Never negative.

proc ::docap::analytic::MillerFactor {dx dy} {
    if {abs($dx) < 1e-9} { return 1.0 }
    return [expr {max(0.0, 1.0 - $dy/$dx)}]
}

# docap::analytic::GateLoad --
#
#	Capacitance one device presents at its gate for a gate swing v0 -> v1
#	(overlap method, Kurnaz eqs. 18 and 20): 2/3*Cox*Weff*Leff plus the
#	gate-source and gate-drain overlaps as ngspice evaluates them
#	(instance cgso/cgdo: (model cgso + cf)*WeffCV, i.e. W*Lov*Cox plus
#	the outer fringe), each multiplied by the Miller factor of its
#	terminal's swing. held: nodes whose swing is taken as zero.
#
# Results:
#	dict: total, channel, ov_s, ov_d, k_s, k_d (F and factors).

proc ::docap::analytic::GateLoad {mc dev v0 v1 miller held} {
    set inst [dict get $dev inst]
    set ch [expr {2.0/3.0 * [dict get $dev cox] * [dict get $inst weff] * [dict get $inst leff]}]
    lassign [Swing $mc [dict get $dev g] $v0 $v1] g0 g1
    set dg [expr {$g1 - $g0}]
    set out [dict create channel $ch]
    set tot $ch
    foreach t {s d} {
        set nd [dict get $dev $t]
        lassign [Swing $mc $nd $v0 $v1] a b
        set dt [expr {$nd in $held ? 0.0 : $b - $a}]
        set k [expr {$miller ? [MillerFactor $dg $dt] : 1.0}]
        set ov [expr {[dict get $inst cg${t}o] * $k}]
        dict set out ov_$t $ov
        dict set out k_$t $k
        set tot [expr {$tot + $ov}]
    }
    dict set out total $tot
    return $out
}

# docap::analytic::NodeCap --
#
#	Capacitance of a cell node for its swing v0 -> v1 (junction method):
#	junctions of every diffusion on the node, overlaps of those devices
#	(Miller factor of their gate's swing), gate loads of devices gated by
#	the node, and capacitors of the netlist (Magic) on the node.
#
# Results:
#	dict: total, junction, overlap, gates, wire (F).

proc ::docap::analytic::NodeCap {mc nl node v0 v1 miller {held {}}} {
    lassign [Swing $mc $node $v0 $v1] a b
    set dn [expr {$b - $a}]
    set jn 0.0; set ov 0.0; set gl 0.0; set wire 0.0
    dict for {name dev} [dict get $mc devices] {
        foreach t {d s} {
            if {[dict get $dev $t] ne $node} continue
            set vb [dict get $mc vectors $v0 nodes [dict get $dev b]]
            set jn [expr {$jn + [dict get [Junction $dev $t $a $b $vb [dict get $mc temp]] total]}]
            lassign [Swing $mc [dict get $dev g] $v0 $v1] g0 g1
            set dg [expr {[dict get $dev g] in $held ? 0.0 : $g1 - $g0}]
            set k [expr {$miller ? [MillerFactor $dn $dg] : 1.0}]
            set ov [expr {$ov + [dict get $dev inst cg${t}o] * $k}]
        }
        if {[dict get $dev g] eq $node} {
            set gl [expr {$gl + [dict get [GateLoad $mc $dev $v0 $v1 $miller $held] total]}]
        }
    }
    foreach c [dict get $nl caps] {
        lassign $c - n1 n2 val
        if {$n1 eq $node || $n2 eq $node} { set wire [expr {$wire + $val}] }
    }
    return [dict create total [expr {$jn + $ov + $gl + $wire}] junction $jn overlap $ov gates $gl wire $wire]
}

# docap::analytic::nodecap --
#
#	Public form of NodeCap.
#
# Arguments:
#	kit cell node	a kit dict, full cell name, node name
#	v0 v1	input vector indices (bit n-1-i is input i)
#	args	-miller 0|1 (default 1)
#
# Results:
#	dict: total, junction, overlap, gates, wire (F).

proc ::docap::analytic::nodecap {kit cell node v0 v1 args} {
    set o [::docap::util::parseargs docap::analytic::nodecap {miller 1} $args]
    set mc [modelcards $kit $cell]
    if {$node ni [dict get $mc nodes]} {
        return -code error "docap::analytic::nodecap: no node \"$node\" in $cell (nodes: [join [dict get $mc nodes] {, }])"
    }
    return [NodeCap $mc [::docap::netlist::get $kit $cell] $node $v0 $v1 [dict get $o miller]]
}

# docap::analytic::PinVectors --
#
#	Side-input vectors of a pin: pairs {v0 v1} (pin low, pin high) where
#	some output changes (sensitising) and where none does.

proc ::docap::analytic::PinVectors {kit cell pin} {
    set tt [::docap::arcs::truth $kit $cell]
    set ins [dict get $tt inputs]
    set i [lsearch -exact $ins $pin]
    set n [llength $ins]
    set m [expr {1 << ($n-1-$i)}]
    set sw {}; set hold {}
    for {set v 0} {$v < (1 << $n)} {incr v} {
        if {$v & $m} continue
        set v1 [expr {$v | $m}]
        set ch 0
        dict for {o col} [dict get $tt table] {
            if {[lindex $col $v] ne [lindex $col $v1]} { set ch 1 }
        }
        if {$ch} { lappend sw [list $v $v1] } else { lappend hold [list $v $v1] }
    }
    return [list $sw $hold]
}

# docap::analytic::pincap --
#
#	Input-pin capacitance by the overlap or junction method.
#
#	overlap: sum over the transistors gated by the pin of
#	2/3*Cox*Weff*Leff (eq. 18) plus the gate-source and gate-drain
#	overlaps (eq. 20, instance cgso/cgdo as ngspice evaluates them). An
#	overlap is multiplied by 1 - dVt/dVg, dVt the DC swing of its
#	terminal between the two vectors (from our `op` of both): a drain
#	that swings fully opposite (the output of an inverting stage, or an
#	internal node that toggles) doubles its overlap (Miller), a held
#	terminal (rail, unswitched node) counts once.
#	  switching: a sensitising vector (the output toggles); the largest
#	             over all sensitising vectors.
#	  held:      a vector where the pin switches no output (the largest
#	             over those); when every vector switches an output, the
#	             switching vector with the outputs' swing taken as zero.
#	  miller:    switching - held.
#	When no vector sensitises the pin, both use the all-low side inputs.
#	junction: overlap plus the junctions of diffusions on the pin node
#	(eq. 19 with the BSIM4 gate-edge sidewall), large-signal over the
#	0..Vdd swing. A pin that only drives gates has none: then junction
#	equals overlap. The plain kit netlists have ad=as=pd=ps=0, so only
#	the gate-edge term of eq. (19) can be non-zero there; Magic netlists
#	carry areas and perimeters and capacitors, which are used.
#	Rise and fall are equal by construction (the Miller factor and the
#	large-signal junction average are symmetric in the swing).
#
# Arguments:
#	kit	a kit dict
#	cell	full cell name
#	pin	input pin
#	method	overlap or junction
#	args	-miller 0 drops the Miller factors (every overlap counted
#		once), for planted-fault tests; -drains 1 (junction only)
#		also adds the junctions of every diffusion node reached
#		through the channels of the pin's transistors, over their DC
#		swing at the switching vector: the reading "diffusion nodes
#		the pin drives through" as driven nodes; these load those
#		nodes, not the pin, so the default is 0
#
# Results:
#	dict: rise {held switching miller} fall {held switching miller} (F),
#	vector and held_vector (side inputs as pin -> level), devices (per device
#	the terms of the switching case), note.

proc ::docap::analytic::pincap {kit cell pin method args} {
    set o [::docap::util::parseargs docap::analytic::pincap {miller 1 drains 0} $args]
    set miller [dict get $o miller]
    foreach k {miller drains} {
        if {[dict get $o $k] ni {0 1}} {
            return -code error "docap::analytic::pincap: -$k \"[dict get $o $k]\" must be 0 or 1"
        }
    }
    if {$method ni {overlap junction}} {
        return -code error "docap::analytic::pincap: unknown method \"$method\", must be overlap or junction"
    }
    set nl [::docap::netlist::get $kit $cell]
    if {$pin ni [dict get $nl inputs]} {
        return -code error "docap::analytic::pincap: \"$pin\" is not an input of $cell (inputs: [join [dict get $nl inputs] {, }])"
    }
    set mc [modelcards $kit $cell]
    lassign [PinVectors $kit $cell $pin] sw hold
    set notes {}
    if {[llength $sw] == 0} {
        lappend notes "no vector sensitises $pin: switching = held at the all-low side inputs"
        set sw [list [lindex $hold 0]]
    }
    set outs [dict get $nl outputs]
    set best -1.0; set bestv {}
    foreach pr $sw {
        lassign $pr v0 v1
        set c [PinGate $mc $pin $v0 $v1 $miller {}]
        if {[dict get $c total] > $best} { set best [dict get $c total]; set bestv $pr; set bestc $c }
    }
    lassign $bestv v0 v1
    if {[llength $hold]} {
        set hd_c -1.0
        foreach pr $hold {
            lassign $pr h0 h1
            set c [dict get [PinGate $mc $pin $h0 $h1 $miller {}] total]
            if {$c > $hd_c} { set hd_c $c; set heldv $pr }
        }
    } else {
        lappend notes "every vector of $pin switches an output: held is the switching vector with the outputs' swing taken as zero"
        set hd_c [dict get [PinGate $mc $pin $v0 $v1 $miller $outs] total]
        set heldv $bestv
    }
    set sw_c [dict get $bestc total]
    set jn 0.0
    set zero 1
    dict for {name dev} [dict get $mc devices] {
        foreach k {ad as pd ps} { if {[dict get $dev inst $k] != 0} { set zero 0 } }
    }
    if {$zero} {
        lappend notes "the netlist has ad=as=pd=ps=0 for every device: the area and perimeter terms of eq. (19) are zero, only the BSIM4 gate-edge sidewall term (cjswg*W) remains"
    }
    if {$method eq "junction"} {
        set vdd [dict get $mc vdd]
        set ndiff 0
        dict for {name dev} [dict get $mc devices] {
            foreach t {d s} {
                if {[dict get $dev $t] ne $pin} continue
                incr ndiff
                set vb [dict get $mc vectors $v0 nodes [dict get $dev b]]
                set jn [expr {$jn + [dict get [Junction $dev $t 0.0 $vdd $vb [dict get $mc temp]] total]}]
            }
        }
        if {$ndiff == 0} {
            lappend notes "$pin drives gates only: no diffusion on the pin node, the junction method adds 0 to overlap"
        }
        if {[dict get $o drains]} {
            # the other reading: junctions of the diffusion nodes the pin's
            # transistors drive, over their DC swing (not charge drawn from
            # the pin itself)
            set rails [concat [dict get $nl power] [dict get $nl ground]]
            set done {}
            dict for {name dev} [dict get $mc devices] {
                if {[dict get $dev g] ne $pin} continue
                foreach t {d s} {
                    set nd [dict get $dev $t]
                    if {$nd in $rails || $nd eq $pin} continue
                    lassign [Swing $mc $nd $v0 $v1] a b
                    dict for {n2 d2} [dict get $mc devices] {
                        foreach t2 {d s} {
                            if {[dict get $d2 $t2] ne $nd || "$n2.$t2" in $done} continue
                            lappend done $n2.$t2
                            set vb [dict get $mc vectors $v0 nodes [dict get $d2 b]]
                            set jn [expr {$jn + [dict get [Junction $d2 $t2 $a $b $vb [dict get $mc temp]] total]}]
                        }
                    }
                }
            }
            lappend notes "-drains 1: added the junctions of the diffusion nodes driven by the transistors gated by $pin ([llength $done] terminals), which load those nodes rather than the pin"
        }
        set sw_c [expr {$sw_c + $jn}]
        set hd_c [expr {$hd_c + $jn}]
    }
    set e [dict create held $hd_c switching $sw_c miller [expr {$sw_c - $hd_c}]]
    set ins [dict get $mc inputs]
    set n [llength $ins]
    set vec [dict create]
    for {set i 0} {$i < $n} {incr i} {
        if {[lindex $ins $i] eq $pin} continue
        dict set vec [lindex $ins $i] [expr {($v0 >> ($n-1-$i)) & 1}]
    }
    set hvec [dict create]
    for {set i 0} {$i < $n} {incr i} {
        if {[lindex $ins $i] eq $pin} continue
        dict set hvec [lindex $ins $i] [expr {([lindex $heldv 0] >> ($n-1-$i)) & 1}]
    }
    return [dict create rise $e fall $e method $method miller_factors $miller \
        vector $vec held_vector $hvec junction $jn devices [dict get $bestc devices] note [join $notes "; "]]
}

# docap::analytic::PinGate --
#
#	Sum of GateLoad over the devices gated by a pin.

proc ::docap::analytic::PinGate {mc pin v0 v1 miller held} {
    set tot 0.0
    set per [dict create]
    dict for {name dev} [dict get $mc devices] {
        if {[dict get $dev g] ne $pin} continue
        set c [GateLoad $mc $dev $v0 $v1 $miller $held]
        dict set per $name $c
        set tot [expr {$tot + [dict get $c total]}]
    }
    return [dict create total $tot devices $per]
}
