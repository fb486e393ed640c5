# seq_common.tcl -- procedures shared by scripts/seq_place.tcl and
# scripts/seq_ends.tcl: their options (with -lib, the docap of another
# checkout, loaded here), the library's sequential cells, a message in a
# table cell.

# the options over the defaults; then docap from the option lib
proc seqopts {name o argv} {
    foreach {key v} $argv {
        set key [string trimleft $key -]
        if {![dict exists $o $key]} { puts stderr "$name: unknown option -$key (options: [join [dict keys $o] {, }])"; exit 2 }
        dict set o $key $v
    }
    set ::auto_path [linsert $::auto_path 0 [dict get $o lib]]
    package require docap
    set ::env(DOCAP_QUIET) 1
    return $o
}

# every sequential cell of the kit's netlist (short names), by
# docap::topology's own detection; a cell it cannot classify (its netlist
# not read, its state check not run) is listed in ::unclassified with the
# error, never dropped in silence
proc seqcells {k} {
    set out {}
    set ::unclassified {}
    foreach c [docap::kit::cellnames $k] {
        set short [regsub "^[dict get $k lib]__" $c ""]
        if {![catch {docap::topology::check $k $c} err]} continue
        if {[string match "*sequential cell*" $err]} { lappend out $short; continue }
        if {[string match "*physical-only cell*" $err]} continue
        lappend ::unclassified $short $err
    }
    return $out
}

# an error message in one table cell
proc cellmsg {m} { string map {| \\| \n " "} [regsub {^docap: } $m ""] }
