# validate_faults.tcl --
#
#	Planted table faults in copies of a written Liberty (cell_rise and
#	cell_fall swapped, the capacitance unit off by 1000, a wrong
#	timing_sense, one table entry scaled), each judged against fresh
#	runs.

# docap::validate::Span --
#
#	Character range of the n-th timing group of a pin of a cell in a
#	Liberty text (for text faults on one arc).

proc ::docap::validate::Span {text cell pin n} {
    set i [string first "cell (\"$cell\")" $text]
    if {$i < 0} { return -code error "docap::validate: no cell \"$cell\" in the Liberty text" }
    set cend [Close $text $i]
    set j [string first "pin (\"$pin\")" $text $i]
    if {$j < 0 || $j > $cend} { return -code error "docap::validate: no pin \"$pin\" in cell $cell" }
    set pend [Close $text $j]
    set k $j
    for {set m 0} {$m <= $n} {incr m} {
        if {![regexp -indices -start [expr {$k + 1}] {timing\s*\(\s*\)} $text r] || [lindex $r 0] > $pend} {
            return -code error "docap::validate: no timing group $n of $cell/$pin"
        }
        set k [lindex $r 0]
    }
    return [list $k [Close $text $k]]
}

# docap::validate::Close --
#
#	Index of the brace closing the first group opened at or after i.

proc ::docap::validate::Close {text i} {
    return [::docap::liberty::closebrace $text $i]
}

# docap::validate::MapSpan --
#
#	Apply a string map to one timing group of a Liberty text.

proc ::docap::validate::MapSpan {text t map} {
    lassign [Span $text [dict get $t cell] [dict get $t pin] [dict get $t index]] a b
    set mid [string map $map [string range $text $a $b]]
    return [string cat [string range $text 0 [expr {$a-1}]] $mid [string range $text [expr {$b+1}] end]]
}

# docap::validate::Predict --
#
#	Points of a timing group where a planted table fault departs most
#	from the written data: the relative difference of each grid entry
#	of the faulty table from the table the simulation is expected to
#	give, worst first.
#
# Arguments:
#	bad	table name -> rows the faulty Liberty holds
#	good	table name -> rows the simulation should give
#	n	how many points
#
# Results:
#	{worst-difference list-of-{i j}}

proc ::docap::validate::Predict {bad good n} {
    set diffs {}
    dict for {tab rows} $bad {
        set i 0
        foreach rb $rows rg [dict get $good $tab] {
            set j 0
            foreach b $rb g $rg {
                # positive delays only: a delay near zero (an output
                # crossing 50 % with a slow input) has no stable ratio
                if {$b > 0 && $g > 0} { lappend diffs [list $i $j [Err $b $g]] }
                incr j
            }
            incr i
        }
    }
    set best [dict create]
    foreach d [lsort -real -decreasing -index 2 $diffs] {
        set ij [lrange $d 0 1]
        if {![dict exists $best $ij]} { dict set best $ij [lindex $d 2] }
    }
    set pts [lrange [dict keys $best] 0 [expr {$n-1}]]
    return [list [lindex [dict values $best] 0] $pts]
}

# docap::validate::Rows --
#
#	table name -> rows of a Timings entry, for the given tables.

proc ::docap::validate::Rows {t tabs} {
    set d [dict create]
    foreach tab $tabs {
        if {[dict exists $t tables $tab]} { dict set d $tab [lindex [dict get $t tables $tab] 2] }
    }
    return $d
}

# docap::validate::TableCheck --
#
#	The worst |error| of a written timing group's tables against
#	simulation at grid points.
#
# Arguments:
#	t	a Timings entry (of the Liberty checked)
#	pts	list of {i j} grid indices
#	sims	one Simulate result per point
#	kts	library time unit / kit time unit
#	tabs	the tables compared
#
# Results:
#	dict: error, table, slew, load, lib, sim, realised.

proc ::docap::validate::TableCheck {t pts sims kts tabs} {
    set w [dict create error -1]
    foreach ij $pts sim $sims {
        lassign $ij i j
        foreach tab $tabs {
            lassign [dict get $t tables $tab] i1 i2 rows
            set lv [lindex $rows $i $j]
            set sv [expr {[lindex [dict get $sim tables $tab] 0 0] / $kts}]
            set e [Err $lv $sv]
            if {$e > [dict get $w error]} {
                set w [dict create error $e table $tab slew [lindex $i1 $i] load [lindex $i2 $j] \
                    lib $lv sim $sv realised [dict get $sim realised]]
            }
        }
    }
    return $w
}

# docap::validate::faults --
#
#	Plant faults in copies of a written Liberty and catch each by a
#	value outside its tolerance:
#	swap	cell_rise and cell_fall swapped on the arc where they differ
#		most; caught by transistor-level runs at the grid points of
#		largest difference (tolerance tol, 5 %).
#	capunit	capacitive_load_unit changed by a factor 1000 (pf written as
#		ff, or ff as pf) with the values kept; caught by the input
#		capacitance against a fresh docap::measure::pincap in farads
#		(tolerance captol, 25 %).
#	sense, sense_close
#		timing_sense swapped (positive/negative) on the unate arc
#		whose cell_rise and cell_fall differ most, and on the one
#		where they are closest; caught by the direction of the output
#		edge in ngspice against the one the written sense implies
#		(SenseFaults, tolerance sensetol).
#	length	one transistor's L doubled in a copy of the cell netlist,
#		the arc re-characterised (LengthFault, tolerance tol).
#	miller	the Miller doubling dropped from the overlap model on the
#		pin where overlap is the largest share, judged against fresh
#		SPICE and the view's own error spread (MillerFault, tolerance
#		millertol).
#	Each check is also run on the unfaulted Liberty, which must pass.
#
# Arguments:
#	kit	kit dict
#	libpath	a Liberty file docap wrote
#	args	-cells {...} (default every cell of the Liberty), -dir DIR
#		(where the faulty copies go, default validate_faults beside
#		the Liberty), -print 0|1 (the fault lines on stdout, default
#		1)
#
# Results:
#	A list of dicts, one per fault (swap, capunit, sense, sense_close,
#	length, miller): fault, arc
#	(where, with the point), value (the faulty Liberty's), ref (the
#	simulated), error, tolerance, caught (1 when the error is above the
#	tolerance and the same check on the unfaulted Liberty is within it),
#	clean (that check's error), copy (the faulty file).

proc ::docap::validate::faults {kit libpath args} {
    variable tol
    variable captol
    variable npoints
    variable delaytabs
    set o [::docap::util::parseargs docap::validate::faults [dict create cells {} \
        dir [file join [file dirname [file normalize $libpath]] validate_faults] print 1] $args]
    set lib [Library $libpath]
    set text [dict get $lib text]
    set kts [expr {[dict get $lib ts] / [dict get $kit time_scale]}]
    set kcs [expr {[dict get $lib cs] / [dict get $kit cap_scale]}]
    set timings [Timings $kit $lib [dict get $o cells]]
    set combo [lmap t $timings {
        if {[dict get $t timing_type] ne "combinational" || ![dict exists $t tables cell_rise]
            || ![dict exists $t tables cell_fall]} continue
        set t
    }]
    if {![llength $combo]} {
        return -code error "docap::validate::faults: no combinational arc with cell_rise and cell_fall in $libpath"
    }
    file mkdir [dict get $o dir]
    set base [file rootname [file tail $libpath]]
    set rows {}

    # (a) swap: the arc whose cell_rise and cell_fall differ most
    set best ""
    foreach t $combo {
        set bad [dict create cell_rise [lindex [dict get $t tables cell_fall] 2] \
            cell_fall [lindex [dict get $t tables cell_rise] 2]]
        lassign [Predict $bad [Rows $t $delaytabs] $npoints] d pts
        if {$best eq "" || $d > [lindex $best 1]} { set best [list $t $d $pts] }
    }
    lassign $best ta da ptsa
    if {$da <= $tol} {
        return -code error "docap::validate::faults: no arc whose cell_rise and cell_fall differ by more than [Pct $tol] (largest [Pct $da] on [dict get $ta name])"
    }
    set copy [file join [dict get $o dir] ${base}_swap.lib]
    ::docap::util::write_atomic $copy [MapSpan $text $ta {"cell_rise (" "cell_fall (" "cell_fall (" "cell_rise ("}]
    set ta_bad [Find [Timings $kit [Library $copy] [list [dict get $ta cell]]] $ta]
    set swapjob [list swap $ta $ta_bad $ptsa $copy]

    # transistor-level runs of the swap, clean and faulty, in one pool
    # round
    set reqs {}
    foreach job [list $swapjob] {
        lassign $job name tgood tbad pts
        foreach t [list $tgood $tbad] {
            foreach ij $pts {
                lassign $ij i j
                lassign [dict get $t tables cell_rise] i1 i2
                lappend reqs [dict create t $t slews [list [expr {[lindex $i1 $i]*$kts}]] \
                    loads [list [expr {[lindex $i2 $j]*$kcs}]]]
            }
        }
    }
    set sims [Simulate $kit $reqs]
    set k 0
    foreach job [list $swapjob] {
        lassign $job name tgood tbad pts copy
        set n [llength $pts]
        set clean [TableCheck $tgood $pts [lrange $sims $k [expr {$k+$n-1}]] $kts $delaytabs]
        incr k $n
        set w [TableCheck $tbad $pts [lrange $sims $k [expr {$k+$n-1}]] $kts $delaytabs]
        incr k $n
        set where [format "%s %s at slew %s load %s" [dict get $tbad name] [dict get $w table] \
            [::docap::util::fmt [dict get $w slew] 4] [::docap::util::fmt [dict get $w load] 4]]
        append where " (cell_rise and cell_fall swapped)"
        lappend rows [dict create fault $name arc $where value [dict get $w lib] ref [dict get $w sim] \
            error [dict get $w error] tolerance $tol \
            caught [expr {[dict get $w error] > $tol && [dict get $clean error] <= $tol}] \
            clean [dict get $clean error] copy $copy]
    }

    # (b) capunit: the capacitance unit off by 1000, values kept
    if {![regexp -indices {capacitive_load_unit\s*\(\s*([^,]+),\s*"?([A-Za-z]+)"?\s*\)} $text -> vi ui]} {
        return -code error "docap::validate::faults: no capacitive_load_unit in $libpath"
    }
    set u [string tolower [string range $text {*}$ui]]
    if {$u ni {pf ff}} {
        return -code error "docap::validate::faults: capacitive_load_unit \"$u\" in $libpath, must be pf or ff"
    }
    set nu [dict get {pf ff ff pf} $u]
    set copy [file join [dict get $o dir] ${base}_capunit.lib]
    ::docap::util::write_atomic $copy [string replace $text {*}$ui $nu]
    set bad [Library $copy]
    set pins {}
    foreach c [lsort -unique [lmap t $timings {dict get $t cell}]] {
        foreach p [::docap::liberty::groups [dict get $lib cells $c] pin] {
            if {[::docap::liberty::attr $p direction ""] eq "input"} {
                lappend pins [list $c [lindex [dict get $p name] 0]]
            }
        }
    }
    set fresh [PinCaps $kit $pins]
    set wb [dict create error -1]; set wc -1
    foreach cp $pins {
        lassign $cp c p
        set sim [dict get $fresh $cp]
        foreach l [list $lib $bad] tag {clean bad} {
            set pg [lsearch -inline -exact -index 1 [lmap g [::docap::liberty::groups [dict get $l cells $c] pin] {
                list $g [lindex [dict get $g name] 0]}] $p]
            set v [expr {[::docap::liberty::attr [lindex $pg 0] capacitance] * [dict get $l cs]}]
            set e [Err $v $sim]
            if {$tag eq "clean"} {
                set wc [expr {max($wc, $e)}]
            } elseif {$e > [dict get $wb error]} {
                set wb [dict create error $e pin "[regsub "^[dict get $kit lib]__" $c ""]/$p" lib $v sim $sim]
            }
        }
    }
    lappend rows [dict create fault capunit \
        arc "[dict get $wb pin] capacitance (capacitive_load_unit $u written as $nu), farads" \
        value [dict get $wb lib] ref [dict get $wb sim] error [dict get $wb error] \
        tolerance $captol caught [expr {[dict get $wb error] > $captol && $wc <= $captol}] \
        clean $wc copy $copy]
    # (c) sense: judged by the direction of the output edge, on the
    # unate arc whose rise and fall delays differ most and on the one
    # where they are closest
    lappend rows {*}[SenseFaults $kit $text $combo [dict get $o dir] $base]
    # (d) length: one transistor's L doubled in a copy of the netlist,
    # the arc re-characterised
    lappend rows [LengthFault $kit $lib $combo $kts [dict get $o dir] $base]
    # (e) miller: the Miller doubling dropped from the overlap model
    lappend rows [MillerFault $kit [dict keys [dict get $lib cells]]]
    if {[dict get $o print]} {
        foreach r $rows { puts [line $r] }
    }
    return $rows
}

# docap::validate::line --
#
#	The printed line of a fault row.
#
# Arguments:
#	r	a row of faults
#
# Results:
#	"fault <name>: <arc> value <v> vs <ref> tolerance <t> -> caught"
#	(or "-> NOT caught"), with the error and the unfaulted Liberty's error.

proc ::docap::validate::line {r} {
    format "fault %s: %s value %s vs %s tolerance %s -> %s (error %s; unfaulted %s)" \
        [dict get $r fault] [dict get $r arc] [::docap::util::fmt [dict get $r value] 5] \
        [::docap::util::fmt [dict get $r ref] 5] [Pct [dict get $r tolerance]] \
        [expr {[dict get $r caught] ? "caught" : "NOT caught"}] \
        [Pct [dict get $r error]] [Pct [dict get $r clean]]
}

# docap::validate::scale_entry --
#
#	Plant a table fault: one entry of one table of a timing group
#	multiplied by a factor, in a copy of a Liberty file.
#
# Arguments:
#	kit	kit dict
#	libpath	the Liberty file
#	cell	short or full cell name
#	pin related	the output pin and the related pin of the timing group
#		(the first plain group of that pair)
#	table	cell_rise, cell_fall, rise_transition or fall_transition
#	slew load	the entry's index_1 and index_2 values (library units)
#	factor	the factor
#	copy	the faulty file written
#
# Results:
#	dict: copy, before, after (the entry's values).

proc ::docap::validate::scale_entry {kit libpath cell pin related table slew load factor copy} {
    set lib [Library $libpath]
    set text [dict get $lib text]
    set t ""
    foreach u [Timings $kit $lib [list $cell]] {
        if {[dict get $u pin] eq $pin && [dict get $u related_pin] eq $related} { set t $u; break }
    }
    if {$t eq ""} { return -code error "docap::validate::scale_entry: no plain timing group $related->$pin in $cell" }
    if {![dict exists $t tables $table]} { return -code error "docap::validate::scale_entry: no $table in [dict get $t name]" }
    lassign [dict get $t tables $table] i1 i2 rows
    set i [lsearch -exact [lmap x $i1 {expr {abs($x - $slew) <= 1e-6*abs($slew)}}] 1]
    set j [lsearch -exact [lmap x $i2 {expr {abs($x - $load) <= 1e-6*abs($load)}}] 1]
    if {$i < 0 || $j < 0} {
        return -code error "docap::validate::scale_entry: slew $slew, load $load is not a grid point of [dict get $t name] $table (index_1 $i1, index_2 $i2)"
    }
    lassign [Span $text [dict get $t cell] $pin [dict get $t index]] a b
    if {![regexp -indices -start $a "\\m$table\\s*\\(" $text g] || [lindex $g 0] > $b} {
        return -code error "docap::validate::scale_entry: no $table group in [dict get $t name]"
    }
    set gend [Close $text [lindex $g 0]]
    if {![regexp -indices -start [lindex $g 0] {values\s*\(([^;]*)\)\s*;} $text -> vi] || [lindex $vi 1] > $gend} {
        return -code error "docap::validate::scale_entry: no values in $table of [dict get $t name]"
    }
    set before [lindex $rows $i $j]
    set after [expr {$before * $factor}]
    lset rows $i $j [format %.6g $after]
    set vals [join [lmap r $rows {string cat \" [join $r ", "] \"}] ", \\\n                        "]
    ::docap::util::write_atomic $copy [string replace $text {*}$vi $vals]
    return [dict create copy $copy before $before after $after]
}
