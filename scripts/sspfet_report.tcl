# sspfet_report.tcl --
#
#	The reports of scripts/sspfet.tcl from its data: the ratio view of
#	each reading against the kit's tables, reports/models_sspfet.md (the
#	residual per ss corner, the readings at the focus corners, delvto
#	and mulu0, the model-card facts, the bins, a conclusion) and
#	reports/models_sspfet_tables.md (every reading and device).

# sspfet::median --
#
#	The median of a list of numbers (docap::compare::Median).
#
# Arguments:
#	l	the numbers (at least one)
#
# Results:
#	The median.

proc sspfet::median {l} {
    return [docap::compare::Median [lsort -real $l]]
}

# sspfet::pct --
#
#	A fraction as a signed percentage, one decimal.
#
# Arguments:
#	x	the fraction
#
# Results:
#	The text (+11.2).

proc sspfet::pct {x} { return [format %+.1f [expr {100.0 * $x}]] }

# sspfet::devs --
#
#	The ratio-view deviations of a reading: for each point
#	(ours / ours at the tt reference) / (kit / kit at tt_025C_1v80) - 1,
#	same cell, table and grid position.
#
# Arguments:
#	key	the reading's key
#	ref	the shipped corner of the kit's tables
#	ttkey	the key of our tt_025C_1v80 reading (same model set)
#	cells	the cells (default: all of the option cells)
#
# Results:
#	dict: table -> deviations over the cells and points.

proc sspfet::devs {key ref ttkey {cells {}}} {
    variable o
    variable D
    variable tables
    if {![llength $cells]} { set cells [dict get $o cells] }
    set res [dict create]
    foreach tab $tables {
        set d {}
        foreach cell $cells {
            foreach ov [dict get $D run $key $cell $tab] t [dict get $D run $ttkey $cell $tab] \
                    ks [dict get $D kit $ref $cell $tab] kt [dict get $D kit tt_025C_1v80 $cell $tab] {
                lappend d [expr {($ov / $t) / ($ks / $kt) - 1.0}]
            }
        }
        dict set res $tab $d
    }
    return $res
}

# sspfet::medians --
#
#	The median ratio-view deviation of each table of a reading.
#
# Arguments:
#	key, ref, ttkey, cells	as sspfet::devs
#
# Results:
#	dict: table -> median, or {} when the reading (or its reference)
#	is not in the data.

proc sspfet::medians {key ref ttkey {cells {}}} {
    variable D
    if {![dict exists $D run $key] || ![dict exists $D run $ttkey]} { return {} }
    set m [dict create]
    dict for {tab d} [devs $key $ref $ttkey $cells] { dict set m $tab [median $d] }
    return $m
}

# sspfet::within, sspfet::ok --
#
#	Whether cell_rise, rise_transition and cell_fall are within 5 %.
#
# Arguments:
#	m	medians (sspfet::medians)
#
# Results:
#	1 or 0 (within), yes or no (ok).

proc sspfet::within {m} {
    foreach tab {cell_rise rise_transition cell_fall} {
        if {abs([dict get $m $tab]) > 0.05} { return 0 }
    }
    return 1
}
proc sspfet::ok {m} { return [expr {[within $m] ? "yes" : "no"}] }

# sspfet::entry --
#
#	A reading in one table cell: its medians joined by " / ".
#
# Arguments:
#	m	medians (sspfet::medians), {} for a reading not made
#	tabs	the tables shown
#
# Results:
#	The text; "-" for a reading not made.

proc sspfet::entry {m {tabs {cell_rise rise_transition cell_fall fall_transition}}} {
    if {![dict size $m]} { return - }
    return [join [lmap tab $tabs { pct [dict get $m $tab] }] { / }]
}

# sspfet::why --
#
#	Why a reading is missing: the first line of its error, folders
#	left out.
#
# Arguments:
#	key	the reading's key
#
# Results:
#	The text.

proc sspfet::why {key} {
    variable D
    if {![dict exists $D failed $key]} { return "not run" }
    set m [lindex [split [dict get $D failed $key] \n] 0]
    return "failed: [string range [regsub {\s*\(log:.*$} [regsub -all {/\S*/} $m {}] {}] 0 120]"
}

# sspfet::row --
#
#	A detail table's row: the four medians, each in its column, and
#	whether the reading is within 5 %.
#
# Arguments:
#	label	the row's label
#	key, ref, ttkey	as sspfet::devs
#
# Results:
#	The Markdown row.

proc sspfet::row {label key ref ttkey} {
    variable tables
    set m [medians $key $ref $ttkey]
    if {![dict size $m]} { return "| $label | [why $key] | | | | |" }
    return "| $label | [join [lmap tab $tables { pct [dict get $m $tab] }] { | }] | [ok $m] |"
}

# sspfet::focusrows --
#
#	The readings at one focus corner in the order of the reports:
#	sections (ss first, then the other sections, then the hybrid),
#	temperatures and supplies.
#
# Arguments:
#	c	the focus corner
#
# Results:
#	dict: sections, temps, vdds -> list of {label key}.

proc sspfet::focusrows {c} {
    variable o
    lassign [docap::kit::CornerConditions $c] ct cv
    set r [dict create sections [list [list "ss (the corner)" [list discrete $c]]] temps {} vdds {}]
    foreach s [dict get $o sections] {
        if {$s ne "ss"} { dict lappend r sections [list "section $s" [list discrete $c section $s]] }
    }
    dict lappend r sections [list "ss nfet + sf pfet_01v8_hvt (hybrid)" [list discrete $c hybrid ss_psf]]
    foreach t [lsort -real -unique [concat $ct [dict get $o temps]]] {
        dict lappend r temps [expr {abs($t - $ct) < 1e-9 ? [list "$t C (the corner)" [list discrete $c]] : [list "$t C" [list discrete $c temp $t]]}]
    }
    foreach v [dict get $o vdds $c] {
        dict lappend r vdds [expr {abs($v - $cv) < 1e-9 ? [list "$v V (the corner)" [list discrete $c]] : [list "$v V" [list discrete $c vdd $v]]}]
    }
    return $r
}

# sspfet::dvtkey --
#
#	The key of a reading with delvto or mulu0 on the ss pfet (the plain
#	corner for 0 and 1).
#
# Arguments:
#	c	the corner
#	param	dvt or mulu0
#	v	the value
#
# Results:
#	The key.

proc sspfet::dvtkey {c param v} {
    if {($param eq "dvt" && $v == 0) || ($param eq "mulu0" && $v == 1)} { return [list discrete $c] }
    return [list discrete $c $param $v]
}

# sspfet::fits --
#
#	The values of delvto or mulu0 at which every ss corner is within 5 %.
#
# Arguments:
#	param	dvt or mulu0
#	vals	the values
#
# Results:
#	A list of the values.

proc sspfet::fits {param vals} {
    variable o
    set out {}
    foreach v $vals {
        set all 1
        foreach c [dict get $o sscorners] {
            set m [medians [dvtkey $c $param $v] $c [list discrete tt_025C_1v80]]
            if {![dict size $m] || ![within $m]} { set all 0; break }
        }
        if {$all} { lappend out $v }
    }
    return $out
}

# sspfet::dev --
#
#	A device value of a reading (sspfet::devices).
#
# Arguments:
#	key	the reading's key
#	t	p or n
#	w	the width as kept (1.00, 0.65)
#	what	toxe, vth, leff, idsat, ...
#
# Results:
#	The value, or "" when not read.

proc sspfet::dev {key t w what} {
    variable D
    if {![dict exists $D dev $key $t $w $what]} { return "" }
    return [dict get $D dev $key $t $w $what]
}

# sspfet::report --
#
#	The Markdown report (reports/models_sspfet.md).
#
# Arguments:
#	command	the command that measured the data
#	commit	the commit whose code measured it
#
# Results:
#	The text.

proc sspfet::report {command commit} {
    variable o
    variable D
    variable tables
    set focus [dict get $o focus]
    set ssc [dict get $o sscorners]
    set tk [list discrete tt_025C_1v80]
    set L {}
    lappend L "# The ss residual of the pull-up (pfet_01v8_hvt), both model sets" "" \
        "Measured: the ss-corner residual of inv_1 (A->Y), nand2_1 (A->Y) and buf_1 (A->X) on the plain netlists (\`-netlist spice\`) under the kit's two model sets (\`docap::kit -models continuous|discrete\`), every shipped ss corner; at [join $focus { and }] the readings that might remove it (model sections, temperature, supply, another section's pfet card); delvto and mulu0 on the ss pfet_01v8_hvt at every ss corner; the devices as ngspice evaluates them; the bins of the cells' widths." "" \
        "Command: \`$command\` (ngspice runs cached under \$DOCAP_CACHE; \`-steps report\` writes the reports again from [file join [dict get $o out] sspfet.data]); commit $commit." "" \
        "Points: the kit's grid at slew index 1, 3, 5 × load index 1, 3, 5 (0-based) of each corner's own Liberty. For each point dev = (ours / ours at tt_025C_1v80) / (kit / kit at tt_025C_1v80) − 1, ours in the same model set (the plain netlist's missing wiring cancels). An entry is the median over 27 points (3 cells × 9) in %; **ok**: cell_rise, rise_transition and cell_fall all within 5 %. Per-cell values, ours against the kit, the bin-below readings, the model cards and every device: \`[dict get $o tables]\`." ""
    lappend L "## 1. Residual per ss corner" "" \
        "| corner | discrete: cell_rise | rise_tr | cell_fall | fall_tr | ok | continuous: cell_rise | rise_tr | cell_fall | fall_tr | ok |" \
        "|---|---:|---:|---:|---:|:-:|---:|---:|---:|---:|:-:|"
    set range [dict create]
    foreach c $ssc {
        set r "| $c |"
        foreach set {discrete continuous} {
            set m [medians [list $set $c] $c [list $set tt_025C_1v80]]
            if {![dict size $m]} { append r " [why [list $set $c]] | | | | |"; continue }
            append r " [join [lmap tab $tables { pct [dict get $m $tab] }] { | }] | [ok $m] |"
            dict for {tab v} $m { dict lappend range [list $set $tab] $v }
        }
        lappend L $r
    }
    lappend L "" "## 2. Readings at [join $focus { and }] (discrete set, against the kit's tables of the corner)" "" \
        "Entries: cell_rise / rise_transition / cell_fall / fall_transition. Sections are those of the discrete library (\`sf\` has the pfet slow, \`fs\` the nfet); the \`_mm\` sections are one mismatch draw each; the hybrid is the ss section whose \`pfet_01v8_hvt__ss.pm3\` is replaced by \`__sf.pm3\` (made under [file join [dict get $o out] models])." ""
    set hits [dict create]
    foreach kind {sections temps vdds} title {"(a) model sections" "(b) temperature (\`-corner ss -temp T\`)" "(c) supply (\`-corner ss -vdd V\`)"} {
        set rows [lmap c $focus { dict get [focusrows $c] $kind }]
        set same [expr {[llength [lsort -unique [lmap r $rows { lmap x $r { lindex $x 0 } }]]] == 1}]
        lappend L "### $title" "" \
            [expr {$same ? "| reading | [join $focus { | ok | }] | ok |" : "| [join $focus { | | ok | }] | | ok |"}] \
            [expr {$same ? "|---|[string repeat ---|:-:| [llength $focus]]" : "|[string repeat ---|---|:-:| [llength $focus]]"}]
        # rows of equal values (the R/C sections on a plain netlist) merged
        set body [dict create]
        for {set i 0} {$i < [tcl::mathfunc::max {*}[lmap r $rows { llength $r }]]} {incr i} {
            set r ""
            foreach c $focus rs $rows {
                lassign [lindex $rs $i] label key
                set m [medians $key $c $tk]
                if {!$same} { append r " $label |" }
                append r " [entry $m] | [expr {[dict size $m] ? [ok $m] : ""}] |"
                if {[dict size $m] && [within $m]} { dict lappend hits $kind "$label at $c" }
            }
            dict lappend body $r [lindex $rows 0 $i 0]
        }
        dict for {r labels} $body {
            lappend L [expr {$same ? "| [join $labels {, }] |$r" : "|$r"}]
        }
        lappend L ""
    }
    lappend L "## 3. delvto and mulu0 on the discrete ss pfet_01v8_hvt, every ss corner" "" \
        "The ss corner file with \`delvto = D\` (BSIM4 adds D to vth0; D > 0 lowers the pfet's |Vth| by D) or \`mulu0 = M\` added to the \`msky130_fd_pr__pfet_01v8_hvt\` line of \`pfet_01v8_hvt__ss.pm3\`, nothing else changed. Entries: cell_rise / rise_transition / cell_fall." ""
    set fit [dict create]
    foreach param {dvt mulu0} vals [list [concat 0 [dict get $o dvts]] [concat 1 [dict get $o mulu0s]]] name {D M} unit {" V" ""} {
        lappend L "| corner | [join [lmap v $vals { string cat "$name = $v$unit" }] { | }] |" "|---|[string repeat ---:| [llength $vals]]"
        foreach c $ssc {
            lappend L "| $c | [join [lmap v $vals { entry [medians [dvtkey $c $param $v] $c $tk] {cell_rise rise_transition cell_fall} }] { | }] |"
        }
        set f [fits $param $vals]
        dict set fit $param $f
        if {![llength $f]} { lappend L "" "No $name tried brings every ss corner within 5 %." ""; continue }
        set worst [dict create]
        foreach c $ssc {
            dict for {tab v} [medians [dvtkey $c $param [lindex $f 0]] $c $tk] {
                if {![dict exists $worst $tab] || abs($v) > abs([lindex [dict get $worst $tab] 0])} { dict set worst $tab [list $v $c] }
            }
        }
        lappend L "" "Every ss corner is ok at $name = [join $f {, }]$unit. Worst at $name = [lindex $f 0]$unit: [join [lmap tab $tables { string cat "$tab [pct [lindex [dict get $worst $tab] 0]] % ([lindex [dict get $worst $tab] 1])" }] {, }]." ""
    }
    set D0 [lindex [dict get $fit dvt] 0]
    lassign [devicefacts $D0] dl dsum
    lassign [binfacts] bl bsum
    lappend L {*}$dl {*}$bl "## Conclusion" ""
    foreach set {discrete continuous} {
        if {![dict exists $range [list $set cell_rise]]} continue
        lappend L "- $set set, over the [llength $ssc] ss corners: [join [lmap tab $tables { string cat "$tab [pct [tcl::mathfunc::min {*}[dict get $range [list $set $tab]]]]..[pct [tcl::mathfunc::max {*}[dict get $range [list $set $tab]]]] %" }] {, }]."
    }
    lappend L "- At [join $focus { and }], ok with [join [lmap kind {sections temps vdds} what {"a model section (or the hybrid)" "a temperature" "a supply"} {
        string cat "$what: " [expr {[dict exists $hits $kind] ? [join [dict get $hits $kind] {, }] : "none"}]
    }] {; }]."
    lappend L "- On the ss pfet_01v8_hvt: [expr {$D0 ne "" ? "every ss corner is ok with delvto D = [join [dict get $fit dvt] {, }] V" : "no delvto D tried makes every ss corner ok"}]; [expr {[llength [dict get $fit mulu0]] ? "every ss corner is ok with mulu0 M = [join [dict get $fit mulu0] {, }]" : "no mulu0 M tried makes every ss corner ok"}]." \
        $dsum $bsum ""
    return [join $L \n]
}

# sspfet::detail --
#
#	The detail tables (reports/models_sspfet_tables.md): per cell,
#	ours against the kit, delvto and mulu0 with all four tables, the
#	bin-below readings, then the model cards and the devices
#	(sspfet::carddetail).
#
# Arguments:
#	command	the command that measured the data
#	commit	the commit whose code measured it
#
# Results:
#	The text.

proc sspfet::detail {command commit} {
    variable o
    variable D
    variable tables
    set ssc [dict get $o sscorners]
    set tk [list discrete tt_025C_1v80]
    set hdr "| cell_rise % | rise_transition % | cell_fall % | fall_transition % | ok |"
    set L [list "# The ss residual of the pull-up: detail tables" "" \
        "The tables behind \`[dict get $o report]\`. Command: \`$command\`; commit $commit." "" \
        "## 1. Per cell, discrete set (cell_rise / rise_transition / cell_fall / fall_transition, median of 9 points, %)" "" \
        "| corner | [join [dict get $o cells] { | }] |" "|---|[string repeat ---:| [llength [dict get $o cells]]]"]
    foreach c $ssc {
        lappend L "| $c | [join [lmap cell [dict get $o cells] { entry [medians [list discrete $c] $c $tk [list $cell]] }] { | }] |"
    }
    lappend L "" "## 2. Ours against the kit, ours / kit − 1 (plain netlist, no wiring), median %" "" \
        "| set | corner | cell_rise | rise_transition | cell_fall | fall_transition |" "|---|---|---:|---:|---:|---:|"
    foreach set {discrete continuous} {
        foreach c [concat tt_025C_1v80 [dict get $o focus]] {
            if {![dict exists $D run [list $set $c]]} continue
            set r "| $set | $c |"
            foreach tab $tables {
                set d {}
                foreach cell [dict get $o cells] {
                    foreach ov [dict get $D run [list $set $c] $cell $tab] k [dict get $D kit $c $cell $tab] { lappend d [expr {$ov / $k - 1.0}] }
                }
                append r " [pct [median $d]] |"
            }
            lappend L $r
        }
    }
    foreach param {dvt mulu0} vals [list [concat 0 [dict get $o dvts]] [concat 1 [dict get $o mulu0s]]] name {"delvto (V)" mulu0} n {3 4} {
        lappend L "" "## $n. $name on the discrete ss pfet_01v8_hvt, every ss corner" "" "| corner | $name $hdr" "|---|---:|---:|---:|---:|---:|:-:|"
        foreach c $ssc {
            foreach v $vals { lappend L "| $c [row $v [dvtkey $c $param $v] $c $tk]" }
        }
    }
    lappend L "" "## 5. The pfet's bin below the edge (W × f), discrete" "" "| corner | bin below at $hdr" "|---|---|---:|---:|---:|---:|:-:|"
    foreach c $ssc {
        lappend L "| $c [row "ss only" [list discrete $c wbin] $c $tk]" "| $c [row "ss and tt" [list discrete $c wbin] $c [list discrete tt_025C_1v80 wbin]]"
    }
    foreach fw [lrange [dict get $o wbins] 1 end] {
        foreach c [dict get $o focus] {
            lappend L "| $c [row "W × $fw, ss and tt" [list discrete $c wbin $fw] $c [list discrete tt_025C_1v80 wbin $fw]]"
        }
    }
    lappend L "" {*}[carddetail] "Readings: [dict size [dict get $D run]] of 54 transients each (3 cells × 9 points × 2 edges)." ""
    return [join $L \n]
}
