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

namespace eval ::docap::gaps {
    namespace export rows has judge path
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
    set listed [has $id]
    if {$met && !$listed} { return met }
    if {!$met && $listed} { return listed }
    if {$met} {
        return -code error "docap::gaps: figure \"$id\" is met ($measured) but GAPS.md still lists it: remove its row"
    }
    return -code error "docap::gaps: figure \"$id\" is not met ($measured) and GAPS.md has no row for it"
}
