# run_all.tcl -- every configuration of the edfxtp_1 setup study
# (studies/edfxtp_setup/study.md), one edf_run.tcl each, sequentially,
# results in DIR (default out/edfxtp_setup), logs beside them; a result
# already there is kept. Run as (2 cores):
#   DOCAP_CACHE=/tmp/h_edf/cache taskset -c 4,5 tclsh studies/edfxtp_setup/run_all.tcl ?DIR?
# then tclsh studies/edfxtp_setup/report.tcl ?DIR?
set here [file dirname [file normalize [info script]]]
set repo [file dirname [file dirname $here]]
set dir [file normalize [expr {[llength $argv] ? [lindex $argv 0] : [file join $repo out edfxtp_setup]}]]
file mkdir $dir
set P5 {{0 0} {1 1} {2 2} {0 2} {2 0}}
set P3 {{0 0} {1 1} {2 2}}
set ss ss_n40C_1v60
set S {-types setup_rising}
# name -> edf_run.tcl arguments
set runs [list \
    tt_magic_p10 {} \
    tt_spice_p10 {-netlist spice} \
    tt_magic_rc_p10 {-netlist magic_rc} \
    tt_magic_p40 [list -pct 40 -points $P5] \
    tt_magic_p1e6 [list -pct 1e6 -points $P5] \
    tt_magic_p20 [list -pct 20 -points $P5] \
    tt_magic_p5 [list -pct 5 -points $P5] \
    tt_magic_c4 [list -cload 4 -points $P5] \
    ss_magic_p10 [list -corner $ss -points $P5] \
    ss_spice_p10 [list -corner $ss -netlist spice {*}$S -points $P3] \
    ss_magic_p20 [list -corner $ss -pct 20 {*}$S -points $P3] \
    ss_magic_p40 [list -corner $ss -pct 40 {*}$S -points $P3] \
    ss_magic_rc_p10 [list -corner $ss -netlist magic_rc {*}$S -points $P3] \
    ss_magic_c4 [list -corner $ss -cload 4 {*}$S -points $P3] \
    ss_magic_p1e6 [list -corner $ss -pct 1e6 {*}$S -points $P3] \
]
foreach {name a} $runs {
    set out [file join $dir $name.tcl]
    if {[file exists $out]} { puts "$name: kept"; continue }
    puts "$name: edf_run.tcl $a"
    exec [info nameofexecutable] [file join $here edf_run.tcl] {*}$a -out $out > [file join $dir $name.txt] 2>@1
}
