# validate.test -- validation of a written spice-view Liberty against
# fresh ngspice runs: unseen points between the grid values (bilinear
# lookup of the tables against transistor-level runs, gate 5 % on every
# value, nothing excused: each figure is tied to GAPS.md), planted faults
# judged against SPICE, and the median gates against the kit's tables.
source [file join [file dirname [file normalize [info script]]] common.tcl]

# The Liberty is written for spice.test's sample (same cells, same order):
# its decks are then those spice.test ran, read from the shared test cache
# when both files run in one ./run test. Unseen points cover every arc
# of the sample (11 arcs, every arc type).
set sample {clkinv_8 nand2_1 xnor2_1 ebufn_2 buf_1}
set outdir [makeDirectory validate]
set k [kit_tt]
docap::cells $sample
set lib [studylib $outdir]

# print a tie's figures
proc show {figs} {
    foreach f $figs {
        puts "  [dict get $f id]: [expr {[dict get $f met] ? "met" : "NOT met"}], [dict get $f measured]"
    }
}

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
    docap::validate::unseen $k $lib $sample -random many
} -returnCodes error -match glob -result {*-random must be a whole number*"many"*}

test validate-1.3 {unseen: a cell not in the Liberty is an error naming it} -body {
    docap::validate::unseen $k $lib {fa_1}
} -returnCodes error -match glob -result {*no cell "sky130_fd_sc_hd__fa_1" in the Liberty*}

test validate-1.4 {tie: a miss without a row, and a listed miss whose count or excess differs from its row, are reported; a listed miss that matches is not} -setup {
    set oldgaps [array get env DOCAP_GAPS]
    set g [file join $outdir gaps.md]
    set f [open $g w]
    puts $f "| id | requirement | measured | command | reason |\n|---|---|---|---|---|\n| t/b | r | worst 9 %; 2 of 10 values above 5 %, summed excess 5.00 pp | c | x |"
    close $f
    set env(DOCAP_GAPS) $g
} -body {
    set figs [list [dict create id t/a met 0 measured m above 1 n 10] \
        [dict create id t/b met 0 measured m above 3 n 10 excess 0.05] [dict create id t/c met 1 measured m above 0 n 10 excess 0] \
        [dict create id t/b met 0 measured m above 2 n 10 excess 0.06] [dict create id t/b met 0 measured m above 2 n 10 excess 0.0502]]
    lmap m [docap::validate::tie $figs] { lindex [regexp -inline {"t/."} $m] 0 }
} -cleanup {
    unset -nocomplain env(DOCAP_GAPS)
    array set env $oldgaps
} -result {{"t/a"} {"t/b"} {"t/b"}}

# The kit's grid: every figure (arc x delay/transition) met or listed in
# GAPS.md with the measured count of values above 5 %.
test validate-2.0 {unseen points on every arc of the sample, kit grid (midpoints of every interval, 3 random points): each arc's worst |error| <= 5 % on delay and transition, or a row of GAPS.md stating the measured count} -body {
    set u [docap::validate::unseen $k $lib $sample -seed 1 -random 3]
    set figs [docap::validate::figures $u unseen/kit]
    show $figs
    list [llength [dict get $u arcs]] [expr {[llength [dict get $u points]] >= 10*39*4 + 39*2}] \
        [docap::validate::tie $figs]
} -result {11 1 {}}

# The table fault of issue 13: clkinv_8 cell_fall at slew 1.5 ns, load
# 0.0985 pF multiplied by 0.7. Its neighbouring midpoints miss by more
# than before; the list no longer states what is measured, so CI fails.
test validate-2.1 {planted table fault (clkinv_8 cell_fall at slew 1.5, load 0.0985 x0.7): the unseen-point figures of the faulty copy disagree with GAPS.md} -body {
    set c [docap::validate::scale_entry $k $lib clkinv_8 Y A cell_fall 1.5 0.0984538 0.7 \
        [file join $outdir faults table_fault.lib]]
    set u [docap::validate::unseen $k [dict get $c copy] {clkinv_8} -seed 1 -random 3]
    set figs [docap::validate::figures $u unseen/kit]
    show $figs
    set near {}
    foreach p [dict get $u points] {
        if {[dict get $p table] eq "cell_fall" && [dict get $p slew] > 0.65 && [dict get $p load] > 0.0262 && [dict get $p load] < 0.37} {
            lappend near [format "slew %.4g load %.4g: %.2f%%" [dict get $p slew] [dict get $p load] [expr {100*[dict get $p error]}]]
        }
    }
    puts "  faulty entry [dict get $c before] -> [dict get $c after] ns; neighbouring midpoints: [join $near {, }]"
    set bad [docap::validate::tie $figs]
    foreach m $bad { puts "  caught: $m" }
    lmap m $bad { lindex [regexp -inline {"unseen/kit/clkinv_8/A->Y/combinational/negative_unate/delay" measured .* the counts or the excess differ} $m] 0 }
} -match glob -result {{"unseen/kit/clkinv_8/A->Y/combinational/negative_unate/delay" measured * the counts or the excess differ}}

test validate-3.0 {planted faults against SPICE: swap, capacitance unit, wrong sense (on the arc whose rise and fall differ most and on the one where they are closest, by the output edge's direction) and a doubled L caught, the unfaulted Liberty within each tolerance; the Miller fault tied to GAPS.md} -body {
    set rows [docap::validate::faults $k $lib -cells $sample -dir [file join $outdir faults] -print 0]
    set out {}
    foreach r $rows {
        puts "  [docap::validate::line $r]"
        if {[dict get $r fault] eq "miller"} {
            # met (caught) or listed; an error fails the test
            docap::gaps::judge fault/miller/sample [dict get $r caught] \
                [format "%s: |error| against SPICE %s (tolerance %s), the view's own spread %s" [dict get $r pin] \
                [docap::validate::Pct [dict get $r error]] [docap::validate::Pct [dict get $r tolerance]] \
                [docap::validate::Pct [dict get $r spread]]]
            lappend out miller ok
            continue
        }
        lappend out [dict get $r fault] [dict get $r caught] [expr {[dict get $r clean] <= [dict get $r tolerance]}]
    }
    # the closest arc's rise and fall are within 25 % of each other
    set close [lsearch -inline -index 1 [lmap r $rows {list $r [dict get $r fault]}] sense_close]
    lappend out [expr {[dict get [lindex $close 0] gap] < 0.25}]
    set out
} -result {swap 1 1 capunit 1 1 sense 1 1 sense_close 1 1 length 1 1 miller ok 1}

test validate-3.1 {the faulty copies still parse: the faults are values, not syntax} -body {
    set n 0
    foreach f [glob -directory [file join $outdir faults] *_swap.lib *_capunit.lib *_sense.lib *_sense_close.lib] {
        set g [lindex [docap::liberty::parse [docap::liberty::readtext $f]] 0]
        if {[llength [docap::liberty::groups $g cell]] == [llength $sample]} { incr n }
    }
    set n
} -result 4

# Gate (a) on what write_liberty writes, per netlist (25 % plain, 10 %
# Magic): every cell it leaves out a row of GAPS.md, the library's
# medians of capacitance, delay and transition within the bound (a miss
# fails). The Magic view's decks are spice.test's (shared cache).
foreach nl {spice magic} {
    test validate-4.$nl "$nl: the written library's median |error| against the kit of capacitance, delay and transition within [expr {$nl eq "spice" ? 25 : 10}] % (gate (a)); each cell left out a row of GAPS.md" -body {
        set kk [kit_tt $nl]
        docap::cells $sample
        set p [docap::write_liberty -view spice -out [file join $outdir $nl]]
        set outs [docap::gaps::outs $kk [lmap c $sample {docap::kit::fullname $kk $c}] [docap::qualify::leftout $p]]
        puts "  $nl: [join [lmap {c v} $outs {string cat [regsub {^sky130_fd_sc_hd__} $c {}] " " [expr {$v eq "met" ? "written" : "left out (GAPS.md)"}]}] {, }]"
        set b [expr {$nl eq "spice" ? 0.25 : 0.10}]
        set r [docap::compare::run [dict get $kk liberty] [list $p] [file join $outdir hist_$nl] \
            -gate [dict create cap $b delay $b slew $b] -gaps median/sample/$nl]
        set s [lindex [dict values [dict get $r libs]] 0]
        puts "  $nl: median cap [docap::validate::Pct [dict get $s classes cap median]], delay [docap::validate::Pct [dict get $s classes delay median]], slew [docap::validate::Pct [dict get $s classes slew median]] (gate [docap::validate::Pct $b])"
        foreach m [dict get $r listed] { puts "  listed: $m" }
        dict get $r failures
    } -result {}
}
kit_tt

removeDirectory validate
cleanupTests
