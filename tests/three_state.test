# three_state.test --
#
#	Three-state arcs as STA reads them (issue 33):
#	- three_state_disable is the time the driver takes to let go (the
#	  current it pushes into its output, held at half the supply,
#	  falling past docap::measure::zrelease of its value before the
#	  edge), flat in load by construction;
#	- ebufn_2's disable tables against the kit: per table median within
#	  the specification's 10 % (Magic) and 25 % (plain), tied to GAPS.md;
#	- two planted faults (patches on a copy of the code,
#	  tests/cases/faults): the bench-dominated reading put back, and rise
#	  and fall of the disable arc swapped, each must fail that gate;
#	- the gate itself just past its bound on each side, one table of
#	  two failing alone, and its input removed;
#	- internal_power of a three-state output indexed as its timing
#	  tables, and OpenSTA's lookup of such a table at the load plus the
#	  pin's capacitance (tests/cases/tbuf_index.lib, whose values equal
#	  their index).

source [file join [file dirname [file normalize [info script]]] common.tcl]
source [file join $::repo tests planted.tcl]

set cell sky130_fd_sc_hd__ebufn_2
set outdir [makeDirectory three_state_out]

# ebufn_2 characterised and written on one netlist: the Liberty's path
proc written {nl} {
    global outdir
    docap::kit -pdk sky130A -lib sky130_fd_sc_hd -corner tt -netlist $nl
    docap::cells {ebufn_2}
    return [studylib [file join $outdir $nl]]
}
# the medians of a judge's result, in %, one decimal
proc medians {r} {
    lmap tab {cell_rise cell_fall} {format "%s %.1f%%" $tab [expr {100 * [dict get $r tables $tab median]}]}
}
set bounds {magic 0.10 spice 0.25}

foreach nl {magic spice} {
    set lib($nl) [written $nl]
    set ref [dict get [docap::kit::current] liberty]

    test ts-1.$nl "$nl: ebufn_2's disable rows are flat in load (one release run per slew); the kit's cell_rise rows within 2.2 ps" -body {
        set o [docap::compare::disable::flatness $lib($nl) $cell]
        set k [docap::compare::disable::flatness $ref $cell]
        puts "  $nl: row spread ours [dict get $o cell_rise spread] / [dict get $o cell_fall spread] ns, the kit's [format %.4f [dict get $k cell_rise spread]] / [format %.4f [dict get $k cell_fall spread]] ns (cell_rise / cell_fall)"
        list [dict get $o cell_rise spread] [dict get $o cell_fall spread] [dict get $o cell_rise rows] \
            [expr {[dict get $k cell_rise spread] < 0.0022}]
    } -result {0.0 0.0 7 1}

    set bound [dict get $bounds $nl]
    foreach tab {cell_rise cell_fall} {
        test ts-2.$nl.$tab "$nl: ebufn_2 three_state_disable $tab against the kit: median |error| <= [expr {int($bound * 100)}] % (the specification), tied to GAPS.md" -body {
            set r [docap::compare::disable::judge $ref $lib($nl) $cell $bound]
            set m [dict get $r tables $tab median]
            puts "  $nl $tab: median [format %.2f%% [expr {100 * $m}]], signed [format %+.2f%% [expr {100 * [dict get $r tables $tab signed]}]] over [dict get $r tables $tab count] entries"
            docap::gaps::judge three_state/disable/ebufn_2/$nl/$tab [expr {$m <= $bound}] [format %.2f%% [expr {100 * $m}]]
        } -match regexp -result {^(met|listed)$}
    }
}

test ts-1.load {a release point reads the same at the grid's smallest and largest load (ebufn_2 TE_B, Magic, both edges, slews 0.01 and 0.1225 ns): within 0.05 ps, tied to GAPS.md} -body {
    set k [docap::kit -corner tt -netlist magic]
    set a [lsearch -inline -index 0 [lmap x [docap::arcs::arcs $k $cell] {list [dict get $x timing_type] $x}] three_state_disable]
    set a [lindex $a 1]
    set g [docap::zload::grid $k $cell Z TE_B]
    set s [list [lindex [dict get $g slews] 0] [lindex [dict get $g slews] 3]]
    set out {}
    foreach l [list [lindex [dict get $g loads] 0] [lindex [dict get $g loads] end]] {
        lappend out [docap::measure::arctables $k [list [dict create cell $cell arc $a slews $s loads [list $l]]]]
    }
    lassign $out x y
    set worst 0.0; set where ""; set n 0
    foreach vi [dict keys [lindex $x 0]] {
        dict for {tab rows} [dict get [lindex $x 0] $vi] {
            foreach row $rows vrow [dict get [lindex $y 0] $vi $tab] sl $s {
                set u [lindex $row 0]; set v [lindex $vrow 0]
                puts "  $tab, slew $sl: [format %.5f $u] ns at the smallest load, [format %.5f $v] ns at the largest"
                if {abs($u - $v) >= $worst} { set worst [expr {abs($u - $v)}]; set where "$tab, slew $sl" }
                incr n
            }
        }
    }
    if {$n != 4} { error "ts-1.load: [expr {$n}] release points compared, 4 expected" }
    docap::gaps::judge three_state/release/load [expr {$worst < 0.05e-3}] "[format %.3f [expr {$worst * 1e3}]] ps ($where)"
} -match regexp -result {^(met|listed)$}

# --- planted faults: patches on a copy of the code ------------------------

set child {
    docap::kit -pdk sky130A -lib sky130_fd_sc_hd -corner tt -netlist magic
    docap::cells {ebufn_2}
    # every characterised cell, as gate (a)'s candidate (ebufn_2 is left
    # out of write_liberty's Magic library by that gate)
    set p [file join [file dirname $::docap::home] out magic ebufn_2.lib]
    file mkdir [file dirname $p]
    docap::liberty::write [docap::kit::current] spice [docap::characterise] $p
    docap::compare::disable::judge [dict get [docap::kit::current] liberty] $p sky130_fd_sc_hd__ebufn_2 0.10
}
foreach {n patch what} {
    1 disable_pulled.patch "the bench-dominated reading (10 % move under the 100 kohm pull) put back"
    2 disable_swapped.patch "rise and fall of the disable arc swapped"
} {
    test ts-3.$n "planted fault, $what: the kit comparison of ebufn_2's disable arc fails on both tables (Magic, 10 %)" -body {
        set r [planted_run $patch $child]
        puts "  $patch: [medians $r]"
        list [dict get $r met] [llength [dict get $r failures]]
    } -result {0 2}
}

# --- the gate at its bounds: the kit's own tables scaled --------------------

set tmp [makeDirectory three_state_gate]
set ref [dict get [docap::kit -corner tt -netlist spice] liberty]
source [file join $::repo tests liberty_emit.tcl]
# the disable tables of the cell scaled: cell_rise by r, cell_fall by f
proc disscale {r f ctx type} {
    if {[::docap::liberty::attr [dict get $ctx timing] timing_type ""] ne "three_state_disable"} { return 1.0 }
    return [dict get [list cell_rise $r cell_fall $f rise_transition 1.0 fall_transition 1.0] $type]
}
set i 0
foreach bound {0.10 0.25} {
    foreach {r f verdict} [list [expr {1 + $bound + 1e-4}] 1.0 0 [expr {1 + $bound - 1e-4}] 1.0 1 \
        [expr {1 - $bound - 1e-4}] 1.0 0 [expr {1 - $bound + 1e-4}] 1.0 1 \
        1.0 [expr {1 + $bound + 1e-4}] 0 1.0 [expr {1 + $bound - 1e-4}] 1 \
        1.0 [expr {1 - $bound - 1e-4}] 0 1.0 [expr {1 - $bound + 1e-4}] 1] {
        incr i
        test ts-4.$i "the gate at [expr {int($bound * 100)}] %: cell_rise x$r, cell_fall x$f of the kit's own tables is [expr {$verdict ? "met" : "missed"}], the other table met" -body {
            set p [kitlib docap_gate $cell [file join $tmp g$i.lib] [list disscale $r $f]]
            set j [docap::compare::disable::judge $ref $p $cell $bound]
            list [dict get $j met] [lmap x [dict get $j failures] {lindex $x 0}]
        } -result [list $verdict [expr {$verdict ? {} : ($r != 1.0 ? "cell_rise" : "cell_fall")}]]
    }
}

test ts-4.in.1 {the gate's input garbled: our cell_fall table of the disable arc removed is an error, not a pass} -body {
    set p [kitlib docap_gate $cell [file join $tmp gx.lib]]
    set f [open $p]; set t [read $f]; close $f
    # the disable group's cell_fall: the last cell_fall group of pin Z
    set i [string last "cell_fall (" $t]
    set e [::docap::liberty::closebrace $t $i]
    set t [string replace $t $i $e ""]
    set f [open $p w]; puts -nonewline $f $t; close $f
    list [catch {docap::compare::disable::judge $ref $p $cell 0.10} msg] [string match "*no cell_fall entry*" $msg]
} -result {1 1}

test ts-4.in.2 {the gate's input garbled: a library without the cell, and a bound that is not a fraction, are errors} -body {
    set p [kitlib docap_gate sky130_fd_sc_hd__inv_1 [file join $tmp gy.lib]]
    set p2 [kitlib docap_gate $cell [file join $tmp gz.lib]]
    list [catch {docap::compare::disable::judge $ref $p $cell 0.10}] [catch {docap::compare::disable::judge $ref $p2 $cell -1}] \
        [catch {docap::compare::disable::judge $ref $p2 $cell abc}]
} -result {1 1 1}

# --- the power index of a three-state output --------------------------------

test ts-5.1 {ebufn_2 Z (Magic): every internal_power table is indexed as the timing tables (external load + C_Z)} -body {
    set g [docap::liberty::cellblock $lib(magic) $cell]
    set out {}
    foreach p [docap::liberty::groups $g pin] {
        if {[lindex [dict get $p name] 0] ne "Z"} continue
        set cz [docap::liberty::attr $p capacitance]
        set tix [lsort -unique [concat {*}[lmap t [docap::liberty::groups $p timing] {
            lmap tg [concat [docap::liberty::groups $t cell_rise] [docap::liberty::groups $t cell_fall]] {
                docap::liberty::attr $tg index_2
            }
        }]]]
        set pix [lsort -unique [concat {*}[lmap ip [docap::liberty::groups $p internal_power] {
            lmap tg [concat [docap::liberty::groups $ip rise_power] [docap::liberty::groups $ip fall_power]] {
                docap::liberty::attr $tg index_2
            }
        }]]]
        # the first index value: the kit's smallest external load plus ours C_Z
        set first [lindex [docap::liberty::numbers [lindex $tix 0]] 0]
        puts "  Z: capacitance $cz pF, timing and power index_2 start at $first pF"
        lappend out [llength $tix] [expr {$tix eq $pix}] [expr {abs($first - 0.0005 - $cz) < 1e-6}]
    }
    set out
} -result {1 1 1}

# OpenSTA's internal and switching power of tbuf_index.lib's u1 at a load
# on z, in one process per load (report_power keeps its results across a
# set_load): {internal switching} in W
proc tbufpower {load} {
    set d [file join $::repo tests cases]
    set out [docap::sta::run_sta [join [list \
        "read_liberty [file join $d tbuf_index.lib]" "read_verilog [file join $d tbuf_index.v]" \
        "link_design top" "create_clock -name clk -period 10" "set_input_transition 0.01 \[all_inputs\]" \
        "set_power_activity -input_port a -activity 1 -duty 0.5" "set_power_activity -input_port te -activity 0 -duty 0" \
        "set_load $load \[get_ports z\]" "report_power -instances \[get_cells u1\] -digits 8"] \n] tbuf_index.lib]
    if {![regexp -line {^\s*(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+u1\s*$} $out -> pi ps pl pt]} {
        return -code error "ts-5: no power line of u1 in OpenSTA's output: $out"
    }
    return [list $pi $ps]
}
test ts-5.2 {OpenSTA looks a three-state output's internal_power up at the load plus the pin's capacitance (0.003 pF), and takes the same for its switching power: table values equal to their index, loads 0.005 and 0.02 pF} -body {
    set out {}
    foreach l {0.005 0.02} {
        lassign [tbufpower $l] pi ps
        # an output toggle a period (activity 1, duty 0.5, 10 ns): the
        # rise and the fall energy each once in two periods
        set ix [expr {$pi / 1e8 / 1e-12}]
        set cs [expr {$ps / (0.5 * 1.8 * 1.8 * 1e8) / 1e-12}]
        puts "  load $l pF: index looked up [format %.6f $ix] pF, switching capacitance [format %.6f $cs] pF"
        lappend out [expr {abs($ix - ($l + 0.003)) < 1e-6}] [expr {abs($cs - ($l + 0.003)) < 1e-6}]
    }
    set out
} -result {1 1 1 1}

planted_cleanup
cleanupTests
