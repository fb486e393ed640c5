# analytic.test --
#
#	Tests of the analytic pin-capacitance and delay forms (analytic.tcl)
#	and the least-squares fits (fit.tcl). The constants of the paper's
#	worked example (Kurnaz et al. section 3) are the paper's own inputs;
#	every other number comes from our ngspice runs.
#
#	Run: DOCAP_QUIET=1 tclsh tests/analytic.test

package require tcltest 2
namespace import ::tcltest::*
configure {*}$argv

set repo [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $repo lib]
package require docap

set kit [::docap::kit::open {pdk sky130A lib sky130_fd_sc_hd corner tt netlist spice pdk_root "" temp "" vdd ""}]

proc near {a b rel} { expr {abs($a - $b) <= $rel * abs($b)} }

# --- paper constants and worked example ------------------------------

test analytic-1.1 {0.8814 = arctanh(1/sqrt 2) to 4 digits} -body {
    set c [dict get [::docap::analytic::paper_example] const]
    format %.4f $c
} -result 0.8814

test analytic-1.2 {halfswing at f = 1/2 is eq. (12)} -body {
    set t [::docap::analytic::halfswing 1e-12 1e-4 1e-3]
    near $t [expr {0.8814 * 1e-12 / sqrt(1e-4 * 1e-3)}] 1e-4
} -result 1

test analytic-1.3 {worked example: tau_PLH = 1.26 ns from the paper's inputs} -body {
    set t [dict get [::docap::analytic::paper_example] tplh]
    format %.2f [expr {$t * 1e9}]
} -result 1.26

# RK4 on C dv/dt = I - beta (v-VT)^2 - v/ro from v = VT: the time each
# criterion of ro_criteria is first met (an independent solution of eq. 13)
proc ro_rk4 {C I beta VT ro} {
    set f {{v C I beta VT ro} {expr {($I - $beta*($v-$VT)**2 - $v/$ro) / $C}}}
    # final square-law current (steady state of eq. 13)
    set xinf [expr {(-1.0/$ro + sqrt(1.0/($ro*$ro) - 4.0*$beta*($VT/$ro - $I))) / (2.0*$beta)}]
    set tests [dict create output {$sq + $v/$ro >= $I/2} sqlaw_final {$sq >= $beta*$xinf**2/2} sqlaw_I {$sq >= $I/2}]
    set v $VT; set t 0.0; set h 1e-13; set out [dict create]
    while {[dict size $out] < 3 && $t < 1e-7} {
        set k1 [apply $f $v $C $I $beta $VT $ro]
        set k2 [apply $f [expr {$v + $h/2*$k1}] $C $I $beta $VT $ro]
        set k3 [apply $f [expr {$v + $h/2*$k2}] $C $I $beta $VT $ro]
        set k4 [apply $f [expr {$v + $h*$k3}] $C $I $beta $VT $ro]
        set vn [expr {$v + $h/6*($k1 + 2*$k2 + 2*$k3 + $k4)}]
        set tn [expr {$t + $h}]
        set v $vn; set t $tn
        set sq [expr {$beta*($v-$VT)**2}]
        # the end of the first step where the criterion holds (0.1 ps)
        dict for {k cond} $tests {
            if {![dict exists $out $k] && [expr $cond]} { dict set out $k $t }
        }
    }
    return $out
}

test analytic-1.4 {r_o = 100 kohm (eqs. 13-16), the paper's example by three criteria: 1.141 ns (eq. 15/16 as coded: transistor current with the r_o leak reaches I/2), 1.341 ns (square-law current at half its final value), 1.615 ns (square-law current at I/2); the paper's 1.4 ns lies between the last two} -body {
    set e [::docap::analytic::paper_example]
    set r [dict get $e ro_criteria]
    puts "    r_o variant: eq. 15/16 as coded [format %.4f [expr {[dict get $r output]*1e9}]] ns, square-law current at half its final value [format %.4f [expr {[dict get $r sqlaw_final]*1e9}]] ns, at I/2 [format %.4f [expr {[dict get $r sqlaw_I]*1e9}]] ns (paper: 1.4 ns); without r_o [format %.4f [expr {[dict get $e tplh]*1e9}]] ns, v(t1) = [format %.4f [dict get $e v1_ro]] V"
    list [near [dict get $e tplh_ro] 1.1411e-9 1e-3] [expr {[dict get $e tplh_ro] == [dict get $r output]}] \
        [near [dict get $r sqlaw_final] 1.3413e-9 1e-3] [near [dict get $r sqlaw_I] 1.6151e-9 1e-3]
} -result {1 1 1 1}

test analytic-1.5 {r_o criteria: each closed form agrees with a numerical (RK4) solution of eq. (13) to 1e-3} -body {
    set C 274.223e-15; set beta 737.389e-6; set I 50e-6; set VT 0.714; set ro 100e3
    set r [::docap::analytic::ro_criteria $C $I $beta $VT $ro]
    set n [ro_rk4 $C $I $beta $VT $ro]
    set out {}
    foreach k {output sqlaw_final sqlaw_I} {
        lappend out $k [near [dict get $r $k] [dict get $n $k] 1e-3]
    }
    # the coded criterion is halfswing_ro's
    lappend out [near [dict get [::docap::analytic::halfswing_ro $C $I $beta $VT $ro] t] [dict get $n output] 1e-3]
} -result {output 1 sqlaw_final 1 sqlaw_I 1 1}

test analytic-1.6 {r_o form tends to eq. (11) for large r_o} -body {
    set r [::docap::analytic::halfswing_ro 274.223e-15 50e-6 737.389e-6 0.714 1e12]
    near [dict get $r t] [::docap::analytic::halfswing 274.223e-15 50e-6 737.389e-6] 1e-4
} -result 1

# --- fit.tcl ----------------------------------------------------------

test fit-1.1 {n recovered from exact points} -body {
    set pts {}
    foreach cl {1e-15 5e-15 2e-14} {
        lappend pts [list $cl 1.8 3e-4 1.5e-4 [expr {$cl*1.8/3.7*(1/3e-4 + 1/1.5e-4)}]]
    }
    set f [::docap::fit::n $pts]
    list [format %.6f [dict get $f n]] [expr {[dict get $f rel_rms] < 1e-9}]
} -result {3.700000 1}

test fit-1.2 {generic linear least squares} -body {
    set f [::docap::fit::linear {{1 0} {1 1} {1 2}} {1 3 5}]
    lmap x [dict get $f x] {format %.6f $x}
} -result {1.000000 2.000000}

test fit-1.3 {bad point is an error naming the value} -body {
    ::docap::fit::n {{1e-15 1.8 abc 1e-4 1e-11}}
} -returnCodes error -match glob -result {*Idsatn "abc"*}

# --- model cards ------------------------------------------------------

test analytic-2.1 {Cox of nfet_01v8 from toxe is positive and physical; nfet and pfet differ} -body {
    set mc [::docap::analytic::modelcards $kit sky130_fd_sc_hd__mux2i_1]
    set n ""; set p ""
    dict for {name d} [dict get $mc devices] {
        if {[dict get $d model] eq "sky130_fd_pr__nfet_01v8" && $n eq ""} { set n $d }
        if {[string match *pfet* [dict get $d model]] && $p eq ""} { set p $d }
    }
    set coxn [dict get $n cox]; set coxp [dict get $p cox]
    puts "    Cox nfet [format %.4g $coxn] F/m^2 (toxe [dict get $n card toxe] m), pfet_hvt [format %.4g $coxp] F/m^2 (toxe [dict get $p card toxe] m); u0 nfet [format %.4g [dict get $n u0]], pfet [format %.4g [dict get $p u0]] m^2/Vs; vth nfet [dict get $n inst vth], pfet [dict get $p inst vth] V"
    list [expr {$coxn > 2e-3 && $coxn < 5e-2}] [expr {$coxn != $coxp}] \
        [expr {[dict get $n card cjs] != [dict get $p card cjs]}] \
        [expr {[dict get $n beta] != [dict get $p beta]}] [file exists [dict get $mc deck]]
} -result {1 1 1 1 1}

test analytic-2.2 {pfet_01v8_hvt carries a per-instance delvto in the continuous set, none in the discrete set (its corners refit each bin)} -body {
    set out {}
    foreach m {continuous discrete} {
        set km [::docap::kit -netlist spice -corner tt -models $m]
        set mc [::docap::analytic::modelcards $km sky130_fd_sc_hd__mux2i_1]
        lappend out $m [expr {[dict get $mc devices X0 inst delvto] != 0}]
    }
    set out
} -cleanup { set kit [::docap::kit::open {pdk sky130A lib sky130_fd_sc_hd corner tt netlist spice pdk_root "" temp "" vdd ""}] } -result {continuous 1 discrete 0}

# At exactly zero junction bias BSIM4 (b4v5ld.c) adds the sidewall term
# even when its perimeter P - W is negative (P = 0 in the kit netlists);
# in reverse bias it skips it, as Junction does. Compare reverse-biased
# terminals only.
test analytic-2.3 {junction formula at the DC reverse bias equals ngspice's capbd/capbs} -body {
    set mc [::docap::analytic::modelcards $kit sky130_fd_sc_hd__fa_1]
    set bad {}; set n 0
    dict for {name d} [dict get $mc devices] {
        foreach t {d s} q {capbd capbs} {
            set v [dict get $mc vectors 0 nodes [dict get $d $t]]
            set vb [dict get $mc vectors 0 nodes [dict get $d b]]
            if {abs($v - $vb) < 1e-3} continue
            incr n
            set c [dict get [::docap::analytic::Junction $d $t $v $v $vb [dict get $kit temp]] total]
            if {![near $c [dict get $d inst $q] 2e-3]} { lappend bad "$name $t $c [dict get $d inst $q]" }
        }
    }
    list [expr {$n > 5}] $bad
} -result {1 {}}

# --- pin capacitance --------------------------------------------------

test analytic-3.1 {mux2i_1 S: overlap and junction positive, junction >= overlap} -body {
    set o [::docap::analytic::pincap $kit sky130_fd_sc_hd__mux2i_1 S overlap]
    set j [::docap::analytic::pincap $kit sky130_fd_sc_hd__mux2i_1 S junction]
    foreach m {o j} {
        set r [set $m]
        puts "    mux2i_1 S [dict get $r method]: held [format %.4f [expr {[dict get $r rise held]*1e15}]] fF, switching [format %.4f [expr {[dict get $r rise switching]*1e15}]] fF, miller [format %.4f [expr {[dict get $r rise miller]*1e15}]] fF"
    }
    puts "    note: [dict get $j note]"
    set ok {}
    foreach e {rise fall} {
        foreach k {held switching} {
            lappend ok [expr {[dict get $o $e $k] > 0 && [dict get $j $e $k] >= [dict get $o $e $k]}]
        }
    }
    set ok
} -result {1 1 1 1}

test analytic-3.2 {dropping the Miller doubling lowers the switching cap} -body {
    set a [::docap::analytic::pincap $kit sky130_fd_sc_hd__mux2i_1 S overlap]
    set b [::docap::analytic::pincap $kit sky130_fd_sc_hd__mux2i_1 S overlap -miller 0]
    list [expr {[dict get $b rise switching] < [dict get $a rise switching]}] \
        [expr {[dict get $b rise miller] == 0.0}]
} -result {1 1}

test analytic-3.6 {planted fault, judged against SPICE: Miller dropped on the pin of the mission cells where overlap is the largest share moves the overlap view beyond 10 % of fresh SPICE and beyond the view's own error spread, or GAPS.md lists it} -body {
    set cells [lmap c {a2bb2o_1 mux2i_1 fa_1 ebufn_2 nor3_4 xnor2_1 clkinv_8 o311ai_2} {string cat sky130_fd_sc_hd__ $c}]
    set r [::docap::validate::MillerFault $kit $cells]
    puts "    [::docap::validate::line $r]"
    list [dict get $r pin] [::docap::gaps::judge fault/miller/mission [dict get $r caught] \
        [format "%s: |error| against SPICE %s (tolerance %s), the view's own spread %s" [dict get $r pin] \
        [::docap::validate::Pct [dict get $r error]] [::docap::validate::Pct [dict get $r tolerance]] \
        [::docap::validate::Pct [dict get $r spread]]]]
} -match glob -result {a2bb2o_1/A2_N *}

test analytic-3.3 {plain netlists: the note says ad/as/pd/ps are zero} -body {
    set j [::docap::analytic::pincap $kit sky130_fd_sc_hd__mux2i_1 S junction]
    string match *ad=as=pd=ps=0* [dict get $j note]
} -result 1

test analytic-3.5 {-drains 1 adds the junctions of driven diffusion nodes} -body {
    set j [::docap::analytic::pincap $kit sky130_fd_sc_hd__mux2i_1 S junction]
    set d [::docap::analytic::pincap $kit sky130_fd_sc_hd__mux2i_1 S junction -drains 1]
    puts "    mux2i_1 S junction -drains 1: switching [format %.4f [expr {[dict get $d rise switching]*1e15}]] fF"
    expr {[dict get $d rise switching] > [dict get $j rise switching]}
} -result 1

test analytic-3.4 {unknown method and pin are errors naming the value} -body {
    list [catch {::docap::analytic::pincap $kit sky130_fd_sc_hd__mux2i_1 S spice} m1] $m1 \
        [catch {::docap::analytic::pincap $kit sky130_fd_sc_hd__mux2i_1 Q overlap} m2] $m2
} -match glob -result {1 *"spice"* 1 *"Q"*}

# --- delay ------------------------------------------------------------

proc fa_arc {} {
    foreach a [::docap::arcs::arcs $::kit sky130_fd_sc_hd__fa_1] {
        if {[dict get $a related_pin] eq "CIN" && [dict get $a pin] eq "COUT"} { return $a }
    }
}

test analytic-4.1 {fa_1 CIN->COUT by sqlaw, sqlaw_ro, idsat: positive, finite; reported against our spice} -body {
    set arc [fa_arc]
    set sp [lindex [::docap::analytic::spicedelay $kit sky130_fd_sc_hd__fa_1 $arc 0.1 {0.01}] 0]
    puts "    fa_1 CIN->COUT slew 0.1 ns load 0.01 pF: spice rise [format %.1f [expr {[dict get $sp rise]*1e12}]] ps, fall [format %.1f [expr {[dict get $sp fall]*1e12}]] ps"
    set ok {}
    foreach m {sqlaw sqlaw_ro idsat} {
        set r [::docap::analytic::delay $kit sky130_fd_sc_hd__fa_1 $arc 0.1e-9 0.01e-12 $m]
        puts "    $m: cell_rise [format %.1f [expr {[dict get $r cell_rise]*1e12}]] ps, cell_fall [format %.1f [expr {[dict get $r cell_fall]*1e12}]] ps, rise_transition [format %.1f [expr {[dict get $r rise_transition]*1e12}]] ps, fall_transition [format %.1f [expr {[dict get $r fall_transition]*1e12}]] ps[expr {$m eq "idsat" ? ", n = [format %.3f [dict get $r n]]" : ""}]"
        foreach k {cell_rise cell_fall rise_transition fall_transition} {
            set v [dict get $r $k]
            lappend ok [expr {$v > 0 && $v < 1e-8}]
        }
    }
    lsort -unique $ok
} -result 1

test analytic-4.2 {fa_1 CIN->COUT goes through two stages (a_76_199# then COUT)} -body {
    set r [::docap::analytic::delay $kit sky130_fd_sc_hd__fa_1 [fa_arc] 0.1e-9 0.01e-12 sqlaw]
    lmap s [dict get $r rise stages] {dict get $s node}
} -result {a_76_199# COUT}

test analytic-4.3 {step-input forms: delay does not depend on slew} -body {
    set a [::docap::analytic::delay $kit sky130_fd_sc_hd__fa_1 [fa_arc] 0.01e-9 0.01e-12 sqlaw]
    set b [::docap::analytic::delay $kit sky130_fd_sc_hd__fa_1 [fa_arc] 1.0e-9 0.01e-12 sqlaw]
    expr {[dict get $a cell_rise] == [dict get $b cell_rise]}
} -result 1

test analytic-4.4 {delay grows with load} -body {
    set a [::docap::analytic::delay $kit sky130_fd_sc_hd__fa_1 [fa_arc] 0.1e-9 0.01e-12 idsat]
    set b [::docap::analytic::delay $kit sky130_fd_sc_hd__fa_1 [fa_arc] 0.1e-9 0.05e-12 idsat]
    expr {[dict get $b cell_fall] > [dict get $a cell_fall]}
} -result 1

test analytic-4.5 {n of the idsat form is fitted on our inv_1 transients} -body {
    set f [::docap::analytic::calibrate $kit]
    puts "    n = [format %.4f [dict get $f n]] on [llength [dict get $f points]] loads of inv_1 at slew [dict get $f slew] ns, rms residual [format %.2f [expr {[dict get $f residual_rms]*1e12}]] ps, relative rms [format %.3f [dict get $f rel_rms]]"
    expr {[dict get $f n] > 0.5 && [dict get $f n] < 20}
} -result 1

test analytic-4.6 {bad method is an error naming it} -body {
    ::docap::analytic::delay $kit sky130_fd_sc_hd__fa_1 [fa_arc] 0.1e-9 0.01e-12 elmore
} -returnCodes error -match glob -result {*"elmore"*}

# --- views ------------------------------------------------------------

# A spice-shaped view of one cell built here in Tcl: the arcs and grids of the
# kit, every table entry a placeholder 0.1 (the shape is what matters).
proc fake_view {cell} {
    set nl [::docap::netlist::get $::kit $cell]
    set d [dict create area 1.0 inputs {} outputs {}]
    foreach p [dict get $nl inputs] {
        dict set d inputs $p {capacitance 0.001 rise_capacitance 0.001 fall_capacitance 0.001}
    }
    foreach o [dict get $nl outputs] {
        dict set d outputs $o [dict merge [::docap::arcs::function $::kit $cell $o] {max_capacitance 1 timings {}}]
    }
    foreach a [::docap::arcs::arcs $::kit $cell] {
        set g [::docap::kit::grid $::kit $cell [dict get $a pin] [dict get $a related_pin]]
        set tabs {}
        foreach tb {cell_rise cell_fall rise_transition fall_transition} {
            dict set tabs $tb [lmap s [dict get $g slews] {lmap l [dict get $g loads] {expr {0.1}}}]
        }
        set od [dict get $d outputs [dict get $a pin]]
        dict lappend od timings [dict create related_pin [dict get $a related_pin] \
            timing_type [dict get $a timing_type] timing_sense [dict get $a timing_sense] \
            index_1 [dict get $g slews] index_2 [dict get $g loads] tables $tabs vectors {}]
        dict set d outputs [dict get $a pin] $od
    }
    return [dict create $cell $d]
}

proc same_shape_positive {a b} {
    # every timing of b has the tables of a's, same row/column counts,
    # positive finite entries
    set ok {}
    dict for {cell cd} $a {
        dict for {o od} [dict get $cd outputs] {
            foreach ta [dict get $od timings] tb [dict get $b $cell outputs $o timings] {
                lappend ok [expr {[dict get $ta index_1] eq [dict get $tb index_1] && [dict get $ta index_2] eq [dict get $tb index_2]}]
                foreach tab {cell_rise cell_fall rise_transition fall_transition} {
                    set ra [dict get $ta tables $tab]; set rb [dict get $tb tables $tab]
                    lappend ok [expr {[llength $ra] == [llength $rb]}]
                    foreach x $ra y $rb {
                        lappend ok [expr {[llength $x] == [llength $y]}]
                        foreach v $y {
                            lappend ok [expr {[string is double -strict $v] && $v > 0 && $v < 1e6}]
                        }
                    }
                }
            }
        }
    }
    return [lsort -unique $ok]
}

test analytic-5.1 {view sqlaw of clkinv_8: positive finite tables of the spice shape, recomputed} -body {
    set d [fake_view sky130_fd_sc_hd__clkinv_8]
    set v [::docap::analytic::view $kit sqlaw $d]
    set t [lindex [dict get $v sky130_fd_sc_hd__clkinv_8 outputs Y timings] 0]
    set row [lindex [dict get $t tables cell_rise] 0]
    list [same_shape_positive $d $v] [expr {[lindex $row end] > [lindex $row 0]}] \
        [expr {[lindex $row 0] != 0.1}] \
        [expr {[dict get $v sky130_fd_sc_hd__clkinv_8 inputs A capacitance] != 0.001}]
} -result {1 1 1 1}

test analytic-5.2 {view overlap keeps the spice tables and replaces the pin caps} -body {
    set d [fake_view sky130_fd_sc_hd__clkinv_8]
    set v [::docap::analytic::view $kit overlap $d]
    set p [dict get $v sky130_fd_sc_hd__clkinv_8 inputs A]
    list [expr {[dict get $v sky130_fd_sc_hd__clkinv_8 outputs] eq [dict get $d sky130_fd_sc_hd__clkinv_8 outputs]}] \
        [expr {[dict get $p capacitance] > 0 && [dict get $p capacitance] != 0.001}] \
        [expr {[dict get $p capacitance] == ([dict get $p rise_capacitance] + [dict get $p fall_capacitance]) / 2.0}]
} -result {1 1 1}

test analytic-5.3 {view idsat of ebufn_2: the three-state arcs keep the spice tables} -body {
    set d [fake_view sky130_fd_sc_hd__ebufn_2]
    set v [::docap::analytic::view $kit idsat $d]
    set kept {}
    foreach ta [dict get $d sky130_fd_sc_hd__ebufn_2 outputs Z timings] tb [dict get $v sky130_fd_sc_hd__ebufn_2 outputs Z timings] {
        lappend kept [dict get $tb timing_type] [expr {[dict get $ta tables] eq [dict get $tb tables]}]
    }
    list [same_shape_positive $d $v] $kept
} -result {1 {combinational 0 three_state_disable 1 three_state_enable 1}}

test analytic-5.4 {fitted_n is {n rms rel_rms}} -body {
    lassign [::docap::analytic::fitted_n $kit] n rms rel
    puts "    fitted n = [format %.4f $n], rms [format %.2f [expr {$rms*1e12}]] ps, rel_rms [format %.3f $rel]"
    expr {$n > 0.5 && $n < 20 && $rms > 0 && $rel > 0}
} -result 1

test analytic-5.5 {delay takes SI units: library units are refused} -body {
    ::docap::analytic::delay $kit sky130_fd_sc_hd__fa_1 [fa_arc] 0.1 0.01 sqlaw
} -returnCodes error -match glob -result {*SI units*}

cleanupTests
