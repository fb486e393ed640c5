# validate_sense.tcl --
#
#	The planted timing_sense fault, judged by the direction of the output
#	edge rather than by the size of a delay: a wrong sense is caught on an
#	arc whose rise and fall delays are close as well as on one where they
#	differ.

namespace eval ::docap::validate {
    # the sense check: |output swing - swing the written sense implies|,
    # as a fraction of Vdd (a right sense gives ~0, a wrong one ~2)
    variable sensetol 0.5
}

# docap::validate::SenseCheck --
#
#	The direction of the output edge of a written timing group, from
#	ngspice: the DC level of the output (our truth-table deck, the mean
#	of its pulled-low and pulled-high runs) at both levels of the related
#	pin, for every side vector where that moves the output between
#	driven levels. The written sense implies a swing of +Vdd
#	(positive_unate: the output rises when the pin rises) or -Vdd
#	(negative_unate).
#
# Arguments:
#	kit	kit dict
#	t	a Timings entry (combinational, positive_ or negative_unate)
#
# Results:
#	dict: value (the output swing, V, of the vector farthest from the
#	written sense), ref (the swing the written sense implies, V), error
#	(|value - ref| / Vdd), vector (that vector's side inputs).

proc ::docap::validate::SenseCheck {kit t} {
    set sense [dict get $t timing_sense]
    if {$sense ni {positive_unate negative_unate}} {
        return -code error "docap::validate: the sense check needs a unate arc, [dict get $t name] is \"$sense\""
    }
    set cell [dict get $t cell]
    set nl [::docap::netlist::get $kit $cell]
    set ins [dict get $nl inputs]; set outs [dict get $nl outputs]
    set n [llength $ins]
    set i [lsearch -exact $ins [dict get $t related_pin]]
    set ko [lsearch -exact $outs [dict get $t pin]]
    if {$i < 0 || $ko < 0} {
        return -code error "docap::validate: arc [dict get $t name] does not match the pins of $cell"
    }
    set vdd [dict get $kit vdd]
    set r [lindex [::docap::ngspice::run [list [::docap::arcs::truthdeck $kit $cell]] "truth $cell"] 0]
    set keys {}
    for {set v 0} {$v < (1 << $n)} {incr v} { lappend keys t${v}_lo t${v}_hi }
    set vals [::docap::ngspice::values $r $keys [llength $outs]]
    set ref [expr {$sense eq "positive_unate" ? $vdd : -$vdd}]
    set m [expr {1 << ($n-1-$i)}]
    set w ""
    for {set v 0} {$v < (1 << $n)} {incr v} {
        if {$v & $m} continue
        set lv {}
        foreach x [list $v [expr {$v | $m}]] {
            set lo [lindex [dict get $vals t${x}_lo] $ko]
            set hi [lindex [dict get $vals t${x}_hi] $ko]
            # a floating output follows the pull: not a driven level
            if {abs($hi - $lo) > 0.5*$vdd} { set lv {}; break }
            lappend lv [expr {($lo + $hi) / 2.0}]
        }
        if {[llength $lv] != 2} continue
        set dv [expr {[lindex $lv 1] - [lindex $lv 0]}]
        if {abs($dv) < 0.5*$vdd} continue
        set e [expr {abs($dv - $ref) / $vdd}]
        if {$w eq "" || $e > [dict get $w error]} {
            set side {}
            for {set j 0} {$j < $n} {incr j} {
                if {$j != $i} { lappend side "[lindex $ins $j]=[expr {($v >> ($n-1-$j)) & 1}]" }
            }
            set w [dict create value $dv ref $ref error $e vector [expr {[llength $side] ? [join $side " "] : "no side input"}]]
        }
    }
    if {$w eq ""} {
        return -code error "docap::validate: no side vector of $cell lets [dict get $t related_pin] move [dict get $t pin] between driven levels"
    }
    return $w
}

# docap::validate::RiseFallGap --
#
#	How far apart the cell_rise and cell_fall tables of a timing group
#	are: the median over the grid of |rise - fall| / ((rise + fall)/2).

proc ::docap::validate::RiseFallGap {t} {
    set d {}
    foreach rr [lindex [dict get $t tables cell_rise] 2] rf [lindex [dict get $t tables cell_fall] 2] {
        foreach a $rr b $rf {
            if {$a + $b > 0} { lappend d [expr {abs($a - $b) / (($a + $b) / 2.0)}] }
        }
    }
    set d [lsort -real $d]
    return [lindex $d [expr {[llength $d] / 2}]]
}

# docap::validate::SenseFaults --
#
#	Plant a wrong timing_sense (positive and negative swapped) on two
#	unate combinational arcs, each in its own copy: "sense" on the arc
#	whose rise and fall delays differ most, "sense_close" on the one
#	where they are closest. Each is judged by SenseCheck on the faulty
#	and the unfaulted group.
#
# Arguments:
#	kit	kit dict
#	text	the Liberty text
#	combo	Timings entries of the combinational arcs
#	dir base	where the copies go, and their names' stem
#
# Results:
#	Two fault rows (see faults).

proc ::docap::validate::SenseFaults {kit text combo dir base} {
    variable sensetol
    set unate {}
    foreach t $combo {
        if {[dict get $t timing_sense] ni {positive_unate negative_unate}} continue
        set k 0
        foreach u $combo {
            if {[dict get $u cell] eq [dict get $t cell] && [dict get $u related_pin] eq [dict get $t related_pin]
                && [dict get $u pin] eq [dict get $t pin]} { incr k }
        }
        # a binate pin has a group per sense: its plain groups name no
        # vectors, so only a pin pair with a single group is planted
        if {$k == 1} { lappend unate [list $t [RiseFallGap $t]] }
    }
    if {![llength $unate]} {
        return -code error "docap::validate::faults: no unate combinational arc for the sense fault"
    }
    set unate [lsort -real -index 1 $unate]
    set rows {}
    foreach {name pick} [list sense [lindex $unate end] sense_close [lindex $unate 0]] {
        lassign $pick t gap
        set copy [file join $dir ${base}_$name.lib]
        ::docap::util::write_atomic $copy [MapSpan $text $t {positive_unate negative_unate negative_unate positive_unate}]
        set tbad [Find [Timings $kit [Library $copy] [list [dict get $t cell]]] $t]
        set clean [SenseCheck $kit $t]
        set bad [SenseCheck $kit $tbad]
        set where [format "%s written %s (characterised %s; cell_rise and cell_fall differ by %s, median over the grid): output swing, V, when %s rises at %s" \
            [dict get $t name] [dict get $tbad timing_sense] [dict get $t timing_sense] [Pct $gap] \
            [dict get $t related_pin] [dict get $bad vector]]
        lappend rows [dict create fault $name arc $where value [dict get $bad value] ref [dict get $bad ref] \
            error [dict get $bad error] tolerance $sensetol \
            caught [expr {[dict get $bad error] > $sensetol && [dict get $clean error] <= $sensetol}] \
            clean [dict get $clean error] copy $copy gap $gap]
    }
    return $rows
}
