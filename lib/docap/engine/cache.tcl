# cache.tcl --
#
#	The cache of ngspice runs: what a deck's key is made of, when a
#	stored run counts as done, and the clean-up of runs a killed process
#	left. The pool (ngspice.tcl) asks these; they run nothing but
#	`ngspice --version` once per binary.
#
#	Keys: the sha256 of the deck text with its end marker, each included
#	file's path replaced by the sha256 of its content, the cache folder's
#	own path replaced by a token, and ngspice's version. A stored run is
#	done when its folder holds `done` and a log with the end marker.

namespace eval ::docap::ngspice {}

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
#	by a token, and ngspice's version.

proc ::docap::ngspice::Key {text root} {
    set map {}
    foreach {- path} [regexp -all -inline -line -nocase {^\s*\.(?:include|inc|lib)\s+"([^"]+)"} $text] {
        lappend map "\"$path\"" "\"sha256:[FileHash $path]\""
    }
    lappend map $root @DOCAP_CACHE@
    set keytext [string map $map $text]
    append keytext "\n* ngspice: [Version]\n"
    return [sha2::sha256 -hex $keytext]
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

# docap::ngspice::Version --
#
#	ngspice's version line, part of every cache key. Read once per
#	binary (path, size, mtime) and kept under the cache, so that a warm
#	rerun starts no ngspice at all.

proc ::docap::ngspice::Version {} {
    variable version
    if {$version ne ""} { return $version }
    set bin [binary]
    set id [list [file normalize $bin] [file size $bin] [file mtime $bin]]
    set memo [file join [cachedir] ngspice-version [sha2::sha256 -hex $id]]
    if {[file exists $memo]} {
        set version [string trim [Read $memo]]
    }
    if {$version eq ""} {
        if {[catch {exec $bin --version 2>@1} v]} {
            return -code error "docap: ngspice ($bin) does not run: $v"
        }
        if {![regexp {ngspice-[0-9A-Za-z.+-]+} $v version]} {
            return -code error "docap: \"$bin --version\" gave no ngspice version: [string range $v 0 200]"
        }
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
    # a stored log passed Fatal when it was stored: the marker is enough
    set t [Read [file join $dir ngspice.log]]
    if {[string first $endmark $t] >= 0} {
        dict set logtext $dir $t
        return 1
    }
    file delete -force $done [file join $dir ngspice.log]
    return 0
}

# docap::ngspice::Sweep --
#
#	Remove scratch folders of runs whose docap process is gone (a run
#	killed mid-way).

proc ::docap::ngspice::Sweep {dir} {
    foreach s [glob -nocomplain -directory $dir -type d run.*] {
        if {[regexp {^run\.(\d+)\.} [file tail $s] -> p] && ![Alive $p]} {
            file delete -force $s
        }
    }
}

# docap::ngspice::Alive --
#
#	Whether a process id names a live process.

proc ::docap::ngspice::Alive {p} {
    return [expr {$p == [pid] || [file exists /proc/$p]}]
}

