# sspfet.tcl --
#
#	The ss residual of the pull-up (pfet_01v8_hvt) on the plain netlists,
#	in the ratio view: for each point
#	    (ours at the ss reading / ours at tt_025C_1v80)
#	  / (kit's ss table / kit's tt_025C_1v80 table)
#	same cell, arc, table and grid position [i,j] (the kit's slew and
#	load indices 1, 3, 5: 3x3). The plain netlist's missing wiring
#	cancels in the ratio. Cells inv_1, nand2_1 (A->Y), buf_1 (A->X).
#	Measurement only: lib/ is used as it is.
#
#	Steps:
#	  residual  every shipped ss corner, both model sets
#	  sections  the focus corners (ss_n40C_1v60, ss_n40C_1v28), discrete
#	            set, with the model library's other sections in place of ss
#	  temp      the focus corners at -40..25 C (discrete)
#	  vdd       the focus corners at other supplies (discrete)
#	  wbin      the pfet width times 0.99999 (the bin below the edge), and
#	            0.999, 0.99 at the focus corners
#	  dvt       delvto on the discrete ss pfet_01v8_hvt, every ss corner
#	  mulu0     the same with mulu0 (the pfet's mobility scaled)
#	  hybrid    the discrete ss section with the sf pfet_01v8_hvt card
#	  cards     the bins of the cells' pfet/nfet sizes and their
#	            parameters, the continuous set's switches (text only)
#	  devices   toxe, vth, u0, weff, leff, Idsat of the cells' devices
#	  binedge   a lone pfet's Idsat at each width and 0.1 % below
#	  report    reports/models_sspfet.md and reports/models_sspfet_tables.md
#	Readings made here (sspfet_readings.tcl), device facts
#	(sspfet_cards.tcl), reports (sspfet_report.tcl). The values are kept
#	in <out>/sspfet.data; a reading already there is not made again.
#
#	tclsh scripts/sspfet.tcl ?-steps {...}? ?-out out/sspfet? ?-jobs 2?
#	?-report reports/models_sspfet.md? ?-tables reports/models_sspfet_tables.md?

set here [file dirname [file normalize [info script]]]
set repo [file dirname $here]
lappend auto_path [file join $repo lib]
package require docap
foreach part {readings cards report} { source [file join $here sspfet_$part.tcl] }

# the commit whose code this run loads
set commit [string trim [exec git -C $repo rev-parse --short HEAD]]
set o [docap::util::parseargs sspfet.tcl [dict create \
    steps {residual sections temp vdd hybrid dvt mulu0 wbin binedge cards devices report} \
    out out/sspfet jobs 2 report reports/models_sspfet.md tables reports/models_sspfet_tables.md \
    cells {inv_1 nand2_1 buf_1} \
    sscorners {ss_100C_1v40 ss_100C_1v60 ss_n40C_1v28 ss_n40C_1v35 ss_n40C_1v40 ss_n40C_1v44 ss_n40C_1v60 ss_n40C_1v76} \
    focus {ss_n40C_1v60 ss_n40C_1v28} \
    sections {ss sf fs tt ff ll hh hl lh ss_mm sf_mm fs_mm} \
    temps {-40 -30 -25 -20 -15 -10 -5 0 25} \
    dvts {0.01 0.02 0.03 0.04 0.045 0.05} \
    mulu0s {1.1 1.2} \
    wbins {0.99999 0.999 0.99} \
    vdds {ss_n40C_1v60 {1.50 1.55 1.60 1.65 1.70} ss_n40C_1v28 {1.20 1.24 1.28 1.32 1.36}}] $argv]
# the command as given, without -steps (a subset of the steps)
set command [join [concat {tclsh scripts/sspfet.tcl} [dict remove $argv -steps]]]
set sspfet::o $o
set sspfet::datafile [file join [dict get $o out] sspfet.data]
if {[file exists $sspfet::datafile]} { set sspfet::D [docap::ngspice::Read $sspfet::datafile] }
set steps [dict get $o steps]
set focus [dict get $o focus]
set ssc [dict get $o sscorners]
set t0 [clock seconds]

sspfet::kitref tt_025C_1v80
foreach c $ssc { sspfet::kitref $c }

if {"residual" in $steps} {
    foreach set {discrete continuous} {
        sspfet::reading [list $set tt_025C_1v80] [list -corner tt_025C_1v80 -models $set] tt_025C_1v80
        foreach c $ssc { sspfet::reading [list $set $c] [list -corner $c -models $set] $c }
    }
}

if {"sections" in $steps} {
    foreach c $focus {
        foreach s [dict get $o sections] {
            if {$s eq "ss"} continue
            sspfet::reading [list discrete $c section $s] [list -corner $c -models discrete] $c [list model_section $s]
        }
    }
}

foreach c $focus {
    lassign [docap::kit::CornerConditions $c] ct cv
    if {"temp" in $steps} {
        foreach t [dict get $o temps] {
            if {abs($t - $ct) < 1e-9} continue
            sspfet::reading [list discrete $c temp $t] [list -corner ss -temp $t -vdd $cv -models discrete] $c
        }
    }
    if {"vdd" in $steps} {
        foreach v [dict get $o vdds $c] {
            if {abs($v - $cv) < 1e-9} continue
            sspfet::reading [list discrete $c vdd $v] [list -corner ss -temp $ct -vdd $v -models discrete] $c
        }
    }
}

# the pfet's bin: every cell width sits on a bin edge (W 1.0: bins 80
# and the one below; W 0.79: bin 125 and the one below). The width
# times 0.99999 takes the bin below, at ss only and at ss and tt both.

# wbintag --
#
#	The key words of a reading with the width times fw.
#
# Arguments:
#	fw	the factor
#
# Results:
#	wbin for 0.99999, else {wbin fw}.

proc wbintag {fw} { return [expr {$fw == 0.99999 ? "wbin" : "wbin $fw"}] }

if {"wbin" in $steps} {
    foreach fw [dict get $o wbins] {
        lassign [sspfet::dvtlib $fw wbin ss] pss secss
        lassign [sspfet::dvtlib $fw wbin tt] ptt sectt
        sspfet::reading [list discrete tt_025C_1v80 {*}[wbintag $fw]] [list -corner tt_025C_1v80 -models discrete] \
            tt_025C_1v80 [list model_lib $ptt model_section $sectt]
        foreach c [expr {$fw == 0.99999 ? $ssc : $focus}] {
            sspfet::reading [list discrete $c {*}[wbintag $fw]] [list -corner $c -models discrete] $c \
                [list model_lib $pss model_section $secss]
        }
    }
}

# delvto (an overdrive change) and mulu0 (a supply-independent strength
# change) on the ss pfet, every ss corner
foreach step {dvt mulu0} vals [list [dict get $o dvts] [dict get $o mulu0s]] param {delvto mulu0} {
    if {$step ni $steps} continue
    foreach v $vals {
        lassign [sspfet::dvtlib $v $param] p sec
        foreach c $ssc {
            sspfet::reading [list discrete $c $step $v] [list -corner $c -models discrete] $c \
                [list model_lib $p model_section $sec]
        }
    }
}

if {"hybrid" in $steps} {
    lassign [sspfet::hybridlib sf] p sec
    foreach c $focus {
        sspfet::reading [list discrete $c hybrid $sec] [list -corner $c -models discrete] $c \
            [list model_lib $p model_section $sec]
    }
}

if {"cards" in $steps} { sspfet::readcards }

if {"devices" in $steps} {
    foreach set {discrete continuous} {
        sspfet::devices [list $set tt_025C_1v80] [list -corner tt_025C_1v80 -models $set]
        if {$set eq "discrete"} {
            foreach fw [dict get $o wbins] {
                lassign [sspfet::dvtlib $fw wbin tt] p sec
                sspfet::devices [list discrete tt_025C_1v80 {*}[wbintag $fw]] \
                    [list -corner tt_025C_1v80 -models discrete] [list model_lib $p model_section $sec]
            }
        }
        foreach c $focus {
            sspfet::devices [list $set $c] [list -corner $c -models $set]
            if {$set eq "continuous"} {
                sspfet::devices [list $set $c section tt] [list -corner $c -models $set] [list model_section tt]
            }
        }
    }
    foreach c $focus {
        set open [list -corner $c -models discrete]
        foreach s {tt sf fs} { sspfet::devices [list discrete $c section $s] $open [list model_section $s] }
        sspfet::devices [list discrete $c temp -10] \
            [list -corner ss -temp -10 -vdd [lindex [docap::kit::CornerConditions $c] 1] -models discrete]
        foreach fw [dict get $o wbins] {
            lassign [sspfet::dvtlib $fw wbin ss] p sec
            sspfet::devices [list discrete $c {*}[wbintag $fw]] $open [list model_lib $p model_section $sec]
        }
        foreach dvt [dict get $o dvts] {
            lassign [sspfet::dvtlib $dvt] p sec
            sspfet::devices [list discrete $c dvt $dvt] $open [list model_lib $p model_section $sec]
        }
    }
}

# a lone pfet_01v8_hvt across each bin edge, outside docap
if {"binedge" in $steps} {
    foreach cond {{tt 25 1.8} {ss -40 1.6} {ss -40 1.28}} {
        lassign $cond sec t v
        foreach w {1.0 0.999 0.79 0.789 0.84 0.839} {
            if {[dict exists $sspfet::D binedge $cond $w]} continue
            dict set sspfet::D binedge $cond $w [sspfet::loneidsat $sec $t $v $w]
        }
    }
    sspfet::save
}

if {"report" in $steps} {
    docap::util::write_atomic [dict get $o report] [sspfet::report $command $commit]\n
    docap::util::write_atomic [dict get $o tables] [sspfet::detail $command $commit]\n
    puts "sspfet: [dict get $o report], [dict get $o tables]"
}
set u $docap::ngspice::usage
puts "sspfet: [expr {[clock seconds] - $t0}] s; ngspice: [dict get $u procs] runs, [dict get $u cached] from the cache"
