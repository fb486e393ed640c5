# seq_corners.tcl -- the flip-flops of the flow's gcd (dfxtp_1, dfxtp_4,
# edfxtp_1) and its tie cell conb_1 at three corners (issue 24): one pool
# over the corners (docap::write_liberty -corners), each Liberty read by
# OpenSTA and Yosys, each compared per arc class with the kit's Liberty of
# its corner (docap::seq::compare), and the power view against the kit's
# where docap::seq::power::compare exists; reports/seq_corners.md.
#
#   DOCAP_JOBS=6 tclsh scripts/seq_corners.tcl ?-cells {...}?
#       ?-corners {tt_025C_1v80 ss_n40C_1v60 ff_n40C_1v95}? ?-netlist magic?
#       ?-out out/seq_corners? ?-report reports/seq_corners.md?

set repo [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $repo lib]
package require docap

set o [docap::util::parseargs seq_corners.tcl [dict create cells {dfxtp_1 dfxtp_4 edfxtp_1 conb_1} \
    corners {tt_025C_1v80 ss_n40C_1v60 ff_n40C_1v95} netlist magic out out/seq_corners \
    report reports/seq_corners.md] $argv]
set t0 [clock milliseconds]
# the commit whose code this run loads
set commit [string trim [exec git -C $repo rev-parse --short HEAD]]
set k [docap::kit -pdk sky130A -lib sky130_fd_sc_hd -corner tt -netlist [dict get $o netlist]]
docap::cells [dict get $o cells]
set libs [docap::write_liberty -corners [dict get $o corners] -out [dict get $o out]]
set wall [expr {([clock milliseconds] - $t0) / 1000.0}]
set L {}
proc line {args} { lappend ::L {*}$args }
line "# The flow's gcd flip-flops and tie cell at three corners" "" \
    "Command: `DOCAP_JOBS=[docap::ngspice::maxjobs] tclsh scripts/seq_corners.tcl -netlist [dict get $o netlist]`; commit $commit." \
    "Cells: [join [dict get $o cells] {, }]; netlist [dict get $o netlist]; corners [join [dict get $o corners] {, }];" \
    "one pool over the corners, [format %.0f $wall] s wall on this run (a warm cache gives less)." \
    "Every number is from our own ngspice runs; the kit's Liberty of each corner is read for" \
    "its header and grids and as the reference of the comparison." ""
# Yosys reads the file as a cell library: "read", or its first warning
proc YosysRead {lib} {
    set rc [catch {exec env TMPDIR=/tmp yosys -q -p "read_liberty -lib [file normalize $lib]" 2>@1} log]
    set w [regexp -all -inline -line {^.*(?:Warning|ERROR).*$} $log]
    if {$rc || [llength $w]} { return "error: [string range [lindex [concat $w [list $log]] 0] 0 80]" }
    return read
}
set seqcells {}
foreach c [dict get $o cells] {
    set full [docap::kit::fullname $k $c]
    if {[docap::seq::is $k $full]} { lappend seqcells $full }
}
line "| corner | file | OpenSTA warnings | Yosys | cells written | cells failed |" "|---|---|---:|---|---:|---|"
set cmp [dict create]
dict for {corner lib} $libs {
    set warn [expr {[catch {docap::sta::check_liberty $lib} e] ? [llength [split [string trim $e] \n]] : 0}]
    set ys [YosysRead $lib]
    set written [llength [regexp -all -inline {\n    cell \(} [docap::liberty::readtext $lib]]]
    set failed [expr {[dict exists $::docap::corners::cellfailures $corner] ? [dict keys [dict get $::docap::corners::cellfailures $corner]] : {}}]
    line "| $corner | `[file tail $lib]` | $warn | $ys | $written | [join $failed {, }] |"
    set kc [docap::kit -pdk sky130A -lib sky130_fd_sc_hd -corner $corner -netlist [dict get $o netlist]]
    dict set cmp $corner [docap::seq::compare::pairs [dict get $kc liberty] $lib $seqcells]
}
line "" "## Against the kit's tables, per corner and arc class" "" \
    "Delays and transitions in % of the kit's value; constraints (which cross zero) in ps." "" \
    "| corner | class | points | median abs | worst abs | median % | signed median |" "|---|---|---:|---:|---:|---:|---:|"
set ts [dict get $k time_scale]
dict for {corner pairs} $cmp {
    dict for {cls s} [docap::seq::compare::summary $pairs $ts class] {
        line [format "| %s | %s | %d | %.1f ps | %.1f ps | %.1f %% | %+.1f ps (%+.1f %%) |" $corner $cls [dict get $s n] \
            [dict get $s median_ps] [dict get $s worst_ps] [dict get $s median_pct] \
            [dict get $s signed_median_ps] [dict get $s signed_median_pct]]
    }
}
# the power view against the kit's of each corner (docap::seq::power::compare:
# median of |error| / the worst signed error, entries)
line "" "## Power against the kit's tables, per corner" "" \
    "Relative to the kit's value, median of |error| / worst signed error (entries); the classes of" \
    "reports/seq_power.md (data pins and leakage miss at tt by convention and by model, GAPS.md" \
    "seq-power/data and seq-power/leakage)." "" \
    "| corner | clock pins | data pins | output increments | leakage states | cell_leakage_power |" "|---|---|---|---|---|---|"
set short [lmap c $seqcells {regsub {^sky130_fd_sc_hd__} $c {}}]
dict for {corner lib} $libs {
    set kc [docap::kit -pdk sky130A -lib sky130_fd_sc_hd -corner $corner -netlist [dict get $o netlist]]
    set data [docap::characterise -cells $short]
    set sum [docap::seq::power::compare::summary [docap::seq::power::compare::entries [dict get $kc liberty] $data]]
    set row "| $corner |"
    foreach cl {clock data output leakage cell_leakage} {
        set st [dict get $sum $cl]
        append row [format " %.1f %% / %+.1f %% (%d) |" [expr {100.0 * [dict get $st median]}] [expr {100.0 * [dict get $st worst]}] [dict get $st count]]
    }
    line $row
}
docap::util::write_atomic [dict get $o report] [join $L \n]\n
puts "[dict get $o report] written"
