# gaps.tcl --
#
#	The one list of unmet figures: GAPS.md at the repository root, a
#	Markdown table with one row per figure docap has not yet met. A test
#	that gates a figure asks `judge` with the figure's id and whether it
#	was met; the list and the measurement must agree both ways:
#	  - met, no row           -> pass
#	  - missed, a row         -> pass (the gap is listed, CI prints it)
#	  - missed, no row        -> error (an unlisted miss)
#	  - met, a row            -> error (the list is no longer true)
#
#	Row format (columns in this order):
#	| id | requirement | measured | command | reason |
#
#	An accuracy gate of the specification (docap::qualify: gate (a), the
#	medians against the kit per cell, class and library; gate (c),
#	whole timed paths) never stands on the list: `judge` answers a miss
#	of one with an error, and a row with such an id is an error of
#	`rows`. What stands instead is each cell left out of a written
#	library by gate (a) (rows out/<lib>/<netlist>/<corner>/<cell>, see
#	`outs`), gate (b)'s rows until the written grid meets it, the
#	unbuilt rows and the unmet targets.

namespace eval ::docap::gaps {
    namespace export rows has judge path outs isgate
    # ids of accuracy gates: kit medians (median/..., per cell
    # library/<netlist>/cell/<cell>, per pin diode_2, hdll's medians) and
    # whole timed paths (path/...)
    variable gates {
        {^median/}
        {^library/[^/]+/cell/}
        {^library/diode_2/cap$}
        {^hdll/[^/]+/[^/]+/(cap|delay|slew)$}
        {^path/}
    }
}

# docap::gaps::isgate --
#
#	Whether an id names an accuracy gate (which never stands on the
#	list).

proc ::docap::gaps::isgate {id} {
    variable gates
    foreach re $gates {
        if {[regexp $re $id]} { return 1 }
    }
    return 0
}

# docap::gaps::path --
#
#	The list's file: $DOCAP_GAPS, else GAPS.md in the checkout.

proc ::docap::gaps::path {} {
    if {[info exists ::env(DOCAP_GAPS)] && $::env(DOCAP_GAPS) ne ""} {
        return $::env(DOCAP_GAPS)
    }
    return [file join $::docap::home GAPS.md]
}

# docap::gaps::rows --
#
#	The rows of the list.
#
# Results:
#	A dict id -> dict requirement measured command reason. A missing
#	file is an empty list; a malformed row is an error naming it.

proc ::docap::gaps::rows {} {
    set p [path]
    set res [dict create]
    if {![file exists $p]} { return $res }
    set f [open $p]; set text [read $f]; close $f
    foreach line [split $text \n] {
        set line [string trim $line]
        if {![string match |* $line]} continue
        set cols [lmap c [lrange [split $line |] 1 end-1] {string trim $c}]
        set id [lindex $cols 0]
        # the header and its rule
        if {$id eq "id" || [regexp {^:?-+:?$} $id]} continue
        if {[llength $cols] != 5} {
            return -code error "docap::gaps: row \"$line\" of $p has [llength $cols] columns, must be 5 (id, requirement, measured, command, reason)"
        }
        if {[dict exists $res $id]} {
            return -code error "docap::gaps: id \"$id\" stands twice in $p"
        }
        lassign $cols id req meas cmd why
        if {[isgate $id]} {
            return -code error "docap::gaps: row \"$id\" of $p is an accuracy gate of the specification (docap::qualify): a miss of it fails CI and never stands on the list; list the cells it leaves out (out/...) instead"
        }
        dict set res $id [dict create requirement $req measured $meas command $cmd reason $why]
    }
    return $res
}

# docap::gaps::has --
#
#	Whether the list holds a row with this id.

proc ::docap::gaps::has {id} {
    return [dict exists [rows] $id]
}

# docap::gaps::judge --
#
#	Tie a gated figure to the list.
#
# Arguments:
#	id	the figure's id (as in GAPS.md)
#	met	1 when the measured figure meets its requirement
#	measured	the measured figure, as text, for the message
#
# Results:
#	"met" or "listed"; an error when the list and the measurement
#	disagree (a miss without a row, or a row for a figure now met).

proc ::docap::gaps::judge {id met measured} {
    if {[isgate $id] && !$met} {
        return -code error "docap::gaps: accuracy gate \"$id\" missed ($measured): a miss of the specification's gate fails, it cannot stand on GAPS.md"
    }
    set listed [has $id]
    if {$met && !$listed} { return met }
    if {!$met && $listed} { return listed }
    if {$met} {
        return -code error "docap::gaps: figure \"$id\" is met ($measured) but GAPS.md still lists it: remove its row"
    }
    return -code error "docap::gaps: figure \"$id\" is not met ($measured) and GAPS.md has no row for it"
}

# docap::gaps::outs --
#
#	Tie the cells a written library left out by gate (a) to the list:
#	each cell of the selection is the figure out/<lib>/<netlist>/<corner>/<cell>
#	(short names), met when the cell was written. A cell left out without
#	a row, or a row for a cell now written, is an error (judge).
#
# Arguments:
#	kit	the kit dict of the library
#	cells	the cells asked for (full names)
#	left	dict cell -> measured errors (docap::qualify::leftout)
#	grid	the grid the library was written on (outid)
#
# Results:
#	dict cell -> met or listed.

proc ::docap::gaps::outs {kit cells left {grid kit}} {
    set out [dict create]
    foreach c $cells {
        set id [outid $kit $c $grid]
        set met [expr {![dict exists $left $c]}]
        dict set out $c [judge $id $met [expr {$met ? "written" : "left out: [dict get $left $c]"}]]
    }
    return $out
}

# docap::gaps::outid --
#
#	The id of a cell left out of a kit's library (written on the kit's
#	grid, or on the grid named).

proc ::docap::gaps::outid {kit cell {grid kit}} {
    set lib [dict get $kit lib]
    set short [regsub "^${lib}__" $cell ""]
    # a library on another grid than the kit's names it after its corner
    set g [expr {$grid eq "kit" ? "" : "@$grid"}]
    return "out/[regsub {^sky130_fd_sc_} $lib {}]/[dict get $kit netlist]/[dict get $kit opcond]$g/$short"
}
