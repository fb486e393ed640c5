# main.tcl --
#
#	The main job: characterise the mission's eight cells at tt on the
#	default netlist (magic_rc: Magic's extraction with wiring
#	resistance), the C-only Magic extraction and the kit's plain
#	netlists, write the Liberty
#	views, check that OpenSTA and Yosys read them, and compare them with
#	the kit's shipped tables.
#
#	tclsh scripts/main.tcl ?-out DIR? ?-cells {...}? ?-netlists {magic_rc magic spice}?
#	?-views {spice overlap junction sqlaw idsat}? ?-reports DIR?
#	?-corners all|shipped|extra|{names}? (every corner at once: the
#	spice view per corner, scripts/corners.tcl, instead of tt)

set here [file dirname [file normalize [info script]]]
lappend auto_path [file join [file dirname $here] lib]
package require docap

# The mission's eight cells, plus nand2_1 and buf_1: ABC's liberty mapper
# refuses a library without a NAND2/AND2 and a buffer, so Yosys could not
# map a design with the eight alone (measured: "Could not match both
# phases of AIG node", "ABC failed with status B").
set o [docap::util::parseargs main.tcl {
    out out/lib cells {a2bb2o_1 mux2i_1 fa_1 ebufn_2 nor3_4 xnor2_1 clkinv_8 o311ai_2 nand2_1 buf_1}
    netlists {magic_rc magic spice} views {spice overlap junction sqlaw idsat} reports out/reports
    gate 1 jobs 0 corners ""} $argv]
if {[dict get $o corners] ne ""} {
    # several corners: scripts/corners.tcl with this job's options
    set given $argv
    set argv {}
    foreach k {corners cells netlists reports gate jobs} { lappend argv -$k [dict get $o $k] }
    # -out when given (corners.tcl's own default keeps tt's out/lib apart)
    if {[lsearch -exact $given -out] >= 0} { lappend argv -out [dict get $o out] }
    source [file join $here corners.tcl]
    exit
}

set t0 [clock seconds]
set written {}
set paths {}
set qualified {}
set notwritten {}
set unmapped {}
foreach nl [dict get $o netlists] {
    docap::kit -pdk sky130A -lib sky130_fd_sc_hd -corner tt -netlist $nl -jobs [dict get $o jobs]
    docap::cells [dict get $o cells]
    foreach view [dict get $o views] {
        # analytic views are written once, from the plain netlist's run
        if {$nl ne "spice" && $view ne "spice"} continue
        # gate (a) leaves out each cell that misses it (docap::qualify),
        # and writes no file when none meets it
        if {[catch {docap::write_liberty -view $view -out [dict get $o out]} p]} {
            if {![string match "*no cell meets the accuracy gate*" $p]} { return -code error $p }
            lappend notwritten "$nl $view: [lindex [split $p \n] 0]"
            continue
        }
        dict lappend written $nl $p
        if {$view eq "spice"} { lappend qualified [list [docap::kit::current] $p] }
        docap::sta::check_liberty $p
        # Yosys and the path need their cells in the library: a library
        # gate (a) left them out of is reported, not timed
        set need {clkinv_8 xnor2_1 mux2i_1 nor3_4 ebufn_2}
        set lacks [lmap c [docap::qualify::lacks $p [lmap c $need {string cat sky130_fd_sc_hd__ $c}]] {regsub {^sky130_fd_sc_hd__} $c {}}]
        if {[catch {docap::sta::yosys_map $p} e]} { lappend unmapped "$nl $view: [lindex [split $e \n] 0]" }
        if {[llength $lacks]} {
            lappend paths [list $nl $view - - "[file tail $p] (not timed: [join $lacks {, }] left out by gate (a))"]
            continue
        }
        set r [docap::sta::time_path $p]
        lappend paths [list $nl $view [dict get $r max] [dict get $r min] [file tail $p]]
        docap::util::write_atomic [file join [dict get $o reports] path_${view}_$nl.txt] [dict get $r report]
    }
}
# one path timed under every view, side by side
set md "# One path under every view\n\nOpenSTA, `tests/cases/path5s.v` (clkinv_8, xnor2_1 A, mux2i_1 S, nor3_4 A, ebufn_2 A; the same path checked against one transistor-level netlist in `reports/path_chain.md`), a -> z, input transition 0.05 ns, load 5 fF.\n\n"
append md "| netlist | view | max arrival (ns) | min arrival (ns) | library |\n|---|---|---:|---:|---|\n"
foreach r $paths { append md "| [join $r { | }] |\n" }
append md "\nReproduce: `./run main` (reports in out/reports/path_<view>_<netlist>.txt).\n"
docap::util::write_atomic [file join [dict get $o reports] paths.md] $md
# compare each netlist's libraries with the kit; the gates are on the
# spice view only: median |error| of capacitance, delay and transition
# <= 25 % (plain) and <= 10 % (magic), each tied to GAPS.md
# (median/mission/<netlist>/<class>)
set fail {}
foreach nl [dict get $o netlists] {
    docap::kit -pdk sky130A -lib sky130_fd_sc_hd -corner tt -netlist $nl
    set bound [expr {$nl eq "spice" ? 0.25 : 0.10}]
    set spice [lsearch -all -inline [dict get $written $nl] *_spice*.lib]
    set others [lsearch -all -inline -not [dict get $written $nl] *_spice*.lib]
    if {[catch {docap::compare -libs $spice -hist [file join [dict get $o reports] hist] \
            -report [file join [dict get $o reports] compare_$nl.md] \
            -gate [dict create cap $bound delay $bound slew $bound] -gaps median/mission/$nl} err]} {
        lappend fail $err
    }
    if {[llength $others]} {
        # the closed forms against the kit: reported, not gated
        docap::compare -libs $others -hist [file join [dict get $o reports] hist] \
            -report [file join [dict get $o reports] compare_analytic.md] -gate none
    }
}
# the power view of the spice views against the kit: median |err| of
# output and of input internal power <= 25 % (plain) and <= 10 %
# (magic), tied to GAPS.md (power/internal/<netlist>/output|input); the
# full study is
# `tclsh scripts/power.tcl` (reports/power.md)
set plibs [dict create]
foreach nl [dict get $o netlists] {
    dict set plibs $nl [lindex [lsearch -all -inline [dict get $written $nl] *_spice*.lib] 0]
}
if {[catch {
    set pr [docap::compare::power::run [dict get [docap::kit::current] liberty] $plibs \
        [file join [dict get $o reports] hist] -gate [dict map {nl p} $plibs {expr {$nl eq "spice" ? 0.25 : 0.10}}] \
        -gaps power/internal]
    dict for {nl r} $pr {
        puts "main: $nl internal power median: output [format %.2f%% [expr {100*[dict get $r out median]}]] ([dict get $r out_verdict]), input [format %.2f%% [expr {100*[dict get $r in median]}]] ([dict get $r in_verdict])"
    }
} err]} { lappend fail $err }
# the qualified-count table (gate (a), docap::qualify)
set Q [docap::qualify::table $qualified]
if {[llength $notwritten]} { lappend Q "" "Not written (no cell meets gate (a)):" {*}[lmap x $notwritten {string cat "- " $x}] }
if {[llength $unmapped]} { lappend Q "" "Yosys could not map tests/cases/adder4.v with these libraries alone:" {*}[lmap x $unmapped {string cat "- " $x}] }
docap::util::write_atomic [file join [dict get $o reports] qualified.md] "# Cells that meet gate (a), tt\n\nReproduce: `./run main`.\n\n[join $Q \n]\n"
puts "main: [llength [concat {*}[dict values $written]]] libraries written in [expr {[clock seconds]-$t0}] s"
puts [join $Q \n]
if {[llength $fail]} {
    puts stderr [join $fail \n]
    if {[dict get $o gate]} { exit 1 }
}
