# pincap_study.tcl --
#
#	Which pin-capacitance measurement reproduces the kit's values: held
#	or switching runs, charge over the input ramp or over the whole run,
#	at three input slews of the grid. Writes a Markdown table.
#
#	tclsh scripts/pincap_study.tcl ?-out reports/pincap.md? ?-netlist spice?

set here [file dirname [file normalize [info script]]]
lappend auto_path [file join [file dirname $here] lib]
package require docap
set o [docap::util::parseargs pincap_study.tcl {out reports/pincap.md netlist spice
    cells {a2bb2o_1 mux2i_1 fa_1 ebufn_2 nor3_4 xnor2_1 clkinv_8 o311ai_2}} $argv]
set k [docap::kit -netlist [dict get $o netlist]]
set cells [docap::cells [dict get $o cells]]
set pins {}
foreach c $cells {
    foreach p [dict get [docap::netlist::get $k $c] inputs] { lappend pins [list $c $p] }
}
# the kit's values: the reference only
set ref [dict create]
foreach cp $pins {
    lassign $cp c p
    foreach g [docap::liberty::groups [docap::liberty::cellblock [dict get $k liberty] $c] pin] {
        if {[lindex [dict get $g name] 0] ne $p} continue
        dict set ref $cp rise [docap::liberty::attr $g rise_capacitance]
        dict set ref $cp fall [docap::liberty::attr $g fall_capacitance]
    }
}
set grid [docap::kit::grid $k [lindex $cells 0] [lindex [dict get [docap::netlist::get $k [lindex $cells 0]] outputs] 0]]
set load [lindex [dict get $grid loads] 3]
set rows {}
foreach si {1 3 5} {
    set slew [lindex [dict get $grid slews] $si]
    foreach window {ramp full} {
        set r [docap::measure::pincap $k $pins $slew $load $window]
        foreach kind {held switching} {
            set errs {}
            foreach cp $pins {
                foreach e {rise fall} {
                    set v [expr {[dict exists $r $cp $e $kind] ? [dict get $r $cp $e $kind] : [dict get $r $cp $e switching]}]
                    lappend errs [expr {abs($v - [dict get $ref $cp $e]) / [dict get $ref $cp $e]}]
                }
            }
            set s [lsort -real $errs]
            set med [lindex $s [expr {[llength $s]/2}]]
            lappend rows [format "| %.4f | %s | %s | %.1f %% | %.1f %% |" $slew $window $kind [expr {100*$med}] [expr {100*[lindex $s end]}]]
        }
    }
}
set md "# Pin capacitance: which measurement matches the kit\n\n"
append md "Cells: [join [dict get $o cells] {, }] ([llength $pins] pins, rise and fall), netlist [dict get $o netlist], tt, switching load [format %.5f $load] pF.\n"
append md "Held = a side vector for which the pin moves no output (switching where none exists); switching = the mean over sensitising vectors.\n"
append md "Window ramp = charge from the source over the input ramp only; full = ramp plus settling.\n\n"
append md "| slew (ns) | window | kind | median abs error | worst abs error |\n|---|---|---|---|---|\n"
append md [join $rows \n]\n
append md "\nReproduce: `tclsh scripts/pincap_study.tcl -netlist [dict get $o netlist]`\n"
docap::util::write_atomic [dict get $o out] $md
puts $md
