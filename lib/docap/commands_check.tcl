# commands_check.tcl --
#
#	Checks the user commands (commands.tcl) make before any run: the
#	-slew and -load of a point, the options a sequential cell takes,
#	the target of a Liberty file, and the key a characterisation is
#	kept under for write_liberty.

namespace eval ::docap {}

# docap::CheckPoint --
#
#	The -slew and -load of a point, when given: a finite input slew
#	above 0 and a load of at least 0, in the kit's units.
#
# Arguments:
#	cmd	command name, for the message
#	k	kit dict (units)
#	o	parsed options (slew, load)
#
# Results:
#	Empty; an error naming the option and the value.

proc ::docap::CheckPoint {cmd k o} {
    if {[dict get $o slew] ne ""} {
        util::checknumber $cmd -slew [dict get $o slew] "an input slew in units of [dict get $k time_unit]" 0
    }
    if {[dict get $o load] ne ""} {
        util::checknumber $cmd -load [dict get $o load] "a load in units of [dict get $k cap_unit]" 0 "" >=
    }
}

# docap::SeqOnly --
#
#	An error naming the option when a sequential cell is asked for
#	something docap::seq does not measure (an analytic method, another
#	window, a load for a pin whose outputs are held).
#
# Arguments:
#	cmd	command name
#	cell	full cell name
#	o	parsed options
#	allowed	dict option -> the only value taken
#
# Results:
#	Empty.

proc ::docap::SeqOnly {cmd cell o allowed} {
    dict for {opt v} $allowed {
        if {[dict get $o $opt] ne $v} {
            return -code error "$cmd: $cell is a sequential cell, measured by docap::seq with -$opt [expr {$v eq "" ? "not given" : $v}] only, got -$opt \"[dict get $o $opt]\""
        }
    }
}

# docap::ResultKey --
#
#	The key of a characterisation kept for write_liberty: the whole kit
#	dict (root, paths, exact temperature and supply, header, the content
#	stamp of its files), the cells, the grid and the characterisation's
#	own settings (docap::characterise's pin-capacitance point, the
#	model text a deck loads).
#
# Arguments:
#	k	a kit dict
#	cells	full cell names
#	grid	kit, dense or auto
#
# Results:
#	A list.

proc ::docap::ResultKey {k cells grid} {
    set opts [list $characterise::capslew_index $characterise::capload_index \
        $characterise::capkind $characterise::capwindow \
        [expr {[info exists deck::models] ? $deck::models : ""}]]
    return [list [lsort -stride 2 -index 0 $k] $cells $grid $opts]
}

# docap::CheckTarget --
#
#	An error naming the path when a Liberty file cannot take its place
#	there: a folder of that name (a rename would move the file into
#	it).
#
# Arguments:
#	cmd	command name, for the message
#	path	the file to write
#
# Results:
#	Empty.

proc ::docap::CheckTarget {cmd path} {
    if {[file isdirectory $path]} {
        return -code error "$cmd: cannot write \"$path\": a folder of that name is in the way"
    }
}

# docap::Selection --
#
#	The cells a command works on: full names, each once in first-seen
#	order, checked (a cell docap lacks a capability for is refused,
#	docap::library::capable, always; a combinational cell docap cannot
#	characterise, docap::topology::check, when check is 1).
#
# Arguments:
#	cmd	command name, for the message
#	k	kit dict
#	names	short or full names
#	check	1 to check each cell's topology too
#
# Results:
#	The full names; an error when there are none.

proc ::docap::Selection {cmd k names {check 1}} {
    set cells [util::unique [lmap c $names {kit::fullname $k $c}]]
    if {![llength $cells]} { return -code error "$cmd: no cells selected; call docap::cells" }
    foreach c $cells {
        if {$check} { Check $k $c } else { library::capable $k $c }
    }
    return $cells
}

# docap::Check --
#
#	A cell docap can characterise: none of the capabilities it lacks
#	(docap::library::capable: a second supply, a macro, an input that
#	drives no output), and a constant (tie) cell
#	(docap::library::isconstant), a sequential cell (docap::seq::is),
#	or a combinational cell docap::topology::check takes.
#
# Arguments:
#	k	kit dict
#	c	full cell name
#
# Results:
#	Empty; capable's or topology::check's error otherwise.

proc ::docap::Check {k c} {
    library::capable $k $c
    if {[library::isconstant $k $c] || [seq::is $k $c]} return
    topology::check $k $c
}
