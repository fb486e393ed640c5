# power_window.tcl --
#
#	What the energy window costs: every arc and every input pin's held
#	vectors of some cells, at the corners and middle of the kit's grid
#	(slews and loads of index 0, 3, 6), simulated with the window docap
#	uses (a delay point stops once its output is within
#	measure::settle of its rail; a charge point runs 0.3 ns past its
#	ramp) and with a long one (no early stop, four times the end time),
#	and the energies compared.

namespace eval ::docap::power::window {
    namespace export study
}

# docap::power::window::study --
#
#	The energy window against a long one.
#
# Arguments:
#	kit	kit dict
#	cells	full cell names
#	idx	grid indices of the slews and loads to take
#
# Results:
#	dict: out (list of {where err diff}: output internal energy,
#	err = (ours - long) / (|long| + 1/2 C Vdd^2), the energy OpenSTA
#	books for the event, diff in library energy units), in (list of
#	{where err diff}, err = (ours - long) / (|long| + 1/2 C_in Vdd^2),
#	the input's own switching energy as scale), worst_out (over the
#	combinational arcs), worst_z (three-state arcs), worst_in (largest
#	|err|, with where).

proc ::docap::power::window::study {kit cells {idx {0 3 6}}} {
    set jobs {}; set pins {}
    foreach cell $cells {
        set nl [::docap::netlist::get $kit $cell]
        set own [dict create]
        foreach a [::docap::arcs::arcs $kit $cell] {
            set g [::docap::zload::grid $kit $cell [dict get $a pin] [dict get $a related_pin]]
            set sl [lmap i $idx {lindex [dict get $g slews] $i}]
            set lo [lmap i $idx {lindex [dict get $g loads] $i}]
            lappend jobs [dict create cell $cell arc $a slews $sl loads $lo]
            if {![dict exists $own [dict get $a related_pin]]} { dict set own [dict get $a related_pin] $sl }
        }
        foreach p [dict get $nl inputs] {
            if {[dict exists $own $p]} { lappend pins [list $cell $p [dict get $own $p]] }
        }
    }
    set saved $::docap::measure::window
    set r [dict create]
    try {
        foreach w {settle long} {
            set ::docap::measure::window $w
            lassign [::docap::measure::TablePoints $kit $jobs] tp tm
            lassign [::docap::power::InputPoints $kit $pins] ip im
            set vals [::docap::measure::runpoints $kit [concat $tp $ip] "energy window ($w)"]
            dict set r $w out [::docap::power::arcenergy $kit $jobs $tm $vals]
            dict set r $w in [::docap::power::inputenergy $kit $im $vals]
            # the input's own charge over its ramp (C_in Vdd) per pin
            set q [dict create]
            foreach m $im {
                lassign $m cell pin - - - - id
                dict lappend q [list $cell $pin] [expr {abs([lindex [dict get $vals $id] 0])}]
            }
            dict set r $w q $q
        }
    } finally {
        set ::docap::measure::window $saved
    }
    set vdd [dict get $kit vdd]
    set sw [expr {0.5 * [dict get $kit cap_scale] * $vdd * $vdd / [::docap::power::escale $kit]}]
    set out {}
    foreach job $jobs a [dict get $r settle out] b [dict get $r long out] {
        set arc "[dict get $job cell]/[dict get $job arc pin]/[dict get $job arc related_pin]([dict get $job arc timing_type])"
        dict for {vi tabs} $a {
            dict for {name rows} $tabs {
                set ri 0
                foreach row $rows lrow [dict get $b $vi $name] {
                    set ci 0
                    foreach x $row y $lrow {
                        set load [lindex [dict get $job loads] $ci]
                        set den [expr {abs($y) + $sw * $load}]
                        lappend out [list "$arc v$vi $name\[$ri,$ci\]" [expr {($x - $y) / $den}] [expr {$x - $y}]]
                        incr ci
                    }
                    incr ri
                }
            }
        }
    }
    set in {}
    set es [::docap::power::escale $kit]
    dict for {cp vecs} [dict get $r settle in] {
        # the input edge's own energy scale: 1/2 C_in Vdd^2
        set qs [dict get $r settle q $cp]
        set sw [expr {0.5 * $vdd * [::tcl::mathop::+ {*}$qs] / [llength $qs] / $es}]
        foreach v $vecs lv [dict get $r long in $cp] {
            foreach name {rise_power fall_power} {
                foreach x [dict get $v $name] y [dict get $lv $name] {
                    lappend in [list "[join $cp /] when [::docap::liberty::when [dict get $v side]] $name" \
                        [expr {($x - $y) / (abs($y) + $sw)}] [expr {$x - $y}]]
                }
            }
        }
    }
    set comb [lsearch -all -inline -not -glob $out {*three_state*}]
    set z [lsearch -all -inline -glob $out {*three_state*}]
    return [dict create out $out in $in worst_out [Worst $comb] worst_z [Worst $z] worst_in [Worst $in]]
}

proc ::docap::power::window::Worst {l} {
    set w {"" 0.0 0.0}
    foreach e $l { if {abs([lindex $e 1]) > abs([lindex $w 1])} { set w $e } }
    return $w
}
