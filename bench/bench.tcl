# bench.tcl --
#
#	Benchmark of the full tt characterisation (the mission's eight cells,
#	plain netlists, all arcs, full grids, pin capacitances) against its
#	physical limit: the CPU seconds of the transient analyses divided by the
#	cores. Runs with an empty cache, then a one-process-per-point baseline
#	on one arc, then a warm rerun.
#
#	tclsh bench/bench.tcl ?-jobs N? ?-out reports/bench.md?
#
#	tran CPU = CPU of all ngspice processes - processes x model-load CPU,
#	the load CPU measured on a deck that loads the models and the cell and
#	runs nothing (median of 3), with the models decks load (the kit's
#	section reduced to the cell's devices, docap::deck::models) and, for
#	comparison, with the kit's own library file. CPU and peak memory come
#	from /usr/bin/time.

set here [file dirname [file normalize [info script]]]
lappend auto_path [file join [file dirname $here] lib]
package require docap
set o [docap::util::parseargs bench.tcl {jobs 0 out reports/bench.md
    cells {a2bb2o_1 mux2i_1 fa_1 ebufn_2 nor3_4 xnor2_1 clkinv_8 o311ai_2}} $argv]
set cores [expr {[dict get $o jobs] > 0 ? [dict get $o jobs] : [docap::ngspice::maxjobs]}]
set ::env(DOCAP_QUIET) 1
set cache [file join $docap::home out bench cache-[pid]]
file delete -force $cache
set docap::ngspice::cachedir $cache
set k [docap::kit -netlist spice -jobs $cores]
set cells [docap::cells [dict get $o cells]]

proc usage {} { return $docap::ngspice::usage }
# every counter of the pool back to zero (whatever counters it keeps)
proc reset {} { set docap::ngspice::usage [dict map {key v} $docap::ngspice::usage {expr {0}}] }

# model load: a deck with the models and one cell, no analysis; median of
# 3, with the reduced models the decks use and with the kit's library
proc loadcpu {k cells mode} {
    set m0 $docap::deck::models
    set docap::deck::models $mode
    set loads {}
    foreach i {1 2 3} {
        set nl [docap::netlist::get $k [lindex $cells 0]]
        set text "[docap::deck::fill head [docap::deck::head $k $nl "bench load $i"]]\n.control\nop\necho done\n.endc\n.end\n"
        reset
        docap::ngspice::run [list $text] load
        lappend loads [dict get [usage] cpu]
    }
    set docap::deck::models $m0
    return [lindex [lsort -real $loads] 1]
}
set load [loadcpu $k $cells $docap::deck::models]
set kitload [loadcpu $k $cells kit]

# 1. the full characterisation, empty cache
reset
set l0 [docap::ngspice::launches]
set t0 [clock milliseconds]
set data [docap::characterise::cells $k $cells]
set wall [expr {([clock milliseconds]-$t0)/1000.0}]
set u [usage]
set procs [expr {[docap::ngspice::launches] - $l0}]
# points: transient analyses (echoed results of delay and charge points;
# the truth tables' operating points are counted apart)
set ntran 0; set nop 0
foreach f [glob -directory $cache */*/ngspice.log] {
    set fh [open $f]; set t [read $fh]; close $fh
    incr ntran [regexp -all -line {^DOCAP p\d+ } $t]
    incr nop [regexp -all -line {^DOCAP t\d+_} $t]
}
set trancpu [expr {[dict get $u cpu] - $procs * $load}]
set limit [expr {$trancpu / $cores}]

# 2. baseline: fa_1 CIN->COUT, one vector, input rising, 49 points, one
# process per point, against the same points in one process
set cell sky130_fd_sc_hd__fa_1
foreach a [docap::arcs::arcs $k $cell] {
    if {[dict get $a related_pin] eq "CIN" && [dict get $a pin] eq "COUT"} { set arc $a }
}
dict set arc vectors [lrange [dict get $arc vectors] 0 0]
dict set arc edges [lrange [dict get $arc edges] 0 0]
set g [docap::kit::grid $k $cell COUT CIN]
set job [dict create cell $cell arc $arc slews [dict get $g slews] loads [dict get $g loads]]
# (arctables runs both input edges: 98 points)
# run the job with a given deck size in a fresh cache: {wall usage}
# (models: kit, the kit's library file as peers load it, or reduced)
proc timed {job dir chunk models} {
    set docap::ngspice::cachedir $dir
    file delete -force $dir
    set docap::measure::chunk $chunk
    set docap::measure::deckcost 1e30
    set m0 $docap::deck::models
    set docap::deck::models $models
    reset
    set t [clock milliseconds]
    docap::measure::arctables $::k [list $job]
    set docap::deck::models $m0
    return [list [expr {([clock milliseconds]-$t)/1000.0}] [usage]]
}
set chunk0 $docap::measure::chunk
set cost0 $docap::measure::deckcost
lassign [timed $job $cache-base1 1000 $docap::deck::models] batched_wall ub
lassign [timed $job $cache-base2 1 kit] single_wall us
lassign [timed $job $cache-base3 1 $docap::deck::models] singler_wall usr
set docap::measure::chunk $chunk0
set docap::measure::deckcost $cost0
set nb 98

# 3. warm rerun: a new characterisation from the same cache
set docap::ngspice::cachedir $cache
set docap::arcs::cache [dict create]
set docap::netlist::cache [dict create]
set l0 [docap::ngspice::launches]
set tw [clock milliseconds]
docap::characterise::cells $k $cells
set warm [expr {([clock milliseconds]-$tw)/1000.0}]
set warmprocs [expr {[docap::ngspice::launches] - $l0}]

set md "# Benchmark: full tt characterisation against its physical limit\n\n"
append md "Machine: [exec nproc] cores seen, pool of $cores ngspice processes; cells: [join [dict get $o cells] {, }] (plain netlists, every arc and sensitising vector, full 7x7 grids, pin capacitances).\n\n"
append md "| figure | value |\n|---|---:|\n"
append md "| wall time, empty cache | [format %.1f $wall] s |\n"
append md "| ngspice processes | $procs |\n"
append md "| transient analyses (delay and charge points) | $ntran |\n"
append md "| DC operating points (truth tables) | $nop |\n"
append md "| CPU of all ngspice processes | [format %.1f [dict get $u cpu]] s |\n"
append md "| model load CPU per process (median of 3), reduced models / kit library | [format %.2f $load] s / [format %.2f $kitload] s |\n"
append md "| sum of tran CPU (processes minus loads) | [format %.1f $trancpu] s |\n"
append md "| physical limit: tran CPU / cores | [format %.1f $limit] s |\n"
append md "| **wall / limit** (target <= 1.3) | **[format %.2f [expr {$wall / $limit}]]** |\n"
append md "| peak memory of one ngspice (max RSS) | [format %.0f [expr {[dict get $u maxrss]/1024.0}]] MB |\n"
append md "| peak memory of the pool (jobs x max RSS; grows linearly with -jobs) | [format %.0f [expr {$cores*[dict get $u maxrss]/1024.0}]] MB |\n"
append md "| baseline fa_1 CIN->COUT, $nb points, one process per point loading the kit's library (as peers do): wall / CPU | [format %.1f $single_wall] s / [format %.1f [dict get $us cpu]] s |\n"
append md "| same, one process per point, reduced models: wall / CPU | [format %.1f $singler_wall] s / [format %.1f [dict get $usr cpu]] s |\n"
append md "| same points, one process, reduced models: wall / CPU | [format %.1f $batched_wall] s / [format %.1f [dict get $ub cpu]] s |\n"
append md "| **CPU per point, one-per-point (kit library) / batched** (target >= 8) | **[format %.1f [expr {[dict get $us cpu] / [dict get $ub cpu]}]]** |\n"
append md "| CPU per point, one-per-point (reduced models) / batched | [format %.1f [expr {[dict get $usr cpu] / [dict get $ub cpu]}]] |\n"
append md "| warm-cache rerun: wall (target <= 5 s), ngspice started | [format %.1f $warm] s, $warmprocs |\n\n"
append md "Model load is paid once per deck, never once per point: a pin's points (pin-capacitance and delay points share them) are split into decks of about $docap::measure::deckcost s estimated CPU (at most $docap::measure::chunk points), run costliest first. Decks load the kit's $docap::deck::models models (docap::deck::models).\n\n"
append md "Reproduce: `tclsh bench/bench.tcl[expr {[dict get $o jobs] > 0 ? " -jobs [dict get $o jobs]" : ""}]` (empty cache under out/bench).\n"
docap::util::write_atomic [dict get $o out] $md
puts $md
file delete -force $cache $cache-base1 $cache-base2 $cache-base3
