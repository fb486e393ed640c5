# path.test -- a whole timed path (clkinv_8 -> xnor2_1 -> mux2i_1 S ->
# nor3_4 -> ebufn_2, a -> z, 0.05 ns input transition, 5 fF load) timed
# by OpenSTA under the spice-view Liberty and simulated by ngspice as one
# transistor-level netlist; the SPEF OpenSTA reads; the SDF round trip;
# gate (c) on the library write_liberty writes (path5w.v).
source [file join [file dirname [file normalize [info script]]] common.tcl]

set outdir [makeDirectory path]
kit_tt
docap::cells {clkinv_8 xnor2_1 mux2i_1 nor3_4 ebufn_2}
set lib [studylib $outdir]
set design [docap::path::design [file join $repo tests cases path5s.v] path5s]

test path-1.0 {path5.v cannot be sensitised (c and d feed both the mux data and the nor3 side inputs)} -body {
    set d5 [docap::path::design [file join $repo tests cases path5.v] path5]
    set p [lindex [dict get [docap::path::sta $lib $d5] paths] 0]
    docap::path::sides [kit_tt] $d5 $p
} -returnCodes error -match glob -result {*not sensitisable*}

test path-2.0 {OpenSTA reads the SPEF with no warning and annotates every net} -body {
    set sp [docap::path::spef [kit_tt] $design 2e-15 [file join $outdir w.spef]]
    set r [docap::path::sta $lib $design -spef $sp -after report_parasitic_annotation]
    regexp -all -line {^Found 0 (?:partially )?unannotated drivers\.$} [dict get $r report]
} -result 2

# the gate: every path (rising and falling launch, each end edge, latest
# and earliest) within 10 % of the chain, and every node's edge the one
# OpenSTA reported; without wire capacitance and with 2 fF on every net
foreach wc {0 0.002} {
    set res($wc) [docap::path::check -liberty $lib -wirecap $wc -out [file join $outdir w$wc]]
    foreach launch {rise fall} {
        test path-3.$wc.$launch "wire cap $wc pF: $launch at a, |error| of the path delay within 10 %, edges as reported" -body {
            set worst 0.0; set edges 1; set n 0
            foreach p [dict get $res($wc) paths] {
                if {[dict get $p from] ne $launch} continue
                incr n
                set worst [expr {max($worst, abs([dict get $p error]))}]
                set edges [expr {$edges && [dict get $p edge_ok]}]
            }
            puts "  wire cap $wc pF, $launch launched: worst |error| [format %.2f%% [expr {100*$worst}]] over $n paths"
            list $n $edges [expr {$worst <= 0.10}]
        } -result {4 1 1}
    }
}

test path-4.0 {SDF: docap's SDF read back with no warning annotates every cell arc and gives the computed arrivals to its last digit} -body {
    set r [docap::path::sdf $lib $design $outdir -spef [dict get $res(0.002) spef]]
    puts "  SDF: worst |annotated - computed| [dict get $r worst] ns (tolerance [dict get $r tol] ns); OpenSTA's write_sdf: [dict get $r sta_worst] ns"
    lassign [dict get $r cell_arcs] an tot
    list [expr {[dict get $r worst] <= [dict get $r tol]}] [expr {$an == $tot}]
} -result {1 1}

# gate (c) on what write_liberty writes: a path of cells the plain
# library holds after gate (a) (tests/cases/path5w.v); a path cell left
# out of the library is a failure (the path cannot be timed under it)
test path-5.0 {gate (c) on the written library: path5w (clkinv_8, xnor2_1, mux2i_1, nand2_1, buf_1), every path within 10 % of the chain, with and without wire capacitance} -body {
    set k [kit_tt spice]
    set cells {clkinv_8 xnor2_1 mux2i_1 nand2_1 buf_1}
    docap::cells $cells
    set w [docap::write_liberty -view spice -out [file join $outdir written]]
    set missing [docap::qualify::lacks $w [lmap c $cells {docap::kit::fullname $k $c}]]
    if {[llength $missing]} { return "left out of the written library by gate (a): $missing" }
    set out {}
    foreach wc {0 0.002} {
        set r [docap::path::check -liberty $w -verilog [file join $repo tests cases path5w.v] -top path5w \
            -wirecap $wc -out [file join $outdir p5w$wc]]
        set worst 0.0; set edges 1; set n 0
        foreach p [dict get $r paths] {
            incr n
            set worst [expr {max($worst, abs([dict get $p error]))}]
            set edges [expr {$edges && [dict get $p edge_ok]}]
        }
        puts "  written library, wire cap $wc pF: worst |error| [format %.2f%% [expr {100*$worst}]] over $n paths"
        lappend out $n $edges [expr {$worst <= 0.10}]
    }
    set out
} -result {8 1 1 8 1 1}

removeDirectory path
cleanupTests
