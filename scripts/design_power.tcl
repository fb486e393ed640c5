# design_power.tcl -- a clocked design's power under docap's Liberty and
# under the kit's, against the design as one ngspice netlist
# (docap::power::design; tests/cases/counter4_hd.v); reports/design_power.md.
#
#   DOCAP_JOBS=2 tclsh scripts/design_power.tcl ?-netlist magic? ?-freq 250e6?
#       ?-out out/design_power? ?-report reports/design_power.md?

set repo [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $repo lib]
package require docap
# the commit whose code this run loads
set commit [string trim [exec git -C $repo rev-parse --short HEAD]]

set o [docap::util::parseargs design_power.tcl [dict create netlist magic freq 250e6 \
    out out/design_power report reports/design_power.md] $argv]
set k [docap::kit -pdk sky130A -lib sky130_fd_sc_hd -corner tt -netlist [dict get $o netlist]]
set d [docap::path::design [file join $repo tests cases counter4_hd.v] counter4_hd]
set cells [lsort -unique [lmap x [dict get $d instances] {regsub {^sky130_fd_sc_hd__} [dict get $x cell] {}}]]
docap::cells $cells
set ours [docap::write_liberty -view spice -out [dict get $o out]]
set res [dict create]
foreach {name lib} [list docap $ours kit [dict get $k liberty]] {
    dict set res $name [docap::power::design::check -liberty $lib -freq [dict get $o freq]]
}
set uw {apply {{w} {format %.2f [expr {$w * 1e6}]}}}
set pc {apply {{e} {format %+.1f [expr {100.0 * $e}]}}}
set L [list "# A clocked design's power: docap's Liberty and the kit's against ngspice" "" \
    "Command: `DOCAP_JOBS=[docap::ngspice::maxjobs] tclsh scripts/design_power.tcl -netlist [dict get $o netlist] -freq [dict get $o freq]`; commit $commit." "" \
    "The design: tests/cases/counter4_hd.v, a 4-bit counter with an active-low reset and an enable" \
    "mapped onto [join $cells {, }]; [dict get $k netlist] netlists at [dict get $k opcond]." \
    "ngspice runs it as one netlist (every instance on supplies of its own, the clock a square wave" \
    "of the kit's driver ramps at [::docap::util::fmt [expr {[dict get $o freq] / 1e6}]] MHz, slew 0.05 ns, outputs at 5 fF, the reset released before" \
    "the first edge, enable held high), one warm-up period and 16 measured ones; OpenSTA's" \
    "report_power reads each Liberty with the clock at that period and every net annotated with" \
    "the activity the ngspice run gave it, so that the difference is the Liberty's alone." "" \
    "| Liberty | design, µW | error | flip-flops, µW | error | flip-flop internal, µW | flip-flop leakage, pW |" \
    "|---|---:|---:|---:|---:|---:|---:|"]
dict for {name r} $res {
    set s [dict get $r sequential]
    lappend L "| $name | [{*}$uw [dict get $r total sta]] | [{*}$pc [dict get $r total err]] % | [{*}$uw [dict get $s sta]] | [{*}$pc [dict get $s err]] % | [{*}$uw [dict get $s internal]] | [format %.1f [expr {[dict get $s leakage] * 1e12}]] |"
}
set sp [dict get $res docap total spice]
lappend L "" "ngspice: [{*}$uw $sp] µW for the design, [{*}$uw [dict get $res docap sequential spice]] µW for the flip-flops." "" \
    "| instance | cell | ngspice, µW | docap's Liberty | kit's Liberty |" "|---|---|---:|---:|---:|"
dict for {inst x} [dict get $res docap instances] {
    set y [dict get $res kit instances $inst]
    lappend L "| $inst | [regsub {^sky130_fd_sc_hd__} [dict get $x cell] {}] | [{*}$uw [dict get $x spice]] | [{*}$pc [dict get $x err]] % | [{*}$pc [dict get $y err]] % |"
}
lappend L "" "Net activities from the ngspice run (transitions in the 16 periods / duty):" "" \
    [join [lmap {n a} [dict get $res docap activity] {string cat $n " " [dict get $a count] "/" [format %.2f [dict get $a duty]]}] ", "]
docap::util::write_atomic [dict get $o report] [join $L \n]\n
puts "[dict get $o report] written"
