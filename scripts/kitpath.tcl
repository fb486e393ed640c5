# kitpath.tcl --
#
#	A design's timed paths under docap's default Liberty against the
#	kit's shipped Liberty of the same corner (docap::path::kitpaths,
#	judged by gate (c)'s bound, docap::qualify::paths): every cell type
#	of the design characterised on the default netlist at each corner on
#	the kit's grid, written by docap::write_liberty (gate (a) leaves out
#	a cell that misses, and the design then cannot be timed under that
#	library: named as such), and the design's end ports' arrivals
#	compared. The report also gives the same design timed under a
#	library of every characterised cell (no gate), so a left-out cell's
#	effect on the path is seen.
#
#	tclsh scripts/kitpath.tcl ?-design DIR? ?-top NAME?
#	?-corners {tt ff_n40C_1v95}? ?-netlist magic_rc? ?-out DIR?
#	?-report FILE? ?-jobs N?
#
#	-design holds NAME.v, NAME.spef and NAME.sdc (tests/cases/gcd_path);
#	the end ports judged are those the SDC gives a set_load.

set here [file dirname [file normalize [info script]]]
lappend auto_path [file join [file dirname $here] lib]
package require docap

set o [docap::util::parseargs kitpath.tcl {
    design tests/cases/gcd_path top gcd_path corners {tt ff_n40C_1v95} netlist magic_rc
    out out/kitpath report reports/kitpath.md jobs 0} $argv]
set dir [dict get $o design]
set top [dict get $o top]
set design [dict create top $top]
foreach {k ext} {verilog v spef spef sdc sdc} {
    dict set design $k [file join $dir $top.$ext]
    if {![file readable [dict get $design $k]]} {
        puts stderr "kitpath.tcl: no [dict get $design $k]"
        exit 1
    }
}
# the end ports: those the SDC gives a load (the capturing flops' D)
set f [open [dict get $design sdc]]; set sdc [read $f]; close $f
set ends [lmap {- p} [regexp -all -inline -line {^set_load\s.*\[get_ports\s+(\S+)\]} $sdc] {set p}]
if {![llength $ends]} {
    puts stderr "kitpath.tcl: [dict get $design sdc] gives no port a set_load: no end port"
    exit 1
}
dict set design ends [lsort -unique $ends]
set commit [string trim [exec git -C [file dirname $here] rev-parse --short HEAD]]
set cmd "tclsh scripts/kitpath.tcl[expr {[llength $argv] ? " $argv" : ""}]"
set t0 [clock seconds]
set d [docap::path::design [dict get $design verilog] $top]
set types [lsort -unique [lmap i [dict get $d instances] {dict get $i cell}]]

set L [list "# $top under docap's Liberty against the kit's" "" \
    "The design \`$dir/$top.v\` (its wires from \`$top.spef\`, its conditions from \`$top.sdc\`; \`$dir/README.md\` says where it comes from) timed by OpenSTA under docap's Liberty of its [llength $types] cell types and under the kit's shipped Liberty of the same corner: each end port's latest and earliest arrival, rising and falling; error = (docap - kit) / kit, judged by gate (c)'s bound of [expr {100*$::docap::qualify::path}] % (\`docap::path::kitpaths\`, \`docap::qualify::paths\`). docap's cells on the [dict get $o netlist] netlist on the kit's grid." "" \
    "Cells: [join [lmap c $types {regsub {^.*__} $c {}}] {, }]." ""]
set fail 0
foreach corner [dict get $o corners] {
    set k [docap::kit -corner $corner -netlist [dict get $o netlist] -jobs [dict get $o jobs]]
    docap::cells $types
    set out [file join [dict get $o out] $corner]
    set gated [docap::write_liberty -view spice -out [file join $out gated]]
    set left [docap::qualify::leftout $gated]
    # every characterised cell, no gate: the same runs (memoized)
    lassign [docap::Characterised $k [docap::cells $types] kit] data failed
    set all [file join $out all [docap::liberty::libname $k spice].lib]
    file mkdir [file dirname $all]
    docap::liberty::write $k spice $data $all $failed
    lappend L "## [dict get $k liberty_corner]" ""
    if {[dict size $left]} {
        lappend L "Left out by gate (a): [join [lmap c [dict keys $left] {regsub {^.*__} $c {}}] {, }] (their errors in the file's header)." ""
    }
    foreach {what lib} [list "docap's Liberty (gate (a) applied)" $gated "every cell written (no gate)" $all] {
        if {[catch {docap::path::kitpaths [dict get $k liberty] $lib $design} r]} {
            lappend L "Under $what: not timed: [lindex [split $r \n] 0]" ""
            if {$lib eq $gated} { set fail 1 }
            continue
        }
        set v [docap::qualify::paths $r]
        if {$lib eq $gated && [dict get $v verdict] ne "met"} { set fail 1 }
        lappend L "Under $what: gate (c) [dict get $v verdict], worst [format %.2f [expr {100*[dict get $v worst]}]] % over [dict get $v n] end arrivals." "" \
            "| end | edge | kit (ns) | docap (ns) | error |" "|---|---|---:|---:|---:|"
        foreach p [dict get $r paths] {
            lappend L [format "| %s | %s | %.4f | %.4f | %+.2f %% |" [dict get $p to] [dict get $p kind] [dict get $p kit] [dict get $p ours] [expr {100*[dict get $p error]}]]
        }
        lappend L ""
    }
}
lappend L "Made by \`$cmd\` at commit $commit ([docap::ngspice::maxjobs] jobs, [expr {[clock seconds] - $t0}] s wall)."
file mkdir [file dirname [dict get $o report]]
docap::util::write_atomic [dict get $o report] "[join $L \n]\n"
puts [join $L \n]
exit $fail
