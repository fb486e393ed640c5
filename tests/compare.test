# compare.test --
#
#	Tests of docap::compare: written Liberty against the kit's shipped
#	Liberty. The Liberty files compared here are made at test time from
#	the kit's own cells (never committed): re-emitted unchanged they must
#	give zero error everywhere; with one table scaled the scaled arc must
#	come out worst.

package require tcltest
namespace import tcltest::*

set repo [file dirname [file dirname [file normalize [info script]]]]
set auto_path [linsert $auto_path 0 [file join $repo lib]]
package require docap
if {[info commands ::docap::compare::run] eq ""} {
    foreach f {compare compare_report compare_tables} {
        source [file join $repo lib docap checks $f.tcl]
    }
}

# the kit as docap finds it ($PDK_ROOT, default /opt/pdk): a kit that
# cannot be opened skips these tests, which tests/all.tcl counts as a
# failure unless GAPS.md lists the skip
set kiterr ""
testConstraint kit [expr {![catch {::docap::kit::open {pdk sky130A lib sky130_fd_sc_hd corner tt netlist spice pdk_root "" temp "" vdd ""}} kiterr]}]
if {![testConstraint kit]} { puts "compare.test: no kit: $kiterr" }
testConstraint gnuplot [expr {[auto_execok gnuplot] ne ""}]

set ::env(DOCAP_QUIET) 1
# scratch files go to $TMPDIR (or /tmp), never into the checkout
set tmp [file join [expr {[info exists ::env(TMPDIR)] && $::env(TMPDIR) ne "" ? $::env(TMPDIR) : "/tmp"}] docap-compare-[pid]]
# KEEP=1 in the environment keeps the scratch folder for inspection
if {![info exists ::env(KEEP)]} { file delete -force $tmp }
file mkdir $tmp

# --- a small Liberty emitter for the tests --------------------------------

source [file join $repo tests liberty_emit.tcl]

# scale factors: xnor2_1 Y related A negative_unate cell_fall by $one,
# every other delay table by $rest
proc scaler {one rest ctx type} {
    if {![string match cell_* $type]} { return 1.0 }
    set t [dict get $ctx timing]
    if {[dict get $ctx cell] eq "sky130_fd_sc_hd__xnor2_1" && [dict get $ctx pin] eq "Y"
        && [::docap::liberty::attr $t related_pin] eq "A"
        && [::docap::liberty::attr $t timing_sense] eq "negative_unate" && $type eq "cell_fall"} {
        return $one
    }
    return $rest
}

if {[testConstraint kit]} {
    set kit [::docap::kit::open {pdk sky130A lib sky130_fd_sc_hd corner tt netlist spice pdk_root "" temp "" vdd ""}]
    set ref [dict get $kit liberty]
    set cells {sky130_fd_sc_hd__xnor2_1 sky130_fd_sc_hd__ebufn_2}
    set same [kitlib docap_same $cells [file join $tmp same.lib]]
    set one [kitlib docap_one $cells [file join $tmp one.lib] {scaler 1.5 1.0}]
    set all [kitlib docap_all $cells [file join $tmp all.lib] {scaler 1.5 1.1}]
    set arc "sky130_fd_sc_hd__xnor2_1/Y/A(negative_unate)/cell_fall"
}

# --- tests -----------------------------------------------------------------

test compare-1.1 {the test emitter re-reads to the kit's own groups} -constraints kit -body {
    set g [lindex [::docap::liberty::parse [emit [::docap::liberty::cellblock $ref sky130_fd_sc_hd__xnor2_1]]] 0]
    expr {$g eq [::docap::liberty::cellblock $ref sky130_fd_sc_hd__xnor2_1]}
} -result 1

# (the kit's three_state_disable transitions are scalar 0: skipped as zero)
test compare-2.1 {the kit against itself: zero error everywhere} -constraints kit -body {
    set r [::docap::compare::run $ref [list $same] [file join $tmp h1]]
    set s [dict get $r libs docap_same]
    set out [list pass [dict get $r pass]]
    foreach cl {cap delay slew} {
        set c [dict get $s classes $cl]
        lappend out $cl [dict get $c count] [dict get $c median] [dict get $c mean] \
            [dict get $c p90] [dict get $c worst]
    }
    lappend out skips [dict get $s skips]
} -result {pass 1 cap 12 0.0 0.0 0.0 0.0 delay 686 0.0 0.0 0.0 0.0 slew 588 0.0 0.0 0.0 0.0 skips {grid 0 missing 0 zero 2}}

test compare-2.2 {same related_pin with two senses and three-state groups match their own} -constraints kit -body {
    set r [::docap::compare::run $ref [list $same] [file join $tmp h1]]
    set arcs [lmap a [dict get $r libs docap_same classes delay worst_arcs] {dict get $a arc}]
    set names {}
    foreach e [dict get [::docap::compare::collect $ref $same] entries] {
        lappend names [lindex $e 2]
    }
    set names [lsort -unique $names]
    list [llength [lsearch -all $names *xnor2_1/Y/A(*_unate)/cell_fall]] \
        [llength [lsearch -all $names *ebufn_2/Z/TE_B(*three_state_*)/cell_rise]] \
        [lsearch -inline $names *three_state_disable)/cell_fall]
} -result {2 2 sky130_fd_sc_hd__ebufn_2/Z/TE_B(positive_unate,three_state_disable)/cell_fall}

test compare-3.1 {one table scaled x1.5 is the worst entry and the worst arc} -constraints kit -body {
    set r [::docap::compare::run $ref [list $one] [file join $tmp h2]]
    set d [dict get $r libs docap_one classes delay]
    set w [lindex [dict get $d worst_arcs] 0]
    list [format %.6f [dict get $d worst]] [string match $arc* [dict get $d where]] \
        [dict get $w arc] [format %.6f [dict get $w median]] [dict get $w count] \
        [format %.6f [dict get $d mean]] [dict get $d median] \
        [dict get $r libs docap_one classes slew worst] [dict get $r pass]
} -result [list 0.500000 1 "sky130_fd_sc_hd__xnor2_1/Y/A(negative_unate)/cell_fall" 0.500000 49 [format %.6f [expr {49*0.5/686}]] 0.0 0.0 1]

test compare-3.2 {per-cell, per-table-type breakdown} -constraints kit -body {
    set r [::docap::compare::run $ref [list $all] [file join $tmp h3] -gate {}]
    set c [dict get $r libs docap_all cells]
    list [format %.4f [dict get $c sky130_fd_sc_hd__xnor2_1 cell_fall]] \
        [format %.4f [dict get $c sky130_fd_sc_hd__ebufn_2 cell_rise]] \
        [dict get $c sky130_fd_sc_hd__ebufn_2 fall_transition] \
        [dict get $c sky130_fd_sc_hd__xnor2_1 capacitance]
} -result {0.1000 0.1000 0.0 0.0}

test compare-4.1 {gate failure: check raises an error naming class, median, bound and the worst arc} -constraints kit -body {
    ::docap::compare::check $ref [list $all] [file join $tmp h4] -gate {cap 0.01 delay 0.05}
} -returnCodes error -match glob -result "*docap_all: delay median |err| 10.00% exceeds bound 5.00%; worst arcs: $arc (median 50.00%, 49 entries)*"

test compare-4.2 {run reports a failed gate without raising} -constraints kit -body {
    set r [::docap::compare::run $ref [list $same $all] [file join $tmp h4] -gate {cap 0.01 delay 0.05}]
    list [dict get $r pass] [llength [dict get $r failures]] [lsort [dict keys [dict get $r libs]]]
} -result {0 1 {docap_all docap_same}}

test compare-4.3 {check passes and returns the result within the gates} -constraints kit -body {
    dict get [::docap::compare::check $ref [list $one] [file join $tmp h4]] pass
} -result 1

test compare-4.4 {bad gates are refused by name} -constraints kit -body {
    list [catch {::docap::compare::run $ref [list $same] $tmp -gate {power 0.1}} m1] $m1 \
        [catch {::docap::compare::run $ref [list $same] $tmp -gate {delay x}} m2] $m2
} -result {1 {docap::compare: unknown gate class "power", must be cap, delay or slew} 1 {docap::compare: bad gate bound "x" for delay, must be a number >= 0 (a fraction: 0.25 is 25 %)}}

# -gaps: each gated median judged against a list of unmet figures
proc gapsfile {path ids} {
    set f [open $path w]
    puts $f "| id | requirement | measured | command | reason |\n|---|---|---|---|---|"
    foreach id $ids { puts $f "| $id | r | m | c | x |" }
    close $f
    return $path
}

test compare-4.5 {-gaps: a miss the list holds is reported, not failed; a miss it lacks and a listed figure now met both fail} -constraints kit -setup {
    set oldgaps [array get env DOCAP_GAPS]
} -body {
    set env(DOCAP_GAPS) [gapsfile [file join $tmp gaps1.md] {t/delay t/slew}]
    # docap_all: delay median 10 % (gate 5 %: a listed miss), slew 0 %
    # (met, but listed), cap 0 % (met, not listed)
    set r [::docap::compare::run $ref [list $all] [file join $tmp h4] -gate {cap 0.01 delay 0.05 slew 0.05} -gaps t]
    set out [list [dict get $r pass] [llength [dict get $r listed]]]
    foreach m [dict get $r failures] { lappend out [regexp -inline {"t/[a-z]+" is (?:met|not met)} $m] }
    set env(DOCAP_GAPS) [gapsfile [file join $tmp gaps2.md] {}]
    set r [::docap::compare::run $ref [list $all] [file join $tmp h4] -gate {cap 0.01 delay 0.05} -gaps t]
    foreach m [dict get $r failures] { lappend out [regexp -inline {"t/[a-z]+" is (?:met|not met)} $m] }
    set out
} -cleanup {
    unset -nocomplain env(DOCAP_GAPS)
    array set env $oldgaps
} -result {0 1 {{"t/slew" is met}} {{"t/delay" is not met}}}

test compare-4.6 {the default gates cover capacitance, delay and transition} -constraints kit -body {
    set r [::docap::compare::run $ref [list $one] [file join $tmp h4]]
    lsort [regexp -all -inline {(?:cap|delay|slew) 25.00%} [dict get $r report]]
} -result {{cap 25.00%} {delay 25.00%} {slew 25.00%}}

test compare-5.1 {a table on another grid is skipped and counted} -constraints kit -body {
    set t [::docap::liberty::readtext $same]
    # move the first load of xnor2_1's first delay table
    set i [string first "index_2 (\"" $t [string first "cell_fall (" $t]]
    set j [string first , $t $i]
    set t [string replace $t [expr {$i + 10}] [expr {$j - 1}] 0.0006]
    set p [file join $tmp grid.lib]
    set f [open $p w]; puts -nonewline $f $t; close $f
    set c [::docap::compare::collect $ref $p]
    list [dict get $c skips] [llength [dict get $c entries]]
} -result {{grid 49 missing 0 zero 2} 1237}

# a group tree with every timing table on the kit's grid cut to the
# points of docap::kit::sample (index 1, 3, 5 of 7); shift 1 takes each
# value from the next load instead (a misaligned subset)
proc sampled {g {shift 0}} {
    if {[dict get $g type] in {cell_rise cell_fall rise_transition fall_transition}} {
        set a [dict get $g attrs]
        set i1 [::docap::liberty::numbers [::docap::liberty::attr $g index_1 {}]]
        set i2 [::docap::liberty::numbers [::docap::liberty::attr $g index_2 {}]]
        if {[llength $i1] == 7 && [llength $i2] == 7} {
            set rows {}
            foreach r [dict get $a values] { lappend rows [lmap x [split $r ", "] {if {$x eq ""} continue; set x}] }
            set s [dict create slews $i1 loads $i2]
            set sm [::docap::kit::sample $s]
            set na {}
            foreach {k v} $a {
                switch -- $k {
                    index_1 { set v [list [join [dict get $sm slews] ", "]] }
                    index_2 { set v [list [join [dict get $sm loads] ", "]] }
                    values { set v [lmap i {1 3 5} {join [lmap j {1 3 5} {lindex $rows $i [expr {$j + $shift}]}] ", "}] }
                }
                lappend na $k $v
            }
            dict set g attrs $na
        }
    }
    dict set g groups [lmap c [dict get $g groups] {sampled $c $shift}]
    return $g
}

test compare-5.2 {a table on the sample grid (every other point of the kit's) is compared at the kit's points: the kit sampled against itself is zero everywhere, 9 points a table; a misaligned sample is not} -constraints kit -body {
    set out {}
    foreach shift {0 1} {
        set t "library (\"docap_s$shift\") \{\n    delay_model : \"table_lookup\";\n"
        foreach c $cells { append t [emit [sampled [::docap::liberty::cellblock $ref $c] $shift] "    "] }
        append t "\}\n"
        set p [file join $tmp sampled$shift.lib]
        set f [open $p w]; puts -nonewline $f $t; close $f
        set c [::docap::compare::collect $ref $p]
        set es [lmap e [dict get $c entries] {if {![string match cell_* [lindex $e 0]]} continue; lindex $e 4}]
        set tabs [llength [lsort -unique [lmap e [dict get $c entries] {if {![string match cell_* [lindex $e 0]]} continue; lindex $e 2}]]]
        lappend out [dict get $c skips grid] [expr {[llength $es] == 9 * $tabs}] \
            [expr {[tcl::mathfunc::max {*}[lmap e $es {expr {abs($e)}}]] < 1e-9}]
    }
    set out
} -result {0 1 1 0 1 0}

test compare-6.1 {histograms, data files and the report} -constraints {kit gnuplot} -body {
    set h [file join $tmp h6]
    set rp [file join $tmp report.md]
    set r [::docap::compare::run $ref [list $one] $h -report $rp]
    set pngs [dict get $r libs docap_one pngs]
    set f [open $rp]; set md [read $f]; close $f
    set ok {}
    foreach cl {cap delay slew} {
        set p [dict get $pngs $cl]
        set fh [open $p rb]; set magic [read $fh 4]; close $fh
        lappend ok [expr {$magic eq "\x89PNG" && [file exists [file join $h docap_one_$cl.dat]]
            && [string first [file tail $p] $md] >= 0}]
    }
    list $ok [expr {$md eq [dict get $r report]}] [string match "*| `$arc` | 49 | 50.00% | 50.00% |*" $md]
} -result {{1 1 1} 1 1}

test compare-7.1 {docap::liberty::write output matches the kit to its 6 digits} -constraints kit -body {
    # a characterisation dict made from the kit's tables (test only)
    set data [dict create]
    foreach cn $cells {
        set cg [::docap::liberty::cellblock $ref $cn]
        set d [dict create area [::docap::liberty::attr $cg area] inputs {} outputs {}]
        foreach p [::docap::liberty::groups $cg pin] {
            set pn [lindex [dict get $p name] 0]
            if {[::docap::liberty::attr $p direction] eq "input"} {
                foreach k {capacitance rise_capacitance fall_capacitance} {
                    dict set d inputs $pn $k [::docap::liberty::attr $p $k]
                }
                continue
            }
            set ts {}
            foreach t [::docap::liberty::groups $p timing] {
                set tt [dict create related_pin [::docap::liberty::attr $t related_pin] \
                    timing_sense [::docap::liberty::attr $t timing_sense] \
                    timing_type [::docap::liberty::attr $t timing_type] tables {}]
                foreach tab {cell_rise cell_fall rise_transition fall_transition} {
                    set g [lindex [::docap::liberty::groups $t $tab] 0]
                    if {[::docap::liberty::attr $g index_1 ""] eq ""} continue
                    dict set tt index_1 [::docap::liberty::numbers [::docap::liberty::attr $g index_1]]
                    dict set tt index_2 [::docap::liberty::numbers [::docap::liberty::attr $g index_2]]
                    dict set tt tables $tab [::docap::compare::Rows $g]
                }
                lappend ts $tt
            }
            dict set d outputs $pn [dict create function [::docap::liberty::attr $p function] \
                three_state [::docap::liberty::attr $p three_state ""] \
                max_capacitance [::docap::liberty::attr $p max_capacitance] timings $ts]
            # a three-state output's own capacitance: its load index
            # includes it (docap::zload), and compare aligns on it
            if {[::docap::liberty::attr $p three_state ""] ne ""} {
                set c [::docap::liberty::attr $p capacitance]
                foreach k {capacitance rise_capacitance fall_capacitance} { dict set d outputs $pn $k $c }
            }
        }
        dict set data $cn $d
    }
    set p [::docap::liberty::write $kit test $data [file join $tmp written.lib]]
    set r [::docap::compare::run $ref [list $p] [file join $tmp h7]]
    set s [lindex [dict values [dict get $r libs]] 0]
    list [dict get $r pass] [dict get $s skips grid] [dict get $s skips missing] \
        [expr {[dict get $s classes delay worst] < 1e-5 && [dict get $s classes cap worst] < 1e-5}] \
        [dict get $s classes delay count] [dict get $s classes slew count]
} -result {1 0 0 1 686 588}

# KEEP=1 in the environment keeps the scratch folder for inspection
if {![info exists ::env(KEEP)]} { file delete -force $tmp }
cleanupTests
