# corners.tcl --
#
#	Every PVT corner at once: the cells characterised at each corner (the
#	sixteen shipped corners of sky130_fd_sc_hd and tt at -40 C and 125 C,
#	1.80 V, with "all") on both netlists through one pool per netlist,
#	one Liberty per corner of the cells gate (a) lets in (docap::qualify),
#	read by OpenSTA and mapped by Yosys, each shipped corner compared
#	with its own shipped tables (median gates 25 % plain / 10 % Magic on
#	capacitance, delay and transition: a miss fails), derating against tt_025C_1v80, the temperature dependence,
#	OpenSTA timing tests/cases/path5s.v at every corner in one run
#	(define_corners) beside the kit's own Liberty, and the same path in
#	ngspice at ss_n40C_1v60, tt and ff_n40C_1v95.
#
#	tclsh scripts/corners.tcl ?-corners all|shipped|extra|{names}?
#	?-cells {...}? ?-netlists {magic_rc magic spice}? ?-out DIR? ?-reports DIR?
#	?-report FILE? ?-path 1? ?-gate 1? ?-jobs N?
#	?-models continuous|discrete? (default: docap::kit::modelset)
#	?-grid kit|sample? (sample: docap::kit::sample, every other point of
#	the kit's grid, compared there)
#	(also run by `./run main -corners all`)
#
#	Exits 1 when a gated figure is missed (an accuracy gate never stands
#	on GAPS.md), or GAPS.md disagrees with a corner written or not.

set here [file dirname [file normalize [info script]]]
lappend auto_path [file join [file dirname $here] lib]
package require docap

set o [docap::util::parseargs corners.tcl {corners all
    cells {a2bb2o_1 mux2i_1 fa_1 ebufn_2 nor3_4 xnor2_1 clkinv_8 o311ai_2 nand2_1 buf_1 inv_1}
    netlists {magic_rc magic spice} out out/corners/lib reports out/reports report "" path 1 gate 1 jobs 0
    models "" grid kit} $argv]
set models [expr {[dict get $o models] ne "" ? [dict get $o models] : [docap::kit::modelset]}]
set grid [dict get $o grid]
set commit [string trim [exec git -C [file dirname $here] rev-parse --short HEAD]]
set reports [dict get $o reports]
set report [expr {[dict get $o report] ne "" ? [dict get $o report] : [file join $reports corners.md]}]
set hist [file join $reports hist_corners]
set ref tt_025C_1v80
set pathcorners {ss_n40C_1v60 ff_n40C_1v95}
set pathcells {clkinv_8 xnor2_1 mux2i_1 nor3_4 ebufn_2}
# gate (a)'s bound per netlist, as docap::qualify writes it
set bounds $docap::qualify::bounds

proc pct {x} { return [format %.1f [expr {100.0 * $x}]] }
proc fx {x} { if {$x eq ""} { return - }; return [format %.3f $x] }

# 1. characterise and write, one pool per netlist
set t0 [clock seconds]
set libs [dict create]
set judged {}
set unlisted {}
set failed [dict create]
set times [dict create]
foreach nl [dict get $o netlists] {
    set k [docap::kit -pdk sky130A -lib sky130_fd_sc_hd -corner tt -netlist $nl -models $models -jobs [dict get $o jobs]]
    set names [docap::corners::resolve $k [dict get $o corners]]
    set full [docap::cells [dict get $o cells]]
    set t1 [clock milliseconds]
    set cpu0 [dict get $docap::ngspice::usage cpu]
    set cc0 [dict get $docap::ngspice::usage cachedcpu]
    set pr0 [dict get $docap::ngspice::usage procs]
    set cr0 [dict get $docap::ngspice::usage cached]
    # a corner that fails is reported and left out; the others go on
    dict set libs $nl [docap::corners::write [dict filter $k key pdk lib netlist pdk_root models] $names \
        $full [file join [dict get $o out] $nl] $grid 1]
    dict for {c e} [docap::corners::failures] { dict set failed $nl $c $e }
    dict set times $nl [list [expr {([clock milliseconds] - $t1) / 1000.0}] \
        [expr {[dict get $docap::ngspice::usage cpu] - $cpu0}] \
        [expr {[dict get $docap::ngspice::usage cachedcpu] - $cc0}] \
        [expr {[dict get $docap::ngspice::usage procs] - $pr0}] \
        [expr {[dict get $docap::ngspice::usage cached] - $cr0}]]
}
set kit0 [docap::kit -corner tt -models $models]
set shipped [docap::kit::shipped [dict get $kit0 libdir] [dict get $kit0 lib]]

# every corner asked for is written, or GAPS.md says why not
# (written/corner/<corner>/<netlist>)
foreach nl [dict keys $libs] {
    foreach c $names {
        set met [dict exists $libs $nl $c]
        set why [expr {$met ? "written" : [string range [dict get $failed $nl $c] 0 300]}]
        if {[catch {docap::gaps::judge written/corner/$c/$nl $met $why} v]} {
            lappend unlisted $v; set v UNLISTED
        }
        if {!$met} { lappend judged [list written/corner/$c/$nl 0 $v -] }
    }
}

# 2. every file read by OpenSTA silently, and mapped by Yosys: a library
# that cannot be mapped (docap::sta::mapcheck names what it lacks and the
# gate (a) errors that left those cells out) fails the run
set readers [dict create]
set unmapped {}
dict for {nl byc} $libs {
    dict for {c p} $byc {
        docap::sta::check_liberty $p
        set m [docap::sta::mapcheck $p]
        if {![dict get $m mapped]} {
            lappend unmapped "$c, $nl: [dict get $m text]"
        } else {
            dict set readers $nl $c [dict get $m cells]
        }
    }
}
if {[llength $unmapped]} {
    lappend unlisted "corners: Yosys cannot map tests/cases/adder4.v with [llength $unmapped] written librar[expr {[llength $unmapped] == 1 ? "y" : "ies"}]:\n[join $unmapped \n]"
}
# the path's cells gate (a) left out of a library (short names)
proc lacking {p cells} {
    return [lmap c [docap::qualify::lacks $p [lmap c $cells {string cat sky130_fd_sc_hd__ $c}]] {regsub {^sky130_fd_sc_hd__} $c {}}]
}
set untimed {}

# 3. each shipped corner against its own tables, every median gated and
# tied to GAPS.md (median/corner/<corner>/<netlist>/<class>)
set stats [dict create]
dict for {nl byc} $libs {
    set b [dict get $bounds $nl]
    dict for {c p} $byc {
        if {$c ni $shipped} continue
        set k [docap::kit -pdk sky130A -lib sky130_fd_sc_hd -corner $c -netlist $nl -models $models]
        set r [docap::compare::run [dict get $k liberty] [list $p] $hist \
            -report [file join $reports corners compare_${c}_$nl.md] \
            -gate [dict create cap $b delay $b slew $b] -gaps median/corner/$c/$nl]
        set s [lindex [dict values [dict get $r libs]] 0]
        dict set stats $nl $c $s
        lappend unlisted {*}[dict get $r failures]
        foreach cl {cap delay slew} {
            set med [dict get $s classes $cl median]
            set met [expr {[dict get $s classes $cl count] > 0 && $med <= $b}]
            lappend judged [list median/corner/$c/$nl/$cl $met [expr {$met ? "met" : ([docap::gaps::has median/corner/$c/$nl/$cl] ? "listed" : "UNLISTED")}] [pct $med]]
        }
    }
}

# 4. derating against tt_025C_1v80 and the temperature dependence
set derate [dict create]
set tdep [dict create]
dict for {nl byc} $libs {
    if {![dict exists $byc $ref]} continue
    dict for {c p} $byc {
        dict set derate $nl $c [docap::corners::derate $p [dict get $byc $ref]]
    }
    # series at one section and supply, two temperatures or more
    set series [dict create]
    dict for {c p} $byc {
        lassign [docap::kit::CornerConditions $c] t v
        dict set series "[string range $c 0 1], [format %.2f $v]" $c $p
    }
    dict for {sv l} $series {
        if {[dict size $l] > 1} { dict set tdep $nl $sv [docap::corners::tempdep $l] }
    }
}

# 5. the path at every corner: OpenSTA (ours, one run per netlist, and
# the kit's own Liberty), ngspice at the path corners
set sta [dict create]
set chain [dict create]
set havepath [dict get $o path]
foreach c $pathcells { if {$c ni [dict get $o cells]} { set havepath 0 } }
if {$havepath} {
    dict for {nl byc} $libs {
        set lack [dict create]
        dict for {c p} $byc {
            set l [lacking $p $pathcells]
            if {[llength $l]} { dict set lack $c $l }
        }
        if {[dict size $lack]} {
            lappend untimed "$nl netlists, OpenSTA at every corner: not run, the path's cells left out by gate (a): [join [lmap {c l} $lack {string cat $c " (" [join $l {, }] ")"}] {; }]"
            continue
        }
        dict set sta $nl [docap::corners::sta $byc]
    }
    set kitlibs [dict create]
    foreach c [dict keys [dict get $libs [lindex [dict keys $libs] 0]]] {
        if {$c in $shipped} {
            dict set kitlibs $c [file join [dict get $kit0 libdir] lib [dict get $kit0 lib]__$c.lib]
        }
    }
    dict set sta kit [docap::corners::sta $kitlibs]
    if {[dict exists $libs spice]} {
        # the chain against OpenSTA under the kit's grid: with -grid
        # sample the path's cells are characterised on it at the path's
        # corners (a 3x3 table would add its own interpolation error)
        set chainlibs [dict get $libs spice]
        if {$grid ne "kit"} {
            set kp [docap::kit -corner tt -netlist spice -models $models -jobs [dict get $o jobs]]
            set chainlibs [docap::corners::write [dict filter $kp key pdk lib netlist pdk_root models] \
                [concat $pathcorners $ref] [docap::cells $pathcells] [file join [dict get $o out] pathlib] kit 1]
        }
        foreach c [concat $pathcorners $ref] {
            if {![dict exists $chainlibs $c]} continue
            set l [lacking [dict get $chainlibs $c] $pathcells]
            if {[llength $l]} {
                lappend untimed "the path in ngspice at $c (spice netlists): not run, [join $l {, }] left out by gate (a)"
                continue
            }
            docap::kit -pdk sky130A -lib sky130_fd_sc_hd -corner $c -netlist spice -models $models
            set r [docap::path::check -liberty [dict get $chainlibs $c] -out [file join [dict get $o out] path_$c]]
            set w [dict create rise 0.0 fall 0.0]; set edges 1
            foreach p [dict get $r paths] {
                dict set w [dict get $p from] [expr {max([dict get $w [dict get $p from]], abs([dict get $p error]))}]
                set edges [expr {$edges && [dict get $p edge_ok]}]
            }
            dict set chain $c [dict create worst $w edges $edges paths [dict get $r paths]]
            if {$c in $pathcorners} {
                foreach launch {rise fall} {
                    set met [expr {[dict get $w $launch] <= 0.10 && $edges}]
                    set id path/corner/$c/$launch
                    if {[catch {docap::gaps::judge $id $met "[pct [dict get $w $launch]] % worst, edges [expr {$edges ? "as reported" : "not as reported"}]"} v]} {
                        lappend unlisted $v; set v UNLISTED
                    }
                    lappend judged [list $id $met $v [pct [dict get $w $launch]]]
                }
            }
        }
    }
}
set wall [expr {[clock seconds] - $t0}]

# 6. the report
set L {}
lappend L "# Every corner: sky130_fd_sc_hd at its shipped PVT corners and beyond" ""
lappend L "Models: the $models set ([dict get $kit0 model_lib], reports/models.md); grid: [expr {$grid eq "sample" ? "the kit's at every other point (\`-grid sample\`: 9 of its 49 points a table), compared with the kit at those points" : "the kit's"}]." "" \
    "Cells: [join [dict get $o cells] {, }]. Each corner characterised from the model library's own" \
    "section (tt, ss, ff) at the corner's temperature and supply, with the header, thresholds, grids and" \
    "\`normalized_driver_waveform\` of that corner's shipped Liberty; corners without one (tt_n40C_1v80," \
    "tt_125C_1v80) take them from the nearest shipped corner of their section (nearest supply, then" \
    "temperature: tt_025C_1v80 and tt_100C_1v80), said in each file's comment, and are compared with nothing." ""
lappend L "Reproduce: \`tclsh scripts/corners.tcl -models $models -grid $grid\` at commit $commit (\`./run main -corners all\` writes the kit's grid); wall time of this run [expr {$wall / 60}] min [expr {$wall % 60}] s" \
    "([dict get $o corners] corners, pool of [docap::ngspice::maxjobs])." ""
dict for {nl tc} $times {
    lassign $tc tw tcpu tcc tpr tcr
    lappend L "- $nl netlists: [llength [dict keys [dict get $libs $nl]]] corners characterised in one pool, [format %.0f $tw] s wall; $tpr ngspice runs in this run ([format %.0f $tcpu] s CPU), $tcr results taken from the cache, whose runs had cost [format %.0f $tcc] s CPU (a cold run's ngspice CPU: [format %.0f [expr {$tcpu + $tcc}]] s)."
}
lappend L "- Every library written read by OpenSTA with no warning; mapped by Yosys (tests/cases/adder4.v): [join [lmap nl [dict keys $readers] {string cat [dict size [dict get $readers $nl]] " $nl"}] {, }]." ""
if {[llength $unmapped]} {
    lappend L "Not mapped by Yosys with the cells gate (a) kept (the specification's check: a failure of the run):" "" {*}[lmap x $unmapped {string cat "- " $x}] ""
}
if {[llength $untimed]} {
    lappend L "Not run:" "" {*}[lmap x $untimed {string cat "- " $x}] ""
}
if {[dict size $failed]} {
    lappend L "" "**Corners not written** (characterisation failed; each a GAPS.md row `written/corner/<corner>/<netlist>`):" ""
    dict for {nl byc} $failed {
        dict for {c e} $byc { lappend L "- $c, $nl netlists: [string map {\n { }} [string range $e 0 400]]" }
    }
    lappend L ""
}
lappend L "## Against each corner's own shipped tables" "" \
    "Median and 90th percentile of |error| (%), (ours - kit) / kit; gate on every median: 25 % plain, 10 % Magic." ""
lappend L "| corner | netlist | cap median | cap p90 | delay median | delay p90 | slew median | slew p90 | gate |" \
    "|---|---|---:|---:|---:|---:|---:|---:|---|"
foreach c $shipped {
    foreach nl [dict keys $stats] {
        if {![dict exists $stats $nl $c]} continue
        set s [dict get $stats $nl $c]
        set row "| $c | $nl |"
        set ok 1
        foreach cl {cap delay slew} {
            append row " [pct [dict get $s classes $cl median]] | [pct [dict get $s classes $cl p90]] |"
            if {[dict get $s classes $cl median] > [dict get $bounds $nl]} { set ok 0 }
        }
        lappend L "$row [expr {$ok ? "pass" : "miss"}] |"
    }
}
lappend L "" "Per corner reports: \`out/reports/corners/compare_<corner>_<netlist>.md\`; histograms: \`out/reports/hist_corners/\`." ""
if {[dict size $derate]} {
    lappend L "## Derating against $ref (ours)" "" \
        "Median ratio corner / $ref per arc kind over the corner's grid points inside the reference's grid" \
        "(reference interpolated bilinearly); pin capacitance over every input pin." ""
    dict for {nl byc} $derate {
        set kinds [lsort -unique [concat {*}[lmap d [dict values $byc] {dict keys $d}]]]
        lappend L "### $nl netlists" "" "| corner | [join $kinds { | }] |" "|---|[string repeat ---:| [llength $kinds]]"
        dict for {c d} $byc {
            lappend L "| $c[expr {$c in $shipped ? "" : " (no shipped table)"}] | [join [lmap kd $kinds {fx [expr {[dict exists $d $kd] ? [dict get $d $kd median] : ""}]}] { | }] |"
        }
        lappend L ""
    }
}
if {[dict size $tdep]} {
    lappend L "## Temperature dependence" "" \
        "Median ratio against the coldest corner of each section and supply; \"falling\" is temperature inversion" \
        "(delay shorter when hot)." ""
    dict for {nl bysv} $tdep {
        lappend L "### $nl netlists" "" "| section, supply | temperatures (C) | kind | ratios | trend |" "|---|---|---|---|---|"
        dict for {sv d} $bysv {
            dict for {kd rs} [dict get $d ratios] {
                if {[string match *cap* $kd]} continue
                lappend L "| $sv V | [join [dict get $d temps] {, }] | $kd | [join [lmap r $rs {fx $r}] {, }] | [dict get $d trend $kd] |"
            }
        }
        lappend L ""
    }
}
if {[dict size $sta]} {
    lappend L "## Path at every corner: OpenSTA, define_corners" "" \
        "\`tests/cases/path5s.v\` a -> z, input transition 0.05 ns, load 5 fF; one OpenSTA run per set of" \
        "libraries (templates/sta_corners.tcl), max arrival (ns) and its ratio to $ref." ""
    set cols [dict keys $sta]
    lappend L "| corner | [join [lmap s $cols {string cat "$s max (ns) | $s / $ref"}] { | }] |" "|---|[string repeat ---:| [expr {2*[llength $cols]}]]"
    foreach c [dict keys [dict get $libs [lindex [dict keys $libs] 0]]] {
        set row "| $c |"
        foreach s $cols {
            if {[dict exists $sta $s $c max]} {
                set v [dict get $sta $s $c max]
                set r [fx [expr {[dict exists $sta $s $ref max] ? $v / [dict get $sta $s $ref max] : ""}]]
                append row " $v | $r |"
            } else { append row " - | - |" }
        }
        lappend L $row
    }
    lappend L ""
}
if {[dict size $chain]} {
    lappend L "## The same path in ngspice (one transistor-level netlist, plain netlists)" "" \
        "[expr {$grid ne "kit" ? "OpenSTA with the path's five cells characterised on the kit's grid at these corners. " : ""}]" \
        "Worst |error| of OpenSTA under our corner library against the chain, over the four paths of each launch edge (gate 10 %)." ""
    lappend L "| corner | rising launch | falling launch | edges as reported | SPICE max path (ns) | SPICE / $ref |" "|---|---:|---:|---|---:|---:|"
    set refmax ""
    if {[dict exists $chain $ref]} {
        set refmax [tcl::mathfunc::max {*}[lmap p [dict get $chain $ref paths] {dict get $p spice}]]
    }
    dict for {c d} $chain {
        set m [tcl::mathfunc::max {*}[lmap p [dict get $d paths] {dict get $p spice}]]
        lappend L "| $c | [pct [dict get $d worst rise]] % | [pct [dict get $d worst fall]] % | [expr {[dict get $d edges] ? "yes" : "no"}] | [format %.4f $m] | [fx [expr {$refmax ne "" ? $m / $refmax : ""}]] |"
    }
    lappend L ""
}
lappend L "## Gated figures (tied to GAPS.md)" "" "| id | met | judged | median or worst (%) |" "|---|---|---|---:|"
foreach j $judged { lappend L "| [join $j { | }] |" }
docap::util::write_atomic $report "[join $L \n]\n"
puts "corners: [llength [concat {*}[lmap d [dict values $libs] {dict values $d}]]] libraries written, report $report, $wall s"
if {[llength $unlisted]} {
    puts stderr [join $unlisted \n]
    if {[dict get $o gate]} { exit 1 }
}
