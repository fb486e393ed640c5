# qualify_path.tcl --
#
#	Gate (c) of the specification (namespace docap::qualify, see
#	qualify.tcl, where its bound `path` is written): whole timed paths,
#	worst |error| at most 10 %. The verdict on the paths of one
#	docap::path::check run: every path (each launch edge, end edge,
#	latest and earliest) within the bound, each path that is not named.

namespace eval ::docap::qualify {
    namespace export paths
}

# docap::qualify::paths --
#
#	Gate (c) on the paths of a docap::path::check result.
#
# Arguments:
#	res	the result dict of docap::path::check (its key paths: dicts
#		with from, to, kind and error, (sta - spice) / spice)
#
# Results:
#	dict: verdict (met or missed), worst (largest |error|), n (paths
#	judged), missed (one "FROM->TO KIND ERROR" a path past the bound).
#	A result with no path, or a path without a numeric error, is an
#	error: the gate cannot run on it.

proc ::docap::qualify::paths {res} {
    variable path
    if {![dict exists $res paths] || ![llength [dict get $res paths]]} {
        return -code error "docap::qualify::paths: no path to judge (gate (c) cannot run)"
    }
    set worst 0.0; set missed {}; set n 0
    foreach p [dict get $res paths] {
        foreach k {from to kind error} {
            if {![dict exists $p $k]} {
                return -code error "docap::qualify::paths: a path without \"$k\" ($p): gate (c) cannot run"
            }
        }
        set e [dict get $p error]
        if {![string is double -strict $e] || [catch {expr {abs($e)}} a] || $a != $a} {
            return -code error "docap::qualify::paths: path [dict get $p from]->[dict get $p to] [dict get $p kind] has error \"$e\", not a number: gate (c) cannot run"
        }
        incr n
        set worst [expr {max($worst, $a)}]
        if {$a > $path} {
            lappend missed "[dict get $p from]->[dict get $p to] [dict get $p kind] [format %+.2f%% [expr {100.0 * $e}]]"
        }
    }
    return [dict create verdict [expr {[llength $missed] ? "missed" : "met"}] worst $worst n $n missed $missed]
}
