# liberty.tcl --
#
#	Liberty reading and writing. The reader turns a Liberty text (or one
#	cell group cut out of a large file) into a tree of groups; the writer
#	emits the views docap characterises. Shipped Liberty files are read
#	for the header (units, thresholds, driver waveform) and the grids of
#	the tables, and as the reference in compare; never as a source of
#	values for an output.
#
#	This file: the reader; liberty_write.tcl the writer.

namespace eval ::docap::liberty {
    namespace export parse cellblock header attr groups find write when sdf_cond
    variable textcache [dict create]
}

# docap::liberty::parse --
#
#	Parse Liberty text into a group tree.
#
# Arguments:
#	text	Liberty text (a whole library or any sequence of groups)
#
# Results:
#	A list of groups; each group is a dict with keys type, name (list of
#	arguments), attrs (a flat key/value list in file order; simple
#	attributes give a string, complex ones a list of arguments) and groups.

proc ::docap::liberty::parse {text} {
    regsub -all {/\*.*?\*/} $text { } text
    regsub -all {\\\r?\n} $text { } text
    set toks [regexp -all -inline {"[^"]*"|[^\s{}():;,"]+|[{}():;,]} $text]
    set pos 0
    set out {}
    while {$pos < [llength $toks]} {
        set st [Statement $toks pos]
        if {[lindex $st 0] eq "group"} { lappend out [lindex $st 1] }
    }
    return $out
}

proc ::docap::liberty::Unquote {t} {
    if {[string index $t 0] eq "\""} { return [string range $t 1 end-1] }
    return $t
}

proc ::docap::liberty::Statement {toks posVar} {
    upvar 1 $posVar pos
    set name [lindex $toks $pos]; incr pos
    set next [lindex $toks $pos]
    if {$next eq ":"} {
        incr pos
        set v {}
        while {$pos < [llength $toks] && [lindex $toks $pos] ni {; \}}} {
            lappend v [Unquote [lindex $toks $pos]]; incr pos
        }
        if {[lindex $toks $pos] eq ";"} { incr pos }
        return [list attr $name [join $v " "]]
    }
    if {$next eq "("} {
        incr pos
        set args {}
        while {$pos < [llength $toks] && [lindex $toks $pos] ne ")"} {
            set t [lindex $toks $pos]
            if {$t ne ","} { lappend args [Unquote $t] }
            incr pos
        }
        incr pos
        if {[lindex $toks $pos] eq "\{"} {
            incr pos
            set g [dict create type $name name $args attrs {} groups {}]
            set attrs {}; set groups {}
            while {$pos < [llength $toks] && [lindex $toks $pos] ne "\}"} {
                set st [Statement $toks pos]
                if {$st eq ""} continue
                if {[lindex $st 0] eq "attr"} {
                    lappend attrs [lindex $st 1] [lindex $st 2]
                } else {
                    lappend groups [lindex $st 1]
                }
            }
            incr pos
            dict set g attrs $attrs
            dict set g groups $groups
            return [list group $g]
        }
        if {[lindex $toks $pos] eq ";"} { incr pos }
        return [list attr $name $args]
    }
    # stray token (e.g. a lone ';')
    return ""
}

# docap::liberty::attr --
#
#	The first value of an attribute in a group.
#
# Arguments:
#	g	a group
#	key	attribute name
#	default	returned when absent; without it, absence is an error
#
# Results:
#	The attribute's value.

proc ::docap::liberty::attr {g key args} {
    foreach {k v} [dict get $g attrs] {
        if {$k eq $key} { return $v }
    }
    if {[llength $args]} { return [lindex $args 0] }
    return -code error "liberty: no attribute \"$key\" in [dict get $g type] ([dict get $g name])"
}

# docap::liberty::groups --
#
#	Child groups of a given type.
#
# Arguments:
#	g	a group
#	type	group type (pin, timing, cell_rise, ...)
#
# Results:
#	A list of groups.

proc ::docap::liberty::groups {g type} {
    set out {}
    foreach c [dict get $g groups] {
        if {[dict get $c type] eq $type} { lappend out $c }
    }
    return $out
}

# docap::liberty::numbers --
#
#	Numbers of a complex attribute such as index_1 or values.
#
# Arguments:
#	v	the attribute's value (list of quoted strings)
#
# Results:
#	A list of numbers (a list of rows for values with several strings).

proc ::docap::liberty::numbers {v} {
    set rows {}
    foreach s $v {
        set r {}
        foreach x [split $s ", "] { if {$x ne ""} { lappend r [expr {double($x)}] } }
        lappend rows $r
    }
    if {[llength $rows] == 1} { return [lindex $rows 0] }
    return $rows
}

# docap::liberty::readtext --
#
#	Read a Liberty file (plain, or gzipped when its name ends in .gz)
#	once per process.
#
# Arguments:
#	path	the file
#
# Results:
#	Its text.

proc ::docap::liberty::readtext {path} {
    variable textcache
    if {![dict exists $textcache $path]} {
        if {![file readable $path]} {
            return -code error "liberty: cannot read \"$path\""
        }
        set f [open $path]
        if {[string match *.gz $path]} {
            # a gzipped Liberty (sky130_fd_sc_hdll's nldm/*.lib.gz)
            fconfigure $f -translation binary
            zlib push gunzip $f
            fconfigure $f -translation auto -encoding utf-8
        }
        if {[catch {read $f} t]} {
            close $f
            return -code error "liberty: cannot read \"$path\": $t"
        }
        close $f
        dict set textcache $path $t
    }
    return [dict get $textcache $path]
}

# docap::liberty::cellblock --
#
#	Cut one cell group out of a Liberty file and parse it.
#
# Arguments:
#	path	the Liberty file
#	cell	full cell name
#
# Results:
#	The cell group, or an error when the file has no such cell.

proc ::docap::liberty::cellblock {path cell} {
    variable blockcache
    if {![info exists blockcache]} { set blockcache [dict create] }
    set key [list $path $cell]
    if {[dict exists $blockcache $key]} { return [dict get $blockcache $key] }
    dict set blockcache $key [CellBlock $path $cell]
    return [dict get $blockcache $key]
}

# docap::liberty::CellBlock --
#
#	The parsed cell group (cellblock's work, memoised there).

proc ::docap::liberty::CellBlock {path cell} {
    set t [readtext $path]
    set i [string first "cell (\"$cell\")" $t]
    if {$i < 0} { set i [string first "cell(\"$cell\")" $t] }
    if {$i < 0} { set i [string first "cell ($cell)" $t] }
    if {$i < 0} {
        return -code error "liberty: no cell \"$cell\" in $path"
    }
    set j [closebrace $t $i]
    return [lindex [parse [string range $t $i $j]] 0]
}

# docap::liberty::closebrace --
#
#	Index of the brace closing the first group opened at or after i.
#
# Arguments:
#	text	Liberty text
#	i	where to start
#
# Results:
#	The index; an error on unbalanced braces.

proc ::docap::liberty::closebrace {text i} {
    set open [string first "\{" $text $i]
    set depth 0
    set n [string length $text]
    for {set j $open} {$j < $n} {incr j} {
        set c [string index $text $j]
        if {$c eq "\{"} { incr depth } elseif {$c eq "\}"} {
            incr depth -1
            if {$depth == 0} { return $j }
        }
    }
    return -code error "liberty: unbalanced braces after offset $i"
}

# docap::liberty::header --
#
#	Parse the library header of a Liberty file: everything before the
#	first cell group (units, thresholds, operating conditions, templates,
#	the normalized driver waveform).
#
# Arguments:
#	path	the Liberty file
#
# Results:
#	The library group with the header's attributes and groups.

proc ::docap::liberty::header {path} {
    set t [readtext $path]
    set i [string first "\n    cell (" $t]
    if {$i < 0} { set i [regexp -indices -inline {\n\s*cell\s*\(} $t]; set i [lindex $i 0 0] }
    return [lindex [parse "[string range $t 0 $i]\}"] 0]
}
