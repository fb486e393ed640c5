# seq_history.test -- sequential stimuli at every corner and from every
# history (issue 24): every constraint point of dfxtp_1 and edfxtp_1
# placed at ss_n40C_1v60 (decks built) and two simulated, a planted
# bracket fault named; dfsbp_2's walk at ss_n40C_1v60 (its step doubled
# where an output settles late); and the three values an independent simulation
# found optimistic, each checked from every history on Magic netlists at
# tt, a few grid points each: dfrtp_1 removal_rising, dlrtp_1
# removal_falling (a latch's, against its closing edge) and sdfxtp_1
# hold_rising by fresh runs at the written value +- 5 ps from every
# history (docap::seq::char::probeentries), dfstp_1 SET_B->Q preset
# against an independent deck with the clock at either level.
source [file join [file dirname [file normalize [info script]]] common.tcl]

# --- placement at ss_n40C_1v60: the kit's ss grids have slews up to 5 ns
set kss [docap::kit -pdk sky130A -lib sky130_fd_sc_hd -corner ss_n40C_1v60 -netlist magic]

# every point of a cell built into a deck; the constraint entries of the
# kit's grids covered and the constraint points (histories) placed
proc placed {k cell} {
    set full [docap::kit::fullname $k $cell]
    set f [docap::seq::char::Prepare $k $full]
    lassign [docap::seq::char::Points $k $full $f] pts meta
    set nl [docap::netlist::get $k $full]
    set entries [dict create]; set n 0
    foreach pt $pts m $meta {
        docap::seq::deck::deck $k $nl [list $pt] placement
        lassign $m id where tab ri ci
        if {[lindex $where 0] eq "in" && [lindex $where 3] ne "min_pulse_width"} {
            dict set entries [list $where $tab $ri $ci] 1
            incr n
        }
    }
    return [list [dict size $entries] $n]
}

test hist-1.1 {every constraint point of dfxtp_1 is placed at ss_n40C_1v60 (D setup/hold: 36 entries, 2 clock phases each)} -body {
    placed $kss dfxtp_1
} -result {36 72}

test hist-1.2 {every constraint point of edfxtp_1 is placed at ss_n40C_1v60 (D, DE: 72 entries, every side vector, 2 clock phases)} -body {
    placed $kss edfxtp_1
} -result {72 216}

test hist-1.3 {dfxtp_1 D setup at ss_n40C_1v60 where the fixed bracket could not be placed (CLK 5 ns, D 0.01 ns) and the other corner of the grid: simulated from both clock phases} -body {
    set full [docap::kit::fullname $kss dfxtp_1]
    set ents [docap::seq::char::entries $kss $full [dict create pin D type setup_rising table rise_constraint points {{2 0} {0 2}}]]
    lmap e $ents { list [dict get $e i],[dict get $e j] [llength [dict get $e histories]] [expr {abs([dict get $e value]) < 10.0}] }
} -result {{0,2 2 1} {2,0 2 1}}

# the walk at ss_n40C_1v60: dfsbp_2's Q rises 1.47 ns after CLK, beyond
# the walk's 1.5 ns step's sample (1.35 ns): read at that step, the change
# was given to the next step's pin. The step is doubled while an output
# crosses Vdd/2 later than half a step.
# the walk's step doubles until every output has settled: dfsbp_2 at
# ss_n40C_1v60 takes 6 ns with either model set. With the continuous set
# its Q settles 1.57 ns after CLK in the 3 ns walk, past half the step
# (1.49 ns before the Magic netlist's devices carried their length of
# diffusion, docap::lod, when 3 ns was enough); the discrete set's ss
# pull-up is slower still
set kssc [docap::kit -pdk sky130A -lib sky130_fd_sc_hd -corner ss_n40C_1v60 -netlist magic -models continuous]
test hist-1.6 {dfsbp_2's function at ss_n40C_1v60, read from a walk whose step was doubled: to 6 ns with the continuous set and with the discrete set} -body {
    set out {}
    foreach kx [list $kssc $kss] {
        set full [docap::kit::fullname $kx dfsbp_2]
        set f [docap::seq::function $kx $full]
        lappend out [dict get $kx models] [dict get $f kind] [dict get $f clocked_on] [dict get $f next_state] [dict get $f preset] [dict get $f functions] \
            [expr {[docap::seq::walkstep $kx $full] / 1e-9}]
    }
    set out
} -result {continuous ff CLK D !SET_B {Q IQ Q_N IQ_N} 6.0 discrete ff CLK D !SET_B {Q IQ Q_N IQ_N} 6.0}

test hist-1.7 {planted fault: without the settling check the 1.5 ns walk of dfsbp_2 at ss_n40C_1v60 (continuous set) is misread (an output change given to a CLK fall)} -setup {
    set savedc $docap::seq::cache
    set docap::seq::cache [dict create]
    set docap::seq::settled 2.0
} -body {
    catch {docap::seq::function $kssc [docap::kit::fullname $kssc dfsbp_2]} err
    list [string match "*more than one pin edge (CLK rise, CLK fall)*" $err] [expr {[docap::seq::walkstep $kssc [docap::kit::fullname $kssc dfsbp_2]] / 1e-9}]
} -cleanup {
    set docap::seq::settled 0.5
    set docap::seq::cache $savedc
} -result {1 1.5}

set k [kit_tt magic]

test hist-1.4 {planted fault: a bracket with no margin (pass end at the ramps' touch) fails at its pass end, an error naming cell, pin, constraint, table, grid point and history} -setup {
    set saved $docap::seq::char::times
    dict set docap::seq::char::times margin 0.0
} -body {
    set full [docap::kit::fullname $k dfxtp_1]
    catch {docap::seq::char::entries $k $full [dict create pin D type setup_rising table rise_constraint points {{0 0}}]} err
    regexp {dfxtp_1 D setup_rising rise_constraint \(0,0\) CLK [0-9.]+ D [0-9.]+, history IQ=0, (long|short) CLK phase[^)]*\): the pass end of the bracket \(x = [^)]+\) fails} $err
} -cleanup {
    set docap::seq::char::times $saved
} -result 1

test hist-1.5 {planted fault: a bracket wider than the room the point was placed for cannot be placed, an error naming the point} -body {
    set full [docap::kit::fullname $k dfxtp_1]
    set f [docap::seq::char::Prepare $k $full]
    lassign [docap::seq::char::Points $k $full $f] pts meta
    set i [lsearch -glob -index 1 $meta {in D CLK setup_rising*}]
    set pt [lindex $pts $i]
    dict set pt xpass [expr {10 * [dict get $pt xpass]}]
    catch {docap::seq::deck::deck $k [docap::netlist::get $k $full] [list $pt] planted} err
    regexp {point s[0-9]+ \(dfxtp_1 D setup_rising (rise|fall)_constraint \(0,0\) [^)]*\) cannot be placed: the PWL of D is not increasing} $err
} -result 1

# --- the three defects, Magic netlists at tt

# probe results in short: "i,j pass fail histories"
proc probed {pr} {
    lmap r $pr { list [dict get $r i],[dict get $r j] [dict get $r pass] [dict get $r fail] [llength [dict get $r histories]] }
}
proc shifted {ents dv} {
    lmap e $ents { dict set e value [expr {[dict get $e value] + $dv}] }
}

set fr [docap::kit::fullname $k dfrtp_1]
set rem [docap::seq::char::entries $k $fr [dict create pin RESET_B type removal_rising table rise_constraint points {{0 0} {2 2}}]]

test hist-2.1 {dfrtp_1 removal_rising: the written value + 5 ps passes and - 5 ps fails, from IQ 0 and IQ 1 before the reset (fresh runs)} -body {
    probed [docap::seq::char::probeentries $k $fr $rem 5e-12]
} -result {{0,0 1 1 2} {2,2 1 1 2}}

test hist-2.2 {planted fault: the removal 20 ps earlier is caught (fails at + 5 ps)} -body {
    probed [docap::seq::char::probeentries $k $fr [shifted $rem -0.020] 5e-12]
} -result {{0,0 0 1 2} {2,2 0 1 2}}

# a latch's recovery and removal are related to its closing edge
# (recovery_falling/removal_falling of dlrtp_1, GATE active high): the
# latch opened while RESET_B is asserted, then closed by the related
# edge. Against the opening edge, the open latch passed D whatever the
# release time, and removal failed at the pass end of its bracket.
set fl [docap::kit::fullname $k dlrtp_1]

test hist-2.3 {dlrtp_1 recovery and removal points: GATE opens while RESET_B is asserted and the related edge closes the latch (no point is placed against the opening edge)} -body {
    set f [docap::seq::char::Prepare $k $fl]
    lassign [docap::seq::char::Points $k $fl $f] pts meta
    set seen {}
    foreach pt $pts m $meta {
        set type [lindex $m 1 3]
        if {$type ni {recovery_falling removal_falling}} continue
        lassign [dict get $pt pins GATE] init edges
        lassign [dict get $pt pins RESET_B] rinit redges
        # GATE's last edge closes it at the reference time, after an
        # opening edge that comes after RESET_B's assert
        set last [lindex $edges end]; set open [lindex $edges end-1]
        dict set seen $type [expr {[lindex $last 2] == 0 && [lindex $last 0] == [lindex [dict get $pt tref] 0]
            && [lindex $open 2] == 1 && [lindex $open 0] > [lindex $redges 0 0] && [lindex $redges 0 2] == 0}]
    }
    set seen
} -result {recovery_falling 1 removal_falling 1}

test hist-2.4 {dlrtp_1 removal_falling: the written value + 5 ps passes and - 5 ps fails, from IQ 0 and IQ 1 before the reset (fresh runs)} -body {
    set rl [docap::seq::char::entries $k $fl [dict create pin RESET_B type removal_falling table rise_constraint points {{0 0} {2 2}}]]
    probed [docap::seq::char::probeentries $k $fl $rl 5e-12]
} -result {{0,0 1 1 2} {2,2 1 1 2}}

test hist-2.5 {planted fault: dlrtp_1's removal 20 ps earlier is caught (fails at + 5 ps)} -body {
    probed [docap::seq::char::probeentries $k $fl [shifted $rl -0.020] 5e-12]
} -result {{0,0 0 1 2} {2,2 0 1 2}}

set fs [docap::kit::fullname $k sdfxtp_1]
set holds {}
foreach p {D SCD SCE} {
    lappend holds $p [docap::seq::char::entries $k $fs [dict create pin $p type hold_rising table rise_constraint points {{0 0}}]]
}

test hist-3.1 {sdfxtp_1 hold_rising at the fastest slews (D, SCD, SCE): + 5 ps passes and - 5 ps fails from every side vector and clock phase (fresh runs)} -body {
    lmap {p ents} $holds { list $p [probed [docap::seq::char::probeentries $k $fs $ents 5e-12]] }
} -result {{D {{0,0 1 1 4}}} {SCD {{0,0 1 1 4}}} {SCE {{0,0 1 1 4}}}}

test hist-3.2 {planted fault: each hold 20 ps earlier is caught (fails at + 5 ps)} -body {
    lmap {p ents} $holds { list $p [probed [docap::seq::char::probeentries $k $fs [shifted $ents -0.020] 5e-12]] }
} -result {{D {{0,0 0 1 4}}} {SCD {{0,0 0 1 4}}} {SCE {{0,0 0 1 4}}}}

# --- dfstp_1 SET_B->Q preset against an independent deck

# PWL of an input: the kit's driver ramps placed by their input-threshold
# crossing (found here, not by docap's deck code); edges {t50 slew level}
proc ipwl {k init edges} {
    set vdd [dict get $k vdd]
    set out [list 0 [expr {$init * $vdd}]]
    foreach e $edges {
        lassign $e t50 sl lv
        set dir [expr {$lv ? "rise" : "fall"}]
        lassign [docap::measure::ramp $k $sl $dir 0.0] pts
        set vth [expr {[dict get $k input_threshold_pct_$dir] / 100.0 * $vdd}]
        set off ""
        foreach {ta va} [lrange $pts 0 end-2] {tb vb} [lrange $pts 2 end] {
            if {$off eq "" && $tb ne "" && ($va - $vth) * ($vb - $vth) <= 0 && $va != $vb} {
                set off [expr {$ta + ($vth - $va) / ($vb - $va) * ($tb - $ta)}]
            }
        }
        foreach {t v} [lrange $pts 2 end] { lappend out [format %.6e [expr {$t50 - $off + $t}]] $v }
    }
    return $out
}

# the preset delay (library units) with the clock left at level clk: D=0
# loaded by a clock pulse, SET_B falling at slew sl, Q loaded with c
proc presetcheck {k cell sl c clk} {
    set nl [docap::netlist::get $k $cell]
    set vdd [dict get $k vdd]
    set ts [dict get $k time_scale]
    set fast [lindex [dict get $k driver_waveform slews] 0]
    lassign [docap::measure::ramp $k $sl fall 0.0] pts dur
    set t0 2.0e-9
    set ck [list [list 0.5e-9 $fast 1]]
    if {!$clk} { lappend ck [list 1.2e-9 $fast 0] }
    set ta [expr {$t0 + $dur}]
    set src [list "VCLK CLK 0 PWL([ipwl $k 0 $ck])" "VD D 0 0" "VSET SET_B 0 PWL([ipwl $k 1 [list [list $ta $sl 0]]])"]
    set map [docap::deck::head $k $nl "independent preset check"]
    set map [dict create HEAD [docap::deck::fill head $map] SOURCES [join $src \n] OUT Q \
        LOAD [expr {$c * [dict get $k cap_scale]}] TSTEP 1e-12 TSTOP [format %.4e [expr {$ta + $dur + 3e-9 + 2e4 * $c * [dict get $k cap_scale]}]] \
        PIN SET_B VIN [expr {[dict get $k input_threshold_pct_fall] / 100.0 * $vdd}] INEDGE fall \
        VOUT [expr {[dict get $k output_threshold_pct_rise] / 100.0 * $vdd}] OUTEDGE rise]
    set r [lindex [docap::ngspice::run [list [docap::deck::fill seq_async_check $map]] "preset check"] 0]
    return [expr {[dict get [docap::ngspice::values $r check 1] check] / $ts}]
}

set fp [docap::kit::fullname $k dfstp_1]
set pre [docap::seq::char::entries $k $fp [dict create pin SET_B type preset table rise points {{0 0} {3 3}}]]
set g [docap::kit::grid $k $fp Q SET_B]
set indep [lmap e $pre {
    set sl [lindex [dict get $g slews] [dict get $e i]]; set c [lindex [dict get $g loads] [dict get $e j]]
    list [presetcheck $k $fp $sl $c 1] [presetcheck $k $fp $sl $c 0]
}]

# within 2 %: the written cell_rise against the slower of the two clock
# levels in the independent deck
proc within2 {written indep} {
    set w [expr {max([lindex $indep 0], [lindex $indep 1])}]
    expr {abs($written - $w) <= 0.02 * $w}
}

test hist-4.1 {dfstp_1 SET_B->Q preset cell_rise within 2 % of the slower clock level in an independent deck (CLK high and low at the SET_B edge)} -body {
    lmap e $pre ind $indep { list [dict get $e i],[dict get $e j] [within2 [lindex [dict get $e value] 0] $ind] }
} -result {{0,0 1} {3,3 1}}

test hist-4.2 {the clock high at SET_B's fall is the slower history (by more than 10 %), so the clock-low value alone misses the 2 % gate} -body {
    lmap e $pre ind $indep {
        set low [lindex [lindex [lsearch -inline -index 0 [dict get $e histories] "history CLK at 0"] 1] 0]
        list [dict get $e i],[dict get $e j] [expr {[lindex $ind 0] > 1.1 * [lindex $ind 1]}] [within2 $low $ind]
    }
} -result {{0,0 1 0} {3,3 1 0}}

cleanupTests
