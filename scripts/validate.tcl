# validate.tcl --
#
#	Validation of written spice-view Liberty against fresh ngspice runs:
#	unseen points (bilinear interpolation of the tables against
#	transistor-level runs between the grid values, gate 5 % on every
#	value, each arc's figure met or a row of GAPS.md) and planted faults.
#	Writes a short Markdown report per grid, and with several grids a
#	side-by-side summary.
#
#	tclsh scripts/validate.tcl ?-cells {clkinv_8 nand2_1 xnor2_1 ebufn_2 buf_1}?
#	?-grid {kit dense auto}? ?-report out/reports/validate.md? ?-seed 1?
#	?-random 3? ?-netlist spice? ?-jobs N? ?-midpoints all|alternate?
#	?-faults 1|0? ?-diagnose 1|0? ?-lib PATH?
#
#	Each grid's cells are characterised and written under
#	out/validate/<grid>/lib (kit: the kit's grid; dense: the geometric
#	midpoint of every interval added; auto: docap::grid::auto, refined
#	until fresh runs at every cell's centre meet 5 %). -lib checks a
#	written file instead (one grid, named by -grid). Reports: -report
#	for the kit grid, validate_<grid>.md beside it for the others, and
#	validate_grids.md with every grid side by side. -faults 1 (the
#	default) plants the faults in the kit grid's Liberty. -diagnose 1
#	(the default) simulates the refined cell of each value above the
#	gate (a diagnostic in the report, never a pass).
#	Exits 1 when a figure disagrees with GAPS.md (a miss without a row,
#	a row whose figure is met or whose count differs) or a fault is not
#	caught and not listed.

set here [file dirname [file normalize [info script]]]
lappend auto_path [file join [file dirname $here] lib]
package require docap

set o [docap::util::parseargs validate.tcl {
    lib "" cells {clkinv_8 nand2_1 xnor2_1 ebufn_2 buf_1} report out/reports/validate.md
    seed 1 random 3 netlist spice jobs 0 grid kit midpoints all faults 1 diagnose 1} $argv]
foreach g [dict get $o grid] {
    if {$g ni {kit dense auto}} {
        puts stderr "validate.tcl: unknown -grid \"$g\", must be a list of kit, dense and auto"
        exit 2
    }
}
if {[dict get $o lib] ne "" && [llength [dict get $o grid]] != 1} {
    puts stderr "validate.tcl: -lib checks one file: name its grid with -grid"
    exit 2
}
set k [docap::kit -pdk sky130A -lib sky130_fd_sc_hd -corner tt -netlist [dict get $o netlist] -jobs [dict get $o jobs]]
set cells [dict get $o cells]
docap::cells $cells
set bad 0
set results [dict create]
foreach grid [dict get $o grid] {
    set t0 [clock seconds]
    set lib [dict get $o lib]
    if {$lib eq ""} {
        set lib [docap::write_liberty -view spice -grid $grid -out [file join out validate $grid lib]]
    }
    set tc [expr {[clock seconds]-$t0}]
    set u [docap::validate::unseen $k $lib $cells -seed [dict get $o seed] -random [dict get $o random] \
        -midpoints [dict get $o midpoints] -diagnose [dict get $o diagnose]]
    set rows {}
    if {$grid eq "kit" && [dict get $o faults]} {
        set rows [docap::validate::faults $k $lib -cells $cells -dir [file join out validate faults]]
    }
    set cmd "tclsh scripts/validate.tcl -cells [list $cells] -grid $grid -seed [dict get $o seed] -random [dict get $o random] -netlist [dict get $o netlist] -midpoints [dict get $o midpoints] -faults [dict get $o faults] -diagnose [dict get $o diagnose]"
    if {[dict get $o lib] ne ""} { append cmd " -lib [dict get $o lib]" }
    set md [docap::validate::report $u $rows $cmd unseen/$grid]
    if {![llength $rows]} {
        set md [regsub {## Planted faults.*$} $md "## Planted faults: not run here (kit grid, -faults 1)\n"]
    }
    set rep [expr {$grid eq "kit" ? [dict get $o report] :
        [file join [file dirname [dict get $o report]] validate_$grid.md]}]
    docap::util::write_atomic $rep $md
    dict set results $grid [dict create u $u seconds $tc]
    foreach f [docap::validate::figures $u unseen/$grid] {
        puts "[dict get $f id]: [expr {[dict get $f met] ? "met" : "NOT met"}], [dict get $f measured]"
    }
    foreach m [docap::validate::tie [docap::validate::figures $u unseen/$grid]] { puts "GAPS: $m"; set bad 1 }
    foreach r $rows {
        if {[dict get $r fault] eq "miller"} {
            if {[catch {docap::gaps::judge fault/miller/sample [dict get $r caught] [docap::validate::Pct [dict get $r error]]} m]} {
                puts "GAPS: $m"; set bad 1
            }
        } elseif {![dict get $r caught]} {
            set bad 1
        }
    }
    puts "validate: $grid grid, report $rep, characterised in $tc s, [expr {[clock seconds]-$t0}] s in all"
}
if {[dict size $results] > 1} {
    set sum [file join [file dirname [dict get $o report]] validate_grids.md]
    docap::util::write_atomic $sum [docap::validate::gridsummary $results \
        "tclsh scripts/validate.tcl -cells [list $cells] -grid [list [dict get $o grid]] -seed [dict get $o seed] -random [dict get $o random] -netlist [dict get $o netlist] -midpoints [dict get $o midpoints] -faults [dict get $o faults] -diagnose [dict get $o diagnose]"]
    puts "validate: summary $sum"
}
exit $bad
