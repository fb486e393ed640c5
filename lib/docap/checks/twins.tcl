# twins.tcl --
#
#	Cells of two libraries side by side (sky130_fd_sc_hd and its hdll
#	twins): one arc per cell read from our written Liberty and from each
#	kit's shipped Liberty at three reference points of the arc's own grid
#	(smallest, middle and largest index pair), the input pin's
#	capacitance, the cell's LEF area, and the hdll/hd ratios of ours
#	against the kits'. Used by scripts/hdll.tcl for reports/hdll.md.
#	The kits' values are read as the reference only (compare's RefTable:
#	for hdll the entry-wise worst of its state-dependent groups, as our
#	plain group is the worst over the sensitising vectors).

namespace eval ::docap::twins {
    namespace export arc report
    variable tables {cell_rise cell_fall rise_transition fall_transition}
}

# docap::twins::arc --
#
#	One arc of a cell in a written Liberty and in the kit's.
#
# Arguments:
#	ours	our Liberty file
#	ref	the kit's Liberty file (plain or .gz)
#	cell	full cell name
#	related	the input pin of the arc
#
# Results:
#	A dict: pin (output), sense, cap {ours kit} (the related pin's
#	capacitance), points (three {slew load} pairs, library units, of
#	our grid: the kit's or every other point of it), tables (name ->
#	list of three {ours kit}). An error naming what is missing (cell,
#	pin, arc, table, or a grid that is neither) in either file.

proc ::docap::twins::arc {ours ref cell related} {
    variable tables
    set oc [::docap::liberty::cellblock $ours $cell]
    set kc [::docap::compare::RefCell $ref $cell]
    if {$kc eq ""} { return -code error "docap::twins: no cell $cell in $ref" }
    set kpins [dict create]
    foreach p [::docap::liberty::groups $kc pin] { dict set kpins [lindex [dict get $p name] 0] $p }
    set res [dict create]
    foreach p [::docap::liberty::groups $oc pin] {
        set pn [lindex [dict get $p name] 0]
        if {$pn eq $related} {
            if {![dict exists $kpins $pn]} { return -code error "docap::twins: no pin $pn of $cell in $ref" }
            dict set res cap [list [::docap::liberty::attr $p capacitance] \
                [::docap::liberty::attr [dict get $kpins $pn] capacitance]]
        }
        foreach t [::docap::liberty::groups $p timing] {
            set key [::docap::compare::TimingKey $t]
            lassign $key rel sense type when
            if {$rel ne $related || $type ne "combinational" || $when ne "" || [dict exists $res pin]} continue
            if {![dict exists $kpins $pn]} { return -code error "docap::twins: no pin $pn of $cell in $ref" }
            dict set res pin $pn
            dict set res sense $sense
            foreach tab $tables {
                set og [lindex [::docap::liberty::groups $t $tab] 0]
                set kg [::docap::compare::RefTable [dict get $kpins $pn] $key $tab]
                if {$og ne "" && $kg ne ""} { lassign [::docap::compare::Aligned $og $kg $p [dict get $kpins $pn]] og kg }
                # our grid the kit's, or a subset of it (-grid sample):
                # the kit's values at our points
                set gm ""
                if {$og ne "" && $kg ne "" && ![::docap::compare::SameGrid $og $kg]} {
                    set gm [::docap::compare::GridMap $kg $og]
                }
                if {$og eq "" || $kg eq "" || (![::docap::compare::SameGrid $og $kg] && $gm eq "")} {
                    return -code error "docap::twins: $cell $pn/$related $tab: no table on the same grid in $ours and $ref"
                }
                set s [::docap::liberty::numbers [::docap::liberty::attr $og index_1]]
                set l [::docap::liberty::numbers [::docap::liberty::attr $og index_2]]
                set or [::docap::compare::Rows $og]; set kr [::docap::compare::Rows $kg]
                if {$gm ne ""} {
                    lassign $gm mi mj
                    set kr [lmap ii $mi {set r [lindex $kr $ii]; lmap jj $mj {lindex $r $jj}}]
                }
                set pts {}; set vals {}
                foreach i [list 0 [expr {[llength $s] / 2}] [expr {[llength $s] - 1}]] \
                        j [list 0 [expr {[llength $l] / 2}] [expr {[llength $l] - 1}]] {
                    lappend pts [list [lindex $s $i] [lindex $l $j]]
                    lappend vals [list [lindex $or $i $j] [lindex $kr $i $j]]
                }
                dict set res points $pts
                dict set res tables $tab $vals
            }
        }
    }
    foreach k {cap pin} {
        if {![dict exists $res $k]} {
            return -code error "docap::twins: no [expr {$k eq "cap" ? "input pin" : "combinational arc from"} ] $related of $cell in $ours"
        }
    }
    return $res
}

# docap::twins::Ratio --
#
#	b/a formatted, or "—" when a is zero.

proc ::docap::twins::Ratio {a b} {
    if {$a == 0} { return — }
    return [format %.3f [expr {double($b) / $a}]]
}

# docap::twins::Num --
#
#	A value in a fixed number of significant digits.

proc ::docap::twins::Num {x} {
    return [::docap::util::fmt $x 4]
}

# docap::twins::Median --
#
#	The median of a list of numbers ("" for none).

proc ::docap::twins::Median {xs} {
    set s [lsort -real $xs]
    set n [llength $s]
    if {!$n} { return "" }
    if {$n % 2} { return [lindex $s [expr {$n / 2}]] }
    return [expr {([lindex $s [expr {$n/2 - 1}]] + [lindex $s [expr {$n/2}]]) / 2.0}]
}

# docap::twins::report --
#
#	The Markdown side-by-side of twin cells.
#
# Arguments:
#	pairs	list of {hdcell hdllcell related area_hd area_hdll hdarc hdllarc}
#		(arc dicts of docap::twins::arc, from the same netlist kind)
#	units	{time cap} unit text for the headings
#
# Results:
#	Markdown: a summary table (area, capacitance and median delay and
#	transition ratios, ours against the kits') and one table per pair.

proc ::docap::twins::report {pairs units} {
    variable tables
    lassign $units tu cu
    set md "| twin | arc | area hd / hdll (µm²) | area ratio | cap ratio ours | cap ratio kits | delay ratio ours (median of 6) | delay ratio kits | transition ratio ours | transition ratio kits |\n"
    append md "|---|---|---:|---:|---:|---:|---:|---:|---:|---:|\n"
    set detail ""
    foreach p $pairs {
        lassign $p hc lc rel ah al ha la
        set short [regsub {^sky130_fd_sc_hd__} $hc ""]
        set r [dict create]
        foreach cls {delay slew} tabs {{cell_rise cell_fall} {rise_transition fall_transition}} {
            foreach who {0 1} {
                set xs {}
                foreach tab $tabs {
                    foreach a [dict get $ha tables $tab] b [dict get $la tables $tab] {
                        if {[lindex $a $who] != 0} { lappend xs [expr {[lindex $b $who] / [lindex $a $who]}] }
                    }
                }
                dict set r $cls$who [Median $xs]
            }
        }
        set f {x {expr {$x eq "" ? "—" : [format %.3f $x]}}}
        append md "| $short | $rel→[dict get $ha pin] ([dict get $ha sense]) | [Num $ah] / [Num $al] | [Ratio $ah $al] |\
 [Ratio [lindex [dict get $ha cap] 0] [lindex [dict get $la cap] 0]] | [Ratio [lindex [dict get $ha cap] 1] [lindex [dict get $la cap] 1]] |\
 [apply $f [dict get $r delay0]] | [apply $f [dict get $r delay1]] | [apply $f [dict get $r slew0]] | [apply $f [dict get $r slew1]] |\n"
        append detail "\n### $short: $rel → [dict get $ha pin] ([dict get $ha sense])\n\n"
        append detail "Area (LEF): hd [Num $ah] µm², hdll [Num $al] µm² (hdll/hd [Ratio $ah $al]).\n\n"
        append detail "| quantity | point: hd (slew $tu, load $cu) | point: hdll | hd ours | hd kit | hdll ours | hdll kit | hdll/hd ours | hdll/hd kit |\n"
        append detail "|---|---|---|---:|---:|---:|---:|---:|---:|\n"
        lassign [dict get $ha cap] a0 a1; lassign [dict get $la cap] b0 b1
        append detail "| $rel capacitance ($cu) | — | — | [Num $a0] | [Num $a1] | [Num $b0] | [Num $b1] | [Ratio $a0 $b0] | [Ratio $a1 $b1] |\n"
        foreach tab $tables {
            foreach name {smallest middle largest} hp [dict get $ha points] lp [dict get $la points] \
                    a [dict get $ha tables $tab] b [dict get $la tables $tab] {
                lassign $a a0 a1; lassign $b b0 b1
                append detail "| $tab ($tu), $name | [Num [lindex $hp 0]], [Num [lindex $hp 1]] | [Num [lindex $lp 0]], [Num [lindex $lp 1]] |\
 [Num $a0] | [Num $a1] | [Num $b0] | [Num $b1] | [Ratio $a0 $b0] | [Ratio $a1 $b1] |\n"
            }
        }
    }
    return "$md\n$detail"
}
