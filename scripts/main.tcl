# main.tcl --
#
#	The main job: characterise the mission's eight cells at tt on the
#	kit's plain netlists and on Magic extractions, write the Liberty
#	views, check that OpenSTA and Yosys read them, and compare them with
#	the kit's shipped tables.
#
#	tclsh scripts/main.tcl ?-out DIR? ?-cells {...}? ?-netlists {spice magic}?
#	?-views {spice overlap junction sqlaw idsat}? ?-reports DIR?

set here [file dirname [file normalize [info script]]]
lappend auto_path [file join [file dirname $here] lib]
package require docap

set o [docap::util::parseargs main.tcl {
    out out/lib cells {a2bb2o_1 mux2i_1 fa_1 ebufn_2 nor3_4 xnor2_1 clkinv_8 o311ai_2}
    netlists {spice magic} views {spice overlap junction sqlaw idsat} reports out/reports
    gate 1 jobs 0} $argv]

set t0 [clock seconds]
set written {}
foreach nl [dict get $o netlists] {
    docap::kit -pdk sky130A -lib sky130_fd_sc_hd -corner tt -netlist $nl -jobs [dict get $o jobs]
    docap::cells [dict get $o cells]
    foreach view [dict get $o views] {
        # analytic views are written once, from the plain netlist's run
        if {$nl ne "spice" && $view ne "spice"} continue
        set p [docap::write_liberty -view $view -out [dict get $o out]]
        dict lappend written $nl $p
        docap::sta::check_liberty $p
        docap::sta::yosys_map $p
    }
}
# compare each netlist's libraries with the kit; the gates are on the
# spice view only: median |error| <= 25 % (plain) and <= 10 % (magic)
set fail {}
foreach nl [dict get $o netlists] {
    docap::kit -pdk sky130A -lib sky130_fd_sc_hd -corner tt -netlist $nl
    set bound [expr {$nl eq "spice" ? 0.25 : 0.10}]
    set spice [lsearch -all -inline [dict get $written $nl] *_spice*.lib]
    set rep [file join [dict get $o reports] compare_$nl.md]
    set hist [file join [dict get $o reports] hist_$nl]
    if {[catch {docap::compare -libs [dict get $written $nl] -hist $hist -report $rep \
            -gate [dict create cap $bound delay $bound]} err]} {
        lappend fail $err
    }
}
puts "main: [llength [concat {*}[dict values $written]]] libraries written in [expr {[clock seconds]-$t0}] s"
if {[llength $fail]} {
    puts stderr [join $fail \n]
    if {[dict get $o gate]} { exit 1 }
}
