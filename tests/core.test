# core.test -- kit reader, cell selection, engine, cache, errors
source [file join [file dirname [file normalize [info script]]] common.tcl]

test kit-1.0 {tt kit: thresholds, units, conditions from the shipped header} -body {
    set k [kit_tt]
    list [dict get $k input_threshold_pct_rise] [dict get $k output_threshold_pct_fall] \
        [dict get $k slew_lower_threshold_pct_rise] [dict get $k slew_upper_threshold_pct_fall] \
        [dict get $k time_unit] [dict get $k cap_unit] [dict get $k vdd] [dict get $k temp] \
        [file tail [dict get $k model_lib]] [dict get $k model_section]
} -result {50.0 50.0 20.0 80.0 1ns {1.0 pf} 1.8 25.0 sky130.lib.spice tt}

test kit-1.1 {fa_1 COUT grids are the kit's 7-point grids} -body {
    set k [kit_tt]
    set g [docap::kit::grid $k sky130_fd_sc_hd__fa_1 COUT CIN]
    set c [docap::liberty::cellblock [dict get $k liberty] sky130_fd_sc_hd__fa_1]
    set ok 1
    foreach p [docap::liberty::groups $c pin] {
        if {[lindex [dict get $p name] 0] ne "COUT"} continue
        foreach t [docap::liberty::groups $p timing] {
            set tab [lindex [docap::liberty::groups $t cell_rise] 0]
            if {[docap::liberty::numbers [docap::liberty::attr $tab index_1]] ne [dict get $g slews]} { set ok 0 }
            if {[docap::liberty::numbers [docap::liberty::attr $tab index_2]] ne [dict get $g loads]} { set ok 0 }
        }
    }
    list $ok [llength [dict get $g slews]] [llength [dict get $g loads]]
} -result {1 7 7}

test kit-2.0 {unknown corner is an error naming it} -body {
    docap::kit -netlist spice -corner xx
} -returnCodes error -match glob -result {*unknown corner "xx"*}

test kit-2.1 {corner without a shipped Liberty needs -temp and -vdd} -body {
    docap::kit -netlist spice -corner sf
} -returnCodes error -match glob -result {*no shipped Liberty for corner "sf"*-temp and -vdd*}

test kit-2.2 {corner without Liberty is allowed with explicit conditions} -body {
    dict get [docap::kit -netlist spice -corner sf -temp 25 -vdd 1.8] opcond
} -result sf_025C_1v80

test kit-2.3 {unknown pdk and lib name what was looked for} -body {
    list [catch {docap::kit -netlist spice -pdk nokit} a] $a [catch {docap::kit -netlist spice -lib nolib} b] $b
} -match glob -result {1 {*unknown pdk "nokit"*} 1 {*unknown lib "nolib"*}}

test kit-2.4 {missing kit file: a PDK root without the model library} -setup {
    set d [makeDirectory fakepdk]
    file mkdir [file join $d sky130A libs.ref sky130_fd_sc_hd]
} -body {
    docap::kit -netlist spice -pdk_root $d
} -cleanup { removeDirectory fakepdk } -returnCodes error -match glob -result {*model library not found*}

test kit-2.5 {unknown netlist kind and option} -body {
    list [catch {docap::kit -netlist foo} a] $a [catch {docap::kit -bogus 1} b] $b
} -match glob -result {1 {*unknown netlist "foo"*} 1 {*unknown option "-bogus"*}}

test kit-2.6 {-models: an unknown set is an error naming it and the two sets} -body {
    docap::kit -netlist spice -models fast
} -returnCodes error -match glob -result {*unknown models "fast", must be continuous or discrete*}

test kit-2.7 {-models: each set's library file, the default set when none is given, and the written header naming set, file and section} -setup {
    set d [makeDirectory hdrmodels]
} -body {
    set out {}
    foreach m {continuous discrete} {
        set k [docap::kit -netlist spice -corner ss_n40C_1v60 -models $m]
        set p [docap::liberty::write $k spice [dict create] [file join $d $m.lib]]
        set f [open $p]; set t [read $f]; close $f
        lappend out [dict get $k models] [file join {*}[lrange [file split [dict get $k model_lib]] end-2 end]] \
            [string match "*models $m [dict get $k model_lib] section ss,*" $t]
    }
    lappend out [expr {[dict get [docap::kit -netlist spice -corner tt] models] eq [docap::kit::modelset]}]
} -cleanup { kit_tt; removeDirectory hdrmodels } -result {continuous libs.tech/combined/sky130.lib.spice 1 discrete libs.tech/ngspice/sky130.lib.spice 1 1}

test kit-2.8 {docap::kit::sample: every other point from the second; an axis too short is an error naming it} -body {
    list [docap::kit::sample {slews {1 2 3 4 5 6 7} loads {10 20 30 40 50 60 70}}] \
        [catch {docap::kit::sample {slews {1 2} loads {1 2 3}}} e] $e
} -result {{slews {2 4 6} loads {20 40 60}} 1 {docap::kit::sample: the slews axis needs 3 values or more, got "1 2"}}

test cells-1.0 {short names resolve, unknown names list near ones} -body {
    kit_tt
    list [docap::cells {fa_1 clkinv_8}] [catch {docap::cells {fa_9}} e] $e
} -match glob -result {{sky130_fd_sc_hd__fa_1 sky130_fd_sc_hd__clkinv_8} 1 {*unknown cell "fa_9"*near names: fa_1*}}

test netlist-1.0 {netlist parse: ports in order, inputs, outputs, devices} -body {
    set k [kit_tt]
    set n [docap::netlist::get $k sky130_fd_sc_hd__fa_1]
    list [dict get $n ports] [dict get $n inputs] [dict get $n outputs] [llength [dict get $n devices]]
} -result {{A B CIN VGND VNB VPB VPWR COUT SUM} {A B CIN} {COUT SUM} 28}

test pincap-2.0 {unknown pin, method, edge are errors naming them} -body {
    kit_tt
    list [catch {docap::pincap fa_1 Q} a] $a [catch {docap::pincap fa_1 A -method magic} b] $b \
        [catch {docap::pincap fa_1 A -edge up} c] $c
} -match glob -result {1 {*"Q" is not an input*} 1 {*unknown method "magic"*} 1 {*unknown edge "up"*}}

test engine-1.0 {a second identical run launches no ngspice (cache hit)} -body {
    set k [kit_tt]
    set deck [docap::arcs::truthdeck $k sky130_fd_sc_hd__clkinv_8]
    docap::ngspice::run [list $deck] test
    set before [docap::ngspice::launches]
    set r [lindex [docap::ngspice::run [list $deck] test] 0]
    list [expr {[docap::ngspice::launches] - $before}] [string match *DOCAP* [dict get $r text]]
} -result {0 1}

test engine-1.1 {a failing .measure is an error with the deck path and ngspice's message} -body {
    set k [kit_tt]
    set nl [docap::netlist::get $k sky130_fd_sc_hd__clkinv_8]
    set f [open [file join $::repo tests cases bad_measure.sp]]; set body [read $f]; close $f
    set map [docap::deck::head $k $nl "planted failing measure"]
    set text [string map [list @HEAD@ [docap::deck::fill head $map]] $body]
    set r [lindex [docap::ngspice::run [list $text] test] 0]
    docap::ngspice::values $r never
} -returnCodes error -match regexp -result {measure never .*failed in deck .*/deck\.sp: .*out of interval}

test engine-1.2 {ngspice absent is a clear error} -setup {
    set old [expr {[info exists ::env(DOCAP_NGSPICE)] ? $::env(DOCAP_NGSPICE) : ""}]
    set ::env(DOCAP_NGSPICE) ngspice-not-installed
} -body {
    set k [kit_tt]
    docap::ngspice::run [list "* a deck never run [clock clicks]\n.end\n"] test
} -cleanup { set ::env(DOCAP_NGSPICE) $old } -returnCodes error -match glob -result {*ngspice not found*}

test engine-1.3 {a netlist error in a deck is an error naming the deck} -body {
    docap::ngspice::run [list "* bad [clock clicks]\nX1 a b nosuchsubckt\n.tran 1n 2n\n.end\n"] test
} -returnCodes error -match glob -result {*ngspice failed on */deck.sp*}

test util-1.0 {atomic write: a failed write leaves nothing, a good one no temp file} -body {
    set d [makeDirectory atomic]
    makeFile x [file join $d f]
    set bad [catch {docap::util::write_atomic [file join $d f y.lib] text}]
    docap::util::write_atomic [file join $d ok.lib] text
    list $bad [lsort [glob -tails -directory $d *]]
} -cleanup { removeDirectory atomic } -result {1 {f ok.lib}}

test loader-1.0 {every module file under lib/docap and its stage folders is loaded, and every loaded file exists} -body {
    set dir [file join $::repo lib docap]
    # paths relative to lib/docap, without .tcl: util, engine/measure, ...
    # (two levels down too, so that a file nested deeper is reported)
    set files {}
    foreach pat {*.tcl */*.tcl */*/*.tcl} {
        foreach f [glob -nocomplain -directory $dir $pat] {
            lappend files [file rootname [string range $f [string length $dir/] end]]
        }
    }
    set files [lsort [lsearch -all -inline -not -regexp $files {^(docap|pkgIndex)$}]]
    set f [open [file join $dir docap.tcl]]; set t [read $f]; close $f
    regexp {foreach ::docap::_f \{([^\}]*)\}} $t -> listed
    set listed [lsort $listed]
    list [expr {[llength $files] > 20}] [lmap x $files {if {$x in $listed} continue; set x}] \
        [lmap x $listed {if {$x in $files} continue; set x}]
} -result {1 {} {}}

cleanupTests
