# clockgate.test -- a clock gate's setup that let a clock pulse through
# (issue 33, item 4): sdlclkp_1's setup_rising of SCE and GATE with the
# enable falling (fall_constraint), at the fastest slews (0.01/0.01 ns)
# and a slow pair (0.5/0.5 ns), plain netlist at tt, fresh runs:
# - the written value and the value + 5 ps keep GCLK within 10 % of Vdd
#   from every history of an independent deck (tests/setup_check.tcl,
#   templates/setup_check.sp: its own stimuli and measures), and
#   - 5 ps lets the pulse or a glitch above it through from some history;
# - planted fault: docap's code copied with the clock gate's setup taken
#   from its old history alone (the enable set 0.2 ns in, the latch never
#   clocked); its written value lets GCLK's pulse through from the
#   independent deck's "clocked" history (SCE at both slew pairs, GATE at
#   the fastest).
source [file join [file dirname [file normalize [info script]]] common.tcl]
source [file join [file dirname [file normalize [info script]]] setup_check.tcl]

set k [kit_tt spice]
set cell sdlclkp_1
set full [docap::kit::fullname $k $cell]
set ts [dict get $k time_scale]
# grid points {i j}: related (CLK) slew index, constrained slew index
set points {{0 0} {1 1}}
lassign [docap::seq::char::CGrid $k $full SCE CLK setup_rising] i1 i2

# the written values: pin -> list of {i j value (ns) histories}
set written [dict create]
foreach p {SCE GATE} {
    foreach e [docap::seq::char::entries $k $full [dict create pin $p type setup_rising table fall_constraint points $points]] {
        dict lappend written $p [list [dict get $e i] [dict get $e j] [dict get $e value] [llength [dict get $e histories]]]
    }
}

# each written value checked at the value and +-5 ps: "pin i,j pass
# fail", and GCLK's peak (% of Vdd) from each history at + 5 ps, the
# value and - 5 ps printed
proc limits {k cell vals} {
    global i1 i2 ts
    set out {}
    dict for {p es} $vals {
        foreach e $es {
            lassign $e i j v
            set r [setupcheck::limit $k $cell $p 0 [lindex $i1 $i] [lindex $i2 $j] [expr {$v * $ts}] 5e-12]
            set hs [dict map {h xs} [dict get $r histories] { join [lmap x $xs {format %.1f [expr {100 * [lindex $x 2]}]}] / }]
            puts "  $p ($i,$j) written [format %.3f [expr {$v * 1000}]] ps, GCLK peak % at +5 ps / the value / -5 ps: $hs"
            lappend out [list $p $i,$j [dict get $r pass] [dict get $r fail]]
        }
    }
    return $out
}

test cg-1.0 {sdlclkp_1 SCE and GATE setup_rising fall_constraint: each entry from four histories (held, clocked, set, clocked_new), the worst written} -body {
    dict map {p es} $written { lmap e $es { list [lindex $e 0],[lindex $e 1] [lindex $e 3] } }
} -result {SCE {{0,0 4} {1,1 4}} GATE {{0,0 4} {1,1 4}}}

test cg-1.1 {the written setup and + 5 ps keep GCLK below 10 % of Vdd from every independent history, - 5 ps lets a pulse or glitch through from some history (fresh runs)} -body {
    limits $k $cell $written
} -result {{SCE 0,0 1 1} {SCE 1,1 1 1} {GATE 0,0 1 1} {GATE 1,1 1 1}}

# --- planted fault: the old history alone, in a copy of docap's code

source [file join $::repo tests planted.tcl]
# the deliberate test bug (tests/cases/faults/clockgate_one_history.patch):
# the clock gate's setup and hold from the old history only (the enable at
# 0 from the start, set to its old level at 0.2 ns, the measured edges gap
# x tq later: "set" for a falling enable, "held" for a rising one)
set copy [planted_copy clockgate_one_history.patch]
# the patch's two changes, as found in the copy (the code has one
# "set ready [expr {$t0 + $gap}]" of its own)
set fh [open [file join $copy lib docap char seq_gate.tcl]]; set text [read $fh]; close $fh
set n [expr {([string first {foreach h [expr {$d ? "held" : "set"}]} $text] >= 0)
    + [llength [regexp -all -inline {set ready \[expr \{\$t0 \+ \$gap\}\]} $text]] - 1}]
set script [makeFile {
    lappend auto_path [lindex $argv 0]
    package require docap
    set env(DOCAP_QUIET) 1
    set k [docap::kit -pdk sky130A -lib sky130_fd_sc_hd -corner tt -netlist spice]
    set full [docap::kit::fullname $k sdlclkp_1]
    foreach {p pts} [lindex $argv 1] {
        foreach e [docap::seq::char::entries $k $full [dict create pin $p type setup_rising table fall_constraint points $pts]] {
            puts "PLANTED $p [dict get $e i] [dict get $e j] [dict get $e value] [llength [dict get $e histories]]"
        }
    }
} clockgate_planted.tcl]
set planted [dict create]
# SCE at both points; GATE at the fastest slews only, where the old
# history's value lies 3.8 ps inside the limit (at 0.5/0.5 ns it lies
# 0.5 ps inside: GCLK's peak there is 10.8 % of Vdd, too near the bound
# to show the fault)
set ppoints [list SCE $points GATE [lrange $points 0 0]]
foreach line [split [exec [info nameofexecutable] $script [file join $copy lib] $ppoints 2>@1] \n] {
    if {[regexp {^PLANTED (\S+) (.*)$} $line -> p rest]} { dict lappend planted $p $rest }
}

test cg-2.0 {the planted copy: both substitutions made, one history per entry, and its values below the fixed ones} -body {
    set lower {}
    dict for {p es} $planted {
        foreach e $es {
            set f [lsearch -inline -index 0 [lsearch -all -inline -index 1 [dict get $written $p] [lindex $e 1]] [lindex $e 0]]
            lappend lower [expr {[lindex $e 2] < [lindex $f 2]}]
        }
    }
    list $n [dict map {p es} $planted { lmap e $es { lindex $e 3 } }] $lower
} -result {2 {SCE {1 1} GATE 1} {1 1 1}}

test cg-2.1 {planted fault caught: at the old written value the independent deck's "clocked" history lets GCLK rise above 10 % of Vdd} -body {
    set out {}
    dict for {p es} $planted {
        foreach e $es {
            lassign $e i j v
            set r [lindex [setupcheck::check $k $cell $p 0 [lindex $i1 $i] [lindex $i2 $j] [list [list clocked [expr {$v * $ts}]]]] 0]
            puts "  planted $p ($i,$j) [format %.3f [expr {$v * 1000}]] ps: clocked history GCLK peak [format %.1f [expr {100 * [lindex $r 3]}]] %"
            lappend out [list $p $i,$j [lindex $r 2]]
        }
    }
    set out
} -result {{SCE 0,0 0} {SCE 1,1 0} {GATE 0,0 0}}

planted_cleanup
cleanupTests
