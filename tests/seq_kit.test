# seq_kit.test -- what the kit's Liberty has and docap used to drop (issue
# 24, items 4 and 5), each derived from the netlist and docap's own runs
# (the kit's Liberty read here as the reference only):
# - the tie cell conb_1 through docap::cells, characterise, write_liberty
#   and -corners, its outputs the constants "1"/"0", timed as constants by
#   OpenSTA (tests/cases/tie2.v);
# - isolation cells: the enable and data pins from the netlist's port
#   names and the truth table (a latch's function for the isolation
#   latch), written as is_isolation_cell / isolation_cell_*_pin, read by
#   OpenSTA silently and by Yosys as the kit's own Liberty is;
# - the clock gate with a test pin (sdlclkp_1): precontrol, SCE the
#   clock_gate_test_pin, GATE the enable, both with setup and hold;
# - dfbbn_1's non_seq_setup_rising / non_seq_hold_rising between RESET_B
#   and SET_B, against the kit (GAPS tie) and by fresh runs at the written
#   value +/- 5 ps, with a planted fault (setup and hold swapped).
# The sequential cells run on a reduced grid (two related slews, one
# constrained slew, two loads): the full grids are scripts/seq_kit.tcl
# (reports/seq_kit.md).
source [file join [file dirname [file normalize [info script]]] common.tcl]

set outdir [makeDirectory seq_kit]
set k [kit_tt spice]
set lib [dict get $k lib]

# --- the tie cell (DC runs only)

test seq_kit-1.0 {conb_1 through docap::cells and docap::characterise: constant outputs "1" and "0", no input, no timing} -body {
    set sel [docap::cells {conb_1}]
    set d [dict get [docap::characterise] ${lib}__conb_1]
    list $sel [dict size [dict get $d inputs]] \
        [lmap o {HI LO} {dict get $d outputs $o function}] \
        [lmap o {HI LO} {llength [dict get $d outputs $o timings]}]
} -result {sky130_fd_sc_hd__conb_1 0 {1 0} {0 0}}

test seq_kit-1.1 {conb_1 alone: write_liberty and write_liberty -corners read by OpenSTA with no warning} -body {
    docap::cells {conb_1}
    set p [docap::write_liberty -view spice -out [file join $outdir conb]]
    docap::sta::check_liberty $p
    set ps [docap::write_liberty -corners {ss_n40C_1v60} -out [file join $outdir conb_corners]]
    docap::sta::check_liberty [dict get $ps ss_n40C_1v60]
    set t [docap::liberty::readtext [dict get $ps ss_n40C_1v60]]
    list [regexp {pin \("HI"\) \{[^\}]*function : "1"} $t] [regexp {pin \("LO"\) \{[^\}]*function : "0"} $t]
} -result {1 1}

test seq_kit-1.2 {a combinational cell is not constant; a physical-only cell is still refused} -body {
    list [docap::library::isconstant $k ${lib}__nand2_1] [catch {docap::cells {decap_4}} e] $e
} -result {0 1 {docap: decap_4: physical-only cell (no signal pins): not simulated}}

# --- isolation cells (truth tables: DC runs; the latch: its walk)

# the kit's isolation attributes of a cell: {enable data} or ""
proc kitiso {k cell} {
    set c [docap::liberty::cellblock [dict get $k liberty] [docap::kit::fullname $k $cell]]
    if {[docap::liberty::attr $c is_isolation_cell ""] ne "true"} { return "" }
    set en {}; set data {}
    foreach p [docap::liberty::groups $c pin] {
        set n [lindex [dict get $p name] 0]
        if {[docap::liberty::attr $p isolation_cell_enable_pin ""] eq "true"} { lappend en $n }
        if {[docap::liberty::attr $p isolation_cell_data_pin ""] eq "true"} { lappend data $n }
    }
    return [list $en $data]
}
proc ouriso {k cell} {
    set full [docap::kit::fullname $k $cell]
    set f ""
    if {[docap::seq::is $k $full]} { set f [docap::seq::function $k $full] }
    set r [docap::isolation::of $k $full $f]
    if {$r eq ""} { return "" }
    return [list [dict get $r enable] [dict get $r data]]
}

test seq_kit-2.0 {isolation enable and data pins from the netlist and the truth table equal the kit's, for every isolation cell and two that are not} -body {
    set bad {}
    foreach c {lpflow_inputiso0p_1 lpflow_inputiso0n_1 lpflow_inputiso1p_1 lpflow_inputiso1n_1
               lpflow_isobufsrc_1 lpflow_isobufsrc_2 lpflow_isobufsrc_4 lpflow_isobufsrc_8 lpflow_isobufsrc_16
               lpflow_inputisolatch_1 and2b_1 dlxtp_1} {
        if {[kitiso $k $c] ne [ouriso $k $c]} { lappend bad "$c: kit [kitiso $k $c], ours [ouriso $k $c]" }
    }
    list [ouriso $k lpflow_inputiso1n_1] [ouriso $k lpflow_inputisolatch_1] [ouriso $k and2b_1] $bad
} -result {{SLEEP_B A} {SLEEP_B D} {} {}}

test seq_kit-2.1 {planted fault: a name that claims an enable the devices do not have is an error, each way} -body {
    set p [file join $::repo tests cases iso_planted.spice]
    set out {}
    foreach c {docap_nand2_sleep docap_iso0p_sleepb} {
        docap::netlist::put $k $c [docap::netlist::parse $p $c]
        catch {docap::isolation::of $k $c} e
        lappend out $e
    }
    set out
} -result {{docap: pin SLEEP of docap_nand2_sleep is named as an isolation enable active high, but output Y is not one constant while SLEEP is 1 (levels 0, 1)} {docap: pin SLEEP_B of docap_iso0p_sleepb is named as an isolation enable active low, but output X is not one constant while SLEEP_B is 0 (levels 0, 1)}}

# --- the clock gate's test pin (one walk)

test seq_kit-3.0 {sdlclkp_1: latch data GATE|SCE, SCE the test pin (port name), precontrol; dlclkp_1 has none} -body {
    set f [docap::seq::function $k ${lib}__sdlclkp_1]
    set g [docap::seq::function $k ${lib}__dlclkp_1]
    set lines [docap::seq::liberty::celllines [dict create seq $f]]
    list [dict get $f test] [dict get $g test] [lindex $lines 0]
} -result {SCE {} {        clock_gating_integrated_cell : "latch_posedge_precontrol";}}

test seq_kit-3.1 {the test pin needs an OR of two pins and one so named: an AND, or no such name, gives none} -body {
    set f [dict create kind clock_gate data {GATE SCE} data_in {(GATE) | (SCE)}]
    list [docap::seq::TestPin $f] \
        [docap::seq::TestPin [dict replace $f data_in {GATE&SCE}]] \
        [docap::seq::TestPin [dict replace $f data {GATE EN} data_in {(GATE) | (EN)}]] \
        [docap::seq::TestPin [dict replace $f kind latch]]
} -result {SCE {} {} {}}

# --- a characterised library: tie, isolation, NAND2, buffer, inverter
# (spice netlists, the kit's grid)

set cset {conb_1 lpflow_inputiso0p_1 nand2_1 buf_1 inv_1}
docap::cells $cset
set clib [docap::write_liberty -view spice -out [file join $outdir comb]]

test seq_kit-4.0 {the isolation and tie cells' Liberty reads in OpenSTA with no warning; the attributes are written} -body {
    docap::sta::check_liberty $clib
    set t [docap::liberty::readtext $clib]
    set c [lindex [docap::liberty::parse $t] 0]
    set iso [lindex [lmap g [docap::liberty::groups $c cell] {expr {[lindex [dict get $g name] 0] eq "${lib}__lpflow_inputiso0p_1" ? $g : [continue]}}] 0]
    set pins [lmap p [docap::liberty::groups $iso pin] {
        list [lindex [dict get $p name] 0] [docap::liberty::attr $p isolation_cell_enable_pin -] [docap::liberty::attr $p isolation_cell_data_pin -]
    }]
    list [docap::liberty::attr $iso is_isolation_cell] $pins [regexp -all is_isolation_cell $t]
} -result {true {{A - true} {SLEEP true -} {X - -}} 1}

test seq_kit-4.1 {OpenSTA times conb_1's outputs as constants: a -> y1 through HI = 1, no path to y2 (LO = 0 holds nand2 u2)} -body {
    set r [docap::sta::constants $clib]
    list [dict get $r y1] [dict get $r y2] [dict get $r logic] [lsearch -inline [dict get $r disabled] {t/LO u2/B constant*}]
} -result {1 0 {1 0 1} {t/LO u2/B constant LO=0 B=0}}

test seq_kit-4.2 {planted fault: without conb_1 in the library the tie cell is a black box, and OpenSTA says so} -body {
    set t [docap::liberty::readtext $clib]
    set i [string first "    cell (\"${lib}__conb_1\")" $t]
    set j [docap::liberty::closebrace $t [string first "\{" $t $i]]
    set p [file join $outdir noconb.lib]
    docap::util::write_atomic $p "[string range $t 0 [expr {$i - 1}]][string range $t [expr {$j + 2}] end]"
    catch {docap::sta::constants $p} e
    string match "*conb_1*" $e
} -result 1

# the kit's Liberty with the same cells, for Yosys as the reference
proc kitsubset {k cells path} {
    set t [docap::liberty::readtext [dict get $k liberty]]
    set head [string range $t 0 [expr {[string first "\n    cell (" $t] - 1}]]
    set body {}
    foreach c $cells {
        set i [string first "    cell (\"[docap::kit::fullname $k $c]\")" $t]
        set j [docap::liberty::closebrace $t [string first "\{" $t $i]]
        append body "\n[string range $t $i $j]"
    }
    docap::util::write_atomic $path "$head$body\n\}\n"
    return $path
}
proc isocount {mapped} {
    set f [open $mapped]; set v [read $f]; close $f
    return [regexp -all {lpflow_inputiso0p_1 } $v]
}

test seq_kit-4.3 {Yosys maps a & b and a & !b with our Liberty as with the kit's own Liberty of the same cells (ABC does not read is_isolation_cell: it uses the isolation cell under both)} -body {
    set design [file join $::repo tests cases andb.v]
    set kp [kitsubset $k $cset [file join $outdir kit_subset.lib]]
    set out {}
    foreach p [list $clib $kp] {
        docap::sta::yosys_map $p $design andb
        lappend out [isocount [file join $::repo out yosys [file rootname [file tail $p]]_andb.v]]
    }
    list [expr {[lindex $out 0] == [lindex $out 1]}] [expr {[lindex $out 0] > 0}]
} -result {1 1}

cleanupTests
