# analytic_view.tcl --
#
#	Analytic Liberty views: the spice view with its capacitances or tables
#	replaced by the closed forms.

# docap::analytic::view --
#
#	An analytic Liberty view built on the spice view of the same cells.
#
#	overlap, junction: every input pin's capacitances replaced by that
#	    method of docap::analytic::pincap: rise_capacitance and
#	    fall_capacitance its switching values, capacitance their mean
#	    (library units). The view is about capacitance: the timing
#	    tables stay those of the spice view, unchanged.
#	sqlaw, idsat: input capacitances from the junction method as above,
#	    and the four tables (cell_rise, cell_fall, rise_transition,
#	    fall_transition) of every combinational timing recomputed on the
#	    same index_1 (slew) / index_2 (load) grid by
#	    docap::analytic::delay, the worst (entry-wise maximum) over the
#	    arc's sensitising vectors as the spice view takes it. The forms
#	    are step-input forms: one row is computed per load and repeated
#	    over the slews. idsat uses one n for all cells, fitted once
#	    (fitted_n). Three-state arcs (three_state_enable/disable) are not
#	    supported by the analytic forms: their tables stay those of the
#	    spice view. The per-vector tables (key vectors) of every
#	    recomputed timing are dropped, as they are spice measurements.
#
# Arguments:
#	kit	a kit dict (time_scale, cap_scale)
#	view	overlap, junction, sqlaw or idsat
#	data	the spice view, as docap::characterise::cells returns it
#
# Results:
#	The same structure with the values of the view.

proc ::docap::analytic::view {kit view data} {
    if {$view ni {overlap junction sqlaw idsat}} {
        return -code error "docap::analytic::view: unknown view \"$view\", must be overlap, junction, sqlaw or idsat"
    }
    set ts [dict get $kit time_scale]
    set cs [dict get $kit cap_scale]
    set capm [expr {$view eq "overlap" ? "overlap" : "junction"}]
    set n ""
    if {$view eq "idsat"} { set n [lindex [fitted_n $kit] 0] }
    set res [dict create]
    dict for {cell cd} $data {
        set pins [dict create]
        dict for {p pd} [dict get $cd inputs] {
            set c [pincap $kit $cell $p $capm]
            set r [expr {[dict get $c rise switching] / $cs}]
            set f [expr {[dict get $c fall switching] / $cs}]
            dict set pd rise_capacitance $r
            dict set pd fall_capacitance $f
            dict set pd capacitance [expr {($r + $f) / 2.0}]
            dict set pd method $capm
            dict unset pd pincap
            dict set pins $p $pd
        }
        dict set cd inputs $pins
        # a constant (tie) cell has no timing to recompute
        if {$view in {sqlaw idsat} && ![dict exists $cd constant]} {
            set arcs [::docap::arcs::arcs $kit $cell]
            set outs [dict create]
            dict for {o od} [dict get $cd outputs] {
                set tms {}
                foreach t [dict get $od timings] {
                    if {[dict get $t timing_type] eq "combinational"} {
                        set t [ViewTiming $kit $cell $o $t $arcs $view $n]
                    }
                    lappend tms $t
                }
                dict set od timings $tms
                dict set outs $o $od
            }
            dict set cd outputs $outs
        }
        dict set res $cell $cd
    }
    return $res
}

# docap::analytic::ViewTiming --
#
#	The four tables of one combinational timing of the spice view
#	recomputed by docap::analytic::delay (library units), worst over the
#	sensitising vectors of the arc, one row per load repeated over the
#	slews.

proc ::docap::analytic::ViewTiming {kit cell out t arcs method n} {
    set ts [dict get $kit time_scale]
    set cs [dict get $kit cap_scale]
    set arc ""
    foreach a $arcs {
        if {[dict get $a pin] eq $out && [dict get $a related_pin] eq [dict get $t related_pin]
            && [dict get $a timing_type] eq [dict get $t timing_type]
            && [dict get $a timing_sense] eq [dict get $t timing_sense]} {
            set arc $a; break
        }
    }
    if {$arc eq ""} {
        return -code error "docap::analytic::view: no arc [dict get $t related_pin]->$out [dict get $t timing_type] [dict get $t timing_sense] in $cell"
    }
    set extra [expr {$n ne "" ? [list -n $n] : {}}]
    set slew [expr {[lindex [dict get $t index_1] 0] * $ts}]
    set tabs {cell_rise cell_fall rise_transition fall_transition}
    set row [dict create]
    foreach ld [dict get $t index_2] {
        set worst [dict create]
        for {set v 0} {$v < [llength [dict get $arc vectors]]} {incr v} {
            set d [delay $kit $cell $arc $slew [expr {$ld * $cs}] $method -vector $v {*}$extra]
            foreach tab $tabs {
                set x [expr {[dict get $d $tab] / $ts}]
                if {![dict exists $worst $tab] || $x > [dict get $worst $tab]} { dict set worst $tab $x }
            }
        }
        foreach tab $tabs { dict lappend row $tab [dict get $worst $tab] }
    }
    set tables [dict create]
    foreach tab $tabs {
        set rows {}
        foreach s [dict get $t index_1] { lappend rows [dict get $row $tab] }
        dict set tables $tab $rows
    }
    dict set t tables $tables
    dict unset t vectors
    dict set t source $method
    return $t
}
