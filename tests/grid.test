# grid.test -- the adaptive grid (-grid auto, lib/docap/char/grid.tcl): the
# kit's grid of each arc refined where fresh runs at a cell's centre miss
# the bilinear lookup by more than 5 %, on spice.test's sample (every arc
# type), then validated at unseen points (midpoints of every interval of
# the refined grid and random points, fresh runs) with the gate applied
# strictly: each figure met or a row of GAPS.md. The kit-grid decks are
# spice.test's (shared cache).
source [file join [file dirname [file normalize [info script]]] common.tcl]

set sample {clkinv_8 nand2_1 xnor2_1 ebufn_2 buf_1}
set outdir [makeDirectory grid]
set k [kit_tt]

test grid-1.0 {cells, centres and edge midpoints of a grid (geometric midpoints)} -body {
    set c [docap::grid::Cells {1.0 4.0 16.0} {0.01 0.09}]
    list $c [docap::grid::Centre [lindex $c 1]] [docap::grid::Edges [lindex $c 0]]
} -result {{{1.0 4.0 0.01 0.09} {4.0 16.0 0.01 0.09}} {8.0 0.03} {{2.0 0.01} {2.0 0.09} {1.0 0.03} {4.0 0.03}}}

docap::cells $sample
set t0 [clock seconds]
set lib [studylib $outdir -grid auto]
puts "  -grid auto: [expr {[clock seconds]-$t0}] s"

test grid-2.0 {OpenSTA reads the -grid auto Liberty with no error and no warning} -body {
    docap::sta::check_liberty $lib
} -result {}

test grid-2.1 {each arc's refined grid holds the values of its kit-grid run; every arc's centres met 5 % in the refinement} -body {
    set d [docap::characterise -cells $sample -grid auto]
    set bad {}
    dict for {cell cd} $d {
        dict for {o od} [dict get $cd outputs] {
            foreach t [dict get $od timings] {
                # the grid the kit run used (a three-state output: docap::zload)
                set g [docap::zload::grid $k $cell $o [dict get $t related_pin]]
                foreach {ax ix} {slews index_1 loads index_2} {
                    foreach v [dict get $g $ax] {
                        if {$v ni [dict get $t $ix]} { lappend bad "$cell [dict get $t related_pin] $ix lacks $v" }
                    }
                }
            }
        }
    }
    set n 0
    dict for {cell l} $docap::grid::log {
        foreach e $l {
            puts [format "  %s %s: kit %s -> %s in %d rounds, worst centre %.2f%%%s" [regsub {^sky130_fd_sc_hd__} $cell ""] \
                [dict get $e arc] [dict get $e kit] [dict get $e size] [dict get $e rounds] [expr {100*[dict get $e worst]}] \
                [expr {[dict get $e met] ? "" : " NOT MET"}]]
            if {![dict get $e met]} { lappend bad "[dict get $e arc] not met" }
            incr n
        }
    }
    list $n $bad
} -result {11 {}}

test grid-3.0 {unseen points between the -grid auto values (midpoints of every interval, 3 random points): each arc's worst |error| <= 5 % on delay and transition, or a row of GAPS.md} -body {
    set u [docap::validate::unseen $k $lib $sample -seed 1 -random 3]
    set figs [docap::validate::figures $u unseen/auto]
    foreach f $figs {
        puts "  [dict get $f id]: [expr {[dict get $f met] ? "met" : "NOT met"}], [dict get $f measured]"
    }
    list [llength [dict get $u arcs]] [docap::validate::tie $figs]
} -result {11 {}}

# the table fault of issue 13 on the refined grid: a figure that was met
# now misses with no row, so CI fails
test grid-3.1 {planted table fault (clkinv_8 cell_fall at slew 1.5, load 0.0985 x0.7) on the -grid auto Liberty: a new miss that GAPS.md does not list} -body {
    set c [docap::validate::scale_entry $k $lib clkinv_8 Y A cell_fall 1.5 0.0984538 0.7 \
        [file join $outdir table_fault.lib]]
    set u [docap::validate::unseen $k [dict get $c copy] {clkinv_8} -seed 1 -random 3]
    set bad [docap::validate::tie [docap::validate::figures $u unseen/auto]]
    foreach m $bad { puts "  caught: $m" }
    lmap m $bad { lindex [regexp -inline {"unseen/auto/clkinv_8/A->Y/combinational/negative_unate/delay" is not met} $m] 0 }
} -result {{"unseen/auto/clkinv_8/A->Y/combinational/negative_unate/delay" is not met}}

removeDirectory grid
cleanupTests
