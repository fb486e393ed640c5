# compare_tables.tcl --
#
#	Small helpers of docap::compare (see compare.tcl): the kit's cell and
#	arc matching a table of ours, grids and their alignment, relative
#	errors and their median.

# docap::compare::RefCell --
#
#	The reference's cell group (cut out once per process), or "".

proc ::docap::compare::RefCell {refpath cell} {
    variable refcache
    if {![dict exists $refcache $refpath $cell]} {
        if {[catch {::docap::liberty::cellblock $refpath $cell} g]} { set g "" }
        dict set refcache $refpath $cell $g
    }
    return [dict get $refcache $refpath $cell]
}

# docap::compare::TimingKey --
#
#	{related_pin timing_sense timing_type when} of a timing group; the
#	timing type defaults to combinational.

proc ::docap::compare::TimingKey {t} {
    set A ::docap::liberty::attr
    return [list [$A $t related_pin ""] [$A $t timing_sense ""] \
        [$A $t timing_type combinational] [$A $t when ""]]
}

# docap::compare::ArcName --
#
#	A readable arc name: cell/pin/related(sense[,type][,when]).

proc ::docap::compare::ArcName {cell pin key} {
    lassign $key rel sense type when
    set q [list $sense]
    if {$type ne "combinational"} { lappend q $type }
    if {$when ne ""} { lappend q "when $when" }
    return "$cell/$pin/$rel\([join $q ,]\)"
}

# docap::compare::Rows --
#
#	The values of a table group as a list of rows.

proc ::docap::compare::Rows {g} {
    return [lmap s [::docap::liberty::attr $g values {}] {
        ::docap::liberty::numbers [list $s]
    }]
}

proc ::docap::compare::Shape {rows} {
    return [lmap r $rows {llength $r}]
}

# docap::compare::SameGrid --
#
#	Whether two tables have equal index_1 and index_2 (within gridtol).

proc ::docap::compare::SameGrid {a b} {
    variable gridtol
    foreach k {index_1 index_2} {
        set x [::docap::liberty::numbers [::docap::liberty::attr $a $k {}]]
        set y [::docap::liberty::numbers [::docap::liberty::attr $b $k {}]]
        if {[llength $x] != [llength $y]} { return 0 }
        foreach u $x v $y {
            if {abs($u - $v) > $gridtol * max(abs($u), abs($v), 1e-12)} { return 0 }
        }
    }
    return 1
}

# docap::compare::Aligned --
#
#	A timing table of ours and the kit's brought to the same load axis.
#	On a three-state output the load index is the net's capacitance
#	with the output pin's own (docap::zload): each library's index_2
#	less its own pin `capacitance` is the external load, and the two
#	tables are compared at equal external load, which is what a timing
#	tool gives the same net under either library. Other pins: as they
#	are.
#
# Arguments:
#	og kg	our table group and the kit's
#	op kp	our pin group and the kit's
#
# Results:
#	{og kg}, index_2 of each shifted on a three-state pin.

proc ::docap::compare::Aligned {og kg op kp} {
    if {[::docap::liberty::attr $op three_state ""] eq ""} { return [list $og $kg] }
    set out {}; set axes {}
    foreach g [list $og $kg] p [list $op $kp] {
        set c [::docap::liberty::attr $p capacitance ""]
        if {![string is double -strict $c]} {
            return -code error "docap::compare: three-state pin [lindex [dict get $p name] 0] has no capacitance to align its load index"
        }
        set ix [lmap v [::docap::liberty::numbers [::docap::liberty::attr $g index_2 {}]] {expr {$v - $c}}]
        set as {}
        foreach {k v} [dict get $g attrs] {
            if {$k eq "index_2"} { set v [list [join [lmap x $ix {format %.7g $x}] ", "]] }
            lappend as $k $v
        }
        dict set g attrs $as
        lappend out $g
        lappend axes $ix
    }
    # the kit's index is its external load plus its capacitance, each
    # printed to 7 digits: the two external axes agree to that rounding
    # (ebufn_2: 0.0032537 - 0.002754 = 0.0004997 for 0.0005). A kit
    # value within 1e-3 of one of ours is that external load and takes
    # our value (ours may hold more values: -grid dense, auto); others
    # stay apart (counted as a different grid).
    lassign $axes oa ka
    set kx {}
    foreach v $ka {
        foreach u $oa {
            if {abs($u - $v) <= 1e-3 * max(abs($u), abs($v))} { set v $u; break }
        }
        lappend kx $v
    }
    set kg [lindex $out 1]
    set as {}
    foreach {k v} [dict get $kg attrs] {
        if {$k eq "index_2"} { set v [list [join [lmap x $kx {format %.7g $x}] ", "]] }
        lappend as $k $v
    }
    dict set kg attrs $as
    lset out 1 $kg
    return $out
}

# docap::compare::GridMap --
#
#	Where the kit's index values are in ours: each kit value of
#	index_1 and index_2 must be one of ours (within gridtol); ours may
#	have more (docap::kit::dense).
#
# Arguments:
#	a	our table group
#	b	the kit's table group
#
# Results:
#	{rows cols i1} (positions in our index_1 and index_2 of the kit's
#	values, and our index_1), or "" when a kit value is not in ours.

proc ::docap::compare::GridMap {a b} {
    variable gridtol
    set out {}
    foreach k {index_1 index_2} {
        set x [::docap::liberty::numbers [::docap::liberty::attr $a $k {}]]
        set y [::docap::liberty::numbers [::docap::liberty::attr $b $k {}]]
        if {![llength $x] || ![llength $y]} { return "" }
        set pos {}
        foreach v $y {
            set p -1
            set i 0
            foreach u $x {
                if {abs($u - $v) <= $gridtol * max(abs($u), abs($v), 1e-12)} { set p $i; break }
                incr i
            }
            if {$p < 0} { return "" }
            lappend pos $p
        }
        lappend out $pos
    }
    return [list {*}$out [::docap::liberty::numbers [::docap::liberty::attr $a index_1 {}]]]
}

# docap::compare::RelErr --
#
#	(ours - kit)/kit, or "" when the kit's value is 0.

proc ::docap::compare::RelErr {ours kit} {
    if {![string is double -strict $ours] || ![string is double -strict $kit]} {
        return -code error "docap::compare: not a number: \"$ours\" or \"$kit\""
    }
    if {$kit == 0} { return "" }
    return [expr {(double($ours) - $kit) / $kit}]
}

proc ::docap::compare::Median {sorted} {
    set n [llength $sorted]
    if {$n == 0} { return 0.0 }
    set m [expr {$n / 2}]
    if {$n % 2} { return [lindex $sorted $m] }
    return [expr {([lindex $sorted [expr {$m - 1}]] + [lindex $sorted $m]) / 2.0}]
}

# docap::compare::CountValues --
#
#	How many comparable values a cell or pin group holds (for skip counts).

proc ::docap::compare::CountValues {g} {
    set n 0
    if {[dict get $g type] eq "pin" && [::docap::liberty::attr $g direction ""] eq "input"} {
        foreach k {capacitance rise_capacitance fall_capacitance} {
            if {[::docap::liberty::attr $g $k ""] ne ""} { incr n }
        }
    }
    foreach c [dict get $g groups] {
        if {[dict get $c type] in {cell_rise cell_fall rise_transition fall_transition}} {
            incr n [llength [concat {*}[Rows $c]]]
        } else {
            incr n [CountValues $c]
        }
    }
    return $n
}

proc ::docap::compare::Pct {x} {
    return [format %.2f%% [expr {100.0 * $x}]]
}
