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
#	log's text), cached (0/1). A run whose ngspice fails (exit status,
#	signal, fatal message, no end marker after one retry) raises an
#	error naming the deck and the cause.

proc ::docap::ngspice::run {decks {label decks}} {
    variable queue
    variable results
    variable running
    variable endmark
    variable logtext
    variable onprogress
    set logtext [dict create]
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
                Start $bin $job
            }
            vwait ::docap::ngspice::running
            set donejobs {}
            foreach k [array names results] {
                lassign $results($k) status msg job
                unset results($k)
                switch -- $status {
                    ok { incr ndone; lappend donejobs $job }
                    retry { lappend queue $job }
                    default { incr ndone; lappend failed $msg }
                }
            }
            if {$onprogress ne ""} {
                {*}$onprogress $label $ndone $total [expr {([clock milliseconds]-$t0)/1000.0}] [lmap j $donejobs {lindex $j 2}]
            } else {
                ::docap::util::progress [format "%s: %d/%d ngspice runs done, %.1f s" \
                    $label $ndone $total [expr {([clock milliseconds]-$t0)/1000.0}]]
            }
        }
        if {[llength $failed]} {
            return -code error [join $failed \n]
        }
    }
    set res {}
    foreach o $out {
        lassign $o deck log cached
        set dir [file dirname $log]
        if {[dict exists $logtext $dir]} {
            set t [dict get $logtext $dir]
            dict unset logtext $dir
        } else {
            set t [Read $log]
        }
        if {[string first $endmark $t] < 0} {
            return -code error "docap: the log of $deck lost its end marker after the run (was the cache changed by another process?)"
        }
        lappend res [dict create deck $deck log $log text $t cached $cached]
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
    set scratch [file join $dir run.[pid].[incr serial]]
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
    set script {cd "$1" || exit 1; shift; "$@" -b deck.sp >ngspice.log 2>&1; exit $?}
    set cmd [list {*}$guard sh -c $script docap $scratch {*}$timer {*}$guard $bin]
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
    if {[catch {package require Tclx}]} return
    signal trap {SIGINT SIGTERM} {::docap::ngspice::Interrupted %S}
}

proc ::docap::ngspice::Interrupted {sig} {
    variable pids
    dict for {chan ps} $pids {
        foreach p $ps { catch {kill KILL $p} }
    }
    foreach s [glob -nocomplain -directory [cachedir] -type d */*/run.[pid].*] {
        catch {file delete -force $s}
    }
    ::docap::util::cleanup
    puts stderr "docap: $sig: ended [dict size $pids] ngspice run(s) and removed their files"
    exit [expr {$sig eq "SIGINT" ? 130 : 143}]
}

# docap::ngspice::Done --
#
#	An ngspice process ended: check it, move its log into the cache and
#	record the outcome (ok, retry once, or fail with the cause).

proc ::docap::ngspice::Done {chan job} {
    variable running
    variable results
    variable usage
    variable pids
    variable endmark
    read $chan
    if {![eof $chan]} return
    lassign $job i dir text tries scratch
    fconfigure $chan -blocking 1
    set rc [catch {close $chan} err opts]
    dict unset pids $chan
    set deck [file join $dir deck.sp]
    set log [file join $scratch ngspice.log]
    set t [Read $log]
    set cpu [file join $scratch cputime]
    if {[file exists $cpu]} {
        set line [lindex [split [string trim [Read $cpu]] \n] end]
        if {[scan $line "%f %f %d" u sy rss] == 3} {
            dict incr usage procs
            dict set usage cpu [expr {[dict get $usage cpu] + $u + $sy}]
            dict set usage maxrss [expr {max([dict get $usage maxrss], $rss)}]
        }
    }
    set fatal [Fatal $t]
    set cause ""
    if {$fatal ne ""} {
        set cause $fatal
    } elseif {[string first $endmark $t] < 0} {
        set cause [Cause $rc $opts $t $dir]
    } elseif {[regexp {(?n)^Error: Can't evaluate "time\[dcp_n\]".*$} $t m]} {
        # a transient that stopped at its first step leaves time a
        # scalar, so the point's abort guard (measure::Aborted) cannot
        # read its end and its integrals read 0: not a measurement. Seen
        # once in about 20000 runs (o311ai_2 at ff_n40C_1v65, "pause
        # requested" at t = 0; the same deck run again was whole)
        set cause "a transient stopped at its first step (its abort guard failed: [string trim $m])"
    } elseif {$rc} {
        set cause "ngspice exited with an error: [string trim $err]"
    }
    set res [list ok "" [list $i $dir $text $tries]]
    if {$cause eq ""} {
        # into place by rename: a reader sees the whole log or none
        if {[catch {
            file rename -force $log [file join $dir ngspice.log]
            if {[file exists $cpu]} { file rename -force $cpu [file join $dir cputime] }
            file rename -force [file join $scratch deck.sp] $deck
            ::docap::util::write_atomic [file join $dir done] ""
        } e]} {
            set res [list fail "docap: cannot store the run of $deck: $e"]
        }
    } elseif {$fatal eq "" && $tries == 0} {
        # an unfinished run (crash, kill, disk full) is tried once more
        ::docap::util::progress "ngspice run of $deck did not finish ($cause): running it again"
        set res [list retry "" [list $i $dir $text 1]]
    } else {
        ::docap::util::write_atomic $deck $text
        file rename -force $log [file join $dir ngspice.failed.log]
        set res [list fail "ngspice failed on $deck: $cause (log: [file join $dir ngspice.failed.log])"]
    }
    file delete -force $scratch
    set results($i) $res
    incr running -1
}

# docap::ngspice::Cause --
#
#	Why a run ended without its end marker: the signal or exit status,
#	an empty log, a full disk under the cache.

proc ::docap::ngspice::Cause {rc opts text dir} {
    set what {}
    if {$rc} {
        set code [dict get $opts -errorcode]
        switch -- [lindex $code 0] {
            CHILDKILLED { lappend what "ngspice was killed by [lindex $code 2]" }
            CHILDSTATUS {
                set st [lindex $code 2]
                lappend what [expr {$st > 128 ? "ngspice ended by signal [expr {$st - 128}] (exit status $st)" : "ngspice exited with status $st"}]
            }
            default { lappend what "ngspice failed: [dict get $opts -errorinfo]" }
        }
    }
    if {[string trim $text] eq ""} {
        lappend what "its log is empty"
    } else {
        lappend what "its log ends before the end marker: [string trim [join [lrange [split [string trim $text] \n] end-2 end] { / }]]"
    }
    if {![catch {exec df -Pk $dir} df] && [scan [lindex [split $df \n] end] "%s %d %d %d" - - - avail] == 4 && $avail < 10240} {
        lappend what "the disk under the cache is full ($avail kB free)"
    }
    return [join $what "; "]
}

# docap::ngspice::Fatal --
#
#	ngspice's own message when a log shows a run that cannot be used
#	(a netlist error, a failed analysis), else "".

proc ::docap::ngspice::Fatal {text} {
    # a deck that guards its transients (measure::Aborted) echoes
    # DOCAP_ABORTED for each run ngspice cut short and runs that point
    # again: when every abort was so caught, the abort is not fatal (a
    # point that never ran through fails by its measures)
    set aborts [regexp -all -line {simulation\(s\) aborted} $text]
    set caught [regexp -all -line {^DOCAP_ABORTED } $text]
    if {$aborts > 0 && $caught >= $aborts} {
        set text [regsub -all -line {^.*(?:[Tt]imestep too small|doAnalyses: (?!pause requested)|simulation\(s\) aborted).*$} $text {}]
    }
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
    set d [dict create]
    # ngspice's notes and warnings go to stderr, which shares the log and
    # can land inside an echoed line ("DOCAP l26 Note: Starting dynamic
    # gmin stepping", the values on a later line): take them out first
    set text [regsub -all {(?:Note|Warning): [^\n]*\n} [dict get $r text] {}]
    foreach {- k v} [regexp -all -inline -line {^DOCAP (\S+)(.*)$} $text] {
        dict set d $k [string trim $v]
    }
    foreach k $keys {
        set v [expr {[dict exists $d $k] ? [dict get $d $k] : ""}]
        set bad [expr {$v eq "" || ($count > 0 && [llength $v] != $count)}]
        foreach x $v {
            # a number ngspice measured: finite and not the -1e30
            # sentinel a deck presets (a failed measure leaves it)
            if {![string is double -strict $x] || $x != $x || abs($x) >= 1e29} { set bad 1 }
        }
        if {$bad} {
            # ngspice's own words for this point: the failure lines
            # between the previous echoed point and this one's
            set seg [Segment [dict get $r text] $k]
            set msgs [regexp -all -inline -line {^.*(?:[Ee]rror|failed).*$} $seg]
            set name $k
            if {[regexp {meas\w*\s+\w+\s+(\S+)[^\n]*failed} $seg -> m]} { set name $m }
            set msg [string trim [join [lsort -unique [lmap m $msgs {string trim $m}]] "; "]]
            set why [expr {$v eq "" ? "no value echoed" : "value \"$v\" is not a measured number (the -1e30 placeholder of a failed measure, or not finite)"}]
            if {$msg ne ""} { append why ": $msg" }
            return -code error "docap: measure $name of point $k failed in deck [dict get $r deck]: $why"
        }
    }
    return $d
}
