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
append md "| tau_PLH with r_o = 100 kohm (eqs. 13-16) | [format %.4f [expr {[dict get $ex tplh_ro]*1e9}]] ns | 1.4 ns |\n"
append md "| C of eq. 17: 3x64.22 + 14.11 + 7x9.6 fF | [format %.3f [expr {[dict get $cs sum]*1e15}]] fF | [format %.3f [expr {[dict get $cs stated]*1e15}]] fF (stated) |\n\n"
append md "The printed components sum to [format %.3f [expr {[dict get $cs sum]*1e15}]] fF, [format %.3f [expr {[dict get $cs gap]*1e15}]] fF short of the stated total. "
append md "Our r_o result solves eq. 13 in real form with the condition of eq. 16 (capacitor current I/2); the printed eq. 15 (ArcTan of imaginary arguments) does not reproduce 1.4 ns under either reading we tried; we report, not gate, the difference.\n\n"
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
append md "\nThe overlap and junction views keep the spice view's timing tables (their delay error is 0 by construction); sqlaw and idsat keep the spice view's three-state tables. Neither delay form depends on the input slew (both are step-input models).\n\n"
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
