# path_chain.tcl --
#
#	A whole timed path against one transistor-level netlist: the five
#	cells of tests/cases/path5s.v characterised (spice view), OpenSTA's
#	eight paths a -> z (rising and falling launch, each end edge, latest
#	and earliest) against the chain simulated by ngspice, with and
#	without wire capacitance (SPEF); the SDF round trip; the chain's step
#	against a 0.1 ps step. Writes a short Markdown report.
#
#	tclsh scripts/path_chain.tcl ?-report reports/path_chain.md?
#	?-wirecaps {0 0.002}? ?-netlist spice? ?-jobs N? ?-step 1?
#
#	Exits 1 when a path is off by more than 10 % or the SDF round trip
#	is off by more than its rounding.

set here [file dirname [file normalize [info script]]]
lappend auto_path [file join [file dirname $here] lib]
package require docap

set o [docap::util::parseargs path_chain.tcl {report out/reports/path_chain.md
    wirecaps {0 0.002} netlist spice jobs 0 step 1} $argv]
set gate 0.10
set k [docap::kit -pdk sky130A -lib sky130_fd_sc_hd -corner tt -netlist [dict get $o netlist] -jobs [dict get $o jobs]]
set cells {clkinv_8 xnor2_1 mux2i_1 nor3_4 ebufn_2}
docap::cells $cells
set outdir [file join out path_chain [dict get $o netlist]]
set lib [docap::write_liberty -view spice -out [file join $outdir lib]]
set design [docap::path::design [file join $docap::home tests cases path5s.v] path5s]
set res [dict create]
foreach wc [dict get $o wirecaps] {
    dict set res $wc [docap::path::check -liberty $lib -wirecap $wc -out [file join $outdir w$wc]]
}
set first [lindex [dict get $o wirecaps] end]
set sdf [docap::path::sdf $lib $design [file join $outdir sdf] -spef [dict get $res $first spef]]
# the chain's step: the same paths at a 0.1 ps maximum step
set stepdev ""
if {[dict get $o step]} {
    set keep $docap::path::tmax
    set docap::path::tmax 0.1e-12
    set fine [docap::path::check -liberty $lib -wirecap [lindex [dict get $o wirecaps] 0] -out [file join $outdir fine]]
    set docap::path::tmax $keep
    set stepdev 0.0
    foreach a [dict get $res [lindex [dict get $o wirecaps] 0] paths] b [dict get $fine paths] {
        set stepdev [expr {max($stepdev, abs([dict get $a spice] - [dict get $b spice]) / [dict get $b spice])}]
    }
}

proc pct {x} { return [format %+.2f%% [expr {100*$x}]] }
set L {}
lappend L "# A whole timed path: OpenSTA against one transistor-level netlist" ""
lappend L "The path of \`tests/cases/path5s.v\`: clkinv_8 -> xnor2_1 A -> mux2i_1 S -> nor3_4 A -> ebufn_2 A (enabled), \`a\` -> \`z\`," \
    "input transition 0.05 ns, load 5 fF, tt, [dict get $o netlist] netlists. OpenSTA times it under the spice-view Liberty docap wrote" \
    "for these five cells; ngspice simulates the whole design as one netlist (the kit's subcircuits, real fan-out, \`a\` driven" \
    "by the kit's normalized driver waveform, side inputs at the levels that sensitise the path OpenSTA reported, 5 fF on \`z\`," \
    "the SPEF's wire capacitance on every net). Delays at the kit's thresholds (50 %), error = (OpenSTA - SPICE) / SPICE." ""
lappend L "Reproduce: \`tclsh scripts/path_chain.tcl -report reports/path_chain.md\` (test: \`tclsh tests/path.test\`)." ""
lappend L "## Gate: worst |error| of the path delay <= [expr {int($gate*100)}] %" ""
lappend L "| wire cap per net | rising launch: worst | falling launch: worst | every node's edge as reported | gate |" "|---|---:|---:|---|---|"
set pass 1
foreach wc [dict get $o wirecaps] {
    set w [dict create rise 0.0 fall 0.0]; set edges 1
    foreach p [dict get $res $wc paths] {
        dict set w [dict get $p from] [expr {max([dict get $w [dict get $p from]], abs([dict get $p error]))}]
        set edges [expr {$edges && [dict get $p edge_ok]}]
    }
    set ok [expr {[dict get $w rise] <= $gate && [dict get $w fall] <= $gate && $edges}]
    if {!$ok} { set pass 0 }
    lappend L "| [expr {$wc*1000}] fF | [format %.2f%% [expr {100*[dict get $w rise]}]] | [format %.2f%% [expr {100*[dict get $w fall]}]] | [expr {$edges ? "yes" : "no"}] | [expr {$ok ? "pass" : "FAIL"}] |"
}
lappend L ""
foreach wc [dict get $o wirecaps] {
    lappend L "### Paths, wire cap [expr {$wc*1000}] fF per net" ""
    lappend L "| launch a | end z | OpenSTA path | side inputs | OpenSTA (ns) | SPICE (ns) | error |" "|---|---|---|---|---:|---:|---:|"
    foreach p [dict get $res $wc paths] {
        set sides [join [lmap {n v} [dict get $p sides] {string cat $n=$v}] " "]
        lappend L "| [dict get $p from] | [dict get $p to] | [dict get $p kind] | $sides | [format %.4f [dict get $p sta]] | [format %.4f [dict get $p spice]] | [pct [dict get $p error]] |"
    }
    lappend L ""
}
# node by node on the two paths furthest off
set wc0 [lindex [dict get $o wirecaps] 0]
lappend L "### Node by node (wire cap [expr {$wc0*1000}] fF): the latest rise-rise path and the path furthest off" ""
foreach p [list [lindex [dict get $res $wc0 paths] 0] [lindex [lsort -command {apply {{a b} {expr {abs([dict get $b error]) > abs([dict get $a error]) ? 1 : -1}}}} [dict get $res $wc0 paths]] 0]] {
    lappend L "[dict get $p from] at a -> [dict get $p to] at z, [dict get $p kind] path:" ""
    lappend L "| net | edge | OpenSTA arrival | SPICE | OpenSTA slew | SPICE slew (20-80) |" "|---|---|---:|---:|---:|---:|"
    dict for {n v} [dict get $p nodes] {
        lappend L "| $n | [dict get $v edge] | [format %.4f [dict get $v sta]] | [format %.4f [dict get $v spice]] | [format %.4f [dict get $v sta_slew]] | [format %.4f [dict get $v spice_slew]] |"
    }
    lappend L ""
}
# the slews named below, from this run
proc findpath {paths from to kind} {
    foreach p $paths {
        if {[dict get $p from] eq $from && [dict get $p to] eq $to && [dict get $p kind] eq $kind} { return $p }
    }
    return -code error "no path $from $to $kind"
}
set pm [findpath [dict get $res $wc0 paths] fall rise max]
set pn [findpath [dict get $res $wc0 paths] rise fall min]
set s1 [format "%.3f ns while the path (B = [dict get $pm sides b]) rises in %.3f ns" [dict get $pm nodes n2 sta_slew] [dict get $pm nodes n2 spice_slew]]
set s2 [format "%.3f ns against %.3f ns in SPICE" [dict get $pn nodes n4 sta_slew] [dict get $pn nodes n4 spice_slew]]
# stage delay, OpenSTA minus SPICE, in words
proc stagediff {p a b} {
    set x [expr {1000*(([dict get $p nodes $b sta] - [dict get $p nodes $a sta]) - ([dict get $p nodes $b spice] - [dict get $p nodes $a spice]))}]
    return [format "%.1f ps %s" [expr {abs($x)}] [expr {$x >= 0 ? "longer" : "shorter"}]]
}
set e1 [stagediff $pm n2 n3]
set e2 [stagediff $pn n4 z]
lappend L "Where the errors come from: OpenSTA's slew merging. At a pin OpenSTA keeps one slew per" \
    "edge, the worst (max paths) or the best (min paths) over every arc into it from any launch," \
    "not the slew of the arc the path takes, and the next stage's delay is looked up at that slew." \
    "On the latest fall-launched paths the rising slew at xnor2_1 Y (n2) is that of the arc the" \
    "rising launch takes (A fall -> Y rise, B = 0): $s1 in SPICE; the mux2i_1 stage after" \
    "it is $e1 in OpenSTA than in SPICE on the fall -> rise max path." \
    "On the earliest paths the falling slew at nor3_4 Y (n4) is that of its fast B/C arcs" \
    "($s2, rise -> fall min path) and the ebufn_2 stage after it is $e2 in OpenSTA." \
    "OpenSTA's slew at \`z\` on min paths is 0: the three-state disable arc of ebufn_2" \
    "writes its transition as 0 (a disabled output drives nothing); it moves no delay on this path." \
    "Side inputs: the levels come from the edges OpenSTA reports at each cell and the cell's truth" \
    "table (one vector per edge pair for these cells); the chain's nodes switch in those edges." ""
lappend L "## Why path5s.v and not path5.v" "" \
    "In \`tests/cases/path5.v\` the ports c and d feed both the mux2i_1 data inputs and the nor3_4 side" \
    "inputs: the mux select moves its output only when c != d, the nor3 passes its A input only when" \
    "c = d = 0, so no input vector sensitises the whole path (OpenSTA times it anyway: it does no logic" \
    "sensitisation). \`path5s.v\` is the same chain of cells and pins with a port of its own on every side" \
    "input; \`docap::path::sides\` on path5.v reports the conflict (tests/path.test, path-1.0)." ""
lappend L "## SPEF" "" \
    "\`docap::path::spef\` writes every net of the design as a lumped capacitance on its driver, each load" \
    "joined to the driver by a 0 ohm resistor (one node in the chain). Without the resistors OpenSTA" \
    "reads the file without a warning but reports the nets \"partially unannotated\" and drops the load" \
    "pins' capacitance (measured while writing this: 2 fF per net moved OpenSTA's latest rise-rise" \
    "arrival by 6 ps where SPICE moved by 98 ps, -18 % error); \`docap::path::check\` requires report_parasitic_annotation" \
    "to find 0 unannotated and 0 partially unannotated drivers." ""
lappend L "## SDF round trip" "" \
    "OpenSTA's computed arc delays written as SDF ($docap::path::digits decimals, ns), read back into a fresh OpenSTA" \
    "without the SPEF, so that every delay comes from the SDF (wire cap [expr {$first*1000}] fF per net):" ""
lappend L "| writer | worst \\|annotated - computed\\| over the 8 paths | tolerance |" "|---|---:|---:|"
lappend L "| docap (\`templates/sta_sdf.tcl\`, IOPATH per input edge) | [format %.2g [dict get $sdf worst]] ns | [format %.2g [dict get $sdf tol]] ns |"
lappend L "| OpenSTA write_sdf | [format %.4f [dict get $sdf sta_worst]] ns | - |" ""
set ca [dict get $sdf cell_arcs]; set sca [dict get $sdf sta_cell_arcs]
lappend L "The tolerance is half a unit of the last decimal per annotated delay on the path (5 cell" \
    "arcs and 6 wires) plus two for the printed arrivals. OpenSTA's write_sdf writes one \`(IOPATH A Y (rise)" \
    "(fall))\` per timing group without an input edge; xnor2_1 (A and B) and mux2i_1 (S) have two" \
    "timing groups between the same pins (positive and negative unate) and read back each line" \
    "annotates both groups, the last one winning, so half the non-unate arcs take the other arc's" \
    "delay. docap's writer puts the input edge in every IOPATH (\`(posedge A)\`, \`(negedge A)\`), which" \
    "keeps the four delays of a non-unate pin pair, and writes the three-state disable arcs that" \
    "write_sdf leaves out: read back, [lindex $ca 0] of [lindex $ca 1] cell arcs are annotated from docap's file," \
    "[lindex $sca 0] of [lindex $sca 1] from OpenSTA's." ""
if {$stepdev ne ""} {
    lappend L "## Step" "" "The chain runs at a maximum step of [expr {$docap::path::tmax*1e12}] ps; at 0.1 ps the eight SPICE" \
        "delays (wire cap [expr {$wc0*1000}] fF) move by at most [format %.3f%% [expr {100*$stepdev}]]." ""
}
# CPU of each chain deck, as its run recorded it (cputime beside the deck)
set ccpu {}
foreach wc [dict get $o wirecaps] {
    set f [file join [file dirname [dict get $res $wc deck]] cputime]
    if {[file readable $f]} {
        set h [open $f]; set line [lindex [split [string trim [read $h]] \n] end]; close $h
        if {[scan $line "%f %f" u sy] == 2} { lappend ccpu [format "%.1f s" [expr {$u + $sy}]] }
    }
}
lappend L "## Cost" "" "One chain deck (8 paths, one model load) took [join $ccpu { and }] of ngspice CPU" \
    "(wire cap [join [lmap w [dict get $o wirecaps] {expr {$w*1000}}] { and }] fF); the OpenSTA runs (SPEF, 3 for the SDF) well under a second each." ""
docap::util::write_atomic [dict get $o report] [join $L \n]
puts "wrote [dict get $o report]"
if {!$pass || [dict get $sdf worst] > [dict get $sdf tol]} { exit 1 }
