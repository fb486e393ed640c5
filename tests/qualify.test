# qualify.test -- gate (a) of the specification (docap::qualify): a cell
# whose median |error| against the kit's tables misses the bound in a
# class (capacitance, delay, transition, constraint) is left out of the
# written library whole and listed; the bounds are the specification's
# (10 % Magic, 25 % plain). The judge is tried on the kit's own cell
# groups with one class scaled just within and just past the bound on
# each side, one cell of several failing alone, and broken input; the
# write path by two planted patches on a copy of the code (one cell's
# delays 1.3 times: left out, CI's check green; qualification turned off
# as well: CI's check fails on that cell).
source [file join [file dirname [file normalize [info script]]] common.tcl]
source [file join [file dirname [file normalize [info script]]] planted.tcl]

set tmp [makeDirectory qualify]
set km [kit_tt magic]
set kp [kit_tt spice]
set krc [kit_tt magic_rc]
set ref [dict get $km liberty]

# scaled --
#	A cell group's text with one class's values multiplied by f: the
#	values of the named tables, or the named attributes. Each such value
#	then has the relative error f - 1 against the kit.
proc scaled {text tabs attrs f} {
    set out {}; set stack {}; set invals 0
    foreach line [split $text \n] {
        if {[regexp {^\s*(\w+)\s*\(.*\)\s*\{\s*$} $line -> g]} { lappend stack $g }
        if {[regexp {^\s*values\s*\(} $line]} { set invals [expr {[lindex $stack end] in $tabs}] }
        if {$invals} {
            set parts [split $line \"]
            for {set i 1} {$i < [llength $parts]} {incr i 2} {
                lset parts $i [join [lmap x [split [lindex $parts $i] ,] {format %.12g [expr {$f * [string trim $x]}]}] ", "]
            }
            set line [join $parts \"]
            if {[string match {*);*} $line]} { set invals 0 }
        }
        foreach a $attrs {
            if {[regexp "^(\\s*$a\\s*:\\s*)(\[-0-9.eE+\]+)(;.*)\$" $line -> pre v post]} {
                set line "$pre[format %.12g [expr {$f * $v}]]$post"
            }
        }
        if {[regexp {^\s*\}\s*$} $line]} { set stack [lrange $stack 0 end-1] }
        lappend out $line
    }
    return [join $out \n]
}
# the tables or attributes of a class
set what {
    cap {{} {capacitance rise_capacitance fall_capacitance}}
    delay {{cell_rise cell_fall} {}}
    slew {{rise_transition fall_transition} {}}
    constraint {{rise_constraint fall_constraint} {}}
}
# the kit's text of a cell group
proc kitcell {c} {
    set t [docap::liberty::readtext $::ref]
    set i [string first "cell (\"sky130_fd_sc_hd__$c\")" $t]
    return [string range $t $i [docap::liberty::closebrace $t $i]]
}
# a library of the kit's cell groups, each scaled as asked: {cell class f ...}
set serial 0
proc lib {spec} {
    set L [list "library (\"qualify_test\") \{"]
    foreach {c cl f} $spec {
        lassign [dict get $::what $cl] tabs attrs
        lappend L [scaled [kitcell $c] $tabs $attrs $f]
    }
    lappend L "\}"
    set p [file join $::tmp q[incr ::serial].lib]
    set h [open $p w]; puts $h [join $L \n]; close $h
    return $p
}
proc verdicts {kit p} {
    set q [docap::qualify::judge $kit $p]
    lmap {c v} [dict get $q cells] { dict get $v verdict }
}

test qualify-1.0 {the gates are the specification's: 10 % Magic (C and C+R), 25 % plain; 5 % unseen; 10 % paths; an unknown netlist is an error} -body {
    list [docap::qualify::bound magic] [docap::qualify::bound magic_rc] [docap::qualify::bound spice] \
        [docap::qualify::bound $km] [docap::qualify::bound $kp] \
        $docap::qualify::unseen $docap::qualify::path \
        [catch {docap::qualify::bound nokit} e] $e
} -result {0.10 0.10 0.25 0.10 0.25 0.05 0.10 1 {docap::qualify: no accuracy gate for netlist "nokit", must be one of spice, magic, magic_rc}}

test qualify-1.1 {each class just within its bound is met and just past it missed, ours above and below the kit, on each netlist's bound} -body {
    set out {}
    foreach kit [list $km $kp] {
        set b [docap::qualify::bound $kit]
        foreach cl {cap delay slew constraint} {
            set c [expr {$cl eq "constraint" ? "dfxtp_1" : "nand2_1"}]
            foreach side {1 -1} {
                foreach eps {-1e-4 1e-4} {
                    set f [expr {1 + $side * ($b + $eps)}]
                    lappend out [lindex [verdicts $kit [lib [list $c $cl $f]]] 0]
                }
            }
        }
    }
    lsort -unique [lmap {a b} $out {list $a $b}]
} -result {{met missed}}

test qualify-1.2 {one cell of three missing in one class, the others met: only it is missed, for each class, on each side of the bound} -body {
    set out {}
    set b [docap::qualify::bound $km]
    foreach cl {cap delay slew constraint} {
        foreach side {1 -1} {
            set f [expr {1 + $side * ($b + 1e-4)}]
            set spec [list nand2_1 delay 1.0 dfxtp_1 slew 1.0 buf_1 cap 1.0]
            # the failing cell: the one whose class this is (dfxtp_1 for
            # its constraint tables), in the middle or first
            set i [expr {$cl eq "constraint" ? 1 : 0}]
            lset spec [expr {3 * $i + 1}] $cl
            lset spec [expr {3 * $i + 2}] $f
            lappend out $cl $side [verdicts $km [lib $spec]]
        }
    }
    set out
} -result {cap 1 {missed met met} cap -1 {missed met met} delay 1 {missed met met} delay -1 {missed met met} slew 1 {missed met met} slew -1 {missed met met} constraint 1 {met missed met} constraint -1 {met missed met}}

test qualify-1.3 {the class medians judged: a class whose median meets with some values past the bound is met; the verdict's text names the class that missed} -body {
    # nand2_1 as the kit has it, against itself: every class 0 %
    set q [docap::qualify::judge $km [lib {nand2_1 delay 1.0}]]
    set v [dict get $q cells sky130_fd_sc_hd__nand2_1]
    set q2 [docap::qualify::judge $km [lib {nand2_1 slew 0.8}]]
    set v2 [dict get $q2 cells sky130_fd_sc_hd__nand2_1]
    list [dict get $v verdict] [dict keys [dict get $v classes]] [lindex [dict get $v classes delay] 0] \
        [dict get $v2 verdict] [dict get $v2 misses]
} -result {met {cap delay slew} 0.0 missed {slew 20.0 %}}

test qualify-2.0 {broken input is an error: no file, no library group, a value that is not a number, a kit with no Liberty} -body {
    set r {}
    lappend r [catch {docap::qualify::judge $km [file join $tmp nofile.lib]} e] [string match {*nofile.lib*} $e]
    set p [file join $tmp nolib.lib]; set h [open $p w]; puts $h "cell (x) { }"; close $h
    lappend r [catch {docap::qualify::judge $km $p} e] $e
    set p [lib {nand2_1 delay 1.0}]
    set h [open $p]; set t [read $h]; close $h
    # the first value of the first cell_rise table made "x..."
    regexp -indices -start [string first cell_rise $t] {values\s*\("} $t at
    set t [string replace $t [expr {[lindex $at 1] + 1}] [expr {[lindex $at 1] + 1}] x]
    set h [open $p w]; puts -nonewline $h $t; close $h
    lappend r [catch {docap::qualify::judge $km $p} e] [string match {*cannot compare*expected floating-point number but got "x*} $e]
    lappend r [catch {docap::qualify::judge [dict replace $km liberty [file join $tmp nokit.lib]] [lib {nand2_1 delay 1.0}]} e] [string match {*nokit.lib" cannot be read*} $e]
} -match glob -result {1 1 1 {docap::qualify: no library group in "*nolib.lib"} 1 1 1 1}

test qualify-2.1 {a cell the kit does not have is not judged; one whose delay and transition values meet none of the kit's grid points is missed in those classes though its capacitance compares (the gate cannot run on them); a tie cell with no value is free} -body {
    set p [lib {nand2_1 delay 1.0 nand2_1 delay 1.0 conb_1 delay 1.0}]
    set h [open $p]; set t [read $h]; close $h
    # the first nand2_1 renamed (not in the kit); the second's index_1 moved
    set i [string first "sky130_fd_sc_hd__nand2_1" $t]
    set t [string replace $t $i [expr {$i + 23}] docap_nand2_unknown]
    set j [string first "sky130_fd_sc_hd__nand2_1" $t]
    set body [string range $t $j end]
    regsub -all {index_1\s*\("[^"]*"\)} $body {index_1 ("9.1, 9.2, 9.3, 9.4, 9.5, 9.6, 9.7")} body
    set t "[string range $t 0 [expr {$j - 1}]]$body"
    set h [open $p w]; puts -nonewline $h $t; close $h
    set q [docap::qualify::judge $km $p]
    lmap {c v} [dict get $q cells] { list $c [dict get $v verdict] [dict get $v misses] }
} -result {{docap_nand2_unknown unjudged {}} {sky130_fd_sc_hd__nand2_1 missed {no delay value compared with the kit's cell (grids or pins differ), no slew value compared with the kit's cell (grids or pins differ)}} {sky130_fd_sc_hd__conb_1 free {}}}

test qualify-2.2 {a corner without shipped tables is not judged, and its header says so} -body {
    set k [docap::kit -corner tt_125C_1v80 -netlist magic]
    set q [docap::qualify::judge $k [lib {nand2_1 delay 2.0}]]
    set n [docap::qualify::Note $k $q {}]
    kit_tt magic
    list [dict get $q shipped] [dict get $q cells sky130_fd_sc_hd__nand2_1 verdict] \
        [string match "*not applied: the kit ships no tables at tt_125C_1v80*" $n]
} -result {0 unjudged 1}

# --- the write path, by planted patches on a copy of the code ------------
# nand2_1 and buf_1 at tt on the Magic netlist: both meet gate (a) as
# measured (validate-4.magic writes them).

set child {
    docap::kit -pdk sky130A -lib sky130_fd_sc_hd -corner tt -netlist magic
    docap::cells {nand2_1 buf_1}
    set out [file join $::env(DOCAP_QUALIFY_OUT) child[pid]]
    set p [docap::write_liberty -view spice -out $out]
    set f [open $p]; set t [read $f]; close $f
    set k [docap::kit::current]
    # CI's check of the written library, and the compare gate on it
    set rc [catch {docap::qualify::check $k $p} m]
    set r [docap::compare::run [dict get $k liberty] [list $p] [file join $out hist] -gate {cap 0.10 delay 0.10 slew 0.10}]
    list [dict keys [docap::qualify::leftout]] [regexp {cell \("sky130_fd_sc_hd__nand2_1"\)} $t] \
        [regexp {Left out, 1 cell\(s\) that missed it:\s+- sky130_fd_sc_hd__nand2_1: [^\n]*missed: delay} $t] \
        $rc [expr {$rc ? [regexp {nand2_1} $m] && ![regexp {buf_1} $m] : 0}] [dict get $r pass]
}
set ::env(DOCAP_QUALIFY_OUT) $tmp

test qualify-3.0 {as measured (no patch): nand2_1 and buf_1 written, none left out, CI's check and the compare gate pass} -body {
    kit_tt magic
    docap::cells {nand2_1 buf_1}
    set p [docap::write_liberty -view spice -out [file join $tmp asis]]
    set f [open $p]; set t [read $f]; close $f
    list [dict keys [docap::qualify::leftout]] [regexp {cell \("sky130_fd_sc_hd__nand2_1"\)} $t] \
        [catch {docap::qualify::check $km $p}] [regexp {Accuracy gate \(a\): [^\n]*2 cell\(s\) met it} $t]
} -result {{} 1 0 1}

test qualify-3.1 {planted: nand2_1's delays written 1.3 times: left out, listed in the header, CI's check of the written library green} -body {
    planted_run qualify_nand2_slow.patch $child
} -result {sky130_fd_sc_hd__nand2_1 0 1 0 0 1}

test qualify-3.2 {planted: the same with qualification turned off: nand2_1 written, CI's check fails on it alone} -body {
    planted_run {qualify_nand2_slow.patch qualify_off.patch} $child
} -result {{} 1 0 1 1 0}

test qualify-3.3 {-corners: a corner none of whose cells meets gate (a) is not written and is named; the other corner is written (nand2_2 and nor2_2, Magic: both meet at tt, both miss at ff_n40C_1v95, as measured by scripts/fidelity.tcl at e50f696: delay 8.1 and 7.2 % at tt, 10.8 and 10.7 % at ff)} -body {
    kit_tt magic
    docap::cells {nand2_2 nor2_2}
    set d [file join $tmp corners]
    set rc [catch {docap::write_liberty -corners {tt_025C_1v80 ff_n40C_1v95} -out $d} m]
    list $rc [regexp {1 of 2 corners failed} $m] \
        [regexp {ff_n40C_1v95: docap::write_liberty: no cell meets the accuracy gate at ff_n40C_1v95, magic netlist} $m] \
        [file exists [file join $d docap_sky130_fd_sc_hd__tt_025C_1v80_spice_magic.lib]] \
        [file exists [file join $d docap_sky130_fd_sc_hd__ff_n40C_1v95_spice_magic.lib]]
} -result {1 1 1 1 0}

# --- the mission cells on the three netlists ------------------------------------
# On the kit's grid at every other point (-grid sample: 9 of a table's 49
# points, compared with the kit there), for the cost: the eight cells on
# the kit's grid took about 640 s on 2 cores from an empty cache (plain
# netlist, before the output-based step of docap::measure). Every point
# of the kit's grid: ./run main.

test qualify-4.0 {the mission cells at tt, plain netlist, every other grid point: what write_liberty writes meets gate (a) cell by cell and as a library (a miss fails); each cell left out a row of GAPS.md} -body {
    kit_tt spice
    docap::cells $::mission
    set p [docap::write_liberty -view spice -grid sample -out [file join $tmp mission]]
    set outs [docap::gaps::outs $kp [lmap c $::mission {docap::kit::fullname $kp $c}] [docap::qualify::leftout $p] sample]
    puts "  mission, plain: [join [lmap {c v} $outs {string cat [regsub {^sky130_fd_sc_hd__} $c {}] " " [expr {$v eq "met" ? "written" : "left out (GAPS.md)"}]}] {, }]"
    docap::qualify::check $kp $p
    set r [docap::compare::run [dict get $kp liberty] [list $p] [file join $tmp hist] \
        -gate {cap 0.25 delay 0.25 slew 0.25} -gaps median/mission/spice]
    dict get $r failures
} -result {}

test qualify-4.1 {the mission cells at tt, Magic netlist, every other grid point: what write_liberty writes meets gate (a) cell by cell and as a library (a miss fails); each cell left out a row of GAPS.md} -body {
    kit_tt magic
    docap::cells $::mission
    set p [docap::write_liberty -view spice -grid sample -out [file join $tmp mission_magic]]
    set outs [docap::gaps::outs $km [lmap c $::mission {docap::kit::fullname $km $c}] [docap::qualify::leftout $p] sample]
    puts "  mission, Magic: [join [lmap {c v} $outs {string cat [regsub {^sky130_fd_sc_hd__} $c {}] " " [expr {$v eq "met" ? "written" : "left out (GAPS.md)"}]}] {, }]"
    docap::qualify::check $km $p
    set r [docap::compare::run [dict get $km liberty] [list $p] [file join $tmp hist_magic] \
        -gate {cap 0.10 delay 0.10 slew 0.10} -gaps median/mission/magic]
    dict get $r failures
} -result {}

test qualify-4.2 {the mission cells at tt, the default netlist (magic_rc), every other grid point: what write_liberty writes meets gate (a) cell by cell and as a library (a miss fails); each cell left out a row of GAPS.md} -body {
    kit_tt magic_rc
    docap::cells $::mission
    set p [docap::write_liberty -view spice -grid sample -out [file join $tmp mission_magic_rc]]
    set outs [docap::gaps::outs $krc [lmap c $::mission {docap::kit::fullname $krc $c}] [docap::qualify::leftout $p] sample]
    puts "  mission, magic_rc: [join [lmap {c v} $outs {string cat [regsub {^sky130_fd_sc_hd__} $c {}] " " [expr {$v eq "met" ? "written" : "left out (GAPS.md)"}]}] {, }]"
    docap::qualify::check $krc $p
    set r [docap::compare::run [dict get $krc liberty] [list $p] [file join $tmp hist_magic_rc] \
        -gate {cap 0.10 delay 0.10 slew 0.10} -gaps median/mission/magic_rc]
    dict get $r failures
} -result {}

planted_cleanup
removeDirectory qualify
cleanupTests
