# library.tcl --
#
#	The whole library at one corner (issue 17): every cell of the kit's
#	netlist classified and characterised in one pooled run
#	(docap::library::run), each cell's result saved as soon as its batch
#	ends, then the Liberty of every characterised, physical-only and
#	constant cell, the comparison with the kit and the report
#	(docap::library::report).
#
#	tclsh scripts/library.tcl ?-netlist magic|spice? ?-corner tt?
#	?-cells all|{names}? ?-out DIR? ?-report FILE? ?-csv FILE?
#	?-steps {run write tools report}? (tools: OpenSTA and Yosys on the
#	written Liberty, alu16 mapped, either failing fails the run; also
#	gate: the figures tied to GAPS.md;
#	collect: the results of a run
#	stopped early, from its saved cells, -wall its wall time; bench: the cost section of
#	-bench FILE, measured after a run) ?-jobs N?
#	(also run by `./run library`)

set here [file dirname [file normalize [info script]]]
lappend auto_path [file join [file dirname $here] lib]
package require docap

set o [docap::util::parseargs library.tcl {netlist magic corner tt cells all out out/library
    report "" csv "" notes reports/library_notes.md bench reports/bench.md warmskip {} wall 0 steps {run write tools report} jobs 0} $argv]
docap::kit -netlist [dict get $o netlist] -corner [dict get $o corner] -jobs [dict get $o jobs]
set k [docap::kit::current]
set dir [file join [dict get $o out] [dict get $o netlist]_[dict get $k opcond]]
set cells [expr {[dict get $o cells] eq "all" ? [docap::library::all $k] : [lmap c [dict get $o cells] {docap::kit::fullname $k $c}]}]
set resfile [file join $dir results.dict]
if {"run" in [dict get $o steps]} {
    set t0 [clock milliseconds]
    set res [docap::library::run $k $cells -save [file join $dir cells]]
    set wall [expr {([clock milliseconds] - $t0) / 1000.0}]
    file mkdir $dir
    docap::util::write_atomic $resfile "[list wall $wall jobs [docap::ngspice::maxjobs] usage $docap::ngspice::usage results $res]\n"
    docap::util::progress "library: [llength $cells] cells in [format %.0f $wall] s; results in $resfile"
}
if {"collect" in [dict get $o steps]} {
    # a run stopped before its end: the cells it saved, the others
    # classified (DC and topology runs, cached) and marked unfinished
    set res [docap::library::run $k $cells -only classify]
    foreach c $cells {
        set p [file join $dir cells [regsub "^[dict get $k lib]__" $c ""].dict]
        if {[file exists $p]} {
            set f [open $p]; dict set res $c [read $f]; close $f
        } elseif {[dict get $res $c class] in {combinational sequential}} {
            dict set res $c unfinished 1
        }
    }
    file mkdir $dir
    docap::util::write_atomic $resfile "[list wall [dict get $o wall] jobs [docap::ngspice::maxjobs] usage {procs - cpu 0} results $res]\n"
}
set f [open $resfile]; set saved [read $f]; close $f
if {"write" in [dict get $o steps]} {
    set lib [docap::library::write $k [dict get $saved results] $dir]
    docap::util::progress "wrote $lib"
}
set toolfail {}
if {"tools" in [dict get $o steps]} {
    # OpenSTA and Yosys read the whole Liberty; Yosys maps alu16 with it
    # alone. Either failing fails the run (after the report).
    set lib [file join $dir [docap::liberty::libname $k spice].lib]
    set T {}
    if {[catch {docap::sta::check_liberty $lib} err]} {
        lappend T "- OpenSTA: FAILED: $err"
        lappend toolfail "library: OpenSTA on $lib: $err"
    } else { lappend T "- OpenSTA `read_liberty` of the whole file: no error, no warning (docap::sta::check_liberty)." }
    set m [docap::sta::mapcheck $lib [file join $docap::home tests cases alu16.v] alu16]
    if {![dict get $m mapped]} {
        lappend T "- Yosys: FAILED: [dict get $m text]"
        lappend toolfail "library: $lib: [dict get $m text]"
    } else {
        set n [dict get $m cells]
        set f [open [file join $docap::home out yosys [file rootname [file tail $lib]]_alu16.v]]; set v [read $f]; close $f
        set kinds [lsort -unique [regexp -all -inline {sky130_fd_sc_hd__\w+} $v]]
        lappend T "- Yosys maps tests/cases/alu16.v (16-bit add, subtract, compare, bitwise, result mux) with this Liberty alone: $n cells of [llength $kinds] kinds, no warning, no unmapped gate (docap::sta::yosys_map)."
    }
    docap::util::write_atomic [file join $dir tools.md] "## OpenSTA and Yosys\n\n[join $T \n]\n"
    docap::util::progress [join $T \n]
}
if {"report" in [dict get $o steps]} {
    set rep [expr {[dict get $o report] ne "" ? [dict get $o report] : [file join $dir library.md]}]
    set csv [expr {[dict get $o csv] ne "" ? [dict get $o csv] : [file join $dir library.csv]}]
    set notes ""
    if {[file exists [file join $dir tools.md]]} { set f [open [file join $dir tools.md]]; append notes [read $f]\n; close $f }
    if {[file exists [dict get $o notes]]} { set f [open [dict get $o notes]]; append notes [read $f]; close $f }
    docap::library::report $k $saved $dir $rep $csv $notes
    docap::util::progress "wrote $rep and $csv"
}
if {"bench" in [dict get $o steps]} {
    docap::library::bench $k $saved $cells [dict get $o bench] [dict get $o warmskip]
    docap::util::progress "wrote the library section of [dict get $o bench]"
}
if {"gate" in [dict get $o steps]} {
    # the figures tied to GAPS.md: each refused capability (one row with
    # its cells), the cells not reached, and each cell gate (a) left out
    set rep [expr {[dict get $o report] ne "" ? [dict get $o report] : [file join $dir library.md]}]
    set f [open $resfile]; set saved [read $f]; close $f
    set res [dict get $saved results]
    set net [dict get $o netlist]
    set errs {}
    set by [dict create]; set unf {}
    dict for {c r} $res {
        set short [regsub "^[dict get $k lib]__" $c ""]
        if {[dict exists $r unfinished]} { lappend unf $short; continue }
        if {[dict get $r class] eq "refused"} { dict lappend by [docap::library::capability [dict get $r reason]] $short }
    }
    # the refusals and the cells not reached are figures of the whole
    # library: a run of named cells judges its cells' rows only
    if {[dict get $o cells] ne "all"} { set by {} }
    dict for {cap cs} $by {
        if {[catch {docap::gaps::judge library/refused/$cap 0 "[llength $cs] cells: [join $cs {, }]"} m]} { lappend errs $m } else { puts "library/refused/$cap: $m" }
    }
    if {[dict get $o cells] eq "all"} {
        if {[catch {docap::gaps::judge library/unfinished/$net [expr {![llength $unf]}] "[llength $unf] of [dict size $res] cells not characterised"} m]} { lappend errs $m } else { puts "library/unfinished/$net: $m" }
    }
    # the cells gate (a) left out of the written library: each a row of
    # GAPS.md (scripts/gaps_out.tcl makes them from the header)
    set h [docap::qualify::header [file join $dir [docap::liberty::libname $k spice].lib]]
    set judged [concat [dict get $h held] [dict keys [dict get $h left]]]
    foreach c $judged {
        if {[catch {docap::gaps::outs $k [list $c] [dict get $h left]} m]} { lappend errs $m } else { puts "[docap::gaps::outid $k $c]: [dict get $m $c]" }
    }
    if {[llength $errs]} { puts stderr [join $errs \n]; exit 1 }
}
if {[llength $toolfail]} { puts stderr [join $toolfail \n]; exit 1 }
