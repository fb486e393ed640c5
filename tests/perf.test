# perf.test -- what makes the characterisation fast must not change a
# value: decks load the kit's model section reduced to the devices of the
# netlist (docap::deck::models), which must measure what the kit's own
# library measures; the reduced text is generated from the kit's files and
# keys the cache; points are split into decks by estimated cost; the pool
# keeps starting runs while a long one runs.
source [file join [file dirname [file normalize [info script]]] common.tcl]

# Every number of a nested result (dicts and lists of numbers), in order.
proc numbers {x} {
    set out {}
    foreach e $x {
        if {[string is double -strict $e]} {
            lappend out $e
        } elseif {[llength $e] > 1 || $e ne [lindex $e 0]} {
            lappend out {*}[numbers $e]
        }
    }
    return $out
}

# Measured values of a sample with the models given: truth tables,
# the corner points of every arc's grid (first sensitising vector, both
# input edges) and every input's pin capacitance.
proc sample_values {kit cells models} {
    set m0 $docap::deck::models
    set docap::deck::models $models
    try {
        set jobs {}; set pins {}
        foreach cell $cells {
            set nl [docap::netlist::get $kit $cell]
            foreach a [docap::arcs::arcs $kit $cell] {
                dict set a vectors [lrange [dict get $a vectors] 0 0]
                dict set a edges [lrange [dict get $a edges] 0 0]
                set g [docap::kit::grid $kit $cell [dict get $a pin] [dict get $a related_pin]]
                set s [dict get $g slews]; set l [dict get $g loads]
                lappend jobs [dict create cell $cell arc $a \
                    slews [list [lindex $s 0] [lindex $s end]] loads [list [lindex $l 0] [lindex $l end]]]
            }
            foreach p [dict get $nl inputs] { lappend pins [list $cell $p] }
        }
        set g [docap::kit::grid $kit [lindex $cells 0] [lindex [dict get [docap::netlist::get $kit [lindex $cells 0]] outputs] 0] \
            [lindex [dict get [docap::netlist::get $kit [lindex $cells 0]] inputs] 0]]
        set truths [lmap c $cells {docap::arcs::truth $kit $c}]
        set tabs [docap::measure::arctables $kit $jobs]
        set caps [docap::measure::pincap $kit $pins [lindex [dict get $g slews] 2] [lindex [dict get $g loads] 2]]
    } finally {
        set docap::deck::models $m0
        # truth tables are memoised per model set: forget them
        set docap::arcs::cache [dict create]
    }
    return [list $truths $tabs $caps]
}

proc same_values {a b} {
    set x [numbers $a]; set y [numbers $b]
    if {[llength $x] != [llength $y] || [llength $x] == 0} {
        return "counts differ: [llength $x] against [llength $y]"
    }
    set bad {}
    foreach u $x v $y {
        if {abs($u - $v) > 1e-6 * max(abs($u), abs($v)) && abs($u - $v) > 1e-30} { lappend bad "$u/$v" }
    }
    if {[llength $bad]} { return "[llength $bad] of [llength $x] differ: [lrange $bad 0 5]" }
    return "[llength $x] equal"
}

set sample {clkinv_8 nand2_1 xnor2_1 ebufn_2 buf_1}
testConstraint magic [expr {[auto_execok magic] ne ""}]

test perf-1.0 {spice netlists, the continuous set: reduced models measure what the kit's library measures (1e-6)} -body {
    set k [docap::kit -corner tt -netlist spice -models continuous]
    set cells [docap::cells $sample]
    set red [sample_values $k $cells reduced]
    set kit [sample_values $k $cells kit]
    regsub {^\d+ } [same_values $red $kit] {N } r
    set r
} -result {N equal}

test perf-1.1 {magic netlist (clkinv_8), the continuous set: reduced models measure what the kit's library measures} -constraints {
    magic
} -body {
    set k [docap::kit -corner tt -netlist magic -models continuous]
    set cells [docap::cells {clkinv_8}]
    regsub {^\d+ } [same_values [sample_values $k $cells reduced] [sample_values $k $cells kit]] {N } r
    set r
} -result {N equal}

# the discrete set's library file loads every device of its section in
# each process (tens of seconds): one deck of four points
test perf-1.2 {the discrete model set at ss_n40C_1v60 (nand2_1 A->Y, the grid's corner points): reduced models, with the parameters of other devices dropped, measure what the kit's discrete library measures (1e-6)} -body {
    set k [docap::kit -corner ss_n40C_1v60 -netlist spice -models discrete]
    set cell [docap::kit::fullname $k nand2_1]
    set a [lindex [docap::arcs::arcs $k $cell] 0]
    dict set a vectors [lrange [dict get $a vectors] 0 0]
    dict set a edges [lrange [dict get $a edges] 0 0]
    set g [docap::kit::grid $k $cell [dict get $a pin] [dict get $a related_pin]]
    set s [dict get $g slews]; set l [dict get $g loads]
    set jobs [list [dict create cell $cell arc $a slews [list [lindex $s 0] [lindex $s end]] loads [list [lindex $l 0] [lindex $l end]]]]
    set red [docap::measure::arctables $k $jobs]
    set m0 $docap::deck::models
    set docap::deck::models kit
    try { set kit [docap::measure::arctables $k $jobs] } finally { set docap::deck::models $m0 }
    kit_tt spice
    regsub {^\d+ } [same_values $red $kit] {N } r
    set r
} -result {N equal}

test perf-1.3 {the discrete set's reduced file keeps only the parameters its devices use: it loads in a tenth of the time} -body {
    set k [docap::kit -corner ss -netlist spice -models discrete -temp 25 -vdd 1.8]
    set nl [docap::netlist::get $k sky130_fd_sc_hd__nand2_1]
    set p [docap::deck::models $k [dict get $nl file]]
    set f [open $p]; set t [read $f]; close $f
    set kt ""
    foreach inc {corners/ss.spice} {
        set f [open [file join [file dirname [dict get $k model_lib]] $inc]]; append kt [read $f]; close $f
    }
    kit_tt spice
    # every .model bin of the two devices is kept; of the .param lines,
    # fewer than 100 (the section defines over 10,000 names)
    list [regexp -all -line -nocase {^\.model\s+sky130_fd_pr__nfet_01v8__model\.\d+\s} $t] \
        [regexp -all -line -nocase {^\.model\s+sky130_fd_pr__pfet_01v8_hvt__model\.\d+\s} $t] \
        [expr {[regexp -all -line -nocase {^\.param} $t] < 100}]
} -result {180 198 1}

test perf-2.0 {the reduced file keeps the netlist's devices, all their bins, and drops the others (the continuous set's files)} -body {
    set k [docap::kit -corner tt -netlist spice -models continuous]
    set nl [docap::netlist::get $k sky130_fd_sc_hd__clkinv_8]
    set p [docap::deck::models $k [dict get $nl file]]
    set f [open $p]; set t [read $f]; close $f
    # the kit's own count of bins of the nfet used
    set f [open [file join [file dirname [dict get $k model_lib]] continuous models_fet.spice]]; set kt [read $f]; close $f
    set kitbins [regexp -all -line -nocase {^\s*\.model\s+nshort_model\.\d+\s} $kt]
    list [regexp -line {^\.subckt\s+sky130_fd_pr__nfet_01v8\s} $t] \
        [regexp -line {^\.subckt\s+sky130_fd_pr__pfet_01v8_hvt\s} $t] \
        [regexp -line {^\.subckt\s+sky130_fd_pr__nfet_g5v0d10v5\s} $t] \
        [expr {$kitbins > 1 && [regexp -all -line -nocase {^\s*\.model\s+nshort_model\.\d+\s} $t] == $kitbins}] \
        [expr {[file size $p] < [file size [file join [file dirname [dict get $k model_lib]] continuous models_fet.spice]]}]
} -result {1 1 0 1 1}

test perf-2.1 {the reduced file is named by the sha256 of its text, under the cache} -body {
    set k [kit_tt spice]
    set nl [docap::netlist::get $k sky130_fd_sc_hd__clkinv_8]
    set p [docap::deck::models $k [dict get $nl file]]
    set f [open $p]; set t [read $f]; close $f
    list [expr {[file tail $p] eq "[sha2::sha256 -hex $t].lib"}] \
        [expr {[file dirname $p] eq [file join [docap::ngspice::cachedir] models]}] \
        [string match "*\n.lib tt\n*" $t] [string match "*\n.endl tt\n" $t]
} -result {1 1 1 1}

# a small kit of our own: a library file whose section includes a file
# (relative path) with two subcircuits and a model; a netlist uses one
set fk [makeDirectory fakekit]
file mkdir [file join $fk sub]
proc fakekit_write {name text} {
    set f [open [file join $::fk $name] w]; puts -nonewline $f $text; close $f
}
fakekit_write lib.spice ".lib tt\n.param a=\{c*2\}\n.param c=1\n.param zeta=3 yota=4\n.include sub/dev.spice\n.endl tt\n.lib ss\n.include sub/other.spice\n.endl ss\n"
fakekit_write sub/dev.spice "* devices\n.subckt used d g s b w=1 l=1\nM1 d g s b mused l=l w=\{w*a\}\n.model mused nmos\n+ level=1\n.ends used\n.subckt unused d g s b\nM1 d g s b mun\n.model mun nmos level=1\n.ends unused\n.model toplev.1 nmos level=1\n+ vto=0.5\n.model toplev.2 nmos level=1\n.param beta=2\n"
fakekit_write sub/other.spice "* never read\n"
fakekit_write cell.spice ".subckt inv a y vdd vss\nX1 y a vss vss used w=1 l=1\nM2 y a vdd vdd toplev w=1 l=1\n.ends inv\n"

test perf-3.0 {reduction on a small kit: section only, includes inlined, unused subckt and parameters dropped, a used parameter kept with those it uses} -body {
    set kit [dict create model_lib [file join $fk lib.spice] model_section tt]
    set p [docap::deck::models $kit [file join $fk cell.spice]]
    set f [open $p]; set t [read $f]; close $f
    list [string match "*.subckt used *" $t] [string match "*.subckt unused*" $t] \
        [regexp -all {\.model toplev\.\d} $t] [string match "*+ vto=0.5*" $t] \
        [string match "*.param a=\{c*2\}*" $t] [string match "*.param c=1*" $t] \
        [string match "*.param zeta=3*" $t] [string match "*.param beta=2*" $t] [string match "*never read*" $t]
} -result {1 0 2 1 1 1 0 0 0}

test perf-3.1 {a change of a model file the section includes changes the file name, so the decks' cache keys} -body {
    set kit [dict create model_lib [file join $fk lib.spice] model_section tt]
    set p1 [docap::deck::models $kit [file join $fk cell.spice]]
    set docap::deck::modeltexts [dict create]; set docap::deck::modelhits [dict create]
    set p2 [docap::deck::models $kit [file join $fk cell.spice]]
    fakekit_write sub/dev.spice "* devices, changed\n.subckt used d g s b w=1 l=1\nM1 d g s b mused l=l w=w\n.model mused nmos level=1 vto=0.4\n.ends used\n"
    set docap::deck::modeltexts [dict create]; set docap::deck::modelhits [dict create]
    set p3 [docap::deck::models $kit [file join $fk cell.spice]]
    list [expr {$p1 eq $p2}] [expr {$p1 ne $p3}]
} -result {1 1}

test perf-3.2 {a missing section or include is an error naming it} -body {
    set kit [dict create model_lib [file join $fk lib.spice] model_section ff]
    docap::deck::models $kit [file join $fk cell.spice]
} -returnCodes error -match glob -result {*no section "ff"*lib.spice*}

test perf-3.3 {unknown models setting is an error naming it} -setup {
    set m0 $docap::deck::models
    set docap::deck::models fast
} -body {
    docap::deck::models [kit_tt] x
} -cleanup { set docap::deck::models $m0 } -returnCodes error -match glob -result {*unknown models "fast"*}

test perf-4.0 {points are split into decks of about deckcost, the split independent of -jobs} -body {
    set k [kit_tt spice]
    set cell sky130_fd_sc_hd__fa_1
    set a [lindex [docap::arcs::arcs $k $cell] 0]
    set g [docap::kit::grid $k $cell [dict get $a pin] [dict get $a related_pin]]
    set job [dict create cell $cell arc $a slews [dict get $g slews] loads [dict get $g loads]]
    lassign [docap::measure::TablePoints $k [list $job]] points
    set nl [docap::netlist::get $k $cell]
    set total 0.0
    foreach pt $points { set total [expr {$total + [docap::measure::Cost $k $nl $pt]}] }
    # capture the decks runpoints makes, without running them
    rename docap::ngspice::run ::perf_run0
    proc docap::ngspice::run {decks label} { lappend ::perf_decks $decks; return -code error stop }
    set ::perf_decks {}
    foreach j {2 8} {
        set docap::ngspice::jobs $j
        catch {docap::measure::runpoints $k $points test}
    }
    rename docap::ngspice::run {}
    rename ::perf_run0 docap::ngspice::run
    set docap::ngspice::jobs 0
    lassign $::perf_decks d2 d8
    list [expr {$d2 eq $d8}] [expr {[llength $d2] == max(1, int(ceil($total / $docap::measure::deckcost)))}]
} -result {1 1}

# a stand-in for ngspice: sleeps as long as its deck says and notes when
# it started and ended in $PERF_LOG
set fakebin [makeFile "#!/bin/sh\nn=\$(sed -n 's/^\\* name //p' \"\$2\")\necho \"start \$n \$(date +%s.%N)\" >>\"\$PERF_LOG\"\nsleep \$(sed -n 's/^\\* sleep //p' \"\$2\")\necho \"end \$n \$(date +%s.%N)\" >>\"\$PERF_LOG\"\necho DOCAP_END\n" fake-ngspice]
file attributes $fakebin -permissions 0755

test perf-5.0 {the pool starts new runs while a long one runs} -setup {
    set old [expr {[info exists ::env(DOCAP_NGSPICE)] ? $::env(DOCAP_NGSPICE) : ""}]
    set ::env(DOCAP_NGSPICE) $fakebin
    set ::env(PERF_LOG) [makeFile "" perf-pool.log]
    set docap::ngspice::jobs 3
} -body {
    set tag [clock clicks]
    set decks [list "* sleep 3\n* name long\n* $tag\n"]
    for {set i 0} {$i < 20} {incr i} { lappend decks "* sleep 0.1\n* name s$i\n* $tag\n" }
    docap::ngspice::run $decks test
    set f [open $::env(PERF_LOG)]; set log [read $f]; close $f
    foreach {- ev n t} [regexp -all -inline -line {^(start|end) (\S+) (\S+)$} $log] { set at($ev,$n) $t }
    # short runs started while the long one ran: all 20 when the pool
    # keeps going (two slots, 0.1 s each, 3 s); at most a few when the
    # end of a run stalls the pool until the long run ends
    set during 0
    for {set i 0} {$i < 20} {incr i} {
        if {$at(start,s$i) > $at(start,long) && $at(start,s$i) < $at(end,long)} { incr during }
    }
    expr {$during >= 15 ? "ok" : "$during of 20 started during the long run"}
} -cleanup {
    set ::env(DOCAP_NGSPICE) $old
    unset ::env(PERF_LOG)
    set docap::ngspice::jobs 0
} -result ok

cleanupTests
