# hdll.test -- sky130_fd_sc_hdll: the kit found beside the pdk (or in its
# libs.ref), its gzipped Liberty, the CDL translated to the kit's model
# subcircuits (DC transfer against an hd inverter of the same W/L), Magic
# extraction from the GDS checked against the CDL, and two cells
# characterised on both netlists with fresh runs, read by OpenSTA and
# gated against the hdll kit's tables (tied to GAPS.md).
source [file join [file dirname [file normalize [info script]]] common.tcl]

set hdllroot [expr {[info exists ::env(PDK_ROOT)] && $::env(PDK_ROOT) ne "" ? $::env(PDK_ROOT) : "/opt/pdk"}]
testConstraint hdll [expr {[file isdirectory [file join $hdllroot sky130_fd_sc_hdll]]
    || [file isdirectory [file join $hdllroot sky130A libs.ref sky130_fd_sc_hdll]]}]
testConstraint magic [expr {[auto_execok magic] ne ""}]
set tmp [makeDirectory hdll]

proc kit_hdll {{netlist spice} {corner tt}} {
    return [docap::kit -lib sky130_fd_sc_hdll -corner $corner -netlist $netlist]
}

# snapshot of a folder tree: sorted {path mtime size}
proc tree {dir} {
    set s {}
    foreach p [glob -nocomplain -directory $dir *] {
        if {[file isdirectory $p]} { lappend s {*}[tree $p] } else {
            lappend s [list $p [file mtime $p] [file size $p]]
        }
    }
    return [lsort $s]
}

# the DC transfer curve of an inverter cell under a kit: VIN swept 0..Vdd
proc dcvout {kit cell {step 0.01}} {
    set nl [docap::netlist::get $kit $cell]
    set map [docap::deck::head $kit $nl "dc transfer $cell"]
    dict set map IN A
    dict set map OUT Y
    dict set map VDD [dict get $kit vdd]
    dict set map STEP $step
    set r [lindex [docap::ngspice::run [list [docap::deck::fill dc_transfer $map]] "dc $cell"] 0]
    set n [expr {round([dict get $kit vdd] / $step) + 1}]
    return [dict get [docap::ngspice::values $r vout $n] vout]
}

proc maxdiff {a b} {
    set m 0.0
    foreach x $a y $b { set m [expr {max($m, abs($x - $y))}] }
    return $m
}

# -- the kit ------------------------------------------------------------

test hdll-1.0 {hdll found beside the pdk: the views found and missing} -constraints hdll -body {
    set k [kit_hdll]
    list [lindex [dict get $k netlist_source] 0] [file tail [dict get $k liberty]] \
        [lsort [lmap f [dict get $k views found] {lindex $f 0}]] \
        [lsort [lmap f [dict get $k views missing] {lindex $f 0}]] \
        [file tail [dict get $k lef]] [string match *sky130_fd_sc_hdll.gds [dict get $k gds]]
} -result {cdl sky130_fd_sc_hdll__tt_025C_1v80.lib.gz {gds lef liberty netlist verilog} {mag spice} sky130_fd_sc_hdll_merged.lef 1}

test hdll-1.1 {hdll found inside a pdk's libs.ref too} -constraints hdll -setup {
    set root [file join $tmp root]
    file delete -force $root
    file mkdir [file join $root sky130A libs.ref]
    file link -symbolic [file join $root sky130A libs.tech] [file join $hdllroot sky130A libs.tech]
    set src [file join $hdllroot sky130_fd_sc_hdll]
    if {![file isdirectory $src]} { set src [file join $hdllroot sky130A libs.ref sky130_fd_sc_hdll] }
    file link -symbolic [file join $root sky130A libs.ref sky130_fd_sc_hdll] $src
} -body {
    set k [docap::kit -netlist spice -lib sky130_fd_sc_hdll -pdk_root $root]
    string equal [dict get $k libdir] [file join $root sky130A libs.ref sky130_fd_sc_hdll]
} -cleanup {
    file delete -force $root
} -result 1

test hdll-1.2 {an unknown library names both places looked in} -body {
    docap::kit -netlist spice -lib sky130_fd_sc_nosuch
} -returnCodes error -match glob -result {docap::kit: unknown lib "sky130_fd_sc_nosuch": no folder */libs.ref/sky130_fd_sc_nosuch nor */sky130_fd_sc_nosuch (have: *sky130_fd_sc_hd*}

test hdll-1.3 {the three gzipped corners: conditions from the header, grids read} -constraints hdll -body {
    set out {}
    foreach c {tt ss ff} {
        set k [kit_hdll spice $c]
        set g [docap::kit::grid $k sky130_fd_sc_hdll__nand2_1 Y A]
        lappend out [dict get $k opcond] [dict get $k slew_derate_from_library] \
            [llength [dict get $g slews]] [llength [dict get $g loads]]
    }
    set out
} -result {tt_025C_1v80 0.75 7 7 ss_n40C_1v44 0.75 7 7 ff_100C_1v95 0.75 7 7}

test hdll-1.4 {the ramp built from a header reproduces hd's shipped driver waveform} -body {
    set k [kit_tt]
    set wf [dict get $k driver_waveform]
    set ramp [docap::kit::rampwaveform $k hd]
    set worst 0.0
    foreach s [dict get $wf slews] row [dict get $wf times] {
        foreach t $row r [lindex [dict get $ramp times] 1] {
            set worst [expr {max($worst, abs($t - $s * $r))}]
        }
    }
    list [dict get $k driver_waveform_source] [expr {$worst < 1e-6}]
} -result {shipped 1}

test hdll-1.5 {hdll has no waveform: the header's ramp, rail to rail in 1.25 x the slew} -constraints hdll -body {
    set k [kit_hdll]
    list [dict get $k driver_waveform_source] [lindex [dict get $k driver_waveform times] 1 end]
} -result {ramp 1.25}

# -- the CDL -------------------------------------------------------------

test hdll-2.0 {clkinv_8 from the CDL: m=8 and m=12 as instances of the kit's models, W/L kept} -constraints hdll -body {
    set k [kit_hdll]
    set nl [docap::netlist::get $k sky130_fd_sc_hdll__clkinv_8]
    set s {}
    foreach d [dict get $nl devices] {
        dict incr s "[dict get $d model] [expr {round([dict get $d w]*1e9)}] [expr {round([dict get $d l]*1e9)}]"
    }
    list [dict get $nl ports] [lsort -stride 2 $s]
} -result {{A VGND VNB VPB VPWR Y} {{sky130_fd_pr__nfet_01v8 420 150} 8 {sky130_fd_pr__pfet_01v8_hvt 1000 180} 12}}

test hdll-2.1 {every M device of the CDL, times its m, is an instance in the translation} -constraints hdll -body {
    set k [kit_hdll]
    set f [open [lindex [dict get $k netlist_source] 1]]; set text [read $f]; close $f
    set want 0; set skipped 0
    foreach c [docap::cdl::parse $text] {
        if {[llength [dict get $c untranslated]]} { incr skipped; continue }
        foreach d [dict get $c devices] { incr want [dict get $d m] }
    }
    set f [open [dict get $k cell_spice]]; set t [read $f]; close $f
    set got [llength [regexp -all -inline -line {^X\S+ \S+ \S+ \S+ \S+ sky130_fd_pr__[np]fet_01v8\S* w=} $t]]
    list [expr {$want == $got}] [expr {$want > 3000}] $skipped
} -result {1 1 7}

test hdll-2.2 {a device of an unknown kind is an error naming it} -body {
    docap::cdl::translate [file join $::repo tests cases hdll_bad.cdl] -dir [file join $tmp cdl]
} -returnCodes error -result {docap::cdl: device MMX of bad_inv is a "nfet_05v0", not one of nfet_01v8, nfet_01v8_lvt, pfet_01v8, pfet_01v8_hvt, pfet_01v8_lvt}

test hdll-2.3 {a cell with a resistor is refused, naming it} -constraints hdll -body {
    docap::netlist::get [kit_hdll] sky130_fd_sc_hdll__conb_1
} -returnCodes error -match glob -result {docap: cell sky130_fd_sc_hdll__conb_1 in */sky130_fd_sc_hdll.spice holds an element docap cannot translate from the CDL: "r*sky130_fd_pr__res_generic_po"}

# The only inverter pair of the two libraries with the same devices is
# clkinvlp_2 (pfet 1.0/0.25 twice, nfet 0.55/0.15 twice in series); every
# other hdll inverter has its pfets at L 0.18 where hd has 0.15. The
# curves of hdll inv_1 and hd inv_1 (same W, pfet L 0.18 against 0.15)
# show that the comparison sees a difference when the devices differ.
test hdll-2.4 {translated clkinvlp_2 has the DC transfer curve of hd's clkinvlp_2} -constraints hdll -body {
    set a [dcvout [kit_hdll] sky130_fd_sc_hdll__clkinvlp_2]
    set b [dcvout [kit_tt] sky130_fd_sc_hd__clkinvlp_2]
    set d [maxdiff $a $b]
    puts "  clkinvlp_2 hdll (CDL) against hd: max |dVout| [format %.3g $d] V over [llength $a] points"
    docap::gaps::judge hdll/dc-transfer/clkinvlp_2 [expr {$d < 1e-3}] "[format %.3g $d] V"
} -result met

test hdll-2.5 {the same comparison tells inv_1 of hdll (pfet L 0.18) from hd's (L 0.15)} -constraints hdll -body {
    set d [maxdiff [dcvout [kit_hdll] sky130_fd_sc_hdll__inv_1] [dcvout [kit_tt] sky130_fd_sc_hd__inv_1]]
    puts "  inv_1 hdll against hd: max |dVout| [format %.3g $d] V"
    expr {$d > 0.01}
} -result 1

test hdll-2.6 {kept, the CDL's sa/sb/sd (-lod 1) move clkinvlp_2's curve off hd's} -constraints hdll -body {
    set k [kit_hdll]
    dict set k cell_spice [docap::cdl::translate [lindex [dict get $k netlist_source] 1] -lod 1 -dir [file join $tmp lod]]
    set d [maxdiff [dcvout $k sky130_fd_sc_hdll__clkinvlp_2] [dcvout [kit_tt] sky130_fd_sc_hd__clkinvlp_2]]
    puts "  clkinvlp_2 hdll (CDL, sa/sb/sd kept) against hd: max |dVout| [format %.3g $d] V"
    expr {$d > 1e-3}
} -result 1

# -- the GDS -------------------------------------------------------------

test hdll-3.0 {nand2_1 from the GDS: ports from its labels (A is a label only), devices as the CDL} -constraints {hdll magic} -setup {
    set k [kit_hdll magic]
    set before [tree [file dirname [dict get $k gds]]]
} -body {
    set n [docap::magic::extract $k sky130_fd_sc_hdll__nand2_1]
    set p [docap::netlist::parse [dict get $k cell_spice] sky130_fd_sc_hdll__nand2_1]
    list [dict get $n ports] [expr {[docap::magic::Sizes $n] eq [docap::magic::Sizes $p]}] \
        [expr {[llength [dict get $n caps]] > 10}] [expr {[tree [file dirname [dict get $k gds]]] eq $before}]
} -result {{A B VGND VNB VPB VPWR Y} 1 1 1}

test hdll-3.1 {a transistor of the CDL changed: the extraction is refused} -constraints {hdll magic} -setup {
    set k [kit_hdll magic]
    set f [open [dict get $k cell_spice]]; set t [read $f]; close $f
    set i [string first ".subckt sky130_fd_sc_hdll__nand2_1 " $t]
    set j [string first "l=0.15" $t $i]
    set bad [file join $tmp bad.spice]
    set f [open $bad w]; puts -nonewline $f [string replace $t $j [expr {$j+5}] l=0.16]; close $f
    dict set k cell_spice $bad
} -body {
    docap::magic::extract $k sky130_fd_sc_hdll__nand2_1
} -returnCodes error -match glob -result {docap: Magic extraction of sky130_fd_sc_hdll__nand2_1 (*) has transistors * the kit's netlist *0.160*}

# -- two cells, both netlists, fresh runs, gated ---------------------------

# nand2_1 (the kit's tables only state-dependent: matched through the worst
# of its `when` groups) and xnor2_1 (non-unate, split in two senses)
set cicells {nand2_1 xnor2_1}
foreach nl {spice magic} {
    set cons [expr {$nl eq "magic" ? {hdll magic} : {hdll}}]
    if {[testConstraint hdll] && ($nl eq "spice" || [testConstraint magic])} {
        kit_hdll $nl
        docap::cells $cicells
        set lib($nl) [docap::write_liberty -view spice -out [file join $tmp lib_$nl]]
    }

    test hdll-4.0.$nl "$nl: OpenSTA reads the hdll Liberty with no warning" -constraints $cons -body {
        docap::sta::check_liberty $lib($nl)
    } -result {}

    set bound [expr {$nl eq "spice" ? 0.25 : 0.10}]
    test hdll-4.1.$nl "$nl: the written library's medians against the hdll kit within [expr {int($bound*100)}] % (cap, delay, transition: gate (a), a miss fails); each cell left out a row of GAPS.md" -constraints $cons -body {
        set kh [kit_hdll $nl]
        docap::gaps::outs $kh [lmap c $cicells {docap::kit::fullname $kh $c}] [docap::qualify::leftout $lib($nl)]
        set r [docap::compare -libs [list $lib($nl)] -hist [file join $tmp hist_$nl] \
            -report [file join $tmp compare_$nl.md] \
            -gate [dict create cap $bound delay $bound slew $bound] -gaps hdll/ci/$nl]
        set s [lindex [dict values [dict get $r libs]] 0]
        puts "  hdll $nl: [join [lmap c {cap delay slew} {format "%s %.1f%%" $c [expr {100*[dict get $s classes $c median]}]}] {, }] over [dict get $s classes delay count] delay values"
        list [dict get $r pass] [expr {[dict get $s classes delay count] > 0}]
    } -result {1 1}
}

cleanupTests
