# grid.tcl --
#
#	The adaptive grid (-grid auto): starting from the kit's grid of each
#	arc, index points are inserted where the bilinear lookup of a grid
#	cell misses fresh transistor-level runs at the cell's centre by more
#	than a target, until the centre of every cell of every table meets
#	it. A centre is the geometric midpoint of the cell in slew and load,
#	a point the tables never hold: the check is a fresh run, never the
#	table itself. Where a cell misses, its four edge midpoints are run
#	too and the axis whose edges bend most is split (both when both miss
#	half the target); a split inserts the interval's geometric midpoint.
#
#	Every value of the final tables is a run at a grid point, as on the
#	kit's grid; runs already made at a point (an edge midpoint that
#	becomes a grid point) are reused, not repeated.

namespace eval ::docap::grid {
    namespace export auto
    # the largest |error| allowed at a cell centre (the unseen-point gate)
    variable target 0.05
    # rounds of insertion, and values per axis, at most
    variable maxrounds 8
    variable maxaxis 40
    # per arc, the last refinement: cell -> list of dicts (see auto)
    variable log [dict create]
}

# docap::grid::auto --
#
#	Refine the grids of a characterisation on the kit's grid.
#
# Arguments:
#	kit	kit dict
#	res	the result of docap::characterise::cells on the kit's grid
#
# Results:
#	The same dict with each timing's index_1, index_2, tables and
#	vectors on its refined grid. The rounds are kept in the namespace's
#	log: cell -> list of dicts (arc, rounds, size, kit: the kit grid's
#	size, worst: the largest error at the centres of the final grid's
#	cells, met: 1 when every one met the target).

proc ::docap::grid::auto {kit res} {
    variable target
    variable maxrounds
    variable maxaxis
    variable log
    # the arcs of every timing, and the values already run
    set st {}
    dict for {cell cd} $res {
        set arcs [::docap::arcs::arcs $kit $cell]
        dict for {o od} [dict get $cd outputs] {
            set ti 0
            foreach t [dict get $od timings] {
                set arc [FindArc $arcs $o $t $cell]
                set S [dict get $t index_1]; set L [dict get $t index_2]
                set pts [dict create]
                set vi 0
                foreach v [dict get $t vectors] {
                    dict for {name rows} [dict get $v tables] {
                        foreach s $S row $rows {
                            foreach l $L x $row { dict set pts [list $s $l] $vi $name $x }
                        }
                    }
                    incr vi
                }
                # the tables the Liberty writes (a disable arc's
                # transitions are written as scalar 0)
                set tabs [lmap n [dict keys [dict get $t tables]] {
                    if {[dict get $t timing_type] eq "three_state_disable" && [string match *_transition $n]} continue
                    set n
                }]
                lappend st [dict create cell $cell out $o ti $ti arc $arc S $S L $L pts $pts \
                    tabs $tabs checked {} errs {} rounds 0 met 0 stop 0 kit "[llength $S]x[llength $L]"]
                incr ti
            }
        }
    }
    for {set round 1} {$round <= $maxrounds} {incr round} {
        # the centres of the cells not yet checked, all arcs in one round
        set want {}
        foreach a $st {
            set c {}
            if {![dict get $a met] && ![dict get $a stop]} {
                foreach cl [Cells [dict get $a S] [dict get $a L]] {
                    if {$cl ni [dict get $a checked]} { lappend c $cl }
                }
            }
            lappend want [lmap cl $c { Centre $cl }]
        }
        set st [Fill $kit $st $want]
        # each centre against the bilinear lookup of the current tables
        set edges {}; set fails {}
        set k 0
        foreach a $st {
            set f {}
            if {![dict get $a met] && ![dict get $a stop]} {
                foreach cl [Cells [dict get $a S] [dict get $a L]] {
                    if {$cl in [dict get $a checked]} continue
                    set e [CellError $a $cl [Centre $cl]]
                    dict set a errs $cl $e
                    if {$e > $target} { lappend f $cl } else { dict lappend a checked $cl }
                }
                if {![llength $f]} { dict set a met 1 }
                dict set a rounds $round
            }
            lappend fails $f
            # the edge midpoints of the failing cells
            lappend edges [concat {*}[lmap cl $f { Edges $cl }]]
            lset st $k $a
            incr k
        }
        if {![llength [concat {*}$fails]]} break
        if {$round == $maxrounds} break
        set st [Fill $kit $st $edges]
        # split the axes whose edges bend most
        set k 0
        foreach a $st f $fails {
            set ns {}; set nl {}
            foreach cl $f {
                lassign $cl s0 s1 l0 l1
                set es 0.0; set el 0.0
                lassign [Edges $cl] p1 p2 p3 p4
                set es [expr {max([EdgeError $a $p1 [list $s0 $l0] [list $s1 $l0]],
                                  [EdgeError $a $p2 [list $s0 $l1] [list $s1 $l1]])}]
                set el [expr {max([EdgeError $a $p3 [list $s0 $l0] [list $s0 $l1]],
                                  [EdgeError $a $p4 [list $s1 $l0] [list $s1 $l1]])}]
                if {$es >= $el || $es > $target/2} { lappend ns [Mid $s0 $s1] }
                if {$el > $es || $el > $target/2} { lappend nl [Mid $l0 $l1] }
            }
            set S [lsort -real -unique [concat [dict get $a S] $ns]]
            set L [lsort -real -unique [concat [dict get $a L] $nl]]
            if {[llength $S] > $maxaxis || [llength $L] > $maxaxis} {
                # no more values on this arc: it stays as it is, unmet
                dict set a stop 1
            } else {
                dict set a S $S; dict set a L $L
            }
            lset st $k $a
            incr k
        }
        # the new grid points
        set st [Fill $kit $st [lmap a $st {
            set p {}
            foreach s [dict get $a S] { foreach l [dict get $a L] { lappend p [list $s $l] } }
            set p
        }]]
    }
    # the refined timings
    set out $res
    foreach a $st {
        set cell [dict get $a cell]; set o [dict get $a out]
        set S [dict get $a S]; set L [dict get $a L]
        set od [dict get $out $cell outputs $o]
        set ts [dict get $od timings]
        set t [lindex $ts [dict get $a ti]]
        set vecs {}
        set vi 0
        foreach v [dict get $t vectors] {
            set tabs [dict create]
            foreach name [dict keys [dict get $v tables]] {
                dict set tabs $name [lmap s $S { lmap l $L { dict get [dict get $a pts] [list $s $l] $vi $name } }]
            }
            lappend vecs [dict create side [dict get $v side] tables $tabs]
            incr vi
        }
        dict set t index_1 $S; dict set t index_2 $L
        dict set t vectors $vecs
        dict set t tables [::docap::characterise::Worst $vecs]
        lset ts [dict get $a ti] $t
        dict set od timings $ts
        dict set out $cell outputs $o $od
        dict set log $cell [lsearch -all -inline -not -index 1 [expr {[dict exists $log $cell] ? [dict get $log $cell] : {}}] [dict get $t related_pin]/$o/[dict get $t timing_type]/[dict get $t timing_sense]]
        set worst 0.0
        foreach cl [Cells $S $L] { set worst [expr {max($worst, [dict get $a errs $cl])}] }
        dict lappend log $cell [dict create arc [dict get $t related_pin]/$o/[dict get $t timing_type]/[dict get $t timing_sense] \
            rounds [dict get $a rounds] size "[llength $S]x[llength $L]" kit [dict get $a kit] \
            worst $worst met [dict get $a met]]
    }
    return $out
}

# docap::grid::FindArc --
#
#	The arc of docap::arcs::arcs behind a characterised timing.

proc ::docap::grid::FindArc {arcs o t cell} {
    foreach a $arcs {
        if {[dict get $a pin] eq $o && [dict get $a related_pin] eq [dict get $t related_pin]
            && [dict get $a timing_type] eq [dict get $t timing_type]
            && [dict get $a timing_sense] eq [dict get $t timing_sense]} { return $a }
    }
    return -code error "docap::grid: no arc [dict get $t related_pin]->$o [dict get $t timing_type] [dict get $t timing_sense] of $cell"
}

# docap::grid::Mid --
#
#	The geometric midpoint of an interval.

proc ::docap::grid::Mid {a b} {
    return [expr {sqrt($a * $b)}]
}

# docap::grid::Cells --
#
#	The cells of a grid, each {s0 s1 l0 l1}.

proc ::docap::grid::Cells {S L} {
    set out {}
    foreach s0 [lrange $S 0 end-1] s1 [lrange $S 1 end] {
        foreach l0 [lrange $L 0 end-1] l1 [lrange $L 1 end] { lappend out [list $s0 $s1 $l0 $l1] }
    }
    return $out
}

# docap::grid::Centre --
#
#	The centre {s l} of a cell.

proc ::docap::grid::Centre {cl} {
    lassign $cl s0 s1 l0 l1
    return [list [Mid $s0 $s1] [Mid $l0 $l1]]
}

# docap::grid::Edges --
#
#	The midpoints of a cell's edges: the two slew edges (at l0, at l1),
#	then the two load edges (at s0, at s1).

proc ::docap::grid::Edges {cl} {
    lassign $cl s0 s1 l0 l1
    set sm [Mid $s0 $s1]; set lm [Mid $l0 $l1]
    return [list [list $sm $l0] [list $sm $l1] [list $s0 $lm] [list $s1 $lm]]
}

# docap::grid::Value --
#
#	The value of a table at a point run, worst over the vectors that
#	have the table (as the plain timing group holds it).

proc ::docap::grid::Value {a p name} {
    set w ""
    dict for {vi t} [dict get $a pts $p] {
        if {![dict exists $t $name]} continue
        set x [dict get $t $name]
        if {$w eq "" || $x > $w} { set w $x }
    }
    return $w
}

# docap::grid::CellError --
#
#	The largest |error| over the tables of the bilinear lookup of a
#	cell's corners against the run at a point inside it.

proc ::docap::grid::CellError {a cl p} {
    lassign $cl s0 s1 l0 l1
    set e 0.0
    foreach name [dict get $a tabs] {
        set rows [list [list [Value $a [list $s0 $l0] $name] [Value $a [list $s0 $l1] $name]] \
                       [list [Value $a [list $s1 $l0] $name] [Value $a [list $s1 $l1] $name]]]
        set lv [::docap::validate::bilinear [list $s0 $s1] [list $l0 $l1] $rows {*}$p]
        set e [expr {max($e, [::docap::validate::Err $lv [Value $a $p $name]])}]
    }
    return $e
}

# docap::grid::EdgeError --
#
#	The largest |error| over the tables of the linear interpolation
#	between two grid points against the run at a point between them.

proc ::docap::grid::EdgeError {a p q r} {
    set e 0.0
    # the fraction along the edge, in index values (as the lookup)
    lassign $q qs ql; lassign $r rs rl; lassign $p ps pl
    set f [expr {$qs != $rs ? ($ps - $qs) / double($rs - $qs) : ($pl - $ql) / double($rl - $ql)}]
    foreach name [dict get $a tabs] {
        set lv [expr {(1-$f)*[Value $a $q $name] + $f*[Value $a $r $name]}]
        set e [expr {max($e, [::docap::validate::Err $lv [Value $a $p $name]])}]
    }
    return $e
}

# docap::grid::Fill --
#
#	Run the points each arc still lacks, all arcs in one pool round,
#	and keep their values.
#
# Arguments:
#	kit	kit dict
#	st	the arcs' states
#	want	per arc, a list of points {s l}
#
# Results:
#	st with the values of the points added to each arc's pts.

proc ::docap::grid::Fill {kit st want} {
    set jobs {}; set owners {}
    set k 0
    foreach a $st w $want {
        # missing points grouped by slew: one job per slew
        set by [dict create]
        foreach p $w {
            if {[dict exists $a pts $p]} continue
            lassign $p s l
            if {![dict exists $by $s] || $l ni [dict get $by $s]} { dict lappend by $s $l }
        }
        dict for {s ls} $by {
            lappend jobs [dict create cell [dict get $a cell] arc [dict get $a arc] slews [list $s] loads $ls]
            lappend owners [list $k $s $ls]
        }
        incr k
    }
    if {![llength $jobs]} { return $st }
    set res [::docap::measure::arctables $kit $jobs]
    foreach own $owners per $res {
        lassign $own k s ls
        set a [lindex $st $k]
        dict for {vi tabs} $per {
            dict for {name rows} $tabs {
                foreach l $ls x [lindex $rows 0] { dict set a pts [list $s $l] $vi $name $x }
            }
        }
        lset st $k $a
    }
    return $st
}
