# library_rc.tcl --
#
#	What the Magic netlist's missing wiring resistance does to a cell:
#	the cell extracted by Magic with resistance (docap's own script,
#	templates/magic_extract.tcl, with extresist) against its C-only
#	extraction,
#	one arc's four tables at one input slew of the kit's grid and its
#	four largest loads, beside the kit's values (the reference only).
#	The whole-library report's explanation of the large-drive misses
#	(reports/library.md).
#
#	tclsh scripts/library_rc.tcl ?-cell inv_16? ?-from A? ?-to Y?
#	?-slew 3 (index into the kit's grid)? ?-jobs N?

set here [file dirname [file normalize [info script]]]
lappend auto_path [file join [file dirname $here] lib]
package require docap

set o [docap::util::parseargs library_rc.tcl {cell inv_16 from A to Y slew 3 jobs 0} $argv]
docap::kit -netlist magic -jobs [dict get $o jobs]
set k [docap::kit::current]
set cell [docap::kit::fullname $k [dict get $o cell]]
set g [docap::kit::grid $k $cell [dict get $o to] [dict get $o from]]
set si [dict get $o slew]
set slews [list [lindex [dict get $g slews] $si]]
set loads [lrange [dict get $g loads] end-3 end]
set arc ""
foreach a [docap::arcs::arcs $k $cell] {
    if {[dict get $a related_pin] eq [dict get $o from] && [dict get $a pin] eq [dict get $o to]} { set arc $a; break }
}
if {$arc eq ""} { return -code error "library_rc: no arc [dict get $o from] -> [dict get $o to] in $cell" }

# the RC extraction, in a work folder under the cache
set mag [file join [dict get $k mag_dir] $cell.mag]
set raw $cell.rc.spice
# docap's own extraction script (templates/magic_extract.tcl) with
# resistance, as -netlist magic_rc extracts it
set text [docap::magic::script $mag $cell $raw 1]
set f [open $mag rb]; set key [sha2::sha256 -hex "$text[read $f]"]; close $f
set dir [file join [docap::ngspice::cachedir] library rc-$key]
if {![file exists [file join $dir $raw]]} {
    set tmp $dir.tmp[pid]
    file delete -force $tmp; file mkdir $tmp
    docap::magic::Run $k $cell $tmp $text $raw
    file rename -force $tmp $dir
}
set rcfile [file join $dir $raw]
set f [open $rcfile]; set nres [regexp -all -line {^R} [read $f]]; close $f

proc tables {k cell arc slews loads} {
    set t [lindex [docap::measure::arctables $k [list [dict create cell $cell arc $arc slews $slews loads $loads]]] 0]
    return [docap::characterise::Worst [lmap {vi vt} $t {dict create tables $vt}]]
}
set c [tables $k $cell $arc $slews $loads]
# the same cell with the RC netlist: docap's parsed netlist (ports,
# devices for the cost estimate) pointing at the RC file
set nl [docap::netlist::get $k $cell]
dict set nl file $rcfile
dict set docap::netlist::cache [list magic [dict get $k cell_spice] $cell] $nl
set rc [tables $k $cell $arc $slews $loads]

# the kit's values at the same points (reference only)
set kc [docap::liberty::cellblock [dict get $k liberty] $cell]
set kit [dict create]
foreach p [docap::liberty::groups $kc pin] {
    if {[lindex [dict get $p name] 0] ne [dict get $o to]} continue
    foreach t [docap::liberty::groups $p timing] {
        if {[docap::liberty::attr $t related_pin ""] ne [dict get $o from] || [docap::liberty::attr $t when ""] ne ""} continue
        foreach tab {cell_rise cell_fall rise_transition fall_transition} {
            set tg [lindex [docap::liberty::groups $t $tab] 0]
            if {$tg eq "" || [dict exists $kit $tab]} continue
            dict set kit $tab [lrange [docap::liberty::numbers [lindex [docap::liberty::attr $tg values] $si]] end-3 end]
        }
    }
}
puts "$cell [dict get $o from]->[dict get $o to], slew [lindex $slews 0] ns, loads [join $loads {, }] pF; RC netlist: $nres resistors ($rcfile)"
puts [format "%-16s %-7s %s" table netlist "values (ns) and error against the kit"]
foreach tab {cell_rise cell_fall rise_transition fall_transition} {
    set kv [dict get $kit $tab]
    puts [format "%-16s %-7s %s" $tab kit [join [lmap x $kv {format %.4f $x}] {  }]]
    foreach name {C-only RC} d [list $c $rc] {
        set v [lindex [dict get $d $tab] 0]
        puts [format "%-16s %-7s %s" "" $name [join [lmap x $v y $kv {format "%.4f (%+.1f %%)" $x [expr {100.0 * ($x - $y) / $y}]}] {  }]]
    }
}
