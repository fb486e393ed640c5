# sta.tcl --
#
#	OpenSTA and Yosys as readers of what docap writes: every Liberty must
#	read with no error and no warning, and map a small design.

namespace eval ::docap::sta {
    namespace export check_liberty yosys_map run_sta mapcheck
}

# docap::sta::run_sta --
#
#	Run an OpenSTA script and fail on any Warning or Error line.
#
# Arguments:
#	script	Tcl text for sta
#	what	what is read, for messages
#
# Results:
#	sta's output.

proc ::docap::sta::run_sta {script what} {
    if {[auto_execok sta] eq ""} {
        return -code error "docap: OpenSTA (sta) not found on PATH"
    }
    set f [file tempfile tmp docap_sta.tcl]
    puts $f $script; close $f
    set rc [catch {exec sta -no_init -exit $tmp 2>@1} out]
    file delete $tmp
    set bad [regexp -all -inline -line {^.*(?:Warning|Error|error).*$} $out]
    if {$rc || [llength $bad]} {
        return -code error "docap: OpenSTA on $what: [join [lrange $bad 0 5] {; }][expr {$rc && ![llength $bad] ? [string range $out end-300 end] : ""}]"
    }
    return $out
}

# docap::sta::check_liberty --
#
#	OpenSTA reads a Liberty file with no error and no warning.
#
# Arguments:
#	path	the Liberty file
#
# Results:
#	None; an error quoting sta's lines otherwise.

proc ::docap::sta::check_liberty {path} {
    set s [::docap::deck::fill_file sta_read.tcl [dict create LIB [file normalize $path]]]
    set out [run_sta $s $path]
    if {[string first DOCAP-STA-READ-OK $out] < 0} {
        return -code error "docap: OpenSTA did not finish reading $path: $out"
    }
}

# docap::sta::yosys_map --
#
#	Yosys maps tests/cases/adder4.v with the library alone.
#
# Arguments:
#	path	the Liberty file
#
# Results:
#	The number of cells in the mapped design; an error if Yosys fails,
#	warns, or leaves unmapped logic.

proc ::docap::sta::yosys_map {path {design ""} {top adder4}} {
    if {[auto_execok yosys] eq ""} {
        return -code error "docap: yosys not found on PATH"
    }
    if {$design eq ""} { set design [file join $::docap::home tests cases adder4.v] }
    set dir [file join $::docap::home out yosys]
    file mkdir $dir
    set out [file join $dir [file rootname [file tail $path]]_$top.v]
    set s [::docap::deck::fill_file yosys_map.ys [dict create DESIGN $design LIB [file normalize $path] TOP $top OUT $out]]
    set ys [file join $dir [file rootname [file tail $path]].ys]
    ::docap::util::write_atomic $ys $s
    # ABC's temporary folders in a folder of this call's own, removed
    # after it (a crashed ABC leaves its /tmp/yosys-abc-* behind)
    set tmp [file join $dir tmp[pid].[clock microseconds]]
    file mkdir $tmp
    set rc [catch {exec env TMPDIR=$tmp yosys -q -s $ys 2>@1} log]
    file delete -force $tmp
    set warns [regexp -all -inline -line {^.*(?:Warning|ERROR).*$} $log]
    if {$rc || [llength $warns]} {
        return -code error "docap: yosys mapping with $path: [join [lrange [concat $warns [list $log]] 0 5] {; }]"
    }
    set f [open $out]; set v [read $f]; close $f
    if {[regexp {\$_(AND|OR|XOR|NOT|MUX|NAND|NOR)_} $v]} {
        return -code error "docap: yosys left unmapped gates in $out"
    }
    return [regexp -all {sky130_fd_sc_[a-z]+__\w+ } $v]
}

# docap::sta::constants --
#
#	Time tests/cases/tie2.v (a tie cell's HI and LO as side inputs of two
#	nand2_1) under a written Liberty: whether OpenSTA reads the tie
#	cell's outputs as constants.
#
# Arguments:
#	path	the Liberty file (with conb_1 and nand2_1)
#
# Results:
#	dict y1, y2 (1 when a path to that output is reported), logic (the
#	logic values OpenSTA simulates on u1/B, u2/B, u2/Y) and disabled
#	(report_disabled_edges' lines); an error quoting any warning (a
#	black box is one).

proc ::docap::sta::constants {path} {
    set v [file join $::docap::home tests cases tie2.v]
    set s [::docap::deck::fill_file sta_tie.tcl [dict create LIB [file normalize $path] VERILOG $v TOP tie2]]
    set out [run_sta $s "$path (tie2)"]
    if {![regexp {DOCAP-PATH-Y1(.*)DOCAP-PATH-Y2(.*)DOCAP-DISABLED(.*)DOCAP-LOGIC ([^\n]*)} $out -> p1 p2 dis logic]} {
        return -code error "docap: OpenSTA did not finish timing tie2 with $path: $out"
    }
    set lines [lmap l [split [string trim $dis] \n] {string trim $l}]
    return [dict create y1 [regexp {data arrival time} $p1] y2 [regexp {data arrival time} $p2] \
        logic [string trim $logic] disabled $lines]
}

# docap::sta::time_path --
#
#	Time tests/cases/path5s.v (a path that side-input values sensitise
#	end to end, unlike path5.v: see that file) from a to z under a
#	written Liberty.
#
# Arguments:
#	path	the Liberty file
#	slew	input transition (library time units)
#	load	output load (library capacitance units)
#
# Results:
#	dict: report (sta's text), max and min arrival at z.

proc ::docap::sta::time_path {path {slew 0.05} {load 0.005} {verilog ""} {top path5s}} {
    if {$verilog eq ""} { set verilog [file join $::docap::home tests cases path5s.v] }
    set s [::docap::deck::fill_file sta_path.tcl [dict create LIB [file normalize $path] \
        VERILOG $verilog TOP $top SLEW $slew LOAD $load]]
    set out [run_sta $s "$path (path $top)"]
    # the first arrival line after each "Path Type:" header
    set arr {}
    foreach part [lrange [split [string map {"Path Type:" \x01} $out] \x01] 1 end] {
        if {[regexp -line {^\s*([-0-9.]+)\s+data arrival time} $part -> v]} { lappend arr $v }
    }
    if {[llength $arr] != 2} {
        return -code error "docap: no arrival times in OpenSTA's report for $path: $out"
    }
    return [dict create report $out max [lindex $arr 0] min [lindex $arr 1]]
}

# docap::sta::mapcheck --
#
#	The specification's check that Yosys maps a small design with a
#	written library alone, as a verdict that names the cause of a
#	failure. Yosys's abc runs ABC's &nf mapper, which needs a one-input
#	inverter and a one-input buffer in the library: without either it
#	prints "Cannot find inverter gate in the library" and ends on signal
#	11 (Yosys: "ABC failed with status B"); without a two-input NAND or
#	AND it stops on an assertion (status 6). docap's Liberty was not the
#	cause: the kit's own Liberty cut down to the same cells ends the same
#	way, and either maps once inv_1 is in it (a2bb2o_1, fa_1, nand2_1,
#	buf_1 at tt, Magic netlist).
#
# Arguments:
#	path	the Liberty file
#	design, top	as docap::sta::yosys_map
#
# Results:
#	dict mapped (1 or 0), cells (cells in the mapped design), missing
#	(which of inverter, buffer, nand2/and2 no cell of the library is),
#	leftout (the cells of those kinds gate (a) left out of the file, each
#	with its measured errors, from the file's header), abc (crash,
#	abort, "status N", refusal, none when Yosys failed outside ABC, ""
#	when mapped) and text (one line for a report); an error when the
#	file cannot be read.

proc ::docap::sta::mapcheck {path {design ""} {top adder4}} {
    if {$design eq ""} { set design [file join $::docap::home tests cases adder4.v] }
    if {![file readable $path]} {
        return -code error "docap::sta::mapcheck: cannot read the Liberty file \"$path\""
    }
    # the kinds ABC needs, where the file can be read as Liberty (a file
    # that cannot is still given to Yosys, whose verdict stands)
    set missing {}
    set parsed [expr {![catch {Kinds $path} kinds]}]
    if {$parsed} {
        set missing [lmap k {inverter buffer nand2/and2} {expr {[llength [dict get $kinds $k]] ? [continue] : $k}}]
    }
    if {![catch {yosys_map $path $design $top} n]} {
        return [dict create mapped 1 cells $n missing $missing leftout {} abc "" \
            text "mapped [file tail $design]: $n cells"]
    }
    # what ended the mapping: ABC's signal (B: 11, a crash; 6: an
    # assertion), ABC's own refusal, or Yosys before or after ABC
    if {[regexp {ABC failed with status ([0-9A-Fa-f]+)} $n -> st]} {
        set sig [expr {"0x$st"}]
        set abc [expr {$sig == 11 ? "crash" : ($sig == 6 ? "abort" : "status $st")}]
        set why [expr {$sig == 11 ? "ABC crashed (signal 11)" : ($sig == 6 ? "ABC stopped on an assertion (signal 6)" : "ABC ended with status $st")}]
    } elseif {[regexp {ABC} $n]} {
        set abc refusal
        set why "ABC refused the library"
    } else {
        set abc none
        set why "Yosys failed outside ABC"
    }
    # the cells of a missing kind that gate (a) left out, with their errors
    set leftout [dict create]
    if {[llength $missing] && ![catch {::docap::qualify::header $path} h]} {
        dict for {c msg} [dict get $h left] {
            set k [KindOf [RefFunction $c]]
            if {$k in $missing} { dict set leftout $c $msg }
        }
    }
    set text "Yosys cannot map [file tail $design]: $why"
    if {[llength $missing]} {
        append text "; the library has no [join $missing {, no }]"
        if {[dict size $leftout]} {
            append text " (left out by gate (a): [join [lmap {c m} $leftout {string cat "$c: $m"}] {; }])"
        }
    } elseif {!$parsed} {
        append text "; docap cannot read the file as Liberty either ($kinds)"
    } else {
        append text "; the library holds an inverter, a buffer and a NAND2 or AND2"
    }
    set first [lindex [split $n \n] 0]
    regexp {ERROR: [^;\n]*} $n first
    append text " (Yosys: $first)"
    return [dict create mapped 0 cells 0 missing $missing leftout $leftout abc $abc text $text]
}

# docap::sta::Kinds --
#
#	The library's cells by kind: dict inverter, buffer, nand2/and2 ->
#	cells (one output pin whose function is that of the kind).

proc ::docap::sta::Kinds {path} {
    set f [open $path]; set text [read $f]; close $f
    set out [dict create inverter {} buffer {} nand2/and2 {}]
    foreach g [::docap::liberty::parse $text] {
        if {[dict get $g type] ne "library"} continue
        foreach c [::docap::liberty::groups $g cell] {
            set k [KindOf [CellFunction $c]]
            if {$k ne ""} { dict lappend out $k [lindex [dict get $c name] 0] }
        }
    }
    return $out
}

# docap::sta::CellFunction --
#
#	A cell group's {inputs function} when it has one output pin with a
#	function, else "".

proc ::docap::sta::CellFunction {c} {
    set ins {}; set fns {}
    foreach p [::docap::liberty::groups $c pin] {
        set d [::docap::liberty::attr $p direction ""]
        if {$d eq "input"} { lappend ins [lindex [dict get $p name] 0] }
        if {$d eq "output"} { lappend fns [string trim [::docap::liberty::attr $p function ""] \"] }
    }
    if {[llength $fns] != 1 || [lindex $fns 0] eq ""} { return "" }
    return [list $ins [lindex $fns 0]]
}

# docap::sta::RefFunction --
#
#	A cell's {inputs function} in the current kit's Liberty, else "".

proc ::docap::sta::RefFunction {cell} {
    if {[catch {dict get [::docap::kit::current] liberty} ref] || [catch {::docap::liberty::cellblock $ref $cell} cg]} {
        return ""
    }
    return [CellFunction $cg]
}

# docap::sta::KindOf --
#
#	inverter, buffer or nand2/and2 by the truth table of {inputs
#	function}; "" for any other cell.

proc ::docap::sta::KindOf {f} {
    if {[llength $f] != 2} { return "" }
    lassign $f ins fn
    if {[llength $ins] ni {1 2}} { return "" }
    # Liberty's operators as Tcl's: ! & | ^ and + * for OR and AND
    set e [string map {& && | || + || * &&} $fn]
    if {[regexp {[^A-Za-z0-9_!&|^() ]} $e]} { return "" }
    set tt {}
    for {set v 0} {$v < (1 << [llength $ins])} {incr v} {
        set x $e
        set i 0
        foreach n $ins {
            set x [regsub -all "\\m$n\\M" $x [expr {($v >> ([llength $ins] - 1 - $i)) & 1}]]
            incr i
        }
        # only digits and operators are left (checked), so the text is
        # an expression of constants
        if {[regexp {[A-Za-z_]} $x] || [catch {expr "($x) ? 1 : 0"} r]} { return "" }
        lappend tt $r
    }
    set kinds {{1 0} inverter {0 1} buffer {1 1 1 0} nand2/and2 {0 0 0 1} nand2/and2}
    return [expr {[dict exists $kinds $tt] ? [dict get $kinds $tt] : ""}]
}
