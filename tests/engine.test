# engine.test -- planted faults in the ngspice engine and its cache: each
# must end as a clear error naming the deck and the cause with no Liberty
# written, or as a correct result; a rerun without the fault succeeds
# from the same cache. A wrapper ngspice (tests/cases/fault_ngspice.sh)
# plants the faults.
source [file join [file dirname [file normalize [info script]]] common.tcl]

source [file join [file dirname [file normalize [info script]]] engine_common.tcl]

test engine-2.0 {a negative delay at a slow ramp is measured, not a placeholder (the stop waits for the input)} -body {
    fresh neg
    set v [onepoint]
    set f [dict get $v cell_fall]
    list [expr {$f < 0 && $f > -0.5}] [expr {[dict get $v fall_transition] > 0}]
} -result {1 1}

test engine-2.1 {an unreachable measure target is an error naming the deck and the measure; no Liberty is written} -body {
    fresh unreach
    set out [makeDirectory engine_lib]
    file delete -force {*}[glob -nocomplain -directory $out *]
    lassign [planted unreachable {docap::write_liberty -view spice -out $out}] rc msg
    list $rc [regexp {measure dcp_d of point p\d+ failed in deck \S+/deck\.sp} $msg] [regexp {placeholder|failed!|out of interval} $msg] \
        [glob -nocomplain -directory $out *]
} -result {1 1 1 {}}

test engine-2.2 {garbage with exit status 0 is not cached: one retry, then an error naming the cause; a rerun without the fault succeeds} -body {
    set d [fresh garbage]
    lassign [planted garbage {onepoint}] rc msg
    set done [glob -nocomplain -directory $d */*/done]
    set ok [onepoint]
    list $rc [regexp {ngspice failed on \S+deck\.sp: its log ends before the end marker} $msg] $done \
        [expr {[dict get $ok cell_fall] < 0}]
} -result {1 1 {} 1}

test engine-2.3 {an empty log with exit status 0 is an error naming the cause} -body {
    fresh empty
    lassign [planted empty {onepoint}] rc msg
    list $rc [regexp {ngspice failed on \S+deck\.sp: its log is empty} $msg]
} -result {1 1}

test engine-2.4 {a run killed mid-way is retried once and then gives the right value} -body {
    fresh crash
    set ref [onepoint]
    fresh crash2
    set ::env(DOCAP_FAULT_ONCE) [file join [makeDirectory engine] crash.once]
    file delete -force $::env(DOCAP_FAULT_ONCE)
    lassign [planted crash {onepoint}] rc v
    unset ::env(DOCAP_FAULT_ONCE)
    list $rc [expr {$v eq $ref}]
} -result {0 1}

test engine-2.4b {a run whose abort guard could not read the end of a transient is not cached: retried once, right value; every time, an error naming the cause} -body {
    fresh firststep
    set ref [onepoint]
    fresh firststep2
    set ::env(DOCAP_FAULT_ONCE) [file join [makeDirectory engine] firststep.once]
    file delete -force $::env(DOCAP_FAULT_ONCE)
    lassign [planted firststep {onepoint}] rc v
    unset ::env(DOCAP_FAULT_ONCE)
    set d [fresh firststep3]
    lassign [planted firststep {onepoint}] rc2 msg
    list $rc [expr {$v eq $ref}] $rc2 [regexp {a transient stopped at its first step} $msg] [glob -nocomplain -directory $d */*/done]
} -result {0 1 1 1 {}}

test engine-2.4c {the abort guard with real ngspice: a transient that stopped at its first step is aborted (values back to -1e30, tried again), not an unreadable scalar; a whole run passes} -body {
    set res {}
    foreach {cond expect} {"when time > -1" first "when time > 1e-9" whole} {
        set deck "* guard\nV1 a 0 pwl(0 1 1n 1)\nR1 a 0 1k\n.control\nset noaskquit\nlet dcp_tlast = 2n\nlet dcp_tmax = 1p\nlet dcp_x = 5\ndelete all\nstop when v(a) > 0.5 $cond\ntran 1p 2n 0 1p\n[join [docap::measure::Aborted [list "stop when v(a) > 0.5 $cond"] dcp_x] \n]\necho \"DOCAP x \$&dcp_x \$&dcp_ab\"\necho DOCAP_END\n.endc\n.end\n"
        set r [lindex [docap::ngspice::run [list $deck] "guard"] 0]
        regexp -line {^DOCAP x (\S+) (\S+)$} [dict get $r text] -> x ab
        lappend res $expect [expr {$x < -1e29 ? "sentinel" : $x}] $ab [regexp {Can't evaluate} [dict get $r text]]
    }
    set res
} -result {first sentinel 1 0 whole 5 0 0}

test engine-2.5 {a run killed every time is an error naming the signal} -body {
    fresh crash3
    lassign [planted crash {onepoint}] rc msg
    list $rc [regexp {ngspice failed on \S+deck\.sp: ngspice (was killed by SIGKILL|ended by signal 9)} $msg]
} -result {1 1}

test engine-2.6 {a truncated cached log whose last number parses is run again, not read} -body {
    set d [fresh trunc]
    set ref [onepoint]
    set logs [glob -directory $d */*/ngspice.log]
    foreach l $logs {
        set f [open $l]; set t [read $f]; close $f
        # cut after the first DOCAP value line, mid-number
        set i [string first "\nDOCAP p0" $t]
        set f [open $l w]; puts -nonewline $f [string range $t 0 [expr {$i + 20}]]; close $f
    }
    set n [launched {set v [onepoint]}]
    list [expr {$n == [llength $logs]}] [expr {$v eq $ref}]
} -result {1 1}

test engine-2.7 {a moved cache is reused whole: keys do not hold the cache's path} -body {
    set d [fresh move1]
    set ref [onepoint]
    set d2 [file join [file dirname $d] move2]
    file delete -force $d2
    file rename $d $d2
    set docap::ngspice::cachedir $d2
    # the kit's netlist cache of this process holds nothing cache-bound;
    # the reduced models live under the cache and are found by content
    set n [launched {set v [onepoint]}]
    list $n [expr {$v eq $ref}]
} -result {0 1}

test engine-2.8 {two docap processes on one cache and one cell both succeed with identical Liberty} -body {
    set d [fresh twin]
    set outs {}
    set script [makeFile {
        lappend auto_path [lindex $argv 0]
        package require docap
        set ::env(DOCAP_QUIET) 1
        set docap::ngspice::cachedir [lindex $argv 1]
        docap::kit -pdk sky130A -lib sky130_fd_sc_hd -corner tt -netlist spice -jobs 2
        docap::cells inv_1
        puts [docap::write_liberty -view spice -out [lindex $argv 2]]
    } twin.tcl]
    set chans {}
    foreach i {1 2} {
        set o [file join [makeDirectory engine] twin_out$i]
        file delete -force $o
        lappend outs $o
        lappend chans [open |[list [info nameofexecutable] $script [file join $::repo lib] $d $o 2>@1] r]
    }
    set rcs {}; set paths {}
    foreach c $chans {
        set t [read $c]
        lappend rcs [catch {close $c} err]
        lappend paths [string trim $t]
    }
    set texts [lmap p $paths {
        if {![file exists $p]} { string cat "missing: $p" } else { set f [open $p]; set t [read $f]; close $f; set t }
    }]
    list $rcs [expr {[lindex $texts 0] eq [lindex $texts 1]}] [string match *cell* [lindex $texts 0]]
} -result {{0 0} 1 1}

# termrun --
#	inv_1 characterised and written by a child process under the slow
#	wrapper (each run waits 30 s first), sent SIGTERM once its runs are
#	up. mode "read": its output a pipe this process reads to the end;
#	"closed": its output a pipe whose reader has already ended (| true),
#	so that every write fails. Returns {runs-before runs-after exited
#	exit-status files-left liberty-written}.
proc termrun {mode} {
    set d [fresh term$mode]
    set script [makeFile {
        lappend auto_path [lindex $argv 0]
        package require docap
        set ::env(DOCAP_QUIET) 1
        set docap::ngspice::cachedir [lindex $argv 1]
        docap::kit -pdk sky130A -lib sky130_fd_sc_hd -corner tt -netlist spice -jobs 2
        docap::cells inv_1
        puts [docap::write_liberty -view spice -out [lindex $argv 2]]
    } term.tcl]
    set o [file join [makeDirectory engine] term_out$mode]
    file delete -force $o
    set ::env(DOCAP_NGSPICE) $::wrapper
    set ::env(DOCAP_FAULT) slow
    set cmd [list [info nameofexecutable] $script [file join $::repo lib] $d $o]
    if {$mode eq "read"} {
        set c [open |[list {*}$cmd 2>@1] r]
        set p [pid $c]
    } else {
        set p [lindex [exec {*}$cmd |& true &] 0]
    }
    set ::env(DOCAP_NGSPICE) ""; set ::env(DOCAP_FAULT) ""
    # wait until its ngspice wrappers run
    for {set i 0} {$i < 100} {incr i} {
        after 100
        if {[running $d] >= 2} break
    }
    set before [running $d]
    exec kill -TERM $p
    # it must end while its first runs still wait (30 s): 100 x 0.1 s
    set status ""
    if {$mode eq "read"} {
        # the whole output, then the exit status
        fconfigure $c -blocking 0
        for {set i 0} {$i < 100 && ![eof $c]} {incr i} { read $c; after 100 }
        set exited [eof $c]
        fconfigure $c -blocking 1
        if {$exited} {
            catch {close $c} - opts
            set status [expr {[lindex [dict get $opts -errorcode] 0] eq "CHILDSTATUS" ? [lindex [dict get $opts -errorcode] 2] : 0}]
        }
    } else {
        # ended: no process, or a zombie not yet reaped
        set gone {p {expr {[catch {exec cat /proc/$p/stat} st] || [string match "* Z *" $st]}}}
        for {set i 0} {$i < 100} {incr i} {
            after 100
            if {[apply $gone $p]} break
        }
        set exited [apply $gone $p]
        set status -
    }
    if {!$exited} { catch {exec kill -KILL $p}; if {$mode eq "read"} { catch {close $c} } }
    after 500
    set after [running $d]
    set left [concat [glob -nocomplain -directory $d */*/run.*] [glob -nocomplain -directory $o *.tmp*]]
    list [expr {$before >= 2}] $after $exited $status $left [glob -nocomplain -directory $o *.lib]
}

test engine-2.9 {SIGTERM mid-run: docap ends its ngspice processes and exits (status 143) before any run ends, leaving no temporary file and no Liberty; a rerun succeeds} -constraints unix -body {
    set r [termrun read]
    # a rerun from the same cache succeeds
    set n [launched {set v [onepoint]}]
    list {*}$r [expr {[dict get $v cell_fall] < 0}]
} -result {1 0 1 143 {} {} 1}

test engine-2.9b {SIGTERM mid-run with its output a pipe whose reader has ended: the message it cannot write does not keep it running (before, the handler stopped at the write and the process went on starting runs and wrote the Liberty)} -constraints unix -body {
    termrun closed
} -result {1 0 1 - {} {}}

test engine-2.10 {a temporary Liberty left by a killed process is removed by the next write} -body {
    fresh tmpclean
    set out [makeDirectory engine_tmp]
    set path [file join $out [docap::liberty::libname $k spice].lib]
    # a process id that is not running
    set dead 4194303
    set stale $path.tmp$dead
    set f [open $stale w]; puts $f "half a library"; close $f
    docap::write_liberty -view spice -out $out
    list [file exists $stale] [file exists $path]
} -result {0 1}

test engine-3.0 {a cell's Liberty group is byte-identical characterised alone or with others} -body {
    fresh alone
    set o1 [makeDirectory engine_alone]
    set o2 [makeDirectory engine_with]
    docap::cells inv_1
    set p1 [docap::write_liberty -view spice -out $o1]
    docap::cells {nand2_1 inv_1 clkinv_8}
    set p2 [docap::write_liberty -view spice -out $o2]
    docap::cells inv_1
    expr {[docap::liberty::cellblock $p1 $cell] eq [docap::liberty::cellblock $p2 $cell]}
} -result 1

test engine-4.0 {bad option values are errors naming them; an unwritable -out fails before any run} -body {
    set r {}
    lappend r [catch {docap::kit -netlist spice -temp abc} e] $e
    lappend r [catch {docap::kit -netlist spice -vdd -1} e] $e
    set n [launched {lappend r [catch {docap::write_liberty -view spice -out /proc/docap-no} e] $e}]
    lappend r $n [catch {docap::write_liberty -view foo} e] $e
    kit_tt
    set r
} -match glob -result {1 {*-temp must be a temperature*"abc"*} 1 {*-vdd must be a supply voltage*"-1"*} 1 {*cannot create the output folder "/proc/docap-no"*} 0 1 {*unknown view "foo", must be one of spice, *}}

test engine-5.0 {GAPS.md: a miss without a row and a met figure with a row are errors; ./run release refuses while a row stands} -body {
    set g [makeFile "| id | requirement | measured | command | reason |\n|---|---|---|---|---|\n| demo-1 | x <= 5 % | 7 % | none | planted |\n" gaps_demo.md]
    set old [expr {[info exists ::env(DOCAP_GAPS)] ? $::env(DOCAP_GAPS) : ""}]
    set ::env(DOCAP_GAPS) $g
    set r {}
    lappend r [docap::gaps::judge demo-1 0 7%] [docap::gaps::judge demo-2 1 3%]
    lappend r [catch {docap::gaps::judge demo-1 1 3%} e] [string match {*is met*still lists*} $e]
    lappend r [catch {docap::gaps::judge demo-2 0 9%} e] [string match {*not met*no row*} $e]
    lappend r [catch {exec bash [file join $::repo run] release docap-test-tag 2>@1} e] [string match {*release refused*1 unmet*demo-1*} $e]
    set ::env(DOCAP_GAPS) $old
    set r
} -result {listed met 1 1 1 1 1 1}

test engine-6.0 {a note from ngspice's stderr inside an echoed line does not split its values; a short line is still an error} -body {
    set r [dict create deck /x/deck.sp text "DOCAP p0 Note: Starting dynamic gmin stepping\nWarning: gmin step\n 1.5e-12 2.5e-12\nDOCAP p1 3e-12\n"]
    list [dict get [docap::ngspice::values $r {p0} 2] p0] [catch {docap::ngspice::values $r {p1} 2} e] [string match {*measure p1 of point p1 failed*} $e]
} -result {{1.5e-12 2.5e-12} 1 1}

test engine-7.0 {a transient ngspice aborts (Timestep too small at the ramp's end, hdll ss_n40C_1v44 nand2_1, largest slew and load) is run again on another step and measured} -body {
    fresh abort
    set hk [docap::kit -netlist spice -lib sky130_fd_sc_hdll -corner ss_n40C_1v44]
    set g [docap::kit::grid $hk sky130_fd_sc_hdll__nand2_1 Y A]
    set r [docap::delay nand2_1 A Y -slew [lindex [dict get $g slews] end] -load [lindex [dict get $g loads] end] -print 0]
    set v [dict get $r spice [lindex [dict keys [dict get $r spice]] 0]]
    set logs [lmap f [glob -directory $docap::ngspice::cachedir */*/ngspice.log] {set x [open $f]; set t [read $x]; close $x; set t}]
    kit_tt
    docap::cells inv_1
    list [expr {[dict get $v cell_fall] > 0}] [expr {[regexp -all {DOCAP_ABORTED} [join $logs]] > 0}] \
        [expr {[regexp -all {Timestep too small} [join $logs]] > 0}]
} -result {1 1 1}

cleanupTests
