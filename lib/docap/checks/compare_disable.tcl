# compare_disable.tcl --
#
#	The three_state_disable tables of one cell against the kit's: the
#	specification's median gate (10 % on Magic netlists, 25 % plain)
#	per table, cell_rise (0 to Z) and cell_fall (1 to Z) apart, over the
#	kit's entries at equal external load (docap::compare::collect), and
#	how flat each table is along the load axis. A table that is missing
#	on either side, or gives no entry to compare, is an error: a check
#	with nothing to judge does not pass.

namespace eval ::docap::compare::disable {
    namespace export judge flatness
}

# docap::compare::disable::judge --
#
#	Judge one cell's disable arcs.
#
# Arguments:
#	refpath	the kit's Liberty
#	path	our Liberty
#	cell	full cell name
#	bound	the median bound (fraction: 0.10 Magic, 0.25 plain)
#
# Results:
#	dict: tables (table name -> dict median count worst signed, the
#	signed median), met (1 when every table's median is within bound),
#	failures (the tables over bound, each "name median").

proc ::docap::compare::disable::judge {refpath path cell bound} {
    if {![string is double -strict $bound] || !($bound > 0)} {
        return -code error "docap::compare::disable: bound \"$bound\" is not a positive fraction"
    }
    set c [::docap::compare::collect $refpath $path]
    set by [dict create]
    foreach e [dict get $c entries] {
        lassign $e tab cn arc index err
        if {$cn ne $cell || $tab ni {cell_rise cell_fall}} continue
        # the plain group: its name has no "when"
        if {![string match "*three_state_disable)/$tab" $arc]} continue
        dict lappend by $tab $err
    }
    set res [dict create tables [dict create] met 1 failures {}]
    foreach tab {cell_rise cell_fall} {
        if {![dict exists $by $tab]} {
            return -code error "docap::compare::disable: no $tab entry of $cell's three_state_disable arc to compare in \"$path\" against \"$refpath\" (missing on either side, or on another grid)"
        }
        set errs [dict get $by $tab]
        set abs [lsort -real [lmap x $errs {expr {abs($x)}}]]
        set m [::docap::compare::Median $abs]
        dict set res tables $tab [dict create median $m count [llength $errs] \
            worst [lindex $abs end] signed [::docap::compare::Median [lsort -real $errs]]]
        if {!($m <= $bound)} {
            dict set res met 0
            dict lappend res failures "$tab [format %.4f $m]"
        }
    }
    return $res
}

# docap::compare::disable::flatness --
#
#	How far each row of a Liberty's disable tables of a cell moves
#	along the load axis: per table the largest (max - min) of a row,
#	in the library's time unit.
#
# Arguments:
#	path	a Liberty (ours or the kit's)
#	cell	full cell name
#
# Results:
#	dict table -> dict spread (the largest row's max - min) rows (the
#	number of rows); an error when the cell has no disable table.

proc ::docap::compare::disable::flatness {path cell} {
    set A ::docap::liberty::attr
    set g [::docap::liberty::cellblock $path $cell]
    set res [dict create]
    foreach p [::docap::liberty::groups $g pin] {
        foreach t [::docap::liberty::groups $p timing] {
            if {[$A $t timing_type ""] ne "three_state_disable" || [$A $t when ""] ne ""} continue
            foreach tab {cell_rise cell_fall} {
                foreach tg [::docap::liberty::groups $t $tab] {
                    set rows [::docap::compare::Rows $tg]
                    set sp 0.0
                    foreach r $rows {
                        set sp [expr {max($sp, [tcl::mathfunc::max {*}$r] - [tcl::mathfunc::min {*}$r])}]
                    }
                    dict set res $tab [dict create spread $sp rows [llength $rows]]
                }
            }
        }
    }
    if {![dict size $res]} {
        return -code error "docap::compare::disable: $cell has no three_state_disable table in \"$path\""
    }
    return $res
}
