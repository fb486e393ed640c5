# playback.test -- the sqlaw model played back in ngspice (playback.tcl):
# the equivalent circuit reproduces docap's closed form at a step input
# (within 2 %: the circuit implements the model's equation), a ramp only
# slows it, and the cell in the same deck is measured. The model's error
# against the cell is reported, not tested. Two arcs: clkinv_8 A->Y (one
# stage) and xnor2_1 A->Y positive_unate (two stages), small loads, so
# the run stays near half a minute of CPU.
source [file join [file dirname [file normalize [info script]]] common.tcl]

set k [kit_tt]

proc report {r} {
    foreach p [dict get $r points] {
        puts [format "    %-8s %-4s load %.4g pF: cell %7.2f ps, playback gate %7.2f, step %7.2f, closed %7.2f ps (step vs closed %+.2f %%, vs cell %+.0f %%)" \
            [dict get $p slew] [dict get $p edge] [dict get $p load] \
            [expr {[dict get $p cell]*1e12}] [expr {[dict get $p gate]*1e12}] [expr {[dict get $p step]*1e12}] \
            [expr {[dict get $p closed]*1e12}] [expr {100*[dict get $p cons]}] [expr {100*[dict get $p err_step]}]]
    }
}

test playback-1.1 {bad slew, load: errors naming the value, before any run} -body {
    list [catch {docap::playback::run $k clkinv_8 A Y -slews {0.1 fast}} m1] $m1 \
        [catch {docap::playback::run $k clkinv_8 A Y -loads {-1}} m2] $m2
} -result {1 {docap::playback::run: slew "fast" must be a positive number (library units) or step} 1 {docap::playback::run: load "-1" must be a non-negative number (library units)}}

test playback-1.2 {an arc that does not exist: an error listing the arcs} -body {
    catch {docap::playback::run $k clkinv_8 Y A} m
    set m
} -match glob -result {docap::playback: no combinational arc Y->A in sky130_fd_sc_hd__clkinv_8 (arcs: A->Y negative_unate)}

test playback-1.3 {a vector out of range is an error} -body {
    catch {docap::playback::run $k clkinv_8 A Y -vector 3} m
    set m
} -result {docap::playback::run: -vector "3" out of range 0..0 for sky130_fd_sc_hd__clkinv_8 A->Y}

test playback-2.1 {clkinv_8 A->Y: step playback = closed form within 2 %, both edges; one stage so gate = step coupling; a ramp only slows it} -body {
    set r [docap::playback::run $k clkinv_8 A Y -slews {step 0.1224745} -loads {0.00187299}]
    report $r
    set bad {}
    foreach p [dict get $r points] {
        set tag "[dict get $p slew]/[dict get $p edge]"
        if {[dict get $p stages] != 1} { lappend bad "$tag stages [dict get $p stages]" }
        if {abs([dict get $p gate] - [dict get $p step]) > 1e-3 * [dict get $p step]} { lappend bad "$tag gate != step" }
        if {[dict get $p slew] eq "step"} {
            if {abs([dict get $p cons]) > 0.02} { lappend bad "$tag cons [dict get $p cons]" }
        } elseif {[dict get $p step] <= [dict get $p closed]} {
            lappend bad "$tag ramp not slower: [dict get $p step] <= [dict get $p closed]"
        }
    }
    list [llength [dict get $r points]] $bad
} -result {4 {}}

test playback-2.2 {the deck holds the cell and, per edge and coupling, one square-law stage per model stage} -body {
    set r [docap::playback::run $k clkinv_8 A Y -slews {step 0.1224745} -loads {0.00187299}]
    set f [open [lindex [dict get $r decks] 0]]; set t [read $f]; close $f
    list [regexp -all -line {^Bpb_\S+_dev } $t] [regexp -all -line {^Xdut } $t] \
        [regexp {Bpb_rg1_dev pb_rg1_u 0 I = [0-9.e-]+ \* max\(v\(pb_rg1_u\)} $t]
} -result {4 1 1}

test playback-3.1 {xnor2_1 A->Y (+), two stages: step coupling = closed form within 2 % at a step, both edges} -body {
    set r [docap::playback::run $k xnor2_1 A Y -sense positive_unate -slews {step} -loads {0.00113824}]
    report $r
    set bad {}
    foreach p [dict get $r points] {
        if {[dict get $p stages] != 2} { lappend bad "[dict get $p edge] stages [dict get $p stages]" }
        if {abs([dict get $p cons]) > 0.02} { lappend bad "[dict get $p edge] cons [dict get $p cons]" }
        if {[dict get $p cell] <= 0} { lappend bad "[dict get $p edge] cell [dict get $p cell]" }
    }
    list [llength [dict get $r points]] $bad
} -result {2 {}}

cleanupTests
