# seq_out.tcl --
#
#	The stimuli of a sequential cell's output-arc points (seq_char.tcl,
#	Points): clock to output, a latch's data to output, and async pins
#	to outputs. Each point loads its state with fast edges and waits in
#	multiples of the cell's clock-to-output delay at the corner
#	(seq_time.tcl), then makes the measured edge at the point's slew.
#
#	An async (clear, preset) edge is measured from every history that
#	matters, and the table keeps the worst: the clock at its idle level
#	(a flip-flop's master open to the data, a latch closed), the clock at
#	its active level (a flip-flop's slave open, a latch open), and the
#	data set to the async value with the clock idle (a flip-flop's master
#	already holding what the async edge forces).

namespace eval ::docap::seq::char {}

# docap::seq::char::OutStims --
#
#	The stimuli of one output-arc grid point.
#
# Arguments:
#	f	the function (Prepare)
#	spec	dict: how (clk, async, data), extra (the async entry or the
#		data pin), oe (the output edge), q0 q1 (state before and
#		after), slew (library units), dur (its ramp, s), wait (the
#		load's RC settling, s), and for data: vec (the side vector), d
#		(the data level after its edge)
#
# Results:
#	A list of {scenario tc history}: the pins (Sc), the time of the
#	measured edge's threshold crossing, and what history it is.

proc ::docap::seq::char::OutStims {f spec} {
    dict with spec {}
    set kind [dict get $f kind]
    set clk [dict get $f clock]
    set on [dict get $f on]
    set idle [dict get $f idle]
    set gap [T $f gap]
    set out {}
    switch -- $how {
        clk {
            set sc [Sc $idle]
            if {$kind eq "clock_gate"} {
                Set sc [lindex [dict get $f data] 0] 0.2e-9 1
                set t [expr {0.2e-9 + $gap}]
                if {$oe eq "fall"} { Set sc $clk $t 1; set t [expr {$t + $gap + $wait}] }
                set tc [expr {$t + $dur}]
                Set sc $clk $tc [expr {$oe eq "rise" ? 1 : 0}] $slew
            } else {
                set t [Load sc $f $q0 0.2e-9]
                set v [Vec $f "\[{*}\$ev {}\] == $q1 && \[dict get \$a IQ\] == $q0" "that loads $q1"]
                foreach p [dict get $f others] { Set sc $p $t [dict get $v $p] }
                set tc [expr {$t + $gap + $wait + $dur}]
                Set sc $clk $tc $on $slew
            }
            lappend out [list $sc $tc ""]
        }
        async {
            lassign $extra ap al av
            set off [expr {1 - $on}]
            foreach h {idle active data} {
                set sc [Sc $idle]
                switch -- $h {
                    idle {
                        set t [Load sc $f [expr {1 - $av}] 0.2e-9]
                        set hist "history $clk at $off"
                    }
                    active {
                        # the load pulse kept: the clock stays active
                        set t [Load sc $f [expr {1 - $av}] 0.2e-9 1]
                        set hist "history $clk at $on"
                    }
                    data {
                        if {[catch {Vec $f "\[{*}\$ev {}\] == $av" "that loads $av"} v]} continue
                        set t [Load sc $f [expr {1 - $av}] 0.2e-9]
                        foreach p [dict get $f others] { Set sc $p $t [dict get $v $p] }
                        set hist "history $clk at $off, data loading $av"
                    }
                }
                set tc [expr {$t + $gap + $wait + $dur}]
                Set sc $ap $tc $al $slew
                lappend out [list $sc $tc $hist]
            }
        }
        data {
            set sc [Sc $idle]
            set t [Load sc $f $q0 0.2e-9]
            foreach p [dict get $f others] { Set sc $p $t [expr {$p eq $extra ? 1 - $d : [dict get $vec $p]}] }
            Set sc $clk [expr {$t + $gap}] $on
            set tc [expr {$t + 2 * $gap + $wait + $dur}]
            Set sc $extra $tc $d $slew
            lappend out [list $sc $tc ""]
        }
    }
    return $out
}
