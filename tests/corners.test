# corners.test -- PVT corners: every shipped corner's kit (section,
# temperature, supply, header), corners without a shipped Liberty, and a
# slow and a fast corner characterised together through one pool with
# fresh ngspice runs on a small sample (both netlists): one Liberty per
# corner under its own name and conditions, read by OpenSTA and Yosys,
# gated against the corner's own shipped tables as tt is (median 25 %
# plain / 10 % Magic, tied to GAPS.md), no result of one corner replayed
# for the other, OpenSTA timing a chain at both corners in one run, and
# one fixed point of each model set (docap::kit -models).
source [file join [file dirname [file normalize [info script]]] common.tcl]

# nand2_1 (negative unate) and buf_1 (positive unate), with inv_1 the
# three cell classes Yosys's ABC needs to map ("Library with only 2 cell
# classes cannot be used" without inv_1), ebufn_2 (three-state enable
# and disable)
set sample {nand2_1 buf_1 inv_1 ebufn_2}
set slow ss_n40C_1v60
set fast ff_n40C_1v95
set outdir [makeDirectory corners]

test corners-1.0 {every shipped corner: its own section, temperature, supply, Liberty and header} -body {
    set k [kit_tt]
    set names [docap::kit::shipped [dict get $k libdir] [dict get $k lib]]
    set bad {}
    foreach c $names {
        set k [docap::kit -netlist spice -corner $c]
        lassign [docap::kit::CornerConditions $c] t v
        set h [docap::liberty::header [dict get $k liberty]]
        set oc [lindex [docap::liberty::groups $h operating_conditions] 0]
        if {[dict get $k model_section] ne [string range $c 0 1]
            || [dict get $k temp] != $t || [dict get $k vdd] != $v
            || [file tail [dict get $k liberty]] ne "sky130_fd_sc_hd__$c.lib"
            || [dict get $k opcond] ne $c || [dict get $k header_corner] ne $c
            || [lindex [dict get $oc name] 0] ne $c
            || [docap::liberty::attr $oc temperature] != $t || [docap::liberty::attr $oc voltage] != $v} {
            lappend bad $c
        }
    }
    list [llength $names] $bad
} -result {16 {}}

test corners-1.1 {corners without a shipped Liberty: conditions from the name, header from the nearest shipped corner} -body {
    set out {}
    foreach spec {{-corner tt_n40C_1v80} {-corner tt_125C_1v80} {-corner tt -temp -40 -vdd 1.8} {-corner ss -temp 25 -vdd 1.5}} {
        set k [docap::kit {*}$spec]
        lappend out [list [dict get $k opcond] [dict get $k model_section] [dict get $k liberty_corner] [dict get $k header_corner]]
    }
    set out
} -result {{tt_n40C_1v80 tt {} tt_025C_1v80} {tt_125C_1v80 tt {} tt_100C_1v80} {tt_n40C_1v80 tt {} tt_025C_1v80} {ss_025C_1v50 ss {} ss_n40C_1v44}}

test corners-1.2 {-temp or -vdd contradicting a full corner name is an error naming both} -body {
    docap::kit -netlist spice -corner ff_n40C_1v95 -temp 25
} -returnCodes error -match glob -result {*-temp 25 contradicts corner "ff_n40C_1v95"*}

test corners-1.3 {a corner with no shipped table is compared with nothing} -body {
    docap::kit -netlist spice -corner tt_125C_1v80
    docap::compare -libs [list [file join $outdir none.lib]]
} -returnCodes error -match glob -result {*tt_125C_1v80 has no shipped Liberty*}

test corners-1.4 {the written header says the corner and where its header comes from} -body {
    set k [docap::kit -netlist spice -corner tt_125C_1v80]
    set p [docap::liberty::write $k spice [dict create] [file join $outdir hdr.lib]]
    set f [open $p]; set t [read $f]; close $f
    set h [lindex [docap::liberty::parse $t] 0]
    set oc [lindex [docap::liberty::groups $h operating_conditions] 0]
    list [file tail [docap::liberty::libname $k spice]] [docap::liberty::attr $h nom_temperature] \
        [docap::liberty::attr $h nom_voltage] [docap::liberty::attr $h default_operating_conditions] \
        [docap::liberty::attr $oc temperature] \
        [regexp {nearest shipped corner tt_100C_1v80 \(sky130_fd_sc_hd__tt_100C_1v80\.lib\)} $t]
} -result {docap_sky130_fd_sc_hd__tt_125C_1v80_spice 125 1.8 tt_125C_1v80 125 1}

test corners-1.5 {docap::corners::resolve: all is the sixteen shipped corners and tt at -40 C and 125 C} -body {
    set r [docap::corners::resolve [kit_tt] all]
    list [llength $r] [lrange $r end-1 end] [docap::corners::resolve [kit_tt] {ss_n40C_1v60 ss_n40C_1v60 tt}]
} -result {18 {tt_n40C_1v80 tt_125C_1v80} {ss_n40C_1v60 tt}}

foreach nl {spice magic} {
    kit_tt $nl
    docap::cells $sample
    set before [docap::ngspice::launches]
    set libs($nl) [docap::write_liberty -corners [list $slow $fast] -out [file join $outdir $nl]]
    set launched($nl) [expr {[docap::ngspice::launches] - $before}]
    set ledger($nl) [docap::corners::ledger]
    # every characterised cell of each corner (gate (a)'s candidates),
    # for the tests that compare the two corners arc by arc
    set study($nl) [dict create]
    foreach c [list $slow $fast] {
        set kc [docap::kit -corner $c -netlist $nl]
        set full [lmap x $sample {docap::kit::fullname $kc $x}]
        dict set study($nl) $c [docap::liberty::write $kc spice [dict get $::docap::results [docap::ResultKey $kc $full kit]] \
            [file join $outdir study_$nl [docap::liberty::libname $kc spice].lib]]
    }

    test corners-2.$nl "$nl: one Liberty per corner, named for it, with its operating conditions" -body {
        set out {}
        dict for {c p} $libs($nl) {
            lassign [docap::kit::CornerConditions $c] t v
            set h [docap::liberty::header $p]
            set oc [lindex [docap::liberty::groups $h operating_conditions] 0]
            lappend out [expr {[file tail $p] eq "docap_sky130_fd_sc_hd__${c}_spice[expr {$nl eq "magic" ? "_magic" : ""}].lib"
                && [docap::liberty::attr $h nom_temperature] == $t && [docap::liberty::attr $h nom_voltage] == $v
                && [lindex [dict get $oc name] 0] eq $c && [docap::liberty::attr $oc voltage] == $v}]
        }
        list [dict keys $libs($nl)] $out
    } -result [list [list $slow $fast] {1 1}]

    test corners-3.$nl "$nl: no result of one corner is replayed for the other (each reads its own runs, at its own T, V and section)" -body {
        set logs [dict create]
        set wrong {}
        dict for {c l} $ledger($nl) {
            set k [docap::kit -corner $c -netlist $nl]
            foreach e $l {
                set log [lindex $e 1]
                dict set logs $log [concat [expr {[dict exists $logs $log] ? [dict get $logs $log] : {}}] $c]
                set f [open [file join [file dirname $log] deck.sp]]; set d [read $f]; close $f
                if {![regexp -line "^\\.temp [dict get $k temp]\$" $d]
                    || ![regexp -line "^\\.lib \"\[^\"\]+\" [dict get $k model_section]\$" $d]
                    || ![regexp -line "^VVPWR VPWR 0 [dict get $k vdd]\$" $d]} {
                    lappend wrong "$c: [file dirname $log]"
                }
            }
        }
        set shared [dict keys [dict filter $logs script {l cs} {expr {[llength [lsort -unique $cs]] > 1}}]]
        list [dict size $ledger($nl)] [expr {[dict size $logs] > 0}] [llength $shared] [lrange $wrong 0 2]
    } -result {2 1 0 {}}

    test corners-4.$nl "$nl: OpenSTA reads each corner's written Liberty silently; Yosys maps with every characterised cell of each corner" -body {
        set out {}
        dict for {c p} $libs($nl) {
            docap::sta::check_liberty $p
            lappend out [expr {[docap::sta::yosys_map [dict get $study($nl) $c]] > 0}]
        }
        set out
    } -result {1 1}

    set bound [expr {$nl eq "spice" ? 0.25 : 0.10}]
    foreach c [list $slow $fast] {
        test corners-5.$nl.$c "$nl, $c: the written library's median |error| against $c's own shipped tables within [expr {int($bound*100)}] % (capacitance, delay, transition: gate (a), a miss fails); each cell left out is a row of GAPS.md" -body {
            set k [docap::kit -corner $c -netlist $nl]
            docap::gaps::outs $k [lmap x $sample {docap::kit::fullname $k $x}] [docap::qualify::leftout [dict get $libs($nl) $c]]
            set r [docap::compare::run [dict get $k liberty] [list [dict get $libs($nl) $c]] [file join $outdir hist] \
                -gate [dict create cap $bound delay $bound slew $bound] -gaps median/corner-sample/$c/$nl]
            set s [lindex [dict values [dict get $r libs]] 0]
            puts "  $nl $c: cap median [format %.1f%% [expr {100*[dict get $s classes cap median]}]], delay median [format %.1f%% [expr {100*[dict get $s classes delay median]}]], slew median [format %.1f%% [expr {100*[dict get $s classes slew median]}]]"
            dict get $r failures
        } -result {}
    }

    # three_state_disable counts too: the time the driver takes to let
    # go moves with the corner (until the release measurement it was a
    # 10 % move under a 100 kOhm pull, set by the pull and the load: median
    # ratio 0.98 plain, 0.99 Magic)
    test corners-6.$nl "$nl: the slow corner is slower than the fast one by 20 % or more on every arc kind, the disable arcs included, pin capacitance within 20 %" -body {
        set d [docap::corners::derate [dict get $study($nl) $slow] [dict get $study($nl) $fast]]
        set out {}
        dict for {kd v} $d {
            puts "  $nl $kd: median ratio $slow/$fast [format %.3f [dict get $v median]]"
            if {$kd eq "pin cap"} {
                lappend out [expr {abs([dict get $v median] - 1) < 0.2}]
            } else {
                lappend out [expr {[dict get $v median] > 1.2}]
            }
        }
        list [lsort [dict keys $d]] [lsort -unique $out]
    } -result {{{combinational delay} {combinational slew} {pin cap} {three_state_disable delay} {three_state_enable delay} {three_state_enable slew}} 1}

    test corners-7.$nl "$nl: OpenSTA times a chain at both corners in one run (define_corners), each with its own library" -body {
        set r [docap::corners::sta $study($nl) -verilog [file join $repo tests cases chain3c.v] -top chain3c]
        set s [dict get $r $slow max]; set f [dict get $r $fast max]
        puts "  $nl chain3c: $slow [format %.4f $s] ns, $fast [format %.4f $f] ns"
        list [regexp -all -line {^Corner: } [dict get $r ""]] [expr {$s > 1.5 * $f}] [expr {$f > 0}]
    } -result {4 1 1}
}

test corners-8.0 {a second run of both corners launches no ngspice (each corner's runs from the cache)} -body {
    kit_tt spice
    docap::cells $sample
    set docap::results [dict create]
    set docap::arcs::cache [dict create]
    set before [docap::ngspice::launches]
    docap::write_liberty -corners [list $slow $fast] -out [file join $outdir again]
    expr {[docap::ngspice::launches] - $before}
} -result 0

test corners-9.0 {a corner that fails ends alone: the others finish, the failure is named, the pool is restored} -body {
    set ka [docap::kit -corner $slow -netlist spice]
    # a section the model library does not have: this corner's decks fail
    set kb [dict replace $ka model_section xx opcond xx_n40C_1v60]
    set r [docap::corners::characterise [dict create $slow $ka bad $kb] [list sky130_fd_sc_hd__inv_1]]
    list [dict keys $r] [dict keys [docap::corners::failures]] \
        [expr {[dict exists $r $slow sky130_fd_sc_hd__inv_1 outputs Y]}] \
        [info commands ::docap::ngspice::CornersPool] [llength [info commands ::docap::ngspice::run]]
} -result [list $slow bad 1 {} 1]

test corners-10.0 {ss_n40C_1v28, the slowest corner: ebufn_2's enable measured at the largest slew, its rising output through 80 % (with the 100 kohm pull kept through the edge it sat below 80 %: a -1e30 placeholder and the corner refused)} -body {
    docap::kit -corner ss_n40C_1v28 -netlist spice
    set d [dict get [docap::delay ebufn_2 TE_B Z -slew 1.5 -print 0] spice {three_state_enable negative_unate}]
    puts "  ebufn_2 TE_B->Z enable at ss_n40C_1v28, slew 1.5 ns: $d"
    set bad {}
    foreach t {cell_rise rise_transition cell_fall fall_transition} {
        set v [dict get $d $t]
        if {!($v > 0 && $v < 10)} { lappend bad "$t $v" }
    }
    set bad
} -result {}

# One point of each model set at ss_n40C_1v60: nand2_1 A->Y on the plain
# netlist at the kit's slew and load of index 3 (0.223607 ns, 0.0117027 pF),
# measured by `docap::kit -corner ss_n40C_1v60 -models M` and
# `docap::delay nand2_1 A Y -slew 0.223607 -load 0.0117027` (values in ns).
# The two sets differ there by 7 % (cell_fall, cell_rise).
set modelpoint {continuous {cell_fall 0.192087 cell_rise 0.32075} discrete {cell_fall 0.205442 cell_rise 0.34496}}
proc modelpoint {m} {
    docap::kit -corner ss_n40C_1v60 -netlist spice -models $m
    set d [dict get [docap::delay nand2_1 A Y -slew 0.223607 -load 0.0117027 -print 0] spice {combinational negative_unate}]
    kit_tt
    return [dict filter $d key cell_fall cell_rise]
}
proc offpoint {d want} {
    set bad {}
    dict for {t v} $want {
        set e [expr {abs([dict get $d $t] - $v) / $v}]
        if {$e > 0.005} { lappend bad "$t [format %.2f [expr {100 * $e}]] %" }
    }
    return $bad
}

test corners-11.0 {each model set reproduces its fixed point at ss_n40C_1v60 within 0.5 % (the set that is not the default, and the default): a change of either model file is caught} -body {
    set other [expr {[docap::kit::modelset] eq "continuous" ? "discrete" : "continuous"}]
    list [offpoint [modelpoint $other] [dict get $modelpoint $other]] \
        [offpoint [modelpoint [docap::kit::modelset]] [dict get $modelpoint [docap::kit::modelset]]]
} -result {{} {}}

test corners-11.1 {planted: the default set's value against the other set's fixed point misses by more than 0.5 % on both tables} -body {
    set other [expr {[docap::kit::modelset] eq "continuous" ? "discrete" : "continuous"}]
    llength [offpoint [modelpoint [docap::kit::modelset]] [dict get $modelpoint $other]]
} -result 2

removeDirectory corners
cleanupTests
