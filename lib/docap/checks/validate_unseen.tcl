# validate_unseen.tcl --
#
#	Validation at unseen points: the written tables, interpolated
#	bilinearly (OpenSTA), against fresh transistor-level runs at points
#	the tables never saw.

# docap::validate::unseen --
#
#	Compare the written tables with transistor-level runs at points
#	the tables never saw. The gate is the worst relative |error| on
#	every compared value, delay and transition alike; nothing is
#	excused: a value above it is a failure, and a failure the project
#	accepts for now is a row of GAPS.md (see figures and tie).
#
# Arguments:
#	kit	kit dict (the kit the Liberty was written for)
#	libpath	a Liberty file docap wrote
#	cells	short or full cell names
#	args	-seed N (seed of the random points, default 1; each arc's
#		points come from the seed and the arc's name alone),
#		-random N (random points per arc, default 3), -gate F (worst
#		|error| allowed, default the namespace's tol, 0.05),
#		-diagnose 0|1 (simulate the refined cell of each point above
#		the gate, see Refine: a diagnostic for the report, never a
#		pass; default 0), -midpoints all|alternate (midpoints of every
#		interval, the default, or of every second)
#
# Results:
#	dict: arcs (list of dicts: arc, timing_type, timing_sense, points,
#	size (the tables' index_1 x index_2 counts), delay and transition,
#	each {error table slew load lib sim above n excess}: the worst
#	value, the count of values above the gate and of values compared,
#	the sum of the errors' excess over the gate), worst (delay and transition over all arcs, with the
#	arc), gate, pass (1 when every |error| <= gate), failures (the
#	values above the gate, each with abs, |table - simulated|, and with
#	-diagnose 1 refined: the error of the same bilinear model on the
#	cell refined down to the point), points (every compared value:
#	dicts arc table slew load lib sim error).

proc ::docap::validate::unseen {kit libpath cells args} {
    variable tol
    variable delaytabs
    set o [::docap::util::parseargs docap::validate::unseen [dict create seed 1 random 3 gate $tol diagnose 0 midpoints all] $args]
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
    set reqs {}; set owners {}
    set ti 0
    foreach t $timings {
        if {![dict size [dict get $t tables]]} { incr ti; continue }
        lassign [lindex [dict values [dict get $t tables]] 0] i1 i2
        set pts {}
        set ms [Midpoints $i1 $step]; set mc [Midpoints $i2 $step]
        lappend reqs [dict create t $t slews [lmap s $ms {expr {$s*$kts}}] loads [lmap c $mc {expr {$c*$kcs}}]]
        lappend owners [list $ti $ms $mc]
        # each arc's random points from its own seed (the seed and the
        # arc's name): they do not depend on which other cells are checked
        set h [dict get $o seed]
        foreach ch [split [dict get $t name] ""] { set h [expr {($h * 31 + [scan $ch %c]) % 2147483647}] }
        expr {srand($h)}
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
            lassign [lindex [dict values [dict get $t tables]] 0] ti1 ti2
            dict set arcs $ti [dict create arc $name timing_type [dict get $t timing_type] \
                timing_sense [dict get $t timing_sense] points 0 size "[llength $ti1]x[llength $ti2]" \
                delay {error -1 above 0 n 0 excess 0.0} transition {error -1 above 0 n 0 excess 0.0}]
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
                        set w [set $kind]
                        dict incr w n
                        if {$e > $gate} {
                            dict incr w above
                            dict set w excess [expr {[dict get $w excess] + $e - $gate}]
                        }
                        if {$e > [dict get $w error]} {
                            set w [dict merge $w [dict create error $e table $tab slew $s load $c lib $lv sim $sv]]
                        }
                        set $kind $w
                    }
                    incr ci
                }
                incr si
            }
        }
    }
    set failures {}
    foreach f [Refine $kit $timings $all $gate $kts $kcs [dict get $o diagnose]] {
        dict set f abs [expr {abs([dict get $f lib] - [dict get $f sim])}]
        lappend failures $f
    }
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
    return [dict create arcs [dict values $arcs] worst $worst gate $gate pass $pass \
        failures $failures points [lmap p $all {dict remove $p ti}]]
}

# docap::validate::Refine --
#
#	A diagnostic of unseen points above the gate, for the report and
#	the reason column of GAPS.md (never a pass): is it the grid's
#	resolution? For a point P = (s, c) in the grid cell whose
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
