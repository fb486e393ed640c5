# three_state.tcl --
#
#	The three-state cells against the kit, arc by arc: each cell
#	characterised (spice view), written, and compared with the kit's
#	tables at the same corner. Prints Markdown: per cell the median
#	|error| and mean signed error of the three_state_enable and data
#	(combinational) arcs, delay and transition apart; the
#	three_state_disable tables one by one (cell_rise 0 to Z, cell_fall
#	1 to Z) with the spread of their rows along the load axis, ours and
#	the kit's; and the output pin's capacitance, cell_leakage_power and
#	output internal_power against the kit's. reports/three_state.md
#	holds its output with the command and commit.
#
#	tclsh scripts/three_state.tcl ?-cells {...}? ?-corner tt?
#	?-netlist magic|spice? ?-out DIR? ?-jobs N?

set here [file dirname [file normalize [info script]]]
lappend auto_path [file join [file dirname $here] lib]
package require docap

set o [docap::util::parseargs three_state.tcl {cells {ebufn_1 ebufn_2 ebufn_8 einvp_1 einvn_1}
    corner tt netlist magic out out/three_state jobs 0} $argv]
set k [docap::kit -corner [dict get $o corner] -netlist [dict get $o netlist] -jobs [dict get $o jobs]]
docap::cells [dict get $o cells]
set lib [docap::write_liberty -view spice -out [dict get $o out]]
set ref [dict get $k liberty]
set c [docap::compare::collect $ref $lib]
set short {x {regsub {^[^_]+_[^_]+_[^_]+_[^_]+__} $x ""}}

# errors by cell, arc kind and table class (delay: cell_*, slew: *_transition)
set by [dict create]
foreach e [dict get $c entries] {
    lassign $e tab cell arc index err
    if {$tab in {cell_rise cell_fall}} { set type delay } elseif {$tab in {rise_transition fall_transition}} { set type slew } else continue
    set kind combinational
    foreach t {three_state_enable three_state_disable} { if {[string match *$t* $arc]} { set kind $t } }
    set cs [apply $short $cell]
    dict lappend by [list $cs $kind $type] $err
    dict lappend by [list all $kind $type] $err
}
proc cellfmt {errs} {
    if {![llength $errs]} { return "- | -" }
    set s [docap::compare::stats $errs]
    return "[format %.1f [expr {100 * [dict get $s median]}]] | [format %+.1f [expr {100 * [dict get $s mean]}]]"
}
proc pct {x} { format %.1f [expr {100.0 * $x}] }
set L {}
lappend L "[dict get $k opcond], [dict get $o netlist] netlists, `tclsh scripts/three_state.tcl -cells {[dict get $o cells]} -corner [dict get $o corner] -netlist [dict get $o netlist]`" ""
lappend L "Enable and data arcs: median \|error\| and mean signed error (%), (ours - kit) / kit, every entry of the kit's tables." ""
set head "| cell |"; set rule "|---|"
foreach kd {three_state_enable combinational} { foreach t {delay slew} { append head " $kd $t median | mean signed |"; append rule "---:|---:|" } }
lappend L $head $rule
foreach cell [concat [dict get $o cells] all] {
    set row "| $cell |"
    foreach kd {three_state_enable combinational} { foreach t {delay slew} {
        append row " [cellfmt [expr {[dict exists $by [list $cell $kd $t]] ? [dict get $by [list $cell $kd $t]] : {}}]] |"
    } }
    lappend L $row
}

# the disable tables one by one, with the rows' spread along the load axis
lappend L "" "three_state_disable per table: median \|error\| and signed median (%) over the kit's 49 entries; the largest spread of a row along the load axis (ps), ours and the kit's." "" \
    "| cell | cell_rise median | signed | cell_fall median | signed | row spread ours (rise / fall) | row spread kit (rise / fall) |" \
    "|---|---:|---:|---:|---:|---:|---:|"
foreach cs [dict get $o cells] {
    set full [docap::kit::fullname $k $cs]
    set j [docap::compare::disable::judge $ref $lib $full 1e9]
    set fo [docap::compare::disable::flatness $lib $full]
    set fk [docap::compare::disable::flatness $ref $full]
    set sp {t {format %.1f [expr {1000.0 * $t}]}}
    lappend L "| $cs | [pct [dict get $j tables cell_rise median]] | [format %+.1f [expr {100 * [dict get $j tables cell_rise signed]}]] | [pct [dict get $j tables cell_fall median]] | [format %+.1f [expr {100 * [dict get $j tables cell_fall signed]}]] | [apply $sp [dict get $fo cell_rise spread]] / [apply $sp [dict get $fo cell_fall spread]] | [apply $sp [dict get $fk cell_rise spread]] / [apply $sp [dict get $fk cell_fall spread]] |"
}

# the output pin, leakage and output power against the kit
set pw [docap::compare::power::collect $ref $lib]
lappend L "" "Output pin capacitance (pF), cell_leakage_power ours/kit, and the output pin's internal_power (median \|error\| %, at equal external load) per related pin." "" \
    "| cell | Z capacitance ours | kit | cell_leakage ours/kit | internal_power Z/data pin | Z/enable pin |" "|---|---:|---:|---:|---:|---:|"
foreach cs [dict get $o cells] {
    set full [docap::kit::fullname $k $cs]
    set cap {}
    foreach path [list $lib $ref] {
        foreach p [docap::liberty::groups [docap::liberty::cellblock $path $full] pin] {
            if {[lindex [dict get $p name] 0] eq "Z"} { lappend cap [docap::liberty::attr $p capacitance] }
        }
    }
    set lr "-"
    foreach x [dict get $pw cell_leak] { if {[lindex $x 0] eq $full} { set lr [format %.2f [expr {[lindex $x 1] / [lindex $x 2]}]] } }
    set d {}; set e {}
    foreach x [dict get $pw out] {
        lassign $x where err
        if {[string match "$full/Z/A *" $where]} { lappend d $err } elseif {[string match "$full/Z/TE*" $where]} { lappend e $err }
    }
    set med {l {expr {[llength $l] ? [pct [docap::compare::Median [lsort -real [lmap x $l {expr {abs($x)}}]]]] : "-"}}}
    lappend L "| $cs | [lindex $cap 0] | [lindex $cap 1] | $lr | [apply $med $d] | [apply $med $e] |"
}
puts [join $L \n]
