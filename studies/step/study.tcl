# study.tcl --
#
#	The maximum time step of delay points: the ramp's step alone
#	(docap::measure::tstep) against the output-based step
#	(docap::measure::tmaxout), each against a converged reference (a
#	0.1 ps step at reltol 1e-5), on one arc of each of ten cells (Magic
#	netlist, tt, the kit's grids, the arc's first sensitising vector,
#	both input edges: 980 points). Each variant runs in its own cache;
#	the time points of every run are counted from an echo added to the
#	decks (DOCAPL), so that the cost is read without the CPU timer's
#	noise.
#
#	tclsh studies/step/study.tcl VARIANT ?DIR?   (VARIANT ramp, out, ref;
#	DIR holds the caches and res-VARIANT.tcl, default out/study_step)
#	tclsh studies/step/compare.tcl ?DIR?          (the table of study.md)

set here [file dirname [file normalize [info script]]]
lappend auto_path [file join [file dirname [file dirname $here]] lib]
package require docap
set variant [lindex $argv 0]
set dir [file normalize [expr {[llength $argv] > 1 ? [lindex $argv 1] : [file join $docap::home out study_step]}]]
file mkdir $dir
set ::env(DOCAP_QUIET) 1
set cells {nand2_1 nor3_4 xnor2_1 clkinv_8 fa_1 a2bb2o_1 buf_1 inv_4 o311ai_2 mux2i_1}
set k [docap::kit -netlist magic]
switch -- $variant {
    ramp { set docap::measure::tmaxout 0 }
    out { }
    ref {
        set docap::measure::tmaxout 0
        proc ::docap::measure::tstep {dur} { return 0.1e-12 }
        set docap::measure::options ".options reltol=1e-5"
    }
    default { return -code error "study.tcl: unknown variant \"$variant\" (ramp, out or ref)" }
}
# each point echoes the number of time points of its last run
rename ::docap::measure::Aborted ::docap::measure::Aborted0
proc ::docap::measure::Aborted {stop names} {
    return [list "let dcp_nn = length(time)" "echo \"DOCAPL \$&dcp_nn\"" {*}[::docap::measure::Aborted0 $stop $names]]
}
set docap::ngspice::cachedir [file join $dir cache-$variant]
set jobs {}
foreach c $cells {
    set cell [docap::kit::fullname $k $c]
    set a [lindex [docap::arcs::arcs $k $cell] 0]
    dict set a vectors [lrange [dict get $a vectors] 0 0]
    dict set a edges [lrange [dict get $a edges] 0 0]
    set g [docap::kit::grid $k $cell [dict get $a pin] [dict get $a related_pin]]
    lappend jobs [dict create cell $cell arc $a slews [dict get $g slews] loads [dict get $g loads]]
}
lassign [docap::measure::TablePoints $k $jobs 1] points meta
set vals [docap::measure::runpoints $k $points study]
# time points per point, from the decks' logs
set steps [dict create]
foreach d [glob -nocomplain -directory $docap::ngspice::cachedir */*/] {
    if {![file exists [file join $d ngspice.log]]} continue
    set n ""
    foreach line [split [docap::ngspice::Read [file join $d ngspice.log]] \n] {
        if {[regexp {^DOCAPL (\S+)} $line -> n]} continue
        if {[regexp {^DOCAP (p\d+) } $line -> id] && $n ne ""} {
            dict lappend steps [file tail $d] $n; set n ""
        }
    }
}
set total 0
dict for {d l} $steps { foreach n $l { incr total [expr {int($n)}] } }
set fh [open [file join $dir res-$variant.tcl] w]
puts $fh [list set steps $total]
puts $fh [list set cpu [dict get $docap::ngspice::usage cpu]]
puts $fh [list set points $points]
puts $fh [list set vals $vals]
close $fh
puts "$variant: [llength $points] points, $total time points, CPU [format %.1f [dict get $docap::ngspice::usage cpu]] s"
