# analytic_runs.tcl --
#
#	The ngspice runs behind the analytic delay forms: saturation currents of
#	the devices (idsat.sp), reference transients (analytic_tran.sp) and the
#	fit of n of the idsat form to them.

# docap::analytic::idsat --
#
#	Saturation current and output conductance of every distinct device
#	(model, w, l) of a cell from our own DC run (template idsat.sp): a
#	lone kit device at |Vgs| = |Vds| = Vdd, Vbs = 0.
#
# Arguments:
#	kit	a kit dict
#	cell	full cell name
#
# Results:
#	dict: deck, devices (device name -> {idsat gds}), A and S.

proc ::docap::analytic::idsat {kit cell} {
    variable idsats
    set nl [::docap::netlist::get $kit $cell]
    set key [list [dict get $kit netlist] [dict get $kit cell_spice] [dict get $kit model_lib] \
        [dict get $kit model_section] [dict get $kit temp] [dict get $kit vdd] $cell]
    if {[dict exists $idsats $key]} { return [dict get $idsats $key] }
    set mc [modelcards $kit $cell]
    set scale [dict get $nl scale]
    set pw [lindex [dict get $nl power] 0]
    set gn [lindex [dict get $nl ground] 0]
    set vdd [dict get $kit vdd]
    set geo [dict create]
    dict for {name dev} [dict get $mc devices] {
        set g [list [dict get $dev model] [dict get $dev w] [dict get $dev l] [dict get $dev type]]
        dict lappend geo $g $name
    }
    set lines {}; set body {}; set keys {}
    set k 0
    set gkeys [dict keys $geo]
    foreach g $gkeys {
        lassign $g model w l type
        set ws [format %.6g [expr {$w / $scale}]]
        set ls [format %.6g [expr {$l / $scale}]]
        if {$type eq "n"} {
            lappend lines "Xidsat$k idd$k $pw $gn VNB $model w=$ws l=$ls" "VDS$k idd$k 0 $vdd"
        } else {
            lappend lines "Xidsat$k idd$k $gn $pw VPB $model w=$ws l=$ls" "VDS$k idd$k 0 0"
        }
        set p [string tolower "@m.xidsat$k.m$model"]
        lappend body "let docap_i$k = abs(i(VDS$k))" "let docap_g$k = $p\[gds\]" \
            "echo \"DOCAP id$k \$&docap_i$k\"" "echo \"DOCAP gds$k \$&docap_g$k\""
        lappend keys id$k gds$k
        incr k
    }
    if {"VNB" ni [dict get $nl wells] || "VPB" ni [dict get $nl wells] || $pw eq "" || $gn eq ""} {
        return -code error "docap::analytic::idsat: $cell lacks VPWR/VGND/VPB/VNB supplies for the lone devices (power [dict get $nl power], ground [dict get $nl ground], wells [dict get $nl wells])"
    }
    set src {}
    foreach p [dict get $nl inputs] { lappend src "VIN_$p $p 0 0" }
    set map [::docap::deck::head $kit $nl "saturation currents of the devices of $cell"]
    dict set map HEAD [::docap::deck::fill head $map]
    dict set map INPUTS [join $src \n]
    dict set map DEVICES [join $lines \n]
    dict set map BODY [join $body \n]
    set r [lindex [::docap::ngspice::run [list [::docap::deck::fill idsat $map]] "idsat $cell"] 0]
    set vals [::docap::ngspice::values $r $keys]
    set out [dict create]
    set k 0
    foreach g $gkeys {
        set id [dict get $vals id$k]; set gd [dict get $vals gds$k]
        if {$id <= 0 || $gd <= 0} {
            return -code error "docap::analytic::idsat: device [lindex $g 0] w=[lindex $g 1] l=[lindex $g 2] gave Idsat $id A, gds $gd S in deck [dict get $r deck]"
        }
        foreach name [dict get $geo $g] {
            dict set out $name [dict create idsat $id gds $gd]
        }
        incr k
    }
    set res [dict create deck [dict get $r deck] devices $out]
    dict set idsats $key $res
    return $res
}

# docap::analytic::spicedelay --
#
#	Reference delays of one arc from our own transient runs (template
#	analytic_tran.sp): the related input is a linear ramp (full swing
#	over slew*derate/(upper-lower threshold)) up, then down; side inputs
#	are held at the arc's vector; the output drives an ideal capacitor.
#	Delays are measured between the input and output thresholds of the
#	kit's Liberty header. A failed measure is an error naming the deck.
#
# Arguments:
#	kit	a kit dict
#	cell	full cell name
#	arc	a combinational arc dict of docap::arcs::arcs
#	slew	input slew, library time units
#	loads	list of loads, library capacitance units
#	args	-vector k (which sensitising vector, default 0)
#
# Results:
#	List, one per load, of dicts: rise, fall (output edge delays, s),
#	deck.

proc ::docap::analytic::spicedelay {kit cell arc slew loads args} {
    set o [::docap::util::parseargs docap::analytic::spicedelay {vector 0} $args]
    if {[dict get $arc timing_type] ne "combinational"} {
        return -code error "docap::analytic::spicedelay: arc type \"[dict get $arc timing_type]\" is not supported (combinational only)"
    }
    set nl [::docap::netlist::get $kit $cell]
    set pin [dict get $arc related_pin]; set out [dict get $arc pin]
    set ts [dict get $kit time_scale]
    set cs [dict get $kit cap_scale]
    set vdd [dict get $kit vdd]
    set side [lindex [dict get $arc vectors] [dict get $o vector]]
    set lo [dict get $kit slew_lower_threshold_pct_rise]
    set hi [dict get $kit slew_upper_threshold_pct_rise]
    set ramp [expr {$slew * $ts * [dict get $kit slew_derate_from_library] * 100.0 / ($hi - $lo)}]
    if {$ramp <= 0} {
        return -code error "docap::analytic::spicedelay: slew \"$slew\" must be positive"
    }
    set thi [expr {[dict get $kit input_threshold_pct_rise] / 100.0 * $vdd}]
    set thf [expr {[dict get $kit input_threshold_pct_fall] / 100.0 * $vdd}]
    set sense [dict get $arc timing_sense]
    set oe1 [expr {$sense eq "positive_unate" ? "rise" : "fall"}]
    set oe2 [expr {$oe1 eq "rise" ? "fall" : "rise"}]
    set th1 [expr {[dict get $kit output_threshold_pct_$oe1] / 100.0 * $vdd}]
    set th2 [expr {[dict get $kit output_threshold_pct_$oe2] / 100.0 * $vdd}]
    set decks {}
    foreach ld $loads {
        set cl [expr {$ld * $cs}]
        # half period: generous against the slowest edge
        set half [expr {5e-9 + 3.0*$ramp + 4e4 * $cl}]
        set t1 1e-10
        set t2 [expr {$t1 + $ramp}]
        set t3 [expr {$t1 + $half}]
        set t4 [expr {$t3 + $ramp}]
        set src {}
        foreach p [dict get $nl inputs] {
            if {$p eq $pin} {
                lappend src "VIN_$p $p 0 PWL(0 0 $t1 0 $t2 $vdd $t3 $vdd $t4 0)"
            } else {
                lappend src "VIN_$p $p 0 [expr {[dict get $side $p] ? $vdd : 0.0}]"
            }
        }
        set meas [list \
            "meas tran docap_d1 trig v($pin) val=$thi rise=1 targ v($out) val=$th1 $oe1=1" \
            "meas tran docap_d2 trig v($pin) val=$thf fall=1 targ v($out) val=$th2 $oe2=1" \
            "echo \"DOCAP d_$oe1 \$&docap_d1\"" "echo \"DOCAP d_$oe2 \$&docap_d2\""]
        set map [::docap::deck::head $kit $nl "reference delay of $cell $pin->$out slew $slew load $ld"]
        dict set map HEAD [::docap::deck::fill head $map]
        dict set map INPUTS [join $src \n]
        dict set map LOAD "CLOAD $out 0 $cl"
        dict set map TSTEP [format %.4g [expr {min($ramp, 1e-9) / 50.0}]]
        dict set map TSTOP [format %.6g [expr {$t3 + $half}]]
        dict set map MEASURES [join $meas \n]
        lappend decks [::docap::deck::fill analytic_tran $map]
    }
    set rs [::docap::ngspice::run $decks "reference delays $cell $pin->$out"]
    set res {}
    foreach r $rs {
        set v [::docap::ngspice::values $r {d_rise d_fall}]
        foreach e {rise fall} {
            if {[dict get $v d_$e] <= 0} {
                return -code error "docap::analytic::spicedelay: non-positive $e delay [dict get $v d_$e] in deck [dict get $r deck]"
            }
        }
        lappend res [dict create rise [dict get $v d_rise] fall [dict get $v d_fall] deck [dict get $r deck]]
    }
    return $res
}

# docap::analytic::calibrate --
#
#	Fit n of the idsat form on our own transient runs (spicedelay): a
#	cell (default inv_1, the inverter of Ryeo's paper) at one input slew
#	(default the smallest of the kit's grid, the nearest to the step both
#	forms assume) and every load of the kit's grid. Each point is
#	{C Vdd Idsatn Idsatp (tplh+tphl)/2}, C the output-node capacitance
#	plus load that the delay forms use, Idsatn/Idsatp of the conducting
#	paths of the output stage.
#
# Arguments:
#	kit	a kit dict
#	args	-cell name, -slew (library time units), -miller 0|1
#
# Results:
#	dict from docap::fit::n plus points, cell, slew, decks.

proc ::docap::analytic::calibrate {kit args} {
    variable calib
    set o [::docap::util::parseargs docap::analytic::calibrate {cell inv_1 slew "" miller 1} $args]
    set cell [::docap::kit::fullname $kit [dict get $o cell]]
    set key [list [dict get $kit netlist] [dict get $kit cell_spice] [dict get $kit model_section] \
        [dict get $kit temp] [dict get $kit vdd] $cell [dict get $o slew] [dict get $o miller]]
    if {[dict exists $calib $key]} { return [dict get $calib $key] }
    set arcs {}
    foreach a [::docap::arcs::arcs $kit $cell] {
        if {[dict get $a timing_type] eq "combinational"} { lappend arcs $a }
    }
    if {[llength $arcs] == 0} {
        return -code error "docap::analytic::calibrate: $cell has no combinational arc"
    }
    set arc [lindex $arcs 0]
    set grid [::docap::kit::grid $kit $cell [dict get $arc pin] [dict get $arc related_pin]]
    set slew [dict get $o slew]
    if {$slew eq ""} { set slew [lindex [dict get $grid slews] 0] }
    set loads [dict get $grid loads]
    set cs [dict get $kit cap_scale]
    set vdd [dict get $kit vdd]
    set sp [spicedelay $kit $cell $arc $slew $loads]
    set pts {}
    foreach r $sp ld $loads {
        set tp [expr {([dict get $r rise] + [dict get $r fall]) / 2.0}]
        set m [Model $kit $cell $arc [list [lindex [dict get $arc vectors] 0]] [expr {$ld * $cs}] [dict get $o miller]]
        set c [dict get [lindex [dict get $m rise stages] end] C]
        set in [dict get [lindex [dict get $m fall stages] end] idsat]
        set ip [dict get [lindex [dict get $m rise stages] end] idsat]
        lappend pts [list $c $vdd $in $ip $tp]
    }
    set f [::docap::fit::n $pts]
    dict set f points $pts
    dict set f cell $cell
    dict set f slew $slew
    dict set f decks [lmap r $sp {dict get $r deck}]
    dict set calib $key $f
    return $f
}

# docap::analytic::fitted_n --
#
#	The n of the idsat form as the idsat view uses it: fitted once by
#	docap::analytic::calibrate (defaults: inv_1, smallest slew of the
#	grid, every load) and cached there.
#
# Arguments:
#	kit	a kit dict
#
# Results:
#	{n rms rel_rms}: n, rms residual of the fit (s), relative rms.

proc ::docap::analytic::fitted_n {kit} {
    set f [calibrate $kit]
    return [list [dict get $f n] [dict get $f residual_rms] [dict get $f rel_rms]]
}
