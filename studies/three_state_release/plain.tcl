# plain.tcl --
#
#	Why ebufn_2's three_state_disable cell_rise (0 to Z) is early on the
#	kit's plain netlist: the release points of TE_B -> Z (docap::measure,
#	what "release", the written convention) run on netlists that take
#	from Magic's extraction one thing at a time, each compared entry by
#	entry with the kit's disable tables (median |ours - kit| / kit, %,
#	and the median signed error):
#	  plain          the kit's SPICE subcircuit
#	  plain+geom     with Magic's drain and source areas and perimeters
#	                 (ad as pd ps) on the matching devices
#	  plain+cnode    with Magic's capacitors on the nodes named by -nodes
#	  plain+both     the two above
#	  magic          Magic's extraction (C only)
#	The variant netlists are written to -dir (outside the repository), in
#	micrometres as the kit's models are scaled (.option scale=1e-6).
#
#	tclsh studies/three_state_release/plain.tcl ?-cell ebufn_2?
#	?-nodes {a_214_47#}? ?-dir /tmp/docap-plain? ?-jobs N?

set here [file dirname [file normalize [info script]]]
lappend auto_path [file join [file dirname [file dirname $here]] lib]
package require docap

set o [docap::util::parseargs plain.tcl {cell ebufn_2 nodes {a_214_47#} dir /tmp/docap-plain jobs 0} $argv]
file mkdir [dict get $o dir]
set kp [docap::kit -corner tt -netlist spice -jobs [dict get $o jobs]]
set km [docap::kit -corner tt -netlist magic -jobs [dict get $o jobs]]
set full [docap::kit::fullname $kp [dict get $o cell]]
set plain [docap::netlist::get $kp $full]
set magic [docap::netlist::get $km $full]

# a device's key for matching the two netlists: model, width, gate and
# the unordered pair of channel nodes
proc devkey {d} {
    list [dict get $d model] [format %.4g [dict get $d w]] [dict get $d g] [lsort [list [dict get $d d] [dict get $d s]]]
}

# the variant's subcircuit text: plain devices (with Magic's geometry when
# geom), plus Magic's capacitors on the chosen nodes when cnode
proc variant {plain magic geom cnode nodes} {
    set pool [dict create]
    foreach d [dict get $magic devices] { dict lappend pool [devkey $d] $d }
    set L [list ".subckt [dict get $plain cell] [join [dict get $plain ports]]"]
    set n 0
    foreach d [dict get $plain devices] {
        set line "X[incr n] [dict get $d d] [dict get $d g] [dict get $d s] [dict get $d b] [dict get $d model] w=[format %.6g [expr {[dict get $d w]*1e6}]] l=[format %.6g [expr {[dict get $d l]*1e6}]]"
        if {$geom} {
            set k [devkey $d]
            if {![dict exists $pool $k] || ![llength [dict get $pool $k]]} {
                return -code error "plain.tcl: no Magic device matches $k"
            }
            set m [lindex [dict get $pool $k] 0]
            dict set pool $k [lrange [dict get $pool $k] 1 end]
            # the pair may be the other way round in Magic's device
            if {[dict get $m d] eq [dict get $d d]} {
                set ad [dict get $m ad]; set as [dict get $m as]; set pd [dict get $m pd]; set ps [dict get $m ps]
            } else {
                set ad [dict get $m as]; set as [dict get $m ad]; set pd [dict get $m ps]; set ps [dict get $m pd]
            }
            append line [format " ad=%.6g as=%.6g pd=%.6g ps=%.6g" [expr {$ad*1e12}] [expr {$as*1e12}] [expr {$pd*1e6}] [expr {$ps*1e6}]]
        }
        lappend L $line
    }
    if {$cnode} {
        foreach c [dict get $magic caps] {
            lassign $c name a b v
            if {$a in $nodes || $b in $nodes} { lappend L "$name $a $b $v" }
        }
    }
    lappend L ".ends"
    return [join $L \n]
}

source [file join $here kit_tables.tcl]
set kt [kittables $kp $full]

set L [list "[dict get $kp opcond], $full TE_B -> Z three_state_disable against the kit: median |error| % (median signed error %); nodes given Magic's capacitors: [dict get $o nodes]" "" \
    "| netlist | cell_rise | cell_fall |" "|---|---:|---:|"]
foreach {name geom cnode} {plain 0 0 plain+geom 1 0 plain+cnode 0 1 plain+both 1 1 magic - -} {
    if {$name eq "magic"} {
        set k $km
    } else {
        set k $kp
        set f [file join [dict get $o dir] $full.$name.spice]
        set ch [open $f w]; puts $ch [variant $plain $magic $geom $cnode [dict get $o nodes]]; close $ch
        docap::netlist::put $k $full [docap::netlist::parse $f $full]
    }
    set jobs {}
    foreach a [docap::arcs::arcs $k $full] {
        if {[dict get $a timing_type] ne "three_state_disable"} continue
        set g [docap::zload::grid $k $full [dict get $a pin] [dict get $a related_pin]]
        lappend jobs [dict create cell $full arc $a slews [dict get $g slews] loads [dict get $g loads]]
    }
    set r [lindex [docap::measure::arctables $k $jobs] 0]
    set row "| $name |"
    foreach tab {cell_rise cell_fall} {
        set abs {}; set sig {}
        foreach vi [dict keys $r] {
            if {![dict exists $r $vi $tab]} continue
            foreach orow [dict get $r $vi $tab] krow [dict get $kt $tab] {
                foreach x $orow y $krow {
                    lappend abs [expr {abs($x - $y) / abs($y)}]
                    lappend sig [expr {($x - $y) / abs($y)}]
                }
            }
        }
        append row [format " %.1f (%+.1f) |" [expr {100.0 * [docap::compare::Median [lsort -real $abs]]}] \
            [expr {100.0 * [docap::compare::Median [lsort -real $sig]]}]]
    }
    lappend L $row
}
puts [join $L \n]
