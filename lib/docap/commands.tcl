# commands.tcl --
#
#	The user commands of docap, in OpenSTA's manner: keyed arguments are
#	parsed once, then a thin call goes into the work. Here the kit, the
#	selection of cells and what is done with it (characterise,
#	write_liberty, compare); the commands that measure one pin or arc
#	(pincap, delay, bodybias) are in commands_measure.tcl.

namespace eval ::docap {
    namespace export kit cells write_liberty compare arcs function characterise
    variable selected {}
    variable results [dict create]
}

# docap::kit --
#
#	Open a kit and make it the current one.
#
# Arguments:
#	-pdk sky130A -lib sky130_fd_sc_hd -corner tt
#	-netlist magic_rc|magic|spice (default magic_rc: Magic's extraction
#	of the layout with capacitance and wiring resistance, the netlist
#	that meets gate (a) on the most cells, reports/fidelity.md)
#	-temp T -vdd V -pdk_root DIR -jobs N -models continuous|discrete
#	(the kit's model set, docap::kit::modelfile; default
#	docap::kit::modelset)
#
# Results:
#	The kit dict.

proc ::docap::kit {args} {
    set o [util::parseargs docap::kit {pdk sky130A lib sky130_fd_sc_hd corner tt
        netlist magic_rc temp "" vdd "" pdk_root "" jobs 0 models ""} $args]
    if {![string is integer -strict [dict get $o jobs]] || [dict get $o jobs] < 0} {
        return -code error "docap::kit: -jobs must be a whole number, got \"[dict get $o jobs]\""
    }
    # a finite number in range (NaN and Inf are refused); a corner name's
    # own conditions take the same check (docap::kit::open)
    foreach key {temp vdd} { kit::CheckCondition docap::kit $key [dict get $o $key] }
    set ngspice::jobs [dict get $o jobs]
    return [kit::open $o]
}

# docap::cells --
#
#	Select cells by short or full name.
#
# Arguments:
#	names	list of names (fa_1 or sky130_fd_sc_hd__fa_1; a cell named
#		twice is selected once, in first-seen order), or "all":
#		every cell of the library classified and characterised in
#		one pooled run (docap::library::cells; args -only
#		classify|all, -save DIR)
#
# Results:
#	The full names; an error listing near names for an unknown one, and
#	an error for a cell docap cannot characterise (physical-only or
#	sequential, docap::topology::check). With "all": dict cell -> class,
#	reason and data (docap::library::run); the characterised cells are
#	selected.

proc ::docap::cells {names args} {
    variable selected
    if {$names eq "all"} { return [library::cells {*}$args] }
    if {[llength $args]} { return -code error "docap::cells: options are for \"all\" only, got \"$args\"" }
    set k [kit::current]
    # a cell named twice (short and full name too) is selected once
    set full [util::unique [lmap n $names {kit::fullname $k $n}]]
    # a sequential cell goes to docap::seq (seq_run.tcl), a constant
    # cell to its DC run (docap::library::constcell), not refused
    foreach c $full { Check $k $c }
    set selected $full
    return $selected
}

# docap::arcs --
#
#	Timing arcs of a cell derived from its netlist (none for a tie
#	cell).

proc ::docap::arcs {cell} {
    set k [kit::current]
    set out {}
    # a constant (tie) cell has no arc
    if {[library::isconstant $k [kit::fullname $k $cell]]} { return {} }
    foreach a [arcs::arcs $k [kit::fullname $k $cell]] {
        lappend out [dict create related_pin [dict get $a related_pin] pin [dict get $a pin] \
            timing_type [dict get $a timing_type] timing_sense [dict get $a timing_sense] \
            vectors [dict get $a vectors]]
    }
    return $out
}

# docap::function --
#
#	Liberty function (and three_state) of an output pin (a tie cell's:
#	"1" or "0").

proc ::docap::function {cell pin} {
    set k [kit::current]
    set full [kit::fullname $k $cell]
    # a constant (tie) cell: its level from a DC run
    if {[library::isconstant $k $full]} { return [library::constfunction $k $full $pin] }
    return [arcs::function $k $full $pin]
}

# docap::characterise --
#
#	Characterise the selected cells (or those given) for the spice view;
#	results are kept for write_liberty.
#
# Arguments:
#	?-cells {...}? ?-grid kit|dense|auto|sample? (dense: docap::kit::dense,
#	the geometric midpoint of every interval of the kit's grid added;
#	auto: docap::grid::auto, the kit's grid refined where fresh runs at
#	a cell's centre miss its lookup by more than 5 %; sample:
#	docap::kit::sample, every other point of the kit's grid)

proc ::docap::characterise {args} {
    variable selected
    variable results
    set o [util::parseargs docap::characterise [dict create cells $selected grid kit] $args]
    set grid [dict get $o grid]
    if {$grid ni {kit dense auto sample}} {
        return -code error "docap::characterise: unknown grid \"$grid\", must be kit, dense, auto or sample"
    }
    set k [kit::current]
    set cells [Selection docap::characterise $k [dict get $o cells]]
    lassign [Characterised $k $cells $grid] data failed
    if {[dict size $failed]} {
        return -code error [FailedCells docap::characterise $failed [llength $cells] ""]
    }
    return $data
}

# docap::Characterised --
#
#	The characterisation of cells, taken from this process's stored
#	results or made (docap::characterise::each: a cell that fails fails
#	alone). Only a whole success is stored.
#
# Results:
#	{data failed}: dict cell -> characterisation of the cells that
#	succeeded, dict cell -> error of those that failed.

proc ::docap::Characterised {k cells grid} {
    variable results
    set key [ResultKey $k $cells $grid]
    if {[dict exists $results $key]} { return [list [dict get $results $key] {}] }
    set r [characterise::each $k $cells $grid]
    if {![dict size [dict get $r failed]]} { dict set results $key [dict get $r data] }
    return [list [dict get $r data] [dict get $r failed]]
}

# docap::FailedCells --
#
#	The error of a call some of whose cells failed: each failed cell
#	with its error (which names the pin, edge, slew, load and cause).

proc ::docap::FailedCells {cmd failed total where} {
    set msg "$cmd: [dict size $failed] of $total cell(s) failed[expr {$where ne "" ? " (the others are written to $where)" : ""}]:"
    dict for {c e} $failed {
        append msg "\n$c: [regsub {^docap: } $e {}]"
    }
    return $msg
}

# docap::write_liberty --
#
#	Write one view of the selected cells as a Liberty library.
#
# Arguments:
#	-view spice|overlap|junction|sqlaw|idsat -out DIR ?-cells {...}?
#	?-grid kit|dense|auto|sample? (the grid of the characterisation, see
#	docap::characterise; auto not with -corners)
#	?-corners {...}? several corners at once (all, shipped, extra or a
#	list of names, see docap::corners::resolve), the current kit's pdk,
#	lib, netlist and model set, one pool for all; spice view only
#
# Results:
#	The path written; with -corners a dict corner -> path. The spice
#	view holds the cells that meet gate (a) (docap::qualify::write); a
#	closed-form view every characterised cell, its errors against the
#	kit in its header, reported and not gated (docap::qualify::study).

proc ::docap::write_liberty {args} {
    variable selected
    set o [util::parseargs docap::write_liberty [dict create view spice out out/lib cells $selected grid kit corners ""] $args]
    set view [dict get $o view]
    set views {spice overlap junction sqlaw idsat}
    if {[llength $view] != 1 || $view ni $views} {
        return -code error "docap::write_liberty: unknown view \"$view\", must be one of [join $views {, }]"
    }
    set k [kit::current]
    # the output folder must take a file before any simulation starts
    CheckWritable docap::write_liberty [dict get $o out]
    if {[dict get $o corners] ne ""} {
        if {$view ne "spice"} {
            return -code error "docap::write_liberty: -corners writes the spice view only, got -view $view"
        }
        if {[dict get $o grid] ni {kit dense sample}} {
            return -code error "docap::write_liberty: unknown grid \"[dict get $o grid]\", must be kit, dense or sample"
        }
        set cells [Selection docap::write_liberty $k [dict get $o cells] 0]
        set base [dict filter $k key pdk lib netlist pdk_root models]
        return [corners::write $base [corners::resolve $k [dict get $o corners]] $cells [dict get $o out] [dict get $o grid]]
    }
    set path [file join [dict get $o out] [liberty::libname $k $view].lib]
    CheckTarget docap::write_liberty $path
    if {[dict get $o grid] ni {kit dense auto sample}} {
        return -code error "docap::write_liberty: unknown grid \"[dict get $o grid]\", must be kit, dense, auto or sample"
    }
    set cells [Selection docap::write_liberty $k [dict get $o cells]]
    # a cell that fails fails alone: the others are written, the file's
    # header lists it, and the call ends in an error naming it
    lassign [Characterised $k $cells [dict get $o grid]] data failed
    if {![dict size $data]} {
        return -code error [FailedCells docap::write_liberty $failed [llength $cells] ""]
    }
    if {$view eq "spice"} {
        # the sign-off view: gate (a) leaves out each cell that misses
        qualify::write $k $view $data $path $failed
    } else {
        # a closed-form study view: written whole, its errors reported
        qualify::study $k $view [analytic::view $k $view $data] $path $failed
    }
    util::progress "wrote $path"
    if {[dict size $failed]} {
        return -code error [FailedCells docap::write_liberty $failed [llength $cells] $path]
    }
    return $path
}

# docap::CheckWritable --
#
#	An error naming the folder when a file cannot be written there.

proc ::docap::CheckWritable {cmd dir} {
    if {[catch {file mkdir $dir} err]} {
        return -code error "$cmd: cannot create the output folder \"$dir\": $err"
    }
    set probe [file join $dir .docap-probe[pid]]
    if {[catch {close [open $probe w]} err]} {
        return -code error "$cmd: cannot write into the output folder \"$dir\": $err"
    }
    file delete -force $probe
}

# docap::compare --
#
#	Compare written libraries against the kit's shipped tables.
#
# Arguments:
#	-ref shipped -libs {paths} -hist DIR -report FILE
#	-gate {cap 0.25 delay 0.25 slew 0.25} (the default) or none (report only)
#	-gaps ID (each gated class tied to GAPS.md, see docap::compare::run)
#
# Results:
#	The comparison dict; an error naming the worst arcs when a gate fails.

proc ::docap::compare {args} {
    set o [util::parseargs docap::compare {ref shipped libs "" hist out/hist report "" gate default gaps ""} $args]
    if {[dict get $o ref] ne "shipped"} {
        return -code error "docap::compare: unknown reference \"[dict get $o ref]\", must be shipped"
    }
    set k [kit::current]
    if {[dict get $k liberty_corner] eq ""} {
        return -code error "docap::compare: corner [dict get $k opcond] has no shipped Liberty, so no tables to compare with (its header is [dict get $k header_corner]'s)"
    }
    set libs [dict get $o libs]
    if {![llength $libs]} { return -code error "docap::compare: no library given (-libs)" }
    set extra {}
    if {[dict get $o report] ne ""} { lappend extra -report [dict get $o report] }
    if {[dict get $o gaps] ne ""} { lappend extra -gaps [dict get $o gaps] }
    # -gate default: median cap, delay and slew within 25 %; -gate none: report only
    switch -- [dict get $o gate] {
        none { lappend extra -gate {} }
    }
    if {[dict get $o gate] ni {default none}} { lappend extra -gate [dict get $o gate] }
    return [compare::check [dict get $k liberty] $libs [dict get $o hist] {*}$extra]
}
