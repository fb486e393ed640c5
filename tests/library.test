# library.test -- the whole library (issue 17): docap::cells all puts
# every cell of the kit in exactly one class from DC and topology runs
# only (no transient), a few cells per class take the right path, the
# refusals are rows in GAPS.md and the commands refuse those cells with
# the run's own reason, the driver survives a cell that fails, and the
# physical-only and constant cells are written and read by OpenSTA.
# The full characterisation is scripts/library.tcl (reports/library.md).
source [file join [file dirname [file normalize [info script]]] common.tcl]

kit_tt spice
set k [docap::kit::current]
set ::lib [dict get $k lib]
# CPU of this process (user + system, clock ticks of 1/100 s)
proc selfcpu {} {
    set f [open /proc/[pid]/stat]; set t [read $f]; close $f
    set w [lrange [string range $t [string last ) $t]+2 end] 11 12]
    return [expr {([lindex $w 0] + [lindex $w 1]) / 100.0}]
}
set c0 [selfcpu]; set n0 [dict get $docap::ngspice::usage cpu]; set t0 [clock milliseconds]
set ::classes [docap::cells all -only classify]
set ::classify_wall [expr {([clock milliseconds] - $t0) / 1000.0}]
set ::classify_cpu [list [expr {[selfcpu] - $c0}] [expr {[dict get $docap::ngspice::usage cpu] - $n0}]]
proc cls {short} { return [dict get $::classes ${::lib}__$short] }

test library-1.0 {every cell of the kit's netlist is in exactly one class; no cell skipped} -body {
    set names [docap::kit::cellnames [docap::kit::current]]
    set bad {}
    set n [dict create]
    foreach c $names {
        if {![dict exists $::classes $c]} { lappend bad "$c: no class"; continue }
        set r [dict get $::classes $c]
        if {[dict get $r class] ni {combinational sequential physical constant refused}} { lappend bad "$c: [dict get $r class]" }
        if {[dict get $r class] ne "combinational" && [dict get $r reason] eq ""} { lappend bad "$c: no reason" }
        dict incr n [dict get $r class]
    }
    # the split measured on sky130_fd_sc_hd (437 cells in its netlist)
    list [llength $names] [dict size $::classes] $bad [dict get $n physical] [dict get $n constant] \
        [expr {[dict get $n combinational] > 300}] [expr {[dict get $n sequential] > 60}] [dict get $n refused]
} -result {437 437 {} 20 1 1 1 20}

test library-1.1 {a few cells per class take the right path} -body {
    set out {}
    foreach c {tap_1 fill_1 decap_3 tapvgnd_1 lpflow_decapkapwr_3 diode_2 conb_1 nand2_1 xor3_1 einvp_1
               lpflow_inputiso0p_1 dfxtp_1 dlxtp_1 sdlclkp_1 macro_sparecell lpflow_bleeder_1
               lpflow_lsbuf_lh_isowell_4 lpflow_clkinvkapwr_1} {
        lappend out $c [dict get [cls $c] class]
    }
    set out
} -result {tap_1 physical fill_1 physical decap_3 physical tapvgnd_1 physical lpflow_decapkapwr_3 physical diode_2 physical conb_1 constant nand2_1 combinational xor3_1 combinational einvp_1 combinational lpflow_inputiso0p_1 combinational dfxtp_1 sequential dlxtp_1 sequential sdlclkp_1 sequential macro_sparecell refused lpflow_bleeder_1 refused lpflow_lsbuf_lh_isowell_4 refused lpflow_clkinvkapwr_1 refused}

test library-1.2 {a refusal names the capability that is missing} -body {
    list [string match "*level shifters not supported*" [dict get [cls lpflow_lsbuf_lh_isowell_4] reason]] \
        [string match "*keep-alive supply*not supported*" [dict get [cls lpflow_clkinvkapwr_1] reason]] \
        [string match "*macro of * library cells*hierarchical macros not supported*" [dict get [cls macro_sparecell] reason]] \
        [string match "*drives no output pin*" [dict get [cls lpflow_bleeder_1] reason]]
} -result {1 1 1 1}

test library-1.3 {each refused capability is a row in GAPS.md with its cell count} -body {
    # one figure per capability: met would mean no cell of the kit is
    # refused for it
    set by [dict create]
    dict for {c r} $::classes {
        if {[dict get $r class] ne "refused"} continue
        dict lappend by [docap::library::capability [dict get $r reason]] $c
    }
    set out {}
    dict for {cap cs} $by {
        lappend out $cap [docap::gaps::judge library/refused/$cap 0 "[llength $cs] cells refused"]
    }
    lsort -stride 2 $out
} -result {keep-alive listed level-shifter listed macro listed no-output listed}

test library-1.7 {every cell refused for a missing capability is refused by docap::cells and docap::write_liberty -corners with the same message, before any run} -body {
    set bad {}; set n 0
    set b [docap::ngspice::launches]
    dict for {c r} $::classes {
        if {[dict get $r class] ne "refused"} continue
        if {[docap::library::capability [dict get $r reason]] ni {level-shifter keep-alive macro no-output}} continue
        set short [regsub "^${::lib}__" $c ""]
        set want "docap: $short refused: [dict get $r reason]"
        foreach cmd [list [list docap::cells $short] \
            [list docap::write_liberty -cells $short -corners ss_n40C_1v60 -out [makeDirectory refused]]] {
            if {![catch $cmd msg]} { set msg "accepted" }
            if {$msg ne $want} { lappend bad "[lindex $cmd 0] $short: $msg" }
        }
        incr n
    }
    list $n $bad [expr {[docap::ngspice::launches] - $b}]
} -result {20 {} 0}

test library-1.4 {the tie cell's levels and the diode's capacitance from ngspice (gate (a) on it: library-1.6)} -body {
    set k [docap::kit::current]
    set lv [docap::library::constant $k ${::lib}__conb_1 {HI LO}]
    set c [docap::library::pincap $k ${::lib}__diode_2 DIODE]
    # the kit's value only as the reference of the figure
    set kc [docap::liberty::attr [lindex [docap::liberty::groups [docap::liberty::cellblock [dict get $k liberty] ${::lib}__diode_2] pin] 0] capacitance]
    set mine [expr {([dict get $c rise] + [dict get $c fall]) / 2.0}]
    set err [expr {abs($mine - $kc) / $kc}]
    puts "  diode_2 DIODE: [format %.6f $mine] pF, kit $kc, [format %.1f [expr {100 * $err}]] %"
    list $lv [expr {$mine > 0 && abs([dict get $c rise] / [dict get $c fall] - 1) < 0.05}]
} -result {{HI 1 LO 0} 1}

test library-1.5 {a cell whose characterisation fails is refused with its error; the others are kept} -setup {
    rename ::docap::characterise::cells ::docap::characterise::cells_saved
    proc ::docap::characterise::cells {kit cells {grid kit}} {
        if {"${::lib}__nand2_1" in $cells} { return -code error "docap: planted failure of nand2_1" }
        return [dict create {*}[concat {*}[lmap c $cells {list $c [dict create area 1.0 inputs {} outputs {}]}]]]
    }
} -body {
    set r [docap::library::run [docap::kit::current] [lmap c {inv_1 nand2_1 buf_1 tap_1} {string cat ${::lib}__ $c}]]
    lmap c {inv_1 nand2_1 buf_1 tap_1} {
        set x [dict get $r ${::lib}__$c]
        list $c [dict get $x class] [dict exists $x data] [string match "*planted failure*" [dict get $x reason]]
    }
} -cleanup {
    rename ::docap::characterise::cells {}
    rename ::docap::characterise::cells_saved ::docap::characterise::cells
} -result {{inv_1 combinational 1 0} {nand2_1 refused 0 1} {buf_1 combinational 1 0} {tap_1 physical 0 0}}

test library-1.6 {physical-only and constant cells written beside characterised ones, judged by gate (a) as they are (a cell left out is a row of GAPS.md); OpenSTA reads the file silently} -body {
    set k [docap::kit::current]
    set cells [lmap c {inv_1 tap_1 conb_1 diode_2 macro_sparecell} {string cat ${::lib}__ $c}]
    set res [docap::library::run $k $cells]
    set dir [makeDirectory library]
    set p [docap::library::write $k $res $dir]
    docap::sta::check_liberty $p
    set f [open $p]; set t [read $f]; close $f
    # each cell written or left out, tied to GAPS.md (out/...)
    set outs [docap::gaps::outs $k [lrange $cells 0 3] [docap::qualify::leftout $p]]
    set written [lmap c $cells {expr {[regexp "cell \\(\"$c\"\\)" $t] ? [regsub "^${::lib}__" $c ""] : [continue]}}]
    list $written [regexp {pin \("HI"\) \{\s*direction : "output";[^\}]*function : "1"} $t] \
        [lsort -unique [dict values $outs]] [string match "*- ${::lib}__diode_2: cap * % (3); missed: cap*" $t]
} -result {{inv_1 tap_1 conb_1} 1 {listed met} 1}

# The cost of the classification is printed, not gated: CPU seconds on
# this shared machine follow its load (110 s to 130 s on 2 cores for the
# same work, measured), and the suite's own limit (60 min, .ci/run) is
# what CI enforces.
lassign $::classify_cpu tcl spice
puts [format "  classification of the whole kit: %.1f s on 2 cores (Tcl %.1f s, ngspice %.1f s CPU, wall %.1f s)" \
    [expr {$tcl + $spice / 2.0}] $tcl $spice $::classify_wall]

cleanupTests
