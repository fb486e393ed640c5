# seq_kit.test -- what the kit's Liberty has and docap used to drop (issue
# 24, items 4 and 5), each derived from the netlist and docap's own runs
# (the kit's Liberty read here as the reference only):
# - the tie cell conb_1 through docap::cells, characterise, write_liberty
#   and -corners, its outputs the constants "1"/"0", timed as constants by
#   OpenSTA (tests/cases/tie2.v); its cell_leakage_power on both netlists
#   against the kit (GAPS leakage/conb_1/*) and an independent operating
#   point, a planted leak (tests/cases/tie_leak.spice) measured and x2
#   caught, report_power on tie2.v;
# - isolation cells: the enable and data pins from the netlist's port
#   names and the truth table (a latch's function for the isolation
#   latch), written as is_isolation_cell / isolation_cell_*_pin, read by
#   OpenSTA silently and by Yosys as the kit's own Liberty is;
# - the clock gate with a test pin (sdlclkp_1): precontrol, SCE the
#   clock_gate_test_pin, GATE the enable, both with setup and hold;
# - dfbbn_1's non_seq_setup_rising / non_seq_hold_rising between RESET_B
#   and SET_B, against the kit (GAPS tie) and by fresh runs at the written
#   value +/- 5 ps, with a planted fault (setup and hold swapped), and its
#   secondary clear/preset tables (SET_B released while RESET_B holds)
#   against an independent run.
# The sequential cells run on a reduced grid (two slews and two loads for
# output arcs, one point per constraint table, two for non_seq): the full
# grids are scripts/seq_kit.tcl (reports/seq_kit.md).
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

test seq_kit-1.1 {conb_1 alone: write_liberty (spice and sqlaw views) and write_liberty -corners read by OpenSTA with no warning} -body {
    docap::cells {conb_1}
    set p [docap::write_liberty -view spice -out [file join $outdir conb]]
    docap::sta::check_liberty $p
    # the analytic views carry it too (nothing to recompute)
    docap::sta::check_liberty [docap::write_liberty -view sqlaw -out [file join $outdir conb]]
    set ps [docap::write_liberty -corners {ss_n40C_1v60} -out [file join $outdir conb_corners]]
    docap::sta::check_liberty [dict get $ps ss_n40C_1v60]
    set t [docap::liberty::readtext [dict get $ps ss_n40C_1v60]]
    list [regexp {pin \("HI"\) \{[^\}]*function : "1"} $t] [regexp {pin \("LO"\) \{[^\}]*function : "0"} $t]
} -result {1 1}

test seq_kit-1.2 {docap::function and docap::arcs of the tie cell; a pin that is not an output is an error naming the outputs} -body {
    list [docap::function conb_1 HI] [docap::function conb_1 LO] [docap::arcs conb_1] [catch {docap::function conb_1 X} e] $e
} -result {{function 1 three_state {}} {function 0 three_state {}} {} 1 {docap: "X" is not an output of sky130_fd_sc_hd__conb_1 (outputs: HI, LO)}}

test seq_kit-1.3 {a combinational cell is not constant; a physical-only cell is still refused} -body {
    list [docap::library::isconstant $k ${lib}__nand2_1] [catch {docap::cells {decap_4}} e] $e
} -result {0 1 {docap: decap_4: physical-only cell (no signal pins): not simulated}}

# conb_1's leakage: docap::power::leakage's DC run (supplies at Vdd, read
# at the 0 V side, gmin extrapolated) on a netlist with no junction.
# The independent check: an operating point of its own deck, outputs
# open, its own tolerances, power read at the supplies (W).
proc tieop {k cell} {
    set nl [docap::library::netlist $k $cell]
    set head [docap::deck::fill head [docap::deck::head $k $nl "tie cell supply power, outputs open"]]
    set deck "$head
.option gmin=1e-12 abstol=1e-18 reltol=1e-6
.control
set noaskquit
op
let docap_p = -[dict get $k vdd] * (i(VVPWR) + i(VVPB))
echo \"DOCAP p \$&docap_p\"
.endc
.end
"
    set r [lindex [docap::ngspice::run [list $deck] "tie cell supply power"] 0]
    return [lindex [dict get [docap::ngspice::values $r p] p] 0]
}
# ours (leakage_power_unit) against the independent run (W): within 1 %,
# or both within the leakage deck's floor (its abstol) times Vdd
proc tieagree {k ours ref} {
    set w [expr {$ours * [docap::power::pscale $k]}]
    return [expr {abs($w - $ref) <= 0.01 * abs($ref) + [dict get $k vdd] * $docap::power::leakage::floor}]
}

test seq_kit-1.4 {conb_1's leakage on the plain and Magic netlists: cell_leakage_power written, no leakage_power group (the kit's form), OpenSTA silent; against the kit at tt (GAPS leakage/conb_1/<netlist>) and an independent operating point} -body {
    set out {}
    set kl [docap::liberty::cellblock [dict get $k liberty] ${lib}__conb_1]
    set kv [docap::liberty::attr $kl cell_leakage_power]
    foreach nl {spice magic} {
        set kn [kit_tt $nl]
        docap::cells {conb_1}
        set p [docap::write_liberty -view spice -out [file join $outdir conb_leak_$nl]]
        docap::sta::check_liberty $p
        set g [docap::liberty::cellblock $p ${lib}__conb_1]
        set ours [docap::liberty::attr $g cell_leakage_power]
        set ref [tieop $kn ${lib}__conb_1]
        set err [expr {($ours - $kv) / $kv}]
        puts "  conb_1 $nl: cell_leakage_power $ours nW, independent [format %.3g $ref] W, kit $kv nW ([format %+.1f [expr {100 * $err}]] %; the kit's / Vdd^2 = [format %.6g [expr {$kv * 1e-9 / [dict get $kn vdd] ** 2}]] S)"
        lappend out $nl [llength [docap::liberty::groups $g leakage_power]] [tieagree $kn $ours $ref] \
            [docap::gaps::judge leakage/conb_1/$nl [expr {abs($err) <= 0.10}] "[format %+.1f [expr {100 * $err}]] % ($ours nW, kit $kv nW)"]
    }
    lappend out [llength [docap::liberty::groups $kl leakage_power]]
} -cleanup {
    kit_tt spice
} -match regexp -result {^spice 0 1 (met|listed) magic 0 1 (met|listed) 0$}

test seq_kit-1.5 {planted faults: a tie cell with a 1e12 ohm leak from VPWR to VGND (tests/cases/tie_leak.spice) leaks Vdd^2/R through the same path and agrees with the independent run, twice its value does not; a zero read on nand2_1 is an error} -body {
    set kp [dict replace $k cell_spice [file join $::repo tests cases tie_leak.spice]]
    set v [dict get [lindex [dict get [docap::power::leakage::states $kp docap_tie_leak] docap_tie_leak] 0] value]
    set ref [tieop $kp docap_tie_leak]
    set vr [expr {[dict get $k vdd] ** 2 / 1e12}]
    # the zero of a netlist with no junction is not a cell's with
    # transistors: nand2_1's run with every current zeroed is an error
    set c ${lib}__nand2_1
    lassign [docap::power::leakage::deck $k $c] text ins srcs keys
    set r [lindex [docap::ngspice::run [list $text] "leakage"] 0]
    dict set r text [join [lmap line [split [dict get $r text] \n] {
        expr {[regexp {^DOCAP (l\S*)} $line -> key] ? "DOCAP $key [lrepeat [llength $srcs] 0]" : $line}
    }] \n]
    set zero [catch {docap::power::leakage::Judge $k $r [list $c $ins $srcs $keys 2]} msg]
    list [docap::library::passive $kp docap_tie_leak] [expr {abs($v * 1e-9 - $vr) <= 0.01 * $vr}] \
        [tieagree $kp $v $ref] [tieagree $kp [expr {2 * $v}] $ref] $zero [regexp {not a positive power} $msg]
} -result {1 1 1 0 1 1}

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
set clib [studylib [file join $outdir comb]]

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

test seq_kit-4.5 {OpenSTA's report_power on tests/cases/tie2.v gives conb_1 the leakage written (a planted 0.00324 nW in its place is reported as 3.24e-12 W)} -body {
    set p $clib
    set ours [docap::liberty::attr [docap::liberty::cellblock $p ${lib}__conb_1] cell_leakage_power]
    set t [docap::liberty::readtext $p]
    set i [string first "    cell (\"${lib}__conb_1\")" $t]
    set j [docap::liberty::closebrace $t [string first "\{" $t $i]]
    set c [regsub {cell_leakage_power : [^;]*;} [string range $t $i $j] {cell_leakage_power : 0.00324;}]
    set q [file join $outdir conb_planted.lib]
    docap::util::write_atomic $q "[string range $t 0 [expr {$i - 1}]]$c[string range $t [expr {$j + 1}] end]"
    set d [dict create file [file join $::repo tests cases tie2.v] top tie2 instances {{name t}}]
    set out {}
    foreach lf [list $p $q] {
        set r [docap::power::path::Sta $lf $d 0.05 0.005 {} {set_power_activity -input_ports [get_ports a] -density 0 -duty 0}]
        lappend out [dict get $r instances t leakage]
    }
    puts "  report_power of t (conb_1): leakage [lindex $out 0] W (written $ours nW)"
    list [expr {[lindex $out 0] == $ours * 1e-9}] [expr {abs([lindex $out 1] - 3.24e-12) <= 1e-16}]
} -result {1 1}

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

# --- sequential cells on a reduced grid (Magic netlists): the related
# slews 1 and 4 of the kit's seven and the loads 1 and 4 for output arcs,
# the pin capacitance at the 4th slew (as on the full grid); the first
# related and the first constrained slew of every constraint, the first
# and last constrained slews of non_seq
set km [kit_tt magic]
rename ::docap::kit::grid ::docap::kit::grid_full
proc ::docap::kit::grid {kit cell pin {related ""}} {
    set g [::docap::kit::grid_full $kit $cell $pin $related]
    return [dict create slews [lmap i {0 3} {lindex [dict get $g slews] $i}] loads [lmap i {0 3} {lindex [dict get $g loads] $i}]]
}
rename ::docap::seq::char::CGrid ::docap::seq::char::CGrid_full
proc ::docap::seq::char::CGrid {kit cell pin related type} {
    lassign [::docap::seq::char::CGrid_full $kit $cell $pin $related $type] i1 i2
    set i2 [expr {[llength $i2] && [string match non_seq_* $type] ? [list [lindex $i2 0] [lindex $i2 end]] : [lrange $i2 0 0]}]
    return [list [lrange $i1 0 0] $i2]
}
set capslew $::docap::characterise::capslew_index
set ::docap::characterise::capslew_index 1
try {
    set scells {dfbbn_1 sdlclkp_1}
    docap::cells $scells
    set sdata [docap::characterise]
    set slib [studylib [file join $outdir seq]]
} finally {
    set ::docap::characterise::capslew_index $capslew
    rename ::docap::kit::grid {}
    rename ::docap::kit::grid_full ::docap::kit::grid
    rename ::docap::seq::char::CGrid {}
    rename ::docap::seq::char::CGrid_full ::docap::seq::char::CGrid
}
set ts [dict get $km time_scale]
# a cell group's pins: name -> pin group
proc pinsof {c} {
    set out [dict create]
    foreach p [docap::liberty::groups $c pin] { dict set out [lindex [dict get $p name] 0] $p }
    return $out
}
# the constraint groups of a pin: {related type table ...} sorted
proc constraints {p} {
    set out {}
    foreach t [docap::liberty::groups $p timing] {
        set ty [docap::liberty::attr $t timing_type]
        if {![string match *_rising $ty] && ![string match *_falling $ty]} continue
        foreach tab {rise_constraint fall_constraint} {
            if {[llength [docap::liberty::groups $t $tab]]} { lappend out [list [docap::liberty::attr $t related_pin] $ty $tab] }
        }
    }
    return [lsort $out]
}
set kg [dict get $km liberty]

test seq_kit-5.0 {dfbbn_1 and sdlclkp_1 with the new groups read in OpenSTA with no warning} -body {
    docap::sta::check_liberty $slib
} -result {}

test seq_kit-5.1 {sdlclkp_1: precontrol, the clock gate pins and the constraints of GATE and SCE as the kit's} -body {
    set full ${lib}__sdlclkp_1
    set c [docap::liberty::cellblock $slib $full]
    set pins [pinsof $c]
    set kc [docap::liberty::cellblock $kg $full]
    set kpins [pinsof $kc]
    set diff {}
    foreach p {CLK GATE SCE GCLK} {
        foreach a {clock_gate_clock_pin clock_gate_enable_pin clock_gate_test_pin clock_gate_out_pin} {
            set o [docap::liberty::attr [dict get $pins $p] $a ""]; set kv [docap::liberty::attr [dict get $kpins $p] $a ""]
            if {$o ne $kv} { lappend diff "$p $a: ours $o, kit $kv" }
        }
        if {$p in {GATE SCE} && [constraints [dict get $pins $p]] ne [constraints [dict get $kpins $p]]} {
            lappend diff "$p: ours [constraints [dict get $pins $p]], kit [constraints [dict get $kpins $p]]"
        }
    }
    list [docap::liberty::attr $c clock_gating_integrated_cell] [docap::liberty::attr $kc clock_gating_integrated_cell] \
        [constraints [dict get $pins SCE]] $diff
} -result {latch_posedge_precontrol latch_posedge_precontrol {{CLK hold_rising fall_constraint} {CLK hold_rising rise_constraint} {CLK setup_rising fall_constraint} {CLK setup_rising rise_constraint}} {}}

# non_seq tables: "pin related type table" -> rows, ours (written) and the
# kit's at the same index values
proc nonseq {path cell} {
    set pins [pinsof [docap::liberty::cellblock $path $cell]]
    set out [dict create]
    dict for {pn p} $pins {
        foreach t [docap::liberty::groups $p timing] {
            set ty [docap::liberty::attr $t timing_type]
            if {![string match non_seq_* $ty]} continue
            foreach tab {rise_constraint fall_constraint} {
                foreach x [docap::liberty::groups $t $tab] {
                    dict set out [list $pn [docap::liberty::attr $t related_pin] $ty $tab] \
                        [list [docap::liberty::numbers [docap::liberty::attr $x index_1]] [docap::liberty::numbers [docap::liberty::attr $x index_2]] \
                        [lmap r [docap::liberty::attr $x values] {docap::liberty::numbers $r}]]
                }
            }
        }
    }
    return $out
}
set full ${lib}__dfbbn_1
set ours [nonseq $slib $full]
set kits [nonseq $kg $full]

test seq_kit-6.0 {dfbbn_1: non_seq_setup_rising and non_seq_hold_rising of RESET_B to SET_B and of SET_B to RESET_B, as the kit's groups} -body {
    list [lsort [dict keys $ours]] [expr {[lsort [dict keys $ours]] eq [lsort [dict keys $kits]]}]
} -result {{{RESET_B SET_B non_seq_hold_rising rise_constraint} {RESET_B SET_B non_seq_setup_rising rise_constraint} {SET_B RESET_B non_seq_hold_rising rise_constraint} {SET_B RESET_B non_seq_setup_rising rise_constraint}} 1}

# the worst |ours - kit| (ps) over the entries at our index values
proc worstdiff {ours kits} {
    set w 0; set at ""
    dict for {key t} $ours {
        lassign $t i1 i2 rows
        lassign [dict get $kits $key] k1 k2 krows
        foreach a $i1 row $rows {
            foreach b $i2 v $row {
                set kv [lindex $krows [lsearch -real $k1 $a] [lsearch -real $k2 $b]]
                set dv [expr {abs($v - $kv) * 1000.0}]
                if {$dv > $w} { set w $dv; set at "$key at $a/$b: ours [format %.4f $v], kit $kv" }
            }
        }
    }
    return [list $w $at]
}

test seq_kit-6.1 {dfbbn_1 non_seq values within 10 ps of the kit at every point (GAPS seq-nonseq-worst)} -body {
    lassign [worstdiff $ours $kits] w at
    puts "  non_seq worst [format %.1f $w] ps ($at)"
    docap::gaps::judge seq-nonseq-worst [expr {$w <= 10.0}] "[format %.1f $w] ps ($at)"
} -match regexp -result {^(met|listed)$}

# setup and hold of one pin pair exchanged in a characterisation (and in
# the tables read back)
proc swapns {data cell pin} {
    set d [dict get $data $cell inputs $pin]
    set cs [dict get $d constraints]
    set si [lsearch -glob [lmap c $cs {dict get $c timing_type}] non_seq_setup_*]
    set hi [lsearch -glob [lmap c $cs {dict get $c timing_type}] non_seq_hold_*]
    set s [lindex $cs $si]; set h [lindex $cs $hi]
    set st [dict get $s tables]
    dict set s tables [dict get $h tables]; dict set h tables $st
    lset cs $si $s; lset cs $hi $h
    dict set d constraints $cs
    dict set data $cell inputs $pin $d
    return $data
}

test seq_kit-6.2 {planted fault: setup and hold of RESET_B exchanged, the comparison with the kit misses by far more} -body {
    set sw $ours
    foreach ty {setup hold} other {hold setup} {
        dict set sw [list RESET_B SET_B non_seq_${ty}_rising rise_constraint] [dict get $ours [list RESET_B SET_B non_seq_${other}_rising rise_constraint]]
    }
    set w [lindex [worstdiff $sw $kits] 0]
    list [expr {$w > 10.0}] [expr {$w > 2 * [lindex [worstdiff $ours $kits] 0]}]
} -result {1 1}

test seq_kit-6.3 {the written non_seq values of both pins are confirmed by fresh runs at +5 ps (pass) and -5 ps (fail), each table with its own stimulus} -body {
    set pr [docap::seq::char::nonseqprobe $km [dict create $full [dict get $sdata $full]] 5e-12]
    list [llength $pr] [lmap p $pr {expr {[dict get $p pass] && [dict get $p fail] ? [continue] : $p}}]
} -result {8 {}}

test seq_kit-6.4 {planted fault: setup and hold of RESET_B exchanged, caught by fresh runs} -body {
    set pr [docap::seq::char::nonseqprobe $km [dict create $full [dict get [swapns $sdata $full RESET_B] $full]] 5e-12]
    expr {[llength [lmap p $pr {expr {[dict get $p pass] && [dict get $p fail] ? [continue] : $p}}]] > 0}
} -result 1

# the clear/preset groups of an output: {related type sense tables}
proc asyncgroups {path cell o} {
    set out {}
    foreach t [docap::liberty::groups [dict get [pinsof [docap::liberty::cellblock $path $cell]] $o] timing] {
        set ty [docap::liberty::attr $t timing_type ""]
        if {$ty ni {clear preset}} continue
        lappend out [list [docap::liberty::attr $t related_pin] $ty [docap::liberty::attr $t timing_sense] [lsort [lmap g [dict get $t groups] {dict get $g type}]]]
    }
    return [lsort $out]
}

test seq_kit-7.0 {dfbbn_1: the secondary clear/preset tables (SET_B released while RESET_B holds) in the groups the kit has them} -body {
    set diff {}
    foreach o {Q Q_N} {
        if {[asyncgroups $slib $full $o] ne [asyncgroups $kg $full $o]} { lappend diff "$o: ours [asyncgroups $slib $full $o], kit [asyncgroups $kg $full $o]" }
    }
    list [asyncgroups $slib $full Q] $diff
} -result {{{RESET_B clear positive_unate {cell_fall fall_transition}} {SET_B preset negative_unate {cell_fall cell_rise fall_transition rise_transition}}} {}}

test seq_kit-7.1 {the secondary SET_B->Q fall against an independent run: the reference delay of RESET_B's non_seq_hold bisection (its own deck) at SET_B 0.01 ns, within 1 %; the primary edge in its place misses} -body {
    set f [docap::seq::char::Prepare $km $full]
    lassign [docap::seq::char::NonSeqPins $f] x y
    set o1 Q
    set cload [lindex [dict get [docap::kit::grid $km $full Q CLK_N] loads] 0]
    set pt [docap::seq::char::NonSeqPoint $km $f hold $x $y 0.01 0.01]
    dict set pt id v1; dict set pt kind bisect; dict set pt out Q; dict set pt load $cload; dict set pt pct [dict get $f pct]
    set ref [lindex [dict get [docap::seq::deck::run $km [dict create $full [list $pt]] "secondary check"] $full v1] 2]
    set t [lsearch -inline -index 1 [lmap tm [dict get $sdata $full outputs Q timings] {list $tm [dict get $tm related_pin]}] SET_B]
    set tm [lindex $t 0]
    set ours [lindex [dict get $tm tables cell_fall] 0 0]
    set err [expr {abs($ours * $ts - $ref) / $ref}]
    puts "  secondary SET_B->Q cell_fall at 0.01 ns: table [format %.5g [expr {$ours * $ts}]] s, bisection reference [format %.5g $ref] s ([format %.3f [expr {100 * $err}]] %)"
    # planted fault: the primary edge (SET_B falling, Q rising) in its place
    set wrong [lindex [dict get $tm tables cell_rise] 0 0]
    list [dict get $tm index_1] [expr {[lindex [dict get $tm index_2] 0] == $cload}] [expr {$err <= 0.01 ? "ok" : "[format %.2f [expr {100 * $err}]] %"}] \
        [expr {abs($wrong * $ts - $ref) / $ref > 0.01}]
} -result {{0.01 0.122474} 1 ok 1}

cleanupTests
