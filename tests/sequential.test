# sequential.test -- flip-flops, latches and the clock gate (issue 15):
# the function from our transient walk against the kit's ff/latch groups
# (the kit's Liberty read here as the reference only), dfrtp_1 and
# dlxtp_1 characterised with fresh runs on Magic netlists, gated against
# the kit (tied to GAPS.md), read by OpenSTA, and a planted fault (setup
# and hold swapped) caught by fresh simulation.
source [file join [file dirname [file normalize [info script]]] common.tcl]

# Boolean equality of two Liberty expressions over the given names
proc sameexpr {a b names} {
    set n [llength $names]
    for {set m 0} {$m < (1 << $n)} {incr m} {
        set asg {}
        set i 0
        foreach p $names { lappend asg $p [expr {($m >> ($n-1-$i)) & 1}]; incr i }
        if {[docap::seq::char::Eval $a $asg] != [docap::seq::char::Eval $b $asg]} { return 0 }
    }
    return 1
}

# Our function against the kit's group: "equal" or the first difference
proc samefunction {k cell {kitcell ""}} {
    set full [docap::kit::fullname $k $cell]
    set f [docap::seq::function $k $full]
    if {$kitcell eq ""} { set kitcell $cell }
    set c [docap::liberty::cellblock [dict get $k liberty] [docap::kit::fullname $k $kitcell]]
    set names [concat [dict get $f inputs] IQ]
    set kind [dict get $f kind]
    if {$kind eq "clock_gate"} {
        set ty [docap::liberty::attr $c clock_gating_integrated_cell ""]
        set want [expr {[dict get $f edge] eq "rise" ? "latch_posedge" : "latch_negedge"}]
        if {$ty ne $want} { return "clock gate: kit $ty, ours $want" }
        # the kit's statetable (CLK GATE : M0): L L : - : L, L H : - : H, H - : - : N
        # is a latch open while CLK is low taking GATE, output CLK&M0
        foreach {k_ v} [list enable !CLK data_in GATE] {
            if {![sameexpr [dict get $f $k_] $v $names]} { return "$k_: ours [dict get $f $k_], kit's statetable $v" }
        }
        return equal
    }
    set g [lindex [docap::liberty::groups $c $kind] 0]
    if {$g eq ""} { return "the kit has no $kind group" }
    set keys [expr {$kind eq "ff" ? {clocked_on next_state clear preset} : {enable data_in clear preset}}]
    foreach key $keys {
        set kv [docap::liberty::attr $g $key ""]
        set ov [dict get $f $key]
        if {$kv eq "" && $ov eq ""} continue
        if {$kv eq "" || $ov eq "" || ![sameexpr $kv $ov $names]} { return "$key: kit \"$kv\", ours \"$ov\"" }
    }
    foreach key {clear_preset_var1 clear_preset_var2} {
        if {[docap::liberty::attr $g $key ""] ne [dict get $f $key]} { return "$key: kit [docap::liberty::attr $g $key ""], ours [dict get $f $key]" }
    }
    foreach p [docap::liberty::groups $c pin] {
        set pn [lindex [dict get $p name] 0]
        if {[dict exists $f functions $pn] && [docap::liberty::attr $p function] ne [dict get $f functions $pn]} {
            return "$pn: kit [docap::liberty::attr $p function], ours [dict get $f functions $pn]"
        }
    }
    return equal
}

set ks [kit_tt spice]
foreach c {dfxtp_1 dfrtp_1 dlxtp_1 dfstp_2 dfbbp_1 dfxbp_1 edfxtp_1 sdfxtp_1 dlxbn_1 dlclkp_1} {
    test seq-1.$c "$c: function from the transient walk equals the kit's ff/latch/clock-gate group" -body {
        samefunction $ks $c
    } -result equal
}

test seq-1.11 {the comparison can fail: dfxtp_1's walk against the kit's dfrtp_1 group} -body {
    samefunction $ks dfxtp_1 dfrtp_1
} -result {clear: kit "!RESET_B", ours ""}

# --- dfrtp_1 and dlxtp_1 with fresh runs (Magic netlists)
set k [kit_tt magic]
set cells {dfrtp_1 dlxtp_1}
docap::cells $cells
set full [lmap c $cells {docap::kit::fullname $k $c}]
set out [file join $::repo out test_seq]
set lib [studylib $out]
set data [docap::characterise -cells $cells]
set ts [dict get $k time_scale]

test seq-2.0 {the sequential Liberty reads in OpenSTA with no warning} -body {
    docap::sta::check_liberty $lib
} -result {}

test seq-2.1 {ff and latch groups and the constraint arcs are written} -body {
    set t [docap::liberty::readtext $lib]
    list [regexp {ff \("IQ", "IQ_N"\)} $t] [regexp {latch \("IQ", "IQ_N"\)} $t] \
        [regexp -all {timing_type : "(setup_rising|hold_rising|recovery_rising|removal_rising|setup_falling|hold_falling|min_pulse_width)"} $t]
} -result {1 1 9}

set pairs [docap::seq::compare::pairs [dict get $k liberty] $lib $full]
set sum [docap::seq::compare::summary $pairs $ts class]

test seq-3.0 {clock-to-Q median within 2 % of the kit (GAPS seq-clk2q-median)} -body {
    set m [dict get $sum clk2q median_pct]
    puts "  clk2q median [format %.2f $m] % ([dict get $sum clk2q n] values)"
    docap::gaps::judge seq-clk2q-median [expr {$m <= 2.0}] [format "%.2f %%" $m]
} -match regexp -result {^(met|listed)$}

foreach cls {setup hold} {
    test seq-3.$cls "$cls within 10 ps of the kit at every point (GAPS seq-$cls-worst)" -body {
        set w [dict get $sum $cls worst_ps]
        puts "  $cls worst [format %.1f $w] ps at [dict get $sum $cls worst_at]; median abs [format %.1f [dict get $sum $cls median_ps]] ps, signed median [format %+.1f [dict get $sum $cls signed_median_ps]] ps"
        docap::gaps::judge seq-$cls-worst [expr {$w <= 10.0}] [format "%.1f ps" $w]
    } -match regexp -result {^(met|listed)$}
}

# --- planted fault: setup and hold swapped on dfrtp_1 D, found by probing
# the written values with fresh runs (+-5 ps about each value)
proc swapped {data cell} {
    set d [dict get $data $cell inputs D]
    set cs [dict get $d constraints]
    set si [lsearch -index 3 $cs setup_rising]; set hi [lsearch -index 3 $cs hold_rising]
    set s [lindex $cs $si]; set h [lindex $cs $hi]
    set st [dict get $s tables rise_constraint]
    dict set s tables rise_constraint [dict get $h tables rise_constraint]
    dict set h tables rise_constraint $st
    lset cs $si $s; lset cs $hi $h
    dict set d constraints $cs
    dict set data $cell inputs D $d
    return $data
}
proc riseonly {data cell} {
    set d [dict get $data $cell inputs D]
    set cs {}
    foreach c [dict get $d constraints] {
        dict set c tables [dict filter [dict get $c tables] key rise_constraint]
        lappend cs $c
    }
    dict set d constraints $cs
    set one [dict create $cell [dict get $data $cell]]
    dict set one $cell inputs [dict create D $d]
    return $one
}
set fr [docap::kit::fullname $k dfrtp_1]

test seq-4.0 {the written setup and hold of dfrtp_1 D are confirmed by fresh runs} -body {
    set pr [docap::seq::char::probe $k [riseonly $data $fr] 5e-12]
    list [llength $pr] [llength [lmap p $pr {expr {[dict get $p pass] && [dict get $p fail] ? [continue] : $p}}]]
} -result {18 0}

test seq-4.1 {planted fault: setup and hold swapped, caught by fresh runs} -body {
    set pr [docap::seq::char::probe $k [riseonly [swapped $data $fr] $fr] 5e-12]
    expr {[llength [lmap p $pr {expr {[dict get $p pass] && [dict get $p fail] ? [continue] : $p}}]] > 0}
} -result 1

cleanupTests
