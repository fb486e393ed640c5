# rc.test --
#
#	The default netlist: docap::kit's -netlist is magic_rc (Magic's
#	extraction with capacitance and wiring resistance, the netlist that
#	meets gate (a) on the most cells: reports/fidelity.md). nor3_4's
#	extraction checked by value against a committed fixture, its tables
#	against the kit's at tt, and the deliberate test bugs that take the
#	wiring resistance away (the default back to the C-only netlist; the
#	extraction without extresist), each of which the kit comparison
#	must catch on nor3_4.

source [file join [file dirname [file normalize [info script]]] common.tcl]
source [file join $::repo tests planted.tcl]

testConstraint magic [expr {[auto_execok magic] ne "" && [auto_execok ngspice] ne ""
    && [file exists /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/mag]}]

test rc-1.0 {docap::kit with no -netlist opens the magic_rc netlist; an unknown netlist is an error naming it} -body {
    list [dict get [docap::kit -corner tt] netlist] [catch {docap::kit -netlist nokit} e] $e
} -result {magic_rc 1 {docap::kit: unknown netlist "nokit", must be spice, magic or magic_rc}}

# the element lines of a SPICE file: devices, resistors, capacitors, each
# as its kind and the words after its name (Magic numbers the
# capacitors in an order that varies between runs), sorted
proc rc_elements {path} {
    set f [open $path]; set t [read $f]; close $f
    lsort [lmap l [regexp -all -inline -line {^[XRC]\S* .*$} $t] {
        set w [regexp -all -inline {\S+} $l]
        linsert [lrange $w 1 end] 0 [string index $l 0]
    }]
}

test rc-1.1 {nor3_4's default netlist equals the committed extraction element by element (tests/cases/rc_nor3_4.spice: 24 transistors with sa/sb/sd, 166 resistors of extresist, 43 capacitors of the C-only extraction)} -constraints magic -body {
    set k [docap::kit -corner tt]
    set p [dict get [docap::netlist::get $k [docap::kit::fullname $k nor3_4]] file]
    set ours [rc_elements $p]
    set fix [rc_elements [file join $::repo tests cases rc_nor3_4.spice]]
    set n [dict create X 0 R 0 C 0]
    foreach e $fix { dict incr n [string index [lindex $e 0] 0] }
    list [expr {$ours eq $fix}] [dict get $n X] [dict get $n R] [dict get $n C] \
        [llength [lsearch -all -regexp [concat {*}$fix] {^sa=}]]
} -result {1 24 166 43 24}

# nor3_4 on the default netlist at tt against the kit's tables at 9 of
# the kit's grid points a table (docap::kit::sample): the class medians
# of |error| (cap, delay, slew) and the largest of them, every value
# written (docap::liberty::write, no gate), compared by
# docap::compare::collect. Run by the product and by the patched copies.
set ::nor34 {
    set k [docap::kit -corner tt]
    set c [docap::kit::fullname $k nor3_4]
    set data [docap::characterise::each $k [list $c] sample]
    if {[dict size [dict get $data failed]]} { error "nor3_4: [dict get $data failed]" }
    set dir [file join [expr {[info exists ::env(TMPDIR)] && $::env(TMPDIR) ne "" ? $::env(TMPDIR) : "/tmp"}] docap-rc-[pid]]
    file mkdir $dir
    set p [file join $dir nor3_4.lib]
    docap::liberty::write $k spice [dict get $data data] $p {}
    set by [dict create cap {} delay {} slew {}]
    foreach x [dict get [docap::compare::collect [dict get $k liberty] $p] entries] {
        set cl [dict get $::docap::compare::classes [lindex $x 0]]
        if {[dict exists $by $cl]} { dict lappend by $cl [expr {abs([lindex $x 4])}] }
    }
    file delete -force $dir
    set m [dict map {cl l} $by { docap::compare::Median [lsort -real $l] }]
    list [dict get $k netlist] $m [tcl::mathfunc::max {*}[dict values $m]]
}

test rc-2.1 {nor3_4 on the default netlist at tt: cap, delay and slew medians against the kit within gate (a)'s 10 % (Magic bound)} -constraints magic -body {
    lassign [eval $::nor34] nl m worst
    puts "  nor3_4 ($nl): [dict map {c v} $m {format %.2f%% [expr {100*$v}]}]"
    list $nl [expr {$worst <= [docap::qualify::bound magic_rc]}]
} -result {magic_rc 1}

test rc-2.2 {deliberate test bug rc_default_dropped.patch (the default netlist is magic, C only): nor3_4 misses gate (a)'s 10 % against the kit, so rc-2.1 fails on it; rc-1.0 fails too} -constraints magic -body {
    lassign [planted_run rc_default_dropped.patch "list \[dict get \[docap::kit -corner tt\] netlist\] \[eval [list $::nor34]\]"] def r
    lassign $r nl m worst
    puts "  planted: nor3_4 ($nl): [dict map {c v} $m {format %.2f%% [expr {100*$v}]}]"
    list $def $nl [expr {$worst <= [docap::qualify::bound magic_rc]}]
} -result {magic magic 0}

test rc-2.3 {deliberate test bug rc_extresist_dropped.patch (the magic_rc extraction runs no extresist): nor3_4 misses gate (a)'s 10 % against the kit, so rc-2.1 fails on it} -constraints magic -body {
    lassign [planted_run rc_extresist_dropped.patch $::nor34] nl m worst
    puts "  planted: nor3_4 ($nl, no extresist): [dict map {c v} $m {format %.2f%% [expr {100*$v}]}]"
    list $nl [expr {$worst <= [docap::qualify::bound magic_rc]}]
} -result {magic_rc 0}

planted_cleanup
cleanupTests
