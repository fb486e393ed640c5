# lod.test --
#
#	The devices' length of diffusion (sa, sb, sd) that docap::lod gives
#	every transistor of a Magic extraction: on made-up layouts with the
#	values stated from their coordinates, on kit cells against the layout's
#	coordinates read from the .mag files and against the kit's CDL,
#	in inv_1's deck against a committed fixture, and its effect on
#	inv_1's rising delay against the kit, with the deliberate test bugs
#	that drop it.

source [file join [file dirname [file normalize [info script]]] common.tcl]
source [file join $::repo tests planted.tcl]

testConstraint magic [expr {[auto_execok magic] ne "" && [auto_execok ngspice] ne ""
    && [file exists /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/mag]}]

# a layout as rects: {layer x1 y1 x2 y2 ...}
proc layout {args} {
    set d [dict create]
    foreach {layer x1 y1 x2 y2} $args { dict lappend d $layer [list $x1 $y1 $x2 $y2] }
    return $d
}
# sa sb sd of a device dict, rounded to 1e-6 units
proc ssd {d} {
    lmap k {sa sb sd} { format %.6g [dict get $d $k] }
}

# --- made-up layouts, values stated from their coordinates ---------

test lod-1.0 {one gate on a rectangle of diffusion: sa and sb are the diffusion past each side, sd 0 (no neighbour), channel along x} -body {
    # ndiff 0..100 x 0..50; the gate 40..50 (L 10, W 50)
    set r [layout ndiff 0 0 40 50 scnmos 40 0 50 50 ndiff 50 0 100 50]
    set d [docap::lod::device $r 40 0 10 50]
    list [ssd $d] [dict get $d axis] [dict get $d shared]
} -result {{40 50 0} x {0 0}}

test lod-1.1 {the same device turned by 90 degrees: channel along y, the same values} -body {
    set r [layout ndiff 0 0 50 40 scnmos 0 40 50 50 ndiff 0 50 50 100]
    set d [docap::lod::device $r 0 40 10 50]
    list [ssd $d] [dict get $d axis]
} -result {{40 50 0} y}

test lod-1.2 {two fingers on one diffusion: each finger's sa runs across the other gate to the diffusion's end; sd is the gap between the gates} -body {
    # diffusion 0..130; gates 30..40 and 60..70 (L 10): gap 20
    set r [layout pdiff 0 0 30 20 scpmoshvt 30 0 40 20 pdiff 40 0 60 20 scpmoshvt 60 0 70 20 pdiff 70 0 130 20]
    set a [docap::lod::device $r 30 0 10 20]
    set b [docap::lod::device $r 60 0 10 20]
    list [ssd $a] [dict get $a shared] [ssd $b] [dict get $b shared]
} -result {{30 90 20} {0 1} {60 60 20} {1 0}}

test lod-1.3 {an irregular diffusion (wider on one side over half the width): sa is BSIM4's effective value, 1/(sa+L/2) = sum of (w_i/W)/(sa_i+L/2)} -body {
    # gate 100..110 (L 10), y 0..40 (W 40); left: diffusion to x=60 for
    # y 0..20 and to x=20 for y 20..40 (sa_i 40 and 80); right: 50
    set r [layout ndiff 60 0 100 20 ndiff 20 20 100 40 scnmos 100 0 110 40 ndiff 110 0 160 40]
    set d [docap::lod::device $r 100 0 10 40]
    # 1/(sa+5) = 0.5/45 + 0.5/85 -> sa = 1/(0.5/45+0.5/85) - 5
    set want [expr {1.0 / (0.5/45.0 + 0.5/85.0) - 5.0}]
    list [expr {abs([dict get $d sa] - $want) < 1e-9}] [format %.6g [dict get $d sb]] [dict get $d strips] [format %.4f $want]
} -result {1 50 2 53.8462}

test lod-1.4 {sd is the nearest neighbouring gate on each side, the nearer one chosen whatever the order of the rects} -body {
    # gate under test 100..110; on the left gates at 60..70 (gap 30) and
    # 20..30 (gap 70), on the right 150..160 (gap 40) and 180..190
    set parts {ndiff 0 0 200 10 scnmos 20 0 30 10 scnmos 60 0 70 10 scnmos 100 0 110 10 scnmos 150 0 160 10 scnmos 180 0 190 10}
    set r1 [layout {*}$parts]
    # the same layout with the transistors listed in reverse
    set rev [concat [lrange $parts 0 4] [lreverse [lmap {a b c d e} [lrange $parts 5 end] {list $a $b $c $d $e}]]]
    set r2 [layout {*}[concat {*}$rev]]
    # the diffusion layer is 0..200 but the gate rects lie over it: the
    # active span is the union, 0..200
    list [ssd [docap::lod::device $r1 100 0 10 10]] [ssd [docap::lod::device $r2 100 0 10 10]]
} -result {{100 90 35} {100 90 35}}

test lod-1.5 {a butted substrate tap is part of the diffusion} -body {
    set r [layout ndiff 0 0 40 50 scnmos 40 0 50 50 ndiff 50 0 90 50 psubdiff 90 0 120 50]
    ssd [docap::lod::device $r 40 0 10 50]
} -result {40 70 0}

test lod-2.0 {a point on no transistor is an error naming it} -body {
    docap::lod::device [layout ndiff 0 0 100 50] 10 10 10 50
} -returnCodes error -result {docap::lod: no transistor layer at (10, 10)}

test lod-2.1 {a gate whose size differs from the .ext's l and w is an error} -body {
    docap::lod::device [layout ndiff 0 0 40 50 scnmos 40 0 50 50 ndiff 50 0 100 50] 40 0 10 60
} -returnCodes error -result {docap::lod: the scnmos transistor at (40, 0) is 10 by 50, the .ext file states l=10 w=60}

test lod-2.2 {a bent gate (not a rectangle) is an error} -body {
    docap::lod::device [layout ndiff 0 0 40 50 scnmos 40 0 50 50 scnmos 40 50 80 60 ndiff 50 0 100 50] 40 0 10 50
} -returnCodes error -match glob -result {docap::lod: the scnmos transistor at (40, 0) is not a rectangle*}

test lod-2.3 {a gate with diffusion on one side only is an error} -body {
    docap::lod::device [layout ndiff 0 0 40 50 scnmos 40 0 50 50] 40 0 10 50
} -returnCodes error -result {docap::lod: the scnmos transistor at (40, 0) has no diffusion on one side of its gate}

test lod-2.4 {a layout with no rect, and a rect before any layer, are errors} -body {
    list [catch {docap::lod::rects "magic\ntech sky130A\n<< end >>"} a] $a \
        [catch {docap::lod::rects "rect 0 0 1 1\n<< ndiff >>"} b] $b
} -result {1 {docap::lod: no rect in the layout} 1 {docap::lod: a rect line before any layer: "rect 0 0 1 1"}}

# patch: an .ext file and a .mag file written here
proc extcase {dir mag ext} {
    file mkdir $dir
    set f [open [file join $dir c.mag] w]; puts $f $mag; close $f
    set f [open [file join $dir c.ext] w]; puts $f $ext; close $f
}
set ::tmp [expr {[info exists ::env(TMPDIR)] && $::env(TMPDIR) ne "" ? $::env(TMPDIR) : "/tmp"}]
set ::lmag "magic\n<< ndiff >>\nrect 0 0 52 130\nrect 82 0 134 130\n<< scnmos >>\nrect 52 0 82 130\n<< metal5 >>\nrect 0 0 200 200\n<< end >>"

test lod-3.0 {patch writes sa sb sd in microns after the device position; a resistor over the transistor is left as it is} -setup {
    set d [file join $::tmp docap-lod-[pid]]
    extcase $d $::lmag "scale 1000 1 500000\ndevice devres sky130_fd_pr__res_generic_m5 60 60 61 61 1 604 \"X\" 604 0,0\ndevice msubckt sky130_fd_pr__nfet_01v8 52 0 53 1 l=30 w=130 \"VNB\" \"A\" 60 0 \"Y\" 130 6760,364 \"VGND\" 130 6760,364"
} -body {
    set n [docap::lod::patch [file join $d c.ext] [file join $d c.mag] 0.005]
    set f [open [file join $d c.ext]]; set t [read $f]; close $f
    list $n [lrange [split $t \n] 1 2]
} -cleanup {
    file delete -force $d
} -result {1 {{device devres sky130_fd_pr__res_generic_m5 60 60 61 61 1 604 "X" 604 0,0} {device msubckt sky130_fd_pr__nfet_01v8 52 0 53 1 sa=0.26 sb=0.26 sd=0 l=30 w=130 "VNB" "A" 60 0 "Y" 130 6760,364 "VGND" 130 6760,364}}}

test lod-3.1 {patch: a MOS device line on no transistor layer, one that carries sa already, and one without l= and w= are errors naming the device} -setup {
    set d [file join $::tmp docap-lod-[pid]]
} -body {
    set out {}
    foreach line {
        {device msubckt sky130_fd_pr__nfet_01v8 10 10 11 11 l=30 w=130 "VNB" "A" 60 0}
        {device msubckt sky130_fd_pr__nfet_01v8 52 0 53 1 sa=1 l=30 w=130 "VNB" "A" 60 0}
        {device msubckt sky130_fd_pr__nfet_01v8 52 0 53 1 "VNB" "A" 60 0}
    } {
        extcase $d $::lmag $line
        catch {docap::lod::patch [file join $d c.ext] [file join $d c.mag] 0.005} e
        lappend out [string map [list $d D] $e]
    }
    set out
} -cleanup {
    file delete -force $d
} -result {{docap::lod: device sky130_fd_pr__nfet_01v8 at (10, 10) in D/c.ext lies on no transistor layer} {docap::lod: device sky130_fd_pr__nfet_01v8 at (52, 0) in D/c.ext carries sa/sb/sd already} {docap::lod: device sky130_fd_pr__nfet_01v8 at (52, 0) in D/c.ext has no l= and w=}}

# --- kit cells against the layout and the CDL -------------------------

# the extracted transistors of a cell: sorted {model W sa sb sd} in
# microns (sa <= sb: the model's terms are symmetric in the two)
proc fingers {k cell} {
    set nl [docap::netlist::get $k [docap::kit::fullname $k $cell]]
    set out {}
    foreach d [dict get $nl devices] {
        set a [expr {min([dict get $d sa], [dict get $d sb])}]
        set b [expr {max([dict get $d sa], [dict get $d sb])}]
        lappend out [list [string map {sky130_fd_pr__ ""} [dict get $d model]] \
            [format %.3f [expr {[dict get $d w]*1e6}]] [format %.3f [expr {$a*1e6}]] \
            [format %.3f [expr {$b*1e6}]] [format %.3f [expr {[dict get $d sd]*1e6}]]]
    }
    return [lsort $out]
}

test lod-4.0 {inv_1, inv_4 and nand2_1 on the Magic netlist: every finger's sa, sb, sd as read from the .mag rects (5 nm a unit)} -constraints magic -body {
    set k [kit_tt magic]
    # inv_1: ndiff and pdiff x 68..202, the gate 120..150: 52 and 52
    # units (0.26 um) each side, no neighbour
    # inv_4: diffusion x 37..423, gates at 89, 173, 257, 341 (30 wide,
    # 54 apart): fingers 0.26|1.52, 0.68|1.10 (twice each), sd 0.27
    # nand2_1: diffusion x 31..249, gates 83..113 and 167..197: 0.26|0.68
    # each, sd 0.27 (54 units)
    list [fingers $k inv_1] [lsort -unique [fingers $k inv_4]] [lsort -unique [fingers $k nand2_1]]
} -result {{{nfet_01v8 0.650 0.260 0.260 0.000} {pfet_01v8_hvt 1.000 0.260 0.260 0.000}} {{nfet_01v8 0.650 0.260 1.520 0.270} {nfet_01v8 0.650 0.680 1.100 0.270} {pfet_01v8_hvt 1.000 0.260 1.520 0.270} {pfet_01v8_hvt 1.000 0.680 1.100 0.270}} {{nfet_01v8 0.650 0.260 0.680 0.270} {pfet_01v8_hvt 1.000 0.260 0.680 0.270}}}

test lod-4.1 {inv_16 and nor3_4: on their one straight diffusion per type, every finger's sa + L + sb is the diffusion's length read from the .mag (inv_16 x 40..1434: 6.97 um; nor3_4 x 27..1089: 5.31 um), for all 32 and 24 transistors} -constraints magic -body {
    set k [kit_tt magic]
    set out {}
    foreach {cell len} {inv_16 6.97 nor3_4 5.31} {
        set nl [docap::netlist::get $k [docap::kit::fullname $k $cell]]
        set bad {}
        foreach d [dict get $nl devices] {
            set tot [expr {([dict get $d sa] + [dict get $d l] + [dict get $d sb]) * 1e6}]
            if {abs($tot - $len) > 1e-6} { lappend bad [dict get $d name] [format %.4f $tot] }
        }
        lappend out $cell $bad [llength [dict get $nl devices]]
    }
    set out
} -result {inv_16 {} 32 nor3_4 {} 24}

# the kit's CDL device values of a cell: {model sa sb sd} distinct
proc cdlvalues {cell} {
    set f [open /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/cdl/sky130_fd_sc_hd.cdl]
    set t [read $f]; close $f
    regsub -all {\n\+} $t { } t
    set out {}; set in 0
    foreach l [split $t \n] {
        if {[regexp -nocase "^\\.subckt sky130_fd_sc_hd__$cell\\s" $l]} { set in 1; continue }
        if {$in && [regexp -nocase {^\.ends} $l]} break
        if {$in && [regexp {^M\S+ \S+ \S+ \S+ \S+ (\S+) .*sa=(\S+)\s+sb=(\S+)\s+sd=(\S+)} $l -> m a b s]} { lappend out [list $m $a $b $s] }
    }
    return [lsort -unique $out]
}

test lod-4.2 {where the kit's CDL states the value, the layout agrees: the CDL gives every device of these cells sa = sb = 0.265 um and sd = 0.28 um; every side of a finger where the diffusion ends (no gate beside it) measures 0.265 um within 0.025 um in the layout. The CDL's one sd is not the layout's gap to the neighbouring gate in the cells whose gates are not on one pitch: the number of transistors whose gap differs from 0.28 um by more than 0.025 um is the last figure of each cell (a2bb2o_1: gaps of 0.21 to 0.47 um; fa_1: 0.31 to 0.35 um)} -constraints magic -body {
    set k [kit_tt magic]
    set out {}
    foreach cell {inv_1 inv_4 inv_16 nand2_1 nor3_4 clkinv_8 a2bb2o_1 fa_1} {
        set cdl [cdlvalues $cell]
        set vals [lsort -unique [lmap x $cdl {lrange $x 1 3}]]
        if {$vals ne {{0.265 0.265 0.28}}} { lappend out $cell "CDL $vals"; continue }
        set bad {}; set ends 0; set inner 0; set sdoff 0
        set nl [docap::netlist::get $k [docap::kit::fullname $k $cell]]
        set f [open [file join [file dirname [dict get $nl file]] [docap::kit::fullname $k $cell].mag]]
        set r [docap::lod::rects [read $f]]; close $f
        set f [open [file join [file dirname [dict get $nl file]] [docap::kit::fullname $k $cell].ext]]
        foreach l [split [read $f] \n] {
            if {![regexp {^device msubckt \S+ (\d+) (\d+) \d+ \d+ sa=\S+ sb=\S+ sd=\S+ l=(\d+) w=(\d+)} $l -> x y ll ww]} continue
            set d [docap::lod::device $r $x $y $ll $ww]
            foreach s {sa sb} sh [dict get $d shared] {
                if {$sh} { incr inner; continue }
                incr ends
                set v [expr {[dict get $d $s] * 0.005}]
                if {abs($v - 0.265) > 0.025} { lappend bad "$s [format %.3f $v] at $x,$y" }
            }
            if {[dict get $d sd] > 0 && abs([dict get $d sd] * 0.005 - 0.28) > 0.025} { incr sdoff }
        }
        close $f
        lappend out $cell $bad [expr {$ends > 0}] $sdoff
    }
    set out
} -result {inv_1 {} 1 0 inv_4 {} 1 0 inv_16 {} 1 0 nand2_1 {} 1 0 nor3_4 {} 1 0 clkinv_8 {} 1 0 a2bb2o_1 {} 1 7 fa_1 {} 1 10}

test lod-4.3 {the hdll cells read from the GDS (no mag/ views): nand2_1's transistors per finger as read from the layout Magic holds (ndiff x 31..269, nfet gates 93..123 and 177..207: 0.31|0.73, gap 0.27; pdiff 31..269, pfet gates 85..121 and 179..215 (0.18 um long): 0.27|0.74, gap 0.29), and inv_4's eight transistors} -constraints magic -body {
    set k [docap::kit -lib sky130_fd_sc_hdll -corner tt -netlist magic]
    list [lsort -unique [fingers $k nand2_1]] [llength [fingers $k inv_4]]
} -result {{{nfet_01v8 0.650 0.310 0.730 0.270} {pfet_01v8_hvt 1.000 0.270 0.740 0.290}} 8}

test lod-4.5 {the extraction's check of the length of diffusion at its limits (0.1 um and 100 um), on one of inv_1's two transistors, the other untouched: just inside passes, just outside fails, on sa and on sb} -constraints magic -body {
    set k [kit_tt magic]
    set c [docap::kit::fullname $k inv_1]
    set nl [docap::netlist::get $k $c]
    set out {}
    foreach key {sa sb} {
        foreach v {0.0999e-6 0.1001e-6 99.99e-6 100.01e-6} {
            set devs [dict get $nl devices]
            lset devs 1 [dict replace [lindex $devs 1] $key $v]
            set ok [expr {![catch {docap::magic::Check $k $c [dict replace $nl devices $devs]} e]}]
            lappend out $key $v $ok
        }
    }
    set out
} -result {sa 0.0999e-6 0 sa 0.1001e-6 1 sa 99.99e-6 1 sa 100.01e-6 0 sb 0.0999e-6 0 sb 0.1001e-6 1 sb 99.99e-6 1 sb 100.01e-6 0}

# --- inv_1's deck, against the fixture and the kit --------------------

test lod-5.0 {inv_1's deck includes the Magic netlist whose transistors carry the layout's sa/sb/sd, by value against the committed fixture tests/cases/lod_inv_1.spice (the extracted device lines)} -constraints magic -body {
    set k [kit_tt magic]
    set c [docap::kit::fullname $k inv_1]
    set nl [docap::netlist::get $k $c]
    set deck [docap::deck::fill head [docap::deck::head $k $nl "lod fixture"]]
    regexp -line {^\.include "([^"]+)"} $deck -> inc
    set words {}
    foreach p [list $inc [file join $::repo tests cases lod_inv_1.spice]] {
        set f [open $p]; set t [read $f]; close $f
        lappend words [lsort [lmap l [regexp -all -inline -line {^X\d+ .*$} $t] {lrange [split $l] 1 end}]]
    }
    list [expr {[lindex $words 0] eq [lindex $words 1]}] [llength [lindex $words 1]] [llength [lsearch -all [concat {*}[lindex $words 0]] sa=0.26]]
} -result {1 2 2}

# inv_1's cell_rise against the kit's tt table: the signed median error
# at 9 of the kit's grid points (docap::kit::sample), every
# value written (docap::liberty::write, no gate), compared by
# docap::compare::collect. Run by the product and by the patched copies.
set ::inv1rise {
    set k [docap::kit -corner tt -netlist magic]
    set c [docap::kit::fullname $k inv_1]
    set data [lindex [docap::Characterised $k [list $c] sample] 0]
    set dir [file join [expr {[info exists ::env(TMPDIR)] && $::env(TMPDIR) ne "" ? $::env(TMPDIR) : "/tmp"}] docap-lod-rise-[pid]]
    file mkdir $dir
    set p [file join $dir inv1.lib]
    docap::liberty::write $k spice $data $p {}
    set e {}
    foreach x [dict get [docap::compare::collect [dict get $k liberty] $p] entries] {
        if {[lindex $x 0] eq "cell_rise"} { lappend e [lindex $x 4] }
    }
    file delete -force $dir
    list [docap::compare::Median [lsort -real $e]] [llength $e]
}

test lod-5.1 {inv_1's cell_rise on the Magic netlist at tt: median error against the kit within the specification's 10 % (gate (a)'s bound on a Magic netlist)} -constraints magic -body {
    lassign [eval $::inv1rise] m n
    puts "  inv_1 cell_rise median [format %+.2f [expr {100*$m}]] % over $n points"
    list [expr {abs($m) <= [docap::qualify::bound magic]}] $n
} -result {1 9}

test lod-5.2 {deliberate test bug lod_dropped.patch (docap::lod::patch writes no sa/sb/sd): the extraction is refused, naming the transistor without a length of diffusion} -constraints magic -body {
    catch {planted_run lod_dropped.patch {
        set k [docap::kit -corner tt -netlist magic]
        docap::netlist::get $k [docap::kit::fullname $k inv_1]
    }} e
    regexp {transistor X\d has sa = 0.0 m, not a length of diffusion from the layout} $e
} -result 1

test lod-5.3 {deliberate test bug lod_dropped_unchecked.patch (no sa/sb/sd written, and the extraction's check of them removed): inv_1's cell_rise moves past the specification's 10 % against the kit, so lod-5.1's check fails on it} -constraints magic -body {
    lassign [planted_run lod_dropped_unchecked.patch $::inv1rise] m n
    puts "  planted: inv_1 cell_rise median [format %+.2f [expr {100*$m}]] % over $n points"
    list [expr {abs($m) <= [docap::qualify::bound magic]}] [expr {$m > 0}] $n
} -result {0 1 9}

test lod-6.0 {gate (a) writes a x1 inverter, nand2_1 and nor2_1 at tt on the Magic netlist (docap::write_liberty, the kit's grid every other point): none of the five small cells is left out} -constraints magic -setup {
    set d [file join $::tmp docap-lod-write-[pid]]
} -body {
    docap::kit -corner tt -netlist magic
    docap::cells {inv_1 inv_2 clkinv_1 nand2_1 nor2_1}
    set p [docap::write_liberty -view spice -grid sample -out $d]
    set h [docap::qualify::header $p]
    list [lsort [lmap c [dict get $h held] {regsub {^.*__} $c {}}]] [dict keys [docap::qualify::leftout $p]]
} -cleanup {
    file delete -force $d
} -result {{clkinv_1 inv_1 inv_2 nand2_1 nor2_1} {}}

planted_cleanup
cleanupTests
