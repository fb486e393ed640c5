# validate.test -- validation of a written spice-view Liberty against
# fresh ngspice runs: unseen points between the grid values (bilinear
# lookup of the tables against transistor-level runs, gate 5 %) and
# planted faults, each caught by a value outside its tolerance.
source [file join [file dirname [file normalize [info script]]] common.tcl]

# The Liberty is written for spice.test's sample (same cells, same order):
# its decks are then those spice.test ran, read from the shared test cache
# when both files run in one ./run test. Unseen points cover every arc
# of the sample (11 arcs, every arc type); the table faults look at
# clkinv_8 (one negative_unate arc, large loads) and xnor2_1 (four arcs,
# both senses).
set sample {clkinv_8 nand2_1 xnor2_1 ebufn_2 buf_1}
set cells {clkinv_8 xnor2_1}
set outdir [makeDirectory validate]
set k [kit_tt]
docap::cells $sample
set lib [docap::write_liberty -view spice -out $outdir]

test validate-1.0 {bilinear: OpenSTA's 2-D table model (grid values, bilinear inside, linear outside)} -body {
    set i1 {1.0 2.0 4.0}; set i2 {10.0 20.0}
    set rows {{1.0 2.0} {3.0 5.0} {4.0 8.0}}
    list [docap::validate::bilinear $i1 $i2 $rows 2.0 20.0] \
        [docap::validate::bilinear $i1 $i2 $rows 1.5 15.0] \
        [docap::validate::bilinear $i1 $i2 $rows 3.0 10.0] \
        [docap::validate::bilinear $i1 $i2 $rows 5.0 20.0] \
        [docap::validate::bilinear $i1 $i2 $rows 0.0 10.0]
} -result {5.0 2.75 3.5 9.5 -1.0}

test validate-1.1 {bilinear: a row of the wrong length is an error naming it} -body {
    docap::validate::bilinear {1 2} {1 2} {{1 2} {3}} 1 1
} -returnCodes error -match glob -result {*row "3" has 1 values for 2 index_2 values*}

test validate-1.2 {unseen: a bad option value is an error naming it} -body {
    docap::validate::unseen $k $lib $cells -random many
} -returnCodes error -match glob -result {*-random must be a whole number*"many"*}

test validate-1.3 {unseen: a cell not in the Liberty is an error naming it} -body {
    docap::validate::unseen $k $lib {fa_1}
} -returnCodes error -match glob -result {*no cell "sky130_fd_sc_hd__fa_1" in the Liberty*}

test validate-2.0 {unseen points on every arc of the sample (midpoints of every interval, random points): |error| <= 5 %, and above it only where the refined grid cell is within 5 % or a delay's absolute error is below the time step} -body {
    set u [docap::validate::unseen $k $lib $sample -seed 1 -random 3]
    foreach kind {delay transition} {
        set w [dict get $u worst $kind]
        puts [format "  worst %s |error| %.2f%% (%s %s, slew %.4g, load %.4g)" $kind \
            [expr {100*[dict get $w error]}] [dict get $w arc] [dict get $w table] [dict get $w slew] [dict get $w load]]
    }
    set bad {}
    foreach f [dict get $u failures] {
        puts [format "  above the gate: %s %s slew %.4g load %.4g: %.2f%% (%.3g ps), refined cell %.2f%%, step %.3g ps: %s" [dict get $f arc] \
            [dict get $f table] [dict get $f slew] [dict get $f load] [expr {100*[dict get $f error]}] \
            [expr {1e3*[dict get $f abs]}] [expr {100*[dict get $f refined]}] [expr {1e3*[dict get $f tstep]}] \
            [expr {[dict get $f reason] eq "" ? "UNEXPLAINED" : [dict get $f reason]}]]
        if {[dict get $f reason] eq ""} { lappend bad $f }
    }
    # every arc type: negative, positive, both senses of a binate pin,
    # three_state_enable and three_state_disable (no transition tables)
    list [expr {[llength [dict get $u arcs]] == 11}] [expr {[llength [dict get $u points]] >= 10*39*4 + 39*2}] \
        [expr {[dict get $u pass] || [dict get $u explained]}] $bad
} -result {1 1 1 {}}

test validate-3.0 {planted faults: each caught by a value outside its tolerance, the unfaulted Liberty within it} -body {
    set rows [docap::validate::faults $k $lib -cells $cells -dir [file join $outdir faults] -print 0]
    set out {}
    foreach r $rows {
        puts "  [docap::validate::line $r]"
        lappend out [dict get $r fault] [dict get $r caught] [expr {[dict get $r clean] <= [dict get $r tolerance]}]
    }
    set out
} -result {swap 1 1 capunit 1 1 sense 1 1 length 1 1 miller 1 1}

test validate-3.1 {the faulty copies still parse: the faults are values, not syntax} -body {
    set n 0
    foreach f [glob -directory [file join $outdir faults] *.lib] {
        set g [lindex [docap::liberty::parse [docap::liberty::readtext $f]] 0]
        if {[llength [docap::liberty::groups $g cell]] == [llength $sample]} { incr n }
    }
    set n
} -result 3

removeDirectory validate
cleanupTests
