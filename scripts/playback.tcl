# playback.tcl --
#
#	The sqlaw model played back in ngspice against the transistor-level
#	cell (docap::playback): for a few arcs, at a step and three slews of
#	the arc's grid, three loads of the arc's grid, both output edges, the
#	cell delay, the equivalent circuit's delay with gate and step
#	coupling, docap's closed form, and the errors. Writes a short
#	Markdown report.
#
#	tclsh scripts/playback.tcl ?-out reports/playback.md? ?-netlist spice?

set here [file dirname [file normalize [info script]]]
lappend auto_path [file join [file dirname $here] lib]
package require docap
set o [docap::util::parseargs playback.tcl {out reports/playback.md netlist spice} $argv]
set t0 [clock milliseconds]
set k [docap::kit -netlist [dict get $o netlist]]
set arcs {
    {clkinv_8 A Y ""}
    {nor3_4 A Y ""}
    {xnor2_1 A Y negative_unate}
    {xnor2_1 A Y positive_unate}
    {fa_1 CIN COUT ""}
}
set rows {}
set cons {}; set eg {}; set es {}
set notes {}
set jobs {}
foreach a $arcs {
    lassign $a c pin out sense
    set cell [docap::kit::fullname $k $c]
    set g [docap::kit::grid $k $cell $out $pin]
    set slews [list step {*}[lmap i {0 3 5} {lindex [dict get $g slews] $i}]]
    set loads [lmap i {1 3 5} {lindex [dict get $g loads] $i}]
    lappend jobs [list $cell $pin $out -sense $sense -slews $slews -loads $loads]
}
foreach a $arcs j $jobs r [docap::playback::batch $k $jobs] {
    lassign $a c pin out sense
    set cell [lindex $j 0]
    set sn [dict get $r arc timing_sense]
    set label "$c $pin->$out [expr {$sn eq "positive_unate" ? "(+)" : "(-)"}]"
    foreach e {rise fall} {
        set sts [dict get $r model $e stages]
        set desc {}
        foreach s $sts {
            lappend desc "[dict get $s node] [dict get $s edge] via [join [dict get $s path] ,] (fingers [join [docap::playback::parallel $k $cell $s] ,])"
        }
        lappend notes "$label $e: [join $desc {; }]"
    }
    foreach p [dict get $r points] {
        set sl [dict get $p slew]
        lappend rows [list $label [dict get $p edge] [expr {$sl eq "step" ? "step" : [format %.4g $sl]}] \
            [format %.4g [dict get $p load]] [dict get $p stages] \
            [format %.2f [expr {[dict get $p cell]*1e12}]] [format %.2f [expr {[dict get $p gate]*1e12}]] \
            [format %.2f [expr {[dict get $p step]*1e12}]] [format %.2f [expr {[dict get $p closed]*1e12}]] \
            [format %+.1f%% [expr {100*[dict get $p err_gate]}]] [format %+.1f%% [expr {100*[dict get $p err_step]}]] \
            [format %+.2f%% [expr {100*[dict get $p cons]}]]]
        if {$sl eq "step"} { lappend cons [list [expr {abs([dict get $p cons])}] $label [dict get $p edge] [dict get $p load]] }
        lappend eg [expr {abs([dict get $p err_gate])}]
        lappend es [expr {abs([dict get $p err_step])}]
    }
}
proc median {l} {
    set l [lsort -real $l]; set n [llength $l]
    expr {$n % 2 ? [lindex $l [expr {$n/2}]] : ([lindex $l [expr {$n/2-1}]] + [lindex $l [expr {$n/2}]]) / 2.0}
}
set worst [lindex [lsort -real -index 0 -decreasing $cons] 0]
set wall [expr {([clock milliseconds] - $t0) / 1000.0}]
set md "# Playback of the sqlaw model against the cell\n\n"
append md "The square-law equivalent circuit of Kurnaz et al. (eq. 1, C du/dt = i_in - beta (u-VT)^2, u(0) = VT), written out as an ngspice deck "
append md "(`templates/playback.sp`, one `templates/playback_stage.sp` per stage) with the C, beta and VT of docap's sqlaw model "
append md "(`docap::analytic::delay ... sqlaw`: C the node's junction/overlap/gate capacitance plus the load on the output stage; beta and VT of the "
append md "conducting path from the kit's model cards via ngspice), output voltage Vdd*i/I (rising stage) or Vdd*(1-i/I) (falling), "
append md "driven by the same source as the transistor-level cell in the same deck (`docap::measure::ramp`, the kit's normalized driver waveform; "
append md "`step` is a 0.01 ps linear step). Delays from the input at the kit's input threshold to the output at its output threshold (50 %/50 %).\n\n"
append md "- **gate** coupling: every stage's i_in is the square-law current of its switching device at its gate voltage, beta*max(g-VT,0)^2 (the related pin, then the previous stage's output): the equivalent circuit driven as the cell is.\n"
append md "- **step** coupling: the first stage as above, each later stage gets its full I = beta*(Vdd-VT)^2 once the previous stage crosses its threshold: at a step input this is the model's sum of stage delays.\n"
append md "- **step vs closed**: step playback against the closed form at the same load. At `step` it checks that the circuit implements the model's equation; "
append md "at a ramp it shows the slew dependence the closed form lacks. Errors against the cell are reported, not gated.\n\n"
append md "## Figures\n\n"
append md "Consistency at a step input (step playback vs closed form): worst [format %.2f%% [expr {100*[lindex $worst 0]}]] "
append md "([lindex $worst 1] [lindex $worst 2], load [format %.4g [lindex $worst 3]] pF) over [llength $cons] points; the test gates 2 %.\n\n"
append md "Model against the cell, over all [llength $eg] points: median |error| [format %.0f%% [expr {100*[median $eg]}]] (gate coupling), "
append md "[format %.0f%% [expr {100*[median $es]}]] (step coupling); largest [format %.0f%% [expr {100*[lindex [lsort -real $eg] end]}]].\n\n"
append md "| arc | out edge | slew (ns) | load (pF) | stages | cell (ps) | playback gate (ps) | playback step (ps) | closed form (ps) | err gate | err step | step vs closed |\n"
append md "|---|---|---|---:|---:|---:|---:|---:|---:|---:|---:|---:|\n"
foreach row $rows { append md "| [join $row { | }] |\n" }
append md "\n## Stages of the model\n\nThe model follows one conducting path per stage; `fingers` counts the devices of the cell with the same gate, type and drain/source nodes as each path device, which the model counts once.\n\n"
foreach n $notes { append md "- $n\n" }
append md "\nThe model adds the beta of the fingers in parallel with each path device (`docap::analytic::Parallel`); the single path it follows per stage is still the model's own simplification.\n\n"
append md "Run: [format %.0f $wall] s wall on this machine (8 cores, shared; each arc's model-card and DC decks in turn, then all playback decks, one per arc and slew, in the pool, `-netlist [dict get $o netlist]`).\n\n"
append md "Reproduce: `tclsh scripts/playback.tcl` (writes `reports/playback.md`; `-out` elsewhere).\n"
docap::util::write_atomic [dict get $o out] $md
puts $md
