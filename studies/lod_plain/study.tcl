# study.tcl --
#
#	Whether the kit's plain SPICE netlist should carry a length of
#	diffusion (sa, sb, sd): the same cells characterised at tt on the kit's
#	grid with three variants of the plain subcircuit, each compared table
#	by table with the kit's tt Liberty:
#	  plain          the kit's SPICE subcircuit as shipped (no sa/sb/sd,
#	                 no ad/as/pd/ps)
#	  plain+cdl      every device given the kit CDL's values (the CDL
#	                 states sa = sb = 0.265 um, sd = 0.28 um on every
#	                 device of sky130_fd_sc_hd)
#	  plain+layout   every device given the sa/sb/sd of the matching
#	                 device of docap's Magic extraction (docap::lod, per
#	                 finger from the layout)
#	and, for reference, the Magic extraction itself (C only). A device of
#	the plain netlist is matched to a Magic device by model, width, gate
#	net and the unordered pair of channel nets; devices with the same key
#	are interchangeable (the same nets and size) and take the Magic
#	devices' values in the order found. The variant netlists are written
#	to -dir (outside the repository). Prints a Markdown table: per cell,
#	the median |error| of delay and slew (%) and the signed medians of
#	cell_rise and cell_fall (%).
#
#	tclsh studies/lod_plain/study.tcl ?-cells {...}? ?-dir DIR? ?-jobs N?

set here [file dirname [file normalize [info script]]]
lappend auto_path [file join [file dirname [file dirname $here]] lib]
package require docap

set o [docap::util::parseargs study.tcl {
    cells {inv_1 inv_2 clkinv_1 nand2_1 nor2_1 buf_1 inv_4 xnor2_1 clkinv_8 nor3_4}
    dir /tmp/docap-lod-plain jobs 0} $argv]
file mkdir [dict get $o dir]
set kp [docap::kit -corner tt -netlist spice -jobs [dict get $o jobs]]
set km [docap::kit -corner tt -netlist magic -jobs [dict get $o jobs]]
set full [lmap c [dict get $o cells] {docap::kit::fullname $kp $c}]

# devkey --
#
#	A device's key for matching the two netlists.

proc devkey {d} {
    list [dict get $d model] [format %.4g [dict get $d w]] [dict get $d g] [lsort [list [dict get $d d] [dict get $d s]]]
}

# variant --
#
#	The text of a variant subcircuit: the plain devices with sa/sb/sd
#	from the CDL (how cdl) or from the Magic extraction (how layout).

proc variant {plain magic how} {
    set pool [dict create]
    foreach d [dict get $magic devices] { dict lappend pool [devkey $d] $d }
    set L [list ".subckt [dict get $plain cell] [join [dict get $plain ports]]"]
    set n 0
    foreach d [dict get $plain devices] {
        set line "X[incr n] [dict get $d d] [dict get $d g] [dict get $d s] [dict get $d b] [dict get $d model] w=[format %.6g [expr {[dict get $d w]*1e6}]] l=[format %.6g [expr {[dict get $d l]*1e6}]]"
        if {$how eq "cdl"} {
            append line " sa=0.265 sb=0.265 sd=0.28"
        } else {
            set k [devkey $d]
            if {![dict exists $pool $k] || ![llength [dict get $pool $k]]} {
                return -code error "study.tcl: no Magic device of [dict get $plain cell] matches $k"
            }
            set m [lindex [dict get $pool $k] 0]
            dict set pool $k [lrange [dict get $pool $k] 1 end]
            append line [format " sa=%.6g sb=%.6g sd=%.6g" [expr {[dict get $m sa]*1e6}] [expr {[dict get $m sb]*1e6}] [expr {[dict get $m sd]*1e6}]]
        }
        lappend L $line
    }
    lappend L ".ends"
    return [join $L \n]
}

# measure --
#
#	Characterise the cells under a kit (each cell's netlist as put),
#	write every cell, compare with the kit: dict cell -> {delay slew
#	rise fall} in %.

proc measure {k full dir name} {
    set r [docap::characterise::each $k $full kit]
    if {[dict size [dict get $r failed]]} {
        return -code error "study.tcl: $name: [dict get $r failed]"
    }
    set p [file join $dir $name.lib]
    docap::liberty::write $k spice [dict get $r data] $p {}
    set by [dict create]
    foreach e [dict get [docap::compare::collect [dict get $k liberty] $p] entries] {
        lassign $e type cell - - err
        set cl [dict get $::docap::compare::classes $type]
        if {$cl in {delay slew}} { dict lappend by [list $cell $cl] [expr {abs($err)}] }
        if {$type in {cell_rise cell_fall}} { dict lappend by [list $cell $type] $err }
    }
    set out [dict create]
    foreach c [dict keys [dict get $r data]] {
        dict set out $c [lmap t {delay slew cell_rise cell_fall} {
            expr {100.0 * [docap::compare::Median [lsort -real [dict get $by [list $c $t]]]]}
        }]
    }
    return $out
}

set res [dict create]
foreach name {plain plain+cdl plain+layout} how {- cdl layout} {
    set k [docap::kit -corner tt -netlist spice -jobs [dict get $o jobs]]
    foreach c $full {
        set plain [docap::netlist::parse [dict get $k cell_spice] $c]
        if {$how eq "-"} {
            docap::netlist::put $k $c $plain
            continue
        }
        set f [file join [dict get $o dir] $c.$name.spice]
        set ch [open $f w]; puts $ch [variant $plain [docap::netlist::get $km $c] $how]; close $ch
        docap::netlist::put $k $c [docap::netlist::parse $f $c]
    }
    dict set res $name [measure $k $full [dict get $o dir] $name]
}
dict set res magic [measure [docap::kit -corner tt -netlist magic -jobs [dict get $o jobs]] $full [dict get $o dir] magic]

set commit [string trim [exec git -C [file dirname [file dirname $here]] rev-parse --short HEAD]]
set L [list "tt_025C_1v80 against the kit's tables at its grid points: delay / slew median |error| %; cell_rise / cell_fall signed median %." \
    "Made by \`tclsh studies/lod_plain/study.tcl[expr {[llength $argv] ? " $argv" : ""}]\` at commit $commit." "" \
    "| cell | plain | plain+cdl | plain+layout | magic |" "|---|---|---|---|---|"]
foreach c $full {
    set row "| [regsub {^.*__} $c {}] |"
    foreach name {plain plain+cdl plain+layout magic} {
        lassign [dict get $res $name $c] d s r f
        append row [format " %.1f / %.1f (%+.1f / %+.1f) |" $d $s $r $f]
    }
    lappend L $row
}
puts [join $L \n]
