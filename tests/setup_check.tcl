# setup_check.tcl -- an independent check of the setup of a clock gate's
# enable and of a latch's data, for tests: its own deck
# (templates/setup_check.sp), its own stimuli and criterion, written
# apart from docap's sequential stimuli and decks (lib/docap/char/seq*).
# It uses from docap only the kit (models, netlist, the head of a deck,
# the driver waveform's ramp at a slew) and the ngspice pool.
#
# The cells are written out in this file, not taken from docap's function:
#   clock gate: the latch open while CLK is low, GCLK = CLK & latch,
#     the constraint taken at CLK's rise; the other enable pins at 0;
#   latch: open while GATE is high, Q follows D, the constraint taken at
#     GATE's fall.
# The criterion is the kit's: where the output must stay (a clock gate's
# enable falling) it stays within 10 % of Vdd of its level; where it
# must move, it ends at the new level and its delay (a clock gate: from
# CLK; a latch: from the data edge, the latch being transparent) is at
# most 10 % (violation_delay_degrade_pct) longer than with the data edge
# 1 ns (plus both ramps) before the capturing edge.
#
# Each history is the state of the pins before the constrained edge:
#   held      the constrained pin at its old level from the operating
#             point, the latch open since (never clocked);
#   clocked   the same, then a 1 ns pulse that closes the latch holding
#             the old level (a clock gate passes a GCLK pulse when the
#             old level is 1), opened again before the edge;
#   set       the constrained pin at its new level from the operating
#             point, set to its old level 0.2 ns before the room of the
#             edge begins, the latch open throughout (docap's clock-gate
#             history before the fix, for the falling enable);
#   clocked_new  the constrained pin at its new level, a 1 ns pulse that
#             closes the latch holding it, the pin set to its old level
#             while the latch is closed, the latch opened again.

namespace eval ::setupcheck {
    variable cells {
        sdlclkp_1 {kind gate clock CLK out GCLK enables {GATE SCE}}
        dlclkp_1 {kind gate clock CLK out GCLK enables {GATE}}
        dlxtp_1 {kind latch clock GATE out Q enables {D}}
    }
    variable histories {held clocked set clocked_new}
    variable glitch 0.1
    variable degrade 10.0
    variable tstep 0.49937e-12
    variable fast 0.01
    # the width of the clocked histories' pulse (s)
    variable pulse 1e-9
    # this checkout's deck template (read here, whichever docap is loaded)
    variable template [file join [file dirname [file dirname [file normalize [info script]]]] templates setup_check.sp]
}

# PWL text of a pin: edges {t50 slew level}, each the kit's driver ramp
# placed by its input-threshold crossing (found here by a walk of the
# ramp's points)
proc ::setupcheck::Pwl {k init edges} {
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

proc ::setupcheck::Dur {k sl} {
    return [lindex [docap::measure::ramp $k $sl rise 0.0] 1]
}

# The stimulus of one history at skew x (s): {pins from tref tc tend};
# pins: pin -> {init edges}; tref the reference of the delay (CLK's or
# the data edge's threshold crossing).
proc ::setupcheck::Stim {k cell p d sc sd x hist} {
    variable cells
    variable fast
    variable pulse
    set c [dict get $cells $cell]
    set clk [dict get $c clock]
    set nd [expr {1 - $d}]
    # the latch's open level and the capturing edge's level
    lassign [expr {[dict get $c kind] eq "gate" ? {0 1} : {1 0}}] open cap
    set closed [expr {1 - $open}]
    set pins [dict create]
    foreach q [dict get $c enables] { dict set pins $q [list 0 {}] }
    set ck {}
    switch -- $hist {
        held { set pinit $nd; set pe {}; set tA 0.3e-9 }
        clocked {
            set pinit $nd; set pe {}
            lappend ck [list 0.3e-9 $fast $closed] [list [expr {0.3e-9 + $pulse}] $fast $open]
            set tA [expr {0.6e-9 + $pulse}]
        }
        set {
            # a latch's output follows the set edge: 0.6 ns to settle
            set pinit $d; set pe [list [list 0.3e-9 $fast $nd]]
            set tA [expr {$open ? 0.9e-9 : 0.5e-9}]
        }
        clocked_new {
            set pinit $d
            lappend ck [list 0.3e-9 $fast $closed] [list [expr {0.3e-9 + $pulse}] $fast $open]
            set pe [list [list [expr {0.3e-9 + 0.5 * $pulse}] $fast $nd]]
            set tA [expr {$pulse + ($open ? 1.0e-9 : 0.8e-9)}]
        }
        default { return -code error "setupcheck: unknown history \"$hist\"" }
    }
    # the constrained edge x before the capturing one, both ramps after tA
    set tc [expr {$tA + max(0.0, $x) + [Dur $k $sd] + [Dur $k $sc] + 0.1e-9}]
    lappend pe [list [expr {$tc - $x}] $sd $d]
    lappend ck [list $tc $sc $cap]
    dict set pins $p [list $pinit $pe]
    dict set pins $clk [list $open $ck]
    set tref [expr {[dict get $c kind] eq "gate" ? $tc : $tc - $x}]
    set tend [expr {$tc + [Dur $k $sc] + [Dur $k $sd] + 0.8e-9}]
    return [list $pins $tA $tref $tc $tend]
}

# The deck of one history at skew x
proc ::setupcheck::Deck {k cell p d sc sd x hist load} {
    variable cells
    variable tstep
    set c [dict get $cells $cell]
    lassign [Stim $k $cell $p $d $sc $sd $x $hist] pins from tref tc tend
    set full [docap::kit::fullname $k $cell]
    set nl [docap::netlist::get $k $full]
    set src {}
    foreach q [dict get $nl inputs] {
        lassign [dict get $pins $q] init edges
        lappend src "V$q $q 0 PWL([Pwl $k $init $edges])"
    }
    set vdd [dict get $k vdd]
    set out [dict get $c out]
    # the output's expected edge where it moves (the gate's GCLK rises
    # with the enable rising; the latch's Q follows D)
    set oedge [expr {[dict get $c kind] eq "gate" || $d ? "rise" : "fall"}]
    set vout [expr {[dict get $k output_threshold_pct_$oedge] / 100.0 * $vdd}]
    variable template
    set map [docap::deck::head $k $nl "independent setup check $cell $p $hist"]
    set map [dict create HEAD [docap::deck::fill head $map] SOURCES [join $src \n] OUT $out \
        LOAD [expr {$load * [dict get $k cap_scale]}] TSTEP $tstep \
        TSTOP [format %.6e $tend] TEND [format %.6e [expr {$tend - 10e-12}]] FROM [format %.6e $from] \
        VOUT $vout OUTEDGE $oedge]
    set fh [open $template]; set text [read $fh]; close $fh
    set text [string map [concat {*}[lmap {key v} $map {list "{{$key}}" $v}]] $text]
    if {[regexp {\{\{[A-Z]+\}\}} $text left]} { return -code error "setupcheck: $left not filled in $template" }
    return [list $text $tref]
}

# docap::ngspice's pool for a list of {deck tref}: a list of dicts vmax
# vmin vend delay found
proc ::setupcheck::Run {k items} {
    set rs [docap::ngspice::run [lmap i $items {lindex $i 0}] "setup check"]
    set out {}
    foreach r $rs i $items {
        lassign [dict get [docap::ngspice::values $r check 5] check] vmax vmin vend tout found
        lappend out [dict create vmax $vmax vmin $vmin vend $vend delay [expr {$tout - [lindex $i 1]}] found [expr {int($found)}]]
    }
    return $out
}

# check --
#
#	Setup runs of one entry of a cell, each a history at a skew.
#
# Arguments:
#	k	kit dict
#	cell	short cell name (a key of cells)
#	p	the constrained pin; d its level after the edge (0: fall_constraint)
#	sc sd	related (clock) and constrained slews (ns)
#	runs	a list of {history x} (x: the skew, s)
#	?load?	output load (pF, default the smallest of the kit's grid: 0.0005)
#
# Results:
#	A list, one per run, of {history x pass peak delay ref}: peak the
#	output's largest excursion above 0 as a fraction of Vdd (the glitch
#	criterion), delay and the reference delay (s, delay criterion).

proc ::setupcheck::check {k cell p d sc sd runs {load 0.0005}} {
    variable cells
    variable glitch
    variable degrade
    set kind [dict get $cells $cell kind]
    set vdd [dict get $k vdd]
    # the output stays (a clock gate's enable falling) or moves
    set stay [expr {$kind eq "gate" && $d == 0}]
    set items {}; set keys {}
    if {!$stay} {
        set xr [expr {1e-9 + [Dur $k $sc] + [Dur $k $sd]}]
        foreach h [lsort -unique [lmap r $runs {lindex $r 0}]] {
            lappend items [Deck $k $cell $p $d $sc $sd $xr $h $load]; lappend keys [list $h ref]
        }
    }
    foreach r $runs {
        lassign $r h x
        lappend items [Deck $k $cell $p $d $sc $sd $x $h $load]; lappend keys [list $h $x]
    }
    set ref [dict create]
    set out {}
    foreach key $keys r [Run $k $items] {
        lassign $key h x
        if {$x eq "ref"} {
            if {![dict get $r found] || [dict get $r delay] <= 0} {
                return -code error "setupcheck: $cell $p $h: the reference run (data edge 1 ns before) does not move [dict get $cells $cell out]"
            }
            dict set ref $h [dict get $r delay]
            continue
        }
        if {$stay} {
            set peak [expr {[dict get $r vmax] / $vdd}]
            lappend out [list $h $x [expr {$peak < $glitch}] [format %.4f $peak] {} {}]
        } else {
            set want [expr {$kind eq "gate" || $d ? $vdd : 0.0}]
            set dl [dict get $r delay]
            set lim [expr {[dict get $ref $h] * (1.0 + $degrade / 100.0)}]
            set pass [expr {[dict get $r found] && abs([dict get $r vend] - $want) < $glitch * $vdd && $dl > 0 && $dl <= $lim}]
            lappend out [list $h $x $pass {} [format %.4e $dl] [format %.4e [dict get $ref $h]]]
        }
    }
    return $out
}

# limit --
#
#	A written value checked at its limit: every history passes at the
#	value and at value + delta, and some history fails at value - delta.
#
# Results:
#	A dict: pass (0/1: every history passes at the value and at value +
#	delta), fail (0/1: some history fails at value - delta), histories
#	(history -> its three {x pass peak delay ref}: + delta, the value,
#	- delta).

proc ::setupcheck::limit {k cell p d sc sd value delta {hists ""}} {
    variable histories
    if {$hists eq ""} { set hists $histories }
    set runs {}
    foreach h $hists {
        foreach x [list [expr {$value + $delta}] $value [expr {$value - $delta}]] { lappend runs [list $h $x] }
    }
    set pass 1; set fail 0; set by [dict create]
    foreach r [check $k $cell $p $d $sc $sd $runs] {
        lassign $r h x ok
        if {$x >= $value && !$ok} { set pass 0 }
        if {$x < $value && !$ok} { set fail 1 }
        dict lappend by $h [lrange $r 1 end]
    }
    return [dict create pass $pass fail $fail histories $by]
}
