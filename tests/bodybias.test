# bodybias.test -- the body-bias sweep (bodybias.tcl) on clkinv_8 A->Y:
# a two-point VNB sweep (0 and -1.8 V) and one VPB point (+1.8 V). The
# deck must really move the threshold (dVth > 0, measured), the idsat
# form at zero bias must equal docap::analytic's with the fitted n, bias
# 0 must reproduce the spice view's value at the same point within 0.5 %,
# and the measured dVth and delay ratio must have the right sign and
# agree with the committed reports/bodybias.md within 2 %. Each gate is
# tied to GAPS.md with docap::gaps::judge.
source [file join [file dirname [file normalize [info script]]] common.tcl]

set k [kit_tt]
set full [docap::kit::fullname $k clkinv_8]

proc rel {a b} { expr {abs($a - $b) / abs($b)} }
proc pointat {r vnb vpb} {
    foreach p [dict get $r points] {
        if {abs([dict get $p vnb] - $vnb) < 1e-9 && abs([dict get $p vpb] - $vpb) < 1e-9} { return $p }
    }
    error "no point at VNB $vnb, VPB $vpb"
}
# the clkinv_8 row of the committed report at a VNB: {dVth ratio}
proc reported {vnb} {
    set f [open [file join $::repo reports bodybias.md]]; set t [read $f]; close $f
    if {![regexp {### clkinv_8 A->Y\n(.*?)\n### } $t -> sect]} { error "no clkinv_8 VNB section in reports/bodybias.md" }
    foreach line [split $sect \n] {
        set c [lmap x [lrange [split $line |] 1 end-1] {string trim $x}]
        if {[llength $c] == 11 && [string is double -strict [lindex $c 0]] && abs([lindex $c 0] - $vnb) < 1e-9} {
            return [list [lindex $c 2] [lindex $c 9]]
        }
    }
    error "no row at VNB $vnb in the clkinv_8 section of reports/bodybias.md"
}

test bodybias-1.1 {a bias outside the stated validity range is refused unless asked for} -body {
    docap::bodybias clkinv_8 A Y -vnb {-3.0} -print 0
} -returnCodes error -match glob -result {*outside the stated validity range*-outside 1*}

test bodybias-1.2 {the validity range: NMOS V_BS +0.3 to -1.95 V, PMOS -0.1 to +1.95 V} -body {
    list [docap::bodybias::outside -1.8 0] [expr {[docap::bodybias::outside -2.0 0] ne ""}] \
        [expr {[docap::bodybias::outside 0 2.0] ne ""}] [docap::bodybias::outside 0 1.8]
} -result {{} 1 1 {}}

set r [docap::bodybias clkinv_8 A Y -vnb {0 -1.8} -vpb {1.8} -print 0]
set p0 [pointat $r 0.0 0.0]
set pn [pointat $r -1.8 0.0]
set pp [pointat $r 0.0 1.8]
puts [format "    clkinv_8 A->Y slew %s load %s: Vth n %.4f -> %.4f V (dVth %+.4f), tpd %.2f -> %.2f ps (ratio %.4f, form %.4f); VPB +1.8: dVth p %+.4f, ratio %.4f" \
    [dict get $r slew] [dict get $r load] [dict get $p0 vthn] [dict get $pn vthn] [dict get $pn dvthn] \
    [expr {[dict get $p0 tpd]*1e12}] [expr {[dict get $pn tpd]*1e12}] [dict get $pn ratio] [dict get $pn ratio_form] \
    [dict get $pp dvthp] [dict get $pp ratio]]

test bodybias-2.1 {a reverse bias raises the measured Vth: in the cell and of the lone device} -body {
    set dn [dict get $pn dvthn]
    set dp [dict get $pp dvthp]
    # the lone NMOS at |Vgs| = |Vds| = Vdd as well
    set ln 1
    dict for {g v} [dict get $pn lone] {
        if {[dict get $v type] eq "n" && [dict get $v vth] <= [dict get $p0 lone $g vth]} { set ln 0 }
    }
    set met [expr {$dn > 0.05 && $dp > 0.05 && $ln}]
    docap::gaps::judge bodybias-1:dvth $met [format "dVth n %+.4f V, p %+.4f V, lone %d" $dn $dp $ln]
} -result met

test bodybias-2.2 {the idsat form at zero bias equals docap::analytic's with the fitted n} -body {
    set arc [lindex [docap::arcs::arcs $k $full] 0]
    set ts [dict get $k time_scale]; set cs [dict get $k cap_scale]
    set a [docap::analytic::delay $k $full $arc [expr {[dict get $r slew]*$ts}] [expr {[dict get $r load]*$cs}] idsat]
    set e [expr {max([rel [dict get $p0 form rise] [dict get $a cell_rise]], [rel [dict get $p0 form fall] [dict get $a cell_fall]])}]
    set en [rel [dict get $r n] [lindex [docap::analytic::fitted_n $k] 0]]
    docap::gaps::judge bodybias-2:zero-fit [expr {$e < 1e-6 && $en < 1e-12}] [format "form %.3g, n %.3g relative" $e $en]
} -result met

test bodybias-2.3 {bias 0 reproduces the spice view's value at the same point within 0.5 %} -body {
    set d [dict get [docap::delay clkinv_8 A Y -method spice -slew [dict get $r slew] -load [dict get $r load] -print 0] spice]
    set d [lindex [dict values $d] 0]
    set ts [dict get $k time_scale]
    set e [expr {max([rel [expr {[dict get $p0 delay rise]/$ts}] [dict get $d cell_rise]],
                     [rel [expr {[dict get $p0 delay fall]/$ts}] [dict get $d cell_fall]])}]
    docap::gaps::judge bodybias-3:table [expr {$e <= 0.005}] [format "%.4f %%" [expr {100*$e}]]
} -result met

test bodybias-2.4 {-1.8 V: dVth and the delay ratio have the right sign and agree with the committed report within 2 %} -body {
    lassign [reported -1.8] dvr rr
    set dv [dict get $pn dvthn]; set ra [dict get $pn ratio]
    set sign [expr {$dv > 0 && $ra > 1 && [dict get $pn delay fall] > [dict get $p0 delay fall]}]
    set e [expr {max([rel $dv $dvr], [rel $ra $rr], [rel [expr {$ra - 1}] [expr {$rr - 1}]])}]
    docap::gaps::judge bodybias-4:report [expr {$sign && $e <= 0.02}] \
        [format "dVth %+.4f V (report %s), ratio %.4f (report %s), worst %.2f %%" $dv $dvr $ra $rr [expr {100*$e}]]
} -result met

cleanupTests
