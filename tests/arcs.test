# arcs.test -- logic function, three_state and arcs from our own DC runs,
# checked against the kit's Liberty (read here as the reference only)
source [file join [file dirname [file normalize [info script]]] common.tcl]

# the kit's function/three_state/arcs of a cell, for comparison
proc kitcell {k cell} {
    set c [docap::liberty::cellblock [dict get $k liberty] $cell]
    set out [dict create funcs {} arcs {}]
    foreach p [docap::liberty::groups $c pin] {
        set name [lindex [dict get $p name] 0]
        if {[docap::liberty::attr $p direction] ne "output"} continue
        dict set out funcs $name [list [docap::liberty::attr $p function ""] [docap::liberty::attr $p three_state ""]]
        foreach t [docap::liberty::groups $p timing] {
            dict lappend out arcs [list [docap::liberty::attr $t related_pin] $name \
                [docap::liberty::attr $t timing_sense] [docap::liberty::attr $t timing_type combinational]]
        }
    }
    return $out
}

proc equal_functions {ins f g} {
    set n [llength $ins]
    for {set v 0} {$v < (1 << $n)} {incr v} {
        set a {}
        for {set i 0} {$i < $n} {incr i} { lappend a [lindex $ins $i] [expr {($v >> ($n-1-$i)) & 1}] }
        if {$f eq "" && $g eq ""} continue
        if {[libfunc $f $a] != [libfunc $g $a]} { return "differ at $a" }
    }
    return equal
}

set k [kit_tt]
foreach c $::mission {
    set cell [docap::kit::fullname $k $c]
    test arcs-1.$c "$c: derived functions are Boolean-equal to the kit's" -body {
        set ref [kitcell $k $cell]
        set ins [dict get [docap::netlist::get $k $cell] inputs]
        set res {}
        dict for {o fs} [dict get $ref funcs] {
            set ours [docap::function $c $o]
            lappend res $o [equal_functions $ins [dict get $ours function] [lindex $fs 0]] \
                [equal_functions $ins [dict get $ours three_state] [lindex $fs 1]]
        }
        regexp {differ} $res
    } -result 0

    test arcs-2.$c "$c: arc set (related_pin, pin, sense, type) equals the kit's" -body {
        set ref [lsort -unique [dict get [kitcell $k $cell] arcs]]
        set ours {}
        foreach a [docap::arcs $c] {
            lappend ours [list [dict get $a related_pin] [dict get $a pin] [dict get $a timing_sense] [dict get $a timing_type]]
        }
        expr {[lsort -unique $ours] eq $ref ? "equal" : "ours [lsort -unique $ours] kit $ref"}
    } -result equal
}

test arcs-3.0 {ebufn_2: function (A) and three_state (TE_B)} -body {
    docap::function ebufn_2 Z
} -result {function (A) three_state (TE_B)}

test arcs-3.1 {non-unate xnor2 input: one positive and one negative group} -body {
    lsort [lmap a [docap::arcs xnor2_1] {expr {[dict get $a related_pin] eq "A" ? [dict get $a timing_sense] : [continue]}}]
} -result {negative_unate positive_unate}

test arcs-4.0 {a broken pull-up: the output floats, a clear error naming the vector} -body {
    # tests/cases/broken_inv.spice: an inverter whose pfet drain is cut
    set nl [docap::netlist::parse [file join $::repo tests cases broken_inv.spice] docap_broken_inv]
    dict set docap::netlist::cache [list spice [dict get $k cell_spice] docap_broken_inv] $nl
    docap::arcs::truth $k docap_broken_inv
} -returnCodes error -match glob -result {*docap_broken_inv output Y floats at {A=0}*broken pull-up*}

test arcs-5.0 {Quine-McCluskey: a 3-input majority and an xor} -body {
    list [docap::arcs::minimise {A B C} {3 5 6 7}] [docap::arcs::minimise {A B} {1 2}]
} -result {{(A&B) | (A&C) | (B&C)} {(A&!B) | (!A&B)}}

cleanupTests
