# library_report.tcl --
#
#	The report of a whole-library run: the written Liberty compared with
#	the kit's tables (docap::compare::collect), per cell and per family
#	(cells, characterised, cap/delay/slew median and p90 of |error|, the
#	worst arc), the worst arcs of the library, the refusals by reason,
#	and a CSV with one row a cell.

namespace eval ::docap::library {
    namespace export report percell
    variable families {
        "inverters/buffers" "clock cells" "NAND/NOR/AND/OR" "AOI/OAI" "XOR/XNOR" MUX adders
        majority tristate "delay cells" isolation sequential physical-only constant refused unfinished other
    }
}

# docap::library::percell --
#
#	Per-cell figures of a written Liberty against the kit.
#
# Arguments:
#	kit	a kit dict
#	path	the Liberty written by docap::library::write
#
# Results:
#	dict: cells (cell -> class -> list of signed errors), arcs (arc ->
#	list of signed errors), cellarcs (cell -> list of arcs).

proc ::docap::library::percell {kit path} {
    set c [::docap::compare::collect [dict get $kit liberty] $path]
    set cells [dict create]; set arcs [dict create]; set cellarcs [dict create]
    foreach e [dict get $c entries] {
        lassign $e type cell arc idx err
        set cl [dict get $::docap::compare::classes $type]
        dict lappend cells $cell $cl $err
        if {$cl ne "cap"} {
            if {![dict exists $arcs $arc]} { dict lappend cellarcs $cell $arc }
            dict lappend arcs $arc $err
        }
    }
    # a cell's list per class (dict lappend above keeps class -> flat pairs)
    set out [dict create]
    dict for {cell pairs} $cells {
        set d [dict create]
        foreach {cl e} $pairs { dict lappend d $cl $e }
        dict set out $cell $d
    }
    return [dict create cells $out arcs $arcs cellarcs $cellarcs skips [dict get $c skips]]
}

proc ::docap::library::Med {errs} {
    if {![llength $errs]} { return "" }
    return [dict get [::docap::compare::stats $errs] median]
}

proc ::docap::library::P90 {errs} {
    if {![llength $errs]} { return "" }
    return [dict get [::docap::compare::stats $errs] p90]
}

proc ::docap::library::Pct {x} {
    if {$x eq ""} { return - }
    return [format %.1f [expr {100.0 * $x}]]
}

# docap::library::report --
#
#	Write the Markdown report and the CSV of a whole-library run.
#
# Arguments:
#	kit	a kit dict
#	saved	dict wall, jobs, usage, results (scripts/library.tcl)
#	dir	the run's folder (the Liberty is there)
#	md	Markdown path
#	csv	CSV path
#	notes	Markdown appended as the findings (may be empty)
#
# Results:
#	dict: cells (cell -> dict family class reason cap delay slew (median
#	|err|) worst (arc) worstmed), families (family -> figures).

proc ::docap::library::report {kit saved dir md csv {notes ""}} {
    variable families
    set res [dict get $saved results]
    set lib [file join $dir [::docap::liberty::libname $kit spice].lib]
    set pc [percell $kit $lib]
    set drv [drive $kit $lib]
    set lname [dict get $kit lib]
    set rows [dict create]
    set fam [dict create]
    dict for {c r} $res {
        set short [regsub "^${lname}__" $c ""]
        set class [dict get $r class]
        set done [expr {[dict exists $r data] || ([dict exists $r extra] || $class in {physical constant}) && $class ne "refused"}]
        set f [family $short $class]
        if {[dict exists $r unfinished]} {
            dict set r reason "not characterised: the run was stopped before this cell's batch (GAPS.md library/unfinished)"
        } elseif {$class in {combinational sequential} && ![dict exists $r data]} { set f refused }
        set row [dict create cell $short family $f class $class reason [dict get $r reason] unfinished [dict exists $r unfinished] \
            characterised [expr {[dict exists $r data] ? 1 : 0}] seconds [expr {[dict exists $r seconds] ? [dict get $r seconds] : ""}] \
            area "" arcs 0 cap "" delay "" slew "" worst "" worstmed ""]
        if {[dict exists $r data]} { dict set row area [dict get $r data area] }
        set errs [expr {[dict exists $pc cells $c] ? [dict get $pc cells $c] : {}}]
        foreach cl {cap delay slew} {
            if {[dict exists $errs $cl]} { dict set row $cl [Med [dict get $errs $cl]] }
        }
        if {[dict exists $pc cellarcs $c]} {
            set arcs [dict get $pc cellarcs $c]
            dict set row arcs [llength $arcs]
            set wm -1
            foreach a $arcs {
                set m [Med [dict get $pc arcs $a]]
                if {$m > $wm} { set wm $m; dict set row worst $a; dict set row worstmed $m }
            }
        }
        foreach tab {rise_transition fall_transition} k {drise dfall} {
            dict set row $k ""; dict set row ${k}x ""
            if {![dict exists $drv $c]} continue
            set rs {}; set xo {}; set xk {}
            foreach d [dict get $drv $c] {
                if {[dict get $d table] ne $tab} continue
                lappend rs [dict get $d ratio]; lappend xo [lindex [dict get $d ours] 1]; lappend xk [lindex [dict get $d kit] 1]
            }
            if {[llength $rs]} {
                dict set row $k [::docap::compare::Median [lsort -real $rs]]
                dict set row ${k}x [list [::docap::compare::Median [lsort -real $xo]] [::docap::compare::Median [lsort -real $xk]]]
            }
        }
        dict set rows $c $row
        dict lappend fam $f $c
    }
    # per family
    set L {}
    lappend L "# The whole $lname library at [dict get $kit opcond], [dict get $kit netlist] netlist" ""
    lappend L "Every cell of the kit's netlist ([dict size $res]) in exactly one class (lib/docap/char/library.tcl): characterised (combinational or sequential), physical-only (written with area and pins, no timing), constant (function from a DC run) or refused with the capability that is missing; a cell whose characterisation failed is refused with its measured error and nothing of it is written. Errors are |ours - kit| / kit over every table entry of the cell (and every pin capacitance), `when` groups included; median and p90 pooled over the family's entries." ""
    set procs [dict get $saved usage procs]
    lappend L "Run: [format %.0f [dict get $saved wall]] s wall, pool of [dict get $saved jobs][expr {$procs eq "-" ? ", stopped before its end (the saved cells collected)" : ", $procs ngspice processes, [format %.0f [dict get $saved usage cpu]] s ngspice CPU"}]; costs in reports/bench.md. Reproduce: `./run library -netlist [dict get $kit netlist]` (scripts/library.tcl)." ""
    lappend L "| family | cells | characterised | not reached | cap median | cap p90 | delay median | delay p90 | slew median | slew p90 | worst cell, arc (median) |" \
        "|---|---:|---:|---:|---:|---:|---:|---:|---:|---:|---|"
    set figs [dict create]
    foreach f [concat $families [lsort [dict keys $fam]]] {
        if {![dict exists $fam $f] || [dict exists $figs $f]} continue
        set cs [dict get $fam $f]
        set nchar 0
        set pool [dict create cap {} delay {} slew {}]
        set worst ""; set wm -1
        foreach c $cs {
            set row [dict get $rows $c]
            if {[dict get $row characterised] || ([dict get $row class] in {physical constant} && [dict get $row family] ne "refused")} { incr nchar }
            if {[dict exists $pc cells $c]} {
                dict for {cl es} [dict get $pc cells $c] { dict lappend pool $cl {*}$es }
            }
            if {[dict get $row worstmed] ne "" && [dict get $row worstmed] > $wm} {
                set wm [dict get $row worstmed]; set worst "[dict get $row worst] ([Pct $wm] %)"
            }
        }
        set nun [llength [lmap c $cs {expr {[dict get $rows $c unfinished] ? 1 : [continue]}}]]
        set fg [dict create cells [llength $cs] characterised $nchar unfinished $nun]
        set line "| $f | [llength $cs] | $nchar | $nun |"
        foreach cl {cap delay slew} {
            set es [dict get $pool $cl]
            dict set fg $cl [Med $es]
            append line " [Pct [Med $es]] | [Pct [P90 $es]] |"
        }
        append line " [expr {$worst eq "" ? "-" : $worst}] |"
        lappend L $line
        dict set figs $f $fg
    }
    # every entry of the library
    set pool [dict create cap {} delay {} slew {}]
    dict for {c es} [dict get $pc cells] { dict for {cl e} $es { dict lappend pool $cl {*}$e } }
    set line "| **all** | [dict size $res] | [llength [lmap {c r} $rows {expr {[dict get $r family] ni {refused} && ![dict get $r unfinished] ? 1 : [continue]}}]] | [llength [lmap {c r} $rows {expr {[dict get $r unfinished] ? 1 : [continue]}}]] |"
    foreach cl {cap delay slew} { append line " [Pct [Med [dict get $pool $cl]]] | [Pct [P90 [dict get $pool $cl]]] |" }
    lappend L "$line" ""
    # cells over 10 % (the Magic per-cell bound)
    set over {}
    dict for {c row} $rows {
        foreach cl {cap delay slew} {
            set v [dict get $row $cl]
            if {$v ne "" && $v > 0.10} { lappend over [list [dict get $row cell] $cl $v] }
        }
    }
    lappend L "## Cells whose median misses 10 %" ""
    if {![llength $over]} {
        lappend L "None." ""
    } else {
        lappend L "[llength [lsort -unique [lmap x $over {lindex $x 0}]]] cells, [llength $over] figures. Drive: the slope of output transition against load (four largest loads, fourth slew), ours over the kit's, median over the cell's arcs (above 1: our path is weaker); self-load: where that line reaches zero transition, ours / the kit's, in fF (minus the output node's own capacitance as the line sees it)." "" \
            "| cell | class | median | drive rise | drive fall | self-load rise ours / kit | self-load fall ours / kit |" "|---|---|---:|---:|---:|---:|---:|"
        foreach x [lsort -real -decreasing -index 2 $over] {
            set row [dict get $rows [dict get $kit lib]__[lindex $x 0]]
            set cols {}
            foreach k {drise dfall} { lappend cols [expr {[dict get $row $k] eq "" ? "-" : [format %.2f [dict get $row $k]]}] }
            foreach k {drisex dfallx} {
                set v [dict get $row $k]
                lappend cols [expr {$v eq "" ? "-" : [format "%.2f / %.2f" [expr {[lindex $v 0] * 1000}] [expr {[lindex $v 1] * 1000}]]}]
            }
            lappend L "| [lindex $x 0] | [lindex $x 1] | [Pct [lindex $x 2]] % | [join $cols { | }] |"
        }
        lappend L ""
    }
    # the worst 20 arcs of the library (median |err| over an arc's tables)
    set al {}
    dict for {a es} [dict get $pc arcs] {
        set s [::docap::compare::stats $es]
        lappend al [list $a [dict get $s median] [dict get $s mean] [dict get $s worst]]
    }
    lappend L "## The worst 20 arcs" "" "| arc and table | median | mean (signed) | worst entry |" "|---|---:|---:|---:|"
    foreach x [lrange [lsort -real -decreasing -index 1 $al] 0 19] {
        lassign $x a m mean w
        lappend L "| $a | [Pct $m] % | [format %+.1f [expr {100 * $mean}]] % | [format %+.1f [expr {100 * $w}]] % |"
    }
    lappend L ""
    # the same without the disable arcs (a convention, reports notes)
    lappend L "## The worst 20 arcs other than three_state_disable" "" "| arc and table | median | mean (signed) | worst entry |" "|---|---:|---:|---:|"
    set n 0
    foreach x [lsort -real -decreasing -index 1 $al] {
        lassign $x a m mean w
        if {[string match *three_state_disable* $a]} continue
        lappend L "| $a | [Pct $m] % | [format %+.1f [expr {100 * $mean}]] % | [format %+.1f [expr {100 * $w}]] % |"
        if {[incr n] >= 20} break
    }
    lappend L ""
    # refusals and classes
    set reasons [dict create]
    dict for {c row} $rows {
        if {[dict get $row family] eq "refused"} {
            set why [dict get $row reason]
            regsub {^characterisation failed: (.{0,160}).*$} $why {characterisation failed: \1} why
            dict lappend reasons $why [dict get $row cell]
        }
    }
    lappend L "## Refused cells" ""
    if {![dict size $reasons]} { lappend L "None." "" } else {
        lappend L "| reason | cells |" "|---|---|"
        dict for {why cs} $reasons { lappend L "| [string map {| /} $why] | [llength $cs]: [join $cs {, }] |" }
        lappend L ""
    }
    set byclass [dict create]
    dict for {c row} $rows { dict lappend byclass [dict get $row class] [dict get $row cell] }
    lappend L "## Physical-only and constant cells" "" "| cell | class | written |" "|---|---|---|"
    dict for {c r} $res {
        if {[dict get $r class] ni {physical constant}} continue
        set d [expr {[dict exists $r extra] ? [dict get $r extra] : [Extra $kit $c $r]}]
        set pins {}
        dict for {p pd} [dict get $d pins] {
            if {[dict get $pd direction] eq "input"} {
                set kc [::docap::liberty::attr [lindex [lmap g [::docap::liberty::groups [::docap::liberty::cellblock [dict get $kit liberty] $c] pin] {expr {[lindex [dict get $g name] 0] eq $p ? $g : [continue]}}] 0] capacitance ""]
                lappend pins "$p capacitance [format %.6f [expr {([dict get $pd rise] + [dict get $pd fall]) / 2.0}]] (kit [expr {$kc eq "" ? "-" : $kc}])"
            } else {
                lappend pins "$p function \"[dict get $pd function]\""
            }
        }
        lappend L "| [regsub "^${lname}__" $c ""] | [dict get $r class] | area [::docap::util::fmt [dict get $d area]][expr {[llength $pins] ? "; [join $pins {; }]" : ""}] |"
    }
    lappend L ""
    if {$notes ne ""} { lappend L $notes }
    ::docap::util::write_atomic $md "[join $L \n]\n"
    # the CSV: one row a cell
    set C [list "cell,family,class,characterised,area,arcs,cap_median_pct,delay_median_pct,slew_median_pct,worst_arc,worst_arc_median_pct,drive_rise_ratio,drive_fall_ratio,seconds,reason"]
    dict for {c row} $rows {
        set v {}
        foreach k {cell family class characterised area arcs} { lappend v [dict get $row $k] }
        # three decimals: the gate (scripts/library.tcl) reads these, and
        # a median of 10.04 % must not read as 10.0
        foreach k {cap delay slew} { lappend v [expr {[dict get $row $k] eq "" ? "" : [format %.3f [expr {100.0 * [dict get $row $k]}]]}] }
        lappend v "\"[dict get $row worst]\"" [expr {[dict get $row worstmed] eq "" ? "" : [Pct [dict get $row worstmed]]}] \
            [expr {[dict get $row drise] eq "" ? "" : [format %.3f [dict get $row drise]]}] \
            [expr {[dict get $row dfall] eq "" ? "" : [format %.3f [dict get $row dfall]]}] \
            [expr {[dict get $row seconds] eq "" ? "" : [format %.1f [dict get $row seconds]]}] \
            "\"[string map {\" '} [string range [dict get $row reason] 0 200]]\""
        lappend C [join $v ,]
    }
    ::docap::util::write_atomic $csv "[join $C \n]\n"
    return [dict create cells $rows families $figs]
}

# docap::library::costs --
#
#	What the cells' runs cost, read from the cache: every run whose deck
#	names a cell (its title line) is that cell's, with its CPU (the
#	cputime file /usr/bin/time wrote) and its transient points (the
#	"DOCAP p<n>" lines of its log). A cell's cost does not depend on the
#	run that made it (an interrupted run's decks count once).
#
# Arguments:
#	kit	a kit dict
#	cells	full cell names
#
# Results:
#	dict cell -> dict cpu (s), runs, points; "" cells have none.

proc ::docap::library::costs {kit cells} {
    set want [dict create]
    foreach c $cells { dict set want $c [dict create cpu 0.0 runs 0 points 0] }
    set lib [dict get $kit lib]
    foreach deck [glob -nocomplain -directory [::docap::ngspice::cachedir] */*/deck.sp] {
        set f [open $deck]; set title [gets $f]; close $f
        if {![regexp "(${lib}__\\w+)" $title -> c] || ![dict exists $want $c]} continue
        set dir [file dirname $deck]
        if {![file exists [file join $dir cputime]]} continue
        set f [open [file join $dir cputime]]; set t [read $f]; close $f
        if {[scan $t "%f %f" u s] != 2} continue
        set f [open [file join $dir ngspice.log]]; set log [read $f]; close $f
        dict with want $c {
            set cpu [expr {$cpu + $u + $s}]
            incr runs
            incr points [regexp -all -line {^DOCAP p\d+ } $log]
        }
    }
    return $want
}

# docap::library::bench --
#
#	The cost section of reports/bench.md for a whole-library run: wall
#	time, CPU of the transients alone (all ngspice CPU minus runs x the
#	model-load CPU, measured as bench/bench.tcl does), wall / (transient
#	CPU / pool), points per second, model-load share, a warm rerun (its
#	ngspice starts) and the projection to 16 corners x 2 netlists.
#	Replaces the section if the file has one.
#
# Arguments:
#	kit	a kit dict
#	saved	dict wall, jobs, usage, results (scripts/library.tcl)
#	cells	the run's cells
#	path	the bench report
#	skip	short names left out of the warm rerun (decks changed since)

proc ::docap::library::bench {kit saved cells path {skip {}}} {
    set res [dict get $saved results]
    set done [lmap c $cells {expr {[dict exists $res $c data] ? $c : [continue]}}]
    # model load of a deck: the models and one cell, no analysis (median of 3)
    set loads {}
    set nl [::docap::netlist::get $kit [lindex $done 0]]
    foreach i {1 2 3} {
        set text "[::docap::deck::fill head [::docap::deck::head $kit $nl "library bench load $i [clock milliseconds]"]]\n.control\nop\necho done\n.endc\n.end\n"
        set u0 [dict get $::docap::ngspice::usage cpu]
        ::docap::ngspice::run [list $text] load
        lappend loads [expr {[dict get $::docap::ngspice::usage cpu] - $u0}]
    }
    set load [lindex [lsort -real $loads] 1]
    set cost [costs $kit $done]
    set cpu 0.0; set runs 0; set pts 0
    dict for {c d} $cost {
        set cpu [expr {$cpu + [dict get $d cpu]}]; incr runs [dict get $d runs]; incr pts [dict get $d points]
    }
    set tran [expr {$cpu - $runs * $load}]
    set jobs [dict get $saved jobs]
    set wall [dict get $saved wall]
    # warm rerun of the cells the run finished: every deck from the cache
    # (a failed run is never cached: the cells refused by a failure
    # would start their failing decks again, so they are left out)
    # (and the cells given in skip, whose decks changed since they ran)
    set fin [lmap c $cells {expr {[dict exists $res $c unfinished] || [string match "characterisation failed*" [dict get $res $c reason]] || [Short $kit $c] in $skip ? [continue] : $c}}]
    set l0 [::docap::ngspice::launches]
    set t0 [clock milliseconds]
    run $kit $fin
    set warm [expr {([clock milliseconds] - $t0) / 1000.0}]
    set starts [expr {[::docap::ngspice::launches] - $l0}]
    set ncomb [llength [lmap {c r} $res {expr {[dict get $r class] in {combinational sequential} || [string match "characterisation failed*" [dict get $r reason]] ? $c : [continue]}}]]
    set percell [expr {$cpu / max(1, [llength $done])}]
    set cores [exec nproc]
    set load1 [lindex [exec cat /proc/loadavg] 0]
    set L {}
    lappend L "## The whole library ([dict get $kit netlist] netlist, [dict get $kit opcond])" ""
    lappend L "Measured with `DOCAP_JOBS=$jobs nice -n 10 ./run library -netlist [dict get $kit netlist]` (scripts/library.tcl; costs by `-steps bench`) on this machine shared with other runs (load average [format %.1f $load1] of $cores cores when the section was written). Costs are read from the cache: each run whose deck names a cell counts for that cell, so a run stopped and restarted counts each deck once." ""
    lappend L "| figure | value |" "|---|---:|"
    lappend L "| cells characterised (of [llength $cells]; needing transients: $ncomb) | [llength $done] |" \
        "| wall time of the run (pool of $jobs) | [format %.0f $wall] s |" \
        "| ngspice runs of the characterised cells | $runs |" \
        "| transient points | $pts |" \
        "| CPU of those runs | [format %.0f $cpu] s |" \
        "| model load CPU per run (median of 3) | [format %.2f $load] s |" \
        "| **CPU of the transients alone** (runs minus loads) | **[format %.0f $tran] s** |" \
        "| model-load share | [format %.1f [expr {100.0 * $runs * $load / max($cpu, 1e-9)}]] % |" \
        "| **wall / (transient CPU / $jobs)** (target <= 1.2) | **[format %.2f [expr {$wall / max($tran / $jobs, 1e-9)}]]** |" \
        "| points per second of wall | [format %.1f [expr {$pts / max($wall, 1e-9)}]] |" \
        "| points per CPU second | [format %.1f [expr {$pts / max($cpu, 1e-9)}]] |" \
        "| CPU per characterised cell (mean) | [format %.1f $percell] s |" \
        "| warm rerun of the [llength $fin] cells the run finished: wall, ngspice started | [format %.1f $warm] s, $starts |" ""
    set corner [expr {$percell * $ncomb}]
    lappend L "Projection (CPU per characterised cell x the $ncomb cells that need transients, the cells not yet run taken at the mean of those that were): one corner [format %.1f [expr {$corner / 3600.0}]] CPU-hours; 16 corners x 2 netlists [format %.0f [expr {32 * $corner / 3600.0}]] CPU-hours, [format %.1f [expr {32 * $corner / $cores / 3600.0}]] hours on this machine's $cores cores alone at a ratio of 1 (the plain netlist has no parasitic capacitors and costs less per point; taken equal here)." ""
    set old ""
    if {[file exists $path]} { set f [open $path]; set old [read $f]; close $f }
    set head "## The whole library ([dict get $kit netlist] netlist, [dict get $kit opcond])"
    set i [string first $head $old]
    if {$i >= 0} {
        set j [string first "\n## " $old [expr {$i + 1}]]
        set rest [expr {$j >= 0 ? [string range $old $j+1 end] : ""}]
        set old "[string range $old 0 [expr {$i - 1}]]$rest"
    }
    ::docap::util::write_atomic $path "[string trimright $old]\n\n[join $L \n]\n"
}

# docap::library::drive --
#
#	Drive and self-load of each output transition table, ours against
#	the kit's: a line t = a + b C fitted over the four largest loads at
#	the fourth input slew. b is the output's drive (ns/pF), -a/b the
#	load at which the line reaches zero (minus the output node's own
#	capacitance). A miss that follows b is a stronger or weaker
#	transistor path; one that follows -a/b, a different node
#	capacitance.
#
# Arguments:
#	kit	a kit dict
#	path	our Liberty
#
# Results:
#	dict cell -> list of dicts: arc, table, ratio (our b / the kit's),
#	ours, kit (each {b x0}, x0 = -a/b in pF).

proc ::docap::library::drive {kit path} {
    set ref [dict get $kit liberty]
    set f [open $path]; set top [::docap::liberty::parse [read $f]]; close $f
    set out [dict create]
    foreach lg $top {
        if {[dict get $lg type] ne "library"} continue
        foreach cg [::docap::liberty::groups $lg cell] {
            set cn [lindex [dict get $cg name] 0]
            set kc [::docap::compare::RefCell $ref $cn]
            if {$kc eq ""} continue
            set kpins [dict create]
            foreach p [::docap::liberty::groups $kc pin] { dict set kpins [lindex [dict get $p name] 0] $p }
            foreach pin [::docap::liberty::groups $cg pin] {
                set pn [lindex [dict get $pin name] 0]
                if {![dict exists $kpins $pn]} continue
                foreach t [::docap::liberty::groups $pin timing] {
                    set key [::docap::compare::TimingKey $t]
                    if {[lindex $key 2] ne "combinational" || [lindex $key 3] ne ""} continue
                    foreach tab {rise_transition fall_transition} {
                        set og [lindex [::docap::liberty::groups $t $tab] 0]
                        set kg [::docap::compare::RefTable [dict get $kpins $pn] $key $tab]
                        if {$og ne "" && $kg ne ""} { lassign [::docap::compare::Aligned $og $kg $pin [dict get $kpins $pn]] og kg }
                        if {$og eq "" || $kg eq "" || ![::docap::compare::SameGrid $og $kg]} continue
                        set loads [::docap::liberty::numbers [::docap::liberty::attr $og index_2]]
                        set o [Fit $loads [lindex [::docap::compare::Rows $og] 3]]
                        set k [Fit $loads [lindex [::docap::compare::Rows $kg] 3]]
                        if {$o eq "" || $k eq ""} continue
                        dict lappend out $cn [dict create arc [::docap::compare::ArcName $cn $pn $key] table $tab \
                            ratio [expr {[lindex $o 0] / [lindex $k 0]}] ours $o kit $k]
                    }
                }
            }
        }
    }
    return $out
}

# docap::library::Fit --
#
#	{slope x0} of a least-squares line over the four largest loads of a
#	table row, x0 = -intercept/slope; "" for a row too short.

proc ::docap::library::Fit {xs ys} {
    if {[llength $xs] < 4 || [llength $ys] != [llength $xs]} { return "" }
    set xs [lrange $xs end-3 end]; set ys [lrange $ys end-3 end]
    set n 4; set sx 0.0; set sy 0.0; set sxx 0.0; set sxy 0.0
    foreach x $xs y $ys {
        set sx [expr {$sx + $x}]; set sy [expr {$sy + $y}]
        set sxx [expr {$sxx + $x * $x}]; set sxy [expr {$sxy + $x * $y}]
    }
    set d [expr {$n * $sxx - $sx * $sx}]
    if {$d == 0} { return "" }
    set b [expr {($n * $sxy - $sx * $sy) / $d}]
    set a [expr {($sy - $b * $sx) / $n}]
    if {$b <= 0} { return "" }
    return [list $b [expr {-$a / $b}]]
}
