# cache.tcl --
#
#	The cache of ngspice runs: what a deck's key is made of, when a
#	stored run counts as done, what a log must hold before it is stored,
#	and the clean-up of runs a killed process left. The pool
#	(ngspice.tcl) asks these; they run nothing but `ngspice --version`
#	once per binary.
#
#	Keys: the sha256 of the deck text with its end marker, each included
#	file's path replaced by the sha256 of its content, the cache folder's
#	own path replaced by a token, the simulator (the whole of
#	`ngspice --version`) and the .spiceinit every run reads. A stored run
#	is done when its folder holds `done` and a log with the end marker,
#	and a log is stored only when every value its deck echoes was read
#	and is a measured number (Complete); a value a caller rejects later
#	removes the entry (reject).

namespace eval ::docap::ngspice {
    # the owner token of this process's scratch folders, and the lock
    # file it holds under each cache root (Owner): dict root -> channel
    variable owner ""
    variable ownerlock ""
}

# docap::ngspice::Marked --
#
#	The deck with the end marker echoed last in its control block.

proc ::docap::ngspice::Marked {text} {
    variable endmark
    set i [string last "\n.endc" $text]
    if {$i >= 0} {
        return "[string range $text 0 $i]echo \"$endmark\"[string range $text $i end]"
    }
    # no control block: one that echoes the marker, before .end
    set j [string last "\n.end" $text]
    if {$j < 0} { set j [string length $text] }
    return "[string range $text 0 $j].control\necho \"$endmark\"\n.endc[string range $text $j end]"
}

# docap::ngspice::Key --
#
#	The cache key of a deck: sha256 of its text with included files'
#	paths replaced by their contents' sha256, the cache folder replaced
#	by a token, the simulator's whole version text and the .spiceinit
#	text every run reads beside its deck.

proc ::docap::ngspice::Key {text root} {
    set map {}
    foreach {- path} [regexp -all -inline -line -nocase {^\s*\.(?:include|inc|lib)\s+"([^"]+)"} $text] {
        lappend map "\"$path\"" "\"sha256:[FileHash $path]\""
    }
    lappend map $root @DOCAP_CACHE@
    set keytext [string map $map $text]
    append keytext "\n* simulator:\n[Simulator]\n* .spiceinit:\n[::docap::deck::template spiceinit]\n"
    return [sha2::sha256 -hex $keytext]
}

# docap::ngspice::deckpath --
#
#	Where a deck's run lives in the cache: the path of its deck.sp.
#
# Arguments:
#	text	the deck text (as given to docap::ngspice::run)

proc ::docap::ngspice::deckpath {text} {
    set root [cachedir]
    set h [Key [Marked $text] $root]
    return [file join $root [string range $h 0 1] $h deck.sp]
}

# docap::ngspice::failedat --
#
#	The key of the point a log stopped in: the first key the deck
#	echoes that the log does not hold ("" when the log holds them all).
#
# Arguments:
#	deck	the deck text
#	log	the log text

proc ::docap::ngspice::failedat {deck log} {
    set got [Echoed $log]
    foreach {k n} [Echoes $deck] {
        if {![dict exists $got $k]} { return $k }
    }
    return ""
}

# docap::ngspice::Echoes --
#
#	What a deck echoes, in its order: a list key, count of values (the
#	$& it names), from its `echo "DOCAP key $&a ..."` lines.

proc ::docap::ngspice::Echoes {deck} {
    set out {}
    foreach {- k rest} [regexp -all -inline -line {^\s*echo\s+"?DOCAP\s+(\S+)(.*)$} $deck] {
        lappend out [string trim $k \"] [regexp -all {\$&} $rest]
    }
    return $out
}

# docap::ngspice::FileHash --
#
#	sha256 of a file's content, memoised by path, size and mtime.

proc ::docap::ngspice::FileHash {path} {
    variable filehash
    if {![file readable $path]} {
        return -code error "docap: a deck includes \"$path\", which cannot be read"
    }
    set k [list $path [file size $path] [file mtime $path]]
    if {![dict exists $filehash $k]} {
        dict set filehash $k [sha2::sha256 -hex -filename $path]
    }
    return [dict get $filehash $k]
}

# docap::ngspice::Simulator --
#
#	The simulator's identity, part of every cache key: the whole text
#	`ngspice --version` prints (version, solver it was compiled with,
#	creation date), its lines trimmed. Read once per binary (path, size,
#	mtime) and kept under the cache, so that a warm rerun starts no
#	ngspice at all.

proc ::docap::ngspice::Simulator {} {
    variable version
    if {$version ne ""} { return $version }
    set bin [binary]
    set id [list [file normalize $bin] [file size $bin] [file mtime $bin]]
    set memo [file join [cachedir] ngspice-version [sha2::sha256 -hex "v2 $id"]]
    if {[file exists $memo]} {
        set version [string trim [Read $memo]]
    }
    if {$version eq ""} {
        if {[catch {exec $bin --version 2>@1} v]} {
            return -code error "docap: ngspice ($bin) does not run: $v"
        }
        if {![regexp {ngspice-[0-9A-Za-z.+-]+} $v]} {
            return -code error "docap: \"$bin --version\" gave no ngspice version: [string range $v 0 200]"
        }
        set lines {}
        foreach l [split $v \n] {
            set l [string trim [string trim $l "* "]]
            if {$l ne ""} { lappend lines $l }
        }
        set version [join $lines \n]
        ::docap::util::write_atomic $memo $version\n
    }
    return $version
}

# docap::ngspice::Read --
#
#	A file's text ("" when it cannot be read).

proc ::docap::ngspice::Read {path} {
    if {[catch {open $path} f]} { return "" }
    set t [read $f]; close $f
    return $t
}

# docap::ngspice::Usable --
#
#	Whether a cache folder holds a finished run: its done file and a log
#	that ends with the end marker. A folder with a done file and a log
#	without it (truncated, emptied) is cleared for a fresh run.

proc ::docap::ngspice::Usable {dir} {
    variable endmark
    variable logtext
    set done [file join $dir done]
    if {![file exists $done]} { return 0 }
    # a stored log passed Fatal and Complete when it was stored: the
    # marker is enough
    set t [Read [file join $dir ngspice.log]]
    if {[string first $endmark $t] >= 0} {
        dict set logtext $dir $t
        return 1
    }
    file delete -force $done [file join $dir ngspice.log]
    return 0
}

# docap::ngspice::Echoed --
#
#	The "DOCAP key value ..." lines of a log: dict key -> the values
#	text of the last line of that key. ngspice's notes and warnings go
#	to stderr, which shares the log and can land inside an echoed line
#	("DOCAP l26 Note: Starting dynamic gmin stepping", the values on a
#	later line): they are taken out first.

proc ::docap::ngspice::Echoed {text} {
    set d [dict create]
    set text [regsub -all {(?:Note|Warning): [^\n]*\n} $text {}]
    foreach {- k v} [regexp -all -inline -line {^DOCAP (\S+)(.*)$} $text] {
        dict set d $k [string trim $v]
    }
    return $d
}

# docap::ngspice::Measured --
#
#	Whether a value is a number ngspice measured: finite and not the
#	-1e30 sentinel a deck presets (a failed measure leaves it).

proc ::docap::ngspice::Measured {x} {
    return [expr {[string is double -strict $x] && $x == $x && abs($x) < 1e29}]
}

# docap::ngspice::Complete --
#
#	Whether a finished log holds every value its deck echoes: each
#	`echo "DOCAP key $&a $&b ..."` line of the deck must have its key in
#	the log with at least as many values as it names, each a measured
#	number. Checked before a log is stored, so a log with a failed
#	measure's sentinel, a NaN or a missing line is never cached.
#
# Arguments:
#	deck	the deck text
#	log	the log text
#
# Results:
#	"" when complete, else the first defect: "point KEY: ...".

proc ::docap::ngspice::Complete {deck log} {
    set got [Echoed $log]
    foreach {k n} [Echoes $deck] {
        if {![dict exists $got $k]} {
            return "point $k: no value echoed"
        }
        set v [dict get $got $k]
        if {[llength $v] < $n || ($n > 0 && ![llength $v])} {
            return "point $k: [llength $v] value(s) echoed, the deck echoes $n"
        }
        foreach x $v {
            if {![Measured $x]} {
                return "point $k: value \"$x\" is not a measured number (the -1e30 placeholder of a failed measure, or not finite)"
            }
        }
    }
    return ""
}

# docap::ngspice::reject --
#
#	Take a stored run out of the cache: a value read from its log was
#	refused (not measured, or not physically possible). Its log is kept
#	as ngspice.failed.log beside the deck for the reader; a later run
#	of the deck simulates it again.
#
# Arguments:
#	r	a result dict of run (deck, log)
#
# Results:
#	None.

proc ::docap::ngspice::reject {r} {
    if {![dict exists $r log] || [dict get $r log] eq ""} return
    set dir [file dirname [dict get $r log]]
    if {![file isdirectory $dir]} return
    catch {file delete -force [file join $dir done]}
    if {[file exists [dict get $r log]]} {
        catch {file rename -force [dict get $r log] [file join $dir ngspice.failed.log]}
    }
}

# docap::ngspice::Owner --
#
#	This process's owner token, part of its scratch folders' names
#	(run.<token>.<n>), and the lock it holds on <cache>/owners/<token>
#	from its first run under that cache to its end (TclX's flock, a
#	POSIX record lock: the kernel drops it when the process ends,
#	whatever ends it). The lock is taken before any scratch folder of
#	the token exists under that cache.

proc ::docap::ngspice::Owner {} {
    variable owner
    variable ownerlock
    if {$owner eq ""} { set owner [pid].[clock microseconds] }
    set root [cachedir]
    if {$ownerlock eq ""} { set ownerlock [dict create] }
    if {![dict exists $ownerlock $root] && [::docap::util::locks]} {
        set f [file join $root owners $owner]
        file mkdir [file dirname $f]
        set ch [open $f {WRONLY CREAT}]
        flock -write $ch
        dict set ownerlock $root $ch
    }
    return $owner
}

# docap::ngspice::disown --
#
#	Give up this process's lock under a cache root (its scratch
#	folders there are gone): the cache can then be moved or unmounted.
#
# Arguments:
#	root	a cache folder (default: the current one)

proc ::docap::ngspice::disown {{root ""}} {
    variable ownerlock
    if {$root eq ""} { set root [cachedir] }
    if {$ownerlock ne "" && [dict exists $ownerlock $root]} {
        catch {close [dict get $ownerlock $root]}
        dict unset ownerlock $root
    }
}

# docap::ngspice::Sweep --
#
#	Remove scratch folders of runs whose docap process is gone (a run
#	killed mid-way): those whose owner's lock can be taken, or whose
#	owner has no lock file. Liveness is the lock, not a process id,
#	which another PID namespace reuses.

proc ::docap::ngspice::Sweep {dir} {
    set mine [Owner]
    foreach s [glob -nocomplain -directory $dir -type d run.*] {
        if {![regexp {^run\.(\d+(?:\.\d+)?)\.\d+$} [file tail $s] -> tok]} continue
        if {$tok eq $mine} continue
        if {![Alive $tok]} { catch {file delete -force $s} }
    }
}

# docap::ngspice::Alive --
#
#	Whether the owner of a token still runs: its lock file exists and
#	another process holds its lock. Without TclX, a token's process id
#	in /proc (same PID namespace only).

proc ::docap::ngspice::Alive {tok} {
    set f [file join [cachedir] owners $tok]
    if {![::docap::util::locks]} { return [file exists /proc/[lindex [split $tok .] 0]] }
    if {![file exists $f]} { return 0 }
    if {[::docap::util::unheld $f [lindex [split $tok .] 0]]} {
        # its owner is gone: the lock file goes too (no folder of this
        # token is made after its owner ended)
        catch {file delete -force $f}
        return 0
    }
    return 1
}
