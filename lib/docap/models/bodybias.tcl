# bodybias.tcl --
#
#	Body-bias sweep of one arc: Ryeo's claim (seeds/001, Table 2) that a
#	substrate reverse bias raises the threshold and slows the gate, and
#	that tpd = CL*Vdd/n*(1/Idsatn + 1/Idsatp) (eq. 3) predicts how much,
#	tested against ngspice on the kit's cells.
#
#	For each bias, with the well supplies VNB (against VGND = 0) and VPB
#	(against VPWR) moved off their rails:
#	  - the cell's delay on the arc, rise and fall, measured as the tables
#	    measure it (template bodybias.sp: the kit's driver waveform from
#	    docap::measure::ramp, thresholds from Thresholds, measures from
#	    edgemeas, step from tstep, the same early stop and retries);
#	  - every device's vth at the vector each output edge ends in (BSIM4
#	    operating-point quantity @m...[vth]);
#	  - Idsat of each distinct device at |Vgs| = |Vds| = Vdd with its bulk
#	    on the biased well (template bodybias_idsat.sp);
#	  - the idsat form: n fitted once at zero bias by the project's fit
#	    (docap::analytic::fitted_n), the stage capacitances of
#	    docap::analytic at zero bias, and the path currents measured at
#	    this bias: the form's prediction from Idsat alone.
#
#	Validity: the kit's model cards carry no body-bias range; BSIM4's vbm
#	(-3 V in every bin, read back from ngspice) only bounds the Vth
#	calculation. SkyWater's device documentation (skywater-pdk,
#	docs/rules/device-details/nfet_01v8 and pfet_01v8_hvt, "Operating
#	Voltages where SPICE models are valid") gives V_BS = +0.3 to -1.95 V
#	for the NMOS and -0.1 to +1.95 V for the PMOS; that text is not part
#	of the installed kit under /opt/pdk. A bias outside it is refused
#	unless asked for (-outside 1), and marked in the result.

namespace eval ::docap::bodybias {
    namespace export sweep validity outside
    # V_BS where SkyWater states the models valid, {lo hi} in volts, per
    # device type (the documentation named above)
    variable validity {n {-1.95 0.3} p {-0.1 1.95}}
    variable source "SkyWater PDK docs, docs/rules/device-details/{nfet_01v8,pfet_01v8_hvt}/index.rst: Operating Voltages where SPICE models are valid"
}

# docap::bodybias::validity --
#
#	The stated validity range of V_BS.
#
# Results:
#	dict: n {lo hi}, p {lo hi} (volts), source (text).

proc ::docap::bodybias::validity {} {
    variable validity
    variable source
    return [dict merge $validity [dict create source $source]]
}

# docap::bodybias::outside --
#
#	Whether a bias point leaves the stated validity range.
#
# Arguments:
#	vnb	VNB - VGND (V): the NMOS V_BS with its source on VGND
#	vpb	VPB - VPWR (V): the PMOS V_BS with its source on VPWR
#
# Results:
#	"" inside the range, else a text naming what is outside.

proc ::docap::bodybias::outside {vnb vpb} {
    variable validity
    set why {}
    lassign [dict get $validity n] lo hi
    if {$vnb < $lo || $vnb > $hi} { lappend why "NMOS V_BS $vnb V outside $lo..$hi V" }
    lassign [dict get $validity p] lo hi
    if {$vpb < $lo || $vpb > $hi} { lappend why "PMOS V_BS $vpb V outside $lo..$hi V" }
    return [join $why "; "]
}

# docap::bodybias::sweep --
#
#	Measure an arc of a cell under body bias.
#
# Arguments:
#	kit	a kit dict
#	cell	full cell name
#	pin out	related input pin and output pin of a combinational arc
#	args	-vnb {list of VNB - VGND, V} (default 0 to -1.8 by 0.3)
#		-vpb {list of VPB - VPWR, V} (default none; swept with VNB = 0)
#		-slew S -load L (library units; default the kit grid's 4th
#		point, as docap::delay) -vector k (sensitising vector, 0)
#		-outside 0|1 (1: allow biases outside the validity range)
#
# Results:
#	dict: cell pin out slew load (library units) n (fitted) fit (dict of
#	fitted_n) validity vbm {n V p V} form0 (docap::analytic::delay idsat
#	at zero bias) switch {rise dev fall dev} (switching device of each
#	edge's output stage) points: list, one per bias {vnb vpb}, the zero point
#	first, of dicts:
#	  vnb vpb outside (text, "" inside)
#	  delay {rise s fall s} transition {rise s fall s} tpd (mean, s)
#	  vth {rise {dev V ...} fall {dev V ...}} at each edge's final vector
#	  vthn vthp (|vth| of the switching device of the fall / rise output
#	  stage) dvthn dvthp (against the zero point)
#	  idsat {rise A fall A} (path current of the output stage, as the form
#	  composes it) lone {geometry-index {type model id A vth V gds S}}
#	  form {rise s fall s} tpd_form, ratio (tpd/tpd0), ratio_form,
#	  error (tpd_form - tpd)/tpd
#	  deck (transient deck), dcdeck.

proc ::docap::bodybias::sweep {kit cell pin out args} {
    set o [::docap::util::parseargs docap::bodybias {vnb {0 -0.3 -0.6 -0.9 -1.2 -1.5 -1.8}
        vpb {} slew "" load "" vector 0 outside 0} $args]
    foreach k {vnb vpb} {
        foreach v [dict get $o $k] {
            if {![::docap::util::number $v]} {
                return -code error "docap::bodybias: -$k value \"$v\" is not a number"
            }
        }
    }
    ::docap::util::checkbool docap::bodybias -outside [dict get $o outside]
    set arc ""
    foreach a [::docap::arcs::arcs $kit $cell] {
        if {[dict get $a related_pin] eq $pin && [dict get $a pin] eq $out} { set arc $a }
    }
    if {$arc eq ""} {
        return -code error "docap::bodybias: no arc from \"$pin\" to \"$out\" in $cell"
    }
    if {[dict get $arc timing_type] ne "combinational"} {
        return -code error "docap::bodybias: arc $pin->$out of $cell is [dict get $arc timing_type], only combinational arcs are swept"
    }
    set vi [dict get $o vector]
    set nv [llength [dict get $arc vectors]]
    if {![string is integer -strict $vi] || $vi < 0 || $vi >= $nv} {
        return -code error "docap::bodybias: -vector \"$vi\" out of range 0..[expr {$nv-1}]"
    }
    set g [::docap::kit::grid $kit $cell $out $pin]
    set slew [dict get $o slew]; set load [dict get $o load]
    if {$slew eq ""} { set slew [lindex [dict get $g slews] 3] }
    if {$load eq ""} { set load [lindex [dict get $g loads] 3] }
    foreach {k v} [list slew $slew load $load] {
        if {![::docap::util::number $v] || $v <= 0} {
            return -code error "docap::bodybias: -$k \"$v\" must be a positive number"
        }
    }
    # the bias points: the zero point first, then VNB with VPB on its
    # rail, then VPB with VNB on its rail
    set biases [list {0.0 0.0}]
    foreach v [dict get $o vnb] { lappend biases [list [expr {double($v)}] 0.0] }
    foreach v [dict get $o vpb] { lappend biases [list 0.0 [expr {double($v)}]] }
    set uniq {}
    foreach b $biases { if {$b ni $uniq} { lappend uniq $b } }
    set biases $uniq
    foreach b $biases {
        set why [outside {*}$b]
        if {$why ne "" && ![dict get $o outside]} {
            return -code error "docap::bodybias: bias VNB-VGND [lindex $b 0] V, VPB-VPWR [lindex $b 1] V is outside the stated validity range ($why); pass -outside 1 to run it anyway, marked"
        }
    }
    set cs [dict get $kit cap_scale]
    set ts [dict get $kit time_scale]
    set vdd [dict get $kit vdd]
    set mc [::docap::analytic::modelcards $kit $cell]
    set side [lindex [dict get $arc vectors] $vi]
    set model [::docap::analytic::Model $kit $cell $arc [list $side] [expr {$load * $cs}] 1]
    set fit [::docap::analytic::fitted_n $kit]
    set n [lindex $fit 0]
    set form0 [::docap::analytic::delay $kit $cell $arc [expr {$slew * $ts}] [expr {$load * $cs}] idsat -n $n -vector $vi]
    set geo [Geometries $mc]
    set decks {}
    foreach b $biases {
        lappend decks [TranDeck $kit $cell $arc $side $model $slew $load {*}$b]
        lappend decks [DcDeck $kit $cell $mc $geo {*}$b]
    }
    set rs [::docap::ngspice::run $decks "body bias $cell $pin->$out"]
    set points {}
    set vbm {}
    foreach b $biases {tr dc} $rs {
        lassign $b vnb vpb
        set p [Tran $kit $mc $model $tr]
        set lone [Dc $geo $dc]
        if {$vbm eq ""} { set vbm [dict get $lone vbm] }
        dict unset lone vbm
        dict set p vnb $vnb
        dict set p vpb $vpb
        dict set p outside [outside $vnb $vpb]
        dict set p lone $lone
        dict set p dcdeck [dict get $dc deck]
        dict set p deck [dict get $tr deck]
        set p [dict merge $p [Form $kit $mc $model $n $geo $lone]]
        lappend points $p
    }
    # against the zero point
    set p0 [lindex $points 0]
    set out_ {}
    foreach p $points {
        dict set p dvthn [expr {[dict get $p vthn] - [dict get $p0 vthn]}]
        dict set p dvthp [expr {[dict get $p vthp] - [dict get $p0 vthp]}]
        dict set p ratio [expr {[dict get $p tpd] / [dict get $p0 tpd]}]
        dict set p ratio_form [expr {[dict get $p tpd_form] / [dict get $p0 tpd_form]}]
        dict set p error [expr {([dict get $p tpd_form] - [dict get $p tpd]) / [dict get $p tpd]}]
        lappend out_ $p
    }
    return [dict create cell $cell pin $pin out $out slew $slew load $load n $n fit $fit \
        validity [validity] vbm $vbm form0 $form0 points $out_ \
        switch [dict create rise [Switch $model rise] fall [Switch $model fall]]]
}

# docap::bodybias::Supplies --
#
#	The supply lines of a deck with the wells biased.

proc ::docap::bodybias::Supplies {kit nl vnb vpb} {
    set vdd [dict get $kit vdd]
    set sup {}
    foreach p [concat [dict get $nl power] [dict get $nl ground] [dict get $nl wells]] {
        switch -- $p {
            VNB { set v $vnb }
            VPB { set v [expr {$vdd + $vpb}] }
            VGND - VSS { set v 0.0 }
            default { set v $vdd }
        }
        lappend sup "V$p $p 0 $v"
    }
    if {"VNB" ni [dict get $nl wells] || "VPB" ni [dict get $nl wells]} {
        return -code error "docap::bodybias: [dict get $nl cell] has no VNB/VPB well pins to bias (wells: [dict get $nl wells])"
    }
    return [join $sup \n]
}

# docap::bodybias::Head --
#
#	The head map of a deck at a bias.

proc ::docap::bodybias::Head {kit nl title vnb vpb} {
    set map [::docap::deck::head $kit $nl $title]
    dict set map SUPPLIES [Supplies $kit $nl $vnb $vpb]
    dict set map HEAD [::docap::deck::fill head $map]
    dict set map VNB $vnb
    dict set map VPB [expr {[dict get $kit vdd] + $vpb}]
    return $map
}

# docap::bodybias::TranDeck --
#
#	The transient deck of one bias: vth at each edge's final vector, then
#	the rising and the falling input edge measured as the tables do
#	(docap::measure::Deck's delay points: same ramp, thresholds, step,
#	stop and retries).

proc ::docap::bodybias::TranDeck {kit cell arc side model slew load vnb vpb} {
    set nl [::docap::netlist::get $kit $cell]
    set vdd [dict get $kit vdd]
    set cs [dict get $kit cap_scale]
    set th [::docap::measure::Thresholds $kit]
    set retries $::docap::measure::retries
    set pin [dict get $arc related_pin]
    set out [dict get $arc pin]
    set ins [dict get $nl inputs]
    set src [lmap p $ins {string cat "VIN_$p $p 0 pwl(0 0 1 0)"}]
    set loads [lmap o [dict get $nl outputs] {
        string cat "CLOAD_$o $o 0 " [expr {$o eq $out ? max($load*$cs, 1e-18) : 1e-18}]
    }]
    # vth of every device at the vector each output edge ends in
    set op {}
    set n [llength $ins]
    foreach e {rise fall} {
        set vf [dict get $model $e vf]
        for {set i 0} {$i < $n} {incr i} {
            set l [expr {(($vf >> ($n-1-$i)) & 1) ? $vdd : 0.0}]
            lappend op "alter @VIN_[lindex $ins $i]\[pwl\] = \[ 0 $l 1 $l \]"
        }
        lappend op op
        set echo "DOCAP vth_$e"
        set k 0
        foreach d [dict get $nl devices] {
            lappend op "let bb_t$k = @[::docap::analytic::DevPath $d]\[vth\]"
            append echo " \$&bb_t$k"
            incr k
        }
        lappend op "echo \"$echo\"" "destroy all"
    }
    # the two input edges of the arc, each with its output edge
    set edge [lindex [dict get $arc edges] [lsearch -exact [dict get $arc vectors] $side]]
    set pairs [list rise $edge fall [expr {$edge eq "rise" ? "fall" : "rise"}]]
    set body {}
    set t0 10e-12
    foreach {dir oe} $pairs {
        lassign [::docap::measure::ramp $kit $slew $dir $t0] pwl dur
        foreach p $ins {
            if {$p eq $pin} {
                lappend body "alter @VIN_$p\[pwl\] = \[ $pwl \]"
            } else {
                set l [expr {[dict get $side $p] ? $vdd : 0.0}]
                lappend body "alter @VIN_$p\[pwl\] = \[ 0 $l 1 $l \]"
            }
        }
        set cin [expr {$dir eq "rise" ? "rise=1" : "fall=1"}]
        set vin [dict get $th input_threshold_pct_$dir]
        set tstop [expr {$t0 + $dur + 2e-9 + 4.0 * 20e3 * $load * $cs}]
        set tmax [::docap::measure::tstep $dur]
        set meas [::docap::measure::edgemeas $th "v($pin)" $vin $cin "v($out)" $oe bb_d bb_s]
        # stop once the output is past 95 % of its swing and the input
        # past 95 % of its own (as the tables' decks stop)
        set sw [expr {$oe eq "rise" ? "v($out) > [expr {0.95*$vdd}]" : "v($out) < [expr {0.05*$vdd}]"}]
        set iw [expr {$dir eq "rise" ? "v($pin) > [expr {0.95*$vdd}]" : "v($pin) < [expr {0.05*$vdd}]"}]
        set stop "stop when $sw when $iw"
        lappend body "* input $dir, output $oe" \
            "let bb_tstop = $tstop" "let bb_tmax = $tmax" "let bb_tries = 0" \
            "let bb_d = -1e30" "let bb_s = -1e30" "delete all" $stop \
            "while (bb_d < -1e29 or bb_s < -1e29) and (bb_tries < $retries)" \
            "let bb_tlast = bb_tstop" "tran \$&bb_tmax \$&bb_tstop 0 \$&bb_tmax" {*}$meas \
            "let bb_tstop = bb_tstop * 4" "let bb_tries = bb_tries + 1" "end" \
            "echo \"DOCAP d_$oe \$&bb_d \$&bb_s \$&bb_tlast\"" "destroy all"
    }
    set map [Head $kit $nl "body bias of $cell $pin->$out, VNB $vnb V, VPB [expr {$vdd + $vpb}] V, slew $slew load $load" $vnb $vpb]
    dict set map VDD $vdd
    dict set map INPUTS [join $src \n]
    dict set map LOADS [join $loads \n]
    dict set map OP [join $op \n]
    dict set map RETRIES $retries
    dict set map BODY [join $body \n]
    return [::docap::deck::fill bodybias $map]
}

# docap::bodybias::Tran --
#
#	Values of a transient deck: delays, transitions and vth.

proc ::docap::bodybias::Tran {kit mc model r} {
    set v [::docap::ngspice::values $r {d_rise d_fall} 3]
    set devs [dict keys [dict get $mc devices]]
    set t [::docap::ngspice::values $r {vth_rise vth_fall} [llength $devs]]
    set res [dict create]
    foreach e {rise fall} {
        lassign [dict get $v d_$e] d s tlast
        if {$d < -1e29 || $s < -1e29 || $d <= 0 || $s <= 0 || $d >= $tlast} {
            return -code error "docap::bodybias: output $e delay $d s, transition $s s (simulated to $tlast s) in deck [dict get $r deck]: not a measurement"
        }
        dict set res delay $e $d
        dict set res transition $e [expr {$s / [dict get $kit slew_derate_from_library]}]
        foreach dn $devs x [dict get $t vth_$e] { dict set res vth $e $dn $x }
    }
    dict set res tpd [expr {([dict get $res delay rise] + [dict get $res delay fall]) / 2.0}]
    # the switching device of each output stage, in the state its edge
    # ends in: the fall edge's is an NMOS, the rise edge's a PMOS
    dict set res vthn [expr {abs([dict get $res vth fall [Switch $model fall]])}]
    dict set res vthp [expr {abs([dict get $res vth rise [Switch $model rise]])}]
    return $res
}

# docap::bodybias::Switch --
#
#	The switching device of the output stage of an edge.

proc ::docap::bodybias::Switch {model e} {
    return [dict get [lindex [dict get $model $e stages] end] switch]
}

# docap::bodybias::Geometries --
#
#	Distinct devices (model w l type) of a cell, each with the devices
#	of that geometry.
#
# Results:
#	list of {model w l type {device names}}

proc ::docap::bodybias::Geometries {mc} {
    set geo [dict create]
    dict for {name dev} [dict get $mc devices] {
        dict lappend geo [list [dict get $dev model] [dict get $dev w] [dict get $dev l] [dict get $dev type]] $name
    }
    set out {}
    dict for {g names} $geo { lappend out [list {*}$g $names] }
    return $out
}

# docap::bodybias::DcDeck --
#
#	The saturation-current deck of one bias: one lone device per
#	geometry, source on its rail, bulk on the biased well.

proc ::docap::bodybias::DcDeck {kit cell mc geo vnb vpb} {
    set nl [::docap::netlist::get $kit $cell]
    set scale [dict get $nl scale]
    set pw [lindex [dict get $nl power] 0]
    set gn [lindex [dict get $nl ground] 0]
    set vdd [dict get $kit vdd]
    set lines {}; set body {}
    set seen {}
    set k 0
    foreach g $geo {
        lassign $g model w l type
        set ws [format %.6g [expr {$w / $scale}]]
        set ls [format %.6g [expr {$l / $scale}]]
        if {$type eq "n"} {
            lappend lines "Xbb$k bdd$k $pw $gn VNB $model w=$ws l=$ls" "VDS$k bdd$k 0 $vdd"
        } else {
            lappend lines "Xbb$k bdd$k $gn $pw VPB $model w=$ws l=$ls" "VDS$k bdd$k 0 0"
        }
        set p [string tolower "@m.xbb$k.m$model"]
        lappend body "let bb_i$k = abs(i(VDS$k))" "let bb_t$k = $p\[vth\]" "let bb_g$k = $p\[gds\]" \
            "echo \"DOCAP lone$k \$&bb_i$k \$&bb_t$k \$&bb_g$k\""
        if {$type ni $seen} {
            lappend seen $type
            lappend body "echo \"DOCAPMOD $type\"" "showmod [string range $p 1 end] : vbm" "echo \"DOCAPMOD end\""
        }
        incr k
    }
    set src [lmap p [dict get $nl inputs] {string cat "VIN_$p $p 0 0"}]
    set map [Head $kit $nl "saturation currents of the devices of $cell under body bias VNB $vnb V, VPB [expr {$vdd + $vpb}] V" $vnb $vpb]
    dict set map INPUTS [join $src \n]
    dict set map DEVICES [join $lines \n]
    dict set map BODY [join $body \n]
    return [::docap::deck::fill bodybias_idsat $map]
}

# docap::bodybias::Dc --
#
#	Values of a saturation-current deck.
#
# Results:
#	dict: k -> {type model id vth gds} per geometry index, vbm {type V}.

proc ::docap::bodybias::Dc {geo r} {
    set keys {}
    for {set k 0} {$k < [llength $geo]} {incr k} { lappend keys lone$k }
    set v [::docap::ngspice::values $r $keys 3]
    set res [dict create]
    set k 0
    foreach g $geo {
        lassign [dict get $v lone$k] id vt gd
        if {$id <= 0 || $gd <= 0} {
            return -code error "docap::bodybias: device [lindex $g 0] w=[lindex $g 1] l=[lindex $g 2] gave Idsat $id A, gds $gd S in deck [dict get $r deck]"
        }
        dict set res $k [dict create type [lindex $g 3] model [lindex $g 0] id $id vth $vt gds $gd]
        incr k
    }
    set vbm [dict create]
    set sect ""
    foreach line [split [dict get $r text] \n] {
        if {[regexp {^DOCAPMOD (\S+)} $line -> t]} { set sect [expr {$t eq "end" ? "" : $t}]; continue }
        if {$sect ne "" && [regexp {^\s*vbm\s+(\S+)\s*$} $line -> x] && [string is double -strict $x]} {
            dict set vbm $sect $x
        }
    }
    foreach g $geo {
        if {![dict exists $vbm [lindex $g 3]]} {
            return -code error "docap::bodybias: ngspice gave no vbm for the [lindex $g 3] device [lindex $g 0] in deck [dict get $r deck]"
        }
    }
    dict set res vbm $vbm
    return $res
}

# docap::bodybias::Form --
#
#	The idsat form at one bias: each stage t = 2*fd*2*C*Vdd/(n*I), C of
#	docap::analytic at zero bias, I the stage's path current composed
#	from this bias's lone-device currents as docap::analytic composes it
#	(fingers in parallel add, series devices add as 1/I).
#
# Results:
#	dict: form {rise s fall s}, tpd_form, idsat {rise A fall A} (the
#	output stage's path current).

proc ::docap::bodybias::Form {kit mc model n geo lone} {
    set vdd [dict get $kit vdd]
    set ofgeo [dict create]
    set k 0
    foreach g $geo {
        foreach name [lindex $g 4] { dict set ofgeo $name $k }
        incr k
    }
    set res [dict create]
    foreach e {rise fall} {
        set fd [expr {[dict get $kit output_threshold_pct_$e] / 100.0}]
        set total 0.0
        foreach s [dict get $model $e stages] {
            set ii 0.0
            foreach d [dict get $s path] {
                set i 0.0
                foreach p [::docap::analytic::Parallel $mc $d] {
                    set i [expr {$i + [dict get $lone [dict get $ofgeo $p] id]}]
                }
                set ii [expr {$ii + 1.0 / $i}]
            }
            set I [expr {1.0 / $ii}]
            set te [expr {2.0 * [dict get $s C] * $vdd / ($n * $I)}]
            set total [expr {$total + 2.0 * $fd * $te}]
        }
        dict set res form $e $total
        dict set res idsat $e $I
    }
    dict set res tpd_form [expr {([dict get $res form rise] + [dict get $res form fall]) / 2.0}]
    return $res
}
