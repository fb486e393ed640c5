# outcome.tcl --
#
#	What a finished ngspice run's log says (namespace docap::ngspice,
#	see ngspice.tcl): stored, incomplete (a value missing or not
#	measured), retried once (unfinished: a crash, a kill, a full disk),
#	or failed with its cause (ngspice's fatal message, its CPU-time
#	limit, an analysis that failed). The pool (Done) asks Outcome and
#	nothing else.

# docap::ngspice::Outcome --
#
#	The outcome of a finished run (Done): a list status message job.

proc ::docap::ngspice::Outcome {chan job} {
    variable usage
    variable endmark
    lassign $job i dir text tries scratch
    fconfigure $chan -blocking 1
    set rc [catch {close $chan} err opts]
    set deck [file join $dir deck.sp]
    set log [file join $scratch ngspice.log]
    set t [Read $log]
    set cpu [file join $scratch cputime]
    set cputext [expr {[file exists $cpu] ? [Read $cpu] : ""}]
    set line [lindex [split [string trim $cputext] \n] end]
    if {[scan $line "%f %f %d" u sy rss] == 3} {
        dict incr usage procs
        dict set usage cpu [expr {[dict get $usage cpu] + $u + $sy}]
        dict set usage maxrss [expr {max([dict get $usage maxrss], $rss)}]
    }
    set fatal [Fatal $t]
    set cause ""
    set again 1
    if {[Overrun $rc $opts $cputext $text]} {
        # stuck: it would be stuck again
        set cause "its CPU time reached the limit of [Budget $text] s ([Budget $text explain]): a stuck run, ended"
        set again 0
    } elseif {$fatal ne ""} {
        set cause $fatal
        set again 0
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
    if {$cause eq ""} {
        set defect [Complete $text $t]
        if {$defect ne ""} {
            # finished, a value missing or not measured: deterministic,
            # not retried, not stored (the caller's values names it)
            file rename -force $log [file join $dir ngspice.failed.log]
            file rename -force [file join $scratch deck.sp] $deck
            return [list incomplete $defect [list $i $dir $text $tries]]
        }
        # into place by rename: a reader sees the whole log or none
        file rename -force $log [file join $dir ngspice.log]
        if {[file exists $cpu]} { file rename -force $cpu [file join $dir cputime] }
        file rename -force [file join $scratch deck.sp] $deck
        ::docap::util::write_atomic [file join $dir done] ""
        return [list ok "" [list $i $dir $text $tries]]
    }
    if {$again && $tries == 0} {
        # an unfinished run (crash, kill, disk full) is tried once more
        ::docap::util::progress "ngspice run of $deck did not finish ($cause): running it again"
        return [list retry "" [list $i $dir $text 1]]
    }
    set failed [file join $dir ngspice.failed.log]
    set keep [catch {
        file rename -force [file join $scratch deck.sp] $deck
        if {[file exists $log]} { file rename -force $log $failed } else { ::docap::util::write_atomic $failed $t }
    } e]
    set where [expr {$keep ? "its log could not be kept: $e[Full $dir]" : "log: $failed"}]
    return [list fail "ngspice failed on $deck: $cause ($where; the deck of [Title $text])"]
}

# docap::ngspice::Title --
#
#	What a deck is: its title line without the comment star.

proc ::docap::ngspice::Title {text} {
    return [string trim [string trimleft [lindex [split $text \n] 0] "* "]]
}

# docap::ngspice::Overrun --
#
#	Whether a run was ended by its CPU-time limit: SIGXCPU (or the
#	SIGKILL at the hard limit, with the limit's CPU spent) said by the
#	exit status or by /usr/bin/time's note.

proc ::docap::ngspice::Overrun {rc opts cputext text} {
    # SIGXCPU at the soft limit; SIGKILL counts only with the CPU spent
    # (a crash killed by signal 9 is no overrun)
    if {[regexp {terminated by signal 24\M} $cputext]} { return 1 }
    set line [lindex [split [string trim $cputext] \n] end]
    set spent [expr {[scan $line "%f %f" u sy] == 2 ? $u + $sy : 0.0}]
    if {[regexp {terminated by signal 9\M} $cputext] && $spent >= [Budget $text] - 1} { return 1 }
    if {!$rc} { return 0 }
    set code [dict get $opts -errorcode]
    switch -- [lindex $code 0] {
        CHILDKILLED { return [expr {[lindex $code 1] eq "SIGXCPU"}] }
        CHILDSTATUS { return [expr {[lindex $code 2] == 152}] }
    }
    return 0
}

# docap::ngspice::Budget --
#
#	The CPU-time limit of a deck's run in whole seconds: cpumult times
#	the CPU seconds the deck estimates for itself (its "* docap cost: S
#	s" line), at least cpufloor.
#
# Arguments:
#	text	the deck text
#	what	value (the limit) or explain (how it was set)

proc ::docap::ngspice::Budget {text {what value}} {
    variable cpumult
    variable cpufloor
    set est ""
    regexp -line {^\* docap cost: (\S+) s} $text -> est
    if {![string is double -strict $est]} { set est "" }
    set lim [expr {$est eq "" ? $cpufloor : max($cpufloor, int(ceil($cpumult * $est)))}]
    set lim [expr {max(1, int($lim))}]
    if {$what eq "value"} { return $lim }
    if {$est eq ""} { return "the floor for a deck that states no estimate" }
    return [format "%g x the deck's estimate of %.3g s, at least %g s" $cpumult $est $cpufloor]
}

# docap::ngspice::Full --
#
#	"; the disk under DIR is full (N kB free)" when it is, else "".

proc ::docap::ngspice::Full {dir} {
    while {![file exists $dir] && [file dirname $dir] ne $dir} { set dir [file dirname $dir] }
    if {![catch {exec df -Pk $dir} df] && [scan [lindex [split $df \n] end] "%s %d %d %d" - - - avail] == 4 && $avail < 10240} {
        return "; the disk under $dir is full ($avail kB free)"
    }
    return ""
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
    return "[join $what "; "][Full $dir]"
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
    set text [Stale $text]
    set aborts [regexp -all -line {simulation\(s\) aborted} $text]
    set caught [regexp -all -line {^DOCAP_ABORTED } $text]
    if {$aborts > 0 && $caught >= $aborts} {
        set text [regsub -all -line {^.*(?:[Tt]imestep too small|doAnalyses: (?!pause requested)|simulation\(s\) aborted).*$} $text {}]
    }
    # ngspice's own fatal error ("ERROR: fatal error in ngspice"): the
    # error lines before it say why (a .subckt without its .ends: "Error:
    # Mismatch of .subckt ... .ends statements!", "Check line ..."), and
    # the deck would fail the same way again
    if {[regexp -line {^.*fatal error in ngspice.*$} $text fm]} {
        set why {}
        foreach l [split [string range $text 0 [string first $fm $text]] \n] {
            if {[regexp {^\s*(Error:|Check line|in file)} $l]} { lappend why [string trim $l] }
        }
        if {![llength $why]} {
            # no error line of its own: the lines before it
            set before [split [string trim [string range $text 0 [expr {[string first $fm $text] - 1}]]] \n]
            set why [lmap l [lrange $before end-2 end] {string trim $l}]
        }
        return [string trim "[join $why { / }] ([string trim $fm])"]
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

# docap::ngspice::Stale --
#
#	A log with the stale error messages taken out. ngspice keeps the
#	text of an error that it recovered from (an operating point that
#	converged only with gmin stepping: "Too many iterations without
#	convergence") and prints it in place of "pause requested" at the
#	next stop condition met, maybe many points later; the stopped run
#	then ends as every pause does, "tran simulation interrupted" (a real
#	failure ends "simulation(s) aborted"). Measured on o2111a_1 and
#	o2111ai_1 (Magic netlists, tt: all 25 decks of the five o2111
#	cells): the point's values equal those of the same point alone in a
#	deck, where ngspice says "pause requested" (tests/faults.test). So a
#	"doAnalyses:" line followed by "... simulation interrupted", in a
#	point whose stop condition was met, is a pause.

proc ::docap::ngspice::Stale {text} {
    set out {}
    set seg ""
    set lines [split $text \n]
    set n [llength $lines]
    for {set i 0} {$i < $n} {incr i} {
        set l [lindex $lines $i]
        if {[string match "DOCAP *" $l]} { set seg "" }
        if {[regexp {^doAnalyses: (?!pause requested)} $l]} {
            set j [expr {$i + 1}]
            while {$j < $n && [string trim [lindex $lines $j]] eq ""} { incr j }
            if {$j < $n && [regexp {^\w+ simulation interrupted$} [lindex $lines $j]] \
                    && [string first "condition met: stop" $seg] >= 0} {
                lappend out "doAnalyses: pause requested (stale: [string range $l 12 end])"
                continue
            }
        }
        append seg $l\n
        lappend out $l
    }
    return [join $out \n]
}
