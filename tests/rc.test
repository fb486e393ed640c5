# rc.test --
#
#	The default netlist: docap::kit's -netlist is magic_rc (Magic's
#	extraction with capacitance and wiring resistance, the netlist that
#	meets gate (a) on the most cells: reports/fidelity.md). nor3_4's
#	extraction checked by value against a committed fixture, its tables
#	against the kit's at tt, and the deliberate test bugs that take the
#	wiring resistance away (the default back to the C-only netlist; the
#	extraction without extresist), each of which the kit comparison
#	must catch on nor3_4. mux2i_4, whose nets inside the cell (the
#	select's inverted copy to eight gates, the stacks' middle nodes)
#	carry wiring resistance only since extresist runs on the whole cell
#	(reports/fidelity.md, section 11): its netlist's resistors and
#	capacitors, its tables against the kit's, and the deliberate test
#	bugs that leave those nets without resistance, which docap's check
#	of the extraction must refuse and, unchecked, the kit comparison
#	must catch.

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

test rc-1.1 {nor3_4's default netlist equals the committed extraction element by element (tests/cases/rc_nor3_4.spice: 24 transistors with sa/sb/sd, 192 resistors of extresist, 43 capacitors of the C-only extraction, an end on a net inside the cell on its heaviest piece)} -constraints magic -body {
    set k [docap::kit -corner tt]
    set p [dict get [docap::netlist::get $k [docap::kit::fullname $k nor3_4]] file]
    set ours [rc_elements $p]
    set fix [rc_elements [file join $::repo tests cases rc_nor3_4.spice]]
    set n [dict create X 0 R 0 C 0]
    foreach e $fix { dict incr n [string index [lindex $e 0] 0] }
    list [expr {$ours eq $fix}] [dict get $n X] [dict get $n R] [dict get $n C] \
        [llength [lsearch -all -regexp [concat {*}$fix] {^sa=}]]
} -result {1 24 192 43 24}

# a cell on the default netlist at tt against the kit's tables at 9 of
# the kit's grid points a table (docap::kit::sample): the class medians
# of |error| (cap, delay, slew) and the largest of them, every value
# written (docap::liberty::write, no gate), compared by
# docap::compare::collect. Run by the product and by the patched copies
# (a script: the patched copies run it in a child tclsh).
proc rc_kitscript {cell} {
    string map [list @CELL@ $cell] $::rc_kitscript
}
set ::rc_kitscript {
    set k [docap::kit -corner tt]
    set c [docap::kit::fullname $k @CELL@]
    set data [docap::characterise::each $k [list $c] sample]
    if {[dict size [dict get $data failed]]} { error "@CELL@: [dict get $data failed]" }
    set dir [file join [expr {[info exists ::env(TMPDIR)] && $::env(TMPDIR) ne "" ? $::env(TMPDIR) : "/tmp"}] docap-rc-[pid]]
    file mkdir $dir
    set p [file join $dir @CELL@.lib]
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
set ::nor34 [rc_kitscript nor3_4]
set ::mux24 [rc_kitscript mux2i_4]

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

test rc-2.3 {deliberate test bug rc_extresist_dropped.patch (the magic_rc extraction runs no extresist): the extraction of nor3_4 is refused, its transistors' terminals on no resistor} -constraints magic -body {
    list [catch {planted_run rc_extresist_dropped.patch $::nor34} e] \
        [regexp {RC extraction of sky130_fd_sc_hd__nor3_4 \(.*\): the drain of transistor X\d+ \(net \S+\) is on no resistor: extresist did not extract that net} $e]
} -result {1 1}

test rc-2.4 {deliberate test bug rc_extresist_dropped_unchecked.patch (no extresist, and docap::magic::CheckRc checks nothing): nor3_4 misses gate (a)'s 10 % against the kit, so rc-2.1 fails on it} -constraints magic -body {
    lassign [planted_run rc_extresist_dropped_unchecked.patch $::nor34] nl m worst
    puts "  planted: nor3_4 ($nl, no extresist): [dict map {c v} $m {format %.2f%% [expr {100*$v}]}]"
    list $nl [expr {$worst <= [docap::qualify::bound magic_rc]}]
} -result {magic_rc 0}

# mux2i_4's nets inside the cell, as the C-only extraction names them
set ::mux24inner {a_109_297# a_109_47# a_1191_21# a_445_297# a_445_47#}

test rc-3.1 {mux2i_4's default netlist: each of its five nets inside the cell is a network of resistors (ext2spice drops the "#"); every net's capacitance is the C-only extraction's, to 1e-9 relative} -constraints magic -body {
    set k [docap::kit -corner tt]
    set c [docap::kit::fullname $k mux2i_4]
    set nl [docap::netlist::get $k $c]
    set co [docap::netlist::get [docap::kit -corner tt -netlist magic] $c]
    set nres {}
    foreach n $::mux24inner {
        set stem [string trimright $n #]
        lappend nres [regexp -all -line "^R\\S+ ${stem}\\.\\S+ ${stem}\\.\\S+ " [dict get $nl text]]
    }
    # the total capacitance on each net (pieces summed under the net's
    # name without "#")
    set tot {}
    foreach which [list $nl $co] {
        set d [dict create]
        foreach l [regexp -all -inline -line {^C\S* .*$} [dict get $which text]] {
            lassign [regexp -all -inline {\S+} $l] - a b v
            foreach x [list $a $b] {
                set x [string trimright [lindex [split $x .] 0] #]
                dict set d $x [expr {([dict exists $d $x] ? [dict get $d $x] : 0.0) + [docap::netlist::Value $v]}]
            }
        }
        lappend tot $d
    }
    lassign $tot rc conly
    set bad {}
    dict for {x v} $conly {
        if {![dict exists $rc $x] || abs([dict get $rc $x] - $v) > 1e-9 * $v} { lappend bad $x }
    }
    list [lmap x $nres {expr {$x >= 4}}] [dict size $conly] $bad
} -result {{1 1 1 1 1} 13 {}}

test rc-3.2 {mux2i_4 on the default netlist at tt: cap, delay and slew medians against the kit within gate (a)'s 10 % (Magic bound)} -constraints magic -body {
    lassign [eval $::mux24] nl m worst
    puts "  mux2i_4 ($nl): [dict map {c v} $m {format %.2f%% [expr {100*$v}]}]"
    list $nl [expr {$worst <= [docap::qualify::bound magic_rc]}]
} -result {magic_rc 1}

test rc-3.3 {deliberate test bug rc_inner_dropped.patch (extresist runs on no cell: only the port nets get resistors): the extraction of mux2i_4 is refused, naming a net inside the cell} -constraints magic -body {
    list [catch {planted_run rc_inner_dropped.patch $::mux24} e] \
        [regexp {RC extraction of sky130_fd_sc_hd__mux2i_4 \(.*\): the \S+ of transistor X\d+ \(net (a_\d+_\d+#)\) is on no resistor} $e -> n] \
        [expr {[info exists n] && $n in $::mux24inner}]
} -result {1 1 1}

test rc-3.4 {deliberate test bug rc_inner_dropped_unchecked.patch (extresist on no cell, and docap::magic::CheckRc checks nothing): mux2i_4 misses gate (a)'s 10 % against the kit, so rc-3.2 fails on it} -constraints magic -body {
    lassign [planted_run rc_inner_dropped_unchecked.patch $::mux24] nl m worst
    puts "  planted: mux2i_4 ($nl, nets inside the cell without resistance): [dict map {c v} $m {format %.2f%% [expr {100*$v}]}]"
    list $nl [expr {$worst <= [docap::qualify::bound magic_rc]}]
} -result {magic_rc 0}

planted_cleanup
cleanupTests
