# faults.test -- the engine's silent failures (issue 23), each planted:
# a bad value in a whole log, a stuck run, a full disk during a retry, a
# broken netlist, a live run of another PID namespace, a changed
# simulator or .spiceinit. Each must end as a clear error naming the deck
# and the cause, with nothing wrong cached, or as a correct result; a
# clean rerun on the same cache gives the file a never-faulted run gives.
source [file join [file dirname [file normalize [info script]]] common.tcl]
set ::enginedir faults
source [file join [file dirname [file normalize [info script]]] engine_common.tcl]

proc readfile {p} { set f [open $p]; set t [read $f]; close $f; return $t }
# inv_1's Liberty written into a folder of its own
proc writelib {name} {
    # this process's stored characterisations left out: every write
    # goes to the ngspice cache
    set ::docap::results [dict create]
    set o [file join [makeDirectory faults_lib] $name]
    file delete -force $o
    return [docap::write_liberty -view spice -out $o]
}
# stored runs of a cache: folders with done
proc stored {d} { return [llength [glob -nocomplain -directory $d */*/done]] }

# the never-faulted file, from a cache of its own
fresh reference
set refpath [writelib reference]
set reftext [readfile $refpath]

test faults-1.0 {a whole log with a bad value (-1e30, nan, 1e+39, a value line left out, a measure target out of reach) is never cached: an error naming the deck and the point; a clean rerun on the same cache starts ngspice again and writes the never-faulted file} -body {
    set res {}
    foreach v {-1e30 nan 1e+39 drop unreachable} {
        set d [fresh bad$v]
        set ::env(DOCAP_FAULT_VALUE) $v
        lassign [planted [expr {$v eq "unreachable" ? "unreachable" : "badvalue"}] {writelib bad$v}] rc msg
        set ::env(DOCAP_FAULT_VALUE) ""
        set named [regexp {measure \S+ of point \S+ failed in deck \S+/deck\.sp} $msg]
        # every spoiled deck kept its log for the reader, none its done
        set failedlogs [llength [glob -nocomplain -directory $d */*/ngspice.failed.log]]
        set spoiled_done 0
        foreach f [glob -nocomplain -directory $d */*/ngspice.failed.log] {
            if {[file exists [file join [file dirname $f] done]]} { incr spoiled_done }
        }
        set n [launched {set p [writelib clean$v]}]
        lappend res $v $rc $named [expr {$failedlogs > 0}] $spoiled_done [expr {$n > 0}] [expr {[readfile $p] eq $::reftext}]
    }
    set res
} -result {-1e30 1 1 1 0 1 1 nan 1 1 1 0 1 1 1e+39 1 1 1 0 1 1 drop 1 1 1 0 1 1 unreachable 1 1 1 0 1 1}

test faults-1.1 {a stored log whose value a caller refuses (not physically possible) leaves the cache: the next run simulates it again} -body {
    set d [fresh refuse]
    set v [onepoint]
    set r [dict create deck x log [lindex [glob -directory $d */*/ngspice.log] 0]]
    set before [stored $d]
    docap::ngspice::reject $r
    set after [stored $d]
    set n [launched {set v2 [onepoint]}]
    list [expr {$before - $after}] [expr {$n >= 1}] [expr {$v2 eq $v}]
} -result {1 1 1}

test faults-1.2 {the store-time check: a log missing one echoed key, one short of values, or with a NaN is incomplete; a whole one is complete} -body {
    set deck "* d\n.control\necho \"DOCAP p0 \$&a \$&b\"\necho \"DOCAP p1 \$&c\"\n.endc\n.end\n"
    list [docap::ngspice::Complete $deck "DOCAP p0 1 2\nDOCAP p1 3\n"] \
        [docap::ngspice::Complete $deck "DOCAP p0 1 2\n"] \
        [docap::ngspice::Complete $deck "DOCAP p0 1\nDOCAP p1 3\n"] \
        [docap::ngspice::Complete $deck "DOCAP p0 1 NaN\nDOCAP p1 3\n"]
} -match glob -result {{} {point p1: no value echoed} {point p0: 1 value(s) echoed, the deck echoes 2} {point p0: value "NaN" is not a measured number*}}

# the never-faulted point of onepoint, from a cache of its own
fresh pointref
set refpoint [onepoint]

test faults-5.0 {a stuck ngspice (a wrapper that spins) ends at its CPU-time limit: an error naming the deck and the limit, not retried, nothing cached, nothing left running; a clean rerun gives the never-faulted value} -body {
    set d [fresh spin]
    set oldf $docap::ngspice::cpufloor; set oldm $docap::ngspice::cpumult
    # the limit of this one-point deck: 2 CPU seconds
    set docap::ngspice::cpufloor 2; set docap::ngspice::cpumult 1
    set n [launched {lassign [planted spin {onepoint}] rc msg}]
    set docap::ngspice::cpufloor $oldf; set docap::ngspice::cpumult $oldm
    set left [list [stored $d] [running $d]]
    list $rc [regexp {ngspice failed on \S+/deck\.sp: its CPU time reached the limit of 2 s} $msg] \
        [regexp {the deck of docap sky130_fd_sc_hd__inv_1 pin A} $msg] $n {*}$left [expr {[onepoint] eq $::refpoint}]
} -result {1 1 1 1 0 0 1}

test faults-5.1 {the CPU-time limit of a deck: a large multiple of its own estimate, never below the floor; a deck that states none gets the floor} -body {
    set costed [docap::measure::Costed "* docap x\n.end\n" 30.0]
    list [docap::ngspice::Budget $costed] [docap::ngspice::Budget "* docap x\n.end\n"] \
        [docap::ngspice::Budget [docap::measure::Costed "* docap x\n.end\n" 0.01]] \
        [expr {$docap::ngspice::cpumult >= 20}]
} -result [list [expr {int(ceil(30.0 * $docap::ngspice::cpumult))}] $docap::ngspice::cpufloor $docap::ngspice::cpufloor 1]

test faults-6.0 {the disk under the cache full during a retry: an error naming the deck and the full disk, the pool ends; after space is freed a rerun succeeds} -constraints {unix root} -body {
    set d [fresh full]
    file mkdir $d
    exec mount -t tmpfs -o size=12m tmpfs $d
    try {
        # the reduced models into the small disk first (a run of another point)
        docap::delay inv_1 A Y -slew 0.5 -load 0.0005 -print 0
        set ::env(DOCAP_FAULT_FILL) [file join $d filler]
        lassign [planted fill {onepoint}] rc msg
        set idle $docap::ngspice::running
        file delete -force [file join $d filler]
        set ::env(DOCAP_FAULT_FILL) ""
        set v [onepoint]
        list $rc [regexp {deck\.sp} $msg] [regexp {(?i)no space left on device|disk under \S+ is full} $msg] $idle [running $d] \
            [expr {$v eq $::refpoint}]
    } finally {
        docap::ngspice::disown $d
        catch {exec umount $d}
    }
} -result {1 1 1 0 0 1}

test faults-10.0 {a netlist with a .subckt and no .ends: ngspice's own fatal message, run once, not retried} -body {
    fresh broken
    set deck "* docap broken netlist\n.subckt docap_open a b\nR1 a b 1k\nV1 x 0 1\nX1 x 0 docap_open\n.control\ntran 1p 2p\n.endc\n.end\n"
    set n [launched {set rc [catch {docap::ngspice::run [list $deck] broken} msg]}]
    list $rc $n [regexp {ngspice failed on \S+/deck\.sp: Error: Mismatch of \.subckt \.\.\. \.ends statements!} $msg] \
        [regexp {fatal error in ngspice} $msg]
} -result {1 1 1 1}

test faults-10.1 {a kit whose cell netlist has a .subckt with no .ends (inv_1's taken out): the write names the cell, ngspice's own message, one run, no retry} -body {
    fresh brokenkit
    set src [expr {[info exists ::env(PDK_ROOT)] && $::env(PDK_ROOT) ne "" ? $::env(PDK_ROOT) : "/opt/pdk"}]
    set dir [file join [makeDirectory faults_kit] root]
    file delete -force $dir
    set ref [file join sky130A libs.ref]
    set hd [file join $ref sky130_fd_sc_hd]
    file mkdir [file join $dir $hd spice]
    # every folder docap reads linked, the cell netlist copied and broken
    file link -symbolic [file join $dir sky130A libs.tech] [file join $src sky130A libs.tech]
    foreach d [glob -tails -directory [file join $src $ref] *] {
        if {$d ne "sky130_fd_sc_hd"} { file link -symbolic [file join $dir $ref $d] [file join $src $ref $d] }
    }
    foreach d [glob -tails -directory [file join $src $hd] *] {
        if {$d ne "spice"} { file link -symbolic [file join $dir $hd $d] [file join $src $hd $d] }
    }
    set t [readfile [file join $src $hd spice sky130_fd_sc_hd.spice]]
    set i [string first ".subckt sky130_fd_sc_hd__inv_1 " $t]
    set j [string first ".ends" $t $i]
    set t [string replace $t $j [expr {$j + 4}] "* (its .ends taken out)"]
    set f [open [file join $dir $hd spice sky130_fd_sc_hd.spice] w]; puts -nonewline $f $t; close $f
    docap::kit -netlist spice -pdk_root $dir
    set n [launched {set rc [catch {docap::cells inv_1; writelib brokenkit} msg]}]
    kit_tt
    docap::cells inv_1
    list $rc $n [regexp {sky130_fd_sc_hd__inv_1: ngspice failed on \S+/deck\.sp: Error: Mismatch of \.subckt \.\.\. \.ends statements!.*Check line \.subckt sky130_fd_sc_hd__inv_1 } $msg]
} -result {1 1 1}

# a process that holds an owner's lock: a docap run of another PID
# namespace, whose process id means nothing here
proc holder {lockfile} {
    set script [makeFile {
        package require Tclx
        set f [open [lindex $argv 0] {WRONLY CREAT}]
        flock -write $f
        puts locked; flush stdout
        gets stdin
    } holder.tcl]
    set c [open |[list [info nameofexecutable] $script $lockfile] r+]
    gets $c
    return $c
}

test faults-12.0 {the scratch sweep keeps a live run of another PID namespace (its owner's lock held, its process id not ours) and removes it once the lock is gone} -body {
    set d [fresh sweep]
    file mkdir $d
    # a token whose process id is not running in this namespace
    set tok 4194303.1700000000000000
    set run [file join $d ab abcd run.$tok.1]
    file mkdir $run
    file mkdir [file join $d owners]
    set c [holder [file join $d owners $tok]]
    docap::ngspice::Sweep [file dirname $run]
    set kept [file isdirectory $run]
    puts $c bye; flush $c; close $c
    docap::ngspice::Sweep [file dirname $run]
    # and a folder whose owner left no lock at all
    set old [file join $d ab abcd run.4194302.1.1]
    file mkdir $old
    docap::ngspice::Sweep [file dirname $run]
    list $kept [file isdirectory $run] [file isdirectory $old] [file exists [file join $d owners $tok]]
} -result {1 0 0 0}

test faults-12.1 {a temporary Liberty being written by a live process of another PID namespace (its lock held) is kept by another write of the same file; once its lock is gone it is removed} -body {
    set dir [makeDirectory faults_tmp]
    set path [file join $dir lib.lib]
    set other $path.tmp4194303
    set c [holder $other]
    docap::util::write_atomic $path "one\n"
    set kept [file exists $other]
    puts $c bye; flush $c; close $c
    docap::util::write_atomic $path "two\n"
    list $kept [file exists $other] [readfile $path]
} -result {1 0 {two
}}

test faults-13.0 {the cache key holds the simulator's whole version text and the .spiceinit: either changed, the key changes} -body {
    fresh keys
    set deck "* docap key\n.end\n"
    set root $docap::ngspice::cachedir
    set k0 [docap::ngspice::Key $deck $root]
    set sim $docap::ngspice::version
    set docap::ngspice::version "$sim\nCompiled with another solver"
    set k1 [docap::ngspice::Key $deck $root]
    set docap::ngspice::version $sim
    set init [docap::deck::template spiceinit]
    dict set docap::deck::templates spiceinit "$init\nset num_threads=2\n"
    set k2 [docap::ngspice::Key $deck $root]
    dict set docap::deck::templates spiceinit $init
    set k3 [docap::ngspice::Key $deck $root]
    list [expr {$k1 ne $k0}] [expr {$k2 ne $k0}] [expr {$k3 eq $k0}] [string match *ngspice-45* $sim]
} -result {1 1 1 1}

# the case was recorded with the continuous model set (the discrete set
# converges at that point): the deck loads it
test faults-7.0 {a non-convergence that ngspice kept from an earlier point and printed at a stop (o2111a_1 D1, Magic, tt, continuous models) is a pause: the deck is measured, and its point equals the same point alone in a deck} -body {
    fresh stale
    set mk [docap::kit -corner tt -netlist magic -models continuous]
    set cell sky130_fd_sc_hd__o2111a_1
    set nl [docap::netlist::get $mk $cell]
    set head [docap::deck::fill head [docap::deck::head $mk $nl "stale non-convergence"]]
    set body [readfile [file join $::repo tests cases stale_nonconv.sp]]
    set body [string range $body [string first "@HEAD@" $body] end]
    set both [string map [list @HEAD@ $head] $body]
    # the stopping point alone: the first point's alters and run cut out
    set a [string first "set noaskquit\n" $both]
    set b [string first "* -- the point that stops" $both]
    set alone "[string range $both 0 [expr {$a + 13}]][string range $both $b end]"
    lassign [docap::ngspice::run [list $both $alone] "stale non-convergence"] r1 r2
    set t [dict get $r1 text]
    set kept [regexp {doAnalyses: Too many iterations without convergence\s*\n\s*tran simulation interrupted} $t]
    set paused [regexp {doAnalyses: pause requested} [dict get $r2 text]]
    set v1 [dict get [docap::ngspice::values $r1 p32 4] p32]
    set v2 [dict get [docap::ngspice::values $r2 p32 4] p32]
    kit_tt
    list $kept $paused [expr {$v1 eq $v2}] [dict get $r1 stored]
} -result {1 1 1 1}

test faults-7.1 {a failed analysis is still fatal: a non-convergence with no stop condition met in its point, or one that ends "simulation(s) aborted"} -body {
    set ok "DOCAP p0 1\ncondition met: stop when v(x) > 1\ndoAnalyses: Too many iterations without convergence\n\ntran simulation interrupted\nDOCAP p1 2\n"
    set nostop "DOCAP p0 1\ndoAnalyses: Too many iterations without convergence\n\ntran simulation interrupted\nDOCAP p1 2\n"
    set aborted "DOCAP p0 1\ncondition met: stop when v(x) > 1\ndoAnalyses: Too many iterations without convergence\n\ntran simulation(s) aborted\nDOCAP p1 2\n"
    list [docap::ngspice::Fatal $ok] [docap::ngspice::Fatal $nostop] [docap::ngspice::Fatal $aborted]
} -result {{} {doAnalyses: Too many iterations without convergence} {doAnalyses: Too many iterations without convergence}}

test faults-7.2 {one failing cell fails alone: the others are written, the call ends in an error naming the failed cell and where it failed (a measurement's pin, edge, slew and load; a truth table's deck) with the cause, and the file's header lists it} -body {
    fresh bothref
    set ::docap::results [dict create]
    set both [readfile [docap::write_liberty -view spice -out [file join [makeDirectory faults_lib] bothref] -cells {inv_1 nand2_1}]]
    set res {}
    foreach {fault where re} {
        unreachable {nand2_1 pin B} {sky130_fd_sc_hd__nand2_1: measure \S+ of point \S+ failed in deck \S+: .*\[sky130_fd_sc_hd__nand2_1 B (rise|fall), slew [0-9.e-]+, load [0-9.e-]+}
        crash {nand2_1 pin B} {sky130_fd_sc_hd__nand2_1: sky130_fd_sc_hd__nand2_1 B (rise|fall), slew [0-9.e-]+, load [0-9.e-]+(, output Y (rise|fall))?: ngspice failed on \S+: ngspice (was killed by SIGKILL|ended by signal 9)}
        crash {nand2_1} {sky130_fd_sc_hd__nand2_1: ngspice failed on \S+: ngspice (was killed by SIGKILL|ended by signal 9).*the deck of docap truth table of sky130_fd_sc_hd__nand2_1}
    } {
        fresh alone
        set o [file join [makeDirectory faults_lib] alone]
        file delete -force $o
        set ::docap::results [dict create]
        set ::env(DOCAP_FAULT_CELL) $where
        lassign [planted $fault {docap::write_liberty -view spice -out $o -cells {inv_1 nand2_1}}] rc msg
        set ::env(DOCAP_FAULT_CELL) ""
        set p [lindex [glob -nocomplain -directory $o *.lib] 0]
        set t [expr {$p ne "" ? [readfile $p] : ""}]
        set head [string range $t 0 [string first "library (" $t]]
        lappend res $fault $rc [regexp $re $msg] \
            [expr {[string first sky130_fd_sc_hd__inv_1 $msg] < 0}] \
            [expr {$p ne "" && [docap::liberty::cellblock $p sky130_fd_sc_hd__inv_1] eq [docap::liberty::cellblock $::refpath sky130_fd_sc_hd__inv_1]}] \
            [regexp {cell \("?sky130_fd_sc_hd__nand2_1} $t] [regexp {Not written, 1 cell\(s\).*sky130_fd_sc_hd__nand2_1: } $head]
        # a clean rerun on the same cache: the never-faulted file
        set ::docap::results [dict create]
        lappend res [expr {[readfile [docap::write_liberty -view spice -out $o -cells {inv_1 nand2_1}]] eq $both}]
    }
    set res
} -result {unreachable 1 1 1 1 0 1 1 crash 1 1 1 1 0 1 1 crash 1 1 1 1 0 1 1}

cleanupTests
