# report.tcl -- the tables of studies/edfxtp_setup/study.md from the
# result files of run_all.tcl (DIR, default out/edfxtp_setup): per
# hypothesis, per pin, constraint and table, the signed median and the
# worst error against the kit (ps, and the signed median in %), over
# the grid points every variant of that table shares.
#   tclsh studies/edfxtp_setup/report.tcl ?DIR?
set here [file dirname [file normalize [info script]]]
source [file join $here edf_table.tcl]
set repo [file dirname [file dirname $here]]
set dir [file normalize [expr {[llength $argv] ? [lindex $argv 0] : [file join $repo out edfxtp_setup]}]]
set P5 {{0 0} {1 1} {2 2} {0 2} {2 0}}
set P3 {{0 0} {1 1} {2 2}}
# a table: title, points, {label file ...}
proc table {title points variants} {
    global dir
    set have {}
    foreach {lab f} $variants {
        set path [file join $dir $f.tcl]
        if {[file exists $path]} { lappend have $lab $path }
    }
    if {![llength $have]} { puts "$title: no results\n"; return }
    set cols [dict create]; set keys {}
    foreach {lab path} $have {
        foreach r [errors $path $points] {
            set key [lrange $r 0 2]
            if {$key ni $keys} { lappend keys $key }
            dict set cols $lab $key $r
        }
    }
    puts "$title (grid points: [expr {$points eq "all" ? "all 9" : [join [lmap p $points {string cat ([join $p ,])}] " "]}])"
    puts ""
    puts "| pin | constraint | table | [join [dict keys $cols] { | }] |"
    puts "|---|---|---|[string repeat ---:| [dict size $cols]]"
    foreach key $keys {
        set cells {}
        dict for {lab c} $cols {
            if {![dict exists $c $key]} { lappend cells "-"; continue }
            lassign [dict get $c $key] - - - n sm w smp wp
            lappend cells [format "%+.0f / %+.0f (%+.0f %%)" $sm $w $smp]
        }
        puts "| [join $key { | }] | [join $cells { | }] |"
    }
    puts ""
}
puts "Each cell: signed median / worst error (ps), ours minus the kit's, (signed median %).\n"
table "Baseline, Magic netlist, tt" all {{tt magic 10 %} tt_magic_p10}
table "Baseline, Magic netlist, ss_n40C_1v60" $P5 {{ss magic 10 %} ss_magic_p10}
table "H1 push-out criterion, Magic, tt" $P5 {{5 %} tt_magic_p5 {10 % (kit)} tt_magic_p10 {20 %} tt_magic_p20 {40 %} tt_magic_p40 {Q captures} tt_magic_p1e6}
table "H1 push-out criterion, Magic, ss_n40C_1v60" $P3 {{10 % (kit)} ss_magic_p10 {20 %} ss_magic_p20 {40 %} ss_magic_p40 {Q captures} ss_magic_p1e6}
table "H3 netlist, tt" all {spice tt_spice_p10 magic tt_magic_p10 magic_rc tt_magic_rc_p10}
table "H3 netlist, ss_n40C_1v60" $P3 {spice ss_spice_p10 magic ss_magic_p10 magic_rc ss_magic_rc_p10}
table "H4 output load of the constraint runs, Magic, tt" $P5 {{index 0 (0.5 fF)} tt_magic_p10 {index 4 (24.5 fF)} tt_magic_c4}
table "H4 output load of the constraint runs, Magic, ss_n40C_1v60" $P3 {{index 0} ss_magic_p10 {index 4} ss_magic_c4}
foreach {f p} [list tt_magic_p10 all ss_magic_p10 $P5 tt_spice_p10 all] {
    if {![file exists [file join $dir $f.tcl]]} continue
    puts "H2 histories, $f"
    puts ""
    puts [exec [info nameofexecutable] [file join $here edf_hist.tcl] [file join $dir $f.tcl] -points $p]
    puts ""
}
