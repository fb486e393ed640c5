# all.tcl --
#
#	Run every tests/*.test in its own interpreter and print the closing
#	line "N passed, N failed". Exits non-zero on any failure (tcltest's
#	runAllTests does not by default).
#
#	tclsh tests/all.tcl ?-file PATTERN? ?-verbose LEVEL? (tcltest options)

package require tcltest 2.5
namespace import tcltest::*
configure -testdir [file dirname [file normalize [info script]]] {*}$argv
set passed 0; set failed 0; set skipped 0
set failedfiles {}
foreach f [lsort [glob -directory [testsDirectory] [expr {[info exists ::pat] ? $::pat : "*.test"}]]] {
    if {![string match [configure -file] [file tail $f]]} continue
    puts "== [file tail $f]"
    set t0 [clock seconds]
    set chan [open |[list [info nameofexecutable] $f {*}$argv 2>@1] r]
    set out ""
    while {[gets $chan line] >= 0} { puts $line; append out $line\n }
    set rc [catch {close $chan} err]
    if {[regexp -line {Total\s+(\d+)\s+Passed\s+(\d+)\s+Skipped\s+(\d+)\s+Failed\s+(\d+)} $out -> tot p s fl]} {
        incr passed $p; incr skipped $s; incr failed $fl
        if {$fl} { lappend failedfiles [file tail $f] }
    } else {
        # a file that died before its summary counts as a failure
        incr failed
        lappend failedfiles "[file tail $f] (no summary)"
    }
    puts "== [file tail $f]: [expr {[clock seconds]-$t0}] s"
}
if {[llength $failedfiles]} { puts "failed files: [join $failedfiles {, }]" }
puts "$passed passed, $failed failed, $skipped skipped"
exit [expr {$failed > 0 || $passed == 0}]
