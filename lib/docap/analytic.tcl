# analytic.tcl --
#
#	Analytic input-pin capacitance and delay of a cell from the model
#	cards of its transistors as ngspice evaluates them.
#
#	Sources (see /work/shared/seeds):
#	  Kurnaz, Minaei, Goknar, "Time Delay Calculation in Current-Mode
#	  Circuits": square-law half-swing delay (eqs. 1-12, the constant
#	  0.8814 = arctanh(1/sqrt 2)), its output-resistance variant (eqs.
#	  13-16) and the capacitance sums (eqs. 17-20).
#	  Ryeo, "The gate delay time and the design of VCO using variable MOS
#	  capacitance": tpd = CL*Vdd/n*(1/Idsatn + 1/Idsatp) (eq. 3), n fitted
#	  here (fit.tcl) rather than the paper's 3.7.
#
#	Every model parameter (toxe, epsrox, u0, cgso/cgdo, cj*, mj*, pb*,
#	vth, Weff, Leff) is read back from ngspice (`show`/`showmod` of the
#	BSIM4 instance inside the kit's device subcircuit, deck template
#	modelcard.sp); saturation currents come from our own DC runs
#	(idsat.sp) and the reference delays for fitting n from our own
#	transient runs (analytic_tran.sp). The only constant typed in is the
#	permittivity of vacuum.
#
#	Instance naming in ngspice 45: the kit's device Xk of the cell
#	instance Xdut is a subcircuit wrapping an M card named after the
#	model, so the BSIM4 instance is m.xdut.xk.m<model>, e.g.
#	    show m.xdut.x0.msky130_fd_pr__pfet_01v8_hvt : vth weff leff
#	    showmod m.xdut.x0.msky130_fd_pr__pfet_01v8_hvt : toxe cjs u0
#	(showmod accepts the instance name and shows its binned model).

namespace eval ::docap::analytic {
    namespace export modelcards pincap delay idsat calibrate spicedelay view fitted_n \
        halfswing halfswing_ro paper_example paper_csum stages nodecap
    # permittivity of vacuum, F/m (a physical constant, not a model
    # parameter)
    variable eps0 8.8541878128e-12
    variable cards [dict create]
    variable idsats [dict create]
    variable calib [dict create]
    # BSIM4 instance parameters read by `show` (at the all-low vector)
    variable instparams {l w weff leff vth delvto mulu0 cgso cgdo cgbo ad as pd ps nf m
        cgg cgs cgd cdb gm gds capbd capbs}
    # BSIM4 model parameters read by `showmod`
    variable modparams {toxe epsrox u0 lu0 wu0 pu0 ute lute wute pute tnom binunit
        vth0 cgso cgdo cgbo
        cjs cjsws cjswgs mjs mjsws mjswgs pbs pbsws pbswgs
        cjd cjswd cjswgd mjd mjswd mjswgd pbd pbswd pbswgd
        permod tcj tcjsw tcjswg tpb tpbsw tpbswg}
}

# docap::analytic::halfswing --
#
#	Time for the square-law response of Kurnaz et al. eq. (10),
#	i(t)/I = tanh^2(sqrt(I*beta)*t/C), to reach a fraction f of its
#	final value: t = arctanh(sqrt f) * C/sqrt(I*beta). For f = 1/2 this
#	is eq. (12), 0.8814*C/sqrt(I*beta).
#
# Arguments:
#	C	capacitance, F
#	I	drive current, A
#	beta	gain factor (1/2 mu Cox W/L), A/V^2
#	f	fraction of the swing, 0 < f < 1 (default 0.5)
#
# Results:
#	The time in seconds.

proc ::docap::analytic::halfswing {C I beta {f 0.5}} {
    foreach {n v} [list C $C I $I beta $beta] {
        if {![string is double -strict $v] || $v <= 0} {
            return -code error "docap::analytic::halfswing: $n \"$v\" must be a positive number"
        }
    }
    if {![string is double -strict $f] || $f <= 0 || $f >= 1} {
        return -code error "docap::analytic::halfswing: fraction \"$f\" must be in (0, 1)"
    }
    return [expr {[Atanh [expr {sqrt($f)}]] * $C / sqrt($I * $beta)}]
}

# docap::analytic::Atanh --
#
#	Inverse hyperbolic tangent, |x| < 1.

proc ::docap::analytic::Atanh {x} {
    return [expr {0.5 * log((1.0 + $x) / (1.0 - $x))}]
}

# docap::analytic::halfswing_ro --
#
#	The output-resistance variant, Kurnaz et al. eqs. (13)-(16):
#	C dv/dt = I - beta*(v-VT)^2 - v/ro, v(0) = VT. The time t1 at which
#	the capacitor current has fallen to (1-f)*I, i.e. the transistor
#	current beta*(v-VT)^2 + v/ro has reached f*I (f = 1/2 is the paper's
#	i(t1) = I/2, eq. 16). Eq. (15) is written with ArcTan of imaginary
#	arguments; in real form, with D = 1 + 4*ro*beta*(I*ro - VT),
#	    t1 = 2*C*ro/sqrt(D) * [atanh((1 + 2*ro*beta*(v1-VT))/sqrt(D))
#	                           - atanh(1/sqrt(D))]
#	(the printed "+ 2 C r_o" is this factor), and v1 is eq. (16) with the
#	root above VT. For ro -> infinity it tends to eq. (11).
#
# Arguments:
#	C I beta VT ro	as in the paper, SI units
#	f	fraction (default 0.5)
#
# Results:
#	dict: t (s), v1 (V), D. A fraction the transistor current already
#	exceeds at t = 0 (VT/ro >= f*I) gives t = 0.

proc ::docap::analytic::halfswing_ro {C I beta VT ro {f 0.5}} {
    foreach {n v} [list C $C I $I beta $beta ro $ro] {
        if {![string is double -strict $v] || $v <= 0} {
            return -code error "docap::analytic::halfswing_ro: $n \"$v\" must be a positive number"
        }
    }
    if {![string is double -strict $VT]} {
        return -code error "docap::analytic::halfswing_ro: VT \"$VT\" is not a number"
    }
    if {$I * $ro <= $VT} {
        return -code error "docap::analytic::halfswing_ro: I*ro = [expr {$I*$ro}] V does not exceed VT = $VT V: the node never leaves VT (I = $I A, ro = $ro ohm)"
    }
    set D [expr {1.0 + 4.0*$ro*$beta*($I*$ro - $VT)}]
    set sD [expr {sqrt($D)}]
    # transistor current reaches f*I: beta x^2 + x/ro + VT/ro - f I = 0
    set c0 [expr {$VT/$ro - $f*$I}]
    if {$c0 >= 0} {
        return [dict create t 0.0 v1 $VT D $D]
    }
    set x [expr {(-1.0/$ro + sqrt(1.0/($ro*$ro) - 4.0*$beta*$c0)) / (2.0*$beta)}]
    set t [expr {2.0*$C*$ro/$sD * ([Atanh [expr {(1.0 + 2.0*$ro*$beta*$x)/$sD}]] - [Atanh [expr {1.0/$sD}]])}]
    return [dict create t $t v1 [expr {$VT + $x}] D $D]
}

# docap::analytic::paper_example --
#
#	The worked example of Kurnaz et al. section 3 with the paper's own
#	inputs (C = 274.223 fF, beta = 737.389 uA/V^2, I = 50 uA, VT = 0.714
#	V, ro = 100 kohm), through halfswing and halfswing_ro.
#
# Results:
#	dict: tplh (eq. 12, s; paper 1.26 ns), tplh_ro (eqs. 15-16, s; paper
#	1.4 ns), v1_ro, const (arctanh(1/sqrt 2)).

proc ::docap::analytic::paper_example {} {
    set C 274.223e-15; set beta 737.389e-6; set I 50e-6; set VT 0.714; set ro 100e3
    set r [halfswing_ro $C $I $beta $VT $ro]
    return [dict create tplh [halfswing $C $I $beta] tplh_ro [dict get $r t] \
        v1_ro [dict get $r v1] const [Atanh [expr {1.0/sqrt(2.0)}]]]
}

# docap::analytic::paper_csum --
#
#	Eq. (17) of Kurnaz et al. with the component values the paper prints
#	(Cgs = 64.22 fF three times, Cdb = 14.11 fF, 7 Cov of 9.6 fF) against
#	the total it states.
#
# Results:
#	dict: sum (F, 273.97 fF), stated (F, 274.223 fF), gap (stated - sum).

proc ::docap::analytic::paper_csum {} {
    set sum [expr {(3*64.22 + 14.11 + 7*9.6) * 1e-15}]
    set stated 274.223e-15
    return [dict create sum $sum stated $stated gap [expr {$stated - $sum}]]
}

# docap::analytic::DevPath --
#
#	The ngspice path of the BSIM4 instance of a netlist device.

proc ::docap::analytic::DevPath {dev} {
    return [string tolower "m.xdut.[dict get $dev name].m[dict get $dev model]"]
}

# docap::analytic::NodeRef --
#
#	The ngspice vector of a cell node: a port by its own name, an internal
#	node inside the instance Xdut.

proc ::docap::analytic::NodeRef {nl node} {
    if {$node in [dict get $nl ports]} { return "v($node)" }
    return "v(xdut.$node)"
}

# docap::analytic::Nodes --
#
#	All nodes of a cell: ports then internal nodes of the devices.

proc ::docap::analytic::Nodes {nl} {
    set nodes [dict get $nl ports]
    foreach d [dict get $nl devices] {
        foreach t {d g s b} {
            set n [dict get $d $t]
            if {$n ni $nodes} { lappend nodes $n }
        }
    }
    foreach c [dict get $nl caps] {
        foreach n [lrange $c 1 2] {
            if {$n ni $nodes && $n ne "0"} { lappend nodes $n }
        }
    }
    return $nodes
}

# docap::analytic::modelcards --
#
#	Model cards of every transistor of a cell, as ngspice evaluates them,
#	and the DC solution of every input vector. One deck (template
#	modelcard.sp), cached like all decks.
#
# Arguments:
#	kit	a kit dict
#	cell	full cell name
#
# Results:
#	dict: deck (path), nodes (list), inputs, vdd, devices (name -> dict:
#	name d g s b model w l ad as pd ps (netlist), type (n/p), inst
#	(show values), card (showmod values), cox (F/m^2, epsrox*eps0/toxe),
#	u0 (binned, at temperature, see Mobility), beta (1/2 u0 Cox
#	Weff/Leff, A/V^2), lov (cgso/Cox, m)), vectors
#	(index -> dict: nodes (node -> V), vth (device -> V)).

proc ::docap::analytic::modelcards {kit cell} {
    variable cards
    variable instparams
    variable modparams
    variable eps0
    set nl [::docap::netlist::get $kit $cell]
    set key [list [dict get $kit netlist] [dict get $kit cell_spice] [dict get $kit model_lib] \
        [dict get $kit model_section] [dict get $kit temp] [dict get $kit vdd] $cell]
    if {[dict exists $cards $key]} { return [dict get $cards $key] }
    set vdd [dict get $kit vdd]
    set ins [dict get $nl inputs]
    set n [llength $ins]
    set devs [dict get $nl devices]
    if {[llength $devs] == 0} {
        return -code error "docap::analytic: cell $cell has no transistors"
    }
    set nodes [Nodes $nl]
    set src {}
    foreach p $ins { lappend src "VIN_$p $p 0 0" }
    set body [list op]
    foreach d $devs {
        set p [DevPath $d]
        lappend body "echo \"DOCAPDEV [dict get $d name] inst\"" \
            "show $p : [join $instparams]" \
            "echo \"DOCAPDEV [dict get $d name] model\"" \
            "showmod $p : [join $modparams]"
    }
    lappend body "echo \"DOCAPDEV end\""
    set nlets {}; set tlets {}
    set k 0
    foreach nd $nodes { lappend nlets "let docap_n$k = [NodeRef $nl $nd]"; incr k }
    set k 0
    foreach d $devs { lappend tlets "let docap_t$k = @[DevPath $d]\[vth\]"; incr k }
    set necho ""; set techo ""
    for {set k 0} {$k < [llength $nodes]} {incr k} { append necho " \$&docap_n$k" }
    for {set k 0} {$k < [llength $devs]} {incr k} { append techo " \$&docap_t$k" }
    for {set v 0} {$v < (1 << $n)} {incr v} {
        for {set i 0} {$i < $n} {incr i} {
            set bit [expr {($v >> ($n-1-$i)) & 1}]
            lappend body "alter VIN_[lindex $ins $i] = [expr {$bit ? $vdd : 0.0}]"
        }
        lappend body op {*}$nlets "echo \"DOCAP n$v$necho\"" {*}$tlets "echo \"DOCAP t$v$techo\""
    }
    set map [::docap::deck::head $kit $nl "model cards of $cell"]
    dict set map HEAD [::docap::deck::fill head $map]
    dict set map INPUTS [join $src \n]
    dict set map BODY [join $body \n]
    set r [lindex [::docap::ngspice::run [list [::docap::deck::fill modelcard $map]] "model cards $cell"] 0]
    set deck [dict get $r deck]
    # show/showmod sections
    set sect ""
    set parsed [dict create]
    foreach line [split [dict get $r text] \n] {
        if {[regexp {^DOCAPDEV (\S+)(?: (\S+))?} $line -> dn what]} {
            set sect [expr {$dn eq "end" ? "" : [list $dn $what]}]
            continue
        }
        if {$sect eq ""} continue
        if {[regexp {^\s+([A-Za-z_][A-Za-z0-9_]*)\s+(\S+)\s*$} $line -> pn pv] && [string is double -strict $pv]} {
            dict set parsed {*}$sect $pn $pv
        }
    }
    set keys {}
    for {set v 0} {$v < (1 << $n)} {incr v} { lappend keys n$v t$v }
    set vals [::docap::ngspice::values $r $keys]
    set devd [dict create]
    foreach d $devs {
        set dn [dict get $d name]
        foreach {what want} [list inst $instparams model $modparams] {
            foreach pn $want {
                if {![dict exists $parsed $dn $what $pn]} {
                    return -code error "docap::analytic: ngspice gave no $what parameter $pn for device $dn ([DevPath $d]) of $cell in deck $deck"
                }
            }
        }
        set inst [dict get $parsed $dn inst]
        set mod [dict get $parsed $dn model]
        set m [string tolower [dict get $d model]]
        if {[string match *pfet* $m] || [string match *pmos* $m]} {
            set type p
        } elseif {[string match *nfet* $m] || [string match *nmos* $m]} {
            set type n
        } else {
            set type [expr {[dict get $mod vth0] < 0 ? "p" : "n"}]
        }
        if {[dict get $mod toxe] <= 0} {
            return -code error "docap::analytic: device $dn of $cell has toxe [dict get $mod toxe] in deck $deck"
        }
        set cox [expr {[dict get $mod epsrox] * $eps0 / [dict get $mod toxe]}]
        set u0 [Mobility $mod $inst [dict get $kit temp]]
        set beta [expr {0.5 * $u0 * $cox * [dict get $inst weff] / [dict get $inst leff]}]
        set e [dict merge $d [dict create type $type inst $inst card $mod cox $cox u0 $u0 beta $beta \
            lov [expr {[dict get $mod cgso] / $cox}]]]
        dict set devd $dn $e
    }
    set vecs [dict create]
    for {set v 0} {$v < (1 << $n)} {incr v} {
        set nv [dict create]
        foreach nd $nodes x [dict get $vals n$v] { dict set nv $nd $x }
        set tv [dict create]
        foreach d $devs x [dict get $vals t$v] { dict set tv [dict get $d name] $x }
        dict set vecs $v [dict create nodes $nv vth $tv]
    }
    set res [dict create deck $deck cell $cell nodes $nodes inputs $ins temp [dict get $kit temp] \
        outputs [dict get $nl outputs] vdd $vdd devices $devd vectors $vecs]
    dict set cards $key $res
    return $res
}

# docap::analytic::Mobility --
#
#	Low-field mobility of an instance as BSIM4 evaluates it from the model
#	card: the binned value u0 + lu0/Leff + wu0/Weff + pu0/(Leff*Weff)
#	(lengths in um when binunit = 1, else m), scaled to the circuit
#	temperature by (T/Tnom)^ute with ute binned the same way, times the
#	instance's mulu0.
#
# Arguments:
#	mod	showmod values
#	inst	show values (weff, leff, mulu0 if present)
#	temp	circuit temperature, degC
#
# Results:
#	Mobility in m^2/Vs; an error when not positive.

proc ::docap::analytic::Mobility {mod inst temp} {
    set le [dict get $inst leff]; set we [dict get $inst weff]
    if {[dict get $mod binunit] == 1} {
        set il [expr {1e-6 / $le}]; set iw [expr {1e-6 / $we}]; set ilw [expr {1e-12 / ($le*$we)}]
    } else {
        set il [expr {1.0 / $le}]; set iw [expr {1.0 / $we}]; set ilw [expr {1.0 / ($le*$we)}]
    }
    set u0 [expr {[dict get $mod u0] + [dict get $mod lu0]*$il + [dict get $mod wu0]*$iw + [dict get $mod pu0]*$ilw}]
    set ute [expr {[dict get $mod ute] + [dict get $mod lute]*$il + [dict get $mod wute]*$iw + [dict get $mod pute]*$ilw}]
    set u [expr {$u0 * pow(($temp + 273.15) / [dict get $mod tnom], $ute)}]
    if {[dict exists $inst mulu0]} { set u [expr {$u * [dict get $inst mulu0]}] }
    if {$u <= 0} {
        return -code error "docap::analytic: binned mobility $u m^2/Vs is not positive (u0 [dict get $mod u0], Leff $le, Weff $we)"
    }
    return $u
}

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

# docap::analytic::idsat --
#
#	Saturation current and output conductance of every distinct device
#	(model, w, l) of a cell from our own DC run (template idsat.sp): a
#	lone kit device at |Vgs| = |Vds| = Vdd, Vbs = 0.
#
# Arguments:
#	kit	a kit dict
#	cell	full cell name
#
# Results:
#	dict: deck, devices (device name -> {idsat gds}), A and S.

proc ::docap::analytic::idsat {kit cell} {
    variable idsats
    set nl [::docap::netlist::get $kit $cell]
    set key [list [dict get $kit netlist] [dict get $kit cell_spice] [dict get $kit model_lib] \
        [dict get $kit model_section] [dict get $kit temp] [dict get $kit vdd] $cell]
    if {[dict exists $idsats $key]} { return [dict get $idsats $key] }
    set mc [modelcards $kit $cell]
    set scale [dict get $nl scale]
    set pw [lindex [dict get $nl power] 0]
    set gn [lindex [dict get $nl ground] 0]
    set vdd [dict get $kit vdd]
    set geo [dict create]
    dict for {name dev} [dict get $mc devices] {
        set g [list [dict get $dev model] [dict get $dev w] [dict get $dev l] [dict get $dev type]]
        dict lappend geo $g $name
    }
    set lines {}; set body {}; set keys {}
    set k 0
    set gkeys [dict keys $geo]
    foreach g $gkeys {
        lassign $g model w l type
        set ws [format %.6g [expr {$w / $scale}]]
        set ls [format %.6g [expr {$l / $scale}]]
        if {$type eq "n"} {
            lappend lines "Xidsat$k idd$k $pw $gn VNB $model w=$ws l=$ls" "VDS$k idd$k 0 $vdd"
        } else {
            lappend lines "Xidsat$k idd$k $gn $pw VPB $model w=$ws l=$ls" "VDS$k idd$k 0 0"
        }
        set p [string tolower "@m.xidsat$k.m$model"]
        lappend body "let docap_i$k = abs(i(VDS$k))" "let docap_g$k = $p\[gds\]" \
            "echo \"DOCAP id$k \$&docap_i$k\"" "echo \"DOCAP gds$k \$&docap_g$k\""
        lappend keys id$k gds$k
        incr k
    }
    if {"VNB" ni [dict get $nl wells] || "VPB" ni [dict get $nl wells] || $pw eq "" || $gn eq ""} {
        return -code error "docap::analytic::idsat: $cell lacks VPWR/VGND/VPB/VNB supplies for the lone devices (power [dict get $nl power], ground [dict get $nl ground], wells [dict get $nl wells])"
    }
    set src {}
    foreach p [dict get $nl inputs] { lappend src "VIN_$p $p 0 0" }
    set map [::docap::deck::head $kit $nl "saturation currents of the devices of $cell"]
    dict set map HEAD [::docap::deck::fill head $map]
    dict set map INPUTS [join $src \n]
    dict set map DEVICES [join $lines \n]
    dict set map BODY [join $body \n]
    set r [lindex [::docap::ngspice::run [list [::docap::deck::fill idsat $map]] "idsat $cell"] 0]
    set vals [::docap::ngspice::values $r $keys]
    set out [dict create]
    set k 0
    foreach g $gkeys {
        set id [dict get $vals id$k]; set gd [dict get $vals gds$k]
        if {$id <= 0 || $gd <= 0} {
            return -code error "docap::analytic::idsat: device [lindex $g 0] w=[lindex $g 1] l=[lindex $g 2] gave Idsat $id A, gds $gd S in deck [dict get $r deck]"
        }
        foreach name [dict get $geo $g] {
            dict set out $name [dict create idsat $id gds $gd]
        }
        incr k
    }
    set res [dict create deck [dict get $r deck] devices $out]
    dict set idsats $key $res
    return $res
}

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

# docap::analytic::spicedelay --
#
#	Reference delays of one arc from our own transient runs (template
#	analytic_tran.sp): the related input is a linear ramp (full swing
#	over slew*derate/(upper-lower threshold)) up, then down; side inputs
#	are held at the arc's vector; the output drives an ideal capacitor.
#	Delays are measured between the input and output thresholds of the
#	kit's Liberty header. A failed measure is an error naming the deck.
#
# Arguments:
#	kit	a kit dict
#	cell	full cell name
#	arc	a combinational arc dict of docap::arcs::arcs
#	slew	input slew, library time units
#	loads	list of loads, library capacitance units
#	args	-vector k (which sensitising vector, default 0)
#
# Results:
#	List, one per load, of dicts: rise, fall (output edge delays, s),
#	deck.

proc ::docap::analytic::spicedelay {kit cell arc slew loads args} {
    set o [::docap::util::parseargs docap::analytic::spicedelay {vector 0} $args]
    if {[dict get $arc timing_type] ne "combinational"} {
        return -code error "docap::analytic::spicedelay: arc type \"[dict get $arc timing_type]\" is not supported (combinational only)"
    }
    set nl [::docap::netlist::get $kit $cell]
    set pin [dict get $arc related_pin]; set out [dict get $arc pin]
    set ts [dict get $kit time_scale]
    set cs [dict get $kit cap_scale]
    set vdd [dict get $kit vdd]
    set side [lindex [dict get $arc vectors] [dict get $o vector]]
    set lo [dict get $kit slew_lower_threshold_pct_rise]
    set hi [dict get $kit slew_upper_threshold_pct_rise]
    set ramp [expr {$slew * $ts * [dict get $kit slew_derate_from_library] * 100.0 / ($hi - $lo)}]
    if {$ramp <= 0} {
        return -code error "docap::analytic::spicedelay: slew \"$slew\" must be positive"
    }
    set thi [expr {[dict get $kit input_threshold_pct_rise] / 100.0 * $vdd}]
    set thf [expr {[dict get $kit input_threshold_pct_fall] / 100.0 * $vdd}]
    set sense [dict get $arc timing_sense]
    set oe1 [expr {$sense eq "positive_unate" ? "rise" : "fall"}]
    set oe2 [expr {$oe1 eq "rise" ? "fall" : "rise"}]
    set th1 [expr {[dict get $kit output_threshold_pct_$oe1] / 100.0 * $vdd}]
    set th2 [expr {[dict get $kit output_threshold_pct_$oe2] / 100.0 * $vdd}]
    set decks {}
    foreach ld $loads {
        set cl [expr {$ld * $cs}]
        # half period: generous against the slowest edge
        set half [expr {5e-9 + 3.0*$ramp + 4e4 * $cl}]
        set t1 1e-10
        set t2 [expr {$t1 + $ramp}]
        set t3 [expr {$t1 + $half}]
        set t4 [expr {$t3 + $ramp}]
        set src {}
        foreach p [dict get $nl inputs] {
            if {$p eq $pin} {
                lappend src "VIN_$p $p 0 PWL(0 0 $t1 0 $t2 $vdd $t3 $vdd $t4 0)"
            } else {
                lappend src "VIN_$p $p 0 [expr {[dict get $side $p] ? $vdd : 0.0}]"
            }
        }
        set meas [list \
            "meas tran docap_d1 trig v($pin) val=$thi rise=1 targ v($out) val=$th1 $oe1=1" \
            "meas tran docap_d2 trig v($pin) val=$thf fall=1 targ v($out) val=$th2 $oe2=1" \
            "echo \"DOCAP d_$oe1 \$&docap_d1\"" "echo \"DOCAP d_$oe2 \$&docap_d2\""]
        set map [::docap::deck::head $kit $nl "reference delay of $cell $pin->$out slew $slew load $ld"]
        dict set map HEAD [::docap::deck::fill head $map]
        dict set map INPUTS [join $src \n]
        dict set map LOAD "CLOAD $out 0 $cl"
        dict set map TSTEP [format %.4g [expr {min($ramp, 1e-9) / 50.0}]]
        dict set map TSTOP [format %.6g [expr {$t3 + $half}]]
        dict set map MEASURES [join $meas \n]
        lappend decks [::docap::deck::fill analytic_tran $map]
    }
    set rs [::docap::ngspice::run $decks "reference delays $cell $pin->$out"]
    set res {}
    foreach r $rs {
        set v [::docap::ngspice::values $r {d_rise d_fall}]
        foreach e {rise fall} {
            if {[dict get $v d_$e] <= 0} {
                return -code error "docap::analytic::spicedelay: non-positive $e delay [dict get $v d_$e] in deck [dict get $r deck]"
            }
        }
        lappend res [dict create rise [dict get $v d_rise] fall [dict get $v d_fall] deck [dict get $r deck]]
    }
    return $res
}

# docap::analytic::calibrate --
#
#	Fit n of the idsat form on our own transient runs (spicedelay): a
#	cell (default inv_1, the inverter of Ryeo's paper) at one input slew
#	(default the smallest of the kit's grid, the nearest to the step both
#	forms assume) and every load of the kit's grid. Each point is
#	{C Vdd Idsatn Idsatp (tplh+tphl)/2}, C the output-node capacitance
#	plus load that the delay forms use, Idsatn/Idsatp of the conducting
#	paths of the output stage.
#
# Arguments:
#	kit	a kit dict
#	args	-cell name, -slew (library time units), -miller 0|1
#
# Results:
#	dict from docap::fit::n plus points, cell, slew, decks.

proc ::docap::analytic::calibrate {kit args} {
    variable calib
    set o [::docap::util::parseargs docap::analytic::calibrate {cell inv_1 slew "" miller 1} $args]
    set cell [::docap::kit::fullname $kit [dict get $o cell]]
    set key [list [dict get $kit netlist] [dict get $kit cell_spice] [dict get $kit model_section] \
        [dict get $kit temp] [dict get $kit vdd] $cell [dict get $o slew] [dict get $o miller]]
    if {[dict exists $calib $key]} { return [dict get $calib $key] }
    set arcs {}
    foreach a [::docap::arcs::arcs $kit $cell] {
        if {[dict get $a timing_type] eq "combinational"} { lappend arcs $a }
    }
    if {[llength $arcs] == 0} {
        return -code error "docap::analytic::calibrate: $cell has no combinational arc"
    }
    set arc [lindex $arcs 0]
    set grid [::docap::kit::grid $kit $cell [dict get $arc pin] [dict get $arc related_pin]]
    set slew [dict get $o slew]
    if {$slew eq ""} { set slew [lindex [dict get $grid slews] 0] }
    set loads [dict get $grid loads]
    set cs [dict get $kit cap_scale]
    set vdd [dict get $kit vdd]
    set sp [spicedelay $kit $cell $arc $slew $loads]
    set pts {}
    foreach r $sp ld $loads {
        set tp [expr {([dict get $r rise] + [dict get $r fall]) / 2.0}]
        set m [Model $kit $cell $arc [list [lindex [dict get $arc vectors] 0]] [expr {$ld * $cs}] [dict get $o miller]]
        set c [dict get [lindex [dict get $m rise stages] end] C]
        set in [dict get [lindex [dict get $m fall stages] end] idsat]
        set ip [dict get [lindex [dict get $m rise stages] end] idsat]
        lappend pts [list $c $vdd $in $ip $tp]
    }
    set f [::docap::fit::n $pts]
    dict set f points $pts
    dict set f cell $cell
    dict set f slew $slew
    dict set f decks [lmap r $sp {dict get $r deck}]
    dict set calib $key $f
    return $f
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

# docap::analytic::fitted_n --
#
#	The n of the idsat form as the idsat view uses it: fitted once by
#	docap::analytic::calibrate (defaults: inv_1, smallest slew of the
#	grid, every load) and cached there.
#
# Arguments:
#	kit	a kit dict
#
# Results:
#	{n rms rel_rms}: n, rms residual of the fit (s), relative rms.

proc ::docap::analytic::fitted_n {kit} {
    set f [calibrate $kit]
    return [list [dict get $f n] [dict get $f residual_rms] [dict get $f rel_rms]]
}

# docap::analytic::view --
#
#	An analytic Liberty view built on the spice view of the same cells.
#
#	overlap, junction: every input pin's capacitances replaced by that
#	    method of docap::analytic::pincap: rise_capacitance and
#	    fall_capacitance its switching values, capacitance their mean
#	    (library units). The view is about capacitance: the timing
#	    tables stay those of the spice view, unchanged.
#	sqlaw, idsat: input capacitances from the junction method as above,
#	    and the four tables (cell_rise, cell_fall, rise_transition,
#	    fall_transition) of every combinational timing recomputed on the
#	    same index_1 (slew) / index_2 (load) grid by
#	    docap::analytic::delay, the worst (entry-wise maximum) over the
#	    arc's sensitising vectors as the spice view takes it. The forms
#	    are step-input forms: one row is computed per load and repeated
#	    over the slews. idsat uses one n for all cells, fitted once
#	    (fitted_n). Three-state arcs (three_state_enable/disable) are not
#	    supported by the analytic forms: their tables stay those of the
#	    spice view. The per-vector tables (key vectors) of every
#	    recomputed timing are dropped, as they are spice measurements.
#
# Arguments:
#	kit	a kit dict (time_scale, cap_scale)
#	view	overlap, junction, sqlaw or idsat
#	data	the spice view, as docap::characterise::cells returns it
#
# Results:
#	The same structure with the values of the view.

proc ::docap::analytic::view {kit view data} {
    if {$view ni {overlap junction sqlaw idsat}} {
        return -code error "docap::analytic::view: unknown view \"$view\", must be overlap, junction, sqlaw or idsat"
    }
    set ts [dict get $kit time_scale]
    set cs [dict get $kit cap_scale]
    set capm [expr {$view eq "overlap" ? "overlap" : "junction"}]
    set n ""
    if {$view eq "idsat"} { set n [lindex [fitted_n $kit] 0] }
    set res [dict create]
    dict for {cell cd} $data {
        set pins [dict create]
        dict for {p pd} [dict get $cd inputs] {
            set c [pincap $kit $cell $p $capm]
            set r [expr {[dict get $c rise switching] / $cs}]
            set f [expr {[dict get $c fall switching] / $cs}]
            dict set pd rise_capacitance $r
            dict set pd fall_capacitance $f
            dict set pd capacitance [expr {($r + $f) / 2.0}]
            dict set pd method $capm
            dict unset pd pincap
            dict set pins $p $pd
        }
        dict set cd inputs $pins
        if {$view in {sqlaw idsat}} {
            set arcs [::docap::arcs::arcs $kit $cell]
            set outs [dict create]
            dict for {o od} [dict get $cd outputs] {
                set tms {}
                foreach t [dict get $od timings] {
                    if {[dict get $t timing_type] eq "combinational"} {
                        set t [ViewTiming $kit $cell $o $t $arcs $view $n]
                    }
                    lappend tms $t
                }
                dict set od timings $tms
                dict set outs $o $od
            }
            dict set cd outputs $outs
        }
        dict set res $cell $cd
    }
    return $res
}

# docap::analytic::ViewTiming --
#
#	The four tables of one combinational timing of the spice view
#	recomputed by docap::analytic::delay (library units), worst over the
#	sensitising vectors of the arc, one row per load repeated over the
#	slews.

proc ::docap::analytic::ViewTiming {kit cell out t arcs method n} {
    set ts [dict get $kit time_scale]
    set cs [dict get $kit cap_scale]
    set arc ""
    foreach a $arcs {
        if {[dict get $a pin] eq $out && [dict get $a related_pin] eq [dict get $t related_pin]
            && [dict get $a timing_type] eq [dict get $t timing_type]
            && [dict get $a timing_sense] eq [dict get $t timing_sense]} {
            set arc $a; break
        }
    }
    if {$arc eq ""} {
        return -code error "docap::analytic::view: no arc [dict get $t related_pin]->$out [dict get $t timing_type] [dict get $t timing_sense] in $cell"
    }
    set extra [expr {$n ne "" ? [list -n $n] : {}}]
    set slew [expr {[lindex [dict get $t index_1] 0] * $ts}]
    set tabs {cell_rise cell_fall rise_transition fall_transition}
    set row [dict create]
    foreach ld [dict get $t index_2] {
        set worst [dict create]
        for {set v 0} {$v < [llength [dict get $arc vectors]]} {incr v} {
            set d [delay $kit $cell $arc $slew [expr {$ld * $cs}] $method -vector $v {*}$extra]
            foreach tab $tabs {
                set x [expr {[dict get $d $tab] / $ts}]
                if {![dict exists $worst $tab] || $x > [dict get $worst $tab]} { dict set worst $tab $x }
            }
        }
        foreach tab $tabs { dict lappend row $tab [dict get $worst $tab] }
    }
    set tables [dict create]
    foreach tab $tabs {
        set rows {}
        foreach s [dict get $t index_1] { lappend rows [dict get $row $tab] }
        dict set tables $tab $rows
    }
    dict set t tables $tables
    dict unset t vectors
    dict set t source $method
    return $t
}
