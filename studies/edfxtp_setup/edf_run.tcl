# edf_run.tcl -- edfxtp_1's setup/hold entries of D and DE as docap makes
# them (docap::seq::char::entries: the same points, every history's value),
# with an optional push-out criterion, against the kit's shipped tables.
#   tclsh studies/edfxtp_setup/edf_run.tcl ?-corner tt? ?-netlist magic? ?-pct kit|N? ?-pins {D DE}?
#       ?-types {setup_rising hold_rising}? ?-tables {rise_constraint fall_constraint}?
#       ?-points all|{{i j} ...}? ?-out FILE? ?-lib DIR? ?-cload INDEX?
array set o {-corner tt -netlist magic -pct kit -pins {D DE} -types {setup_rising hold_rising}
    -tables {rise_constraint fall_constraint} -points all -out "" -lib "" -cell edfxtp_1 -cload 0}
array set o $argv
set here [file dirname [file normalize [info script]]]
if {$o(-lib) eq ""} { set o(-lib) [file join [file dirname [file dirname $here]] lib] }
lappend auto_path $o(-lib)
package require docap
if {$o(-pct) ne "kit"} {
    proc ::docap::seq::char::Degrade {kit cell} { return $::o(-pct) }
}
set ::docap::seq::char::cload_index $o(-cload)
set k [docap::kit -pdk sky130A -lib sky130_fd_sc_hd -corner $o(-corner) -netlist $o(-netlist) -jobs 2]
set cell sky130_fd_sc_hd__$o(-cell)
set ts [dict get $k time_scale]
set kt [docap::seq::compare::Groups [docap::liberty::cellblock [dict get $k liberty] $cell]]
set pts $o(-points)
if {$pts eq "all"} { set pts {}; foreach i {0 1 2} { foreach j {0 1 2} { lappend pts [list $i $j] } } }
set recs {}
set t0 [clock seconds]
foreach p $o(-pins) {
    foreach ty $o(-types) {
        foreach tab $o(-tables) {
            set es [docap::seq::char::entries $k $cell [dict create type $ty pin $p table $tab points $pts]]
            lassign [dict get $kt [list $p CLK $ty $tab]] i1 i2 kv
            foreach e $es {
                set i [dict get $e i]; set j [dict get $e j]
                set kit [lindex $kv $i $j]
                set v [dict get $e value]
                # values rounded to 0.01 ps (library units ns) to keep the files small
                lappend recs [dict create pin $p type $ty table $tab i $i j $j sc [lindex $i1 $i] sd [lindex $i2 $j] \
                    kit $kit ours [format %.5f $v] histories [lmap h [dict get $e histories] {list [lindex $h 0] [format %.5f [lindex $h 1]]}]]
                puts [format "%-3s %-13s %-16s (%d,%d) ours %8.1f kit %8.1f err %+7.1f ps" $p $ty $tab $i $j \
                    [expr {$v*$ts/1e-12}] [expr {$kit*$ts/1e-12}] [expr {($v-$kit)*$ts/1e-12}]]
                foreach h [dict get $e histories] {
                    puts [format "        %8.1f  %s" [expr {[lindex $h 1]*$ts/1e-12}] [lindex $h 0]]
                }
            }
        }
    }
}
puts "wall [expr {[clock seconds]-$t0}] s"
if {$o(-out) ne ""} {
    set fh [open $o(-out) w]
    puts $fh [list corner $o(-corner) netlist $o(-netlist) pct $o(-pct) cload $o(-cload) ts $ts records $recs]
    close $fh
}
