# qualify_study.tcl --
#
#	The closed-form views (overlap, junction, sqlaw, idsat) written as
#	the specification asks: they are its study views, written with
#	every characterised cell whose tables they give, their errors
#	against the kit reported and not gated. Gate (a) stays on the spice
#	view (docap::qualify::write), the library docap offers for sign-off;
#	a closed-form view is never the default of a command.

namespace eval ::docap::qualify {
    namespace export study
}

# docap::qualify::study --
#
#	Write a closed-form view whole: every cell of data, with a header
#	that says, in the specification's words, that the view's errors are
#	reported, not gated, and lists each cell's class medians against the
#	kit's tables at the same corner (docap::qualify::judge on the file
#	as written). A corner with no shipped tables says so.
#
# Arguments:
#	kit view data path failed	as docap::liberty::write; view is
#		overlap, junction, sqlaw or idsat
#
# Results:
#	The path. `last` and the path's entry in `bypath` are empty: no cell
#	is left out of a study view.

proc ::docap::qualify::study {kit view data path {failed {}}} {
    variable last
    variable bypath
    if {$view ni {overlap junction sqlaw idsat}} {
        return -code error "docap::qualify::study: \"$view\" is not a closed-form view (overlap, junction, sqlaw or idsat)"
    }
    set last [dict create]
    dict set bypath $path {}
    set q [Candidate $kit $view $data $path $failed]
    ::docap::liberty::write $kit $view $data $path $failed [StudyNote $kit $view $q]
    return $path
}

# docap::qualify::StudyNote --
#
#	The header comment of a closed-form view: the specification's rule
#	for these views, and each cell's class medians against the kit.

proc ::docap::qualify::StudyNote {kit view q} {
    set t "\n   Closed-form view ($view): one of the specification's analytic study views. Its errors are reported, not gated: accuracy gate (a) applies to the spice view only, and every characterised cell is written here."
    if {![dict get $q shipped]} {
        append t "\n   The kit ships no tables at [dict get $kit opcond]: no error against the kit to report."
        return $t
    }
    append t "\n   Median |error| per class against the kit's [dict get $kit opcond] tables (values compared), reported:"
    dict for {c v} [dict get $q cells] {
        switch -- [dict get $v verdict] {
            unjudged { append t "\n   - $c: not compared (no such cell in the kit)" }
            free { append t "\n   - $c: not compared (no capacitance or timing value)" }
            default {
                set parts {}
                dict for {cl mn} [dict get $v classes] {
                    lappend parts "$cl [format %.1f [expr {100.0 * [lindex $mn 0]}]] % ([lindex $mn 1])"
                }
                append t "\n   - $c: [join $parts {, }]"
            }
        }
    }
    return $t
}
