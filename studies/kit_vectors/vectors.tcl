# vectors.tcl --
#
#	Which of docap's side vectors the kit's own tables follow, per
#	corner. The kit's Liberty gives most arcs one table with no `when`;
#	docap writes one table per side vector (`when`) and a default one,
#	the worst of them, which docap::compare sets against the kit's. For
#	each arc (cell, pin, related pin, sense, table type) where the kit
#	has one table and docap several, the median over the grid of
#	docap's value over the kit's is computed for every vector; the
#	vector whose median is nearest 1 is named, with the default's.
#
#	tclsh studies/kit_vectors/vectors.tcl -ours {TT.lib FF.lib}
#	?-corners {tt ff_n40C_1v95}? ?-cells {...}? ?-out FILE?
#
#	-ours: docap's Liberty files of the corners, in -corners' order
#	(written with every cell, e.g. by scripts/fidelity.tcl on the kit's
#	grid).

set here [file dirname [file normalize [info script]]]
set auto_path [linsert $auto_path 0 [file join [file dirname [file dirname $here]] lib]]
package require docap

set o [docap::util::parseargs vectors.tcl {ours "" corners {tt ff_n40C_1v95}
    cells {a221oi_2 fa_1 a2bb2o_1 mux2i_1 xnor2_1 o311ai_2 nor3_4 mux2i_4 xnor2_4 a21oi_4 o21ai_4} out ""} $argv]
if {[llength [dict get $o ours]] != [llength [dict get $o corners]]} {
    puts stderr "vectors.tcl: -ours names [llength [dict get $o ours]] files for [llength [dict get $o corners]] corners"
    exit 1
}

# the timing tables of a cell: dict {pin related sense type} -> list of
# {when values}
proc tables {path cell} {
    set out [dict create]
    set cb [docap::liberty::cellblock $path $cell]
    foreach p [docap::liberty::groups $cb pin] {
        foreach t [docap::liberty::groups $p timing] {
            set rel [docap::liberty::attr $t related_pin ""]
            set sense [docap::liberty::attr $t timing_sense ""]
            set when [docap::liberty::attr $t when -]
            foreach type {cell_rise cell_fall rise_transition fall_transition} {
                foreach g [docap::liberty::groups $t $type] {
                    set v [concat {*}[docap::liberty::numbers [docap::liberty::attr $g values]]]
                    dict lappend out [list [dict get $p name] $rel $sense $type] [list $when $v]
                }
            }
        }
    }
    return $out
}

proc median {l} {
    set l [lsort -real $l]
    set n [llength $l]
    expr {$n % 2 ? [lindex $l [expr {$n / 2}]] : ([lindex $l [expr {$n / 2 - 1}]] + [lindex $l [expr {$n / 2}]]) / 2.0}
}

set rows {}
foreach corner [dict get $o corners] ours [dict get $o ours] {
    set k [docap::kit -corner $corner -netlist magic_rc]
    foreach c [dict get $o cells] {
        set full [docap::kit::fullname $k $c]
        set kt [tables [dict get $k liberty] $full]
        set ot [tables $ours $full]
        dict for {key kl} $kt {
            if {[llength $kl] != 1 || ![dict exists $ot $key]} continue
            set kv [lindex $kl 0 1]
            set best ""; set bestd 1e9; set def ""
            foreach w [dict get $ot $key] {
                lassign $w when v
                if {[llength $v] != [llength $kv]} continue
                set m [median [lmap a $v b $kv {expr {$b > 0 ? $a / $b : [continue]}}]]
                if {$when eq "-"} { set def $m; continue }
                if {abs($m - 1) < $bestd} { set bestd [expr {abs($m - 1)}]; set best [list $when $m] }
            }
            if {$best eq "" || $def eq ""} continue
            lassign $best bw bm
            # the default is the worst vector: is the nearest vector it?
            set isdef [expr {abs($bm - $def) < 1e-9}]
            lappend rows [list $corner $c {*}$key $bw $bm $def $isdef]
        }
    }
}
set text "# The kit's tables against docap's side vectors\n\n"
append text "Made by `tclsh studies/kit_vectors/vectors.tcl -ours {[dict get $o ours]}` (commit [string trim [exec git -C $here rev-parse --short HEAD]]).\n\n"
append text "For each arc where the kit has one table and docap one per side vector: the vector whose values are nearest the kit's (median over the grid of docap / kit), and docap's default table (the worst vector) by the same median.\n\n"
foreach corner [dict get $o corners] {
    set n 0; set far 0; set near 0; set defs {}
    foreach r $rows {
        lassign $r rc c pin rel sense type bw bm def isdef
        if {$rc ne $corner} continue
        incr n; lappend defs $def
        if {abs($def - 1) > 0.10} { incr far; if {abs($bm - 1) <= 0.10} { incr near } }
    }
    append text "- $corner: $n arcs; docap's default (worst) over the kit's, median [format %.3f [median $defs]]; $far arcs off by more than 10 %, on $near of them another vector within 10 %\n"
}
append text "\nThe arcs whose default table is off the kit's by more than 10 % (median ratio), with the vector nearest the kit's:\n\n| corner | cell | pin | related | sense | table | default (worst) ratio | nearest vector | its ratio |\n|---|---|---|---|---|---|---:|---|---:|\n"
foreach r $rows {
    lassign $r corner c pin rel sense type bw bm def isdef
    if {abs($def - 1) <= 0.10} continue
    append text "| $corner | $c | $pin | $rel | $sense | $type | [format %.3f $def] | `$bw` | [format %.3f $bm] |\n"
}
if {[dict get $o out] ne ""} {
    set f [open [dict get $o out] w]; puts -nonewline $f $text; close $f
} else {
    puts -nonewline $text
}
