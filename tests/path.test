# path.test -- a whole timed path (clkinv_8 -> xnor2_1 -> mux2i_1 S ->
# nor3_4 -> ebufn_2, a -> z, 0.05 ns input transition, 5 fF load) timed
# by OpenSTA under the spice-view Liberty and simulated by ngspice as one
# transistor-level netlist; the SPEF OpenSTA reads; the SDF round trip;
# gate (c) on the libraries write_liberty writes (path5w.v, plain;
# path4m.v, Magic); gate (c)'s verdict (docap::qualify::paths) on planted
# results just past and just within its bound, and on a garbled library.
source [file join [file dirname [file normalize [info script]]] common.tcl]

set outdir [makeDirectory path]
kit_tt
docap::cells {clkinv_8 xnor2_1 mux2i_1 nor3_4 ebufn_2}
set lib [studylib $outdir]
set design [docap::path::design [file join $repo tests cases path5s.v] path5s]

test path-1.0 {path5.v cannot be sensitised (c and d feed both the mux data and the nor3 side inputs)} -body {
    set d5 [docap::path::design [file join $repo tests cases path5.v] path5]
    set p [lindex [dict get [docap::path::sta $lib $d5] paths] 0]
    docap::path::sides [kit_tt] $d5 $p
} -returnCodes error -match glob -result {*not sensitisable*}

test path-2.0 {OpenSTA reads the SPEF with no warning and annotates every net} -body {
    set sp [docap::path::spef [kit_tt] $design 2e-15 [file join $outdir w.spef]]
    set r [docap::path::sta $lib $design -spef $sp -after report_parasitic_annotation]
    regexp -all -line {^Found 0 (?:partially )?unannotated drivers\.$} [dict get $r report]
} -result 2

# gate (c) (docap::qualify::paths): every path (rising and falling
# launch, each end edge, latest and earliest) within the bound of the
# chain, and every node's edge the one OpenSTA reported; without wire
# capacitance and with 2 fF on every net. These paths are timed under
# every characterised cell (studylib): nor3_4 and ebufn_2 are left out of
# the written library by gate (a); path-5 times what write_liberty writes.
# judged --
#	Gate (c)'s verdict on a docap::path::check result, with whether every
#	node's edge was the one OpenSTA reported: {n edges verdict worst}.
proc judged {r} {
    set v [docap::qualify::paths $r]
    set edges [expr {[::tcl::mathop::* 1 {*}[lmap p [dict get $r paths] {dict get $p edge_ok}]]}]
    return [list [dict get $v n] $edges [dict get $v verdict] [dict get $v worst]]
}
foreach wc {0 0.002} {
    set res($wc) [docap::path::check -liberty $lib -wirecap $wc -out [file join $outdir w$wc]]
    foreach launch {rise fall} {
        test path-3.$wc.$launch "wire cap $wc pF: $launch at a, gate (c), edges as reported" -body {
            set mine [dict create paths [lmap p [dict get $res($wc) paths] {expr {[dict get $p from] eq $launch ? $p : [continue]}}]]
            lassign [judged $mine] n edges verdict worst
            puts "  wire cap $wc pF, $launch launched: worst |error| [format %.2f%% [expr {100*$worst}]] over $n paths"
            list $n $edges $verdict
        } -result {4 1 met}
    }
}

test path-4.0 {SDF: docap's SDF read back with no warning annotates every cell arc and gives the computed arrivals to its last digit} -body {
    set r [docap::path::sdf $lib $design $outdir -spef [dict get $res(0.002) spef]]
    puts "  SDF: worst |annotated - computed| [dict get $r worst] ns (tolerance [dict get $r tol] ns); OpenSTA's write_sdf: [dict get $r sta_worst] ns"
    lassign [dict get $r cell_arcs] an tot
    list [expr {[dict get $r worst] <= [dict get $r tol]}] [expr {$an == $tot}]
} -result {1 1}

# gate (c) on what write_liberty writes: a path of cells the library of a
# netlist holds after gate (a), timed under that library without and with
# 2 fF of wire capacitance; a path cell left out of the library is a
# failure (the path cannot be timed under it). Returns {n edges verdict}
# for each wire capacitance.
proc writtenpath {netlist cells top label} {
    set k [kit_tt $netlist]
    docap::cells $cells
    set w [docap::write_liberty -view spice -out [file join $::outdir written_$netlist]]
    set missing [docap::qualify::lacks $w [lmap c $cells {docap::kit::fullname $k $c}]]
    if {[llength $missing]} { kit_tt; return "left out of the written library by gate (a): $missing" }
    # the chain is simulated on the netlist of the current kit
    set out {}
    foreach wc {0 0.002} {
        set r [docap::path::check -liberty $w -verilog [file join $::repo tests cases $top.v] -top $top \
            -wirecap $wc -out [file join $::outdir $top$wc]]
        lassign [judged $r] n edges verdict worst
        puts "  $label, wire cap $wc pF: worst |error| [format %.2f%% [expr {100*$worst}]] over $n paths"
        lappend out $n $edges $verdict
    }
    kit_tt
    return $out
}
test path-5.0 {gate (c) on the written library: path5w (clkinv_8, xnor2_1, mux2i_1, nand2_1, buf_1), every path within 10 % of the chain, with and without wire capacitance} -body {
    writtenpath spice {clkinv_8 xnor2_1 mux2i_1 nand2_1 buf_1} path5w "written library"
} -result {8 1 met 8 1 met}

test path-5.1 {gate (c) on the written library, Magic netlist: path4m (nand2_1, buf_1, nand2_1, buf_1), every path within 10 % of the chain, with and without wire capacitance} -body {
    writtenpath magic {nand2_1 buf_1} path4m "written Magic library"
} -result {4 1 met 4 1 met}

# --- the closed-form views ------------------------------------------------
# The specification: OpenSTA times one small path under each analytic
# view, and its errors are reported, not gated. path5s under each
# closed-form view of its five cells (plain netlist, written whole),
# every arrival set beside the same chain simulated by ngspice. What is
# checked: the view holds the five cells, OpenSTA times the eight paths
# (each launch edge, end edge, latest and earliest), each beside a
# positive SPICE delay with a finite error; the error is printed, not
# judged.
foreach view {overlap junction sqlaw idsat} {
    test path-7.$view "$view view: path5s timed by OpenSTA under it, each of its 8 paths beside the chain's run (error reported, not gated)" -body {
        kit_tt
        docap::cells {clkinv_8 xnor2_1 mux2i_1 nor3_4 ebufn_2}
        set v [docap::write_liberty -view $view -out [file join $outdir views]]
        set held [lsort [dict get [docap::qualify::header $v] held]]
        set r [docap::path::check -liberty $v -wirecap 0 -out [file join $outdir view_$view]]
        set ok [llength [lmap q [dict get $r paths] {expr {[dict get $q spice] > 0 && [string is double -strict [dict get $q error]] ? 1 : [continue]}}]]
        puts "  $view view: worst |error| against the chain [format %.2f%% [expr {100*[dict get $r worst]}]] over [llength [dict get $r paths]] paths (reported, not gated)"
        list [expr {$held eq [lsort [lmap c {clkinv_8 xnor2_1 mux2i_1 nor3_4 ebufn_2} {string cat sky130_fd_sc_hd__ $c}]]}] [llength [dict get $r paths]] $ok
    } -result {1 8 8}
}

# --- gate (c)'s verdict on planted results --------------------------------
# Eight paths (each launch edge, end edge, latest and earliest) at 5 %
# error, one of them moved just past the bound or just within it, above
# and below the chain: the verdict misses on that one alone.
proc planted_paths {from to kind e} {
    set l {}
    foreach f {rise fall} {
        foreach t {rise fall} {
            foreach k {max min} {
                set x [expr {$f eq $from && $t eq $to && $k eq $kind ? $e : 0.05}]
                lappend l [dict create from $f to $t kind $k error $x]
            }
        }
    }
    return [dict create paths $l]
}
test path-6.0 {gate (c): the bound is the specification's 10 %} -body {
    expr {$docap::qualify::path == 0.10}
} -result 1
set eps 1e-6
set b $docap::qualify::path
foreach {from to kind} {rise rise max rise fall min fall rise min fall fall max} {
    foreach sign {+1 -1} {
        test path-6.1.$from$to$kind$sign "gate (c): $from->$to $kind at [expr {$sign > 0 ? "+" : "-"}](bound + 1e-6) misses on that path alone, at the bound - 1e-6 it meets" -body {
            set past [docap::qualify::paths [planted_paths $from $to $kind [expr {$sign * ($b + $eps)}]]]
            set within [docap::qualify::paths [planted_paths $from $to $kind [expr {$sign * ($b - $eps)}]]]
            list [dict get $past verdict] [llength [dict get $past missed]] [string match "$from->$to $kind *" [lindex [dict get $past missed] 0]] \
                [dict get $within verdict] [expr {abs([dict get $past worst] - ($b + $eps)) < 1e-12}]
        } -result {missed 1 1 met 1}
    }
}
test path-6.2 {gate (c): the worst |error| is the largest whichever order the paths come in, and a path faster than the chain counts as one slower} -body {
    set a [dict create paths [list [dict create from rise to rise kind max error 0.02] [dict create from rise to rise kind min error -0.08]]]
    set z [dict create paths [lreverse [dict get $a paths]]]
    list [dict get [docap::qualify::paths $a] worst] [dict get [docap::qualify::paths $z] worst]
} -result {0.08 0.08}
test path-6.3 {gate (c) cannot run on a result with no path, a path without an error, or an error that is not a number} -body {
    set r {}
    lappend r [catch {docap::qualify::paths [dict create paths {}]} m] [string match "*cannot run*" $m]
    lappend r [catch {docap::qualify::paths [dict create]} m] [string match "*cannot run*" $m]
    lappend r [catch {docap::qualify::paths [dict create paths [list [dict create from rise to rise kind max]]]} m] [string match "*cannot run*" $m]
    foreach bad {abc NaN {}} {
        lappend r [catch {docap::qualify::paths [dict create paths [list [dict create from rise to rise kind max error $bad]]]} m] [string match "*not a number*" $m]
    }
    set r
} -result {1 1 1 1 1 1 1 1 1 1 1 1}

# a written library garbled: buf_1's timing groups removed, so that
# OpenSTA finds no path through it; docap::path::check must fail, not
# time what is left
proc striptiming {text cell} {
    set i [string first "cell (\"$cell\")" $text]
    if {$i < 0} { return -code error "striptiming: no cell $cell" }
    while {[set j [string first "timing (" $text $i]] >= 0 || [set j [string first "timing(" $text $i]] >= 0} {
        # the group ends at its matching brace
        set k [string first "\{" $text $j]
        set depth 0
        for {set m $k} {$m < [string length $text]} {incr m} {
            set ch [string index $text $m]
            if {$ch eq "\{"} { incr depth } elseif {$ch eq "\}"} { incr depth -1; if {!$depth} break }
        }
        # stop at the next cell group
        set next [string first "cell (" $text [expr {$i + 1}]]
        if {$next >= 0 && $j > $next} break
        set text [string replace $text $j $m]
    }
    return $text
}
test path-6.4 {gate (c) on a garbled library: buf_1 without its timing groups, path4m cannot be timed and path::check fails} -body {
    set k [kit_tt magic]
    docap::cells {nand2_1 buf_1}
    set w [docap::write_liberty -view spice -out [file join $outdir written_magic]]
    set f [open $w]; set t [read $f]; close $f
    set g [file join $outdir garbled.lib]
    set f [open $g w]; puts -nonewline $f [striptiming $t [docap::kit::fullname $k buf_1]]; close $f
    set rc [catch {docap::path::check -liberty $g -verilog [file join $repo tests cases path4m.v] -top path4m \
        -out [file join $outdir garbled]} m]
    kit_tt
    puts "  garbled: [string range $m 0 160]"
    list $rc [regexp {no (max|min) path} $m]
} -result {1 1}

removeDirectory path
cleanupTests
