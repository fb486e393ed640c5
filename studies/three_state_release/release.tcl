# release.tcl --
#
#	The choice of docap's three_state_disable measurement: the release
#	points (docap::measure, what "release") of five three-state cells
#	run at each held level (zhold) and current fraction (zrelease) in
#	the lists below, on the kit's slews, and compared entry by entry
#	with the kit's disable tables at the same corner: per cell and table
#	the median |ours - kit| / kit over the table's entries, and the
#	table's spread along the load axis (ours by construction none).
#	Writes the tables to standard output (study.md beside this file
#	holds them with the command and commit).
#
#	tclsh studies/three_state_release/release.tcl ?-netlist magic|spice?
#	?-cells {...}? ?-holds {0.5 1.0}? ?-fractions {0.15 0.1 0.075 0.05}?
#	?-corner tt? ?-jobs N?

set here [file dirname [file normalize [info script]]]
lappend auto_path [file join [file dirname [file dirname $here]] lib]
package require docap

set o [docap::util::parseargs release.tcl {netlist magic cells {ebufn_1 ebufn_2 ebufn_8 einvp_1 einvn_1}
    holds {0.5 1.0} fractions {0.15 0.1 0.075 0.05} corner tt models discrete jobs 0} $argv]
set k [docap::kit -corner [dict get $o corner] -netlist [dict get $o netlist] -models [dict get $o models] -jobs [dict get $o jobs]]

source [file join $here kit_tables.tcl]

set jobs {}; set kt [dict create]
foreach c [dict get $o cells] {
    set full [docap::kit::fullname $k $c]
    foreach a [docap::arcs::arcs $k $full] {
        if {[dict get $a timing_type] ne "three_state_disable"} continue
        set g [docap::zload::grid $k $full [dict get $a pin] [dict get $a related_pin]]
        lappend jobs [dict create cell $full arc $a slews [dict get $g slews] loads [dict get $g loads]]
        dict set kt $c [kittables $k $full]
    }
}
set L [list "[dict get $k opcond], [dict get $o netlist] netlists: median |ours - kit| / kit (%) of each three_state_disable table" ""]
set head "| held level | fraction |"; set rule "|---:|---:|"
foreach c [dict get $o cells] { foreach tab {cell_rise cell_fall} { append head " $c $tab |"; append rule "---:|" } }
lappend L "$head worst |" "$rule---:|"
foreach h [dict get $o holds] {
    foreach f [dict get $o fractions] {
        set docap::measure::zhold $h
        set docap::measure::zrelease $f
        set res [docap::measure::arctables $k $jobs]
        set row "| $h | $f |"; set worst 0.0
        foreach c [dict get $o cells] r $res {
            foreach tab {cell_rise cell_fall} {
                set errs {}
                foreach vi [dict keys $r] {
                    if {![dict exists $r $vi $tab]} continue
                    foreach orow [dict get $r $vi $tab] krow [dict get $kt $c $tab] {
                        foreach x $orow y $krow { lappend errs [expr {abs($x - $y) / abs($y)}] }
                    }
                }
                set m [expr {100.0 * [docap::compare::Median [lsort -real $errs]]}]
                set worst [expr {max($worst, $m)}]
                append row " [format %.1f $m] |"
            }
        }
        lappend L "$row [format %.1f $worst] |"
    }
}
puts [join $L \n]
