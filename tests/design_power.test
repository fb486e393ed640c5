# design_power.test -- a clocked design's power under docap's Liberty
# against the same design in ngspice as one netlist (issue 24): the
# counter of tests/cases/counter4_hd.v (four dfrtp_1 and their next-state
# logic), Magic netlists at tt, the clock at 250 MHz, every net's activity
# taken from the ngspice run (docap::power::design). The flip-flops must
# carry internal and leakage power, the design and its flip-flops must be
# within 10 % of ngspice, and two planted faults (the flip-flops without
# power, as before issue 24; Q's energies doubled) must fail the gate.
source [file join [file dirname [file normalize [info script]]] common.tcl]

set k [kit_tt magic]
set cells {dfrtp_1 nand2_1 nand3_1 nand4_1 xnor2_1 xor2_1}
docap::cells $cells
set dir [file join $::repo out test_design_power]
set lib [studylib $dir]
set data [docap::characterise -cells $cells]
set ff [docap::kit::fullname $k dfrtp_1]

# a Liberty of the same cells with one change to the flip-flop's data
proc planted {name data} {
    set p [file join $::dir $name.lib]
    docap::liberty::write $::k spice $data $p
    return $p
}
proc check {lib} {
    return [docap::power::design::check -liberty $lib]
}
set r [check $lib]

test design-1.0 {dfrtp_1 is written with internal power on every pin and leakage per state} -body {
    set t [docap::liberty::readtext $lib]
    set c [docap::liberty::cellblock $lib $ff]
    set out {}
    foreach p [docap::liberty::groups $c pin] {
        lappend out [lindex [dict get $p name] 0] [llength [docap::liberty::groups $p internal_power]]
    }
    list [lsort -stride 2 -index 0 [lmap x $out {expr {[string is integer $x] ? ($x > 0) : $x}}]] \
        [expr {[llength [docap::liberty::groups $c leakage_power]] > 1}] \
        [expr {[docap::liberty::attr $c cell_leakage_power 0] > 0}]
} -result {{CLK 1 D 1 Q 1 RESET_B 1} 1 1}

test design-1.1 {report_power gives the flip-flops internal and leakage power} -body {
    set s [dict get $r sequential]
    list [expr {[dict get $s internal] > 0}] [expr {[dict get $s leakage] > 0}]
} -result {1 1}

test design-1.2 {the design's power within 10 % of ngspice (GAPS power/design/counter4/total)} -body {
    set e [dict get $r total err]
    docap::gaps::judge power/design/counter4/total [expr {abs($e) <= 0.10}] [format "%+.2f %%" [expr {100 * $e}]]
} -match regexp -result {^(met|listed)$}

test design-1.3 {the flip-flops' power within 10 % of ngspice (GAPS power/design/counter4/sequential)} -body {
    set e [dict get $r sequential err]
    docap::gaps::judge power/design/counter4/sequential [expr {abs($e) <= 0.10}] [format "%+.2f %%" [expr {100 * $e}]]
} -match regexp -result {^(met|listed)$}

test design-2.0 {planted fault: the flip-flop without power (before issue 24) fails the 10 % gate} -body {
    set d $data
    foreach side {inputs outputs} {
        dict for {p pd} [dict get $d $ff $side] { dict set d $ff $side $p internal_power {} }
    }
    dict unset d $ff leakage
    dict unset d $ff cell_leakage_power
    set e [dict get [check [planted noff $d]] sequential err]
    list [expr {abs($e) > 0.10}] [expr {$e < 0}]
} -result {1 1}

test design-2.1 {planted fault: Q's internal energies doubled fails the 10 % gate} -body {
    set d $data
    set ip {}
    foreach g [dict get $d $ff outputs Q internal_power] {
        foreach key {tables} {
            dict set g $key [dict map {n rows} [dict get $g $key] {lmap row $rows {lmap v $row {expr {2.0 * $v}}}}]
        }
        if {[dict exists $g vectors]} {
            dict set g vectors [lmap v [dict get $g vectors] {
                dict set v tables [dict map {n rows} [dict get $v tables] {lmap row $rows {lmap x $row {expr {2.0 * $x}}}}]
            }]
        }
        lappend ip $g
    }
    dict set d $ff outputs Q internal_power $ip
    set e [dict get [check [planted q2 $d]] sequential err]
    expr {abs($e) > 0.10}
} -result 1

cleanupTests
