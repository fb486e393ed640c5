# dense.test -- the spice view on the dense grid (docap::kit::dense: the
# geometric midpoint of every interval of the kit's index_1 and index_2
# added, the kit's values kept), the remedy of the unseen points above
# the 5 % gate on the kit's grid (reports/validate.md): clkinv_8 and
# xnor2_1 characterised with -grid dense, read by OpenSTA, compared with
# the kit at the kit's points, and validated at unseen points with the
# gate applied strictly (each figure met or a row of GAPS.md). About 3.4x the runs of
# the kit's grid for these two cells; see reports/validate_dense.md.
source [file join [file dirname [file normalize [info script]]] common.tcl]

set cells {clkinv_8 xnor2_1}
set outdir [makeDirectory dense]
set k [kit_tt]

test dense-1.0 {kit::dense: the geometric midpoint of every interval inserted, the grid's values kept} -body {
    set g [docap::kit::dense [dict create slews {1.0 4.0 16.0} loads {0.01 0.09}]]
    list [dict get $g slews] [dict get $g loads]
} -result {{1.0 2.0 4.0 8.0 16.0} {0.01 0.03 0.09}}

test dense-1.1 {kit::dense: an axis that does not increase is an error naming it} -body {
    docap::kit::dense [dict create slews {1.0 1.0} loads {0.1 0.2}]
} -returnCodes error -match glob -result {*slews axis must be positive and increasing*"1.0 1.0"*}

test dense-1.2 {characterise: an unknown grid is an error naming it} -body {
    docap::characterise -cells $cells -grid fine
} -returnCodes error -match glob -result {*unknown grid "fine", must be kit, dense, auto or sample*}

docap::cells $cells
set lib [docap::write_liberty -view spice -grid dense -out $outdir]

test dense-2.0 {OpenSTA reads the dense Liberty with no error and no warning} -body {
    docap::sta::check_liberty $lib
} -result {}

test dense-2.1 {the written tables carry the dense grid: 2n-1 values, the kit's own among them} -body {
    set d [docap::characterise -cells $cells -grid dense]
    set bad {}
    dict for {cell cd} $d {
        dict for {o od} [dict get $cd outputs] {
            foreach t [dict get $od timings] {
                set g [docap::GridOf $k $cell $o [dict get $t related_pin]]
                foreach {ax ix} {slews index_1 loads index_2} {
                    set kv [dict get $g $ax]; set dv [dict get $t $ix]
                    if {[llength $dv] != 2*[llength $kv]-1} { lappend bad "$cell $ix length" }
                    set i 0
                    foreach v $kv {
                        if {[lindex $dv $i] != $v} { lappend bad "$cell $ix $v" }
                        incr i 2
                    }
                }
            }
        }
    }
    set bad
} -result {}

test dense-2.2 {the pin capacitance is measured at the middle slew and load of the kit's grid of the pin's own first arc (else the cell's first arc), as on the kit's grid} -body {
    set d [docap::characterise -cells $cells -grid dense]
    set bad {}; set n 0
    dict for {cell cd} $d {
        set arcs [docap::arcs::arcs $k $cell]
        dict for {p pd} [dict get $cd inputs] {
            set a [lindex $arcs 0]
            foreach x $arcs { if {[dict get $x related_pin] eq $p} { set a $x; break } }
            set g [docap::kit::grid $k $cell [dict get $a pin] [dict get $a related_pin]]
            set want [list [lindex [dict get $g slews] $docap::characterise::capslew_index] \
                [lindex [dict get $g loads] $docap::characterise::capload_index]]
            if {[list [dict get $pd slew] [dict get $pd load]] ne $want} { lappend bad "$cell/$p" }
            incr n
        }
    }
    list $n $bad
} -result {3 {}}

test dense-2.3 {compare matches the dense tables with the kit's at the kit's points} -body {
    set r [docap::compare::collect [dict get $k liberty] $lib]
    set n 0
    foreach e [dict get $r entries] { if {[lindex $e 0] eq "cell_rise"} { incr n } }
    # clkinv_8: one plain group of 7x7 kit points; xnor2_1: four (A and
    # B, each sense), as many as on the kit's grid
    set n
} -result 245

test dense-3.0 {unseen points between the dense grid's values (midpoints of every interval, 3 random points): each arc's worst |error| <= 5 % on delay and transition, or a row of GAPS.md stating the measured count} -body {
    set u [docap::validate::unseen $k $lib $cells -seed 1 -random 3]
    set figs [docap::validate::figures $u unseen/dense]
    foreach f $figs {
        puts "  [dict get $f id]: [expr {[dict get $f met] ? "met" : "NOT met"}], [dict get $f measured]"
    }
    list [llength [dict get $u arcs]] [expr {[llength [dict get $u points]] >= 5*147*4}] [docap::validate::tie $figs]
} -result {5 1 {}}

removeDirectory dense
cleanupTests
