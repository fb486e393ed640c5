# three_state.tcl --
#
#	The three-state cells against the kit, arc kind by arc kind: each
#	cell characterised (spice view), written, and compared with the
#	kit's tables at the same corner; the median |error| and the mean
#	signed error of three_state_enable, three_state_disable and the
#	data arcs (combinational), delay and transition apart, per cell
#	and pooled. reports/three_state.md holds this script's output at
#	the commit that released the pull at the enabling edge and at the
#	commit before it (same script, same cells).
#
#	tclsh scripts/three_state.tcl ?-cells {...}? ?-corner tt?
#	?-netlist magic|spice? ?-out DIR? ?-jobs N?

set here [file dirname [file normalize [info script]]]
lappend auto_path [file join [file dirname $here] lib]
package require docap

set o [docap::util::parseargs three_state.tcl {cells {ebufn_1 ebufn_2 einvn_0 einvn_1 einvp_1}
    corner tt netlist magic out out/three_state jobs 0} $argv]
set k [docap::kit -corner [dict get $o corner] -netlist [dict get $o netlist] -jobs [dict get $o jobs]]
docap::cells [dict get $o cells]
set lib [docap::write_liberty -view spice -out [dict get $o out]]
set c [docap::compare::collect [dict get $k liberty] $lib]

# errors by cell, arc kind and table class (delay: cell_*, slew: *_transition)
set by [dict create]
foreach e [dict get $c entries] {
    lassign $e tab cell arc index err
    if {$tab in {cell_rise cell_fall}} { set type delay } elseif {$tab in {rise_transition fall_transition}} { set type slew } else continue
    set kind combinational
    foreach t {three_state_enable three_state_disable} { if {[string match *$t* $arc]} { set kind $t } }
    set short [regsub {^[^_]+_[^_]+_[^_]+_[^_]+__} $cell ""]
    dict lappend by [list $short $kind $type] $err
    dict lappend by [list all $kind $type] $err
}
proc cellfmt {errs} {
    if {![llength $errs]} { return "- | -" }
    set s [docap::compare::stats $errs]
    return "[format %.1f [expr {100 * [dict get $s median]}]] | [format %+.1f [expr {100 * [dict get $s mean]}]]"
}
set kinds {three_state_enable combinational three_state_disable}
set L {}
lappend L "[dict get $k opcond], [dict get $o netlist] netlists, `tclsh scripts/three_state.tcl -cells {[dict get $o cells]} -corner [dict get $o corner] -netlist [dict get $o netlist]`" ""
set head "| cell |"; set rule "|---|"
foreach kd $kinds { foreach t {delay slew} { append head " $kd $t median | mean signed |"; append rule "---:|---:|" } }
lappend L $head $rule
foreach cell [concat [lmap x [dict get $o cells] {set x}] all] {
    set row "| $cell |"
    foreach kd $kinds { foreach t {delay slew} {
        append row " [cellfmt [expr {[dict exists $by [list $cell $kd $t]] ? [dict get $by [list $cell $kd $t]] : {}}]] |"
    } }
    lappend L $row
}
puts [join $L \n]
