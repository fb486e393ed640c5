# sequential.tcl -- the sequential cells of issue 15: characterise them
# (function from a transient walk, clock-to-output and constraint tables
# by our own runs), write one Liberty with the path's combinational cells,
# compare with the kit per arc class, probe the constraints against fresh
# runs, time a register-to-register path in ngspice and OpenSTA, map a
# counter with Yosys, and write reports/sequential.md.
#
#   DOCAP_JOBS=2 tclsh scripts/sequential.tcl ?-netlist magic? ?-cells {...}? ?-out out/seq?
#       ?-report reports/sequential.md? ?-probe 1? ?-reg 1?
#   (-probe 0: no probing of the constraints; -reg 0: no register-to-register
#   run and no Yosys/OpenSTA counter)

set repo [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $repo lib]
package require docap

set o [docap::util::parseargs sequential.tcl [dict create netlist magic \
    cells {dfxtp_1 dfrtp_1 dlxtp_1 dfstp_2 dfbbp_1 dfxbp_1 edfxtp_1 sdfxtp_1 dlxbn_1 dlclkp_1} \
    comb {clkinv_8 xnor2_1 mux2i_1 nor3_4 nand2_1 buf_1} out out/seq report reports/sequential.md \
    probe 1 reg 1] $argv]
set t0 [clock milliseconds]
# the commit whose code this run loads
set commit [string trim [exec git -C $repo rev-parse --short HEAD]]
set k [docap::kit -pdk sky130A -lib sky130_fd_sc_hd -corner tt -netlist [dict get $o netlist]]
set seqc [lmap c [dict get $o cells] {docap::kit::fullname $k $c}]
set all [concat $seqc [lmap c [dict get $o comb] {docap::kit::fullname $k $c}]]
docap::cells $all
set lib [docap::write_liberty -view spice -out [dict get $o out]]
set data [docap::characterise -cells $all]
set ts [dict get $k time_scale]
set L {}
proc line {args} { lappend ::L {*}$args }

# functions
line "# Sequential cells" "" \
    "Every number below is from our own ngspice runs (tt, [dict get $k netlist] netlists, the [dict get $k models] model set); the kit's" \
    "Liberty is read for its grids, thresholds, driver waveform and constraint criterion" \
    "(violation_delay_degrade_pct), and as the reference of the comparison." \
    "" "Command: `DOCAP_JOBS=[docap::ngspice::maxjobs] tclsh scripts/sequential.tcl -netlist [dict get $k netlist]`; commit $commit." \
    "" "## Method" "" \
    "- Function: one transient deck per cell toggles one input per 1.5 ns step, each vector reached by" \
    "  each pin from both output states, outputs sampled at the end of every step (docap::seq::infer)." \
    "- Arcs on the kit's grids: clock-to-output, latch data-to-output and clear/preset on its 7x7" \
    "  grids (related slew x load), constraints on its 3x3 grids (related slew x constrained slew)," \
    "  min_pulse_width over the related slew; non_seq_setup/hold between a clear and a preset" \
    "  (reports/seq_kit.md). A point first loads a known state by the cell's own inputs." \
    "- Time base: every wait of a stimulus is a multiple of the cell's own clock-to-output delay at" \
    "  the corner, every bisection bracket follows from the ramps of the kit's driver waveform, so" \
    "  every point is placed at every corner; a point that cannot be placed is an error naming it" \
    "  (reports/seq_history.md)." \
    "- Histories: each entry is the worst over the histories that matter: every sensitising side" \
    "  vector and a long and a short clock phase before the capturing edge (setup, hold), IQ 0 and 1" \
    "  before the async assert, made in the transient (recovery, removal), the clock at either level" \
    "  at the async edge (clear, preset)." \
    "- Constraint: the smallest skew at which the output still ends right within the kit's" \
    "  violation_delay_degrade_pct ([dict get [dict get $data [lindex $seqc 0]] seq pct] %) of clock-to-output push-out against a run at the" \
    "  pass end of the bracket, or (where the output must hold: removal, a latch's hold) with no" \
    "  glitch above 10 % of Vdd; bisection to 0.5 ps inside one ngspice process, at the smallest" \
    "  load of the output's grid." \
    "- min_pulse_width: the pulse is never narrower than its own two full ramps (the kit's driver" \
    "  waveform); where that pulse passes, it is the value (as the kit's own 0.8333 ns at 0.5 ns)," \
    "  so only the smallest slew's value is a measured limit." \
    "- Power (reports/seq_power.md): plain internal_power on every input (its edges that move no" \
    "  output), the output's increment per related pin on the timing tables' own delay points," \
    "  leakage_power per reachable state (loaded by the inputs, held 1 s in a transient, gmin" \
    "  extrapolated), max_transition and max_capacitance. A clocked design's power under this" \
    "  Liberty against ngspice: reports/design_power.md. The flow's gcd flip-flops at three" \
    "  corners: reports/seq_corners.md." \
    "" "## Function from the transient walk" "" \
    "| cell | kind | clock | next_state / data_in | clear | preset | both | outputs |" "|---|---|---|---|---|---|---|---|"
foreach c $seqc {
    set f [dict get $data $c seq]
    set ck [expr {[dict get $f kind] eq "ff" ? [dict get $f clocked_on] : "enable [dict get $f enable]"}]
    set ns [expr {[dict get $f kind] eq "ff" ? [dict get $f next_state] : [dict get $f data_in]}]
    set ns [string map {| \\|} $ns]
    line "| [regsub {^.*__} $c {}] | [dict get $f kind] | $ck | $ns | [dict get $f clear] | [dict get $f preset] | [dict get $f clear_preset_var1][dict get $f clear_preset_var2] | [join [lmap {p fn} [dict get $f functions] {string cat $p=$fn}] {, }] |"
}

# comparison with the kit
set pairs [docap::seq::compare::pairs [dict get $k liberty] $lib $seqc]
line "" "## Against the kit's tables" "" \
    "Delays and transitions in % of the kit's value; constraints (which cross zero) in ps as well." "" \
    [docap::seq::compare::report $pairs $ts]
set sum [docap::seq::compare::summary $pairs $ts class]
if {[llength $docap::seq::compare::missing]} {
    line "" "Tables of the kit that docap does not make (not compared): [join $docap::seq::compare::missing {; }]."
}

# constraint probes: each written value re-simulated at +-5 ps
if {[dict get $o probe]} {
set pr [docap::seq::char::probe $k [dict filter $data key {*}$seqc] 5e-12]
set bad [lmap p $pr {expr {[dict get $p pass] && [dict get $p fail] ? [continue] : $p}}]
line "" "## Constraint values against fresh runs" "" \
    "Each setup, hold, recovery and removal value simulated again at the value + 5 ps (must pass" \
    "the criterion) and - 5 ps (must fail): [llength $pr] values, [llength $bad] not confirmed." ""
foreach p [lrange $bad 0 9] {
    line "- [regsub {^.*__} [dict get $p cell] {}] [dict get $p pin] [dict get $p type] [dict get $p table] \[[dict get $p i],[dict get $p j]\] = [dict get $p value]: pass at +5 ps [dict get $p pass], fails at -5 ps [dict get $p fail]"
}

}

# register to register
if {[dict get $o reg] && "sky130_fd_sc_hd__dfxtp_1" in $seqc} {
    set rr [docap::seq::reg::reg2reg $k $lib]
    line "" "## Register to register" "" \
        "tests/cases/reg2reg.v (dfxtp_1 -> clkinv_8 -> xnor2_1 -> mux2i_1 -> nor3_4 -> dfxtp_1), clock slew" \
        "$docap::seq::reg::slew ns: the shortest period at which the capturing flop still takes the launched" \
        "value within the kit's 10 % clock-to-Q push-out, by bisection in ngspice, against OpenSTA's" \
        "minimum period (10 ns minus the setup slack) under our Liberty:" "" \
        [format "| ngspice | OpenSTA | error |\n|---:|---:|---:|\n| %.1f ps | %.1f ps | %+.2f %% |" \
            [expr {[dict get $rr spice] / 1e-12}] [expr {[dict get $rr sta] / 1e-12}] [dict get $rr error]]
}

# Yosys and OpenSTA
if {[dict get $o reg]} {
set ct [docap::seq::reg::counter $lib]
line "" "## Yosys and OpenSTA" "" \
    "tests/cases/counter4.v mapped by Yosys (dfflibmap and abc) with [file tail $lib] alone:" \
    "[join [lmap {c n} [dict get $ct cells] {string cat "$n x [regsub {^.*__} $c {}]"}] {, }]; OpenSTA timed it with no warning."
}
docap::sta::check_liberty $lib
line "" "OpenSTA reads [file tail $lib] with no warning."
line "" "Run time: [format %.0f [expr {([clock milliseconds] - $t0) / 1000.0}]] s with DOCAP_JOBS=[docap::ngspice::maxjobs], [docap::ngspice::launches] ngspice runs ([expr {[docap::ngspice::launches] ? "not all from the cache" : "all from the cache"}])."
docap::util::write_atomic [dict get $o report] "[join $L \n]\n"
puts "wrote [dict get $o report]"
foreach {cls s} $sum { puts [format "%-22s n=%3d median %.1f ps (%.2f %%) worst %.1f ps" $cls [dict get $s n] [dict get $s median_ps] [dict get $s median_pct] [dict get $s worst_ps]] }
