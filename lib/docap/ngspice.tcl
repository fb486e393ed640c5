# ngspice.tcl --
#
#	The ngspice engine: a thin pool of `ngspice -b` processes driven by
#	fileevent, and a cache keyed by the sha256 of the full deck text. A
#	deck that ran once is never run again: its log is read from the cache.

namespace eval ::docap::ngspice {
    namespace export run runone cachedir launches
    variable launches 0
    variable jobs 0
    variable running 0
    variable queue {}
    variable results
    variable cachedir ""
    # CPU seconds and peak resident set (kB) of the runs this process made
    variable usage [dict create procs 0 cpu 0.0 maxrss 0]
}

# docap::ngspice::cachedir --
#
#	The cache folder: $DOCAP_CACHE, else out/cache in the checkout.

proc ::docap::ngspice::cachedir {} {
    variable cachedir
    if {$cachedir ne ""} { return $cachedir }
    if {[info exists ::env(DOCAP_CACHE)] && $::env(DOCAP_CACHE) ne ""} {
        return [file normalize $::env(DOCAP_CACHE)]
    }
    return [file join $::docap::home out cache]
}

# docap::ngspice::launches --
#
#	How many ngspice processes this Tcl process started.

proc ::docap::ngspice::launches {} {
    variable launches
    return $launches
}

# docap::ngspice::maxjobs --
#
#	Pool size: -jobs given to docap (docap::ngspice::jobs), else nproc.

proc ::docap::ngspice::maxjobs {} {
    variable jobs
    if {$jobs > 0} { return $jobs }
    if {[info exists ::env(DOCAP_JOBS)] && [string is integer -strict $::env(DOCAP_JOBS)]} {
        return $::env(DOCAP_JOBS)
    }
    if {[catch {exec nproc} n]} { set n 2 }
    return $n
}

# docap::ngspice::binary --
#
#	The ngspice executable; an error when there is none.

proc ::docap::ngspice::binary {} {
    return [::docap::util::tool DOCAP_NGSPICE ngspice {install ngspice 45}]
}

# docap::ngspice::run --
#
#	Run decks through the pool (or take them from the cache).
#
# Arguments:
#	decks	list of deck texts
#	label	what the decks are, for progress messages
#
# Results:
#	A list, one per deck, of dicts: deck (path), log (path), text (the
#	log's text), cached (0/1). A run whose ngspice exits non-zero or
#	reports a fatal error raises an error naming the deck and ngspice's
#	message.

proc ::docap::ngspice::run {decks {label decks}} {
    variable queue
    variable results
    variable running
    set root [cachedir]
    file mkdir $root
    array unset results
    set queue {}
    set out {}
    set i 0
    foreach text $decks {
        set h [sha2::sha256 -hex $text]
        set dir [file join $root [string range $h 0 1] $h]
        set deck [file join $dir deck.sp]
        set log [file join $dir ngspice.log]
        set done [file join $dir done]
        lappend out [list $deck $log $done]
        if {![file exists $done]} {
            file mkdir $dir
            ::docap::util::write_atomic $deck $text
            ::docap::util::write_atomic [file join $dir .spiceinit] [::docap::deck::template spiceinit]
            lappend queue [list $i $dir $deck $log $done]
        }
        incr i
    }
    set total [llength $queue]
    if {$total > 0} {
        set bin [binary]
        set t0 [clock milliseconds]
        set ndone 0
        set failed {}
        while {[llength $queue] || $running} {
            while {[llength $queue] && $running < [maxjobs]} {
                set job [lindex $queue 0]
                set queue [lrange $queue 1 end]
                Start $bin $job
            }
            vwait ::docap::ngspice::running
            foreach k [array names results] {
                lassign $results($k) status msg
                unset results($k)
                incr ndone
                if {$status ne "ok"} { lappend failed $msg }
            }
            ::docap::util::progress [format "%s: %d/%d ngspice runs done, %.1f s" \
                $label $ndone $total [expr {([clock milliseconds]-$t0)/1000.0}]]
        }
        if {[llength $failed]} {
            return -code error [join $failed \n]
        }
    }
    set res {}
    foreach o $out {
        lassign $o deck log done
        set f [open $log]; set t [read $f]; close $f
        lappend res [dict create deck $deck log $log text $t]
    }
    return $res
}

# docap::ngspice::Start --
#
#	Launch one ngspice in the deck's folder (where its .spiceinit is).

proc ::docap::ngspice::Start {bin job} {
    variable launches
    variable running
    lassign $job i dir deck log done
    # /usr/bin/time, where present, records the run's CPU seconds and peak
    # memory beside the log (not part of the deck, so not of its key).
    # The shell stays (no exec) and holds the pipe until ngspice ends: a
    # pipe closed at the start (ngspice's output redirected) would signal
    # end of file at once, and the blocking close in Done would then stall
    # the pool until that run ended.
    if {[file executable /usr/bin/time]} {
        set cmd [list sh -c {cd "$1" || exit 1; /usr/bin/time -f "%U %S %M" -o cputime "$2" -b deck.sp >ngspice.log 2>&1; exit $?} docap $dir $bin]
    } else {
        set cmd [list sh -c {cd "$1" || exit 1; "$2" -b deck.sp >ngspice.log 2>&1; exit $?} docap $dir $bin]
    }
    set chan [open |$cmd r]
    fconfigure $chan -blocking 0
    incr launches
    incr running
    fileevent $chan readable [list ::docap::ngspice::Done $chan $job]
}

# docap::ngspice::Done --
#
#	An ngspice process ended: check it and record the outcome.

proc ::docap::ngspice::Done {chan job} {
    variable running
    variable results
    read $chan
    if {![eof $chan]} return
    lassign $job i dir deck log done
    fconfigure $chan -blocking 1
    set rc [catch {close $chan} err]
    set text ""
    if {[file exists $log]} { set f [open $log]; set text [read $f]; close $f }
    set fatal [Fatal $text]
    variable usage
    if {[file exists [file join $dir cputime]]} {
        set f [open [file join $dir cputime]]; set line [lindex [split [string trim [read $f]] \n] end]; close $f
        if {[scan $line "%f %f %d" u sy rss] == 3} {
            dict incr usage procs
            dict set usage cpu [expr {[dict get $usage cpu] + $u + $sy}]
            dict set usage maxrss [expr {max([dict get $usage maxrss], $rss)}]
        }
    }
    if {$rc || $fatal ne ""} {
        if {$fatal eq ""} { set fatal [string trim [join [lrange [split [string trim $text] \n] end-5 end] \n]] }
        set results($i) [list fail "ngspice failed on $deck: $fatal"]
    } else {
        close [open $done w]
        set results($i) [list ok ""]
    }
    incr running -1
}

# docap::ngspice::Fatal --
#
#	ngspice's own message when a log shows a run that cannot be used
#	(a netlist error, a failed analysis), else "".

proc ::docap::ngspice::Fatal {text} {
    foreach re {
        {(?n)^.*[Ee]rror on line.*$}
        {(?n)^.*Could not find.*$}
        {(?n)^.*unknown subckt.*$}
        {(?n)^.*Unable to find definition of model.*$}
        {(?n)^.*[Tt]imestep too small.*$}
        {(?n)^.*doAnalyses: (?!pause requested).*$}
        {(?n)^.*simulation\(s\) aborted.*$}
        {(?n)^.*cannot open.*$}
    } {
        if {[regexp $re $text m]} { return [string trim $m] }
    }
    return ""
}

# docap::ngspice::values --
#
#	The "DOCAP key value ..." lines a deck's control block echoed.
#
# Arguments:
#	r	a result dict of run
#	keys	the keys that must be there, each with a value
#	count	how many values each key must have (0: any, at least one)
#
# Results:
#	A dict key -> list of values. A key missing or with an empty value
#	(a failed .measure) is an error carrying the deck path and the
#	measure's own message from the log.

proc ::docap::ngspice::values {r keys {count 0}} {
    set d [dict create]
    foreach {- k v} [regexp -all -inline -line {^DOCAP (\S+)(.*)$} [dict get $r text]] {
        dict set d $k [string trim $v]
    }
    foreach k $keys {
        set v [expr {[dict exists $d $k] ? [dict get $d $k] : ""}]
        set bad [expr {$v eq "" || ($count > 0 && [llength $v] != $count)}]
        foreach x $v { if {![string is double -strict $x]} { set bad 1 } }
        if {$bad} {
            set msgs [regexp -all -inline -line {^.*(?:[Ee]rror|failed).*$} [dict get $r text]]
            set msg [string trim [join [lrange $msgs 0 3] "; "]]
            if {$msg eq ""} { set msg "no value echoed" }
            return -code error "docap: measure $k failed in deck [dict get $r deck]: $msg"
        }
    }
    return $d
}
