# power.tcl --
#
#	The power report (issue 14): characterise the mission cells on both
#	netlists, write the spice view with its power view, read it with
#	OpenSTA and OpenROAD, compare internal power and leakage with the
#	kit, study the energy window and the leakage tolerances, check the
#	limits, and check the five-cell path's power against ngspice.
#
#	tclsh scripts/power.tcl ?-out DIR? ?-report FILE? ?-cells {...}?
#	?-netlists {spice magic}? ?-freq HZ? ?-gate 1?

set here [file dirname [file normalize [info script]]]
lappend auto_path [file join [file dirname $here] lib]
package require docap

set o [docap::util::parseargs power.tcl {
    out out/power report reports/power.md
    cells {a2bb2o_1 mux2i_1 fa_1 ebufn_2 nor3_4 xnor2_1 clkinv_8 o311ai_2 nand2_1 buf_1}
    netlists {spice magic} freq 100e6 window {nand2_1 ebufn_2 fa_1 o311ai_2} gate 1} $argv]
set out [dict get $o out]
file mkdir $out
set t0 [clock seconds]
set F docap::util::fmt
proc pct {x} { format %.2f%% [expr {100.0 * $x}] }

set libs [dict create]
set data [dict create]
foreach nl [dict get $o netlists] {
    set k [docap::kit -pdk sky130A -lib sky130_fd_sc_hd -corner tt -netlist $nl]
    docap::cells [dict get $o cells]
    dict set data $nl [docap::characterise]
    set p [docap::write_liberty -view spice -out [file join $out lib]]
    docap::sta::check_liberty $p
    dict set libs $nl $p
}
set kit [docap::kit -pdk sky130A -lib sky130_fd_sc_hd -corner tt -netlist spice]
set ref [dict get $kit liberty]

# compare with the kit; gates on the median |err| of output internal
# power: 25 % plain, 10 % Magic (GAPS ids power/internal/<netlist>)
set bounds [dict create spice 0.25 magic 0.10]
set cmp [docap::compare::power::run $ref $libs [file join $out hist] \
    -gate [dict filter $bounds key {*}[dict keys $libs]] -gaps power/internal]

# the kit's convention for cell_leakage_power: the mean over its states
set conv {}
foreach c [dict get $o cells] {
    set g [docap::compare::RefCell $ref [docap::kit::fullname $kit $c]]
    set vs [lmap x [docap::liberty::groups $g leakage_power] {docap::liberty::attr $x value}]
    set mean [expr {[tcl::mathop::+ {*}$vs] / [llength $vs]}]
    set cl [docap::liberty::attr $g cell_leakage_power]
    lappend conv [list $c [llength $vs] $mean $cl [expr {($mean - $cl) / $cl}]]
}

# the energy window against a long one (plain netlists)
set ws [docap::power::window::study $kit [lmap c [dict get $o window] {docap::kit::fullname $kit $c}]]

# the window's figures, judged against GAPS.md like the tests' (2 % of
# the event's energy): combinational arcs and input pins, three-state arcs
set wv [dict create]
foreach {id key} {power/window/mission worst_out power/window-three-state/mission worst_z} {
    lassign [dict get $ws $key] where e
    set ok [expr {abs($e) <= 0.02}]
    if {$key eq "worst_out"} { set ok [expr {$ok && abs([lindex [dict get $ws worst_in] 1]) <= 0.02}] }
    dict set wv $key [docap::gaps::judge $id $ok "[pct $e] at $where; inputs [pct [lindex [dict get $ws worst_in] 1]] at [lindex [dict get $ws worst_in] 0]"]
}

# leakage tolerances: the deck's against tighter ones
set saved $docap::power::leakage::options
set docap::power::leakage::options "gmin=1e-17 abstol=1e-18 reltol=1e-6"
set tight [docap::power::leakage::states $kit [lmap c [dict get $o cells] {docap::kit::fullname $kit $c}]]
set docap::power::leakage::options $saved
set lworst {"" 0.0}
dict for {cell d} [dict get $data spice] {
    foreach a [dict get $d leakage] b [dict get $tight $cell] {
        set e [expr {([dict get $a value] - [dict get $b value]) / [dict get $b value]}]
        if {abs($e) > abs([lindex $lworst 1])} { set lworst [list "$cell [docap::liberty::when [dict get $a side]]" $e] }
    }
}

# OpenSTA: report_power and the limit checks on path5s; OpenROAD reads
set splib [dict get $libs spice]
set pp [docap::power::path::check -liberty $splib -freq [dict get $o freq]]
set chk [docap::deck::fill_file sta_read.tcl [dict create LIB [file normalize $splib]]]
append chk "\nread_verilog [file join $docap::home tests cases path5s.v]\nlink_design path5s\nset_load 0.2 \[get_ports z\]\nset_input_transition 2.0 \[all_inputs\]\nreport_check_types -max_slew -max_capacitance -violators\n"
set chkout [docap::sta::run_sta $chk $splib]
set ortcl [file join $out openroad_read.tcl]
docap::util::write_atomic $ortcl "read_liberty [file normalize $splib]\nputs DOCAP-OPENROAD-OK\n"
set orout ""
if {[auto_execok openroad] ne ""} {
    catch {exec openroad -no_init -exit $ortcl 2>@1} orout
}

# the report
set L {}
lappend L "# Power and limits (issue 14)" "" \
    "Reproduce: `tclsh scripts/power.tcl` ([expr {[clock seconds] - $t0}] s on this run; DOCAP_JOBS=[docap::ngspice::maxjobs]). Every number below is from our own ngspice runs; the kit's Liberty is the reference only." "" \
    "## Convention" "" \
    "- **Output internal_power** (rise_power/fall_power per related pin; per side vector under `when` where a pin pair has several, with the plain group their mean, since OpenSTA weighs the groups of one related pin alike): the energy drawn from the supplies at Vdd (VPWR and the n-well VPB) over the whole delay run, minus 1/2 C_load Vdd^2, the switching energy OpenSTA adds for the output net. A falling output takes almost nothing from the supply, so fall_power is about -1/2 C Vdd^2 at large loads, as in the kit. Three-state points: the supply's energy into the 100 kohm pull (Vdd x its charge while the output is driven high) is taken out too." \
    "- **Window**: a delay point with a driven output edge runs until its output is within [docap::power::settlepct] % of its rail and its input ramp is over (the delay points stopped at 95 % before); a three-state point stops as before (95 % of the swing, a 30 % move for disable) but not before [$F [expr {$docap::measure::zsettle * 1e9}]] ns past its ramp; a held input's charge point runs 0.3 ns past its ramp. Error against a long window (no early stop, 4 x the end time), [llength [dict get $ws out]] output entries of [join [dict get $o window] {, }] at slews/loads 0, 3, 6 of the grid, relative to the event's energy as OpenSTA books it (|internal| + 1/2 C Vdd^2): combinational arcs worst [pct [lindex [dict get $ws worst_out] 1]] ([lindex [dict get $ws worst_out] 0], [$F [expr {[lindex [dict get $ws worst_out] 2] * 1000}] 3] fJ); three-state arcs worst [pct [lindex [dict get $ws worst_z] 1]] ([lindex [dict get $ws worst_z] 0], [$F [expr {[lindex [dict get $ws worst_z] 2] * 1000}] 3] fJ: after a disable the pull moves the floating output for nanoseconds, and its coupling to the cell's nodes still moves charge through the supply); input-pin energies, relative to |long| + 1/2 C_in Vdd^2 (the edge's own switching energy), worst [pct [lindex [dict get $ws worst_in] 1]] ([lindex [dict get $ws worst_in] 0], [$F [expr {[lindex [dict get $ws worst_in] 2] * 1000}] 3] fJ)." \
    "- **Input-pin internal_power**: the supply energy of an input edge for a side vector that moves no output, one group per such vector under `when` (OpenSTA weighs it by that vector's probability, so an edge that moves the output, already in the output's tables, is not counted twice). Nothing subtracted. Pins with no such vector (an inverter's input, a three-state enable) have none." \
    "- **Units**: energy in capacitive_load_unit x voltage_unit^2 = 1 pJ; leakage in leakage_power_unit ([dict get $kit leakage_power_unit])." \
    "- **Leakage**: Vdd x DC current from VPWR and VPB per input state (operating points with gmin 1e-15, abstol 1e-16, reltol 1e-5; against gmin 1e-17, abstol 1e-18, reltol 1e-6 the worst state moves [pct [lindex $lworst 1]], [lindex $lworst 0]); a disabled three-state output held at 0 V and at Vdd in turn, the mean kept. cell_leakage_power is the mean over the states: the kit's own convention (its mean over states against its cell_leakage_power, worst over the mission cells: [pct [tcl::mathfunc::max {*}[lmap c $conv {expr {abs([lindex $c 4])}}]]])." \
    "- **Limits**: max_transition [dict get $kit default_max_transition] (the header's default_max_transition) on every pin; max_capacitance the load where our worst output transition over the output's arcs, vectors and slews reaches it (linear in load between grid loads), confirmed by a fresh run." ""
lappend L "## Against the kit" "" "| netlist | output internal power median abs error | p90 | entries | input-pin power median | entries | output, the related input's held energy moved out (the kit's convention; not gated) | leakage ratio ours/kit per state: median (min–max) | gate (median, each) | verdict |" "|---|---:|---:|---:|---:|---:|---:|---|---|---|"
dict for {nl r} $cmp {
    set lk [dict get $r leak]
    set vd [lmap cl {out in} {expr {[dict get $r ${cl}_met] ? "met" : "not met (GAPS.md)"}}]
    lappend L "| $nl | [pct [dict get $r out median]] | [pct [dict get $r out p90]] | [dict get $r out count] | [pct [dict get $r in median]] | [dict get $r in count] | [pct [dict get $r moved median]] ([dict get $r moved count]) | [$F [dict get $lk median] 3] ([$F [dict get $lk min] 3]–[$F [dict get $lk max] 3]) | [pct [dict get $r gate]] | output [lindex $vd 0], input [lindex $vd 1] |"
}
lappend L "" "Leakage per cell (cell_leakage_power, ours/kit):" "" "| cell | [join [dict keys $cmp] { | }] |" "|---|[string repeat ---:| [dict size $cmp]]"
foreach c [dict get $o cells] {
    set full [docap::kit::fullname $kit $c]
    lappend L "| $c | [join [lmap nl [dict keys $cmp] {$F [dict get $cmp $nl ratios $full] 3}] { | }] |"
}
foreach nl [dict keys $cmp] {
    set png [dict get $cmp $nl png]
    if {$png ne ""} {
        # the committed copy beside the report
        set dst [file join [file dirname [dict get $o report]] power_internal_$nl.png]
        file copy -force $png $dst
        lappend L "" "Signed error of output internal power against the kit ($nl netlists, clamped to +-100 %):" "" "!\[$nl\]([file tail $dst])"
    }
}
lappend L "" "## max_capacitance" "" "| cell/pin | ours (pF) | kit (pF) | from | fresh run's transition at it (ns) | error |" "|---|---:|---:|---|---:|---:|"
dict for {cell d} [dict get $data spice] {
    dict for {op od} [dict get $d outputs] {
        if {![dict exists $od maxcap]} continue
        set m [dict get $od maxcap]
        set kp [docap::compare::RefCell $ref $cell]
        set kmc ""
        foreach q [docap::liberty::groups $kp pin] { if {[lindex [dict get $q name] 0] eq $op} { set kmc [docap::liberty::attr $q max_capacitance ""] } }
        set t [lindex [dict get $od timings] [dict get $m ti]]
        if {[dict get $m reached]} {
            lappend L "| [regsub {^sky130_fd_sc_hd__} $cell {}]/$op | [$F [dict get $m load] 4] | [$F $kmc 4] | [dict get $t related_pin] [dict get $m table] at slew [$F [dict get $m slew] 4] ns | [$F [dict get $m measured] 4] | [pct [dict get $m err]] |"
        } else {
            lappend L "| [regsub {^sky130_fd_sc_hd__} $cell {}]/$op | [$F [dict get $m load] 4] | [$F $kmc 4] | the grid's last load: our worst transition there stays below the limit | [$F [dict get $m measured] 4] (worst arc at that load) | n/a |"
        }
    }
}
lappend L "" "## The five-cell path: report_power against ngspice" "" \
    "`tests/cases/path5s.v`, input a toggling at [$F [expr {[dict get $o freq] / 1e6}]] MHz (a square wave of the kit's driver ramps, 0.05 ns slew; OpenSTA: set_power_activity -density [dict get $pp density] per ns, duty 0.5), side inputs held at the path's sensitising levels ([join [lmap {p v} [dict get $pp sides] {string cat $p=$v}] {, }]; OpenSTA: set_power_activity -density 0 -duty at the level, as its power analysis does not read case analysis), z loaded with 5 fF; ngspice: each instance on its own VPWR/VPB sources, energy over periods 2..3 over their time (period energies [join [lmap x [dict get $pp periods] {$F [expr {$x * 1e15}] 5}] { and }] fJ); static: operating points with a held at 0 and at 1 against OpenSTA with every input held." "" \
    "| component | instance | OpenSTA (W) | ngspice (W) | error |" "|---|---|---:|---:|---:|"
foreach key {dynamic static0 static1} label {"total at f" "leakage, a=0" "leakage, a=1"} {
    dict for {n x} [dict get $pp $key] {
        lappend L "| $label | $n | [$F [dict get $x sta] 4] | [$F [dict get $x spice] 4] | [pct [dict get $x err]] |"
    }
}
set pmet [expr {[dict get $pp worst] <= 0.10}]
set pverdict [docap::gaps::judge power/path $pmet "worst error on the totals [pct [dict get $pp worst]]"]
lappend L "" "Worst error on the totals: **[pct [dict get $pp worst]]** (bound 10 %: [expr {$pmet ? "met" : "not met, GAPS.md"}])." ""
set dyn [dict get $pp dynamic]
set sum [dict create internal 0 switching 0 leakage 0]
dict for {n x} $dyn { if {$n ne "total"} { foreach c {internal switching leakage} { dict set sum $c [expr {[dict get $sum $c] + [dict get $x $c]}] } } }
lappend L "OpenSTA's parts at f: internal [$F [dict get $sum internal] 4] W, switching [$F [dict get $sum switching] 4] W, leakage [$F [dict get $sum leakage] 4] W (non-zero internal and leakage power)." ""
lappend L "## Readers" "" "- OpenSTA reads the spice view of both netlists with no warning (docap::sta::check_liberty)." \
    "- `report_check_types -max_slew -max_capacitance -violators` on path5s with 0.2 pF on z and 2 ns input transitions (beyond the limits) reports:" "" "```" {*}[lmap l [split [string trim [regsub {^.*DOCAP-STA-READ-OK\s*} $chkout {}]] \n] {string trimright $l}] "```" "" \
    "- OpenROAD (`openroad -no_init -exit`, read_liberty): [expr {[string first DOCAP-OPENROAD-OK $orout] >= 0 && ![regexp -nocase {warning|error} $orout] ? "read with no warning" : "[string range $orout 0 300]"}]."
docap::util::write_atomic [dict get $o report] "[join $L \n]\n"
puts "power: [dict get $o report] in [expr {[clock seconds] - $t0}] s"
set fail {}
# (an unlisted miss is already an error of docap::gaps::judge)
if {[llength $fail] && [dict get $o gate]} { puts stderr [join $fail \n]; exit 1 }
