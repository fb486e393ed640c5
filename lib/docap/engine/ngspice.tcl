# ngspice.tcl --
#
#	The ngspice engine: a thin pool of `ngspice -b` processes driven by
#	fileevent, and a cache keyed by the sha256 of the full deck text. A
#	deck that ran once is never run again: its log is read from the cache.

namespace eval ::docap::ngspice {
    namespace export run runone cachedir launches values reject disown deckpath failedat
    variable launches 0
    variable jobs 0
    variable running 0
    variable queue {}
    variable results
    variable cachedir ""
    # CPU seconds and peak resident set (kB) of the runs this process made
    # procs, cpu, maxrss: the ngspice processes this process started;
    # cached, cachedcpu: the results taken from the cache and the CPU
    # their runs had cost (from each run's cputime), so that a warm
    # rerun tells what its results cost
    variable usage [dict create procs 0 cpu 0.0 maxrss 0 cached 0 cachedcpu 0.0]
    # the line every deck echoes last: a log without it is not done
    variable endmark DOCAP_END
    variable version ""
    variable filehash [dict create]
    variable guard ""
    variable serial 0
    variable pids [dict create]
    variable trapped 0
    # logs read by Usable, for run to return without reading them again
    variable logtext [dict create]
    # a command called after each finished deck instead of the progress
    # line: {*}$onprogress label ndone total elapsed_s deck_text
    variable onprogress ""
    # the CPU-time limit of a run (ulimit -t): cpumult times the deck's
    # own estimate of its CPU seconds (a "* docap cost: S s" line, the
    # device-steps of its transients, docap::measure::Cost), and never
    # below cpufloor seconds (the floor is also the limit of a deck that
    # states no estimate). A run that reaches it is stuck: an error
    # naming the deck, not retried (Budget)
    variable cpumult 50
    variable cpufloor 600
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

# docap::ngspice::Reused --
#
#	Count a result taken from the cache, with the CPU its run cost.

proc ::docap::ngspice::Reused {dir} {
    variable usage
    dict incr usage cached
    set f [file join $dir cputime]
    if {![file exists $f]} return
    set line [lindex [split [string trim [Read $f]] \n] end]
    if {[scan $line "%f %f %d" u sy rss] == 3} {
        dict set usage cachedcpu [expr {[dict get $usage cachedcpu] + $u + $sy}]
    }
}

# docap::ngspice::run --
#
#	Run decks through the pool (or take them from the cache).
#
#	Every deck gets `echo "DOCAP_END"` as the last line of its control
#	block: a log is usable only when it holds that marker, so a run that
#	crashed, was killed or wrote a truncated log (disk full) never counts
#	as done, and neither does a cached log truncated later. The cache key
#	is the sha256 of the deck text with each included file's path
#	replaced by the sha256 of its content, the cache folder's own path
#	replaced by a token, and ngspice's version: a moved or copied cache
#	is reused, a changed model or netlist is not. A run works in a
#	scratch folder of its own (run.<pid>.<n>) and moves its log into
#	place by rename, so two docap processes on one cache never see each
#	other's half-written files.
#
# Arguments:
#	decks	list of deck texts
#	label	what the decks are, for progress messages
#
# Results:
#	A list, one per deck, of dicts: deck (path), log (path), text (the
#	log's text), cached (0/1), stored (0/1). A run whose ngspice fails
#	(exit status, signal, fatal message, its CPU-time limit, no end
#	marker after one retry) raises an error naming the deck and the
#	cause, after the other runs of the call have ended. A run that
#	finished but whose log lacks a value its deck echoes, or holds one
#	that is not a measured number (docap::ngspice::Complete), is not
#	stored: its result has stored 0, its log is ngspice.failed.log, and
#	defect says what is wrong; docap::ngspice::values on it is the
#	error that names the point.

proc ::docap::ngspice::run {decks {label decks}} {
    variable queue
    variable results
    variable running
    variable endmark
    variable logtext
    variable onprogress
    set logtext [dict create]
    set incomplete [dict create]
    set root [cachedir]
    file mkdir $root
    array unset results
    set queue {}
    set out {}
    set i 0
    foreach text $decks {
        set text [Marked $text]
        set h [Key $text $root]
        set dir [file join $root [string range $h 0 1] $h]
        set log [file join $dir ngspice.log]
        set done [file join $dir done]
        set cached [Usable $dir]
        lappend out [list [file join $dir deck.sp] $log $cached]
        if {$cached} { Reused $dir }
        if {!$cached} {
            file mkdir $dir
            Sweep $dir
            lappend queue [list $i $dir $text 0]
        }
        incr i
    }
    set total [llength $queue]
    if {$total > 0} {
        Traps
        set bin [binary]
        set t0 [clock milliseconds]
        set ndone 0
        set failed {}
        while {[llength $queue] || $running} {
            while {[llength $queue] && $running < [maxjobs]} {
                set job [lindex $queue 0]
                set queue [lrange $queue 1 end]
                # a run that cannot start (a full disk under the cache)
                # fails alone; the pool goes on and ends
                if {[catch {Start $bin $job} err]} {
                    incr ndone
                    lappend failed "docap: cannot start the run of [file join [lindex $job 1] deck.sp]: $err[Full [lindex $job 1]]"
                }
            }
            if {!$running} continue
            vwait ::docap::ngspice::running
            set donejobs {}
            foreach k [array names results] {
                lassign $results($k) status msg job
                unset results($k)
                switch -- $status {
                    ok { incr ndone; lappend donejobs $job }
                    retry { lappend queue $job }
                    incomplete { incr ndone; lappend donejobs $job; dict set incomplete [lindex $job 0] $msg }
                    default { incr ndone; lappend failed $msg }
                }
            }
            if {$onprogress ne ""} {
                {*}$onprogress $label $ndone $total [expr {([clock milliseconds]-$t0)/1000.0}] [lmap j $donejobs {lindex $j 2}]
            } else {
                set el [expr {([clock milliseconds]-$t0)/1000.0}]
                # time left: the mean time a finished run took so far
                # times the runs still to do (the pool's runs differ in
                # length, so it is an estimate)
                set left [expr {$ndone && $ndone < $total ? " (about [format %.0f [expr {$el/$ndone*($total-$ndone)}]] s left)" : ""}]
                ::docap::util::progress [format "%s: %d/%d ngspice runs done, %.1f s%s" \
                    $label $ndone $total $el $left]
            }
        }
        if {[llength $failed]} {
            return -code error [join $failed \n]
        }
    }
    set res {}
    set i 0
    foreach o $out {
        lassign $o deck log cached
        set dir [file dirname $log]
        if {[dict exists $incomplete $i]} {
            # finished, but a value its deck echoes is missing or not
            # measured: not stored; the caller's values names the point
            set log [file join $dir ngspice.failed.log]
            lappend res [dict create deck $deck log $log text [Read $log] cached 0 stored 0 \
                defect [dict get $incomplete $i]]
            incr i
            continue
        }
        incr i
        if {[dict exists $logtext $dir]} {
            set t [dict get $logtext $dir]
            dict unset logtext $dir
        } else {
            set t [Read $log]
        }
        if {[string first $endmark $t] < 0} {
            return -code error "docap: the log of $deck lost its end marker after the run (was the cache changed by another process?)"
        }
        lappend res [dict create deck $deck log $log text $t cached $cached stored 1]
    }
    return $res
}

# docap::ngspice::Start --
#
#	Launch one ngspice in a scratch folder of the deck's cache folder
#	(with its .spiceinit). Each process of the chain (shell, time,
#	ngspice) is started under setpriv --pdeathsig, so that it ends
#	when its parent does: a docap process killed by any signal leaves
#	no ngspice running.

proc ::docap::ngspice::Start {bin job} {
    variable launches
    variable running
    variable serial
    variable pids
    lassign $job i dir text tries
    set scratch [file join $dir run.[Owner].[incr serial]]
    file mkdir $scratch
    ::docap::util::write_atomic [file join $scratch deck.sp] $text
    ::docap::util::write_atomic [file join $scratch .spiceinit] [::docap::deck::template spiceinit]
    # /usr/bin/time, where present, records the run's CPU seconds and peak
    # memory beside the log (not part of the deck, so not of its key).
    # The shell stays (no exec) and holds the pipe until ngspice ends: a
    # pipe closed at the start (ngspice's output redirected) would signal
    # end of file at once, and the blocking close in Done would then stall
    # the pool until that run ended.
    set guard [Guard]
    set timer [expr {[file executable /usr/bin/time] ? [list {*}$guard /usr/bin/time -f "%U %S %M" -o cputime] : {}}]
    # the CPU-time limit (ulimit -t) bounds a stuck run by what the deck
    # is, not by the wall clock: ngspice gets SIGXCPU at the limit
    set script {ulimit -c 0; ulimit -t "$1" || exit 1; shift; cd "$1" || exit 1; shift; "$@" -b deck.sp >ngspice.log 2>&1; exit $?}
    set cmd [list {*}$guard sh -c $script docap [Budget $text] $scratch {*}$timer {*}$guard $bin]
    set chan [open |$cmd r]
    fconfigure $chan -blocking 0
    dict set pids $chan [pid $chan]
    incr launches
    incr running
    fileevent $chan readable [list ::docap::ngspice::Done $chan [list $i $dir $text $tries $scratch]]
}

# docap::ngspice::Guard --
#
#	The command prefix that ends a process with its parent (setpriv
#	--pdeathsig), or nothing where setpriv is missing.

proc ::docap::ngspice::Guard {} {
    variable guard
    if {$guard eq ""} {
        set p [auto_execok setpriv]
        set guard [expr {$p ne "" ? [list [lindex $p 0] --pdeathsig KILL] : "none"}]
    }
    return [expr {$guard eq "none" ? {} : $guard}]
}

# docap::ngspice::Traps --
#
#	On SIGINT or SIGTERM end the ngspice processes this process started
#	(by their process ids), remove their scratch folders and exit (TclX's
#	signal trap; without TclX the parent-death guard of Start still ends
#	them).

proc ::docap::ngspice::Traps {} {
    variable trapped
    if {$trapped} return
    set trapped 1
    if {![::docap::util::locks]} return
    signal trap {SIGINT SIGTERM} {::docap::ngspice::Interrupted %S}
}

proc ::docap::ngspice::Interrupted {sig} {
    variable pids
    variable owner
    # the process exits whatever fails in here: a message to a closed
    # stderr (a pipe whose reader has gone) raised an error that ended
    # the handler before its exit, and the process went on starting runs
    try {
        # every process of each run's chain (shell, time, ngspice), the
        # deepest first: not left to the parent-death guard's chain
        dict for {chan ps} $pids {
            foreach p $ps {
                foreach q [lreverse [Tree $p]] { catch {kill KILL $q} }
            }
        }
        # then their folders; a folder a dying process still wrote into
        # is removed on the next pass (at most three)
        if {$owner ne ""} {
            for {set pass 0} {$pass < 3} {incr pass} {
                set left [glob -nocomplain -directory [cachedir] -type d */*/run.$owner.*]
                if {![llength $left]} break
                foreach s $left { catch {file delete -force $s} }
            }
        }
        ::docap::util::cleanup
        catch {puts stderr "docap: $sig: ended [dict size $pids] ngspice run(s) and removed their files"}
    } finally {
        exit [expr {$sig eq "SIGINT" ? 130 : 143}]
    }
}

# docap::ngspice::Tree --
#
#	A process and its descendants (from /proc/PID/task/*/children),
#	parents first.

proc ::docap::ngspice::Tree {p} {
    set out [list $p]
    foreach f [glob -nocomplain /proc/$p/task/*/children] {
        if {[catch {Read $f} t]} continue
        foreach c [string trim $t] { lappend out {*}[Tree $c] }
    }
    return $out
}

# docap::ngspice::Done --
#
#	An ngspice process ended: check it, move its log into the cache and
#	record the outcome (ok, incomplete, retry once, or fail with the
#	cause). Whatever goes wrong in here (a full disk while storing or
#	keeping the failed log) is caught and fails the run, and the pool's
#	count always goes down: a fileevent handler that raised would leave
#	the pool waiting for ever.

proc ::docap::ngspice::Done {chan job} {
    variable running
    variable results
    variable pids
    if {[catch {read $chan}] == 0 && ![eof $chan]} return
    lassign $job i dir text tries scratch
    set deck [file join $dir deck.sp]
    try {
        set res [Outcome $chan $job]
    } on error {e} {
        set res [list fail "docap: cannot store the run of $deck: $e[Full $dir]"]
    } finally {
        dict unset pids $chan
        catch {file delete -force $scratch}
        set results($i) $res
        incr running -1
    }
}

# docap::ngspice::Segment --
#
#	The part of a log that belongs to one echoed key: from the line after
#	the previous DOCAP line to this key's line (the whole log when the
#	key was never echoed).

proc ::docap::ngspice::Segment {text key} {
    set lines [split $text \n]
    set from 0
    set i 0
    foreach l $lines {
        if {[string match "DOCAP $key *" $l] || $l eq "DOCAP $key"} {
            return [join [lrange $lines $from $i] \n]
        }
        if {[string match "DOCAP *" $l]} { set from [expr {$i + 1}] }
        incr i
    }
    return $text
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
    set d [Echoed [dict get $r text]]
    foreach k $keys {
        set v [expr {[dict exists $d $k] ? [dict get $d $k] : ""}]
        set bad [expr {$v eq "" || ($count > 0 && [llength $v] != $count)}]
        foreach x $v {
            if {![Measured $x]} { set bad 1 }
        }
        if {$bad} {
            # not a measurement: out of the cache (a stored log whose
            # value is refused is run again next time)
            reject $r
            # ngspice's own words for this point: the failure lines
            # between the previous echoed point and this one's
            set seg [Segment [dict get $r text] $k]
            set msgs [regexp -all -inline -line {^.*(?:[Ee]rror|failed).*$} $seg]
            set name $k
            if {[regexp {meas\w*\s+\w+\s+(\S+)[^\n]*failed} $seg -> m]} { set name $m }
            set msg [string trim [join [lsort -unique [lmap m $msgs {string trim $m}]] "; "]]
            set why [expr {$v eq "" ? "no value echoed" : "value \"$v\" is not a measured number (the -1e30 placeholder of a failed measure, or not finite)"}]
            if {$v ne "" && $count > 0 && [llength $v] != $count} {
                set why "[llength $v] value(s) echoed, $count expected: \"$v\""
            }
            if {$msg ne ""} { append why ": $msg" }
            return -code error "docap: measure $name of point $k failed in deck [dict get $r deck]: $why"
        }
    }
    return $d
}
