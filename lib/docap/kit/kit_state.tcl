# kit_state.tcl --
#
#	What the process remembers of a kit: the range checks of the
#	conditions a kit is opened at (given as options or carried by a
#	corner name), the content stamps of the kit's files, the key every
#	memo of a cell's netlist or runs is made under (memokey), and the
#	drop of all memos when docap::kit::open opens another kit or finds a
#	file of the kit changed (Track, Forget). A fresh process and a
#	reopened kit give the same results.

namespace eval ::docap::kit {
    # the kit the process memos were made under ({root pdk lib}) and the
    # content stamp of each kit file read under it (path -> stamp): a
    # kit opened elsewhere, or a file changed since, drops them (Track)
    variable memokit ""
    variable seenfiles [dict create]
    # the per-process memos Forget drops (those of another namespace
    # that does not exist are skipped)
    variable memos {
        ::docap::results ::docap::kit::cellnames_cache
        ::docap::netlist::cache ::docap::netlist::lines ::docap::netlist::starts
        ::docap::topology::cache ::docap::arcs::cache ::docap::seq::cache
        ::docap::zload::memo ::docap::liberty::textcache ::docap::liberty::blockcache
        ::docap::analytic::cards ::docap::analytic::idsats ::docap::analytic::calib
        ::docap::deck::modelhits ::docap::deck::modeltexts
        ::docap::ngspice::filehash ::docap::magic::gdshash
        ::docap::library::missingmemo
    }
}

# docap::kit::CheckCondition --
#
#	The range check of a temperature or supply, given as an option
#	(-temp, -vdd) or carried by a corner name (tt_025C_7v00).
#
# Arguments:
#	cmd	command name, for the message
#	key	temp or vdd
#	v	the value ("" for none: no check)
#	corner	the corner name the value comes from, "" for the option
#
# Results:
#	Empty; an error naming the option or the corner and the value.

proc ::docap::kit::CheckCondition {cmd key v {corner ""}} {
    if {$v eq ""} return
    set num [::docap::util::number $v]
    if {$key eq "vdd"} {
        set what "a supply voltage above 0 V and at most 5 V"
        set ok [expr {$num && $v > 0 && $v <= 5}]
        set unit V
    } else {
        set what "a temperature from -273.15 to 400 degrees C"
        set ok [expr {$num && $v >= -273.15 && $v <= 400}]
        set unit C
    }
    if {$ok} return
    if {$corner ne ""} {
        return -code error "$cmd: corner \"$corner\" carries $key $v $unit, must be $what (the range of -$key)"
    }
    return -code error "$cmd: -$key must be $what, got \"$v\""
}

# docap::kit::CheckCorner --
#
#	The range checks of CheckCondition on the temperature and supply a
#	full corner name carries (none for a process corner such as tt).
#
# Arguments:
#	cmd	command name, for the message
#	corner	corner name
#
# Results:
#	Empty; an error naming the corner and the value.

proc ::docap::kit::CheckCorner {cmd corner} {
    lassign [CornerConditions $corner] ct cv
    CheckCondition $cmd temp $ct $corner
    CheckCondition $cmd vdd $cv $corner
}

# docap::kit::Stamp --
#
#	The content stamp of a kit file: size, mtime and CRC-32 of its bytes
#	(an edit that keeps size and mtime changes the CRC), "missing" for
#	none.

proc ::docap::kit::Stamp {path} {
    if {$path eq "" || ![file isfile $path]} { return missing }
    set f [::open $path rb]
    set t [read $f]
    close $f
    return [list [file size $path] [file mtime $path] [zlib crc32 $t]]
}

# docap::kit::Track --
#
#	Drop the process memos (Forget) when a kit is opened under another
#	root, pdk or library than the one they were made under, or when a
#	file of the kit read before has changed since; remember the kit's
#	files.
#
# Arguments:
#	kit	the kit dict being opened
#
# Results:
#	The kit's stamp: its root and the stamps of its cell netlist,
#	model library and Magic rc file (the Liberty's is checked here
#	only: its path differs by corner and is part of every key).

proc ::docap::kit::Track {kit} {
    variable memokit
    variable seenfiles
    set where [list [file normalize [dict get $kit pdk_root]] [dict get $kit pdk] [dict get $kit lib]]
    set files [dict create]
    foreach key {cell_spice model_lib magicrc liberty} {
        set p [dict get $kit $key]
        dict set files $p [Stamp $p]
    }
    set drop [expr {$memokit ne "" && $memokit ne $where}]
    dict for {p st} $files {
        if {[dict exists $seenfiles $p] && [dict get $seenfiles $p] ne $st} { set drop 1 }
    }
    if {$drop} {
        Forget
        set seenfiles [dict create]
    }
    set memokit $where
    set seenfiles [dict merge $seenfiles $files]
    return [list [lindex $where 0] {*}[lmap key {cell_spice model_lib magicrc} {dict get $files [dict get $kit $key]}]]
}

# docap::kit::Forget --
#
#	Drop every per-process memo (docap::kit::memos) and the stored
#	results: they are recomputed (from the run cache) for the kit now
#	open.

proc ::docap::kit::Forget {} {
    variable memos
    foreach v $memos {
        if {[info exists $v]} { set $v [dict create] }
    }
}

# docap::kit::memokey --
#
#	What a memo of a cell's netlist or runs is keyed on besides the
#	cell: the netlist kind and the kit's files (paths and content
#	stamps), and with the conditions, the model section, the exact
#	temperature and supply and the Liberty whose header and grids
#	apply.
#
# Arguments:
#	kit	a kit dict
#	conditions	1 (the default) to include the conditions
#
# Results:
#	A list.

proc ::docap::kit::memokey {kit {conditions 1}} {
    set key [list [dict get $kit netlist] [dict get $kit pdkdir] [dict get $kit cell_spice] \
        [dict get $kit model_lib] [dict get $kit mag_dir] [dict get $kit gds] [dict get $kit magicrc] \
        [expr {[dict exists $kit stamp] ? [dict get $kit stamp] : ""}]]
    if {$conditions} {
        lappend key [dict get $kit model_section] [dict get $kit temp] [dict get $kit vdd] [dict get $kit liberty]
    }
    return $key
}
