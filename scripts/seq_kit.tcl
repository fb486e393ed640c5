# seq_kit.tcl -- what the kit's Liberty has and docap used to drop (issue
# 24, items 4 and 5), on the full grids: the tie cell, the isolation
# cells, the clock gate's test pin, and the cells with both a clear and a
# preset (their non_seq_setup/non_seq_hold and secondary clear/preset
# tables) against the kit, each non_seq value checked by fresh runs at
# +/- 5 ps; writes reports/seq_kit.md.
#
#   DOCAP_JOBS=2 tclsh scripts/seq_kit.tcl ?-netlist magic? ?-out out/seq_kit?
#       ?-report reports/seq_kit.md? ?-both {dfbbn_1 dfbbp_1 sdfbbn_1}?
#
# dfbbn_1, sdlclkp_1, lpflow_inputisolatch_1, lpflow_inputiso0p_1 and
# conb_1 are characterised whole and written; the other cells of -both
# have only their non_seq and secondary points run (the rest of their
# tables is scripts/sequential.tcl's).

set repo [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $repo lib]
package require docap

set o [docap::util::parseargs seq_kit.tcl [dict create netlist magic out out/seq_kit \
    report reports/seq_kit.md both {dfbbn_1 dfbbp_1 sdfbbn_1} \
    cells {dfbbn_1 sdlclkp_1 lpflow_inputisolatch_1 lpflow_inputiso0p_1 conb_1 nand2_1 buf_1 inv_1}] $argv]
set t0 [clock milliseconds]
set k [docap::kit -pdk sky130A -lib sky130_fd_sc_hd -corner tt -netlist [dict get $o netlist]]
set ts [dict get $k time_scale]
set kg [dict get $k liberty]
set lname [dict get $k lib]
docap::cells [dict get $o cells]
set lib [docap::write_liberty -view spice -out [dict get $o out]]
set data [docap::characterise]
docap::sta::check_liberty $lib
set L {}
proc line {args} { lappend ::L {*}$args }
proc short {c} { return [regsub {^.*__} $c {}] }

line "# What the kit's Liberty has and docap dropped (issue 24, items 4 and 5)" "" \
    "Every number is from docap's own ngspice runs (tt, [dict get $k netlist] netlists); the kit's Liberty" \
    "is read for its grids, thresholds, driver waveform and constraint criterion, and as the reference" \
    "of the comparison. The written Liberty ([file tail $lib], cells [join [dict get $o cells] {, }])" \
    "reads in OpenSTA with no warning." "" \
    "Reproduce: `DOCAP_JOBS=2 tclsh scripts/seq_kit.tcl -netlist [dict get $k netlist]`; CI: `tests/seq_kit.test`" \
    "(the same checks on two related slews and one constrained slew of each table)." ""

# --- the tie cell
set r [docap::sta::constants $lib]
line "## Tie cell (conb_1)" "" \
    "docap::cells, docap::characterise, write_liberty and write_liberty -corners take conb_1 as the" \
    "whole-library run does (docap::library::constcell: outputs tied to the rails through resistors," \
    "levels from a DC run with the output pulled weakly both ways): HI function \"[dict get $data ${lname}__conb_1 outputs HI function]\", LO \"[dict get $data ${lname}__conb_1 outputs LO function]\"." \
    "OpenSTA on tests/cases/tie2.v reads them as constants: logic values u1/B u2/B u2/Y = [dict get $r logic]," \
    "a path a -> y1 [expr {[dict get $r y1] ? "found" : "missing"}], to y2 [expr {[dict get $r y2] ? "found" : "none (held by LO = 0)"}]; disabled edges:" ""
foreach l [dict get $r disabled] { if {$l ne ""} { line "    $l" } }
line ""

# --- isolation
line "## Isolation cells" "" \
    "The enable is the port named SLEEP (active high) or SLEEP_B (active low) on the netlist's" \
    ".subckt line, confirmed by our truth table (its active level forces every output to one" \
    "constant, its other level lets the data through) or, for the latch, by its function (closed" \
    "while SLEEP_B is low). lpflow_inputiso0p_1's devices are and2b_1's, so only the port name tells" \
    "them apart (docap::isolation)." "" "| cell | enable (active) | data | kit's enable / data |" "|---|---|---|---|"
foreach c {lpflow_inputiso0p_1 lpflow_inputiso0n_1 lpflow_inputiso1p_1 lpflow_inputiso1n_1 lpflow_isobufsrc_1
           lpflow_isobufsrc_2 lpflow_isobufsrc_4 lpflow_isobufsrc_8 lpflow_isobufsrc_16 lpflow_inputisolatch_1 and2b_1} {
    set full [docap::kit::fullname $k $c]
    set f ""
    if {[docap::seq::is $k $full]} { set f [docap::seq::function $k $full] }
    set iso [docap::isolation::of $k $full $f]
    set kc [docap::liberty::cellblock $kg $full]
    set ke {}; set kd {}
    foreach p [docap::liberty::groups $kc pin] {
        if {[docap::liberty::attr $p isolation_cell_enable_pin ""] eq "true"} { lappend ke [lindex [dict get $p name] 0] }
        if {[docap::liberty::attr $p isolation_cell_data_pin ""] eq "true"} { lappend kd [lindex [dict get $p name] 0] }
    }
    if {$iso eq ""} {
        line "| $c | - | - | [expr {$ke eq "" ? "- / -" : "$ke / $kd"}] |"
    } else {
        line "| $c | [dict get $iso enable] ([dict get $iso active]) | [dict get $iso data] | $ke / $kd |"
    }
}
# Yosys: ours against the kit's Liberty of the same cells
set kitsub [file join [dict get $o out] kit_subset.lib]
set t [docap::liberty::readtext $kg]
set body {}
foreach c [dict get $o cells] {
    set i [string first "    cell (\"[docap::kit::fullname $k $c]\")" $t]
    append body "\n[string range $t $i [docap::liberty::closebrace $t [string first "\{" $t $i]]]"
}
docap::util::write_atomic $kitsub "[string range $t 0 [expr {[string first "\n    cell (" $t] - 1}]]$body\n\}\n"
set maps {}
foreach p [list $lib $kitsub] {
    docap::sta::yosys_map $p [file join $repo tests cases andb.v] andb
    set f [open [file join $repo out yosys [file rootname [file tail $p]]_andb.v]]; set v [read $f]; close $f
    lappend maps [lsort [regexp -all -inline {sky130_fd_sc_hd__\w+} $v]]
}
line "" "Yosys (abc -liberty) on tests/cases/andb.v (y = a & !b, z = a & b) with our Liberty maps to" \
    "[join [lindex $maps 0] {, }]; with the kit's own Liberty of the same cells to [join [lindex $maps 1] {, }]." \
    "ABC does not read is_isolation_cell: under both files it takes lpflow_inputiso0p_1 for a & !b. A" \
    "flow keeps isolation cells out of synthesis with `abc -dont_use` (or its dont_use list), as with" \
    "the kit's Liberty." ""

# --- the clock gate
set cg ${lname}__sdlclkp_1
set c [docap::liberty::cellblock $lib $cg]
line "## Clock gate with a test pin (sdlclkp_1)" "" \
    "The walk gives data_in [dict get $data $cg seq data_in]: both pins enter the latch (precontrol). Which is the" \
    "test pin the function cannot say; the netlist's port name can (SCE, the kit's scan enable)." \
    "Written: clock_gating_integrated_cell \"[docap::liberty::attr $c clock_gating_integrated_cell]\" (kit: \"[docap::liberty::attr [docap::liberty::cellblock $kg $cg] clock_gating_integrated_cell]\")." "" \
    "| pin | constraint | table | ours (ns) | kit (ns) | worst abs diff (ps) |" "|---|---|---|---|---|---|"
proc kittable {kg cell pin rel type tab} {
    foreach p [docap::liberty::groups [docap::liberty::cellblock $kg $cell] pin] {
        if {[lindex [dict get $p name] 0] ne $pin} continue
        foreach t [docap::liberty::groups $p timing] {
            if {[docap::liberty::attr $t related_pin ""] ne $rel || [docap::liberty::attr $t timing_type ""] ne $type} continue
            foreach g [docap::liberty::groups $t $tab] {
                return [list [docap::liberty::numbers [docap::liberty::attr $g index_1]] [docap::liberty::numbers [docap::liberty::attr $g index_2]] \
                    [lmap r [docap::liberty::attr $g values] {docap::liberty::numbers $r}]]
            }
        }
    }
    return {}
}
# the entries of ours against the kit's at the same index values: {diffs(ps) ...}
proc diffs {ours kit} {
    lassign $ours i1 i2 rows
    lassign $kit k1 k2 krows
    set out {}
    foreach a $i1 row $rows {
        foreach b $i2 v $row {
            set ka [lsearch -real $k1 $a]; set kb [lsearch -real $k2 $b]
            if {$ka < 0 || $kb < 0} continue
            lappend out [expr {($v - [lindex $krows $ka $kb]) * 1000.0}]
        }
    }
    return $out
}
proc maxabs {l} { set m 0; foreach x $l { set m [expr {max($m, abs($x))}] }; return $m }
foreach p {GATE SCE} {
    foreach cn [dict get $data $cg inputs $p constraints] {
        dict for {tab rows} [dict get $cn tables] {
            set ours [list [dict get $cn index_1] [dict get $cn index_2] $rows]
            set kt [kittable $kg $cg $p [dict get $cn related_pin] [dict get $cn timing_type] $tab]
            line "| $p | [dict get $cn timing_type] | $tab | [join [lmap r $rows {join [lmap v $r {format %.4f $v}] " "}] "; "] | [join [lmap r [lindex $kt 2] {join [lmap v $r {format %.4f $v}] " "}] "; "] | [format %.1f [maxabs [diffs $ours $kt]]] |"
        }
    }
}
line ""

# --- cells with both a clear and a preset
set bothcells [lmap c [dict get $o both] {docap::kit::fullname $k $c}]
set extra [lmap c $bothcells {expr {[dict exists $data $c] ? [continue] : $c}}]
if {[llength $extra]} {
    # only their non_seq and secondary points: Points and the pin
    # capacitance runs left out for the run, the assembly is cells'
    rename ::docap::seq::char::Points ::docap::seq::char::Points_all
    proc ::docap::seq::char::Points {kit cell f {only ""}} {
        set cload [lindex [dict get [::docap::kit::grid $kit $cell [lindex [dict get $f outputs] 0] [dict get $f clock]] loads] 0]
        lassign [::docap::seq::char::Secondary $kit $cell $f ""] p1 m1
        lassign [::docap::seq::char::NonSeq $kit $cell $f $cload] p2 m2
        return [list [concat $p1 $p2] [concat $m1 $m2]]
    }
    try {
        set data [dict merge $data [docap::seq::char::cells $k $extra]]
    } finally {
        rename ::docap::seq::char::Points {}
        rename ::docap::seq::char::Points_all ::docap::seq::char::Points
    }
}
line "## Cells with a clear and a preset" "" \
    "non_seq_setup (X before Y: the output ends at Y's level) and non_seq_hold (X after Y: X's level)," \
    "bisected to 0.5 ps with docap's criterion (10 % push-out of the output's delay from the first" \
    "release, or a glitch below 10 % of Vdd where the output keeps the both-active level); the clear" \
    "pin's tables simulated, the preset pin's the same events transposed. Probe: a fresh run at the" \
    "written value + 5 ps must pass and at - 5 ps fail, each table with its own stimulus (the preset" \
    "pin's too)." "" \
    "| cell | pin | related | type | ours (ns, rows: related slew 0.01 0.5 1.5) | kit (ns) | ours - kit (ps), worst | probe +-5 ps |" "|---|---|---|---|---|---|---|---|"
set probes [docap::seq::char::nonseqprobe $k [dict filter $data script {c d} {expr {$c in $bothcells}}] 5e-12]
set all {}
foreach c $bothcells {
    dict for {p pd} [dict get $data $c inputs] {
        foreach cn [dict get $pd constraints] {
            if {![string match non_seq_* [dict get $cn timing_type]]} continue
            dict for {tab rows} [dict get $cn tables] {
                set ours [list [dict get $cn index_1] [dict get $cn index_2] $rows]
                set kt [kittable $kg $c $p [dict get $cn related_pin] [dict get $cn timing_type] $tab]
                set d [diffs $ours $kt]
                lappend all {*}$d
                set mine [lmap q $probes {expr {[dict get $q cell] eq $c && [dict get $q pin] eq $p && [dict get $q type] eq [dict get $cn timing_type] ? $q : [continue]}}]
                set bad [llength [lmap q $mine {expr {[dict get $q pass] && [dict get $q fail] ? [continue] : $q}}]]
                line "| [short $c] | $p | [dict get $cn related_pin] | [dict get $cn timing_type] | [join [lmap r $rows {join [lmap v $r {format %.4f $v}] " "}] "; "] | [join [lmap r [lindex $kt 2] {join [lmap v $r {format %.4f $v}] " "}] "; "] | [format %+.1f [lindex [lsort -real -command {apply {{a b} {expr {abs($a) < abs($b) ? -1 : abs($a) > abs($b)}}}} $d] end]] | [expr {[llength $mine] - $bad}]/[llength $mine] right |"
            }
        }
    }
}
set sorted [lsort -real [lmap x $all {expr {abs($x)}}]]
set nall [llength $sorted]
line "" "Over the $nall entries: median |ours - kit| [format %.1f [lindex $sorted [expr {$nall / 2}]]] ps, worst [format %.1f [lindex $sorted end]] ps;" \
    "probes [llength [lmap q $probes {expr {[dict get $q pass] && [dict get $q fail] ? $q : [continue]}}]] of [llength $probes] right." ""
# where the slow constrained slew misses: dfbbn_1's RESET_B against
# SET_B at related slew 0.01 ns, constrained 0.01 and 1.5 ns, each point
# run at a list of skews with what the criterion reads (a diagnostic deck:
# the probe deck of seq_deck.tcl with the values echoed)
proc sweep {k cell how sx xs} {
    set f [docap::seq::char::Prepare $k $cell]
    lassign [docap::seq::char::NonSeqPins $f] x y
    set o1 [lindex [dict get $f outputs] 0]
    set pt [docap::seq::char::NonSeqPoint $k $f $how $x $y 0.01 $sx]
    dict set pt id w1; dict set pt kind probe; dict set pt out $o1; dict set pt pct [dict get $f pct]
    dict set pt load [lindex [dict get [docap::kit::grid $k $cell $o1 [dict get $f clock]] loads] 0]
    dict set pt xs [lmap v $xs {expr {$v * 1e-9}}]
    set crit [dict get $pt crit]
    lassign [docap::seq::deck::deck $k [docap::netlist::get $k $cell] [list $pt] "sweep"] text
    set out {}
    foreach l [split $text \n] {
        lappend out $l
        if {[string match {set dcs_oks = *} $l]} {
            lappend out [expr {$crit eq "delay" ? {set dcs_dbg = "$&dcs_d $&dcs_f"} : {set dcs_dbg = "$&dcs_m"}}]
        }
        if {[regexp {^let dcs_o\d+ = dcs_ok} $l]} { lappend out {echo "DBG $&dcs_x $&dcs_ok $dcs_dbg"} }
        if {[regexp {^let dcs_lim = dcs_d} $l]} { lappend out {echo "DBGREF $&dcs_d"} }
    }
    set r [lindex [docap::ngspice::run [list [join $out \n]] "sweep $how"] 0]
    set rows {}
    regexp -line {DBGREF (\S+)} [dict get $r text] -> ref
    foreach {- xv ok a b} [regexp -all -inline -line {^DBG (\S+) (\S+) (\S+) ?(\S*)} [dict get $r text]] {
        lappend rows [list $xv $ok $a $b]
    }
    return [list $crit [expr {[info exists ref] ? $ref : ""}] $rows]
}
set c1 ${lname}__dfbbn_1
if {$c1 in $bothcells} {
    line "### dfbbn_1 RESET_B against SET_B, skew by skew" "" \
        "SET_B at 0.01 ns; each column a run at that skew (ns) with what the criterion reads." ""
    foreach how {hold setup} {
        foreach sx {0.01 1.5} {
            set xs [expr {$how eq "hold" ? {0.05 0.1 0.13 0.16 0.19 0.22 0.25 0.28 0.3 0.35 0.5} : {-0.3 -0.2 -0.15 -0.12 -0.1 -0.07 -0.05 0 0.1}}]
            lassign [sweep $k $c1 $how $sx $xs] crit ref rows
            set hdr "| non_seq_$how, RESET_B $sx ns | [join [lmap r $rows {format %.2f [expr {[lindex $r 0] * 1e9}]}] { | }] |"
            line $hdr "|[string repeat ---| [expr {[llength $rows] + 1}]]" \
                "| passes | [join [lmap r $rows {expr {round([lindex $r 1]) ? "yes" : "no"}}] { | }] |"
            if {$crit eq "delay"} {
                line "| Q fall delay from SET_B (ps; at the pass end [format %.1f [expr {$ref * 1e12}]]) | [join [lmap r $rows {expr {[lindex $r 2] < -1e29 ? "-" : [format %.1f [expr {[lindex $r 2] * 1e12}]]}}] { | }] |" \
                    "| Q at the end (V) | [join [lmap r $rows {format %.3f [lindex $r 3]}] { | }] |"
            } else {
                line "| lowest Q (V) | [join [lmap r $rows {format %.3f [lindex $r 2]}] { | }] |"
            }
            line ""
        }
    }
}

# secondary tables
line "### Secondary clear/preset tables" "" \
    "An async pin released while the other stays active: the output moves where the other pin alone" \
    "gives another level than both (dfbbn_1: SET_B rising while RESET_B is low, Q falls and Q_N rises)." \
    "Written in the released pin's own group beside its primary edge, on the kit's 7x7 grid." "" \
    "| cell | arc | table | median abs error | worst |" "|---|---|---|---|---|"
foreach c $bothcells {
    foreach out [dict keys [dict get $data $c outputs]] {
        foreach tm [dict get $data $c outputs $out timings] {
            if {[dict get $tm timing_type] ni {clear preset}} continue
            foreach tab [dict keys [dict get $tm tables]] {
                set kt [kittable $kg $c $out [dict get $tm related_pin] [dict get $tm timing_type] $tab]
                # only the secondary edge: the one the pin's release makes
                set rel [dict get $tm related_pin]
                set f [dict get $data $c seq]
                lassign [docap::seq::char::NonSeqPins $f] xc xp
                set y [expr {[lindex $xc 0] eq $rel ? $xc : $xp}]
                set x [expr {[lindex $xc 0] eq $rel ? $xp : $xc}]
                set to [docap::seq::char::OutLevel $f $out [lindex $x 2]]
                if {$to == [docap::seq::char::BothLevel $f $out]} continue
                if {($to ? "rise" : "fall") ne [expr {[string match *rise* $tab] ? "rise" : "fall"}]} continue
                set errs {}
                foreach r [dict get $tm tables $tab] kr [lindex $kt 2] {
                    foreach v $r kv $kr { lappend errs [expr {abs($v - $kv) / $kv * 100.0}] }
                }
                set errs [lsort -real $errs]
                line "| [short $c] | $rel->$out [dict get $tm timing_type] | $tab | [format %.1f [lindex $errs [expr {[llength $errs] / 2}]]] % | [format %.1f [lindex $errs end]] % |"
            }
        }
    }
}
line "" "Wall time [format %.0f [expr {([clock milliseconds] - $t0) / 1000.0}]] s (ngspice pool [docap::ngspice::maxjobs])."
docap::util::write_atomic [dict get $o report] "[join $L \n]\n"
puts "wrote [dict get $o report]"
