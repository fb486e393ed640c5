# models_report.tcl --
#
#	reports/models.md from the values scripts/models.tcl measured (its
#	models.data): per model set, netlist and corner the median errors
#	against the kit at the sample grid's points, signed by output edge,
#	and as the ratio corner / tt_025C_1v80 of ours against the kit's.

namespace eval models {
    variable ref tt_025C_1v80
    variable tabs {cell_rise cell_fall rise_transition fall_transition}
    variable bounds {spice 0.25 magic 0.10}
}

proc models::Median {l} {
    set l [lsort -real $l]
    set n [llength $l]
    if {!$n} { return "" }
    if {$n % 2} { return [lindex $l [expr {$n / 2}]] }
    return [expr {([lindex $l [expr {$n/2 - 1}]] + [lindex $l [expr {$n/2}]]) / 2.0}]
}

proc models::Pct {x {signed 1}} {
    if {$x eq ""} { return - }
    return [format [expr {$signed ? "%+.1f" : "%.1f"}] [expr {100.0 * $x}]]
}

# models::Stats --
#
#	Medians of one corner's entries: |error| of delay, transition and
#	capacitance, the signed median of each table, and with the entries
#	of the reference corner the signed median of the ratio view.
#
# Arguments:
#	es	entries {table cell arc index err} (docap::compare::collect)
#	refes	the same set and netlist's entries at tt_025C_1v80 ("" for none)
#
# Results:
#	dict: delay slew cap (median |err|), n, and per table signed and
#	ratio (signed medians).

proc models::Stats {es refes} {
    variable tabs
    set by [dict create]
    set refv [dict create]
    foreach e $refes {
        lassign $e tab cell arc idx err
        dict set refv [list $arc $idx] $err
    }
    set cls [dict create delay {} slew {} cap {}]
    foreach e $es {
        lassign $e tab cell arc idx err
        dict lappend by $tab $err
        switch -glob -- $tab {
            cell_* { dict lappend cls delay [expr {abs($err)}] }
            *_transition { dict lappend cls slew [expr {abs($err)}] }
            *capacitance { dict lappend cls cap [expr {abs($err)}] }
        }
        if {[dict exists $refv [list $arc $idx]]} {
            set r [dict get $refv [list $arc $idx]]
            dict lappend by ratio:$tab [expr {(1.0 + $err) / (1.0 + $r) - 1.0}]
        }
    }
    set out [dict create n [llength $es]]
    dict for {c l} $cls { dict set out $c [Median $l] }
    foreach t $tabs {
        dict set out signed $t [expr {[dict exists $by $t] ? [Median [dict get $by $t]] : ""}]
        dict set out ratio $t [expr {[dict exists $by ratio:$t] ? [Median [dict get $by ratio:$t]] : ""}]
    }
    return $out
}

# models::Table --
#
#	The rows of one family (mission or hdll) for one netlist: a row per
#	corner and set.

proc models::Table {D fam nl sets {withratio 1}} {
    variable ref
    variable tabs
    variable bounds
    set b [dict get $bounds $nl]
    set L {}
    set h "| corner | models | delay \\|err\\| | slew \\|err\\| | cap \\|err\\| | [join $tabs { | }] |"
    set a "|---|---|---:|---:|---:|[string repeat ---:| [llength $tabs]]"
    if {$withratio} {
        append h " [join [lmap t $tabs {string cat "ratio " $t}] { | }] |"
        append a [string repeat ---:| [llength $tabs]]
    }
    lappend L $h $a
    set corners {}
    foreach s $sets {
        if {[dict exists $D $fam $s $nl]} { foreach c [dict keys [dict get $D $fam $s $nl]] { if {$c ni $corners} { lappend corners $c } } }
    }
    foreach c [lsort $corners] {
        foreach s $sets {
            if {![dict exists $D $fam $s $nl $c]} continue
            set refes [expr {$c ne $ref && [dict exists $D $fam $s $nl $ref] ? [dict get $D $fam $s $nl $ref] : ""}]
            set st [Stats [dict get $D $fam $s $nl $c] $refes]
            set row "| $c | $s |"
            foreach k {delay slew cap} {
                set v [dict get $st $k]
                set mark [expr {$k ne "cap" && $v ne "" && $v > $b ? " (miss)" : ""}]
                append row " [Pct $v 0]$mark |"
            }
            foreach t $tabs { append row " [Pct [dict get $st signed $t]] |" }
            if {$withratio} {
                foreach t $tabs { append row " [Pct [dict get $st ratio $t]] |" }
            }
            lappend L $row
        }
    }
    return $L
}

# models::Summary --
#
#	Per set and netlist: corners compared, those whose delay and slew
#	medians meet the gate, and the median over corners.

proc models::Summary {D fam sets nls} {
    variable bounds
    set L [list "| models | netlist | corners | delay median met | slew median met | delay median over corners | slew median over corners | worst delay median |" \
        "|---|---|---:|---:|---:|---:|---:|---|"]
    foreach nl $nls {
        foreach s $sets {
            if {![dict exists $D $fam $s $nl]} continue
            set b [dict get $bounds $nl]
            set dm {}; set sm {}; set dok 0; set sok 0; set worst ""; set wv -1
            dict for {c es} [dict get $D $fam $s $nl] {
                set st [Stats $es ""]
                lappend dm [dict get $st delay]; lappend sm [dict get $st slew]
                if {[dict get $st delay] <= $b} { incr dok }
                if {[dict get $st slew] <= $b} { incr sok }
                if {[dict get $st delay] > $wv} { set wv [dict get $st delay]; set worst "$c [Pct $wv 0] %" }
            }
            lappend L "| $s | $nl | [llength $dm] | $dok | $sok | [Pct [Median $dm] 0] | [Pct [Median $sm] 0] | $worst |"
        }
    }
    return $L
}

# models::report --
#
#	The Markdown report.
#
# Arguments:
#	D	the measured values (models.tcl)
#	o	models.tcl's options
#	commit	the commit whose code measured them
#
# Results:
#	The text.

proc models::report {D o commit} {
    variable ref
    set sets [dict get $o sets]
    set nls [dict get $o netlists]
    set L {}
    lappend L "# The kit's two model sets: continuous and discrete" "" \
        "Command: \`tclsh scripts/models.tcl\` (pool of 6 beside other runs); commit $commit." "" \
        "- **continuous**: \`libs.tech/combined/sky130.lib.spice\`, one BSIM4 card a device; its corners move \`delvto\` and the length and width offsets." \
        "- **discrete**: \`libs.tech/ngspice/sky130.lib.spice\`, the micro-binned cards of each corner (180 bins of \`nfet_01v8\`, 198 of \`pfet_01v8_hvt\`, each refitted per corner, \`toxe\` moving with it)." "" \
        "Both are loaded as docap loads any model library (docap::deck::models): the section, its includes inlined, reduced to the devices of the netlist with all their bins and to the parameters those use." \
        "Cells: the mission cells ([join [dict get $o cells] {, }]) at every corner of \`docap::corners::resolve all\`, both netlists; the kit's grid at every other point (\`-grid sample\`: slews and loads 2, 4 and 6 of 7, so 9 of 49 points a table, the same points for both sets); each shipped corner compared with its own tables at those points." \
        "Errors are (ours − kit) / kit. The columns named for a table are the median signed error of that table; the *ratio* columns divide each point's error by the same point's error at $ref (same set, netlist, arc and grid position), so that what the netlist adds or lacks at every corner alike (the plain netlist has no wiring) cancels and only the corner's move is compared." \
        "A \`(miss)\` marks a median above the gate of corners.md (25 % plain, 10 % Magic) at the sample points." ""
    if {[dict exists $D mission]} {
        lappend L "## Summary: mission cells, every shipped corner" "" {*}[Summary $D mission $sets $nls] ""
        # the sample's medians against the full grid's (continuous set,
        # reports/corners.md at commit 749409c, the kit's whole grid)
        set full {tt_025C_1v80 magic 6.8 ff_n40C_1v95 magic 19.6 ss_n40C_1v60 magic 11.4 tt_025C_1v80 spice 17.2 ss_n40C_1v44 spice 27.1}
        set cmp {}
        foreach {c nl f} $full {
            if {![dict exists $D mission continuous $nl $c]} continue
            set st [Stats [dict get $D mission continuous $nl $c] ""]
            lappend cmp "$c $nl [Pct [dict get $st delay] 0] against $f"
        }
        if {[llength $cmp]} {
            lappend L "The sample's delay medians track the whole grid's (continuous set; whole grid: reports/corners.md at commit 749409c): [join $cmp {; }] %." ""
        }
        lappend L "**Choice.** The discrete set is docap's default (\`docap::kit::modelset\`): on Magic netlists it meets the delay gate at every shipped corner and the transition gate at most, and it reproduces each corner's move from tt (the ratio columns) within a few per cent except the ss pull-up; the continuous set's ff corners are 12–18 % too slow and its ss corners 15–23 % too fast on falling arcs in that view. What the discrete set leaves is in GAPS.md: the ss pull-up at low supply (reports/models_sspfet.md) and falling transitions 10–12 % fast at every corner." ""
        foreach nl $nls {
            lappend L "## Mission cells, $nl netlists" "" {*}[Table $D mission $nl $sets] ""
        }
        lappend L "What the discrete set leaves at ss, the pull-up (\`pfet_01v8_hvt\`) slow against the kit's ss tables and more so at low supply, is measured per ss corner with the readings that might remove it (other model sections, temperature, supply, the pfet's threshold and mobility, the bins) in reports/models_sspfet.md (\`tclsh scripts/sspfet.tcl\`)." ""
    }
    if {[dict exists $D hdll]} {
        lappend L "## sky130_fd_sc_hdll, the twins at hdll's corners" "" \
            "Cells: [join [dict get $o hdllcells] {, }]; corners [join [dict get $o hdllcorners] {, }] (hdll ships no other)." ""
        lappend L {*}[Summary $D hdll $sets $nls] ""
        foreach nl $nls {
            lappend L "### $nl netlists" "" {*}[Table $D hdll $nl $sets] ""
        }
    }
    if {[dict exists $D path]} {
        lappend L "## The five-cell path in ngspice under each set" "" \
            "\`tests/cases/path5s.v\`, a -> z, input slew 0.05 ns, load 5 fF, plain netlists: the transistor-level chain (docap::path::check) against OpenSTA with the kit's own Liberty of the corner. Max over the paths." ""
        lappend L "| corner | models | SPICE (ns) | kit's Liberty in OpenSTA (ns) | kit against SPICE | SPICE / $ref | kit / $ref |" "|---|---|---:|---:|---:|---:|---:|"
        foreach s $sets {
            if {![dict exists $D path $s]} continue
            set r0 [expr {[dict exists $D path $s $ref] ? [dict get $D path $s $ref] : ""}]
            set sp0 [expr {$r0 ne "" ? [tcl::mathfunc::max {*}[lmap p $r0 {lindex $p 3}]] : ""}]
            set st0 [expr {$r0 ne "" ? [tcl::mathfunc::max {*}[lmap p $r0 {lindex $p 2}]] : ""}]
            dict for {c ps} [dict get $D path $s] {
                set sp [tcl::mathfunc::max {*}[lmap p $ps {lindex $p 3}]]
                set st [tcl::mathfunc::max {*}[lmap p $ps {lindex $p 2}]]
                lappend L "| $c | $s | [format %.4f $sp] | [format %.4f $st] | [Pct [expr {($st - $sp) / $sp}]] % | [expr {$sp0 ne "" ? [format %.3f [expr {$sp / $sp0}]] : "-"}] | [expr {$st0 ne "" ? [format %.3f [expr {$st / $st0}]] : "-"}] |"
            }
        }
        lappend L ""
    }
    if {[dict exists $D seq]} {
        lappend L "## Sequential sample at $ref (Magic netlists)" "" \
            "Cells: [join [dict get $o seqcells] {, }], on the kit's grid (docap::seq); per class the median of the signed error (% of the kit's value, and ps) and of its magnitude." ""
        lappend L "| class | models | entries | signed median (%) | median \\|err\\| (%) | signed median (ps) | median \\|err\\| (ps) |" "|---|---|---:|---:|---:|---:|---:|"
        set classes {}
        foreach s $sets { if {[dict exists $D seq $s]} { foreach c [dict keys [dict get $D seq $s]] { if {$c ni $classes} { lappend classes $c } } } }
        foreach c [lsort $classes] {
            foreach s $sets {
                if {![dict exists $D seq $s $c]} continue
                set v [dict get $D seq $s $c]
                lappend L "| $c | $s | [dict get $v n] | [format %+.1f [dict get $v signed_median_pct]] | [format %.1f [dict get $v median_pct]] | [format %+.1f [dict get $v signed_median_ps]] | [format %.1f [dict get $v median_ps]] |"
            }
        }
        lappend L ""
    }
    if {[dict exists $D failed]} {
        lappend L "## Corners not written" ""
        dict for {fam a} [dict get $D failed] { dict for {s b} $a { dict for {nl c} $b { dict for {cn e} $c {
            lappend L "- $fam, $s, $nl, $cn: [string range [string map {\n { }} $e] 0 300]"
        } } } }
        lappend L ""
    }
    if {[dict exists $D load]} {
        lappend L "## What loading a set costs ngspice" "" \
            "Measured by \`tclsh scripts/models.tcl -steps load\` at commit [expr {[dict exists $D load_commit] ? [dict get $D load_commit] : $commit}]. One \`nfet_01v8\` and one \`pfet_01v8_hvt\` at ss_n40C_1v60 (an operating point), \`ngspice -b\` with docap's \`.spiceinit\`; the least wall time of three runs. *kit*: the kit's library file itself (\`.lib FILE ss\`: every device of the section); *reduced*: docap's model text (docap::deck::models: the section's devices that inv_1 uses, all their bins, and the \`.param\` statements their text names). The current through the drain source shows both measure the same." ""
        lappend L "| models | model text | load and solve (s) | file size (bytes) | I(Vd) (A) |" "|---|---|---:|---:|---:|"
        dict for {s a} [dict get $D load] {
            dict for {how v} $a {
                lassign $v t cur size
                lappend L "| $s | $how | [format %.2f $t] | [expr {$how eq "kit" ? "-" : $size}] | $cur |"
            }
        }
        lappend L ""
    }
    if {[dict exists $D cost]} {
        lappend L "## Cost" "" "| part | models | netlist | corners | wall (s) | ngspice CPU (s) | ngspice runs |" "|---|---|---|---:|---:|---:|---:|"
        dict for {part a} [dict get $D cost] {
            dict for {s b} $a {
                if {$part eq "seq"} {
                    lassign $b w c p n
                    lappend L "| $part | $s | magic | $n | $w | [format %.0f $c] | $p |"
                    continue
                }
                dict for {nl v} $b {
                    lassign $v w c p n
                    lappend L "| $part | $s | $nl | $n | $w | [format %.0f $c] | $p |"
                }
            }
        }
        lappend L ""
    }
    return [join $L \n]\n
}
