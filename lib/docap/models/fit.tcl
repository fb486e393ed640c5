# fit.tcl --
#
#	Least-squares fits: a generic linear least-squares solver and the fit
#	of the constant n of the idsat delay form of Ryeo (eq. 3),
#	tpd = CL*Vdd/n * (1/Idsatn + 1/Idsatp), against delays from our own
#	ngspice runs.

package require math::linearalgebra

namespace eval ::docap::fit {
    namespace export linear n
}

# docap::fit::linear --
#
#	Linear least squares: the x minimising |A x - b|^2 (by SVD, tcllib
#	math::linearalgebra).
#
# Arguments:
#	A	matrix as a list of rows (m rows of k numbers, m >= k)
#	b	list of m numbers
#
# Results:
#	dict: x (list of k coefficients), residuals (b - A x, one per row),
#	rms (root mean square of the residuals).

proc ::docap::fit::linear {A b} {
    set m [llength $A]
    if {$m == 0} {
        return -code error "docap::fit::linear: empty matrix"
    }
    if {[llength $b] != $m} {
        return -code error "docap::fit::linear: matrix has $m rows but b has [llength $b] values"
    }
    set k [llength [lindex $A 0]]
    if {$k == 0 || $m < $k} {
        return -code error "docap::fit::linear: $m rows for $k unknowns, need at least as many rows as unknowns"
    }
    set i 0
    foreach row $A {
        if {[llength $row] != $k} {
            return -code error "docap::fit::linear: row $i \"$row\" has [llength $row] values, expected $k"
        }
        foreach v $row {
            if {![string is double -strict $v]} {
                return -code error "docap::fit::linear: row $i has a non-number \"$v\""
            }
        }
        incr i
    }
    foreach v $b {
        if {![string is double -strict $v]} {
            return -code error "docap::fit::linear: b has a non-number \"$v\""
        }
    }
    if {$k == 1} {
        # closed form, exact and without SVD round-off
        set num 0.0; set den 0.0
        foreach row $A y $b {
            set a [lindex $row 0]
            set num [expr {$num + $a*$y}]
            set den [expr {$den + $a*$a}]
        }
        if {$den == 0.0} {
            return -code error "docap::fit::linear: the single column is all zero"
        }
        set x [list [expr {$num / $den}]]
    } else {
        set x [::math::linearalgebra::leastSquaresSVD $A $b]
    }
    set res {}
    set ss 0.0
    foreach row $A y $b {
        set p 0.0
        foreach a $row c $x { set p [expr {$p + $a*$c}] }
        set r [expr {$y - $p}]
        lappend res $r
        set ss [expr {$ss + $r*$r}]
    }
    return [dict create x $x residuals $res rms [expr {sqrt($ss / $m)}]]
}

# docap::fit::n --
#
#	Fit n of tpd = CL*Vdd/n * (1/Idsatn + 1/Idsatp) in the least-squares
#	sense on tpd: with a_i = CL*Vdd*(1/Idsatn + 1/Idsatp), tpd_i = a_i*k,
#	k = 1/n, k = sum(a*tpd)/sum(a^2).
#
# Arguments:
#	points	list of {CL Vdd Idsatn Idsatp tpd_spice} in SI units (F, V,
#		A, A, s), tpd_spice from our own ngspice runs
#
# Results:
#	dict: n, residual_rms (s), rel_rms (rms of residual/tpd_spice),
#	residuals (s, one per point).

proc ::docap::fit::n {points} {
    if {[llength $points] == 0} {
        return -code error "docap::fit::n: no points"
    }
    set A {}; set b {}
    set i 0
    foreach p $points {
        if {[llength $p] != 5} {
            return -code error "docap::fit::n: point $i \"$p\" must be {CL Vdd Idsatn Idsatp tpd}"
        }
        lassign $p cl vdd in ip t
        foreach {name v} [list CL $cl Vdd $vdd Idsatn $in Idsatp $ip tpd $t] {
            if {![string is double -strict $v] || $v <= 0} {
                return -code error "docap::fit::n: point $i has $name \"$v\", must be a positive number"
            }
        }
        lappend A [list [expr {$cl * $vdd * (1.0/$in + 1.0/$ip)}]]
        lappend b $t
        incr i
    }
    set f [linear $A $b]
    set k [lindex [dict get $f x] 0]
    if {$k <= 0} {
        return -code error "docap::fit::n: fitted 1/n = $k is not positive"
    }
    set rel 0.0
    foreach r [dict get $f residuals] t $b {
        set rel [expr {$rel + ($r/$t)*($r/$t)}]
    }
    return [dict create n [expr {1.0 / $k}] residual_rms [dict get $f rms] \
        rel_rms [expr {sqrt($rel / [llength $b])}] residuals [dict get $f residuals]]
}
