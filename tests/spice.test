# spice.test -- the spice view on a fixed sample of cells with fresh
# ngspice runs: Liberty written, read by OpenSTA and Yosys, no copied
# value, the gates against the kit's tables, step control, cache.
source [file join [file dirname [file normalize [info script]]] common.tcl]

# The sample covers every arc kind: negative_unate (clkinv_8, nand2_1),
# non_unate split in two (xnor2_1), three_state enable/disable and
# positive_unate (ebufn_2, buf_1). ABC's &nf mapper (Yosys's abc) needs
# an inverter and a buffer in the library, and a NAND2 or AND2: clkinv_8,
# buf_1 and nand2_1 (docap::sta::mapcheck).
set sample {clkinv_8 nand2_1 xnor2_1 ebufn_2 buf_1}
set outdir [makeDirectory liberty]

foreach nl {spice magic} {
    kit_tt $nl
    docap::cells $sample
    set lib($nl) [studylib $outdir]

    test spice-1.$nl "$nl: the spice-view Liberty is written under our own name" -body {
        list [file exists $lib($nl)] [string match docap_sky130_fd_sc_hd__tt_025C_1v80_spice* [file tail $lib($nl)]]
    } -result {1 1}

    test spice-2.$nl "$nl: OpenSTA reads it with no error and no warning" -body {
        docap::sta::check_liberty $lib($nl)
    } -result {}

    test spice-3.$nl "$nl: Yosys maps a 4-bit adder with it alone" -body {
        set m [docap::sta::mapcheck $lib($nl)]
        list [dict get $m mapped] [expr {[dict get $m cells] > 0}] [dict get $m missing]
    } -result {1 1 {}}

    test spice-4.$nl "$nl: no table or capacitance equals the kit's to 4 significant digits" -body {
        set ours [lindex [docap::liberty::parse [docap::liberty::readtext $lib($nl)]] 0]
        set copies {}
        foreach cell [docap::liberty::groups $ours cell] {
            set name [lindex [dict get $cell name] 0]
            set ref [docap::liberty::cellblock [dict get [docap::kit::current] liberty] $name]
            foreach p [docap::liberty::groups $cell pin] {
                set pn [lindex [dict get $p name] 0]
                foreach rp [docap::liberty::groups $ref pin] {
                    if {[lindex [dict get $rp name] 0] ne $pn} continue
                    foreach a {capacitance rise_capacitance fall_capacitance} {
                        set x [docap::liberty::attr $p $a ""]; set y [docap::liberty::attr $rp $a ""]
                        if {$x ne "" && $y ne "" && [format %.4g $x] eq [format %.4g $y]} { lappend copies "$name/$pn/$a" }
                    }
                    foreach t [docap::liberty::groups $p timing] {
                        foreach rt [docap::liberty::groups $rp timing] {
                            foreach tab {cell_rise cell_fall rise_transition fall_transition} {
                                foreach g [docap::liberty::groups $t $tab] {
                                    foreach rg [docap::liberty::groups $rt $tab] {
                                        set a [lmap x [concat {*}[docap::liberty::numbers [docap::liberty::attr $g values]]] {format %.4g $x}]
                                        set b [lmap x [concat {*}[docap::liberty::numbers [docap::liberty::attr $rg values]]] {format %.4g $x}]
                                        if {[llength $a] > 1 && $a eq $b} { lappend copies "$name/$pn/$tab" }
                                    }
                                }
                            }
                        }
                    }
                }
            }
        }
        set copies
    } -result {}

    set bound [expr {$nl eq "spice" ? 0.25 : 0.10}]
    test spice-5.$nl "$nl: median |error| against the kit within [expr {int($bound*100)}] % (capacitance and delay apart)" -body {
        # what write_liberty writes (gate (a) leaves out the cells that miss)
        set w [docap::write_liberty -view spice -out [file join $outdir written_$nl]]
        set r [docap::compare -libs [list $w] -hist [file join $outdir hist_$nl] \
            -report [file join $outdir compare_$nl.md] -gate [dict create cap $bound delay $bound]]
        set s [lindex [dict values [dict get $r libs]] 0]
        puts "  $nl: cap median [format %.1f%% [expr {100*[dict get $s classes cap median]}]], delay median [format %.1f%% [expr {100*[dict get $s classes delay median]}]], slew median [format %.1f%% [expr {100*[dict get $s classes slew median]}]]"
        dict get $r pass
    } -result 1

    # the specification's check on the library write_liberty writes:
    # Yosys maps adder4.v with it alone, or the verdict names what the
    # library lacks and the gate (a) errors that left it out; tied to
    # GAPS.md both ways (yosys/<netlist>/tt_025C_1v80/ci-sample)
    test spice-5.1.$nl "$nl: Yosys maps adder4.v with the library write_liberty writes (a miss names the missing kind and is a row of GAPS.md)" -body {
        set w [file join $outdir written_$nl [file tail $lib($nl)]]
        set m [docap::sta::mapcheck $w]
        puts "  $nl, written library: [dict get $m text]"
        set v [docap::gaps::judge yosys/$nl/tt_025C_1v80/ci-sample [dict get $m mapped] [dict get $m text]]
        # a miss names a kind the library lacks
        expr {[dict get $m mapped] || [llength [dict get $m missing]] > 0}
    } -result 1

    test spice-6.$nl "$nl: a second identical run launches no ngspice" -body {
        set before [docap::ngspice::launches]
        # a new characterisation from scratch in this process: clear the
        # in-memory results, keep the disk cache
        set docap::results [dict create]
        set docap::arcs::cache [dict create]
        docap::write_liberty -view spice -out $outdir
        expr {[docap::ngspice::launches] - $before}
    } -result 0
}

# The closed-form views of the same sample (plain netlists), as the
# specification asks: its study views, written with every characterised
# cell, their errors against the kit reported in the header and not
# gated; each read by OpenSTA with no warning and mapped by Yosys.
kit_tt spice
docap::cells $sample
foreach view {overlap junction sqlaw idsat} {
    test spice-9.$view "$view view: written whole (every cell, its errors in the header, not gated), read by OpenSTA with no warning, maps with Yosys" -body {
        set p [docap::write_liberty -view $view -out $outdir]
        docap::sta::check_liberty $p
        set h [docap::qualify::header $p]
        set f [open $p]; set head [lindex [split [read $f] *] 1]; close $f
        set reported [llength [lmap c $sample {expr {[regexp "sky130_fd_sc_hd__$c: cap \[0-9.\]+ %" $head] ? $c : [continue]}}]]
        set m [docap::sta::mapcheck $p]
        puts "  $view: [llength [dict get $h held]] cells written, $reported with their class medians in the header; [dict get $m text]"
        list [string match *_$view.lib $p] [lsort [dict get $h held]] [dict get $h bound] \
            [regexp {Its errors are reported, not gated} $head] $reported [dict get $m mapped]
    } -result [list 1 [lsort [lmap c $sample {string cat sky130_fd_sc_hd__ $c}]] {} 1 [llength $sample] 1]
}

# dropcell --
#	A Liberty text without one cell group (by brace matching).
proc dropcell {text cell} {
    set i [string first "cell (\"$cell\")" $text]
    if {$i < 0} { return -code error "dropcell: no cell $cell" }
    set j [string first "\{" $text $i]
    set depth 0
    for {set k $j} {$k < [string length $text]} {incr k} {
        switch -- [string index $text $k] {
            "\{" { incr depth }
            "\}" { if {[incr depth -1] == 0} break }
        }
    }
    return [string replace $text $i $k ""]
}
# The mapping check on copies of the plain sample's library with one kind
# taken away: a library that cannot be mapped fails with what it lacks
# named, and ABC's crash named as a crash, never a pass.
set f [open $lib(spice)]; set fulltext [read $f]; close $f
foreach {cell kind} {clkinv_8 inverter buf_1 buffer} {
    test spice-3.no$kind "a copy of the library without its $kind ($cell): the mapping check fails, naming the missing $kind and ABC's crash" -body {
        set c [file join $outdir no_$kind.lib]
        set f [open $c w]; puts -nonewline $f [dropcell $fulltext sky130_fd_sc_hd__$cell]; close $f
        set m [docap::sta::mapcheck $c]
        puts "  without $cell: [dict get $m text]"
        list [dict get $m mapped] [dict get $m missing] [dict get $m abc] [string match "*ABC crashed*no $kind*" [dict get $m text]]
    } -result [list 0 $kind crash 1]
}
test spice-3.garbled {a garbled copy of the library (a cell group cut in half): the mapping check fails, never a pass} -body {
    set c [file join $outdir garbled.lib]
    set i [string first "cell (\"sky130_fd_sc_hd__nand2_1\")" $fulltext]
    set f [open $c w]; puts -nonewline $f [string range $fulltext 0 [expr {$i + 400}]]; close $f
    set m [docap::sta::mapcheck $c]
    list [dict get $m mapped] [string match "Yosys cannot map*" [dict get $m text]]
} -result {0 1}
test spice-3.nofile {the mapping check on a file that is not there is an error} -body {
    docap::sta::mapcheck [file join $outdir nothere.lib]
} -returnCodes error -match glob -result {*nothere.lib*}

test spice-7.0 {step control: the default steps (the ramp's, and the output-based one from the third load of a row on) within 0.5 % of a 0.2 ps step} -body {
    set k [kit_tt]
    set cell sky130_fd_sc_hd__xnor2_1
    set arc [lindex [docap::arcs::arcs $k $cell] 0]
    dict set arc vectors [lrange [dict get $arc vectors] 0 0]
    dict set arc edges [lrange [dict get $arc edges] 0 0]
    set job [dict create cell $cell arc $arc slews {0.01 1.5} loads {0.0005 0.005 0.03 0.12}]
    # the decks of the default run: the third and fourth loads of each
    # row take the output-based step
    lassign [docap::measure::TablePoints $k [list $job] 0] pts
    set text [lindex [docap::measure::Deck $k [docap::netlist::get $k $cell] $pts t] 0]
    set outsteps [regexp -all {let dcp_tmax = \(\$dcp_s_} $text]
    set def [dict get [lindex [docap::measure::arctables $k [list $job]] 0] 0]
    set saved [list $docap::measure::tmaxdiv $docap::measure::tmaxabs $docap::measure::tmaxmin $docap::measure::tmaxout]
    set docap::measure::tmaxdiv 1e9; set docap::measure::tmaxabs 0.2e-12; set docap::measure::tmaxmin 0.2e-12
    set docap::measure::tmaxout 0
    set ref [dict get [lindex [docap::measure::arctables $k [list $job]] 0] 0]
    lassign $saved docap::measure::tmaxdiv docap::measure::tmaxabs docap::measure::tmaxmin docap::measure::tmaxout
    set e 0
    foreach tab {cell_rise cell_fall rise_transition fall_transition} {
        foreach ra [dict get $def $tab] rb [dict get $ref $tab] {
            foreach x $ra y $rb { set e [expr {max($e, abs($x-$y)/$y)}] }
        }
    }
    puts "  worst step error [format %.3f%% [expr {100*$e}]]"
    list $outsteps [expr {$e <= 0.005}]
} -result {8 1}

# The held capacitance (side inputs such that the pin moves no output) is
# checked against an independent value: the closed form of the overlap
# method from the model cards ngspice evaluates (gate plus overlaps; an
# input pin of the hd library has no diffusion), not against the
# transient's own switching - held difference.
test spice-8.0 {pincap mux2i_1 S: held capacitance from the transient charge within 5 % of the model-card closed form} -body {
    kit_tt
    set r [docap::pincap mux2i_1 S -edge rise -method {spice overlap} -print 0]
    set s [dict get $r spice rise held]; set o [dict get $r overlap rise held]
    set e [expr {abs($o - $s) / $s}]
    puts "  mux2i_1 S held: spice [format %.4f [expr {$s*1e3}]] fF, overlap closed form [format %.4f [expr {$o*1e3}]] fF, [format %.2f [expr {100*$e}]] %"
    docap::gaps::judge spice-8.0:held-vs-closed-form [expr {$e <= 0.05}] [format "%.2f %%" [expr {100*$e}]]
} -result met

removeDirectory liberty
cleanupTests
