# pushout.tcl -- from the criterion sweep (edf_run.tcl -pct 5 10 20 40 1e6),
# per grid point of D's setup and hold: our value at each push-out and the
# push-out our curve has at the kit's value (linear in log(pct) between
# the two sweep values around it; "< 5" / "> 40" outside).
#   tclsh studies/edfxtp_setup/pushout.tcl DIR PREFIX   (PREFIX tt_magic or ss_magic)
set dir [lindex $argv 0]; set pre [lindex $argv 1]
set pcts {5 10 20 40 1e6}
set v [dict create]
foreach p $pcts {
    set f [file join $dir ${pre}_p$p.tcl]
    if {![file exists $f]} continue
    set fh [open $f]; set d [read $fh]; close $fh
    set ts [dict get $d ts]
    foreach r [dict get $d records] {
        if {[dict get $r pin] ne "D"} continue
        set key [list [dict get $r type] [dict get $r table] [dict get $r i] [dict get $r j]]
        dict set v $key kit [expr {[dict get $r kit] * $ts / 1e-12}]
        dict set v $key $p [expr {[dict get $r ours] * $ts / 1e-12}]
    }
}
set have {}
foreach p $pcts { if {[file exists [file join $dir ${pre}_p$p.tcl]]} { lappend have $p } }
puts "| D | table | point | kit (ps) | [join [lmap p $have {if {$p eq "1e6"} {string cat captures} else {string cat "$p %"}}] { | }] | push-out at the kit's value |"
puts "|---|---|---|---:|[string repeat ---:| [llength $have]]---:|"
dict for {key e} $v {
    set ps [lsearch -all -inline -not $have 1e6]
    if {[llength [lmap p $ps {expr {[dict exists $e $p] ? 1 : [continue]}}]] != [llength $ps]} continue
    set k [dict get $e kit]
    # setup falls (hold: rises toward less negative? both decrease) as the push-out grows
    set at "?"
    set sgn [expr {[dict get $e [lindex $ps 0]] > [dict get $e [lindex $ps end]] ? 1 : -1}]
    if {$sgn * ($k - [dict get $e [lindex $ps 0]]) > 0} { set at "< [lindex $ps 0] %" }
    if {$sgn * ($k - [dict get $e [lindex $ps end]]) < 0} { set at "> [lindex $ps end] %" }
    foreach a [lrange $ps 0 end-1] b [lrange $ps 1 end] {
        set va [dict get $e $a]; set vb [dict get $e $b]
        if {($k - $va) * ($k - $vb) <= 0 && $va != $vb} {
            set t [expr {($k - $va) / ($vb - $va)}]
            set at [format "%.0f %%" [expr {exp(log($a) + $t * (log($b) - log($a)))}]]
        }
    }
    lassign $key ty tab i j
    puts "| [regsub _rising $ty {}] | [regsub _constraint $tab {}] | ($i,$j) | [format %.1f $k] | [join [lmap p $have {expr {[dict exists $e $p] ? [format %.1f [dict get $e $p]] : "-"}}] { | }] | $at |"
}
