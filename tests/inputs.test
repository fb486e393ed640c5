# inputs.test -- inputs that used to fail silently (issue 23): results
# kept across docap::kit calls, an -out whose Liberty is a folder, corner
# names carrying any condition, NaN and bad keyed options, cells named
# twice, bin/docap's subcommands against files of the same name,
# docap::delay/pincap on a sequential cell, and a cell docap lacks a
# capability for (a level shifter, a keep-alive cell) given to any entry
# point. Each must be a clear error before any run or a correct result.
source [file join [file dirname [file normalize [info script]]] common.tcl]

set k [kit_tt]
set cell sky130_fd_sc_hd__inv_1
# a folder of this file's own outside the checkout, removed at the end
set tmp [file join [expr {[info exists ::env(TMPDIR)] && $::env(TMPDIR) ne "" ? $::env(TMPDIR) : "/tmp"}] docap-inputs-[pid]]
file delete -force $tmp
file mkdir $tmp

proc launched {body} {
    set b [docap::ngspice::launches]
    uplevel 1 $body
    return [expr {[docap::ngspice::launches] - $b}]
}
proc slurp {path} {
    set f [open $path]; set t [read $f]; close $f
    return $t
}
# the cell groups of a written Liberty (the header names the kit)
proc cellgroups {path} {
    set t [slurp $path]
    return [string range $t [string first "cell (" $t] end]
}
# a copy of the kit under dir: every folder docap reads symlinked, the
# cell library's SPICE file copied with inv_1's pfet width doubled
proc kitcopy {dir} {
    set src [expr {[info exists ::env(PDK_ROOT)] && $::env(PDK_ROOT) ne "" ? $::env(PDK_ROOT) : "/opt/pdk"}]
    set ref [file join sky130A libs.ref]
    set hd [file join $ref sky130_fd_sc_hd]
    file mkdir [file join $dir $hd spice]
    file link -symbolic [file join $dir sky130A libs.tech] [file join $src sky130A libs.tech]
    foreach d [glob -tails -directory [file join $src $ref] *] {
        if {$d ne "sky130_fd_sc_hd"} { file link -symbolic [file join $dir $ref $d] [file join $src $ref $d] }
    }
    foreach d [glob -tails -directory [file join $src $hd] *] {
        if {$d ne "spice"} { file link -symbolic [file join $dir $hd $d] [file join $src $hd $d] }
    }
    set t [slurp [file join $src $hd spice sky130_fd_sc_hd.spice]]
    set i [string first ".subckt sky130_fd_sc_hd__inv_1 " $t]
    set old "X1 VPWR A Y VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u"
    set j [string first $old $t $i]
    if {$i < 0 || $j < 0 || $j > [string first ".ends" $t $i]} { error "kitcopy: inv_1's pfet not found" }
    set t [string replace $t $j [expr {$j + [string length $old] - 1}] [string map {w=1e+06u w=2e+06u} $old]]
    set spice [file join $dir $hd spice sky130_fd_sc_hd.spice]
    set f [open $spice w]; puts -nonewline $f $t; close $f
    return $spice
}
# a run cache of the test's own, empty: a write that runs nothing
# (results kept from another kit) shows as 0 ngspice starts
proc emptycache {name} {
    set d [file join $::tmp cache_$name]
    file delete -force $d
    set docap::ngspice::cachedir $d
    return $d
}
# inv_1's Liberty (every characterised cell, as studylib writes it; the
# edited kits' inv_1 is not the kit's, so gate (a) would leave it out)
# written by a fresh process (a child tclsh) with these
# kit options, into out, on the cache of this process
proc fresh {out args} {
    set script [file join $::tmp child.tcl]
    set f [open $script w]
    puts $f {
        lappend auto_path [lindex $argv 0]
        package require docap
        set ::env(DOCAP_QUIET) 1
        docap::kit {*}[lindex $argv 2]
        docap::cells inv_1
        # every characterised cell, as tests/common.tcl's studylib
        set k [docap::kit::current]
        file mkdir [lindex $argv 1]
        puts [docap::liberty::write $k spice [docap::characterise] [file join [lindex $argv 1] [docap::liberty::libname $k spice].lib]]
    }
    close $f
    set old $::env(DOCAP_CACHE)
    set ::env(DOCAP_CACHE) [docap::ngspice::cachedir]
    try {
        return [string trim [exec [info nameofexecutable] $script [file join $::repo lib] $out $args 2>@stderr]]
    } finally {
        set ::env(DOCAP_CACHE) $old
    }
}

test inputs-2.1 {another -pdk_root in one process is characterised afresh and writes what a fresh process writes} -body {
    set copy [file join $tmp kit]
    kitcopy $copy
    kit_tt
    docap::cells inv_1
    set a [studylib [file join $tmp root_a]]
    docap::kit -netlist spice -corner tt -pdk_root $copy
    docap::cells inv_1
    emptycache root
    set n [launched {set b [studylib [file join $tmp root_b]]}]
    set c [fresh [file join $tmp root_c] -netlist spice -corner tt -pdk_root $copy]
    set docap::ngspice::cachedir ""
    list [expr {$n > 0}] [expr {[cellgroups $a] ne [cellgroups $b]}] [expr {[slurp $b] eq [slurp $c]}]
} -result {1 1 1}

test inputs-2.2 {-temp 25.4 after 25 in one process is characterised afresh and writes what a fresh process writes} -body {
    kit_tt
    docap::cells inv_1
    set a [studylib [file join $tmp temp_a]]
    docap::kit -netlist spice -corner tt -temp 25.4 -vdd 1.8
    docap::cells inv_1
    emptycache temp
    set n [launched {set b [studylib [file join $tmp temp_b]]}]
    set c [fresh [file join $tmp temp_c] -netlist spice -corner tt -temp 25.4 -vdd 1.8]
    set docap::ngspice::cachedir ""
    # and back at 25 C: the first file again, from the run cache
    kit_tt
    docap::cells inv_1
    set a2 [studylib [file join $tmp temp_a2]]
    list [expr {$n > 0}] [expr {[cellgroups $a] ne [cellgroups $b]}] [expr {[slurp $b] eq [slurp $c]}] \
        [expr {[slurp $a] eq [slurp $a2]}]
} -result {1 1 1 1}

test inputs-2.3 {a kit file edited in place (same size, same mtime) and the kit reopened: characterised afresh, as a fresh process} -body {
    set copy [file join $tmp kit]
    set spice [file join $copy sky130A libs.ref sky130_fd_sc_hd spice sky130_fd_sc_hd.spice]
    docap::kit -netlist spice -corner tt -pdk_root $copy
    docap::cells inv_1
    set a [studylib [file join $tmp edit_a]]
    set mtime [file mtime $spice]
    set t [slurp $spice]
    set size [string length $t]
    set i [string first "w=2e+06u" $t [string first ".subckt sky130_fd_sc_hd__inv_1 " $t]]
    set f [open $spice w]; puts -nonewline $f [string replace $t $i [expr {$i + 7}] "w=3e+06u"]; close $f
    file mtime $spice $mtime
    docap::kit -netlist spice -corner tt -pdk_root $copy
    docap::cells inv_1
    emptycache edit
    set n [launched {set b [studylib [file join $tmp edit_b]]}]
    set c [fresh [file join $tmp edit_c] -netlist spice -corner tt -pdk_root $copy]
    set docap::ngspice::cachedir ""
    list [expr {[file size $spice] == $size && [file mtime $spice] == $mtime}] [expr {$n > 0}] \
        [expr {[cellgroups $a] ne [cellgroups $b]}] [expr {[slurp $b] eq [slurp $c]}]
} -result {1 1 1 1}

test inputs-3.1 {-out DIR whose Liberty name is a folder: an error naming the path before any run, nothing left behind} -body {
    kit_tt
    docap::cells inv_1
    set out [file join $tmp libdir]
    set target [file join $out [docap::liberty::libname [docap::kit::current] spice].lib]
    file mkdir $target
    set n [launched {set rc [catch {docap::write_liberty -out $out} msg]}]
    list $rc [string match "*\"$target\"*folder*" $msg] $n [glob -nocomplain -directory $target *] \
        [lsort [glob -nocomplain -tails -directory $out *]] [file isdirectory $target]
} -result [list 1 1 0 {} [list docap_sky130_fd_sc_hd__tt_025C_1v80_spice.lib] 1]

test inputs-3.2 {-corners: a corner's Liberty name that is a folder is an error before any run} -body {
    set out [file join $tmp cornerdir]
    set target [file join $out docap_sky130_fd_sc_hd__ss_n40C_1v60_spice.lib]
    file mkdir $target
    set n [launched {set rc [catch {docap::write_liberty -corners {tt_025C_1v80 ss_n40C_1v60} -out $out} msg]}]
    list $rc [string match "*\"$target\"*folder*" $msg] $n [glob -nocomplain -directory $target *] \
        [lsort [glob -nocomplain -tails -directory $out *]]
} -result [list 1 1 0 {} [list docap_sky130_fd_sc_hd__ss_n40C_1v60_spice.lib]]

test inputs-3.3 {write_atomic onto a folder: an error, no temporary file in it} -body {
    set d [file join $tmp atomic.lib]
    file mkdir $d
    list [catch {docap::util::write_atomic $d text} msg] [string match "*$d*folder*" $msg] [glob -nocomplain -directory $d *]
} -result {1 1 {}}

test inputs-4.1 {a corner name carrying a supply or temperature out of range: an error naming the corner and the value, before any run} -body {
    set r {}
    set n [launched {
        foreach {c what} {tt_025C_7v00 {vdd 7.0 V} tt_025C_0v00 {vdd 0.0 V} tt_999C_9v99 {temp 999 C} ff_n300C_1v95 {temp -300 C}} {
            lappend r [catch {docap::kit -netlist spice -corner $c} msg] [string match "*corner \"$c\" carries $what*" $msg]
        }
        lappend r [catch {docap::kit -netlist spice -corner tt_025C_7v00 -vdd 7} msg] [string match "*-vdd*7*" $msg]
    }]
    lappend r $n [dict get [docap::kit::current] opcond]
} -result {1 1 1 1 1 1 1 1 1 1 0 tt_025C_1v80}

test inputs-4.2 {write_liberty -corners: a corner carrying an out-of-range supply is an error before any run} -body {
    docap::cells inv_1
    set out [file join $tmp corners_bad]
    set n [launched {set rc [catch {docap::write_liberty -corners {tt_025C_1v80 tt_025C_7v00} -out $out} msg]}]
    list $rc [string match "*corner \"tt_025C_7v00\" carries vdd 7.0 V*" $msg] $n [glob -nocomplain -directory $out *.lib]
} -result {1 1 0 {}}

test inputs-8.1 {-temp NaN, -vdd nan, Inf: an error naming the option and the value} -body {
    set r {}
    foreach {opt v} {-temp NaN -vdd nan -temp inf -vdd -Inf} {
        lappend r [catch {docap::kit -netlist spice -corner tt {*}[list $opt $v]} msg] [string match "*$opt must be*got \"$v\"*" $msg]
    }
    lappend r [dict get [docap::kit::current] opcond]
} -result {1 1 1 1 1 1 1 1 tt_025C_1v80}

test inputs-8.2 {bad -window, -slew, -load, -print, -table of pincap and delay: an error naming the option and the value, before any run} -body {
    set r {}
    set n [launched {
        foreach {cmd opt v} {
            {docap::pincap inv_1 A} -window foo {docap::pincap inv_1 A} -slew abc
            {docap::pincap inv_1 A} -load abc {docap::pincap inv_1 A} -slew -0.1
            {docap::pincap inv_1 A} -slew NaN {docap::pincap inv_1 A} -load -1e-3
            {docap::pincap inv_1 A} -print maybe {docap::delay inv_1 A Y} -slew abc
            {docap::delay inv_1 A Y} -load abc {docap::delay inv_1 A Y} -slew -0.1
            {docap::delay inv_1 A Y} -slew 0 {docap::delay inv_1 A Y} -load nan
            {docap::delay inv_1 A Y} -table x {docap::delay inv_1 A Y} -print x
        } {
            set rc [catch {{*}$cmd $opt $v} msg]
            lappend r [expr {$rc == 1 && [string match "[lindex $cmd 0]: *$opt*\"$v\"*" $msg]}]
        }
    }]
    list [lsort -unique $r] $n
} -result {1 0}

# (-only of "docap::cells all" is checked by docap::library::run, here
# on no cells: a check that failed would not start the whole library)
test inputs-8.3 {other keyed options: cells all -only, bodybias -vnb/-outside, compare -gate, characterise -grid, kit -jobs} -body {
    set r {}
    foreach {cmd pat} {
        {docap::library::run [docap::kit::current] {} -only foo} {docap::cells: unknown -only "foo"*}
        {docap::bodybias inv_1 A Y -vnb NaN -print 0} {docap::bodybias: -vnb value "NaN"*}
        {docap::bodybias inv_1 A Y -outside maybe -print 0} {docap::bodybias: -outside*"maybe"*}
        {docap::bodybias inv_1 A Y -slew nan -print 0} {docap::bodybias: -slew "nan"*}
        {docap::characterise -grid foo} {docap::characterise: unknown grid "foo"*}
        {docap::kit -netlist spice -jobs x} {docap::kit: -jobs*"x"*}
    } {
        lappend r [expr {[catch $cmd msg] && [string match $pat $msg]}]
    }
    set lib [file join $tmp gate.lib]
    set f [open $lib w]; puts $f "library (x) { }"; close $f
    lappend r [expr {[catch {docap::compare -libs $lib -gate {cap NaN}} msg] && [string match {*bad gate bound "NaN"*} $msg]}]
    lsort -unique $r
} -result 1

test inputs-9.1 {a cell named twice (short and full) is selected, characterised and written once} -body {
    kit_tt
    set sel [docap::cells {inv_1 inv_1 sky130_fd_sc_hd__inv_1}]
    set ch [docap::characterise -cells {inv_1 sky130_fd_sc_hd__inv_1}]
    set p [docap::write_liberty -cells {inv_1 sky130_fd_sc_hd__inv_1 inv_1} -out [file join $tmp twice]]
    set t [slurp $p]
    list $sel [dict keys $ch] [regexp -all {cell \("sky130_fd_sc_hd__inv_1"\)} $t] [regexp -all {\stiming \(\)} $t]
} -result {sky130_fd_sc_hd__inv_1 sky130_fd_sc_hd__inv_1 1 1}

test inputs-9.2 {cells named twice keep first-seen order} -body {
    docap::cells {nand2_1 inv_1 sky130_fd_sc_hd__nand2_1 inv_1}
} -result {sky130_fd_sc_hd__nand2_1 sky130_fd_sc_hd__inv_1}

test inputs-11.1 {bin/docap: a subcommand is run even where a file of its name exists; another path is a script} -constraints unix -body {
    set d [file join $tmp cwd]
    file mkdir $d
    set f [open [file join $d arcs] w]; puts $f {puts SOURCED; exit 3}; close $f
    set f [open [file join $d job.tcl] w]; puts $f {puts "SCRIPT [llength [info commands docap::kit]]"; exit 0}; close $f
    set bin [file join $::repo bin docap]
    set r {}
    lappend r [catch {exec sh -c {cd "$1" && shift && exec "$@"} sh $d $bin arcs inv_1 2>@1} out] \
        [string match *SOURCED* $out] [string match "*related_pin A pin Y*" $out]
    lappend r [catch {exec sh -c {cd "$1" && shift && exec "$@"} sh $d $bin job.tcl 2>@1} out] [string match {SCRIPT 1*} $out]
    lappend r [catch {exec sh -c {cd "$1" && shift && exec "$@"} sh $d $bin nosuch 2>@1} out] [string match {*unknown subcommand or script "nosuch"*} $out]
} -result {0 0 1 0 1 1 1}

test inputs-14.1 {docap::delay on a flip-flop: CLK->Q measured by docap::seq; D->Q an error naming the cell's arcs and where setup/hold are} -body {
    kit_tt
    set r [docap::delay dfxtp_1 CLK Q -print 0]
    set v [dict get $r spice {rising_edge non_unate}]
    set rc [catch {docap::delay dfxtp_1 D Q -print 0} msg]
    list [dict keys [dict get $r spice]] [lsort [dict keys $v]] \
        [expr {[dict get $v cell_rise] > 0 && [dict get $v cell_fall] > 0}] \
        [expr {[dict get $v rise_transition] > 0 && [dict get $v fall_transition] > 0}] \
        $rc [string match {*sequential cell: its arcs are CLK->Q (rising_edge)*setup and hold of D*docap::write_liberty*} $msg]
} -result {{{rising_edge non_unate}} {cell_fall cell_rise fall_transition rise_transition} 1 1 1 1}

test inputs-14.2 {docap::pincap on a flip-flop's pin: the held charge over the ramp (docap::seq); options it does not take are errors} -body {
    set c [docap::pincap dfxtp_1 D -print 0]
    set r [list [expr {[dict get $c spice rise held] > 0 && [dict get $c spice fall held] > 0}] [dict get $c spice rise switching]]
    lappend r [catch {docap::pincap dfxtp_1 D -method overlap -print 0} msg] [string match {*sequential cell*-method spice only*overlap*} $msg]
    lappend r [catch {docap::pincap dfxtp_1 D -load 0.01 -print 0} msg] [string match {*sequential cell*-load*0.01*} $msg]
} -result {1 {} 1 1 1 1}

# A cell docap lacks a capability for (a second supply: a level
# shifter's VPWRIN, a keep-alive KAPWR) is refused by every entry point
# with one message (docap::library::capable), before any ngspice run,
# and nothing of it is selected or written.
proc refusals {c} {
    set k [kit_tt]
    set out [file join $::tmp refused_$c]
    docap::cells inv_1
    set msgs {}
    set n [launched {
        foreach cmd [list [list docap::cells $c] [list docap::cells [list inv_1 $c]] \
            [list docap::characterise -cells $c] \
            [list docap::write_liberty -cells $c -out $out] \
            [list docap::write_liberty -cells $c -corners ss_n40C_1v60 -out $out] \
            [list docap::pincap $c A -print 0]] {
            if {![catch $cmd msg]} { set msg "accepted: $cmd" }
            lappend msgs $msg
        }
        set full [docap::kit::fullname $k $c]
        set r [dict get [docap::library::run $k [list $full] -only classify] $full]
    }]
    set files [glob -nocomplain -directory $out *.lib]
    return [list [lsort -unique $msgs] [dict get $r class] [dict get $r reason] $n $docap::selected $files]
}

test inputs-15.1 {a level shifter (VPWRIN): docap::cells, characterise -cells, write_liberty -cells and -corners, pincap and the library run refuse it with one message, before any run} -body {
    lassign [refusals lpflow_lsbuf_lh_hl_isowell_tap_1] msgs class reason n sel files
    list $msgs $class [expr {[lindex $msgs 0] eq "docap: lpflow_lsbuf_lh_hl_isowell_tap_1 refused: $reason"}] $n $sel $files
} -result {{{docap: lpflow_lsbuf_lh_hl_isowell_tap_1 refused: a second input supply (VPWRIN): level shifters not supported}} refused 1 0 sky130_fd_sc_hd__inv_1 {}}

test inputs-15.2 {a keep-alive cell (KAPWR): refused by every entry point with one message, before any run} -body {
    lassign [refusals lpflow_clkinvkapwr_1] msgs class reason n sel files
    list $msgs $class [expr {[lindex $msgs 0] eq "docap: lpflow_clkinvkapwr_1 refused: $reason"}] $n $sel $files
} -result {{{docap: lpflow_clkinvkapwr_1 refused: a keep-alive supply (KAPWR) beside VPWR: multi-supply power domains not supported}} refused 1 0 sky130_fd_sc_hd__inv_1 {}}

file delete -force $tmp
cleanupTests
