# all.tcl --
#
#	Run every tests/*.test in its own interpreter and print the closing
#	line "N passed, N failed". Exits non-zero on any failure (tcltest's
#	runAllTests does not by default).
#
#	A skipped test is a failure unless GAPS.md lists it as a row with id
#	skip:<test name> (a test that cannot run here is an unmet figure, not
#	a silent pass); a listed test that ran is a failure too (the list
#	must stay true). Tests left out by -match or -skip are not skips.
#
#	tclsh tests/all.tcl ?-file PATTERN? ?-verbose LEVEL? (tcltest options)

package require tcltest 2.5
namespace import tcltest::*
configure -testdir [file dirname [file normalize [info script]]] {*}$argv
# the list of unmet figures, read with docap's own reader
namespace eval ::docap { variable home [file dirname [testsDirectory]] }
source [file join $::docap::home lib docap checks gaps.tcl]
# the children report each skip and pass by name; pass lines are shown
# only when asked for
set asked [configure -verbose]
set showpass [expr {[lsearch -regexp $asked {^(p|pass)$}] >= 0}]
set childargv {}
foreach {k v} $argv {
    if {$k ne "-verbose"} { lappend childargv $k $v }
}
lappend childargv -verbose [lsort -unique [concat $asked pass skip]]
set passed 0; set failed 0; set skipped 0
set failedfiles {}
set skips {}; set ran [dict create]
foreach f [lsort [glob -directory [testsDirectory] [expr {[info exists ::pat] ? $::pat : "*.test"}]]] {
    if {![string match [configure -file] [file tail $f]]} continue
    puts "== [file tail $f]"
    set t0 [clock seconds]
    set chan [open |[list [info nameofexecutable] $f {*}$childargv 2>@1] r]
    set out ""
    while {[gets $chan line] >= 0} {
        if {[regexp {^\+\+\+\+ (\S+) PASSED} $line -> name]} {
            dict set ran $name 1
            if {!$showpass} continue
        } elseif {[regexp {^\+\+\+\+ (\S+) SKIPPED: (.*)$} $line -> name why]} {
            lappend skips [list [file tail $f] $name $why]
        } elseif {[regexp {^==== (\S+) FAILED} $line -> name]} {
            dict set ran $name 1
        }
        puts $line; append out $line\n
    }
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
# skips against the list, both ways
foreach s $skips {
    lassign $s file name why
    if {[catch {docap::gaps::judge skip:$name 0 "skipped: $why"} err]} {
        puts "SKIPPED and not in GAPS.md: $name ($file, constraint $why): $err"
        incr failed
        lappend failedfiles "$file (skipped $name)"
    }
}
dict for {id row} [docap::gaps::rows] {
    if {[regexp {^skip:(.+)$} $id -> name] && [dict exists $ran $name]} {
        puts "GAPS.md lists $name as skipped, but it ran: remove its row"
        incr failed
        lappend failedfiles "GAPS.md (skip:$name ran)"
    }
}
if {[llength $failedfiles]} { puts "failed files: [join $failedfiles {, }]" }
puts "$passed passed, $failed failed, $skipped skipped"
exit [expr {$failed > 0 || $passed == 0}]
