# kitpath.test --
#
#	docap::path::kitpaths: a design's end arrivals under one Liberty
#	against another (docap's against the kit's), judged by gate (c)'s
#	bound (docap::qualify::paths). On tests/cases/kitpath_two (two ends,
#	lumped wires, so every arrival scales exactly with the cells'
#	delays) with the committed sample Liberty as the reference and
#	copies of it whose cell_rise and cell_fall tables are scaled; on
#	tests/cases/gcd_path (the flow's gcd, five ends) under the kit's own
#	Liberty against the values the fixture states; and on inputs that
#	are missing or broken.

source [file join [file dirname [file normalize [info script]]] common.tcl]

testConstraint sta [expr {[auto_execok sta] ne ""}]
set ::tmp [file join [expr {[info exists ::env(TMPDIR)] && $::env(TMPDIR) ne "" ? $::env(TMPDIR) : "/tmp"}] docap-kitpath-[pid]]
file mkdir $::tmp

set ::two [dict create top kitpath_two \
    verilog [file join $::repo tests cases kitpath_two.v] \
    spef [file join $::repo tests cases kitpath_two.spef] \
    sdc [file join $::repo tests cases kitpath_two.sdc]]
set ::sample [file join $::repo samples docap_sky130_fd_sc_hd__tt_025C_1v80_spice_magic_sample.lib]

# a copy of a Liberty file with the values of the cell_rise and
# cell_fall tables of the named cells (all: every cell) times f
proc scaled {lib f cells name} {
    set in [open $lib]; set text [read $in]; close $in
    set out {}
    set cell ""; set depth 0; set inside 0
    foreach line [split $text \n] {
        if {[regexp {^\s*cell\s*\(\s*"?([^")]+)"?\s*\)} $line -> c]} { set cell [regsub {^.*__} $c {}] }
        if {[regexp {^\s*(cell_rise|cell_fall)\s*\(} $line] && ($cells eq "all" || $cell in $cells)} {
            set inside 1; set depth 0
        }
        if {$inside} {
            if {[regexp {^\s*values\s*\(} $line] || [info exists invalues]} {
                set invalues 1
                # each quoted row: its numbers times f
                set new ""
                while {[regexp -indices {"([^"]*)"} $line all row]} {
                    set nums [lmap x [split [string range $line {*}$row] ,] {expr {[string trim $x] * $f}}]
                    append new [string range $line 0 [lindex $all 0]-1] "\"[join $nums {, }]\""
                    set line [string range $line [lindex $all 1]+1 end]
                }
                set line $new$line
                if {[string match *\;* $line]} { unset invalues }
            }
            incr depth [regexp -all {\{} $line]
            incr depth -[regexp -all {\}} $line]
            if {$depth <= 0 && [string match *\}* $line]} { set inside 0 }
        }
        lappend out $line
    }
    set p [file join $::tmp $name.lib]
    set o [open $p w]; puts -nonewline $o [join $out \n]; close $o
    return $p
}

test kitpath-1.0 {the reference against itself: every end, edge and bound within 0, gate (c) met over 8 arrivals} -constraints sta -body {
    set r [docap::path::kitpaths $::sample $::sample $::two]
    set v [docap::qualify::paths $r]
    list [dict get $v verdict] [dict get $v n] [lsort -unique [lmap p [dict get $r paths] {expr {[dict get $p error] == 0}}]] \
        [lsort -unique [lmap p [dict get $r paths] {dict get $p to}]]
} -result {met 8 1 {z1 z2}}

# (OpenSTA's latest arrivals move with a scaled table by up to 0.05 % of
# the scale besides: the bound is tested 0.2 % either side of it)
test kitpath-1.1 {every delay 9.8 % slow or fast meets gate (c)'s 10 %; 10.2 % slow or fast misses it, on every end, edge and bound} -constraints sta -body {
    set out {}
    foreach f {1.098 1.102 0.902 0.898} {
        set r [docap::path::kitpaths $::sample [scaled $::sample $f all s$f] $::two]
        set v [docap::qualify::paths $r]
        lappend out $f [dict get $v verdict] [llength [dict get $v missed]] \
            [expr {abs([dict get $v worst] - abs($f - 1)) < 0.001}]
    }
    set out
} -result {1.098 met 0 1 1.102 missed 8 1 0.902 met 0 1 0.898 missed 8 1}

test kitpath-1.2 {one end past the bound, the other within: only its four arrivals are named, slow on z2 and fast on z1} -constraints sta -body {
    set out {}
    foreach {cell f} {ebufn_2 1.2 xnor2_1 0.8} {
        set r [docap::path::kitpaths $::sample [scaled $::sample $f $cell one$cell] $::two]
        set v [docap::qualify::paths $r]
        lappend out [dict get $v verdict] [lsort -unique [lmap m [dict get $v missed] {lindex [split [lindex $m 0] >] end}]] [llength [dict get $v missed]]
    }
    set out
} -result {missed z2 4 missed z1 4}

test kitpath-1.3 {the reference and ours in the other order: the error's sign follows (ours - kit) / kit} -constraints sta -body {
    set a [docap::path::kitpaths $::sample [scaled $::sample 1.05 all o105] $::two]
    set b [docap::path::kitpaths [scaled $::sample 1.05 all o105] $::sample $::two]
    set e {}
    foreach r [list $a $b] {
        foreach p [dict get $r paths] {
            if {[dict get $p to] eq "z1" && [dict get $p kind] eq "rise min"} { lappend e [format %.4f [dict get $p error]] }
        }
    }
    set e
} -result {0.0500 -0.0476}

# the flow's gcd under the kit's tt Liberty: the end arrivals the fixture
# states (tests/cases/gcd_path/sta_kit.txt), latest above earliest where
# they differ
test kitpath-2.0 {gcd_path under the kit's tt Liberty: _044_'s latest and earliest arrivals, rising and falling, as the fixture states (max above min, in that order), and only the five ends the SDC loads} -constraints sta -body {
    set g [file join $::repo tests cases gcd_path]
    set d [dict create top gcd_path verilog [file join $g gcd_path.v] spef [file join $g gcd_path.spef] sdc [file join $g gcd_path.sdc] \
        ends {_044_ _053_ _080_ _088_ _101_}]
    set kit [dict get [kit_tt] liberty]
    set r [docap::path::kitpaths $kit $kit $d]
    set a [dict create]
    foreach p [dict get $r paths] { dict set a [list [dict get $p to] {*}[dict get $p kind]] [format %.4f [dict get $p kit]] }
    list [llength [dict get $r paths]] [dict get $a {_044_ rise max}] [dict get $a {_044_ rise min}] \
        [dict get $a {_044_ fall max}] [dict get $a {_044_ fall min}]
} -result {20 1.9362 1.9272 2.0858 2.0250}

test kitpath-3.0 {missing or broken input is an error naming it: no SPEF, no SDC, a Liberty without a cell of the design, an end that is no output, a design key missing} -constraints sta -body {
    set out {}
    lappend out [catch {docap::path::kitpaths $::sample $::sample [dict replace $::two spef /nonexistent.spef]} e] [string match {*no spef file*} $e]
    lappend out [catch {docap::path::kitpaths $::sample $::sample [dict replace $::two sdc /nonexistent.sdc]} e] [string match {*no sdc file*} $e]
    set f [open $::sample]; set t [read $f]; close $f
    set cut [file join $::tmp noebufn.lib]
    set i [string first {cell ("sky130_fd_sc_hd__ebufn_2")} $t]
    set o [open $cut w]; puts $o "[string range $t 0 [expr {$i-1}]]\n\}"; close $o
    lappend out [catch {docap::path::kitpaths $::sample $cut $::two} e] [string match {*OpenSTA*} $e]
    lappend out [catch {docap::path::kitpaths $::sample $::sample [dict replace $::two ends {z1 nokit}]} e] [string match {*end port "nokit" is not an output*} $e]
    lappend out [catch {docap::path::kitpaths $::sample $::sample [dict remove $::two sdc]} e] [string match {*has no "sdc"*} $e]
    lappend out [catch {docap::path::kitpaths $::sample /nonexistent.lib $::two} e] [string match {*no Liberty file*} $e]
} -result {1 1 1 1 1 1 1 1 1 1 1 1}

test kitpath-3.1 {an end port no path reaches (its side input held constant) cannot be judged: an error, not a pass} -constraints sta -body {
    set sdc [file join $::tmp held.sdc]
    set f [open $sdc w]
    puts $f "set_input_transition 0.05 \[get_ports a\]\nset_case_analysis 0 \[get_ports a\]\nset_case_analysis 0 \[get_ports b\]\nset_case_analysis 0 \[get_ports te_b\]"
    close $f
    list [catch {docap::path::kitpaths $::sample $::sample [dict replace $::two sdc $sdc]} e] [string match {*no timed path reaches it*} $e]
} -result {1 1}

file delete -force $::tmp
cleanupTests
