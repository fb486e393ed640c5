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
    namespace export unseen faults bilinear report line
    # gate on |interpolated - simulated| / simulated at unseen points, and
    # the tolerance of the table checks of the faults
    variable tol 0.05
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

# docap::validate::unseen --
#
#	Compare the written tables with transistor-level runs at points
#	the tables never saw.
#
# Arguments:
#	kit	kit dict (the kit the Liberty was written for)
#	libpath	a Liberty file docap wrote
#	cells	short or full cell names
#	args	-seed N (srand seed of the random points, default 1),
#		-random N (random points per arc, default 3), -gate F (worst
#		|error| allowed, default the namespace's tol, 0.05),
#		-diagnose 0|1 (simulate the refined cell of each point above
#		the gate, see Refine; default 1), -midpoints all|alternate
#		(midpoints of every interval, the default, or of every second)
#
# Results:
#	dict: arcs (list of dicts: arc, timing_type, timing_sense, points,
#	delay and transition, each {error table slew load lib sim}, the
#	worst), worst (delay and transition over all arcs, with the arc),
#	gate, pass (1 when every |error| <= gate), failures (the values
#	above the gate, each with refined: the error of the same bilinear
#	model on the cell refined down to the point), abs (|table -
#	simulated|), tstep (the runs' maximum time step at that slew) and
#	reason: "grid" when the refined cell is within the gate (the grid is
#	too coarse there, the table values are not wrong), "step" for a
#	delay whose absolute error is below tstep (a near-zero delay), ""
#	otherwise), explained (1 when there are failures and each has a
#	reason), points (every compared value: dicts arc table slew load
#	lib sim error).

proc ::docap::validate::unseen {kit libpath cells args} {
    variable tol
    variable delaytabs
    set o [::docap::util::parseargs docap::validate::unseen [dict create seed 1 random 3 gate $tol diagnose 1 midpoints all] $args]
    set step [dict get {alternate 2 all 1} [Choice docap::validate::unseen midpoints [dict get $o midpoints] {alternate all}]]
    foreach k {seed random} {
        if {![string is integer -strict [dict get $o $k]] || [dict get $o $k] < 0} {
            return -code error "docap::validate::unseen: -$k must be a whole number >= 0, got \"[dict get $o $k]\""
        }
    }
    if {![string is double -strict [dict get $o gate]] || [dict get $o gate] <= 0} {
        return -code error "docap::validate::unseen: -gate must be a fraction > 0, got \"[dict get $o gate]\""
    }
    set gate [dict get $o gate]
    set lib [Library $libpath]
    # library units to the kit's units
    set kts [expr {[dict get $lib ts] / [dict get $kit time_scale]}]
    set kcs [expr {[dict get $lib cs] / [dict get $kit cap_scale]}]
    set timings [Timings $kit $lib $cells]
    if {![llength $timings]} {
        return -code error "docap::validate::unseen: no timing group in cells [join $cells {, }] of $libpath"
    }
    expr {srand([dict get $o seed])}
    set reqs {}; set owners {}
    set ti 0
    foreach t $timings {
        if {![dict size [dict get $t tables]]} { incr ti; continue }
        lassign [lindex [dict values [dict get $t tables]] 0] i1 i2
        set pts {}
        set ms [Midpoints $i1 $step]; set mc [Midpoints $i2 $step]
        lappend reqs [dict create t $t slews [lmap s $ms {expr {$s*$kts}}] loads [lmap c $mc {expr {$c*$kcs}}]]
        lappend owners [list $ti $ms $mc]
        for {set k 0} {$k < [dict get $o random]} {incr k} {
            # uniform in log slew and log load, strictly inside the grid
            set s [expr {exp(log([lindex $i1 0]) + rand()*(log([lindex $i1 end]) - log([lindex $i1 0])))}]
            set c [expr {exp(log([lindex $i2 0]) + rand()*(log([lindex $i2 end]) - log([lindex $i2 0])))}]
            lappend reqs [dict create t $t slews [list [expr {$s*$kts}]] loads [list [expr {$c*$kcs}]]]
            lappend owners [list $ti [list $s] [list $c]]
        }
        incr ti
    }
    set sims [Simulate $kit $reqs]
    set arcs [dict create]
    set all {}
    foreach own $owners sim $sims {
        lassign $own ti ss cc
        set t [lindex $timings $ti]
        set name [dict get $t name]
        if {![dict exists $arcs $ti]} {
            dict set arcs $ti [dict create arc $name timing_type [dict get $t timing_type] \
                timing_sense [dict get $t timing_sense] points 0 \
                delay {error -1} transition {error -1}]
        }
        dict for {tab spec} [dict get $t tables] {
            lassign $spec i1 i2 rows
            if {![dict exists $sim tables $tab]} continue
            set kind [expr {$tab in $delaytabs ? "delay" : "transition"}]
            set si 0
            foreach s $ss {
                set ci 0
                foreach c $cc {
                    set lv [bilinear $i1 $i2 $rows $s $c]
                    set sv [expr {[lindex [dict get $sim tables $tab] $si $ci] / $kts}]
                    set e [Err $lv $sv]
                    lappend all [dict create ti $ti arc $name table $tab slew $s load $c lib $lv sim $sv error $e]
                    dict with arcs $ti {
                        incr points
                        if {$e > [dict get [set $kind] error]} {
                            set $kind [dict create error $e table $tab slew $s load $c lib $lv sim $sv]
                        }
                    }
                    incr ci
                }
                incr si
            }
        }
    }
    set failures [Refine $kit $timings $all $gate $kts $kcs [dict get $o diagnose]]
    set worst [dict create delay {error -1} transition {error -1}]
    dict for {ti a} $arcs {
        foreach kind {delay transition} {
            if {[dict get $a $kind error] > [dict get $worst $kind error]} {
                dict set worst $kind [dict merge [dict get $a $kind] [dict create arc [dict get $a arc]]]
            }
        }
    }
    set pass [expr {[dict get $worst delay error] >= 0
        && [dict get $worst delay error] <= $gate && [dict get $worst transition error] <= $gate}]
    # each value above the gate is explained by the grid (the refined
    # cell is within the gate) or, for a delay, by the simulator's
    # resolution (its absolute error is below the maximum time step of
    # the runs at that slew: a near-zero delay whose relative error
    # means nothing); anything else is unexplained
    set explained [expr {[llength $failures] > 0}]
    set fs {}
    foreach f $failures {
        set dur [lindex [::docap::measure::ramp $kit [expr {[dict get $f slew] * $kts}] rise 0.0] 1]
        set step [expr {[::docap::measure::tstep $dur] / [dict get $lib ts]}]
        dict set f abs [expr {abs([dict get $f lib] - [dict get $f sim])}]
        dict set f tstep $step
        if {[dict exists $f refined] && [dict get $f refined] <= $gate} {
            dict set f reason grid
        } elseif {[dict get $f table] in $delaytabs && [dict get $f abs] <= $step} {
            dict set f reason step
        } else {
            dict set f reason ""
            set explained 0
        }
        lappend fs $f
    }
    set failures $fs
    return [dict create arcs [dict values $arcs] worst $worst gate $gate pass $pass \
        failures $failures explained $explained points [lmap p $all {dict remove $p ti}]]
}

# docap::validate::Refine --
#
#	The measured reason of unseen points above the gate: is it the
#	grid's resolution? For a point P = (s, c) in the grid cell whose
#	lower corner is (s0, c0), the cell [s0, s] x [c0, c] is simulated
#	(its corners (s0, c) and (s, c0); (s0, c0) is the written value, P
#	the run of unseen) and the bilinear interpolation of that refined
#	cell is compared with a run at its geometric centre Q. When the
#	same bilinear model on the finer grid is within the gate, the error
#	at P is the curvature of the simulated delay between the kit's grid
#	values, not a wrong table value.
#
# Arguments:
#	kit	kit dict
#	timings	Timings entries
#	all	the compared values of unseen (dicts with ti)
#	gate	the bound
#	kts	library time unit / kit time unit
#	kcs	library capacitance unit / kit capacitance unit
#	diagnose	0: list the failures without runs
#
# Results:
#	A list of the failing values (dicts arc table slew load lib sim
#	error) with, when diagnosed, refined (the error at Q on the
#	refined cell) and q (Q's slew and load).

proc ::docap::validate::Refine {kit timings all gate kts kcs diagnose} {
    set fails [lmap p $all { if {[dict get $p error] <= $gate} continue; set p }]
    if {!$diagnose || ![llength $fails]} { return [lmap p $fails {dict remove $p ti}] }
    # one set of runs per failing point (several tables may fail there)
    set reqs {}; set keys [dict create]
    foreach p $fails {
        set key [list [dict get $p ti] [dict get $p slew] [dict get $p load]]
        if {[dict exists $keys $key]} continue
        set t [lindex $timings [dict get $p ti]]
        lassign [lindex [dict values [dict get $t tables]] 0] i1 i2
        set s [dict get $p slew]; set c [dict get $p load]
        set s0 [lindex $i1 [lindex [AxisCell $i1 $s] 0]]
        set c0 [lindex $i2 [lindex [AxisCell $i2 $c] 0]]
        set qs [expr {sqrt($s0 * $s)}]; set qc [expr {sqrt($c0 * $c)}]
        dict set keys $key [dict create n [llength $reqs] s0 $s0 c0 $c0 qs $qs qc $qc]
        foreach {x y} [list $s0 $c $s $c0 $qs $qc] {
            lappend reqs [dict create t $t slews [list [expr {$x*$kts}]] loads [list [expr {$y*$kcs}]]]
        }
    }
    set sims [Simulate $kit $reqs]
    set out {}
    foreach p $fails {
        set key [list [dict get $p ti] [dict get $p slew] [dict get $p load]]
        set k [dict get $keys $key]
        set n [dict get $k n]
        set tab [dict get $p table]
        set t [lindex $timings [dict get $p ti]]
        lassign [dict get $t tables $tab] i1 i2 rows
        set v00 [bilinear $i1 $i2 $rows [dict get $k s0] [dict get $k c0]]
        lassign [lmap sim [lrange $sims $n [expr {$n+2}]] {
            expr {[lindex [dict get $sim tables $tab] 0 0] / $kts}
        }] v01 v10 vq
        set rs [list [dict get $k s0] [dict get $p slew]]
        set rc [list [dict get $k c0] [dict get $p load]]
        set bq [bilinear $rs $rc [list [list $v00 $v01] [list $v10 [dict get $p sim]]] [dict get $k qs] [dict get $k qc]]
        dict set p refined [Err $bq $vq]
        dict set p q [list [dict get $k qs] [dict get $k qc]]
        lappend out [dict remove $p ti]
    }
    return $out
}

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
#	sense	timing_sense of one arc swapped (positive/negative); caught
#		by the written cell_rise and cell_fall against the delay
#		simulated from the input edge the written sense implies
#		(tolerance tol).
#	length	one transistor's L doubled in a copy of the cell netlist,
#		the arc re-characterised (LengthFault, tolerance tol).
#	miller	the Miller doubling dropped from the overlap model on the
#		pin where overlap is the largest share (MillerFault,
#		tolerance millertol).
#	Each check is also run on the unfaulted Liberty, which must pass.
#
# Arguments:
#	kit	kit dict
#	libpath	a Liberty file docap wrote
#	args	-cells {...} (default every cell of the Liberty), -dir DIR
#		(where the faulty copies go, default validate_faults beside
#		the Liberty), -print 0|1 (the fault lines on stdout, default 1)
#
# Results:
#	A list of dicts, one per fault (swap, capunit, sense, length,
#	miller): fault, arc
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

    # (c) sense: the arc (other than the swap's when there is one) where
    # the wrong sense departs most from the data
    set best ""
    foreach t $combo {
        set other [string map {positive_unate negative_unate negative_unate positive_unate} [dict get $t timing_sense]]
        set good ""
        foreach u $combo {
            if {[dict get $u related_pin] eq [dict get $t related_pin] && [dict get $u pin] eq [dict get $t pin]
                && [dict get $u cell] eq [dict get $t cell] && [dict get $u timing_sense] eq $other} {
                set good [Rows $u $delaytabs]
            }
        }
        if {$good eq ""} {
            # no group of the other sense: the simulation drives the
            # opposite input edge, the output moves as the real sense says
            set good [dict create cell_rise [lindex [dict get $t tables cell_fall] 2] \
                cell_fall [lindex [dict get $t tables cell_rise] 2]]
        }
        lassign [Predict [Rows $t $delaytabs] $good $npoints] d pts
        # another arc than the swap's when there is one
        if {[llength $combo] > 1 && [dict get $t name] eq [dict get $ta name]} continue
        if {$best eq "" || $d > [lindex $best 1]} { set best [list $t $d $pts] }
    }
    lassign $best tc dc ptsc
    set copy [file join [dict get $o dir] ${base}_sense.lib]
    ::docap::util::write_atomic $copy [MapSpan $text $tc {positive_unate negative_unate negative_unate positive_unate}]
    set tc_bad [Find [Timings $kit [Library $copy] [list [dict get $tc cell]]] $tc]
    set sensejob [list sense $tc $tc_bad $ptsc $copy]

    # transistor-level runs of both table faults, clean and faulty, in
    # one pool round
    set reqs {}
    foreach job [list $swapjob $sensejob] {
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
    foreach job [list $swapjob $sensejob] {
        lassign $job name tgood tbad pts copy
        set n [llength $pts]
        set clean [TableCheck $tgood $pts [lrange $sims $k [expr {$k+$n-1}]] $kts $delaytabs]
        incr k $n
        set w [TableCheck $tbad $pts [lrange $sims $k [expr {$k+$n-1}]] $kts $delaytabs]
        incr k $n
        set where [format "%s %s at slew %s load %s" [dict get $tbad name] [dict get $w table] \
            [::docap::util::fmt [dict get $w slew] 4] [::docap::util::fmt [dict get $w load] 4]]
        if {$name eq "sense"} {
            append where " (written [dict get $tbad timing_sense], characterised [dict get $tgood timing_sense])"
        } else {
            append where " (cell_rise and cell_fall swapped)"
        }
        if {![dict get $w realised]} { append where " (no input vector realises the written sense)" }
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
    set rows [list [lindex $rows 0] [lindex $rows 2] [lindex $rows 1]]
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

# docap::validate::LengthFault --
#
#	Planted netlist fault: the drawn length of one transistor doubled in
#	a copy of the kit's cell netlist, the arc re-characterised at three
#	grid points (smallest slew and largest load, the middle, largest
#	slew and load) and compared with the written tables. The device is
#	the one, among those gated by an arc's related pin with a diffusion
#	on its output, that carries the largest share of the width of its
#	kind there (a lone series device rather than one finger of eight).
#
# Arguments:
#	kit	kit dict (plain netlist)
#	lib	Library of the written file
#	combo	the combinational Timings entries with cell_rise and cell_fall
#	kts	library time unit / kit time unit
#	dir base	where the faulty netlist goes, and its name's stem
#
# Results:
#	A fault row (see faults).

proc ::docap::validate::LengthFault {kit lib combo kts dir base} {
    variable tol
    variable delaytabs
    if {[dict get $kit netlist] ne "spice"} {
        return -code error "docap::validate::faults: the length fault edits the kit's SPICE netlist: use a kit with -netlist spice, not \"[dict get $kit netlist]\""
    }
    set best ""
    foreach t $combo {
        set nl [::docap::netlist::get $kit [dict get $t cell]]
        set rp [dict get $t related_pin]; set op [dict get $t pin]
        set on [lmap d [dict get $nl devices] {
            if {[dict get $d g] ne $rp || ([dict get $d d] ne $op && [dict get $d s] ne $op)} continue
            set d
        }]
        foreach d $on {
            set wsum 0.0
            foreach e $on { if {[dict get $e model] eq [dict get $d model]} { set wsum [expr {$wsum + [dict get $e w]}] } }
            set share [expr {[dict get $d w] / $wsum}]
            if {$best eq "" || $share > [lindex $best 2] + 1e-9} { set best [list $t $d $share] }
        }
    }
    if {$best eq ""} {
        return -code error "docap::validate::faults: no arc whose related pin gates a transistor on its output"
    }
    lassign $best t dev share
    set cell [dict get $t cell]
    set nl [::docap::netlist::get $kit $cell]
    # the subcircuit's text with the one device line edited
    set lines {}; set done 0
    foreach l [split [dict get $nl text] \n] {
        set w [regexp -all -inline {\S+} $l]
        if {[lindex $w 0] eq [dict get $dev name]} {
            if {![regexp -nocase -indices {\ml=([-+0-9.eE]+)} $l -> ni]} {
                return -code error "docap::validate::faults: no l= on device [dict get $dev name] of $cell"
            }
            set l [string replace $l {*}$ni [expr {2.0 * [string range $l {*}$ni]}]]
            set done 1
        }
        lappend lines $l
    }
    if {!$done} { return -code error "docap::validate::faults: device [dict get $dev name] not found in $cell" }
    set short [dict get $t short]
    set copy [file normalize [file join $dir ${base}_length_$short.spice]]
    ::docap::util::write_atomic $copy "* docap planted fault: L of [dict get $dev name] doubled\n.subckt $cell [join [dict get $nl ports]]\n[join $lines \n]\n.ends\n"
    set fk $kit
    dict set fk cell_spice $copy
    set fnl [::docap::netlist::get $fk $cell]
    set fdev [lsearch -inline -index 1 [lmap d [dict get $fnl devices] {list $d [dict get $d name]}] [dict get $dev name]]
    if {abs([dict get [lindex $fdev 0] l] - 2.0*[dict get $dev l]) > 1e-12} {
        return -code error "docap::validate::faults: the faulty netlist $copy does not double L of [dict get $dev name]"
    }
    lassign [dict get $t tables cell_rise] i1 i2
    set a [expr {[llength $i1]-1}]; set b [expr {[llength $i2]-1}]
    set pts [lsort -unique [list [list 0 $b] [list [expr {$a/2}] [expr {$b/2}]] [list $a $b]]]
    set kcs [expr {[dict get $lib cs] / [dict get $kit cap_scale]}]
    set reqs [lmap ij $pts {
        lassign $ij i j
        dict create t $t slews [list [expr {[lindex $i1 $i]*$kts}]] loads [list [expr {[lindex $i2 $j]*$kcs}]]
    }]
    set n [llength $pts]
    set clean [TableCheck $t $pts [Simulate $kit $reqs] $kts $delaytabs]
    set w [TableCheck $t $pts [Simulate $fk $reqs] $kts $delaytabs]
    set where [format "%s %s at slew %s load %s (L of %s, %s, doubled to %s um in %s)" [dict get $t name] \
        [dict get $w table] [::docap::util::fmt [dict get $w slew] 4] [::docap::util::fmt [dict get $w load] 4] \
        [dict get $dev name] [dict get $dev model] [::docap::util::fmt [expr {2e6*[dict get $dev l]}] 4] [file tail $copy]]
    return [dict create fault length arc $where value [dict get $w lib] ref [dict get $w sim] \
        error [dict get $w error] tolerance $tol \
        caught [expr {[dict get $w error] > $tol && [dict get $clean error] <= $tol}] \
        clean [dict get $clean error] copy $copy]
}

# docap::validate::MillerFault --
#
#	Planted model fault: the Miller factors dropped (every overlap
#	counted once) in the overlap method, on the input pin of the
#	Liberty's cells where overlap is the largest share of the overlap
#	method's capacitance. The value is the faulty switching capacitance,
#	the reference the unfaulted one; the tolerance is millertol, the
#	capacitance gate of the spice comparison on the Magic netlist (the
#	plain netlist's 25 % gate covers the wiring capacitance that netlist
#	lacks, which the overlap model lacks as well).
#
# Arguments:
#	kit	kit dict
#	cells	full cell names
#
# Results:
#	A fault row (see faults); clean is the unfaulted overlap value's
#	error against the fresh spice-view switching capacitance of the pin
#	(rise and fall mean), reported, and caught needs only the move.

proc ::docap::validate::MillerFault {kit cells} {
    variable millertol
    set best ""
    foreach c $cells {
        foreach p [dict get [::docap::netlist::get $kit $c] inputs] {
            set r [::docap::analytic::pincap $kit $c $p overlap]
            set ov 0.0; set tot 0.0
            dict for {n d} [dict get $r devices] {
                set ov [expr {$ov + [dict get $d ov_s] + [dict get $d ov_d]}]
                set tot [expr {$tot + [dict get $d total]}]
            }
            set share [expr {$tot > 0 ? $ov / $tot : 0.0}]
            if {$best eq "" || $share > [lindex $best 2]} { set best [list $c $p $share $r] }
        }
    }
    lassign $best c p share r
    set good [dict get $r rise switching]
    set bad [dict get [::docap::analytic::pincap $kit $c $p overlap -miller 0] rise switching]
    set e [Err $bad $good]
    set sim [dict get [PinCaps $kit [list [list $c $p]]] [list $c $p]]
    set short [regsub "^[dict get $kit lib]__" $c ""]
    set where [format "%s/%s switching capacitance, overlap method (overlap %.1f %% of it), farads; unfaulted overlap vs fresh spice %s" \
        $short $p [expr {100*$share}] [Pct [Err $good $sim]]]
    return [dict create fault miller arc $where value $bad ref $good error $e tolerance $millertol \
        caught [expr {$e > $millertol}] clean 0.0 copy "" spice $sim]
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

# docap::validate::report --
#
#	Markdown report of an unseen result and fault rows.
#
# Arguments:
#	u	result of unseen
#	rows	result of faults
#	command	the command line that reproduces it
#
# Results:
#	The Markdown text (templates/validate_report.md filled).

proc ::docap::validate::report {u rows command} {
    set bytype [dict create]
    foreach a [dict get $u arcs] {
        set ty "[dict get $a timing_type] [dict get $a timing_sense]"
        foreach kind {delay transition} {
            set e [dict get $a $kind error]
            if {![dict exists $bytype $ty $kind] || $e > [dict get $bytype $ty $kind error]} {
                dict set bytype $ty $kind [dict merge [dict get $a $kind] [dict create arc [dict get $a arc]]]
            }
        }
        dict set bytype $ty n [expr {[dict exists $bytype $ty n] ? [dict get $bytype $ty n] + 1 : 1}]
    }
    set T {}
    lappend T "| arc type | arcs | worst delay error | at | worst transition error | at |" \
        "|---|---|---|---|---|---|"
    dict for {ty d} $bytype {
        set cells {}
        foreach kind {delay transition} {
            set w [dict get $d $kind]
            if {[dict get $w error] < 0} {
                # no such table (three_state_disable: no transitions)
                lappend cells - -
                continue
            }
            lappend cells [Pct [dict get $w error]] [format "%s %s, slew %s, load %s" [dict get $w arc] \
                [dict get $w table] [::docap::util::fmt [dict get $w slew] 4] [::docap::util::fmt [dict get $w load] 4]]
        }
        lappend T "| $ty | [dict get $d n] | [join $cells { | }] |"
    }
    set A {}
    lappend A "| arc | points | delay | transition |" "|---|---|---|---|"
    foreach a [dict get $u arcs] {
        lappend A "| [dict get $a arc] | [dict get $a points] | [join [lmap kind {delay transition} {
            expr {[dict get $a $kind error] < 0 ? "-" : [Pct [dict get $a $kind error]]}}] { | }] |"
    }
    set X {}
    if {[llength [dict get $u failures]]} {
        lappend X "| arc | table | slew | load | table value | simulated | error | abs error | time step | refined cell | reason |" \
            "|---|---|---|---|---|---|---|---|---|---|---|"
        foreach f [dict get $u failures] {
            set r [expr {[dict exists $f refined] ? [Pct [dict get $f refined]] : "-"}]
            set why [dict get {grid "grid too coarse" step "below the time step" "" "UNEXPLAINED"} [dict get $f reason]]
            lappend X "| [dict get $f arc] | [dict get $f table] | [::docap::util::fmt [dict get $f slew] 4] | [::docap::util::fmt [dict get $f load] 4] | [::docap::util::fmt [dict get $f lib] 5] | [::docap::util::fmt [dict get $f sim] 5] | [Pct [dict get $f error]] | [::docap::util::fmt [dict get $f abs] 3] | [::docap::util::fmt [dict get $f tstep] 3] | $r | $why |"
        }
    } else {
        lappend X "(none)"
    }
    set F [lmap r $rows {string cat "    " [line $r]}]
    set nc 0
    foreach r $rows { incr nc [dict get $r caught] }
    return [::docap::deck::fill_file validate_report.md [dict create \
        COMMAND $command GATE [Pct [dict get $u gate]] \
        VERDICT [expr {[dict get $u pass] ? "pass" : ([dict get $u explained] ? "above the gate only where the grid is too coarse or a delay's error is below the time step" : "FAIL")}] \
        WORST_DELAY [Pct [dict get $u worst delay error]] \
        WORST_TRANSITION [Pct [dict get $u worst transition error]] \
        BYTYPE [join $T \n] BYARC [join $A \n] FAILURES [join $X \n] \
        NPOINTS [llength [dict get $u points]] \
        FAULTS [join $F \n] CAUGHT "$nc of [llength $rows]"]]
}
