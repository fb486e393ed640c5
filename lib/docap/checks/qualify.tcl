# qualify.tcl --
#
#	The specification's accuracy gates, written once, and the
#	qualification of a library by them: a cell whose model misses gate
#	(a) is left out of the written library whole (never one arc of it: a
#	missing arc lets STA drop a path), listed in the file's header with
#	its measured errors, and printed.
#
#	The gates (the mission's specification):
#	  (a) against the kit's shipped tables at the same corner: median
#	      |error| at most 10 % on Magic-extracted netlists (C and C+R),
#	      at most 25 % on plain netlists, per cell and per class (pin
#	      capacitance, delay, transition, and the constraint tables of
#	      sequential cells), and across the library as a whole;
#	  (b) against direct transistor-level runs: worst |error| at most
#	      5 % over points the tables never held (for a refined grid:
#	      points its refinement never ran);
#	  (c) whole timed paths: worst |error| at most 10 %.
#	Only these decide whether a model is written or CI passes; every
#	other figure docap reports is a target. write_liberty applies (a);
#	(b) and (c) are run by docap::validate and docap::path; (c)'s verdict
#	on a path run is docap::qualify::paths (qualify_path.tcl).
#
#	Errors are (ours - kit) / |kit| at the kit's own grid points
#	(docap::compare::collect for capacitance, delay and transition; the
#	constraint tables here), a kit value of 0 not compared.

namespace eval ::docap::qualify {
    namespace export bound judge write leftout check header table lacks
    # gate (a): the largest median |error| per netlist kind
    variable bounds {spice 0.25 magic 0.10 magic_rc 0.10}
    # gate (b) and gate (c)
    variable unseen 0.05
    variable path 0.10
    variable classes {cap delay slew constraint}
    # the timing types whose rise/fall_constraint tables are the
    # constraint class
    variable constrainttypes {^(setup|hold|recovery|removal|non_seq)_|^min_pulse_width$}
    # the cells the last write left out: dict cell -> message; and per
    # file written (or refused), path -> that dict
    variable last [dict create]
    variable bypath [dict create]
    variable serial 0
}

# docap::qualify::bound --
#
#	Gate (a)'s bound for a kit's netlist kind.
#
# Arguments:
#	kit	a kit dict (or a netlist kind: spice, magic, magic_rc)
#
# Results:
#	The largest median |error| (a fraction); an error for an unknown
#	netlist kind.

proc ::docap::qualify::bound {kit} {
    variable bounds
    set nl [expr {[llength $kit] > 1 ? [dict get $kit netlist] : $kit}]
    if {![dict exists $bounds $nl]} {
        return -code error "docap::qualify: no accuracy gate for netlist \"$nl\", must be one of [join [dict keys $bounds] {, }]"
    }
    return [dict get $bounds $nl]
}

# docap::qualify::Constraints --
#
#	The relative errors of a cell's constraint tables (setup, hold,
#	recovery, removal, non_seq, min_pulse_width) against the kit's cell
#	group, at the kit's grid points (our grid equal to the kit's, a
#	superset or a subset of it).
#
# Arguments:
#	ours kc	our cell group and the kit's
#
# Results:
#	A list of {where err}.

proc ::docap::qualify::Constraints {ours kc} {
    set o [::docap::seq::compare::Groups $ours]
    set k [::docap::seq::compare::Groups $kc]
    set out {}
    dict for {key ov} $o {
        lassign $key pin rel type tab
        if {$tab ni {rise_constraint fall_constraint}} continue
        if {![regexp $::docap::qualify::constrainttypes $type]} continue
        if {![dict exists $k $key]} continue
        lassign $ov oi1 oi2 ovals
        lassign [dict get $k $key] ki1 ki2 kvals
        # positions of the common points in each table (a table of one
        # index is one row along index_1)
        if {$oi2 eq "" && $ki2 eq ""} {
            set p1o 0; set p1k 0
            lassign [Common $oi1 $ki1] p2o p2k
        } elseif {$oi2 eq "" || $ki2 eq ""} {
            continue
        } else {
            lassign [Common $oi1 $ki1] p1o p1k
            lassign [Common $oi2 $ki2] p2o p2k
        }
        foreach io $p1o ik $p1k {
            foreach jo $p2o jk $p2k {
                set a [lindex $ovals $io $jo]; set b [lindex $kvals $ik $jk]
                set e [::docap::compare::RelErr $a $b]
                if {$e ne ""} { lappend out [list "$pin/$rel $type $tab \[$ik,$jk\]" $e] }
            }
        }
    }
    return $out
}

# docap::qualify::Common --
#
#	The positions, in two index lists, of the values they share (within
#	docap::compare's grid tolerance).

proc ::docap::qualify::Common {a b} {
    set pa {}; set pb {}
    set j 0
    foreach v $b {
        set i 0
        foreach u $a {
            if {abs($u - $v) <= $::docap::compare::gridtol * max(abs($u), abs($v), 1e-12)} {
                lappend pa $i; lappend pb $j; break
            }
            incr i
        }
        incr j
    }
    return [list $pa $pb]
}

# docap::qualify::judge --
#
#	Gate (a) on every cell of a written Liberty file.
#
# Arguments:
#	kit	the kit dict of the file's corner and netlist
#	path	the Liberty file (every characterised cell)
#
# Results:
#	A dict:
#	  shipped  1 when the kit has tables at this corner (else nothing
#	           is judged and every cell is "unjudged")
#	  bound    gate (a)'s bound
#	  cells    cell -> dict verdict (met, missed, unjudged: the kit has
#	           no such cell; free: the cell has no value of any class,
#	           a tie cell), classes (class -> {median count}), misses
#	           (text, "" when met)
#	  pooled   class -> {median count} over the cells that met

proc ::docap::qualify::judge {kit path} {
    variable classes
    set bound [bound $kit]
    set ref [dict get $kit liberty]
    set shipped [expr {[dict get $kit liberty_corner] ne ""}]
    # read afresh (docap::liberty::readtext keeps a file by size and
    # mtime, which a rewrite within a second can keep)
    set f [open $path]; set text [read $f]; close $f
    set top [::docap::liberty::parse $text]
    set libg [lindex [lmap g $top {expr {[dict get $g type] eq "library" ? $g : [continue]}}] 0]
    if {$libg eq ""} {
        return -code error "docap::qualify: no library group in \"$path\""
    }
    set entries [dict create]
    if {$shipped && ![file readable $ref]} {
        return -code error "docap::qualify: the kit's Liberty \"$ref\" cannot be read, so gate (a) cannot judge $path"
    }
    if {$shipped} {
        if {[catch {::docap::compare::collect $ref $path} c]} {
            return -code error "docap::qualify: cannot compare $path with the kit's $ref: $c"
        }
        foreach e [dict get $c entries] {
            lassign $e type cell arc idx err
            dict lappend entries $cell [list [dict get $::docap::compare::classes $type] $err]
        }
    }
    set cells [dict create]
    set pool [dict create]
    foreach cg [::docap::liberty::groups $libg cell] {
        set cn [lindex [dict get $cg name] 0]
        set kc [expr {$shipped ? [::docap::compare::RefCell $ref $cn] : ""}]
        set errs [dict create]
        foreach cl $classes { dict set errs $cl {} }
        if {[dict exists $entries $cn]} {
            foreach e [dict get $entries $cn] { dict lappend errs [lindex $e 0] [lindex $e 1] }
        }
        if {$kc ne ""} {
            foreach c [Constraints $cg $kc] { dict lappend errs constraint [lindex $c 1] }
        }
        set cs [dict create]; set miss {}
        set nvals 0
        set have [Valued $cg]
        foreach cl $classes {
            set abs [lsort -real [lmap e [dict get $errs $cl] {expr {abs($e)}}]]
            set n [llength $abs]
            incr nvals $n
            if {!$n} {
                # a class of ours with no value compared: the gate cannot
                # run on it, so the cell does not pass it
                if {$kc ne "" && $cl in $have} { lappend miss "no $cl value compared with the kit's cell (grids or pins differ)" }
                continue
            }
            set m [::docap::compare::Median $abs]
            dict set cs $cl [list $m $n]
            if {$m > $bound} {
                lappend miss "$cl [format %.1f [expr {100.0 * $m}]] %"
            }
        }
        if {$kc eq ""} {
            set verdict unjudged
            set miss {}
        } elseif {![llength $have]} {
            set verdict free
        } else {
            set verdict [expr {[llength $miss] ? "missed" : "met"}]
        }
        if {$verdict eq "met"} {
            foreach cl $classes { dict lappend pool $cl {*}[dict get $errs $cl] }
        }
        dict set cells $cn [dict create verdict $verdict classes $cs misses [join $miss {, }]]
    }
    set pooled [dict create]
    dict for {cl errs} $pool {
        set abs [lsort -real [lmap e $errs {expr {abs($e)}}]]
        if {[llength $abs]} { dict set pooled $cl [list [::docap::compare::Median $abs] [llength $abs]] }
    }
    return [dict create shipped $shipped bound $bound cells $cells pooled $pooled]
}

# docap::qualify::Valued --
#
#	The gated classes a cell group holds values of: cap (an input pin's
#	capacitance), delay (cell_rise, cell_fall), slew (a transition table
#	other than a disable arc's zero scalar), constraint (a constraint
#	table of a setup, hold, recovery, removal, non_seq or min_pulse_width
#	group).

proc ::docap::qualify::Valued {cg} {
    set out {}
    foreach p [::docap::liberty::groups $cg pin] {
        if {[::docap::liberty::attr $p direction ""] eq "input"
            && [::docap::liberty::attr $p capacitance ""] ne ""} { lappend out cap }
        foreach t [::docap::liberty::groups $p timing] {
            set type [::docap::liberty::attr $t timing_type combinational]
            foreach g [dict get $t groups] {
                switch -- [dict get $g type] {
                    cell_rise - cell_fall { lappend out delay }
                    rise_transition - fall_transition {
                        if {$type ne "three_state_disable"} { lappend out slew }
                    }
                    rise_constraint - fall_constraint {
                        if {[regexp $::docap::qualify::constrainttypes $type]} { lappend out constraint }
                    }
                }
            }
        }
    }
    return [lsort -unique $out]
}

# docap::qualify::Text --
#
#	One cell's verdict as a line: its class medians and what missed.

proc ::docap::qualify::Text {v} {
    set parts {}
    dict for {cl mn} [dict get $v classes] {
        lappend parts "$cl [format %.1f [expr {100.0 * [lindex $mn 0]}]] % ([lindex $mn 1])"
    }
    return "[join $parts {, }][expr {[dict get $v misses] ne "" ? "; missed: [dict get $v misses]" : ""}]"
}

# docap::qualify::write --
#
#	Write a Liberty library of the cells that meet gate (a): every cell
#	is written to a candidate file beside the target, judged against the
#	kit's tables at the same corner, and the cells that meet it are
#	written to the target (through a temporary file and a rename). A
#	corner with no shipped tables is written whole and says so. The
#	cells left out are listed in the header with their errors, printed
#	(docap::util::progress) and kept in `last`.
#
# Arguments:
#	kit view data path failed	as docap::liberty::write
#	extras	dict cell -> lines of a cell group written after the
#		others (docap::library::write: the physical cells), judged
#		as they are
#
# Results:
#	The path; an error, and no file, when no cell meets the gate. The
#	library's medians over the cells written are in the header; the
#	library as a whole is gated by docap::compare (-gate, in CI and
#	./run main).

proc ::docap::qualify::write {kit view data path {failed {}} {extras {}}} {
    variable last
    variable bypath
    set last [dict create]
    dict set bypath $path {}
    set q [Candidate $kit $view $data $path $failed $extras]
    set bound [dict get $q bound]
    set keep [dict create]
    set left [dict create]
    set keepx [dict create]
    dict for {cell d} [dict merge $data $extras] {
        set v [dict get $q cells $cell]
        if {[dict get $v verdict] eq "missed"} {
            dict set left $cell "[Text $v] (gate: [format %g [expr {100.0 * $bound}]] %)"
        } elseif {[dict exists $extras $cell]} {
            dict set keepx $cell [dict get $extras $cell]
        } else {
            dict set keep $cell $d
        }
    }
    set where "[dict get $kit opcond], [dict get $kit netlist] netlist"
    if {[dict size $data] && ![dict size $keep] && ![dict size $keepx]} {
        set last $left
        dict set bypath $path $left
        return -code error "docap::write_liberty: no cell meets the accuracy gate at $where, so $path is not written:\n[join [lmap {c m} $left {string cat "$c: $m"}] \n]"
    }
    set note [Note $kit $q $left]
    ::docap::liberty::write $kit $view $keep $path $failed $note
    Append $path $keepx
    set last $left
    dict set bypath $path $left
    dict for {c m} $left { ::docap::util::progress "left out of $path: $c: $m" }
    return $path
}

# docap::qualify::Candidate --
#
#	Every cell of data (and extras) written to a candidate file beside
#	path and judged against the kit (docap::qualify::judge); the file
#	is removed.
#
# Arguments:
#	kit view data path failed extras	as docap::qualify::write
#
# Results:
#	judge's verdict; judge's error, with no file left, when it fails.

proc ::docap::qualify::Candidate {kit view data path failed {extras {}}} {
    variable serial
    set cand $path.candidate[pid].[incr serial]
    ::docap::liberty::write $kit $view $data $cand $failed
    Append $cand $extras
    if {[catch {judge $kit $cand} q opts]} {
        file delete -force $cand
        return -options $opts $q
    }
    file delete -force $cand
    return $q
}

# docap::qualify::Append --
#
#	Cell groups (dict cell -> lines) added at the end of a written
#	library, before its closing brace.

proc ::docap::qualify::Append {path extras} {
    if {![dict size $extras]} return
    set f [open $path]; set t [read $f]; close $f
    set i [string last "\}" $t]
    set L [concat {*}[dict values $extras]]
    ::docap::util::write_atomic $path "[string range $t 0 [expr {$i - 1}]][join $L \n]\n\}\n"
}

# docap::qualify::Note --
#
#	The header comment's account of gate (a): what judged the library,
#	and each cell left out with its measured errors.

proc ::docap::qualify::Note {kit q left} {
    set b [format %g [expr {100.0 * [dict get $q bound]}]]
    if {![dict get $q shipped]} {
        return "\n   Accuracy gate (a) (median |error| against the kit's tables <= $b %) not applied: the kit ships no tables at [dict get $kit opcond]; every characterised cell is written."
    }
    set n [llength [lmap {c v} [dict get $q cells] {expr {[dict get $v verdict] eq "met" ? 1 : [continue]}}]]
    set t "\n   Accuracy gate (a): each cell's median |error| per class (capacitance, delay, transition, constraint) against the kit's [dict get $kit opcond] tables <= $b % ([dict get $kit netlist] netlist); $n cell(s) met it."
    if {[dict size [dict get $q pooled]]} {
        append t " The library's medians over them: [join [lmap {cl mn} [dict get $q pooled] {format {%s %.1f %% (%d values)} $cl [expr {100.0 * [lindex $mn 0]}] [lindex $mn 1]}] {, }]."
    }
    dict for {c v} [dict get $q cells] {
        if {[dict get $v verdict] eq "unjudged"} { append t "\n   Not judged (no such cell in the kit): $c" }
        if {[dict get $v verdict] eq "free"} { append t "\n   Not judged (no capacitance or timing value): $c" }
    }
    if {[dict size $left]} {
        append t "\n   Left out, [dict size $left] cell(s) that missed it:"
        dict for {c m} $left { append t "\n   - $c: $m" }
    }
    return $t
}

# docap::qualify::leftout --
#
#	The cells a write left out: dict cell -> measured errors.
#
# Arguments:
#	path	the file asked for (default: the last write)

proc ::docap::qualify::leftout {{path ""}} {
    variable last
    variable bypath
    if {$path eq ""} { return $last }
    if {![dict exists $bypath $path]} {
        return -code error "docap::qualify: no library was written to \"$path\" in this process"
    }
    return [dict get $bypath $path]
}

# docap::qualify::check --
#
#	Gate (a) on a written library, as CI runs it: every cell the kit has
#	at this corner must meet it.
#
# Arguments:
#	kit	the kit dict of the file's corner and netlist
#	path	the Liberty file
#
# Results:
#	The judge's dict; an error naming each cell that misses, with its
#	errors.

proc ::docap::qualify::check {kit path} {
    set q [judge $kit $path]
    set miss {}
    dict for {c v} [dict get $q cells] {
        if {[dict get $v verdict] eq "missed"} { lappend miss "$c: [Text $v]" }
    }
    if {[llength $miss]} {
        return -code error "docap::qualify: gate (a) (median |error| <= [format %g [expr {100.0 * [dict get $q bound]}]] %) missed in $path by [llength $miss] cell(s):\n[join $miss \n]"
    }
    return $q
}

# docap::qualify::header --
#
#	What a written library's header says of gate (a), with the cells it
#	holds.
#
# Arguments:
#	path	a Liberty file written by docap::qualify::write or, a
#		closed-form view, docap::qualify::study
#
# Results:
#	dict lib (the cells' library prefix), netlist, corner, bound (%;
#	empty for a closed-form view, which is not gated), left (cell ->
#	measured errors), held (the cells written); an error when the
#	header has no account of gate (a) and is no closed-form view's.

proc ::docap::qualify::header {path} {
    set f [open $path]; set text [read $f]; close $f
    if {![regexp {/\*(.*?)\*/} $text -> head]} { return -code error "docap::qualify: $path has no header comment" }
    set head [regsub -all {\s*\n\s*} $head " "]
    if {![regexp {netlist (\S+), models} $head -> nl]} { return -code error "docap::qualify: $path names no netlist in its header" }
    if {![regexp {corner (\S+) \(} $head -> corner]} { return -code error "docap::qualify: $path names no corner in its header" }
    if {![regexp {Accuracy gate \(a\)[ :(]+[^<]*<= ([0-9.]+) %} $head -> bound]} {
        # a closed-form view (docap::qualify::study) is not gated
        if {![regexp {Closed-form view \((overlap|junction|sqlaw|idsat)\): } $head]} {
            return -code error "docap::qualify: $path has no account of the accuracy gate in its header"
        }
        set bound ""
    }
    set left [dict create]
    foreach {- c t} [regexp -all -inline { - (sky130_fd_sc_\w+?): (.*?\(gate: [0-9.]+ %\))} $head] {
        dict set left $c $t
    }
    set held {}
    foreach g [::docap::liberty::parse $text] {
        if {[dict get $g type] ne "library"} continue
        foreach c [::docap::liberty::groups $g cell] { lappend held [lindex [dict get $c name] 0] }
    }
    set lib ""
    regexp {^(sky130_fd_sc_\w+?)__} [lindex [concat $held [dict keys $left]] 0] -> lib
    return [dict create lib $lib netlist $nl corner $corner bound $bound left $left held $held]
}

# docap::qualify::table --
#
#	The qualified-count table of written libraries: per corner and
#	netlist, the cells gate (a) let into the library, the cells
#	characterised, and the cells of the kit's library at that corner.
#
# Arguments:
#	pairs	list of {kit path ?grid?}: each written library with its kit
#		dict and the grid it was written on (default kit)
#
# Results:
#	Markdown lines (a table, then the cells left out per library).

proc ::docap::qualify::table {pairs} {
    set L [list "| corner | netlist | grid | qualified | characterised | cells of the kit |" "|---|---|---|---:|---:|---:|"]
    set outs {}
    foreach pair $pairs {
        lassign $pair kit path grid
        if {$grid eq ""} { set grid kit }
        set h [header $path]
        set n [llength [dict get $h held]]
        set m [expr {$n + [dict size [dict get $h left]]}]
        set kc [expr {[file readable [dict get $kit liberty]] ? [regexp -all -line {^\s*cell\s*\(} [::docap::liberty::readtext [dict get $kit liberty]]] : "-"}]
        lappend L "| [dict get $h corner] | [dict get $h netlist] | $grid | $n | $m | $kc |"
        if {[dict size [dict get $h left]]} {
            lappend outs "- [dict get $h corner], [dict get $h netlist], $grid grid: [join [lmap c [dict keys [dict get $h left]] {regsub {^sky130_fd_sc_\w+?__} $c {}}] {, }]"
        }
    }
    if {[llength $outs]} { lappend L "" "Left out by gate (a) (their errors in each file's header and in GAPS.md):" {*}$outs }
    return $L
}

# docap::qualify::lacks --
#
#	The cells of a list that a written library does not hold (left out
#	by gate (a), or never characterised).
#
# Arguments:
#	path	a Liberty file written by docap::qualify::write
#	cells	full cell names
#
# Results:
#	The cells of the list not in the file, in the list's order.

proc ::docap::qualify::lacks {path cells} {
    set held [dict get [header $path] held]
    return [lmap c $cells {expr {$c in $held ? [continue] : $c}}]
}
