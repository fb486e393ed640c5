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

# The mission's eight cells, plus nand2_1, buf_1 and inv_1: ABC's
# liberty mapper needs an inverter, a buffer and a NAND2 (or AND2) in the
# library (docap::sta::mapcheck), so that Yosys can map a design with
# each library written once those cells meet gate (a).
set o [docap::util::parseargs main.tcl {
    out out/lib cells {a2bb2o_1 mux2i_1 fa_1 ebufn_2 nor3_4 xnor2_1 clkinv_8 o311ai_2 nand2_1 buf_1 inv_1}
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
# the commit the reports name (with a note when lib/ or scripts/ hold
# uncommitted changes)
set repo [file dirname $here]
if {[catch {string trim [exec git -C $repo rev-parse --short HEAD]} commit]} { set commit "unknown ($repo is no git checkout)" }
if {![catch {exec git -C $repo status --porcelain -- lib scripts templates} dirty] && [string trim $dirty] ne ""} {
    append commit " (with uncommitted changes)"
}
set written {}
set paths {}
set qualified {}
set notwritten {}
set unmapped {}
set mapped {}
set pathmiss {}
set pathjudged 0
# the path timed under each library, OpenSTA against the same chain
# simulated by ngspice (docap::path::check): tests/cases/path5s.v, or
# under a spice view that lacks one of its cells tests/cases/path4s.v
# (the small cells the sample adds), when that view holds those
set designs {
    path5s {clkinv_8 xnor2_1 mux2i_1 nor3_4 ebufn_2}
    path4s {inv_1 nand2_1 mux2i_1 buf_1}
}
foreach nl [dict get $o netlists] {
    docap::kit -pdk sky130A -lib sky130_fd_sc_hd -corner tt -netlist $nl -jobs [dict get $o jobs]
    docap::cells [dict get $o cells]
    foreach view [dict get $o views] {
        # the closed-form views are written once, from the plain
        # netlist's run, whole (their errors reported, not gated); the
        # spice view of each netlist holds the cells gate (a) kept, and
        # no file when none meets it
        if {$nl ne "spice" && $view ne "spice"} continue
        if {[catch {docap::write_liberty -view $view -out [dict get $o out]} p]} {
            if {![string match "*no cell meets the accuracy gate*" $p]} { return -code error $p }
            lappend notwritten "$nl $view: [lindex [split $p \n] 0]"
            continue
        }
        dict lappend written $nl $p
        if {$view eq "spice"} { lappend qualified [list [docap::kit::current] $p] }
        docap::sta::check_liberty $p
        # Yosys maps tests/cases/adder4.v with every library written; a
        # library that cannot be mapped names what it lacks and the gate
        # (a) medians that left those cells out, and fails the run
        set m [docap::sta::mapcheck $p]
        if {![dict get $m mapped]} { lappend unmapped "$nl $view: [dict get $m text]" } else { lappend mapped "$nl $view ([dict get $m cells] cells)" }
        set why {}
        set top ""
        dict for {d cells} $designs {
            set lacks [lmap c [docap::qualify::lacks $p [lmap c $cells {string cat sky130_fd_sc_hd__ $c}]] {regsub {^sky130_fd_sc_hd__} $c {}}]
            if {![llength $lacks]} { set top $d; break }
            lappend why "$d: [join $lacks {, }]"
        }
        if {$top eq ""} {
            lappend paths [list $nl $view - [file tail $p] "not timed: cells not in the library (left out by gate (a) or not characterised): [join $why {; }]"]
            continue
        }
        set r [docap::path::check -liberty $p -wirecap 0 -verilog [file join $docap::home tests cases $top.v] \
            -top $top -out [file join [dict get $o reports] path_${view}_$nl]]
        lappend paths [list $nl $view $top [file tail $p] $r]
        # gate (c) on the spice view's path (the closed-form views'
        # errors are reported, not gated)
        if {$view eq "spice"} {
            incr pathjudged
            set g [docap::qualify::paths $r]
            if {[dict get $g verdict] ne "met"} {
                lappend pathmiss "$nl spice view, $top: gate (c) missed: [join [dict get $g missed] {; }]"
            }
        }
    }
}
# the path under every library, each arrival beside the chain's run
set md "# One path under every library written\n\n"
append md "OpenSTA times a path, a -> z, input transition 0.05 ns, load 5 fF, no wire capacitance, under each library `./run main` writes: `tests/cases/path5s.v` (clkinv_8, xnor2_1 A, mux2i_1 S, nor3_4 A, ebufn_2 A) under the closed-form views (the plain netlist's cells, written whole: their errors are reported, not gated) and under the spice view of each netlist where gate (a) kept its five cells; where it did not, `tests/cases/path4s.v` (inv_1, nand2_1 A, mux2i_1 S, buf_1 A), the small cells the sample adds, when gate (a) kept those. Each arrival is set beside the same chain simulated by ngspice as one transistor-level netlist of that netlist's cells (docap::path::check; the side inputs that sensitise the path OpenSTA reported). Error = (OpenSTA - SPICE) / SPICE.\n\n"
append md "| netlist | view | design | launch a | end z | path | OpenSTA (ns) | SPICE (ns) | error | library |\n|---|---|---|---|---|---|---:|---:|---:|---|\n"
foreach r $paths {
    lassign $r nl view top file res
    if {[string match "not timed*" $res]} {
        append md "| $nl | $view | - | - | - | - | - | - | - | $file ($res) |\n"
        continue
    }
    foreach q [dict get $res paths] {
        append md "| $nl | $view | $top | [dict get $q from] | [dict get $q to] | [dict get $q kind] | [format %.4f [dict get $q sta]] | [format %.4f [dict get $q spice]] | [format %+.2f%% [expr {100*[dict get $q error]}]] | $file |\n"
    }
}
if {[llength $pathmiss]} {
    append md "\nGate (c) (worst |error| of a timed path <= 10 %, the spice views only) missed:\n\n[join [lmap x $pathmiss {string cat "- " $x}] \n]\n"
} elseif {$pathjudged} {
    append md "\nGate (c) (worst |error| of a timed path <= 10 %) is met on every spice view's path timed above.\n"
} else {
    append md "\nGate (c) judged no path: no spice view holds the cells of either path.\n"
}
append md "\nReproduce: `./run main` at commit $commit (the decks and SPEF in out/reports/path_<view>_<netlist>/).\n"
docap::util::write_atomic [file join [dict get $o reports] paths.md] $md
# compare each netlist's libraries with the kit; the gates are on the
# spice view only: median |error| of capacitance, delay and transition
# <= 25 % (plain) and <= 10 % (magic), each tied to GAPS.md
# (median/mission/<netlist>/<class>)
set fail $pathmiss
foreach nl [dict get $o netlists] {
    docap::kit -pdk sky130A -lib sky130_fd_sc_hd -corner tt -netlist $nl
    set bound [dict get $docap::qualify::bounds $nl]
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
if {[llength $mapped]} { lappend Q "" "Yosys maps tests/cases/adder4.v with each of these libraries alone: [join $mapped {, }]." }
if {[llength $unmapped]} {
    lappend Q "" "Yosys could not map tests/cases/adder4.v with these libraries alone (the specification's check: a failure of the run):" {*}[lmap x $unmapped {string cat "- " $x}]
    lappend fail "main: Yosys cannot map tests/cases/adder4.v with [llength $unmapped] written librar[expr {[llength $unmapped] == 1 ? "y" : "ies"}]:\n[join $unmapped \n]"
}
docap::util::write_atomic [file join [dict get $o reports] qualified.md] "# Cells that meet gate (a), tt\n\nReproduce: `./run main` at commit $commit.\n\n[join $Q \n]\n"
puts "main: [llength [concat {*}[dict values $written]]] libraries written in [expr {[clock seconds]-$t0}] s"
puts [join $Q \n]
if {[llength $fail]} {
    puts stderr [join $fail \n]
    if {[dict get $o gate]} { exit 1 }
}
