# validate.tcl --
#
#	Validation of a Liberty docap wrote, against fresh transistor-level
#	runs of our own:
#
#	unseen	points inside the grid that the tables never saw (geometric
#		midpoints of grid intervals and a few random points) are
#		simulated with docap::measure::arctables and compared with the
#		bilinear interpolation of the written tables (OpenSTA's table
#		model for 2-D tables).
#	faults	planted faults in copies of a written Liberty (cell_rise and
#		cell_fall swapped, a capacitance unit off by 1000, a wrong
#		timing_sense), each caught by a value outside its tolerance.
#
#	Values are compared in the written Liberty's own units (time_unit,
#	capacitive_load_unit); the simulation runs in the kit's units and is
#	converted.

namespace eval ::docap::validate {
    namespace export unseen faults bilinear report line figures tie
    # gate on |interpolated - simulated| / simulated at unseen points, and
    # the tolerance of the table checks of the faults
    variable tol 0.05
    # how far (percentage points) a listed miss's summed excess over the
    # gate may be from the one its GAPS.md row states (see tie)
    variable exceslim 0.5
    # tolerance of the input-capacitance check: the bound of compare's
    # capacitance gate for the plain netlist (docap::compare::run, 25 %)
    variable captol 0.25
    # tolerance of the Miller fault: the capacitance gate of the spice
    # comparison on the Magic netlist (docap::compare::run, 10 %)
    variable millertol 0.10
    # grid points re-simulated per table fault
    variable npoints 3
    variable delaytabs {cell_rise cell_fall}
    variable slewtabs {rise_transition fall_transition}
}

# docap::validate::bilinear --
#
#	Value of a 2-D table at a point, as OpenSTA's Table2::findValue
#	computes it: the cell of the grid is the one whose lower index is the
#	last grid value <= x (clamped to the first and the last interval),
#	then bilinear interpolation in the index values (linear
#	extrapolation outside the grid). A table with a single index value
#	on an axis is constant along it.
#
# Arguments:
#	i1	index_1 values (input slew)
#	i2	index_2 values (output load)
#	rows	values, one row per index_1 value
#	x	input slew
#	y	output load
#
# Results:
#	The interpolated value.

proc ::docap::validate::bilinear {i1 i2 rows x y} {
    if {[llength $rows] != [llength $i1]} {
        return -code error "docap::validate::bilinear: [llength $rows] rows for [llength $i1] index_1 values"
    }
    foreach r $rows {
        if {[llength $r] != [llength $i2]} {
            return -code error "docap::validate::bilinear: row \"$r\" has [llength $r] values for [llength $i2] index_2 values"
        }
    }
    lassign [AxisCell $i1 $x] a d1
    lassign [AxisCell $i2 $y] b d2
    set a1 [expr {[llength $i1] > 1 ? $a + 1 : $a}]
    set b1 [expr {[llength $i2] > 1 ? $b + 1 : $b}]
    set y00 [lindex $rows $a $b];  set y10 [lindex $rows $a1 $b]
    set y11 [lindex $rows $a1 $b1]; set y01 [lindex $rows $a $b1]
    return [expr {(1-$d1)*(1-$d2)*$y00 + $d1*(1-$d2)*$y10 + $d1*$d2*$y11 + (1-$d1)*$d2*$y01}]
}

# docap::validate::AxisCell --
#
#	The lower index of the interval of x on an axis (OpenSTA's
#	findAxisIndex) and the fraction of x along it.

proc ::docap::validate::AxisCell {axis x} {
    set n [llength $axis]
    if {$n == 1} { return {0 0.0} }
    if {$x <= [lindex $axis 0]} {
        set i 0
    } elseif {$x >= [lindex $axis end]} {
        set i [expr {$n - 2}]
    } else {
        set i 0
        while {$i < $n - 2 && $x >= [lindex $axis [expr {$i+1}]]} { incr i }
    }
    set lo [lindex $axis $i]; set hi [lindex $axis [expr {$i+1}]]
    return [list $i [expr {double($x - $lo) / ($hi - $lo)}]]
}

# docap::validate::Library --
#
#	Parse a written Liberty file (read afresh: copies are rewritten).
#
# Arguments:
#	path	the Liberty file
#
# Results:
#	dict: group (the library group), cells (full name -> cell group),
#	ts (seconds per time unit), cs (farads per capacitance unit).

proc ::docap::validate::Library {path} {
    if {![file readable $path]} {
        return -code error "docap::validate: cannot read Liberty \"$path\""
    }
    set f [open $path]; set text [read $f]; close $f
    set lib ""
    foreach g [::docap::liberty::parse $text] {
        if {[dict get $g type] eq "library"} { set lib $g; break }
    }
    if {$lib eq ""} { return -code error "docap::validate: no library group in \"$path\"" }
    set cells [dict create]
    foreach c [::docap::liberty::groups $lib cell] { dict set cells [lindex [dict get $c name] 0] $c }
    set ts [::docap::kit::UnitScale [string trim [::docap::liberty::attr $lib time_unit]]]
    lassign [::docap::liberty::attr $lib capacitive_load_unit] cv cu
    set cs [expr {double($cv) * [::docap::kit::UnitScale [string tolower $cu]]}]
    return [dict create group $lib cells $cells ts $ts cs $cs text $text]
}

# docap::validate::Timings --
#
#	The plain timing groups of the given cells of a parsed Liberty.
#
# Arguments:
#	kit	kit dict
#	lib	a dict of Library
#	cells	short or full cell names ("" for every cell of the library)
#
# Results:
#	A list of dicts: cell, short, pin, related_pin, timing_type,
#	timing_sense, index (position among the pin's timing groups), name
#	(printable arc name), tables (table name -> {index_1 index_2 rows},
#	2-D tables only).

proc ::docap::validate::Timings {kit lib cells} {
    if {![llength $cells]} { set cells [dict keys [dict get $lib cells]] }
    set out {}
    foreach c $cells {
        set full [::docap::kit::fullname $kit $c]
        if {![dict exists $lib cells $full]} {
            return -code error "docap::validate: no cell \"$full\" in the Liberty (cells: [join [dict keys [dict get $lib cells]] {, }])"
        }
        set short [regsub "^[dict get $kit lib]__" $full ""]
        foreach p [::docap::liberty::groups [dict get $lib cells $full] pin] {
            set k 0
            foreach t [::docap::liberty::groups $p timing] {
                # a conditional group (when) is not a plain group
                if {[::docap::liberty::attr $t when ""] ne ""} { incr k; continue }
                set d [dict create cell $full short $short pin [lindex [dict get $p name] 0] \
                    related_pin [::docap::liberty::attr $t related_pin] \
                    timing_type [::docap::liberty::attr $t timing_type combinational] \
                    timing_sense [::docap::liberty::attr $t timing_sense ""] index $k tables {}]
                dict set d name "$short [dict get $d related_pin]->[dict get $d pin] [dict get $d timing_type] [dict get $d timing_sense]"
                foreach tab {cell_rise cell_fall rise_transition fall_transition} {
                    foreach g [::docap::liberty::groups $t $tab] {
                        set i1 [::docap::liberty::attr $g index_1 ""]
                        set i2 [::docap::liberty::attr $g index_2 ""]
                        if {$i1 eq "" || $i2 eq ""} continue
                        set i1 [::docap::liberty::numbers $i1]
                        set i2 [::docap::liberty::numbers $i2]
                        set rows [::docap::liberty::numbers [::docap::liberty::attr $g values]]
                        if {[llength $i1] == 1} { set rows [list $rows] }
                        dict set d tables $tab [list $i1 $i2 $rows]
                    }
                }
                lappend out $d
                incr k
            }
        }
    }
    return $out
}

# docap::validate::Simulate --
#
#	Simulate written timing groups at points, at transistor level, in
#	one pool round. The arc is reconstructed from docap::arcs::arcs by
#	related_pin, pin, timing_type and timing_sense; the tables are the
#	worst over its sensitising vectors, as the plain group holds. When no
#	arc of the cell has the written sense (the written sense is realised
#	by no input vector), the vectors of the arcs of the same pins are
#	driven with the input edge the written sense implies (a rising input
#	for cell_rise of a positive_unate arc) and the delay to whatever the
#	output does is what the written table is compared with.
#
# Arguments:
#	kit	kit dict
#	reqs	list of dicts: t (a Timings entry), slews, loads (kit units)
#
# Results:
#	A list, one per request, of dicts: tables (table name -> rows, kit
#	time units, worst over vectors) and realised (0 when the written
#	sense was realised by no vector).

proc ::docap::validate::Simulate {kit reqs} {
    set jobs {}; set flips {}; set real {}
    foreach r $reqs {
        set t [dict get $r t]
        set cell [dict get $t cell]
        set cands {}
        foreach a [::docap::arcs::arcs $kit $cell] {
            if {[dict get $a related_pin] eq [dict get $t related_pin] && [dict get $a pin] eq [dict get $t pin]
                && [dict get $a timing_type] eq [dict get $t timing_type]} { lappend cands $a }
        }
        if {![llength $cands]} {
            return -code error "docap::validate: no arc [dict get $t name] in the netlist of $cell"
        }
        set arc ""
        foreach a $cands {
            if {[dict get $a timing_sense] eq [dict get $t timing_sense]} { set arc $a; break }
        }
        set flip {}
        if {$arc ne ""} {
            foreach e [dict get $arc edges] { lappend flip 0 }
            lappend real 1
        } else {
            set sense [dict get $t timing_sense]
            if {[dict get $t timing_type] ne "combinational" || $sense ni {positive_unate negative_unate}} {
                return -code error "docap::validate: arc [dict get $t name]: sense \"$sense\" is realised by no vector of $cell"
            }
            set arc [lindex $cands 0]
            dict set arc vectors [concat {*}[lmap a $cands {dict get $a vectors}]]
            dict set arc edges [concat {*}[lmap a $cands {dict get $a edges}]]
            foreach e [dict get $arc edges] {
                lappend flip [expr {($e eq "rise") != ($sense eq "positive_unate")}]
            }
            lappend real 0
        }
        lappend flips $flip
        lappend jobs [dict create cell $cell arc $arc slews [dict get $r slews] loads [dict get $r loads]]
    }
    set res [::docap::measure::arctables $kit $jobs]
    set out {}
    foreach per $res flip $flips rl $real {
        set vecs {}
        dict for {vi tabs} $per {
            if {[lindex $flip $vi]} {
                # delay from the input edge the written sense implies:
                # the output moves the other way
                set m [dict create]
                dict for {n rows} $tabs {
                    dict set m [string map {cell_rise cell_fall cell_fall cell_rise
                        rise_transition fall_transition fall_transition rise_transition} $n] $rows
                }
                set tabs $m
            }
            lappend vecs [dict create tables $tabs]
        }
        lappend out [dict create tables [::docap::characterise::Worst $vecs] realised $rl]
    }
    return $out
}

# docap::validate::Err --
#
#	Relative error |lib - sim| / |sim| of a Liberty value against a
#	simulated one. A failed measure (measure.tcl's sentinel, -1e30 s)
#	or a zero simulated value counts as an error of 1e9. Delays may be
#	negative (an output that crosses 50 % before a slow input does).

proc ::docap::validate::Err {lib sim} {
    if {$sim < -1e15 || $sim == 0} { return 1e9 }
    return [expr {abs($lib - $sim) / abs($sim)}]
}

# docap::validate::Midpoints --
#
#	Geometric midpoints sqrt(a*b) of every interval of an axis (step 1),
#	or of every second one (step 2: the 1st, 3rd, 5th ...).

proc ::docap::validate::Midpoints {axis {step 2}} {
    set out {}
    for {set i 0} {$i < [llength $axis] - 1} {incr i $step} {
        lappend out [expr {sqrt([lindex $axis $i] * [lindex $axis [expr {$i+1}]])}]
    }
    return $out
}

# docap::validate::Choice --
#
#	An option value that must be one of a list.
#
# Results:
#	The value; an error naming it otherwise.

proc ::docap::validate::Choice {cmd key value allowed} {
    if {$value ni $allowed} {
        return -code error "$cmd: -$key must be one of [join $allowed {, }], got \"$value\""
    }
    return $value
}

# docap::validate::Find --
#
#	The Timings entry of a list with the same cell, pin and index as t.

proc ::docap::validate::Find {ts t} {
    foreach u $ts {
        if {[dict get $u cell] eq [dict get $t cell] && [dict get $u pin] eq [dict get $t pin]
            && [dict get $u index] == [dict get $t index]} { return $u }
    }
    return -code error "docap::validate: timing group [dict get $t name] lost in the faulty copy"
}

# docap::validate::PinCaps --
#
#	Fresh input capacitances in farads, as docap::characterise writes
#	them (the mean of rise and fall of the kind it writes), measured at
#	the middle of each cell's own grid.

proc ::docap::validate::PinCaps {kit pins} {
    set out [dict create]
    set bygrid [dict create]
    foreach cp $pins {
        lassign $cp c p
        set nl [::docap::netlist::get $kit $c]
        set g [::docap::GridOf $kit $c [lindex [dict get $nl outputs] 0] $p]
        set s [lindex [dict get $g slews] $::docap::characterise::capslew_index]
        set l [lindex [dict get $g loads] $::docap::characterise::capload_index]
        dict lappend bygrid [list $s $l] $cp
    }
    dict for {sl cps} $bygrid {
        lassign $sl s l
        set r [::docap::measure::pincap $kit $cps $s $l $::docap::characterise::capwindow]
        foreach cp $cps {
            set c [dict get $r $cp]
            set kind $::docap::characterise::capkind
            set v [expr {([::docap::characterise::PinCap $c rise $kind] + [::docap::characterise::PinCap $c fall $kind]) / 2.0}]
            dict set out $cp [expr {$v * [dict get $kit cap_scale]}]
        }
    }
    return $out
}

# docap::validate::Pct --
#
#	A fraction as a percentage.

proc ::docap::validate::Pct {x} {
    return [format %.2f%% [expr {100.0 * $x}]]
}

# docap::validate::figures --
#
#	The gated figures of an unseen result: for each arc and kind (delay,
#	transition) that has a table, worst |error| <= the gate on every
#	compared value.
#
# Arguments:
#	u	result of unseen
#	prefix	the first part of the ids (e.g. unseen/kit)
#
# Results:
#	A list of dicts: id (prefix/cell/related->pin/type/sense/kind), met,
#	measured (the worst value, where, "N of M values above G" and the
#	summed excess of those values over G, in percentage points), above,
#	n, excess (a fraction).

proc ::docap::validate::figures {u prefix} {
    set out {}
    set g [dict get $u gate]
    foreach a [dict get $u arcs] {
        foreach kind {delay transition} {
            set w [dict get $a $kind]
            if {[dict get $w n] == 0} continue
            set id "$prefix/[string map {{ } /} [dict get $a arc]]/$kind"
            set m [format "worst %s (%s, slew %s, load %s: table %s, simulated %s); %d of %d values above %s, summed excess %.2f pp" \
                [Pct [dict get $w error]] [dict get $w table] [::docap::util::fmt [dict get $w slew] 4] \
                [::docap::util::fmt [dict get $w load] 4] [::docap::util::fmt [dict get $w lib] 4] \
                [::docap::util::fmt [dict get $w sim] 4] [dict get $w above] [dict get $w n] [Pct $g] \
                [expr {100.0 * [dict get $w excess]}]]
            lappend out [dict create id $id met [expr {[dict get $w above] == 0}] measured $m \
                above [dict get $w above] n [dict get $w n] excess [dict get $w excess]]
        }
    }
    return $out
}

# docap::validate::tie --
#
#	Tie figures to GAPS.md with docap::gaps::judge. A listed miss must
#	also state what is measured: its row's measured column holds "N of
#	M values above" with N and M as measured now, and "summed excess X
#	pp" within exceslim percentage points of the measured sum. A fault
#	that adds misses to an arc already listed, or worsens values that
#	already missed, changes them and is caught; a row that no longer
#	holds must be brought up to date with the measurement.
#
# Arguments:
#	figs	figures (dicts id met measured above n)
#
# Results:
#	A list of messages, one per disagreement (empty when the list and
#	the measurements agree).

proc ::docap::validate::tie {figs} {
    variable exceslim
    set bad {}
    set rows [::docap::gaps::rows]
    foreach f $figs {
        set id [dict get $f id]
        if {[catch {::docap::gaps::judge $id [dict get $f met] [dict get $f measured]} v]} {
            lappend bad $v
            continue
        }
        if {$v ne "listed"} continue
        set row [dict get $rows $id measured]
        if {![regexp {(\d+) of (\d+) values above.*summed excess ([0-9.]+) pp} $row -> na nn ex]
                || $na != [dict get $f above] || $nn != [dict get $f n]
                || abs($ex - 100.0*[dict get $f excess]) > $exceslim} {
            lappend bad "docap::gaps: figure \"$id\" measured \"[dict get $f measured]\", GAPS.md states \"$row\": the counts or the excess differ"
        }
    }
    return $bad
}
