# engine_common.tcl -- shared set-up of the engine's planted-fault tests
# (engine.test, faults.test): a wrapper ngspice that plants the faults
# (tests/cases/fault_ngspice.sh), a fresh cache per test, one delay point
# of inv_1, and counters of runs and processes. Sourced after common.tcl.

set wrapper [file join $::repo tests cases fault_ngspice.sh]
set real [lindex [auto_execok ngspice] 0]
set ::env(DOCAP_REAL_NGSPICE) $real
set k [kit_tt]
set cell sky130_fd_sc_hd__inv_1
docap::cells inv_1

# a fresh cache of this file's own, and the planted wrapper by name
if {![info exists ::enginedir]} { set ::enginedir engine }
proc fresh {name} {
    set d [file join [makeDirectory $::enginedir] $name]
    file delete -force $d
    set docap::ngspice::cachedir $d
    return $d
}
proc planted {fault body} {
    set ::env(DOCAP_NGSPICE) $::wrapper
    set ::env(DOCAP_FAULT) $fault
    set rc [catch {uplevel 1 $body} res]
    set ::env(DOCAP_NGSPICE) ""
    set ::env(DOCAP_FAULT) ""
    return [list $rc $res]
}
# one delay point of inv_1 A->Y: cell_fall at slew 1.5 ns, load 0.5 fF,
# where the output falls before the input crosses its threshold
proc onepoint {} {
    set r [docap::delay inv_1 A Y -slew 1.5 -load 0.0005 -print 0]
    return [dict get $r spice [lindex [dict keys [dict get $r spice]] 0]]
}
# processes of runs under a cache folder: the shells that name it and the
# planted ngspice they run (its working folder is the run's, under d;
# another test's wrappers on the machine are not counted)
proc running {d} {
    set n 0
    if {![catch {exec pgrep -f -- "$d/"} ps]} { incr n [llength $ps] }
    if {![catch {exec pgrep -f -- "fault_ngspice.sh -b deck.sp"} ps]} {
        foreach p $ps {
            if {![catch {file readlink /proc/$p/cwd} cwd] && [string match "$d/*" $cwd]} { incr n }
        }
    }
    return $n
}
proc launched {body} {
    set b [docap::ngspice::launches]
    uplevel 1 $body
    return [expr {[docap::ngspice::launches] - $b}]
}

