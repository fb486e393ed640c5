# sta.tcl --
#
#	OpenSTA and Yosys as readers of what docap writes: every Liberty must
#	read with no error and no warning, and map a small design.

namespace eval ::docap::sta {
    namespace export check_liberty yosys_map run_sta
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
    set rc [catch {exec env TMPDIR=/tmp yosys -q -s $ys 2>@1} log]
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
