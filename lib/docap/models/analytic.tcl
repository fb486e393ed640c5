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
        halfswing halfswing_ro ro_criteria paper_example paper_csum stages nodecap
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
    return [dict create t [RoTime $C $beta $ro $D $x] v1 [expr {$VT + $x}] D $D]
}

# docap::analytic::RoTime --
#
#	Time for the node of eq. (13) to rise from VT to VT + x (x below its
#	final value): the real form of eq. (15) given D.

proc ::docap::analytic::RoTime {C beta ro D x} {
    set sD [expr {sqrt($D)}]
    return [expr {2.0*$C*$ro/$sD * ([Atanh [expr {(1.0 + 2.0*$ro*$beta*$x)/$sD}]] - [Atanh [expr {1.0/$sD}]])}]
}

# docap::analytic::ro_criteria --
#
#	The half-swing time of the r_o variant (eq. 13, v(0) = VT) by three
#	criteria, each a different reading of "the output current reaches
#	half" (the paper states 1.4 ns for its example and does not say which):
#	  output	the transistor current counted with the leak through
#			r_o, beta*(v-VT)^2 + v/ro, reaches I/2: eqs. (15)-(16)
#			as coded in halfswing_ro
#	  sqlaw_final	the square-law current beta*(v-VT)^2 reaches half of
#			its final value (the node's steady state, where
#			beta*x^2 + (VT+x)/ro = I)
#	  sqlaw_I	the square-law current reaches I/2
#
# Arguments:
#	C I beta VT ro	as in halfswing_ro, SI units
#
# Results:
#	dict: output, sqlaw_final, sqlaw_I (s each), xinf (the final v - VT).

proc ::docap::analytic::ro_criteria {C I beta VT ro} {
    set r [halfswing_ro $C $I $beta $VT $ro]
    set D [dict get $r D]
    # final: beta x^2 + x/ro + VT/ro - I = 0
    set xinf [expr {(-1.0/$ro + sqrt(1.0/($ro*$ro) - 4.0*$beta*($VT/$ro - $I))) / (2.0*$beta)}]
    set xf [expr {$xinf / sqrt(2.0)}]
    set xi [expr {sqrt($I / (2.0*$beta))}]
    if {$xi >= $xinf} {
        return -code error "docap::analytic::ro_criteria: the square-law current never reaches I/2 (final [expr {$beta*$xinf*$xinf}] A, I = $I A)"
    }
    return [dict create output [dict get $r t] sqlaw_final [RoTime $C $beta $ro $D $xf] \
        sqlaw_I [RoTime $C $beta $ro $D $xi] xinf $xinf]
}

# docap::analytic::paper_example --
#
#	The worked example of Kurnaz et al. section 3 with the paper's own
#	inputs (C = 274.223 fF, beta = 737.389 uA/V^2, I = 50 uA, VT = 0.714
#	V, ro = 100 kohm), through halfswing and halfswing_ro.
#
# Results:
#	dict: tplh (eq. 12, s; paper 1.26 ns), tplh_ro (eqs. 15-16, s; paper
#	1.4 ns), v1_ro, const (arctanh(1/sqrt 2)), ro_criteria (see
#	ro_criteria: 1.141, 1.341 and 1.615 ns, which bracket the paper's 1.4).

proc ::docap::analytic::paper_example {} {
    set C 274.223e-15; set beta 737.389e-6; set I 50e-6; set VT 0.714; set ro 100e3
    set r [halfswing_ro $C $I $beta $VT $ro]
    return [dict create tplh [halfswing $C $I $beta] tplh_ro [dict get $r t] \
        v1_ro [dict get $r v1] const [Atanh [expr {1.0/sqrt(2.0)}]] \
        ro_criteria [ro_criteria $C $I $beta $VT $ro]]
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
