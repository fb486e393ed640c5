# bodybias.tcl --
#
#	Ryeo's substrate reverse-bias claim (seeds/001, Table 2) tested on
#	sky130 against ngspice: a VNB sweep (NMOS bulk) and a VPB sweep (PMOS
#	bulk) of clkinv_8, nor3_4 and nand2_1 (A->Y), plain netlists, tt;
#	ngspice delay, the path devices' vth and Idsat, and the idsat form's
#	prediction at each bias (docap::bodybias::sweep). Writes the report
#	and one PNG.
#
#	tclsh scripts/bodybias.tcl ?-out reports/bodybias.md?
#	?-png reports/bodybias.png? ?-extend {-2.4 -3.0}? ?-jobs N?
#
#	-extend: VNB points beyond the stated validity range of the models,
#	run on request (-outside 1) and reported apart, marked; {} for none.

set here [file dirname [file normalize [info script]]]
lappend auto_path [file join [file dirname $here] lib]
package require docap

set o [docap::util::parseargs bodybias.tcl {out reports/bodybias.md png reports/bodybias.png
    extend {-2.4 -3.0} jobs 0} $argv]
set k [docap::kit -pdk sky130A -lib sky130_fd_sc_hd -corner tt -netlist spice -jobs [dict get $o jobs]]
set cells {clkinv_8 nor3_4 nand2_1}
set vnb {0 -0.3 -0.6 -0.9 -1.2 -1.5 -1.8}
set vpb {0.3 0.6 0.9 1.2 1.5 1.8}
set ts [dict get $k time_scale]
# Ryeo, Table 2 and section 3 (0.3 um, Vdd 3.3 V): reverse bias (V) ->
# tpd (ns); 0.8 ns at 0 V from the text. The claim under test, not an
# input of any computation here.
set ryeo {0 0.80 1 0.86 2.5 0.97 3 1.01}
set ryeo3 [expr {1.01 / 0.80}]

set cmd "tclsh scripts/bodybias.tcl"
if {$argv ne ""} { append cmd " $argv" }
set res [dict create]
set ext [dict create]
set zero [dict create]
foreach c $cells {
    set r [docap::bodybias $c A Y -vnb $vnb -vpb $vpb -print 0]
    dict set res $c $r
    if {[llength [dict get $o extend]]} {
        dict set ext $c [docap::bodybias $c A Y -vnb [dict get $o extend] -outside 1 -print 0]
    }
    # bias 0 against the spice view's value at the same point
    set d [docap::delay $c A Y -method spice -slew [dict get $r slew] -load [dict get $r load] -print 0]
    dict set zero $c [lindex [dict values [dict get $d spice]] 0]
}

proc ps {x} { format %.2f [expr {$x * 1e12}] }
proc pct {x} { format %+.1f [expr {100.0 * $x}] }
proc pointat {r vnb vpb} {
    foreach p [dict get $r points] {
        if {abs([dict get $p vnb] - $vnb) < 1e-9 && abs([dict get $p vpb] - $vpb) < 1e-9} { return $p }
    }
    error "no point at VNB $vnb, VPB $vpb"
}

# the sweep table of one well: n (VNB, the pull-down, tphl) or p (VPB,
# the pull-up, tplh)
proc sweeptable {r w} {
    lassign [expr {$w eq "n" ? {vnb vpb fall VNB-VGND %.2f tphl Vth} : {vpb vnb rise VPB-VPWR %+.2f tplh abs(Vth)}}] \
        key other e bias bfmt edge vname
    set md "| $bias (V) | $vname (V) | dVth (V) | Idsat (mA) | $edge ngspice (ps) | tpd ngspice (ps) | $edge form (ps) | tpd form (ps) | error of form | tpd/tpd0 ngspice | tpd/tpd0 form |\n"
    append md "|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|\n"
    foreach p [dict get $r points] {
        if {[dict get $p $other] != 0} continue
        append md [format "| $bfmt | %.4f | %+.4f | %.4f | %s | %s | %s | %s | %s %% | %.4f | %.4f |\n" \
            [dict get $p $key] [dict get $p vth$w] [dict get $p dvth$w] [expr {[dict get $p idsat $e]*1e3}] \
            [ps [dict get $p delay $e]] [ps [dict get $p tpd]] [ps [dict get $p form $e]] [ps [dict get $p tpd_form]] \
            [pct [dict get $p error]] [dict get $p ratio] [dict get $p ratio_form]]
    }
    return $md
}

set r0 [dict get $res [lindex $cells 0]]
set val [dict get $r0 validity]
set md "# Body bias: Ryeo's threshold-shift claim against ngspice\n\n"
append md "Produced by one command (tt, `-netlist spice`, every figure from our own ngspice runs):\n\n    $cmd\n\n"
append md "Ryeo (seeds/001, Table 2) claims that a substrate reverse bias raises the threshold and slows the gate, and that "
append md "tpd = CL*Vdd/n*(1/Idsatn + 1/Idsatp) predicts it: 0.80 ns at 0 V to 1.01 ns at 3 V, a ratio of [format %.3f $ryeo3], "
append md "in a 0.3 um process at Vdd = 3.3 V. Here the well supplies of sky130_fd_sc_hd cells are moved off their rails "
append md "(VNB below VGND for the NMOS, VPB above VPWR for the PMOS, each swept with the other on its rail) and, at each bias, "
append md "`docap::bodybias` (lib/docap/models/bodybias.tcl) measures with ngspice:\n\n"
append md "- the delay of the arc, rise and fall, as the tables measure it (the kit's driver waveform, its thresholds, the same step and stop), "
append md "at the kit grid's 4th slew and load of the arc (as `docap::delay`); tpd = (tplh + tphl)/2 as in eq. 3;\n"
append md "- Vth: BSIM4's `@m...\[vth\]` of the switching device of the output stage, at the operating point of the vector the edge ends in;\n"
append md "- Idsat: a lone device of each geometry at |Vgs| = |Vds| = Vdd with its bulk on the biased well, composed over the output "
append md "stage's path as the idsat form composes it (parallel fingers add, series devices add as 1/I);\n"
append md "- the idsat form: n fitted once at zero bias by the project's fit (inv_1, `docap::analytic::fitted_n`): "
append md "**n = [format %.4f [dict get $r0 n]]**; the stage capacitances of `docap::analytic` at zero bias; the path currents measured at the bias. "
append md "The form's change with bias comes from the measured Idsat alone.\n\n"
append md "## Validity range of the models\n\n"
append md "The installed kit (/opt/pdk/sky130A) states no body-bias range: its model cards carry only BSIM4's `vbm` "
append md "(the body bias the Vth calculation is bounded by), read back from ngspice as [dict get $r0 vbm n] V (nfet_01v8) and "
append md "[dict get $r0 vbm p] V (pfet_01v8_hvt). SkyWater's device documentation ([dict get $val source]; not installed under /opt/pdk) "
append md "states the models valid for V_BS = [lindex [dict get $val n] 1] to [lindex [dict get $val n] 0] V (NMOS) and "
append md "[lindex [dict get $val p] 0] to +[lindex [dict get $val p] 1] V (PMOS). The default sweep, VNB - VGND = 0 to -1.8 V "
append md "and VPB - VPWR = 0 to +1.8 V, lies inside it; points beyond it are run only on request (`-outside 1`) and reported apart below, marked.\n\n"

# per cell, VNB sweep
append md "## NMOS bulk (VNB) sweep\n\n"
set summary {}
foreach c $cells {
    set r [dict get $res $c]
    set p0 [pointat $r 0.0 0.0]
    set sw [dict get $r switch fall]
    append md "### $c A->Y\n\n"
    append md "slew [dict get $r slew] ns, load [dict get $r load] pF; Vth of $sw (the switching NMOS of the pull-down); Idsat of the pull-down path.\n\n"
    append md [sweeptable $r n]
    set z [dict get $zero $c]
    set e0r [expr {([dict get $p0 delay rise] / $ts - [dict get $z cell_rise]) / [dict get $z cell_rise]}]
    set e0f [expr {([dict get $p0 delay fall] / $ts - [dict get $z cell_fall]) / [dict get $z cell_fall]}]
    append md "\nBias 0 against the spice view at the same point (`docap::delay $c A Y -method spice -slew [dict get $r slew] -load [dict get $r load]`): "
    append md "cell_rise [format %.4f%% [expr {100*$e0r}]], cell_fall [format %.4f%% [expr {100*$e0f}]]. "
    append md "tplh moves from [ps [dict get $p0 delay rise]] ps to [ps [dict get [pointat $r -1.8 0.0] delay rise]] ps at -1.8 V (the pull-up devices do not see VNB).\n\n"
    if {$c eq "nand2_1"} {
        set p1 [pointat $r -1.8 0.0]
        append md "nand2_1 has two NMOS in series (X3 gate A at the output, X2 gate B at VGND); their Vth at the final vector, 0 V and -1.8 V: "
        append md [join [lmap d {X3 X2} {format "%s %.4f / %.4f V" $d [dict get $p0 vth fall $d] [dict get $p1 vth fall $d]}] ", "]
        append md " (both sources sit near VGND once the output is low; during the edge the stacked X3's source rises, which this DC Vth does not capture).\n\n"
    }
    set p1 [pointat $r -1.8 0.0]
    lappend summary [list $c [dict get $p1 dvthn] [dict get $p1 ratio] [dict get $p1 ratio_form] \
        [expr {[dict get $p1 delay fall] / [dict get $p0 delay fall]}] [expr {[dict get $p1 form fall] / [dict get $p0 form fall]}] \
        [dict get $p0 error] [dict get $p1 error] [expr {[dict get $p1 idsat fall] / [dict get $p0 idsat fall]}]]
}

# VPB sweep
append md "## PMOS bulk (VPB) sweep\n\n"
append md "VNB on VGND; Vth of the switching PMOS of the pull-up, Idsat of the pull-up path, tplh the edge it drives.\n\n"
foreach c $cells {
    set r [dict get $res $c]
    append md "### $c A->Y, VPB\n\n"
    append md [sweeptable $r p]
    append md "\n"
}

# outside the range
if {[dict size $ext]} {
    append md "## OUTSIDE the stated validity range (run on request, `-outside 1`)\n\n"
    append md "**These points lie beyond V_BS = [lindex [dict get $val n] 0] V, where SkyWater states the NMOS model valid; "
    append md "they show what the model cards compute, not what the silicon would do.**\n\n"
    append md "| cell | VNB-VGND (V) | Vth (V) | dVth (V) | Idsat (mA) | tpd ngspice (ps) | tpd form (ps) | error of form | tpd/tpd0 ngspice | tpd/tpd0 form | marked |\n"
    append md "|---|---:|---:|---:|---:|---:|---:|---:|---:|---:|---|\n"
    foreach c $cells {
        foreach p [dict get $ext $c points] {
            if {[dict get $p outside] eq ""} continue
            append md [format "| %s | %.2f | %.4f | %+.4f | %.4f | %s | %s | %s %% | %.4f | %.4f | OUTSIDE |\n" $c \
                [dict get $p vnb] [dict get $p vthn] [dict get $p dvthn] [expr {[dict get $p idsat fall]*1e3}] \
                [ps [dict get $p tpd]] [ps [dict get $p tpd_form]] [pct [dict get $p error]] [dict get $p ratio] [dict get $p ratio_form]]
        }
    }
    append md "\n"
}

# the verdict
append md "## Does the claim hold on sky130?\n\n"
append md "At the edge of the stated range (VNB - VGND = -1.8 V) against Ryeo's 3 V (ratio [format %.3f $ryeo3] at Vdd = 3.3 V):\n\n"
append md "| cell | dVth (V) | Idsat/Idsat0 | tpd/tpd0 ngspice | tpd/tpd0 form | Ryeo 3 V | tphl/tphl0 ngspice | tphl/tphl0 form | form error at 0 V | at -1.8 V |\n"
append md "|---|---:|---:|---:|---:|---:|---:|---:|---:|---:|\n"
set up 1; set worstdrift 0.0; set minr 1e9; set maxr 0
foreach s $summary {
    lassign $s c dv rn rf fn ff e0 e1 ir
    if {$dv <= 0 || $rn <= 1} { set up 0 }
    set worstdrift [expr {max($worstdrift, abs($rf - $rn))}]
    set minr [expr {min($minr, $rn)}]; set maxr [expr {max($maxr, $rn)}]
    append md [format "| %s | %+.4f | %.4f | %.4f | %.4f | %.3f | %.4f | %.4f | %s %% | %s %% |\n" $c $dv $ir $rn $rf $ryeo3 $fn $ff [pct $e0] [pct $e1]]
}
append md "\n"
if {$up} {
    append md "- **Direction: holds.** A reverse bias of the NMOS bulk raises its Vth and slows every cell here; ngspice and the model cards agree with Ryeo on the sign.\n"
} else {
    append md "- **Direction: does not hold for every cell** (see the table: a dVth <= 0 or a ratio <= 1).\n"
}
set rf1 [lmap s $summary {lindex $s 3}]
set rn1 [lmap s $summary {lindex $s 2}]
set fmin [tcl::mathfunc::min {*}[lmap s $summary {lindex $s 4}]]
set fmax [tcl::mathfunc::max {*}[lmap s $summary {lindex $s 4}]]
append md [format "- **Size: %s Ryeo's on the mean delay.** At -1.8 V the mean delay tpd of eq. 3 rises by %.1f to %.1f %%, against Ryeo's %.0f %% at 3 V (his Vdd 3.3 V, ours 1.8 V). " \
    [expr {$maxr < $ryeo3 ? "smaller than" : "as large as or larger than"}] [expr {100*($minr-1)}] [expr {100*($maxr-1)}] [expr {100*($ryeo3-1)}]]
set tlh {}
foreach c $cells {
    set r [dict get $res $c]
    lappend tlh [expr {100.0 * abs([dict get [pointat $r -1.8 0.0] delay rise] / [dict get [pointat $r 0.0 0.0] delay rise] - 1)}]
}
append md [format "Only the edge the biased devices drive moves (tphl for VNB: +%.1f to +%.1f %%; tplh by at most %.1f %%), and eq. 3's mean of the two edges dilutes it.\n" \
    [expr {100*($fmin-1)}] [expr {100*($fmax-1)}] [tcl::mathfunc::max {*}$tlh]]
set under 1
foreach s $summary { if {[lindex $s 3] >= [lindex $s 2]} { set under 0 } }
append md [format "- **The form's drift.** With n fitted at zero bias and the measured Idsat, the form's ratio tpd/tpd0 misses ngspice's by up to %.3f at -1.8 V" $worstdrift]
if {$under} {
    append md ", always short: it follows the direction but under-predicts the slowdown for every cell. "
} else {
    append md "; it does not under-predict for every cell (see the table). "
}
append md "Idsat at |Vgs| = |Vds| = Vdd falls by [format %.1f [expr {100*(1-[tcl::mathfunc::max {*}[lmap s $summary {lindex $s 8}]])}]] to [format %.1f [expr {100*(1-[tcl::mathfunc::min {*}[lmap s $summary {lindex $s 8}]])}]] %, less than tphl rises: the measured delay is more sensitive to the threshold shift than the saturation current at full gate drive that the form uses. "
append md [format "In absolute terms the form is %s %% to %s %% off ngspice already at zero bias (n fitted on inv_1 at the grid's smallest slew, here the 4th; reports/analytic.md), and that offset moves by at most %.1f points over the sweep.\n" \
    [pct [tcl::mathfunc::min {*}[lmap s $summary {lindex $s 6}]]] [pct [tcl::mathfunc::max {*}[lmap s $summary {lindex $s 6}]]] \
    [expr {100*[tcl::mathfunc::max {*}[lmap s $summary {expr {abs([lindex $s 7] - [lindex $s 6])}}]]}]]
if {[dict size $ext]} {
    set e3 {}
    foreach c $cells {
        foreach p [dict get $ext $c points] {
            if {abs([dict get $p vnb] + 3.0) < 1e-9} {
                lappend e3 [format "%s %.4f (form %.4f)" $c [dict get $p ratio] [dict get $p ratio_form]]
            }
        }
    }
    if {[llength $e3]} {
        append md "- **At -3 V (outside the range, marked):** tpd/tpd0 = [join $e3 {, }]. "
        set rises 0
        foreach c $cells {
            set i18 [dict get [pointat [dict get $res $c] -1.8 0.0] idsat fall]
            set i3 [dict get [pointat [dict get $ext $c] -3.0 0.0] idsat fall]
            if {$i3 > $i18} { incr rises }
        }
        if {$rises} {
            append md "Beyond -1.95 V the model cards' Idsat rises again with the bias for $rises of [llength $cells] cells (Idsat at -3 V above Idsat at -1.8 V) and the delay falls: the cards compute something no longer monotonic outside the range SkyWater states, so Ryeo's 3 V point cannot be checked on sky130 with these models.\n"
        } else {
            append md "These points lie outside the range SkyWater states for the models; they are not a check of Ryeo's 3 V point.\n"
        }
    }
}
append md "\n!\[delay against body bias\]([file tail [dict get $o png]])\n"

# the plot
set png [file normalize [dict get $o png]]
set work [file join $docap::home out bodybias]
file mkdir $work
set dat [file join $work bodybias.dat]
set blocks {}
foreach c $cells {
    set rows [list "$c tpd form ratio ratio_form"]
    set pts [dict get $res $c points]
    if {[dict exists $ext $c]} { lappend pts {*}[lrange [dict get $ext $c points] 1 end] }
    set pts [lsort -real -decreasing -index 1 [lmap p $pts {
        if {[dict get $p vpb] != 0} continue
        list $p [dict get $p vnb]
    }]]
    foreach x $pts {
        set p [lindex $x 0]
        lappend rows [format "%.3f %.4f %.4f %.5f %.5f" [dict get $p vnb] [expr {[dict get $p tpd]*1e12}] \
            [expr {[dict get $p tpd_form]*1e12}] [dict get $p ratio] [dict get $p ratio_form]]
    }
    lappend blocks [join $rows \n]
}
docap::util::write_atomic $dat "[join $blocks \n\n\n]\n"
set ry [file join $work ryeo.dat]
set rl {}
foreach {b t} $ryeo { lappend rl [format "%g %.5f" $b [expr {$t / 0.80}]] }
docap::util::write_atomic $ry "# Ryeo Table 2: reverse bias (V), tpd/tpd(0)\n[join $rl \n]\n"
set term [docap::compare::Terminal]
if {$term eq "none"} { error "bodybias.tcl: gnuplot with a PNG terminal is needed for $png" }
set f [open [file join $docap::home templates bodybias.gp]]; set tpl [read $f]; close $f
set q {s {string map {' ''} $s}}
set xmin [expr {[llength [dict get $o extend]] ? min(-2.0, [tcl::mathfunc::min {*}[dict get $o extend]]) - 0.2 : -2.1}]
set gp [string map [list @TERMINAL@ $term @OUTPUT@ [apply $q $png] @DATA@ [apply $q $dat] @RYEO@ [apply $q $ry] \
    @TITLE@ [apply $q "sky130 hd, tt, ngspice vs idsat form (n = [format %.3f [dict get $r0 n]]); Ryeo's points at -bias"] \
    @NCELLS@ [llength $cells] @XMIN@ $xmin @VLO@ [lindex [dict get $val n] 0]] $tpl]
docap::util::write_atomic [file join $work bodybias.gp] $gp
file delete $png
exec gnuplot [file join $work bodybias.gp] 2>@1
if {![file exists $png]} { error "bodybias.tcl: gnuplot wrote no $png" }
docap::util::write_atomic [dict get $o out] $md
puts "wrote [dict get $o out] and $png"
