# compare.tcl --
#
#	Compare written Liberty views with the kit's shipped Liberty: input pin
#	capacitances and the NLDM delay and transition tables, entry by entry
#	where both files have the same grid. The result is statistics of the
#	signed relative error (ours - kit)/kit per class (cap, delay, slew),
#	histograms drawn with gnuplot, a Markdown report and optional gates.
#
#	The shipped Liberty is only the reference: its values enter nothing
#	but the error statistics of this report.
#
#	This file: run, collect and the statistics; compare_report.tcl the
#	histograms and report, compare_tables.tcl grid matching and errors.

namespace eval ::docap::compare {
    namespace export run check collect stats
    # table (or attribute) type -> class
    variable classes {
        capacitance cap rise_capacitance cap fall_capacitance cap
        cell_rise delay cell_fall delay
        rise_transition slew fall_transition slew
    }
    variable classorder {cap delay slew}
    variable tableorder {capacitance rise_capacitance fall_capacitance
                         cell_rise cell_fall rise_transition fall_transition}
    # relative tolerance for "the same grid point"
    variable gridtol 1e-5
    # histogram bin width in %
    variable binwidth 2.5
    # cut kit cells, per reference file and cell
    variable refcache [dict create]
    # gnuplot terminal ("" before the first look, "none" without gnuplot)
    variable terminal ""
}

# docap::compare::run --
#
#	Compare written Liberty files with the kit's shipped Liberty.
#
# Arguments:
#	refpath	the shipped Liberty (the reference)
#	libpaths	list of written Liberty files
#	histdir	folder for the histogram data, scripts and PNGs
#	args	-gate dict class -> max median |err| (a fraction, default
#		{cap 0.25 delay 0.25 slew 0.25}), -report path for the
#		Markdown report, -gaps ID (tie each gated class to GAPS.md:
#		the figure ID/class, or ID/library/class when several files
#		are compared, is judged by docap::gaps::judge; a miss the list
#		holds is not a failure, a miss it lacks or a row whose figure
#		is met is)
#
# Results:
#	A dict: libs (library name -> statistics, see LibStats), pass (0/1),
#	failures (list of messages), listed (the misses GAPS.md holds, as
#	messages), report (the Markdown text).

proc ::docap::compare::run {refpath libpaths histdir args} {
    variable classes
    set opts [::docap::util::parseargs docap::compare::run \
        {gate {cap 0.25 delay 0.25 slew 0.25} report "" gaps ""} $args]
    set gate [dict get $opts gate]
    if {[catch {dict size $gate}]} {
        return -code error "docap::compare: bad -gate \"$gate\", must be a dict class -> bound"
    }
    dict for {c b} $gate {
        if {$c ni {cap delay slew}} {
            return -code error "docap::compare: unknown gate class \"$c\", must be cap, delay or slew"
        }
        if {![::docap::util::number $b] || $b < 0} {
            return -code error "docap::compare: bad gate bound \"$b\" for $c, must be a number >= 0 (a fraction: 0.25 is 25 %)"
        }
    }
    if {![file readable $refpath]} {
        return -code error "docap::compare: cannot read reference Liberty \"$refpath\""
    }
    # the reference as histograms name it: "kit" for a shipped Liberty,
    # else the reference file's name
    set reflabel [expr {[string match docap_* [file tail $refpath]] ? [regsub {^docap_} [file rootname [file tail $refpath]] ""] : "kit"}]
    if {[llength $libpaths] == 0} {
        return -code error "docap::compare: no Liberty files to compare"
    }
    file mkdir $histdir
    set libs [dict create]
    set failures {}
    set listed {}
    foreach path $libpaths {
        set c [collect $refpath $path]
        set name [dict get $c library]
        if {[dict exists $libs $name]} {
            set i 2
            while {[dict exists $libs ${name}_$i]} { incr i }
            set name ${name}_$i
        }
        set s [LibStats $c]
        dict set s path $path
        set pngs [dict create]
        foreach cl {cap delay slew} {
            set errs [lmap e [dict get $c entries] {
                if {[dict get $classes [lindex $e 0]] ne $cl} continue
                lindex $e 4
            }]
            dict set pngs $cl [Histogram $histdir $name $cl $errs $reflabel]
        }
        dict set s pngs $pngs
        dict for {cl bound} $gate {
            set cs [dict get $s classes $cl]
            if {[dict get $cs count] == 0} {
                set msg "$name: $cl: no values compared (gate [Pct $bound])"
                set met 0
            } else {
                set med [dict get $cs median]
                set met [expr {$med <= $bound}]
                set worst [lmap a [dict get $cs worst_arcs] {
                    format "%s (median %s, %d entries)" [dict get $a arc] \
                        [Pct [dict get $a median]] [dict get $a count]
                }]
                set msg "$name: $cl median |err| [Pct $med] exceeds bound [Pct $bound]; worst arcs: [join $worst {; }]"
            }
            if {[dict get $opts gaps] ne ""} {
                set id [expr {[llength $libpaths] > 1 ? "[dict get $opts gaps]/$name/$cl" : "[dict get $opts gaps]/$cl"}]
                set m [expr {$met ? "median [Pct $med] <= [Pct $bound]" : $msg}]
                if {[catch {::docap::gaps::judge $id $met $m} v]} {
                    lappend failures $v
                } elseif {$v eq "listed"} {
                    lappend listed "$msg (GAPS.md: $id)"
                }
            } elseif {!$met} {
                lappend failures $msg
            }
        }
        dict set libs $name $s
    }
    set result [dict create libs $libs pass [expr {[llength $failures] == 0}] \
        failures $failures listed $listed]
    set md [Report $refpath $result $gate]
    dict set result report $md
    if {[dict get $opts report] ne ""} {
        ::docap::util::write_atomic [dict get $opts report] $md
    }
    return $result
}

# docap::compare::check --
#
#	docap::compare::run, raising an error when a gate fails.
#
# Arguments:
#	args	as for docap::compare::run
#
# Results:
#	The result dict of run; an error naming the failed classes, their
#	medians, bounds and worst arcs when a gate fails.

proc ::docap::compare::check {args} {
    set r [run {*}$args]
    if {![dict get $r pass]} {
        return -code error "docap::compare: gate failed:\n[join [dict get $r failures] \n]"
    }
    return $r
}

# docap::compare::collect --
#
#	The signed relative errors of one written Liberty file against the
#	reference.
#
# Arguments:
#	refpath	the shipped Liberty
#	path	a written Liberty file
#
# Results:
#	A dict: library (its name), entries (list of {type cell arc index
#	err}, err a fraction), skips (dict reason -> count: grid, missing,
#	zero), conditional (dict: matched, missing: the values of our
#	timing groups with a `when`, compared with the kit's group of the
#	same related_pin, sense, type and `when`, or counted under missing
#	when the kit has none).

proc ::docap::compare::collect {refpath path} {
    set f [open $path]; set text [read $f]; close $f
    set top [::docap::liberty::parse $text]
    set libg ""
    foreach g $top {
        if {[dict get $g type] eq "library"} { set libg $g; break }
    }
    if {$libg eq ""} {
        return -code error "docap::compare: no library group in \"$path\""
    }
    set name [lindex [dict get $libg name] 0]
    if {$name eq ""} { set name [file rootname [file tail $path]] }
    set entries {}
    set skips [dict create grid 0 missing 0 zero 0]
    set cond [dict create matched 0 missing 0]
    foreach cell [::docap::liberty::groups $libg cell] {
        set cn [lindex [dict get $cell name] 0]
        set kc [RefCell $refpath $cn]
        if {$kc eq ""} {
            dict incr skips missing [CountValues $cell]
            continue
        }
        set kpins [dict create]
        foreach p [::docap::liberty::groups $kc pin] {
            dict set kpins [lindex [dict get $p name] 0] $p
        }
        foreach pin [::docap::liberty::groups $cell pin] {
            set pn [lindex [dict get $pin name] 0]
            if {![dict exists $kpins $pn]} {
                dict incr skips missing [CountValues $pin]
                continue
            }
            set kp [dict get $kpins $pn]
            if {[::docap::liberty::attr $pin direction ""] eq "input"} {
                foreach k {capacitance rise_capacitance fall_capacitance} {
                    set ov [::docap::liberty::attr $pin $k ""]
                    if {$ov eq ""} continue
                    set kv [::docap::liberty::attr $kp $k ""]
                    if {$kv eq ""} { dict incr skips missing; continue }
                    set e [RelErr $ov $kv]
                    if {$e eq ""} { dict incr skips zero; continue }
                    lappend entries [list $k $cn $cn/$pn/$k "" $e]
                }
            }
            foreach t [::docap::liberty::groups $pin timing] {
                set key [TimingKey $t]
                set arc [ArcName $cn $pn $key]
                foreach tab {cell_rise cell_fall rise_transition fall_transition} {
                    foreach og [::docap::liberty::groups $t $tab] {
                        set orows [Rows $og]
                        set n [llength [concat {*}$orows]]
                        set w [lindex $key 3]
                        # the kit's table for ours (compare_when.tcl:
                        # state-dependent and edge-split kit groups)
                        set kg [RefTable $kp $key $tab]
                        if {$kg eq ""} {
                            dict incr skips missing $n
                            if {$w ne ""} { dict incr cond missing $n }
                            continue
                        }
                        if {$w ne ""} { dict incr cond matched $n }
                        set krows [Rows $kg]
                        lassign [Aligned $og $kg $pin $kp] og kg
                        # our grid equal to the kit's, a superset of it
                        # (-grid dense): the kit's points only, or a
                        # subset of it (-grid sample): ours against the
                        # kit's at the same points
                        set extra 0
                        if {![SameGrid $og $kg]} {
                            set gm [GridMap $og $kg]
                            if {$gm ne ""} {
                                lassign $gm mi mj i1
                                if {[llength $orows] != [llength $i1]} { dict incr skips grid $n; continue }
                                set orows [lmap ii $mi {set r [lindex $orows $ii]; lmap jj $mj {lindex $r $jj}}]
                                set extra [expr {$n - [llength [concat {*}$orows]]}]
                            } else {
                                set gm [GridMap $kg $og]
                                if {$gm eq ""} { dict incr skips grid $n; continue }
                                lassign $gm mi mj i1
                                if {[llength $krows] != [llength $i1]} { dict incr skips grid $n; continue }
                                set krows [lmap ii $mi {set r [lindex $krows $ii]; lmap jj $mj {lindex $r $jj}}]
                            }
                        }
                        if {[Shape $orows] ne [Shape $krows]} {
                            dict incr skips grid $n; continue
                        }
                        dict incr skips grid $extra
                        set i 0
                        foreach orow $orows krow $krows {
                            set j 0
                            foreach ov $orow kv $krow {
                                set e [RelErr $ov $kv]
                                if {$e eq ""} {
                                    dict incr skips zero
                                } else {
                                    lappend entries [list $tab $cn $arc/$tab "\[$i,$j\]" $e]
                                }
                                incr j
                            }
                            incr i
                        }
                    }
                }
            }
        }
    }
    return [dict create library $name entries $entries skips $skips conditional $cond]
}

# docap::compare::stats --
#
#	Statistics of a list of signed errors.
#
# Arguments:
#	errs	list of signed relative errors
#	wheres	list of locations, parallel to errs (may be empty)
#
# Results:
#	dict: count, median (|err|), mean (signed), p90 (|err|), worst
#	(signed error of largest |err|), where (its location).

proc ::docap::compare::stats {errs {wheres {}}} {
    set n [llength $errs]
    if {$n == 0} {
        return [dict create count 0 median 0.0 mean 0.0 p90 0.0 worst 0.0 where ""]
    }
    set abs [lsort -real [lmap e $errs {expr {abs($e)}}]]
    set sum 0.0; set wi 0; set wa -1.0; set i 0
    foreach e $errs {
        set sum [expr {$sum + $e}]
        if {abs($e) > $wa} { set wa [expr {abs($e)}]; set wi $i }
        incr i
    }
    set p90i [expr {max(0, int(ceil(0.9 * $n)) - 1)}]
    return [dict create count $n median [Median $abs] mean [expr {$sum / $n}] \
        p90 [lindex $abs $p90i] worst [lindex $errs $wi] where [lindex $wheres $wi]]
}

# docap::compare::LibStats --
#
#	Per-class statistics, per-cell breakdown and worst arcs of one
#	collected library.
#
# Arguments:
#	c	a dict from docap::compare::collect
#
# Results:
#	dict: classes (class -> stats plus worst_arcs, a list of dicts arc,
#	median, mean, count), cells (cell -> table type -> median |err|),
#	skips.

proc ::docap::compare::LibStats {c} {
    variable classes
    variable classorder
    set byclass [dict create]
    set byarc [dict create]
    set bycell [dict create]
    foreach e [dict get $c entries] {
        lassign $e type cell arc idx err
        set cl [dict get $classes $type]
        dict lappend byclass $cl [list $err $arc$idx]
        dict lappend byarc $cl $arc $err
        dict set bycell $cell $type [concat [expr {[dict exists $bycell $cell $type] ? [dict get $bycell $cell $type] : {}}] [list $err]]
    }
    set cs [dict create]
    foreach cl $classorder {
        set l [expr {[dict exists $byclass $cl] ? [dict get $byclass $cl] : {}}]
        set s [stats [lmap x $l {lindex $x 0}] [lmap x $l {lindex $x 1}]]
        set arcs [dict create]
        if {[dict exists $byarc $cl]} {
            foreach {a e} [dict get $byarc $cl] { dict lappend arcs $a $e }
        }
        set al {}
        dict for {a es} $arcs {
            set as [stats $es]
            lappend al [dict create arc $a median [dict get $as median] \
                mean [dict get $as mean] count [dict get $as count]]
        }
        set al [lsort -decreasing -command {apply {{x y} {
            set a [dict get $x median]; set b [dict get $y median]
            expr {$a < $b ? -1 : $a > $b ? 1 : 0}
        }}} $al]
        dict set s worst_arcs [lrange $al 0 4]
        dict set cs $cl $s
    }
    set cells [dict create]
    foreach cell [lsort [dict keys $bycell]] {
        dict for {type es} [dict get $bycell $cell] {
            dict set cells $cell $type [Median [lsort -real [lmap e $es {expr {abs($e)}}]]]
        }
    }
    return [dict create classes $cs cells $cells skips [dict get $c skips] \
        conditional [dict get $c conditional] library [dict get $c library]]
}

# docap::compare::Short --
#
#	A histogram title's name: the library, and against a reference of
#	ours both without their common prefix ("sqlaw against spice").

proc ::docap::compare::Short {lib ref} {
    if {$ref eq "kit"} { return $lib }
    set n 0
    set a [regsub {^docap_} $lib ""]
    while {$n < [string length $a] && [string index $a $n] eq [string index $ref $n]} { incr n }
    set n [expr {[string last _ [string range $a 0 [expr {$n-1}]]] + 1}]
    return "[string range $a $n end] against [string range $ref $n end]"
}
