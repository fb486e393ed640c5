# util.tcl --
#
#	Small helpers shared by the docap modules: keyed-argument parsing,
#	atomic file writes, progress messages and near-name suggestions.

namespace eval ::docap::util {
    namespace export parseargs write_atomic progress progress_line tty nearnames fmt tool cleanup \
        number checknumber checkbool checkenum unique locks unheld
    # temporary files being written (write_atomic): removed by cleanup
    variable temps [dict create]
}

# docap::util::parseargs --
#
#	Parse "-key value" arguments against a dict of defaults, once.
#
# Arguments:
#	cmd	command name, for error messages
#	defaults	dict of option (without dash) -> default value
#	arglist	the caller's arguments
#	flags	options that take no value (set to 1 when present)
#
# Results:
#	A dict with every option of defaults (and flags) set.

proc ::docap::util::parseargs {cmd defaults arglist {flags {}}} {
    set opts $defaults
    foreach f $flags { dict set opts $f 0 }
    set n [llength $arglist]
    for {set i 0} {$i < $n} {incr i} {
        set a [lindex $arglist $i]
        set k [string range $a 1 end]
        if {[string index $a 0] ne "-"} {
            return -code error "$cmd: expected an option, got \"$a\""
        }
        if {$k in $flags} { dict set opts $k 1; continue }
        if {![dict exists $defaults $k]} {
            set known [lsort [concat [dict keys $defaults] $flags]]
            return -code error "$cmd: unknown option \"$a\", must be one of -[join $known {, -}]"
        }
        if {$i + 1 >= $n} {
            return -code error "$cmd: option \"$a\" needs a value"
        }
        dict set opts $k [lindex $arglist [incr i]]
    }
    return $opts
}

# docap::util::write_atomic --
#
#	Write text to a file through a temporary file in the same folder and a
#	rename, so a failure never leaves a half-written file.
#
# Arguments:
#	path	destination
#	text	content
#
# Results:
#	The path.

proc ::docap::util::write_atomic {path text} {
    variable temps
    # a folder of that name would take the file inside it (file rename)
    if {[file isdirectory $path]} {
        return -code error "cannot write $path: it is a folder"
    }
    file mkdir [file dirname $path]
    # temporary files of this name left by a process that is gone (killed
    # while writing) are removed
    foreach old [glob -nocomplain -- [string map {* \\* ? \\? [ \\[ \\ \\\\} $path].tmp*] {
        if {[regexp {\.tmp(\d+)$} $old -> p] && $p != [pid] && [unheld $old $p]} {
            catch {file delete -force $old}
        }
    }
    set tmp $path.tmp[pid]
    dict set temps $tmp 1
    # the writer holds a lock on its temporary file until it is renamed
    # into place (unheld: another process, of any PID namespace, sees it
    # held); a sweep that took it in the instant before the lock leaves
    # the rename nothing to move: written again, once
    for {set try 0} {$try < 2} {incr try} {
        if {[catch {
            set f [open $tmp w]
            if {[locks]} { flock -write $f }
            puts -nonewline $f $text
            flush $f
            file rename -force $tmp $path
            close $f
        } err]} {
            catch {close $f}
            if {$try == 0 && ![file exists $tmp] && [string match "*no such file*" [string tolower $err]]} continue
            file delete -force $tmp
            dict unset temps $tmp
            return -code error "cannot write $path: $err"
        }
        break
    }
    dict unset temps $tmp
    return $path
}

# docap::util::locks --
#
#	Whether record locks can be taken here (TclX's flock), asked once.

proc ::docap::util::locks {} {
    variable locks
    if {![info exists locks]} { set locks [expr {![catch {package require Tclx}]}] }
    return $locks
}

# docap::util::unheld --
#
#	Whether no live process holds the lock on a file: its owner is
#	gone (the kernel drops a record lock when the process ends, in any
#	PID namespace), or the file is gone. Without TclX, the owner's
#	process id is not in /proc (this PID namespace only).
#
# Arguments:
#	path	the locked file
#	p	its owner's process id, for the fallback
#
# Results:
#	1 or 0.

proc ::docap::util::unheld {path p} {
    if {![locks]} { return [expr {![file exists /proc/$p]}] }
    if {[catch {open $path WRONLY} ch]} { return 1 }
    set free [flock -write -nowait $ch]
    close $ch
    return $free
}

# docap::util::cleanup --
#
#	Remove the temporary files this process is writing (called on an
#	interrupt, before exit).

proc ::docap::util::cleanup {} {
    variable temps
    foreach t [dict keys $temps] { catch {file delete -force $t} }
    set temps [dict create]
}

# docap::util::progress --
#
#	Print a progress line on stderr unless DOCAP_QUIET is set.
#
# Arguments:
#	msg	the message
#
# Results:
#	None.

proc ::docap::util::progress {msg} {
    if {[info exists ::env(DOCAP_QUIET)] && $::env(DOCAP_QUIET) ne ""} return
    puts stderr "docap: $msg"
    flush stderr
}

# docap::util::progress_line --
#
#	A progress line that updates in place (carriage return, cleared to
#	the end) when stderr is a terminal, and is a line of its own
#	otherwise (a log, a pipe). Quiet under DOCAP_QUIET like progress.
#
# Arguments:
#	msg	the message
#	final	1 to end the updating line (a newline on a terminal)
#
# Results:
#	None.

proc ::docap::util::progress_line {msg {final 0}} {
    if {[info exists ::env(DOCAP_QUIET)] && $::env(DOCAP_QUIET) ne ""} return
    if {[tty]} {
        puts -nonewline stderr "\rdocap: $msg\033\[K[expr {$final ? "\n" : ""}]"
    } else {
        puts stderr "docap: $msg"
    }
    flush stderr
}

# docap::util::tty --
#
#	Whether stderr is a terminal (asked once).

proc ::docap::util::tty {} {
    variable tty
    if {![info exists tty]} {
        set tty [expr {![catch {exec test -t 2 2>@stderr}]}]
    }
    return $tty
}

# docap::util::nearnames --
#
#	Names of a list that look like a given one: same prefix or a small
#	edit distance.
#
# Arguments:
#	name	the unknown name
#	names	the known names
#	max	how many to return
#
# Results:
#	A list of at most max names.

proc ::docap::util::nearnames {name names {max 6}} {
    set scored {}
    foreach n $names {
        lappend scored [list $n [Distance $name $n]]
    }
    set out {}
    foreach p [lsort -integer -index 1 $scored] {
        if {[llength $out] >= $max} break
        lappend out [lindex $p 0]
    }
    return $out
}

proc ::docap::util::Distance {a b} {
    # Levenshtein distance, with a bonus for a shared prefix.
    set la [string length $a]; set lb [string length $b]
    set prev {}
    for {set j 0} {$j <= $lb} {incr j} { lappend prev $j }
    for {set i 1} {$i <= $la} {incr i} {
        set cur [list $i]
        set ca [string index $a [expr {$i-1}]]
        for {set j 1} {$j <= $lb} {incr j} {
            set cost [expr {$ca eq [string index $b [expr {$j-1}]] ? 0 : 1}]
            lappend cur [expr {min([lindex $prev $j]+1, [lindex $cur end]+1,
                                   [lindex $prev [expr {$j-1}]]+$cost)}]
        }
        set prev $cur
    }
    set d [lindex $prev end]
    set pre [lindex [split $a _] 0]
    if {[string match ${pre}_* $b]} { incr d -2 }
    return $d
}

# docap::util::fmt --
#
#	Format a number for Liberty with a fixed count of significant digits.
#
# Arguments:
#	x	the number
#	digits	significant digits
#
# Results:
#	The formatted string.

proc ::docap::util::fmt {x {digits 6}} {
    return [format %.${digits}g $x]
}

# docap::util::tool --
#
#	An external program, overridable by an environment variable.
#
# Arguments:
#	envvar	variable naming another binary (DOCAP_NGSPICE, DOCAP_MAGIC)
#	name	default program name
#	hint	what to do when it is missing
#
# Results:
#	The program's path; an error naming what was looked for.

proc ::docap::util::tool {envvar name hint} {
    set b [expr {[info exists ::env($envvar)] && $::env($envvar) ne "" ? $::env($envvar) : $name}]
    set p [auto_execok $b]
    if {$p eq ""} {
        return -code error "docap: $name not found (looked for \"$b\" on PATH); $hint"
    }
    return [lindex $p 0]
}

# docap::util::number --
#
#	Whether a value is a finite real number (string is double also
#	takes NaN and Inf).
#
# Arguments:
#	v	the value
#
# Results:
#	1 or 0.

proc ::docap::util::number {v} {
    if {![string is double -strict $v] || [catch {expr {double($v)}} d]} { return 0 }
    return [expr {![string match -nocase *inf* $d]}]
}

# docap::util::checknumber --
#
#	An error naming the option and the value unless it is a finite
#	number within bounds.
#
# Arguments:
#	cmd	command name, for the message
#	opt	option name with its dash (-slew)
#	v	the value
#	what	what the option is ("an input slew in ns")
#	lo	lower bound, "" for none
#	hi	upper bound, "" for none
#	lower	">" (above lo, the default) or ">=" (at least lo)
#
# Results:
#	The value as a double.

proc ::docap::util::checknumber {cmd opt v what {lo ""} {hi ""} {lower >}} {
    set ok [number $v]
    if {$ok && $lo ne ""} {
        set ok [expr {$lower eq ">" ? $v > $lo : $v >= $lo}]
    }
    if {$ok && $hi ne ""} { set ok [expr {$v <= $hi}] }
    if {!$ok} {
        set range ""
        if {$lo ne ""} { append range [expr {$lower eq ">" ? " above $lo" : " of at least $lo"}] }
        if {$hi ne ""} { append range [expr {$range ne "" ? " and" : ""}] " at most $hi" }
        return -code error "$cmd: $opt must be $what$range, got \"$v\""
    }
    return [expr {double($v)}]
}

# docap::util::checkbool --
#
#	An error naming the option and the value unless it is 0 or 1 (or
#	another Tcl boolean).
#
# Results:
#	0 or 1.

proc ::docap::util::checkbool {cmd opt v} {
    if {![string is boolean -strict $v]} {
        return -code error "$cmd: $opt must be 0 or 1, got \"$v\""
    }
    return [expr {$v ? 1 : 0}]
}

# docap::util::checkenum --
#
#	An error naming the option and the value unless it is one of a
#	list.
#
# Results:
#	The value.

proc ::docap::util::checkenum {cmd opt v allowed} {
    if {[llength $v] != 1 || $v ni $allowed} {
        set last [lindex $allowed end]
        set head [join [lrange $allowed 0 end-1] {, }]
        return -code error "$cmd: unknown $opt \"$v\", must be [expr {$head ne "" ? "$head or $last" : $last}]"
    }
    return $v
}

# docap::util::unique --
#
#	A list without repeats, in first-seen order.

proc ::docap::util::unique {items} {
    set out {}
    set seen [dict create]
    foreach i $items {
        if {[dict exists $seen $i]} continue
        dict set seen $i 1
        lappend out $i
    }
    return $out
}
