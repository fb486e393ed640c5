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
#	Test files run as separate processes, -files N at a time (default:
#	the cores this process may run on, `nproc`), each with a temporary
#	folder of its own (out/testtmp/NAME) and the shared cache (its runs
#	are keyed by content and written atomically); each file's output is
#	printed whole when it ends, so that files do not interleave.
#
#	tclsh tests/all.tcl ?-files N? ?-file PATTERN? ?-verbose LEVEL?
#	(tcltest options)

package require tcltest 2.5
namespace import tcltest::*
# -files: how many test files run at once (not a tcltest option)
set nfiles ""
if {[set i [lsearch -exact $argv -files]] >= 0} {
    set nfiles [lindex $argv [expr {$i + 1}]]
    set argv [lreplace $argv $i [expr {$i + 1}]]
    if {![string is integer -strict $nfiles] || $nfiles < 1} {
        puts stderr "all.tcl: -files must be an integer >= 1, got \"$nfiles\""
        exit 2
    }
}
if {$nfiles eq "" && [catch {exec nproc} nfiles]} { set nfiles 1 }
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
set queue {}
foreach f [lsort [glob -directory [testsDirectory] [expr {[info exists ::pat] ? $::pat : "*.test"}]]] {
    if {[string match [configure -file] [file tail $f]]} { lappend queue $f }
}
set ntotal [llength $queue]
set ndone 0
set active 0
set tmproot [file join $::docap::home out testtmp]

# Finish --
#
#	A test file's process has ended: its output printed whole, its
#	counts and its passed, failed and skipped tests taken.
#
# Arguments:
#	f	the test file
#	out	its whole output
#	t0	when it started (s)

proc Finish {f out t0} {
    global passed failed skipped failedfiles skips ran showpass ndone ntotal
    incr ndone
    puts "== [file tail $f] ($ndone of $ntotal files)"
    foreach line [split [string trimright $out \n] \n] {
        if {[regexp {^\+\+\+\+ (\S+) PASSED} $line -> name]} {
            dict set ran $name 1
            if {!$showpass} continue
        } elseif {[regexp {^\+\+\+\+ (\S+) SKIPPED: (.*)$} $line -> name why]} {
            lappend skips [list [file tail $f] $name $why]
        } elseif {[regexp {^==== (\S+) FAILED} $line -> name]} {
            dict set ran $name 1
        }
        puts $line
    }
    if {[regexp -line {Total\s+(\d+)\s+Passed\s+(\d+)\s+Skipped\s+(\d+)\s+Failed\s+(\d+)} $out -> tot p s fl]} {
        incr passed $p; incr skipped $s; incr failed $fl
        if {$fl} { lappend failedfiles [file tail $f] }
    } else {
        # a file that died before its summary counts as a failure
        incr failed
        lappend failedfiles "[file tail $f] (no summary)"
    }
    puts "== [file tail $f]: [expr {[clock seconds]-$t0}] s"
    flush stdout
}

# Read --
#
#	Output of a test file's process; at its end, Finish.

proc Read {chan f t0 tmp} {
    global buf active
    append buf($f) [read $chan]
    if {![eof $chan]} return
    fconfigure $chan -blocking 1
    catch {close $chan}
    Finish $f $buf($f) $t0
    unset buf($f)
    # its temporary folder, when the file left nothing in it
    if {$tmp ne ""} { catch {file delete $tmp} }
    incr active -1
}

while {[llength $queue] || $active} {
    while {[llength $queue] && $active < $nfiles} {
        set f [lindex $queue 0]
        set queue [lrange $queue 1 end]
        # a temporary folder of its own unless one is given
        set args $childargv
        set tmp ""
        if {[lsearch -exact $args -tmpdir] < 0} {
            set tmp [file join $tmproot [file rootname [file tail $f]]]
            file delete -force $tmp
            file mkdir $tmp
            lappend args -tmpdir $tmp
        }
        set buf($f) ""
        set chan [open |[list [info nameofexecutable] $f {*}$args 2>@1] r]
        fconfigure $chan -blocking 0 -translation auto
        fileevent $chan readable [list Read $chan $f [clock seconds] $tmp]
        incr active
    }
    vwait active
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
