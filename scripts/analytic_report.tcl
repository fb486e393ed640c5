# analytic_report.tcl --
#
#	The closed forms against SPICE and against the kit: the paper's worked
#	example, the fitted n of the idsat form, pin capacitance and delay side
#	by side, and histograms of each analytic view against our spice view
#	and against the kit's tables (reported, not gated). Needs the views
#	written by ./run main (out/lib).
#
#	tclsh scripts/analytic_report.tcl ?-lib out/lib? ?-out out/reports/analytic.md?

set here [file dirname [file normalize [info script]]]
lappend auto_path [file join [file dirname $here] lib]
package require docap
set o [docap::util::parseargs analytic_report.tcl {lib out/lib out out/reports/analytic.md hist out/reports/hist_analytic} $argv]
set k [docap::kit]
set F {format %.4g}
set md "# The closed forms against SPICE\n\n"
append md "All figures from `tclsh scripts/analytic_report.tcl` after `./run main` (tt, plain netlists unless said).\n\n"
# the paper's worked example
set ex [docap::analytic::paper_example]
set cs [docap::analytic::paper_csum]
append md "## Kurnaz et al., worked example\n\n"
append md "| quantity | ours | paper |\n|---|---:|---:|\n"
append md "| arctanh(1/sqrt 2) | [format %.4f [dict get $ex const]] | 0.8814 |\n"
append md "| tau_PLH, C = 274.223 fF, beta = 737.389 uA/V2, I = 50 uA | [format %.4f [expr {[dict get $ex tplh]*1e9}]] ns | 1.26 ns |\n"
set rc [dict get $ex ro_criteria]
append md "| tau_PLH with r_o = 100 kohm, eq. 15/16 as coded: transistor current with the leak through r_o, beta(v-VT)^2 + v/r_o, reaches I/2 | [format %.4f [expr {[dict get $rc output]*1e9}]] ns | 1.4 ns |\n"
append md "| the same, square-law current beta(v-VT)^2 at half its final value | [format %.4f [expr {[dict get $rc sqlaw_final]*1e9}]] ns | 1.4 ns |\n"
append md "| the same, square-law current beta(v-VT)^2 at I/2 | [format %.4f [expr {[dict get $rc sqlaw_I]*1e9}]] ns | 1.4 ns |\n"
append md "| C of eq. 17: 3x64.22 + 14.11 + 7x9.6 fF | [format %.3f [expr {[dict get $cs sum]*1e15}]] fF | [format %.3f [expr {[dict get $cs stated]*1e15}]] fF (stated) |\n\n"
append md "The printed components sum to [format %.3f [expr {[dict get $cs sum]*1e15}]] fF, [format %.3f [expr {[dict get $cs gap]*1e15}]] fF short of the stated total. "
append md "The r_o rows solve eq. 13 (C dv/dt = I - beta(v-VT)^2 - v/r_o, v(0) = VT) in real form; they differ only in what \"half\" means. Eq. 15/16 as printed and coded counts the leak through r_o as output current and gives [format %.3f [expr {[dict get $rc output]*1e9}]] ns; the paper's 1.4 ns lies between the two square-law-current criteria ([format %.3f [expr {[dict get $rc sqlaw_final]*1e9}]] and [format %.3f [expr {[dict get $rc sqlaw_I]*1e9}]] ns) and matches none of the three. Each closed form agrees with an RK4 solution of eq. 13 to 1e-3 (`tests/analytic.test`, analytic-1.4 and 1.5).\n\n"
# fitted n
lassign [docap::analytic::fitted_n $k] n rms rel
append md "## idsat: n fitted to our own runs\n\ntpd = CL*Vdd/n*(1/Idsatn + 1/Idsatp), least squares over our transient delays of inv_1 at every grid load: **n = [format %.3f $n]** (rms residual [format %.2f [expr {$rms*1e12}]] ps, relative rms [format %.1f [expr {100*$rel}]] %); the paper's n = 3.7 is only compared.\n\n"
# side by side
append md "## Side by side\n\n```\n"
set r [docap::pincap mux2i_1 S -edge rise -method {spice overlap junction} -print 0]
append md [format "%-10s %12s %12s %12s\n" "mux2i_1 S" held switching miller]
dict for {m d} $r {
    append md [format "%-10s %12s %12s %12s\n" $m {*}[lmap x [dict values [dict get $d rise]] {expr {$x eq "" ? "-" : [format %.5f $x]}}]]
}
append md "(pF, rise, slew 0.1225 ns)\n\n"
set r [docap::delay fa_1 CIN COUT -method {spice sqlaw idsat} -print 0]
append md [format "%-10s %10s %10s %10s %10s\n" "fa_1 CIN->COUT" cell_rise cell_fall rise_tr fall_tr]
dict for {m d} $r {
    dict for {key v} $d {
        append md [format "%-10s %10s %10s %10s %10s\n" $m {*}[lmap t {cell_rise cell_fall rise_transition fall_transition} {expr {[dict exists $v $t] ? [format %.4f [dict get $v $t]] : "-"}}]]
    }
}
append md "(ns, slew 0.1225 ns, load 8.85 fF)\n```\n\n"
# the junction method: what it adds on this library, and the other reading
append md "## junction against overlap\n\n"
set mission {a2bb2o_1 mux2i_1 fa_1 ebufn_2 nor3_4 xnor2_1 clkinv_8 o311ai_2}
set ndiff 0; set npins 0; set drows {}
foreach c $mission {
    set full [docap::kit::fullname $k $c]
    foreach p [dict get [docap::netlist::get $k $full] inputs] {
        incr npins
        set j [docap::analytic::pincap $k $full $p junction]
        if {[dict get $j junction] != 0} { incr ndiff }
        if {$c in {mux2i_1 fa_1}} {
            set d [docap::analytic::pincap $k $full $p junction -drains 1]
            lappend drows [format "| %s/%s | %.3f | %.3f |" $c $p [expr {[dict get $j rise switching]*1e15}] [expr {[dict get $d rise switching]*1e15}]]
        }
    }
}
append md "Decision: **junction = overlap + the drain-bulk junctions of diffusions on the pin's own node**, at the operating biases (eq. 19), from the netlist's ad/as/pd/ps (zero on the plain netlists, so only BSIM4's gate-edge sidewall term cjswg*W is left; Magic gives the drawn values). "
append md "On the hd library no input pin touches a diffusion: $ndiff of $npins input pins of the eight mission cells have one, so junction equals overlap there, on both netlists. "
append md "The other reading, the junctions of the diffusion nodes the pin's transistors drive (`-drains 1`), loads those nodes and not the pin; it is available for study, not the default:\n\n"
append md "| pin | junction (fF, switching, rise) | with -drains 1 (fF) |\n|---|---:|---:|\n[join $drows \n]\n\n"
# the planted Miller fault
set r [docap::validate::MillerFault $k [lmap c $mission {docap::kit::fullname $k $c}]]
append md "## Planted fault: the Miller doubling dropped\n\n"
append md "Judged against SPICE, not against the model: on the pin of the eight mission cells where overlap is the largest share of the overlap method's capacitance, [dict get $r arc]. "
append md [format "Caught needs the faulty value beyond %.0f %% of fresh SPICE (the capacitance gate of the spice comparison on the Magic netlist) and beyond the view's own spread: **%s** (|error| %.2f %%; tests/analytic.test analytic-3.6). " \
    [expr {100*[dict get $r tolerance]}] [expr {[dict get $r caught] ? "caught" : "NOT caught, a row of GAPS.md (fault/miller/mission)"}] [expr {100*[dict get $r error]}]]
append md "The fault moves the pin by more than the tolerance, but the unfaulted view already sits above SPICE, so the faulty value lands on the other side of it, within the tolerance; and the view's error on other pins is larger than the move: by capacitance against SPICE this fault is not separable from the model's own error.\n\n"
# histograms against our spice view and against the kit
set spice [file join [dict get $o lib] [docap::liberty::libname $k spice].lib]
set views {}
foreach v {overlap junction sqlaw idsat} { lappend views [file join [dict get $o lib] [docap::liberty::libname $k $v].lib] }
append md "## Each analytic view against our spice view\n\n"
set r [docap::compare::run $spice $views [dict get $o hist] -gate {}]
append md "| view | cap median | delay median | slew median | histograms |\n|---|---:|---:|---:|---|\n"
dict for {name s} [dict get $r libs] {
    set c [dict get $s classes]
    append md "| $name | [format %.1f%% [expr {100*[dict get $c cap median]}]] | [format %.1f%% [expr {100*[dict get $c delay median]}]] | [format %.1f%% [expr {100*[dict get $c slew median]}]] | [join [lmap p [dict values [dict get $s pngs]] {file tail $p}] {, }] |\n"
}
append md "\nThe overlap and junction views keep the spice view's timing tables (their delay error is 0 by construction); sqlaw and idsat keep the spice view's three-state tables. Neither delay form depends on the input slew (both are step-input models). Both count the fingers in parallel with each device of the conducting path (clkinv_8 has 8 per side); the square-law equivalent circuit played back in ngspice against the cell is in reports/playback.md.\n\n"
append md "Committed histograms of delay against our spice view: \[sqlaw\](hist/[docap::liberty::libname $k sqlaw]_delay.png), \[idsat\](hist/[docap::liberty::libname $k idsat]_delay.png) (the spike at 0 is the three-state tables both keep; the others are written to the folder given by -hist).\n\n"
append md "## Each analytic view against the kit\n\n"
set r [docap::compare::run [dict get $k liberty] $views [dict get $o hist]_kit -gate {}]
append md "| view | cap median | delay median | slew median |\n|---|---:|---:|---:|\n"
dict for {name s} [dict get $r libs] {
    set c [dict get $s classes]
    append md "| $name | [format %.1f%% [expr {100*[dict get $c cap median]}]] | [format %.1f%% [expr {100*[dict get $c delay median]}]] | [format %.1f%% [expr {100*[dict get $c slew median]}]] |\n"
}
append md "\nReproduce: `./run main && tclsh scripts/analytic_report.tcl`.\n"
docap::util::write_atomic [dict get $o out] $md
puts $md
