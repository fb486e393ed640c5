# validate.tcl --
#
#	Validation of a written spice-view Liberty against fresh ngspice runs:
#	unseen points (bilinear interpolation of the tables against
#	transistor-level runs between the grid values, gate 5 %) and planted
#	faults (each must be caught). Writes a short Markdown report.
#
#	tclsh scripts/validate.tcl ?-lib PATH? ?-cells {clkinv_8 nand2_1 xnor2_1 ebufn_2 buf_1}?
#	?-report out/reports/validate.md? ?-seed 1? ?-random 3?
#	?-netlist spice? ?-jobs N? ?-grid kit|dense? ?-midpoints all|alternate?
#	?-faults 1|0?
#
#	Without -lib: out/lib's spice view when it holds every cell asked
#	for (./run main writes it), else the cells are characterised and
#	written under out/validate/lib. With -grid dense (and no -lib) the
#	cells are characterised on docap::kit::dense's grid (the geometric
#	midpoint of every interval of the kit's grid added) and written
#	under out/validate/dense/lib; the unseen points are then between the
#	dense grid's values. -midpoints alternate: the midpoint of every
#	second interval rather than of every one. -faults 0 (the default with -grid
#	dense): the planted faults are not run; they check the detection,
#	not the grid, and the Miller fault picks its pin among the
#	Liberty's cells (on clkinv_8 and xnor2_1 alone it picks xnor2_1/A,
#	whose overlap share is too small for the fault to move it by 10 %).
#	Exits 1 when a fault is not caught or an unseen point is above the
#	gate for another reason than the grid's or the time step's
#	resolution (see docap::validate::unseen).

set here [file dirname [file normalize [info script]]]
lappend auto_path [file join [file dirname $here] lib]
package require docap

set o [docap::util::parseargs validate.tcl {
    lib "" cells {clkinv_8 nand2_1 xnor2_1 ebufn_2 buf_1} report out/reports/validate.md
    seed 1 random 3 netlist spice jobs 0 grid kit midpoints all faults ""} $argv]
if {[dict get $o faults] eq ""} { dict set o faults [expr {[dict get $o grid] eq "kit"}] }
if {[dict get $o grid] ni {kit dense}} {
    puts stderr "validate.tcl: unknown -grid \"[dict get $o grid]\", must be kit or dense"
    exit 2
}
set t0 [clock seconds]
set k [docap::kit -pdk sky130A -lib sky130_fd_sc_hd -corner tt -netlist [dict get $o netlist] -jobs [dict get $o jobs]]
set cells [dict get $o cells]
set lib [dict get $o lib]
if {$lib eq "" && [dict get $o grid] eq "dense"} {
    docap::cells $cells
    set lib [docap::write_liberty -view spice -grid dense -out [file join out validate dense lib]]
} elseif {$lib eq ""} {
    set cand [file join out lib [docap::liberty::libname $k spice].lib]
    set have 0
    if {[file readable $cand]} {
        set text [docap::liberty::readtext $cand]
        set have 1
        foreach c $cells {
            if {[string first "cell (\"[docap::kit::fullname $k $c]\")" $text] < 0} { set have 0 }
        }
    }
    if {$have} {
        set lib $cand
    } else {
        docap::cells $cells
        set lib [docap::write_liberty -view spice -out [file join out validate lib]]
    }
}
set u [docap::validate::unseen $k $lib $cells -seed [dict get $o seed] -random [dict get $o random] \
    -midpoints [dict get $o midpoints]]
set rows {}
if {[dict get $o faults]} {
    set rows [docap::validate::faults $k $lib -cells $cells -dir [file join out validate [expr {[dict get $o grid] eq "dense" ? "dense/faults" : "faults"}]]]
}
set cmd "tclsh scripts/validate.tcl -lib $lib -cells [list $cells] -seed [dict get $o seed] -random [dict get $o random] -netlist [dict get $o netlist][expr {[dict get $o grid] eq "dense" ? " -grid dense" : ""}] -midpoints [dict get $o midpoints] -faults [dict get $o faults]"
set md [docap::validate::report $u $rows $cmd]
if {![dict get $o faults]} {
    set md [regsub {## Planted faults.*$} $md "## Planted faults: not run (-faults 0)\n"]
}
docap::util::write_atomic [dict get $o report] $md
foreach kind {delay transition} {
    set w [dict get $u worst $kind]
    puts [format "unseen: worst %s |error| %.2f%% (%s %s, slew %.4g, load %.4g)" $kind \
        [expr {100*[dict get $w error]}] [dict get $w arc] [dict get $w table] [dict get $w slew] [dict get $w load]]
}
set bad 0
foreach f [dict get $u failures] {
    set r [expr {[dict exists $f refined] ? [format %.2f%% [expr {100*[dict get $f refined]}]] : "-"}]
    puts [format "unseen: above the gate: %s %s slew %.4g load %.4g error %.2f%%; refined cell %s; %s" \
        [dict get $f arc] [dict get $f table] [dict get $f slew] [dict get $f load] [expr {100*[dict get $f error]}] $r \
        [expr {[dict get $f reason] eq "" ? "UNEXPLAINED" : "reason [dict get $f reason]"}]]
    if {[dict get $f reason] eq ""} { set bad 1 }
}
foreach r $rows { if {![dict get $r caught]} { set bad 1 } }
puts "validate: report [dict get $o report], [expr {[clock seconds]-$t0}] s"
exit $bad
