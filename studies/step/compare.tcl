# compare.tcl --
#
#	The table of study.md from the results of study.tcl: per variant,
#	the time points and the median, 95th percentile and worst error of
#	delay, transition and energy against the reference. Delay and
#	transition errors are relative (%); an energy error is the larger
#	of 1 % and 0.1 fJ (Vdd 1.8 V) taken as 1: a value above 1 misses both.
#
#	tclsh studies/step/compare.tcl ?DIR?

set here [file dirname [file normalize [info script]]]
set dir [file normalize [expr {[llength $argv] ? [lindex $argv 0] : [file join [file dirname [file dirname $here]] out study_step]}]]
proc res {dir v} {
    set f [file join $dir res-$v.tcl]
    if {![file exists $f]} { return -code error "compare.tcl: no results of variant $v ($f): run study.tcl $v" }
    namespace eval ::r$v [list source $f]
    return ::r$v
}
set ref [res $dir ref]
puts "| variant | time points | delay median / p95 / worst (%) | transition median / p95 / worst (%) | energy median / p95 / worst (1 = 1 % or 0.1 fJ) | worst point (transition) |"
puts "|---|---:|---|---|---|---|"
foreach v {ref ramp out} {
    set ns [res $dir $v]
    set errs {d {} s {} e {}}
    set worst {}; set wv 0
    foreach pt [set ${ref}::points] {
        set id [dict get $pt id]
        lassign [dict get [set ${ref}::vals] $id] d0 s0 e0
        lassign [dict get [set ${ns}::vals] $id] d1 s1 e1
        dict lappend errs d [expr {100.0 * abs($d1 - $d0) / abs($d0)}]
        set es [expr {100.0 * abs($s1 - $s0) / abs($s0)}]
        dict lappend errs s $es
        if {$es > $wv} { set wv $es; set worst "[regsub {^sky130_fd_sc_hd__} [dict get $pt cell] {}] [dict get $pt pin] [dict get $pt dir], slew [dict get $pt slew], load [dict get $pt load]" }
        # charge (C) to energy at 1.8 V: 1 % of it or 0.1 fJ
        dict lappend errs e [expr {abs($e1 - $e0) * 1.8 / max(0.01 * abs($e0) * 1.8, 0.1e-15)}]
    }
    set line "| $v | [set ${ns}::steps] |"
    foreach q {d s e} {
        set l [lsort -real [dict get $errs $q]]
        set n [llength $l]
        append line " [format %.3f [lindex $l [expr {$n / 2}]]] / [format %.3f [lindex $l [expr {int(0.95 * $n)}]]] / [format %.3f [lindex $l end]] |"
    }
    puts "$line $worst |"
}
