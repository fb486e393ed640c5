# fidelity.tcl --
#
#	How close docap's tables come to the kit's, cell by cell, with no
#	gate in the way: for each netlist and corner the cells are
#	characterised on the kit's grid, ALL of them written to one Liberty
#	file (docap::liberty::write, the writer of docap::qualify::write's
#	candidate file, not docap::write_liberty, which leaves out the cells
#	gate (a) misses) and compared with the kit's shipped Liberty of the
#	same corner (docap::compare::collect). One TSV row per netlist,
#	corner and cell: the class medians of |error| (cap, delay, slew, in
#	%), the signed median error of each of cell_rise, cell_fall,
#	rise_transition and fall_transition pooled over the cell's arcs, the
#	number of values compared, met (1 when cap, delay and slew are all
#	within 10 %) and the error of a cell whose characterisation failed.
#	The TSV's comment lines name the command, the commit of the -lib
#	checkout and the date. -lib loads the docap package of another
#	checkout (an older commit's worktree), so the same script measures
#	the code before and after a change.
#
#	-setup FILE: a Tcl file sourced once the package is loaded, for a
#	study of one hypothesis (studies/fidelity_hyp/): it may redefine
#	docap's procs, and it may define ::fidelity::netlist {kit nl}, which
#	is given each cell's netlist dict before the runs and returns the
#	one to simulate (docap::netlist::put). The TSV names the file.
#
#	With -join {before.tsv after.tsv} -report FILE: a Markdown report of
#	two such TSVs side by side, one table per netlist and corner.
#
#	tclsh scripts/fidelity.tcl ?-lib DIR? ?-cells {...}?
#	?-netlists {magic magic_rc}? ?-corners {tt ff_n40C_1v95}? ?-out DIR?
#	?-jobs N? ?-tsv FILE? ?-setup FILE?
#	tclsh scripts/fidelity.tcl -join {before.tsv after.tsv} -report FILE
#	?-title TEXT?

set here [file dirname [file normalize [info script]]]
# the package is loaded from -lib before the options are parsed (with
# the package's own parser, below)
set i [lsearch -exact $argv -lib]
set libdir [expr {$i >= 0 && $i % 2 == 0 ? [lindex $argv $i+1] : [file join [file dirname $here] lib]}]
set libdir [file normalize $libdir]
if {![file isdirectory [file join $libdir docap]]} {
    puts stderr "fidelity.tcl: no docap package under \"$libdir\""
    exit 1
}
set auto_path [linsert $auto_path 0 $libdir]
package require docap

set o [docap::util::parseargs fidelity.tcl {
    lib "" cells {a2bb2o_1 mux2i_1 fa_1 ebufn_2 nor3_4 xnor2_1 clkinv_8 o311ai_2 nand2_1 buf_1}
    netlists {magic magic_rc} corners {tt ff_n40C_1v95} out out/fidelity jobs 0
    tsv out/fidelity/fidelity.tsv join "" report "" title "Fidelity before and after" setup ""} $argv]
if {[dict get $o setup] ne ""} {
    if {![file readable [dict get $o setup]]} {
        puts stderr "fidelity.tcl: -setup: no file \"[dict get $o setup]\""
        exit 1
    }
    namespace eval ::fidelity {}
    source [dict get $o setup]
}
set bound 0.10
set tables {cell_rise cell_fall rise_transition fall_transition}
set columns [list netlist corner cell cap delay slew {*}$tables n met error]

# Median --
#
#	The median of a list of numbers ("" for none).

proc Median {l} {
    if {![llength $l]} { return "" }
    return [docap::compare::Median [lsort -real $l]]
}

# Pct --
#
#	A fraction as a percentage for the TSV ("" stays "").

proc Pct {x {fmt %.2f}} {
    if {$x eq ""} { return "" }
    return [format $fmt [expr {100.0 * $x}]]
}

# CellRow --
#
#	One TSV row from a cell's entries of docap::compare::collect.

proc CellRow {nl corner cell entries} {
    global bound tables
    set by [dict create cap {} delay {} slew {}]
    foreach t $tables { dict set by $t {} }
    foreach e $entries {
        lassign $e type - - - err
        dict lappend by [dict get $::docap::compare::classes $type] [expr {abs($err)}]
        if {$type in $tables} { dict lappend by $type $err }
    }
    set row [list $nl $corner $cell]
    set met 1
    foreach cl {cap delay slew} {
        set m [Median [dict get $by $cl]]
        if {$m eq "" || $m > $bound} { set met 0 }
        lappend row [Pct $m]
    }
    foreach t $tables { lappend row [Pct [Median [dict get $by $t]]] }
    return [concat $row [list [llength $entries] $met ""]]
}

# FailRow --
#
#	The row of a cell with no values: its error on one line.

proc FailRow {nl corner cell err} {
    set err [string map {\t " " \n "; "} [regsub {^docap: } $err ""]]
    return [list $nl $corner $cell "" "" "" "" "" "" "" 0 0 $err]
}

# Measure --
#
#	The rows of one netlist and corner: the kit, the cells characterised
#	on its grid (each alone on a failure), all written, compared.

proc Measure {nl corner cells out jobs} {
    set k [docap::kit -corner $corner -netlist $nl -jobs $jobs]
    set rows [dict create]
    set full {}
    foreach c $cells {
        if {[catch {docap::cells [list $c]} f]} {
            dict set rows $c [FailRow $nl $corner $c $f]
        } else {
            lappend full [lindex $f 0]
        }
    }
    if {[info commands ::fidelity::netlist] ne ""} {
        foreach c $full { docap::netlist::put $k $c [::fidelity::netlist $k [docap::netlist::get $k $c]] }
    }
    if {[llength $full]} {
        # the call write_liberty makes: a cell that fails fails alone
        if {[info commands ::docap::Characterised] ne ""} {
            lassign [docap::Characterised $k $full kit] data failed
        } else {
            set r [docap::characterise::each $k $full kit]
            set data [dict get $r data]; set failed [dict get $r failed]
        }
        dict for {c e} $failed {
            set s [regsub {^.*__} $c ""]
            dict set rows $s [FailRow $nl $corner $s $e]
        }
        if {[dict size $data]} {
            file mkdir $out
            set path [file join $out [docap::liberty::libname $k spice].lib]
            docap::liberty::write $k spice $data $path $failed
            docap::util::progress "fidelity: wrote $path"
            set col [docap::compare::collect [dict get $k liberty] $path]
            set by [dict create]
            foreach e [dict get $col entries] { dict lappend by [lindex $e 1] $e }
            foreach c [dict keys $data] {
                set s [regsub {^.*__} $c ""]
                set es [expr {[dict exists $by $c] ? [dict get $by $c] : {}}]
                dict set rows $s [CellRow $nl $corner $s $es]
            }
        }
    }
    return [lmap c $cells {dict get $rows $c}]
}

# ReadTsv --
#
#	A TSV of this script: dict comments (key -> value of its "# key:
#	value" lines) and rows (netlist corner cell -> column -> value).

proc ReadTsv {path} {
    set f [open $path]; set text [read $f]; close $f
    set com [dict create]; set rows [dict create]; set head {}
    foreach line [split $text \n] {
        if {[regexp {^# ([a-z]+): (.*)$} $line -> k v]} { dict set com $k $v; continue }
        if {$line eq "" || [string index $line 0] eq "#"} continue
        set f [split $line \t]
        if {![llength $head]} { set head $f; continue }
        set r [dict create]
        foreach h $head v $f { dict set r $h $v }
        dict set rows [lrange $f 0 2] $r
    }
    return [dict create comments $com rows $rows]
}

# Signed --
#
#	A TSV percentage for the report: signed with one decimal, "-" for
#	none.

proc Signed {v {sign +}} {
    if {$v eq ""} { return "-" }
    return [format %${sign}.1f $v]
}

# Join --
#
#	The Markdown report of two TSVs: per netlist and corner, each cell's
#	delay and slew medians and the four signed table medians before and
#	after, and the cells meeting 10 % in cap, delay and slew.

proc Join {before after report title} {
    global tables
    set b [ReadTsv $before]; set a [ReadTsv $after]
    set L [list "# $title" "" \
        "Median |error| (delay, slew) and signed median error (cell_rise, cell_fall, rise_transition, fall_transition) in % against the kit's shipped tables at the same corner, every characterised cell written (no gate), on the kit's grid (\`scripts/fidelity.tcl\`). A cell meets 10 % when its cap, delay and slew medians are all at most 10 %." ""]
    foreach {what t p} [list before $b $before after $a $after] {
        set c [dict get $t comments]
        foreach k {command commit date} { if {![dict exists $c $k]} { dict set c $k ? } }
        lappend L "- $what: \`[dict get $c command]\` at commit [dict get $c commit], [dict get $c date] ($p)"
    }
    # the netlists and corners, cells in the order first seen
    set groups [dict create]
    foreach t [list $b $a] {
        foreach key [dict keys [dict get $t rows]] {
            lassign $key nl co cell
            if {![dict exists $groups [list $nl $co]] || $cell ni [dict get $groups [list $nl $co]]} {
                dict lappend groups [list $nl $co] $cell
            }
        }
    }
    set cols [list delay slew {*}$tables]
    dict for {g cells} $groups {
        lassign $g nl co
        lappend L "" "## $nl, $co" "" \
            "| cell | [join [lmap c $cols {string cat "$c before | $c after"}] { | }] | met before | met after |" \
            "|---[string repeat |---: [expr {2 * [llength $cols] + 2}]]|"
        set n [dict create before 0 after 0]
        set errs {}
        foreach cell $cells {
            set line "| $cell"
            foreach c $cols {
                foreach {w t} [list before $b after $a] {
                    set key [list $nl $co $cell]
                    set v [expr {[dict exists $t rows $key $c] ? [dict get $t rows $key $c] : ""}]
                    append line " | [Signed $v [expr {$c in {delay slew} ? "" : "+"}]]"
                }
            }
            foreach {w t} [list before $b after $a] {
                set key [list $nl $co $cell]
                if {![dict exists $t rows $key]} { append line " | -"; continue }
                set r [dict get $t rows $key]
                if {[dict get $r error] ne ""} {
                    append line " | failed"
                    lappend errs "$cell $w: [dict get $r error]"
                } else {
                    append line " | [expr {[dict get $r met] ? "yes" : "no"}]"
                    dict incr n $w [dict get $r met]
                }
            }
            lappend L "$line |"
        }
        lappend L "" "Cells meeting 10 % in cap, delay and slew: before [dict get $n before] of [llength $cells], after [dict get $n after] of [llength $cells]."
        foreach e $errs { lappend L "- failed: $e" }
    }
    file mkdir [file dirname $report]
    docap::util::write_atomic $report "[join $L \n]\n"
    puts [join $L \n]
}

if {[dict get $o join] ne ""} {
    if {[llength [dict get $o join]] != 2 || [dict get $o report] eq ""} {
        puts stderr "fidelity.tcl: -join takes {before.tsv after.tsv} and needs -report FILE"
        exit 1
    }
    Join {*}[dict get $o join] [dict get $o report] [dict get $o title]
    exit 0
}

set repo [file dirname $libdir]
if {[catch {string trim [exec git -C $repo rev-parse --short HEAD]} commit]} { set commit "unknown ($repo is no git checkout)" }
if {![catch {exec git -C $repo status --porcelain -- lib} dirty] && [string trim $dirty] ne ""} {
    append commit " (with uncommitted changes under lib)"
}
set head [list "# fidelity.tcl: the kit's tables against docap's, every cell written, no gate" \
    "# command: tclsh scripts/fidelity.tcl [join [lmap x $argv {expr {[regexp {[\s{}$"\\]} $x] ? "'$x'" : $x}}]]" "# commit: $commit" "# lib: $libdir" \
    "# date: [clock format [clock seconds] -format {%Y-%m-%d %H:%M:%S %Z}]" \
    "# columns: cap delay slew median |error| %; the four tables signed median error %; n values compared; met 1 when cap, delay and slew <= [Pct $bound %g] %" \
    [join $columns \t]]
set rows {}
set t0 [clock seconds]
foreach nl [dict get $o netlists] {
    foreach corner [dict get $o corners] {
        if {[catch {Measure $nl $corner [dict get $o cells] [dict get $o out] [dict get $o jobs]} r]} {
            # a kit that cannot be opened: every cell's row says why
            set r [lmap c [dict get $o cells] {FailRow $nl $corner $c $r}]
        }
        lappend rows {*}[lmap x $r {join $x \t}]
        # written after each netlist and corner, so a stopped run keeps its rows
        file mkdir [file dirname [dict get $o tsv]]
        docap::util::write_atomic [dict get $o tsv] "[join [concat $head $rows] \n]\n"
        docap::util::progress "fidelity: $nl $corner done, [expr {[clock seconds] - $t0}] s"
    }
}
set u $docap::ngspice::usage
lappend rows "# wall: [expr {[clock seconds] - $t0}] s, jobs [docap::ngspice::maxjobs], ngspice runs [dict get $u procs] (cpu [format %.0f [dict get $u cpu]] s), cached [dict get $u cached]"
docap::util::write_atomic [dict get $o tsv] "[join [concat $head $rows] \n]\n"
puts [join [concat $head $rows] \n]
