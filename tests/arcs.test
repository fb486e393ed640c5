# arcs.test -- logic function, three_state and arcs from our own DC runs,
# checked against the kit's Liberty (read here as the reference only)
source [file join [file dirname [file normalize [info script]]] common.tcl]
source [file join [file dirname [file normalize [info script]]] kitref.tcl]

set k [kit_tt]
foreach c $::mission {
    test arcs-1.$c "$c: derived functions are Boolean-equal to the kit's" -body {
        samefunctions $k $c
    } -result equal

    test arcs-2.$c "$c: arc set (related_pin, pin, sense, type) equals the kit's" -body {
        samearcs $k $c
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
    docap::netlist::put $k docap_broken_inv $nl
    docap::arcs::truth $k docap_broken_inv
} -returnCodes error -match glob -result {*docap_broken_inv output Y floats at {A=0}*broken pull-up*}

test arcs-5.0 {Quine-McCluskey: a 3-input majority and an xor} -body {
    list [docap::arcs::minimise {A B C} {3 5 6 7}] [docap::arcs::minimise {A B} {1 2}]
} -result {{(A&B) | (A&C) | (B&C)} {(A&!B) | (!A&B)}}

cleanupTests
