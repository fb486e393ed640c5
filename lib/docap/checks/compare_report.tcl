# compare_report.tcl --
#
#	The output of docap::compare (see compare.tcl): histograms drawn with
#	gnuplot and the Markdown report.

# docap::compare::Histogram --
#
#	Write the signed errors (in %) of one class to a data file and draw
#	their histogram with gnuplot from templates/hist.gp.
#
# Arguments:
#	dir	histogram folder
#	lib	library name
#	cl	class
#	errs	signed relative errors (fractions)
#
# Results:
#	The PNG path, or "" when there is nothing to draw or no gnuplot.

proc ::docap::compare::Histogram {dir lib cl errs {ref kit}} {
    variable binwidth
    set base [file join $dir [regsub -all {[^A-Za-z0-9_.-]} $lib _]_$cl]
    set pct [lmap e $errs {format %.6f [expr {100.0 * $e}]}]
    ::docap::util::write_atomic $base.dat "# signed error (ours - $ref)/$ref in %, $lib $cl\n[join $pct \n]\n"
    if {[llength $pct] == 0} { return "" }
    set term [Terminal]
    if {$term eq "none"} { return "" }
    # the plot spans at most +-100 %: entries beyond it (the kit's
    # near-zero three-state disable delays give thousands of %) are
    # counted in the outermost bins and named in the title
    set out 0
    set shown {}
    foreach x $pct {
        if {$x > 100.0} { incr out; set x 99.9 } elseif {$x < -100.0} { incr out; set x -99.9 }
        lappend shown $x
    }
    ::docap::util::write_atomic $base.dat "# signed error (ours - $ref)/$ref in %, $lib $cl (clamped to +-100 %)\n[join $shown \n]\n"
    set lo [tcl::mathfunc::min {*}$shown]
    set hi [tcl::mathfunc::max {*}$shown]
    set xmin [expr {(floor($lo / $binwidth) - 1) * $binwidth}]
    set xmax [expr {(floor($hi / $binwidth) + 2) * $binwidth}]
    set f [open [file join $::docap::home templates hist.gp]]; set tpl [read $f]; close $f
    set q {s {string map {' ''} $s}}
    set gp [string map [list @TERMINAL@ $term @OUTPUT@ [apply $q $base.png] \
        @DATA@ [apply $q $base.dat] @TITLE@ [apply $q "[Short $lib $ref]: $cl[expr {$out ? " ($out outside +-100 %)" : ""}]"] \
        @REF@ [expr {$ref eq "kit" ? "kit" : "ref"}] @BINWIDTH@ $binwidth @XMIN@ $xmin @XMAX@ $xmax @N@ [llength $pct]] $tpl]
    ::docap::util::write_atomic $base.gp $gp
    file delete $base.png
    if {[catch {exec gnuplot $base.gp 2>@1} err] || ![file exists $base.png]} {
        ::docap::util::progress "compare: gnuplot failed for $base.gp: $err"
        return ""
    }
    return $base.png
}

# docap::compare::Terminal --
#
#	The gnuplot PNG terminal: pngcairo when available, else png; "none"
#	without gnuplot.

proc ::docap::compare::Terminal {} {
    variable terminal
    if {$terminal eq ""} {
        set terminal none
        if {[auto_execok gnuplot] ne "" && ![catch {exec gnuplot -e "set terminal" 2>@1} out]} {
            if {[regexp -line {^\s*pngcairo\s} $out]} {
                set terminal pngcairo
            } elseif {[regexp -line {^\s*png\s} $out]} {
                set terminal png
            }
        }
    }
    return $terminal
}

# docap::compare::Report --
#
#	The Markdown report of a comparison.
#
# Arguments:
#	refpath	the reference Liberty
#	r	the result dict of run (libs, pass, failures)
#	gate	the gates
#
# Results:
#	Markdown text.

proc ::docap::compare::Report {refpath r gate} {
    variable classorder
    variable tableorder
    set L [list "# docap comparison against the kit" "" \
        "Reference: `$refpath` (reference only). Error: signed relative (ours − kit)/kit; entries compared only at equal index_1/index_2." ""]
    lappend L "Gates (max median |err|): [join [lmap {c b} $gate {format "%s %s" $c [Pct $b]}] {, }].\
        Result: **[expr {[dict get $r pass] ? "PASS" : "FAIL"}]**" ""
    foreach m [dict get $r failures] { lappend L "- FAIL: $m" }
    foreach m [dict get $r listed] { lappend L "- not met, listed in GAPS.md: $m" }
    if {[llength [dict get $r failures]] || [llength [dict get $r listed]]} { lappend L "" }
    dict for {lib s} [dict get $r libs] {
        lappend L "## $lib" "" "File: `[dict get $s path]`" ""
        set sk [dict get $s skips]
        lappend L "Skipped entries: [dict get $sk grid] (different grid), [dict get $sk missing] (not in the kit), [dict get $sk zero] (kit value 0)." ""
        set cd [dict get $s conditional]
        if {[dict get $cd matched] || [dict get $cd missing]} {
            lappend L "Conditional timing groups (\`when\`): [dict get $cd matched] values matched with the kit's group of the same \`when\`, [dict get $cd missing] skipped (the kit has no such group; counted under not in the kit)." ""
        }
        lappend L "| class | count | median abs | mean signed | p90 abs | worst | where | gate | histogram |" \
            "|---|---:|---:|---:|---:|---:|---|---|---|"
        foreach cl $classorder {
            set c [dict get $s classes $cl]
            set g "—"
            if {[dict exists $gate $cl]} {
                set g "[Pct [dict get $gate $cl]] [expr {[dict get $c count] > 0 && [dict get $c median] <= [dict get $gate $cl] ? "pass" : "**fail**"}]"
            }
            set png [dict get $s pngs $cl]
            lappend L "| $cl | [dict get $c count] | [Pct [dict get $c median]] | [Pct [dict get $c mean]] | [Pct [dict get $c p90]] | [Pct [dict get $c worst]] | `[dict get $c where]` | $g | [expr {$png eq "" ? "—" : "`[file tail $png]`"}] |"
        }
        lappend L ""
        foreach cl $classorder {
            set wa [dict get $s classes $cl worst_arcs]
            if {![llength $wa]} continue
            lappend L "Worst $cl arcs (by median |err|):" "" "| arc | entries | median abs | mean signed |" "|---|---:|---:|---:|"
            foreach a $wa {
                lappend L "| `[dict get $a arc]` | [dict get $a count] | [Pct [dict get $a median]] | [Pct [dict get $a mean]] |"
            }
            lappend L ""
        }
        set types [lmap t $tableorder {
            set used 0
            dict for {cell d} [dict get $s cells] { if {[dict exists $d $t]} { set used 1 } }
            if {!$used} continue
            set t
        }]
        if {[dict size [dict get $s cells]]} {
            lappend L "Median |err| per cell and table type:" "" \
                "| cell | [join $types { | }] |" "|---|[string repeat ---:| [llength $types]]"
            dict for {cell d} [dict get $s cells] {
                set row [lmap t $types { expr {[dict exists $d $t] ? [Pct [dict get $d $t]] : "—"} }]
                lappend L "| $cell | [join $row { | }] |"
            }
            lappend L ""
        }
    }
    return "[join $L \n]\n"
}
