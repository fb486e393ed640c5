# hdll.tcl --
#
#	sky130_fd_sc_hdll beside its hd twins (issue 18): the mission cells
#	that have an hdll twin, characterised at hdll's three shipped corners
#	on the plain netlist (CDL translated, docap::cdl) and on Magic's
#	extraction from the GDS; every Liberty read by OpenSTA and mapped by
#	Yosys; each compared with the hdll kit's tables under hd's gates
#	(median |error| of capacitance, delay and transition: 25 % plain,
#	10 % Magic, tied to GAPS.md as hdll/<corner>/<netlist>/<class>); the
#	same cells of hd at the same corners for the side by side; the
#	five-cell path timed under both libraries; reports/hdll.md.
#
#	tclsh scripts/hdll.tcl ?-out DIR? ?-report FILE? ?-corners {...}?
#	?-netlists {spice magic}? ?-cells {...}? ?-jobs N? ?-gate 1?
#	?-models continuous|discrete? (default docap::kit::modelset)
#	?-grid kit|sample? (sample: every other point of the kit's grid,
#	docap::kit::sample, compared with the kits there)

set here [file dirname [file normalize [info script]]]
lappend auto_path [file join [file dirname $here] lib]
package require docap

# the mission's cells (scripts/main.tcl) and the arc of each shown in the
# report: the path's pins (tests/cases/path5s.v), A or A1_N elsewhere.
# fa_1 and o311ai_2 have no hdll twin (docap::kit::fullname fails on them).
set arcs {a2bb2o_1 A1_N mux2i_1 S ebufn_2 A nor3_4 A xnor2_1 A clkinv_8 A nand2_1 A buf_1 A}
set o [docap::util::parseargs hdll.tcl [dict create out out/hdll report reports/hdll.md \
    corners {tt_025C_1v80 ss_n40C_1v44 ff_100C_1v95} netlists {spice magic} \
    cells [dict keys $arcs] jobs 0 gate 1 models "" grid kit] $argv]
set models [expr {[dict get $o models] ne "" ? [dict get $o models] : [docap::kit::modelset]}]
set grid [dict get $o grid]
set commit [string trim [exec git -C [file dirname [file dirname [file normalize [info script]]]] rev-parse --short HEAD]]
set out [dict get $o out]
set cells [dict get $o cells]
set t0 [clock seconds]

# the mission cells without a twin: say so (an error from the kit)
set notwin {}
docap::kit -lib sky130_fd_sc_hdll -corner [lindex [dict get $o corners] 0]
foreach c {fa_1 o311ai_2} {
    if {![catch {docap::kit::fullname [docap::kit::current] $c} err]} {
        error "hdll.tcl: $c now has an hdll twin; add it to the cells"
    }
    lappend notwin $c $err
}

# characterise, read back, compare
set libs [dict create]
set unwritten {}
set fail {}
set gates {}
set sta {}
foreach lib {sky130_fd_sc_hdll sky130_fd_sc_hd} {
    foreach corner [dict get $o corners] {
        foreach nl [dict get $o netlists] {
            set k [docap::kit -lib $lib -corner $corner -netlist $nl -models $models -jobs [dict get $o jobs]]
            docap::cells $cells
            set dir [file join $out lib $lib $nl]
            # a corner docap cannot write is an unmet figure (GAPS.md row
            # hdll/<corner>/<netlist>/written), the other corners go on
            set wrote [expr {![catch {docap::write_liberty -view spice -grid $grid -out $dir} p]}]
            if {$lib eq "sky130_fd_sc_hdll"} {
                set why [expr {$wrote ? "" : [lindex [split $p \n] 0]}]
                if {[catch {docap::gaps::judge hdll/$corner/$nl/written $wrote \
                        [expr {$wrote ? "written" : "not written: $why"}]} err]} {
                    lappend fail $err
                }
                if {!$wrote} { lappend unwritten [list $corner $nl $why] }
            }
            if {!$wrote} {
                if {$lib ne "sky130_fd_sc_hdll"} { lappend unwritten [list $corner $nl "hd: [lindex [split $p \n] 0]"] }
                continue
            }
            dict set libs $lib $corner $nl [dict create ours $p kit [dict get $k liberty] kitdict $k]
            if {$lib ne "sky130_fd_sc_hdll"} continue
            docap::sta::check_liberty $p
            set n [docap::sta::yosys_map $p]
            lappend sta [list $corner $nl [file tail $p] read $n]
            set bound [expr {$nl eq "spice" ? 0.25 : 0.10}]
            if {[catch {docap::compare -libs [list $p] -hist [file join $out hist] \
                    -report [file join $out compare_${corner}_$nl.md] \
                    -gate [dict create cap $bound delay $bound slew $bound] \
                    -gaps hdll/$corner/$nl} r]} {
                lappend fail $r
                set r [docap::compare -libs [list $p] -hist [file join $out hist] -gate none]
            }
            set st [lindex [dict values [dict get $r libs]] 0]
            foreach cls {cap delay slew} {
                set m [expr {[dict get $st classes $cls median] * 100}]
                lappend gates [list $corner $nl $cls [format %.1f $m] [expr {$bound * 100}] \
                    [expr {$m <= $bound * 100 ? "met" : [docap::gaps::has hdll/$corner/$nl/$cls] ? "missed, listed in GAPS.md" : "MISSED, not in GAPS.md"}]]
            }
        }
    }
}

# the five-cell path under hd and hdll, every corner and netlist
set paths {}
foreach corner [dict get $o corners] {
    foreach nl [dict get $o netlists] {
        if {![dict exists $libs sky130_fd_sc_hd $corner $nl] || ![dict exists $libs sky130_fd_sc_hdll $corner $nl]} continue
        set row [list $corner $nl]
        foreach lib {sky130_fd_sc_hd sky130_fd_sc_hdll} v {path5s.v path5s_hdll.v} top {path5s path5s_hdll} {
            set p [dict get $libs $lib $corner $nl ours]
            set r [docap::sta::time_path $p 0.05 0.005 [file join $docap::home tests cases $v] $top]
            docap::util::write_atomic [file join $out path_${lib}_${corner}_$nl.txt] [dict get $r report]
            lappend row [dict get $r max] [dict get $r min]
        }
        lappend row [format %.3f [expr {[lindex $row 4] / [lindex $row 2]}]]
        lappend paths $row
    }
}

# the side by side
proc pairs {libs corner nl arcs cells} {
    set out {}
    foreach c $cells {
        set rel [dict get $arcs $c]
        set row [list sky130_fd_sc_hd__$c sky130_fd_sc_hdll__$c $rel]
        set a {}
        foreach lib {sky130_fd_sc_hd sky130_fd_sc_hdll} {
            set d [dict get $libs $lib $corner $nl]
            lappend row [docap::characterise::area [dict get $d kitdict] ${lib}__$c]
            lappend a [docap::twins::arc [dict get $d ours] [dict get $d kit] ${lib}__$c $rel]
        }
        lappend out [concat $row $a]
    }
    return $out
}

# what hdll buys and costs, in a few lines: the first corner written on
# both libraries, Magic netlists if written
proc Glance {libs paths corners netlists arcs cells} {
    foreach c $corners {
        foreach nl [lsort $netlists] {
            if {![dict exists $libs sky130_fd_sc_hd $c $nl] || ![dict exists $libs sky130_fd_sc_hdll $c $nl]} continue
            set ps [pairs $libs $c $nl $arcs $cells]
            set area [lmap p $ps {expr {[lindex $p 4] / [lindex $p 3]}}]
            set co {}; set ck {}
            foreach p $ps {
                lassign [dict get [lindex $p 5] cap] a0 a1; lassign [dict get [lindex $p 6] cap] b0 b1
                lappend co [expr {$b0 / $a0}]; lappend ck [expr {$b1 / $a1}]
            }
            set f {xs {format "%.2f-%.2f" [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::max {*}$xs]}}
            set pr ""
            foreach r $paths { if {[lindex $r 0] eq $c && [lindex $r 1] eq $nl} { set pr [lindex $r end] } }
            return "## At a glance\n\nAt $c, [expr {$nl eq "magic" ? "Magic" : "plain"}] netlists, the [llength $ps] twins: hdll cells take [apply $f $area] x the area of their hd twins (LEF); their input pins [apply $f $co] x the capacitance by our runs, [apply $f $ck] x by the kits' tables; the five-cell path (same input slew and load, OpenSTA under our Liberty) is [expr {$pr eq "" ? "not timed" : "$pr x as slow"}] under hdll. The delay and transition ratios below are taken at each library's own grid points (hdll's largest load is smaller than hd's on most arcs), ours against the kits' at the same points.\n\n"
        }
    }
    return ""
}

set k [docap::kit -lib sky130_fd_sc_hdll -corner [lindex [dict get $o corners] 0] -models $models]
set units [list [regsub {^1(?=[a-z])} [dict get $k time_unit] ""] [lindex [dict get $k cap_unit] 1]]
set md "# sky130_fd_sc_hdll beside its hd twins\n\n"
append md "Models: the $models set ([dict get $k model_lib], reports/models.md); grid: [expr {$grid eq "sample" ? "the kits' at every other point (`-grid sample`: 9 of 49 points a table), compared with the kits there; the twins' reference points below are the sample's smallest, middle and largest" : "the kits'"}].\n\n"
append md "Reproduce: `tclsh scripts/hdll.tcl -models $models -grid $grid` at commit $commit ([expr {[clock seconds] - $t0}] s for this run, \
pool [docap::ngspice::maxjobs]). Every value of ours is an ngspice run of docap; the kits'\
 Liberty values are the reference only. hdll's views on this machine:\n\n"
foreach l [split [docap::kit::describe $k] \n] {
    append md "- [string map [list [docap::ngspice::cachedir] <cache>] $l]\n"
}
append md "
hdll ships no `normalized_driver_waveform` (its header names `driver_model : snps_predriver`):
the input is the linear ramp of its own header (20–80 % thresholds, `slew_derate_from_library`
0.75: rail to rail in 1.25 × the table slew; hd's shipped waveform is the same construction with
derate 1). The hdll kit writes only state-dependent timing groups (`when`): our plain group (the
worst over the sensitising vectors) is compared with the entry-wise worst of the kit's groups of
the same pin, sense and type (`lib/docap/checks/compare_when.tcl`).

Plain netlist: the CDL's M devices as the kit's model subcircuits, W/L/m kept (m expanded into
instances), nf=1, no sa/sb/sd (as the hd plain netlists and Magic's extraction), ad/as/pd/ps 0
(`lib/docap/kit/cdl.tcl`). Magic: the cell read from the GDS, its labels made ports, extracted with
hd's settings and checked against the CDL (ports, devices).

[Glance $libs $paths [dict get $o corners] [dict get $o netlists] $arcs $cells]
## Mission cells without a twin

"
foreach {c err} $notwin {
    set near [dict get {fa_1 {xor3_1 (its SUM function A⊕B⊕CIN); hdll has no majority or adder cell for COUT (nearest: a21o/o21a pairs)} o311ai_2 {o31ai_2 (!((A1|A2|A3)&B1), one AND input fewer) and o211ai_2 (!((A1|A2)&B1&C1))}} $c]
    append md "- **$c**: none in hdll (`$err`). Nearest: $near.\n"
}
append md "\n## Gates against the hdll kit's tables (median |error|, spice view)\n\n"
append md "| corner | netlist | class | median | gate | result |\n|---|---|---|---:|---:|---|\n"
foreach g $gates {
    lassign $g corner nl cls m b res
    append md "| $corner | $nl | $cls | $m % | $b % | $res |\n"
}
append md "\n## OpenSTA and Yosys\n\nEvery hdll Liberty written above read by OpenSTA with no warning and mapped by Yosys (tests/cases/adder4.v, cells in the mapped design):\n\n"
append md "| corner | netlist | library | OpenSTA | Yosys cells |\n|---|---|---|---|---:|\n"
foreach s $sta { append md "| [join $s { | }] |\n" }
append md "\n## The five-cell path under hd and hdll\n\nOpenSTA, a → z of `tests/cases/path5s.v` (hd) and `tests/cases/path5s_hdll.v` (the same five cells of hdll: all have twins, none substituted), input transition 0.05 ns, load 5 fF, under our Liberty of each library.\n\n"
append md "| corner | netlist | hd max (ns) | hd min (ns) | hdll max (ns) | hdll min (ns) | hdll/hd max |\n|---|---|---:|---:|---:|---:|---:|\n"
foreach r $paths { append md "| [join $r { | }] |\n" }
if {[llength $unwritten]} {
    append md "\n## Not written\n\n| corner | netlist | docap's error (first line) |\n|---|---|---|\n"
    foreach u $unwritten {
        append md "| [string map [list [docap::ngspice::cachedir] <cache>] [join $u { | }]] |\n"
    }
}
foreach corner [dict get $o corners] {
    foreach nl [dict get $o netlists] {
        if {![dict exists $libs sky130_fd_sc_hd $corner $nl] || ![dict exists $libs sky130_fd_sc_hdll $corner $nl]} continue
        append md "\n## Twins at $corner, [expr {$nl eq "spice" ? "plain netlists" : "Magic netlists"}]\n\n"
        append md "Ratios are hdll/hd. Delay and transition ratios: median over the three reference points of the rise and fall tables. Points: smallest, middle and largest index of each library's own grid for the arc (the grids of the two kits differ; each point is named in the detail tables, given for the first corner only).\n\n"
        set rep [docap::twins::report [pairs $libs $corner $nl $arcs $cells] $units]
        if {$corner ne [lindex [dict get $o corners] 0]} {
            # the summary table only
            set rep [string range $rep 0 [string first "\n### " $rep]]
        }
        append md $rep
    }
}
file mkdir [file dirname [dict get $o report]]
docap::util::write_atomic [dict get $o report] $md
puts "hdll: [llength $gates] gated figures, report [dict get $o report], [expr {[clock seconds]-$t0}] s"
if {[llength $fail]} {
    puts stderr [join $fail \n]
    if {[dict get $o gate]} { exit 1 }
}
