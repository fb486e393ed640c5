# gaps_out.tcl --
#
#	The rows of GAPS.md for the cells gate (a) left out of written
#	libraries (docap::qualify), made from the libraries' own header
#	comments: each file's library, netlist and corner, the cells it
#	holds and the cells it lists as left out with their measured
#	errors. For each file, a row out/<lib>/<netlist>/<corner>/<cell> is
#	added (or its measured errors replaced) for every cell left out,
#	and removed for every cell the file holds. Rows of other cells are
#	kept. The command column is -command, with the commit of HEAD.
#
#	-grid names the grid the libraries were written on when it is not the
#	kit's (docap::gaps::outid).
#
#	tclsh scripts/gaps_out.tcl -libs {a.lib b.lib} -command "..." ?-gaps GAPS.md?
#	?-grid kit|sample|dense?

set here [file dirname [file normalize [info script]]]
lappend auto_path [file join [file dirname $here] lib]
package require docap

set o [docap::util::parseargs gaps_out.tcl [dict create libs "" command "" gaps [docap::gaps::path] grid kit] $argv]
if {![llength [dict get $o libs]]} { return -code error "gaps_out.tcl: -libs names no Liberty file" }
if {[dict get $o command] eq ""} { return -code error "gaps_out.tcl: -command is empty (the command that wrote the libraries)" }
set commit [string trim [exec git -C [file dirname $here] rev-parse --short HEAD]]

set f [open [dict get $o gaps]]; set lines [split [read $f] \n]; close $f
foreach path [dict get $o libs] {
    set x [docap::qualify::header $path]
    set lib [dict get $x lib]
    set kit [dict create lib $lib netlist [dict get $x netlist] opcond [dict get $x corner]]
    # drop this file's cells, then add a row per cell left out
    set drop {}
    foreach c [concat [dict get $x held] [dict keys [dict get $x left]]] { lappend drop [docap::gaps::outid $kit $c [dict get $o grid]] }
    set lines [lmap l $lines {
        if {[regexp {^\| (\S+) \|} $l -> id] && $id in $drop} continue
        set l
    }]
    dict for {c t} [dict get $x left] {
        lappend lines "| [docap::gaps::outid $kit $c [dict get $o grid]] | gate (a): median abs error per class <= [dict get $x bound] % against the kit's [dict get $x corner] tables ([dict get $x netlist] netlist) | [string map {| /} $t] | `[dict get $o command]` at $commit | left out of the written library by docap::qualify |"
    }
}
# the file ends in one newline
while {[llength $lines] && [lindex $lines end] eq ""} { set lines [lrange $lines 0 end-1] }
docap::util::write_atomic [dict get $o gaps] "[join $lines \n]\n"
puts "[dict get $o gaps]: [llength [lsearch -all -regexp $lines {^\| out/}]] out/ rows"
