# run.tcl --
#
#	Study: does loading a cell's output with real next-stage input pins,
#	instead of a plain capacitor of the same total capacitance, change
#	its NLDM values (delay at 50 %, transition 20-80 %), and is that a
#	cause of the gap between docap's tables and the kit's?
#
#	Own decks (studies/load_pin/load.sp), not docap's engine; docap is
#	used for the kit's header, the Magic netlists with wiring resistance
#	(-netlist magic_rc), the model file (the kit's tt section of
#	sky130.lib.spice, inlined, all models: docap::deck::models section)
#	and the deck head conventions (docap::deck::head). Per cell, arc and
#	grid point (the kit's own index_1/index_2 at the given indices):
#	  (i)  a capacitor C = index_2 on the output;
#	  (ii) N sky130_fd_sc_hd__inv_1 (C <= 46 fF) or inv_4 (above) on the
#	       output, each driving its own 2 fF, plus a top-up capacitor,
#	       N = floor(C / per-pin C) so that the pins' capacitance (the
#	       charge drawn by the pins over a full swing / Vdd, measured in
#	       a calibration deck, rise and fall apart) plus the top-up is C.
#	Both load variants hang behind a 0 V source (VAM) whose charge over
#	the run is measured again in every run, so the realised total is
#	reported (the pins' charge in situ + the top-up).
#	The input is the kit's normalized driver waveform for the slew; delay
#	from the input's 50 % crossing to the output's last 50 % crossing,
#	transition between the 20 % and 80 % crossings / slew_derate.
#	With -docap 1 it also runs docap's own engine (docap::measure::
#	arctables, the worst over the sensitising vectors, as docap's tables)
#	at the same points, to give docap's error against the kit.
#
#	taskset -c 3 tclsh studies/load_pin/run.tcl ?-dir /tmp/h_load?
#	    ?-cells {...}? ?-slews {0 3 6}? ?-loads {0 2 3 6}? ?-docap 1?
#	    ?-stepscale 1? (the maximum time step of the cells' runs times this)
#
#	Writes its decks and logs under -dir, the results as a Tcl dict
#	(results.tcl) and Markdown tables (tables.md) there, and prints the
#	tables. One ngspice at a time.

set here [file dirname [file normalize [info script]]]
lappend auto_path [file join [file dirname [file dirname $here]] lib]
package require docap

set o [docap::util::parseargs run.tcl {
    dir /tmp/h_load cells {} slews {0 3 6} loads {0 2 3 6} docap 1
    pinsmall inv_1 pinlarge inv_4 switch 46e-15 pinload 2e-15 calib 10 stepscale 1} $argv]
set dir [dict get $o dir]
file mkdir $dir

# cell related-pin output kit-timing-sense side-inputs: the first
# sensitising vector docap::arcs::arcs finds for the arc (the kit's
# tables carry no "when"; xnor2_1 A has two groups, the negative_unate
# one, B = 0, is used)
set arcs {
    nor3_4   A    Y    negative_unate {B 0 C 0}
    clkinv_8 A    Y    negative_unate {}
    o311ai_2 A1   Y    negative_unate {A2 0 A3 0 B1 1 C1 1}
    xnor2_1  A    Y    negative_unate {B 0}
    mux2i_1  A0   Y    negative_unate {A1 0 S 0}
    nand2_1  A    Y    negative_unate {B 1}
    a2bb2o_1 A1_N X    negative_unate {A2_N 0 B1 0 B2 0}
    fa_1     A    COUT positive_unate {B 0 CIN 1}
    buf_1    A    X    positive_unate {}
}
set cells [dict get $o cells]
if {$cells eq ""} { foreach {c - - - -} $arcs { lappend cells $c } }

set k [docap::kit -pdk sky130A -lib sky130_fd_sc_hd -corner tt -netlist magic_rc -jobs 1]
set ::docap::deck::models section
set vdd [dict get $k vdd]
set ts [dict get $k time_scale]
set cs [dict get $k cap_scale]
set derate [dict get $k slew_derate_from_library]
foreach e {rise fall} {
    set vth($e) [expr {[dict get $k input_threshold_pct_$e] / 100.0 * $vdd}]
    set vo($e) [expr {[dict get $k output_threshold_pct_$e] / 100.0 * $vdd}]
    set vlo($e) [expr {[dict get $k slew_lower_threshold_pct_$e] / 100.0 * $vdd}]
    set vhi($e) [expr {[dict get $k slew_upper_threshold_pct_$e] / 100.0 * $vdd}]
}
# the kit's .spiceinit settings (ngbehavior hsa, one thread) beside the decks
file copy -force [file join [file dirname [file dirname $here]] templates spiceinit.sp] [file join $dir .spiceinit]
set f [open [file join $here load.sp]]; set template [read $f]; close $f

# ramp --
#
#	PWL points of the kit's normalized driver waveform for a slew
#	(library units), linear in the slew between the waveform's rows;
#	the ramp starts at t0. Returns {pwl duration-s}.

proc ramp {slew dir t0} {
    global k vdd ts
    set wf [dict get $k driver_waveform]
    set slews [dict get $wf slews]; set rows [dict get $wf times]
    set n [llength $slews]
    set i 0
    while {$i < $n-2 && $slew > [lindex $slews [expr {$i+1}]]} { incr i }
    set s0 [lindex $slews $i]; set s1 [lindex $slews [expr {$i+1}]]
    set f [expr {($slew - $s0) / ($s1 - $s0)}]
    set pwl [list 0 [expr {$dir eq "rise" ? 0.0 : $vdd}]]
    foreach v [dict get $wf volts] a [lindex $rows $i] b [lindex $rows [expr {$i+1}]] {
        lappend pwl [expr {$t0 + ($a + $f*($b-$a)) * $ts}] [expr {$dir eq "rise" ? $v*$vdd : (1.0-$v)*$vdd}]
    }
    return [list $pwl [expr {[lindex $pwl end-1] - $t0}]]
}

# kittables --
#
#	The kit's tt tables of an arc: dict index_1 index_2 cell_rise
#	cell_fall rise_transition fall_transition (library units).

proc kittables {cell pin out sense} {
    global k
    set g [docap::liberty::cellblock [dict get $k liberty] [docap::kit::fullname $k $cell]]
    foreach p [docap::liberty::groups $g pin] {
        if {[lindex [dict get $p name] 0] ne $out} continue
        foreach t [docap::liberty::groups $p timing] {
            if {[docap::liberty::attr $t related_pin] ne $pin} continue
            if {[docap::liberty::attr $t timing_sense ""] ne $sense} continue
            set r [dict create]
            foreach tab {cell_rise cell_fall rise_transition fall_transition} {
                set tg [lindex [docap::liberty::groups $t $tab] 0]
                if {$tab eq "cell_rise"} {
                    dict set r index_1 [docap::liberty::numbers [docap::liberty::attr $tg index_1]]
                    dict set r index_2 [docap::liberty::numbers [docap::liberty::attr $tg index_2]]
                }
                dict set r $tab [docap::liberty::numbers [docap::liberty::attr $tg values]]
            }
            return $r
        }
    }
    return -code error "no kit timing $pin -> $out ($sense) in $cell"
}

# deck --
#
#	Fill load.sp. nl: the DUT's netlist dict ("" for the calibration
#	deck), inputs/load: lines, runs: list of run dicts (key in out idir
#	oedge pwl tstop tmax ctop).

proc deck {title nl includes dutfile inputs load runs} {
    global k template vth vo vlo vhi vdd
    set map [docap::deck::head $k $nl $title]
    if {$dutfile eq ""} { dict set map DUT "* none: the calibration deck" }
    set body {}
    foreach r $runs {
        set in [dict get $r in]; set out [dict get $r out]
        set ie [dict get $r idir]; set oe [dict get $r oedge]
        set final [expr {$oe eq "rise" ? $vdd : 0.0}]
        lappend body "* run [dict get $r key]" \
            "alter @VIN_$in\[pwl\] = \[ [dict get $r pwl] \]"
        if {[dict get $r ctop] ne ""} { lappend body "alter CTOP = [dict get $r ctop]" }
        lappend body "let lp_tstop = [dict get $r tstop]" "let lp_tmax = [dict get $r tmax]" \
            "let lp_tries = 0" "let lp_ok = 0" \
            "while (lp_ok < 0.5) and (lp_tries < 3)" \
            "let lp_d = -1e30" "let lp_s = -1e30" "let lp_q = -1e30" \
            "tran \$&lp_tmax \$&lp_tstop 0 \$&lp_tmax"
        if {$out ne ""} {
            lappend body "meas tran lp_d trig v($in) val=$vth($ie) $ie=1 targ v($out) val=$vo($oe) $oe=LAST"
            if {$oe eq "rise"} {
                lappend body "meas tran lp_s trig v($out) val=$vlo(rise) rise=LAST targ v($out) val=$vhi(rise) rise=LAST"
            } else {
                lappend body "meas tran lp_s trig v($out) val=$vhi(fall) fall=LAST targ v($out) val=$vlo(fall) fall=LAST"
            }
            set node $out
        } else {
            set node $in
        }
        # the charge through VAM up to the 50 % crossing of the node (the
        # output's last, or the driving ramp's in the calibration deck)
        set c50 [expr {$out ne "" ? "$oe=LAST" : "$ie=1"}]
        lappend body "let lp_qh = -1e30" "meas tran lp_t50 when v($node)=$vo($oe) $c50" \
            "meas tran lp_qh integ i(VAM) from=0 to=\$&lp_t50"
        lappend body "meas tran lp_q integ i(VAM)" \
            "let lp_v = v($node)" "let lp_ve = lp_v\[length(lp_v)-1\]" \
            "let lp_ok = abs(lp_ve - $final) lt [expr {0.002*$vdd}]" \
            "let lp_tstop = lp_tstop * 3" "let lp_tries = lp_tries + 1" "end" \
            "echo \"LP [dict get $r key] \$&lp_d \$&lp_s \$&lp_q \$&lp_ve \$&lp_ok \$&lp_qh\"" "destroy all"
    }
    dict set map INCLUDES [join [lmap p $includes {string cat ".include \"$p\""}] \n]
    dict set map INPUTS [join $inputs \n]
    dict set map LOAD [join $load \n]
    dict set map BODY [join $body \n]
    set m {}
    dict for {key v} $map { lappend m "{{$key}}" $v }
    return [string map $m $template]
}

# spice --
#
#	Run a deck with ngspice -b in dir (one at a time); returns dict key
#	-> {d s q vend ok}; an error names a run without a value.

proc spice {name text} {
    global dir
    set sp [file join $dir $name.sp]; set log [file join $dir $name.log]
    set f [open $sp w]; puts -nonewline $f $text; close $f
    set t0 [clock milliseconds]
    set here [pwd]; cd $dir
    set rc [catch {exec ngspice -b $name.sp >& $name.log} err]
    cd $here
    set f [open $log]; set txt [read $f]; close $f
    set res [dict create]
    foreach l [split $txt \n] {
        if {[regexp {^LP (\S+) (.*)$} $l -> key vals]} { dict set res $key $vals }
    }
    puts stderr [format "%-28s %6.1f s, %d runs" $name [expr {([clock milliseconds]-$t0)/1000.0}] [dict size $res]]
    if {![dict size $res]} { return -code error "$name: no results ($err), see $log" }
    return $res
}

proc num {x} { expr {[string is double -strict $x] && $x > -1e29} }

# the netlists: the cells' and the two load cells'
set nls [dict create]
foreach c [concat $cells [list [dict get $o pinsmall] [dict get $o pinlarge]]] {
    dict set nls $c [docap::netlist::get $k [docap::kit::fullname $k $c]]
}
set results [dict create]
dict set results commit [exec git -C [file dirname [file dirname $here]] rev-parse --short HEAD]

# --- calibration: the charge per pin over a full swing / Vdd, rise and fall
set pincap [dict create]
set ncal [dict get $o calib]
foreach lc [list [dict get $o pinsmall] [dict get $o pinlarge]] {
    set pnl [dict get $nls $lc]
    set load [list "VAM drv pins 0"]
    for {set i 0} {$i < $ncal} {incr i} {
        lappend load "XP$i pins VGND VNB VPB VPWR po$i [dict get $pnl cell]" "CP$i po$i 0 [dict get $o pinload]"
    }
    set runs {}
    foreach si {0 3 6} {
        set slew [lindex [dict get [kittables inv_1 A Y negative_unate] index_1] $si]
        foreach ie {rise fall} {
            lassign [ramp $slew $ie 10e-12] pwl dur
            lappend runs [dict create key $ie,$si in drv out "" idir $ie oedge $ie pwl $pwl \
                tstop [expr {10e-12 + $dur + 1e-9}] tmax [expr {max(0.5e-12, min($dur/50.0, 2e-12))}] ctop ""]
        }
    }
    set r [spice calib_$lc [deck "calibration $lc x$ncal" [dict get $nls $lc] {} "" \
        [list "VIN_drv drv 0 pwl(0 0 1 0)"] $load $runs]]
    foreach e {rise fall} {
        set qs {}
        dict for {key v} $r {
            lassign [split $key ,] ie si
            if {$ie ne $e} continue
            lassign $v d s q ve ok qh
            if {!$ok} { return -code error "calibration $lc $key did not settle ($ve)" }
            dict set pincap $lc frac,$key [expr {$qh / $q}]
            lappend qs [expr {abs($q) / $vdd / $ncal}]
        }
        dict set pincap $lc $e [expr {[tcl::mathop::+ {*}$qs] / [llength $qs]}]
        dict set pincap $lc ${e}_spread [expr {[tcl::mathfunc::max {*}$qs] - [tcl::mathfunc::min {*}$qs]}]
    }
    puts stderr "pin $lc: rise [format %.4g [expr {[dict get $pincap $lc rise]*1e15}]] fF fall [format %.4g [expr {[dict get $pincap $lc fall]*1e15}]] fF"
}
dict set results pincap $pincap

# --- the cells
foreach c $cells {
    set a [dict get [dict create {*}[concat {*}[lmap {cc p ou se si} $arcs {list $cc [list $p $ou $se $si]}]]] $c]
    lassign $a pin out sense side
    set nl [dict get $nls $c]
    set kt [kittables $c $pin $out $sense]
    dict set results cells $c kit $kt
    dict set results cells $c arc $a
    set inputs {}
    foreach p [dict get $nl inputs] {
        if {$p eq $pin} { lappend inputs "VIN_$p $p 0 pwl(0 0 1 0)"; continue }
        set l [expr {[dict get $side $p] ? $vdd : 0.0}]
        lappend inputs "VIN_$p $p 0 $l"
    }
    set others [lmap x [dict get $nl outputs] {if {$x eq $out} continue; string cat "CTOK_$x $x 0 1e-18"}]
    foreach li [dict get $o loads] {
        set cap [expr {[lindex [dict get $kt index_2] $li] * $cs}]
        # pins: the load cell, N and the top-up per output edge
        set lc [expr {$cap <= [dict get $o switch] ? [dict get $o pinsmall] : [dict get $o pinlarge]}]
        set cp [expr {max([dict get $pincap $lc rise], [dict get $pincap $lc fall])}]
        set n [expr {int(floor($cap / $cp))}]
        foreach variant {cap pins} {
            if {$variant eq "pins" && $n == 0} {
                dict set results cells $c load $li pins none "C [format %.3g [expr {$cap*1e15}]] fF is below one $lc pin"
                continue
            }
            set includes {}
            if {$variant eq "cap"} {
                set load [list "VAM $out ld 0" "CLOAD ld 0 $cap"]
            } else {
                set pnl [dict get $nls $lc]
                set includes [list [dict get $pnl file]]
                set load [list "VAM $out pins 0" "CTOP $out 0 1e-18"]
                for {set i 0} {$i < $n} {incr i} {
                    lappend load "XP$i pins VGND VNB VPB VPWR po$i [dict get $pnl cell]" "CP$i po$i 0 [dict get $o pinload]"
                }
                dict set results cells $c load $li pins [dict create cell $lc n $n]
            }
            set runs {}
            foreach si [dict get $o slews] {
                set slew [lindex [dict get $kt index_1] $si]
                foreach ie {rise fall} {
                    set oe [expr {$sense eq "negative_unate" ? ($ie eq "rise" ? "fall" : "rise") : $ie}]
                    lassign [ramp $slew $ie 10e-12] pwl dur
                    set kd [lindex [dict get $kt cell_$oe] $si $li]
                    set kr [lindex [dict get $kt ${oe}_transition] $si $li]
                    set tstop [expr {10e-12 + $dur + 0.5e-9 + ($kd + 6.0*$kr) * $ts}]
                    set tr [expr {max(0.5e-12, min($dur/50.0, 2e-12))}]
                    set tmax [expr {max($tr, min($kr*$ts/100.0, 20e-12)) * [dict get $o stepscale]}]
                    set ctop ""
                    if {$variant eq "pins"} {
                        set ctop [expr {max($cap - $n * [dict get $pincap $lc $oe], 1e-18)}]
                    }
                    lappend runs [dict create key $si,$ie in $pin out $out idir $ie oedge $oe pwl $pwl \
                        tstop $tstop tmax $tmax ctop $ctop]
                }
            }
            set r [spice ${c}_L${li}_$variant [deck "$c $pin->$out load $li $variant" $nl $includes [dict get $nl file] \
                $inputs [concat $load $others] $runs]]
            dict for {key v} $r {
                lassign [split $key ,] si ie
                lassign $v d s q ve ok qh
                set oe [expr {$sense eq "negative_unate" ? ($ie eq "rise" ? "fall" : "rise") : $ie}]
                if {!$ok || ![num $d] || ![num $s]} {
                    puts stderr "$c load $li $variant $key: no value ($v)"
                    continue
                }
                set ctot [expr {abs($q)/$vdd}]
                if {$variant eq "pins"} {
                    set ctot [expr {$ctot + max($cap - $n * [dict get $pincap $lc $oe], 1e-18)}]
                }
                dict set results cells $c load $li $variant $si $oe [dict create \
                    delay [expr {$d/$ts}] trans [expr {$s/$ts/$derate}] ctot [expr {$ctot/$cs}] target [expr {$cap/$cs}] \
                    qfrac [expr {[num $qh] && $q != 0 ? $qh/$q : ""}]]
            }
        }
    }
}

# --- docap's own values at the same points (worst over the vectors)
if {[dict get $o docap]} {
    foreach c $cells {
        lassign [dict get $results cells $c arc] pin out sense side
        set kt [dict get $results cells $c kit]
        set full [docap::kit::fullname $k $c]
        set sl [lmap si [dict get $o slews] {lindex [dict get $kt index_1] $si}]
        set ld [lmap li [dict get $o loads] {lindex [dict get $kt index_2] $li}]
        foreach a [docap::arcs::arcs $k $full] {
            if {[dict get $a related_pin] ne $pin || [dict get $a pin] ne $out || [dict get $a timing_sense] ne $sense} continue
            set t0 [clock milliseconds]
            set t [lindex [docap::measure::arctables $k [list [dict create cell $full arc $a slews $sl loads $ld]]] 0]
            set w [docap::characterise::Worst [lmap {vi vt} $t {dict create tables $vt}]]
            dict set results cells $c docap $w
            puts stderr "docap $c: [expr {([clock milliseconds]-$t0)/1000.0}] s"
        }
    }
}

set f [open [file join $dir results.tcl] w]; puts $f $results; close $f

# --- tables
proc median {l} {
    set l [lsort -real $l]; set n [llength $l]
    if {!$n} { return "" }
    expr {$n % 2 ? [lindex $l [expr {$n/2}]] : ([lindex $l [expr {$n/2-1}]] + [lindex $l [expr {$n/2}]]) / 2.0}
}
proc pct {a b} { expr {100.0 * ($a - $b) / $b} }
set md {}
lappend md "Pin capacitance over a full swing (fF, mean over slews 0/3/6, max-min spread): [join [lmap lc [dict keys $pincap] {format "%s rise %.4f (%.1e) fall %.4f (%.1e)" $lc [expr {[dict get $pincap $lc rise]*1e15}] [expr {[dict get $pincap $lc rise_spread]*1e15}] [expr {[dict get $pincap $lc fall]*1e15}] [expr {[dict get $pincap $lc fall_spread]*1e15}]}] {; }]" ""
lappend md "Pins' charge drawn by the ramp's 50 % crossing / full-swing charge (calibration, slew index 0/3/6): [join [lmap lc [dict keys $pincap] {format "%s rise %s fall %s" $lc [join [lmap si {0 3 6} {format %.3f [dict get $pincap $lc frac,rise,$si]}] /] [join [lmap si {0 3 6} {format %.3f [dict get $pincap $lc frac,fall,$si]}] /]}] {; }]" ""
lappend md "| cell | slew i | load i | C fF | pins | realised C % | pins' charge by 50 % rise/fall | cell_rise (ii-i) % | cell_fall % | rise_tr % | fall_tr % | (ii-i) ps rise/fall delay | (i) vs kit % cr/cf/rt/ft | docap vs kit % cr/cf/rt/ft |" \
    "|---|---|---|---|---|---|---|---|---|---|---|---|---|---|"
set all [dict create]
foreach c $cells {
    set kt [dict get $results cells $c kit]
    foreach li [dict get $o loads] {
        foreach si [dict get $o slews] {
            set C [lindex [dict get $kt index_2] $li]
            set P [dict get $results cells $c load $li pins]
            set row [list $c $si $li [format %.3g [expr {$C*1e3}]]]
            if {[llength $P] == 2 && [lindex $P 0] eq "none"} {
                lappend row "none (below one pin)"
            } else {
                lappend row "[dict get $P n] x [dict get $P cell]"
            }
            set real {}; set fr {}; set eff {}; set ps {}; set vk {}; set vd {}
            foreach {tab oe q} {cell_rise rise delay cell_fall fall delay rise_transition rise trans fall_transition fall trans} {
                set kv [lindex [dict get $kt $tab] $si $li]
                set have [dict exists $results cells $c load $li cap $si $oe]
                if {$have} {
                    set iv [dict get $results cells $c load $li cap $si $oe $q]
                    lappend vk [format %+.1f [pct $iv $kv]]
                    dict lappend all vskit_$tab [pct $iv $kv]
                } else { lappend vk - }
                if {[dict exists $results cells $c docap $tab]} {
                    set dv [lindex [dict get $results cells $c docap $tab] [lsearch [dict get $o slews] $si] [lsearch [dict get $o loads] $li]]
                    lappend vd [format %+.1f [pct $dv $kv]]
                    dict lappend all docap_$tab [pct $dv $kv]
                } else { lappend vd - }
                if {$have && [dict exists $results cells $c load $li pins $si $oe]} {
                    set pv [dict get $results cells $c load $li pins $si $oe $q]
                    lappend eff [format %+.2f [pct $pv $iv]]
                    dict lappend all eff_$tab [pct $pv $iv]
                    set grp [expr {$li == [lindex [dict get $o loads] end] ? "big" : "small"}]
                    dict lappend all eff${grp}_$tab [pct $pv $iv]
                    # against the kit: |(i) - kit| and |(ii) - kit|, and
                    # whether the pins bring the value closer to the kit
                    foreach g [list all $grp] {
                        dict lappend all ki_${g}_$tab [expr {abs([pct $iv $kv])}]
                        dict lappend all kii_${g}_$tab [expr {abs([pct $pv $kv])}]
                        dict lappend all closer_${g}_$tab [expr {abs($pv - $kv) < abs($iv - $kv)}]
                    }
                    if {$q eq "delay"} { lappend ps [format %+.2f [expr {($pv - $iv)*1e3}]] }
                    if {$q eq "delay"} {
                        set x [dict get $results cells $c load $li pins $si $oe]
                        lappend real [format %+.2f [pct [dict get $x ctot] [dict get $x target]]]
                        lappend fr [expr {[dict get $x qfrac] ne "" ? [format %.3f [dict get $x qfrac]] : "-"}]
                    }
                } else { lappend eff -; if {$q eq "delay"} { lappend ps - } }
            }
            lappend row [join $real /] [join $fr /] {*}$eff [join $ps /] [join $vk /] [join $vd /]
            lappend md "| [join $row { | }] |"
        }
    }
}
lappend md "" "Medians (%): | table | (ii)-(i) all realised points | (ii)-(i) smaller loads | (ii)-(i) largest load index | (i) vs kit | docap vs kit |" "|---|---|---|---|---|---|"
foreach tab {cell_rise cell_fall rise_transition fall_transition} {
    set m {}
    foreach key [list eff_$tab effsmall_$tab effbig_$tab vskit_$tab docap_$tab] {
        lappend m [expr {[dict exists $all $key] ? [format "%+.2f (n %d, |max| %.2f)" [median [dict get $all $key]] [llength [dict get $all $key]] [tcl::mathfunc::max {*}[lmap x [dict get $all $key] {expr {abs($x)}}]]] : "-"}]
    }
    lappend md "| $tab | [join $m { | }] |"
}
lappend md "" "Against the kit, realised points (median |error| %, and the points where (ii) is closer to the kit than (i)):" \
    "| table | points | (i) | (ii) | (ii) closer |" "|---|---|---|---|---|"
foreach tab {cell_rise cell_fall rise_transition fall_transition} {
    foreach g {all small big} {
        if {![dict exists $all ki_${g}_$tab]} continue
        set cl [dict get $all closer_${g}_$tab]
        lappend md [format "| %s | %s | %.2f | %.2f | %d / %d |" $tab [dict get {all all small "smaller loads" big "largest load index"} $g] \
            [median [dict get $all ki_${g}_$tab]] [median [dict get $all kii_${g}_$tab]] [tcl::mathop::+ {*}$cl] [llength $cl]]
    }
}
set f [open [file join $dir tables.md] w]; puts $f [join $md \n]; close $f
puts [join $md \n]
