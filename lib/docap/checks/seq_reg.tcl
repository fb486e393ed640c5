# seq_reg.tcl --
#
#	Validation of the sequential views against transistor-level runs
#	and the tools that read them:
#
#	- register to register (tests/cases/reg2reg.v): the whole design as
#	  one netlist in ngspice, the shortest clock period at which the
#	  capturing flop still takes the launched value with at most the
#	  kit's clock-to-output push-out (violation_delay_degrade_pct), found
#	  by bisection in one ngspice process; against OpenSTA's minimum
#	  period (10 ns minus the setup slack) under our Liberty;
#	- Yosys maps tests/cases/counter4.v with dfflibmap and abc from our
#	  library alone, and OpenSTA times the mapped netlist silently.

namespace eval ::docap::seq::reg {
    namespace export reg2reg counter
    # clock: slew (library units), high time (s); side levels of the path
    variable slew 0.0531329
    variable high 0.3e-9
    variable sides {b 1 a0 0 a1 1 e 0 f 0}
}

# docap::seq::reg::Netlist --
#
#	A pseudo netlist dict for docap::seq::deck::deck: the design's
#	inputs and outputs as nodes, and a head with models, includes,
#	supplies and the instances.

proc ::docap::seq::reg::Netlist {kit d} {
    set vdd [dict get $kit vdd]
    set files {}; set scales {}; set supplies {}; set lines {}
    foreach inst [dict get $d instances] {
        set cell [::docap::kit::fullname $kit [dict get $inst cell]]
        set nl [::docap::netlist::get $kit $cell]
        if {[dict get $nl file] ni $files} { lappend files [dict get $nl file] }
        if {[dict get $nl scale] ni $scales} { lappend scales [dict get $nl scale] }
        set rails [concat [dict get $nl power] [dict get $nl ground] [dict get $nl wells]]
        set nodes {}
        foreach p [dict get $nl ports] {
            if {$p in $rails} {
                if {$p ni $supplies} { lappend supplies $p }
                lappend nodes $p
            } elseif {[dict exists $inst pins $p]} {
                lappend nodes [dict get $inst pins $p]
            } else {
                return -code error "docap: instance [dict get $inst name] leaves $p of $cell open"
            }
        }
        lappend lines "X[dict get $inst name] [join $nodes] $cell"
    }
    if {[llength $scales] != 1} {
        return -code error "docap: the cells' netlists have different scales ([join $scales {, }])"
    }
    set h [list "* docap register to register: [dict get $d top] ([file tail [dict get $d file]])" \
        ".lib \"[dict get $kit model_lib]\" [dict get $kit model_section]"]
    foreach f $files { lappend h ".include \"$f\"" }
    lappend h ".temp [dict get $kit temp]" ".option scale=[lindex $scales 0]"
    foreach p $supplies { lappend h "V$p $p 0 [expr {$p in {VGND VSS VNB} ? 0.0 : $vdd}]" }
    lappend h {*}$lines
    return [dict create inputs [dict get $d inputs] outputs [dict get $d outputs] head [join $h \n]]
}

# docap::seq::reg::reg2reg --
#
#	Shortest period of tests/cases/reg2reg.v in ngspice and in OpenSTA.
#
# Arguments:
#	kit	kit dict
#	lib	our Liberty (with dfxtp_1 and the path's cells)
#
# Results:
#	dict: spice (period, s), sta (period, s), error (per cent of
#	spice), report (OpenSTA's text).

proc ::docap::seq::reg::reg2reg {kit lib} {
    variable slew
    variable high
    variable sides
    set ts [dict get $kit time_scale]
    set d [::docap::path::design [file join $::docap::home tests cases reg2reg.v] reg2reg]
    set nl [Netlist $kit $d]
    set dur [::docap::seq::deck::Dur $kit $slew]
    set fast [lindex [dict get $kit driver_waveform slews] 0]
    # edge 1 loads q1 = 0 (so d2 = 1), edge 2 at t2 launches q1 = 1 and
    # captures d2 = 1 into q; edge 3 at t2 + T must capture d2 = 0
    set t2 2.0e-9
    set pins [dict create]
    dict set pins clk [list 0 [list [::docap::seq::deck::edge 0.3e-9 $slew 1] \
        [::docap::seq::deck::edge [expr {0.3e-9 + $high}] $slew 0] \
        [::docap::seq::deck::edge $t2 $slew 1] [::docap::seq::deck::edge [expr {$t2 + $high}] $slew 0] \
        [::docap::seq::deck::edge $t2 $slew 1 1]]]
    dict set pins d [list 0 [list [::docap::seq::deck::edge 1.2e-9 $fast 1]]]
    dict for {p l} $sides { dict set pins $p [list $l {}] }
    set xpass 3.0e-9
    set pt [dict create id r0 kind bisect pins $pins out q load 0.001 crit delay final 0 oedge fall \
        tref [list $t2 1] xpass $xpass xfail [expr {$high + $dur + 1e-12}] \
        pct [::docap::seq::char::Degrade $kit [::docap::kit::fullname $kit dfxtp_1]] \
        tend [expr {$t2 + $xpass + $dur + 1.0e-9}]]
    lassign [::docap::seq::deck::deck $kit $nl [list $pt] "reg2reg"] text keys
    set r [lindex [::docap::ngspice::run [list $text] "register to register"] 0]
    set v [dict get [::docap::ngspice::values $r r0 4] r0]
    set tsp [lindex $v 0]
    # OpenSTA: 10 ns minus the setup slack of ff1/CLK -> ff2/D
    set extra [list "set_clock_transition $slew \[get_clocks clk\]"]
    dict for {p l} $sides { lappend extra "set_case_analysis $l \[get_ports $p\]" }
    set s [::docap::deck::fill_file seq_sta.tcl [dict create LIB [file normalize $lib] \
        VERILOG [dict get $d file] TOP reg2reg CLOCK clk SLEW $slew LOAD 0.001 \
        INPUTS [lsearch -all -inline -not -exact [dict get $d inputs] clk] \
        FROM ff1/CLK TO ff2/D EXTRA [join $extra \n]]]
    set out [::docap::sta::run_sta $s "$lib (reg2reg)"]
    if {![regexp -line {^\s*([-0-9.]+)\s+slack} $out -> slack]} {
        return -code error "docap: no slack in OpenSTA's report for reg2reg: $out"
    }
    set tsta [expr {(10.0 - $slack) * $ts}]
    return [dict create spice $tsp sta $tsta error [expr {100.0 * ($tsta - $tsp) / $tsp}] report $out deck [dict get $r deck]]
}

# docap::seq::reg::counter --
#
#	Yosys maps tests/cases/counter4.v with our library alone (dfflibmap
#	and abc); OpenSTA times the mapped netlist with no warning.
#
# Arguments:
#	lib	our Liberty
#
# Results:
#	dict: cells (instance count by cell), sta (OpenSTA's text).

proc ::docap::seq::reg::counter {lib} {
    if {[auto_execok yosys] eq ""} { return -code error "docap: yosys not found on PATH" }
    set dir [file join $::docap::home out yosys]
    file mkdir $dir
    set out [file join $dir counter4_[file rootname [file tail $lib]].v]
    set ys [file join $dir counter4.ys]
    ::docap::util::write_atomic $ys [::docap::deck::fill_file seq_yosys.ys [dict create \
        DESIGN [file join $::docap::home tests cases counter4.v] LIB [file normalize $lib] TOP counter4 OUT $out]]
    set rc [catch {exec env TMPDIR=/tmp yosys -q -s $ys 2>@1} log]
    set warns [regexp -all -inline -line {^.*(?:Warning|ERROR).*$} $log]
    if {$rc || [llength $warns]} {
        return -code error "docap: yosys mapping counter4 with $lib: [join [lrange [concat $warns [list $log]] 0 5] {; }]"
    }
    set f [open $out]; set v [read $f]; close $f
    if {[regexp {\$_\w+_} $v]} { return -code error "docap: yosys left unmapped cells in $out" }
    set cells [dict create]
    foreach {- c} [regexp -all -inline {(sky130_fd_sc_hd__\w+) } $v] { dict incr cells $c }
    set s [::docap::deck::fill_file seq_sta.tcl [dict create LIB [file normalize $lib] \
        VERILOG $out TOP counter4 CLOCK clk SLEW 0.0531329 LOAD 0.001 FROM "*/CLK" TO "*/D" \
        INPUTS {rst_n en} EXTRA ""]]
    set sta [::docap::sta::run_sta $s "$lib (counter4)"]
    return [dict create cells $cells sta $sta netlist $out]
}
