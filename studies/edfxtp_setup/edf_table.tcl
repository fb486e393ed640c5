# edf_table.tcl -- error tables against the kit from edf_run.tcl's result
# files: per pin, constraint and table, signed median and worst (ps, %).
#   tclsh studies/edfxtp_setup/edf_table.tcl FILE ?-points {{i j} ...}? ?-hist REGEXP? ?-label TEXT?
# -hist keeps only the histories matching REGEXP (the worst of those).
proc median {l} {
    set l [lsort -real $l]; set n [llength $l]
    if {!$n} { return nan }
    if {$n % 2} { return [lindex $l [expr {$n/2}]] }
    return [expr {([lindex $l [expr {$n/2-1}]] + [lindex $l [expr {$n/2}]]) / 2.0}]
}
proc worst {l} { set w 0.0; foreach x $l { if {abs($x) > abs($w)} { set w $x } }; return $w }
# rows of {pin type table n smed_ps worst_ps smed_pct worst_pct}
proc errors {file {points all} {hist ""}} {
    set fh [open $file]; set d [read $fh]; close $fh
    set ts [dict get $d ts]
    set acc [dict create]
    foreach r [dict get $d records] {
        if {$points ne "all" && [list [dict get $r i] [dict get $r j]] ni $points} continue
        set v [dict get $r ours]
        if {$hist ne ""} {
            set hs [lmap h [dict get $r histories] { expr {[regexp -- $hist [lindex $h 0]] ? [lindex $h 1] : [continue]} }]
            if {![llength $hs]} continue
            set v [tcl::mathfunc::max {*}$hs]
        }
        set k [dict get $r kit]
        set key [list [dict get $r pin] [regsub {_rising} [dict get $r type] ""] [regsub {_constraint} [dict get $r table] ""]]
        dict lappend acc $key [list [expr {($v - $k) * $ts / 1e-12}] [expr {100.0 * ($v - $k) / abs($k)}]]
    }
    set rows {}
    dict for {key l} $acc {
        set ps [lmap x $l {lindex $x 0}]; set pc [lmap x $l {lindex $x 1}]
        lappend rows [list {*}$key [llength $l] [median $ps] [worst $ps] [median $pc] [worst $pc]]
    }
    return $rows
}
proc fmtrow {r} {
    lassign $r pin type tab n sm w smp wp
    return [format "| %s | %s | %s | %d | %+.1f | %+.1f | %+.1f | %+.1f |" $pin $type $tab $n $sm $w $smp $wp]
}
if {[info exists argv0] && [file tail $argv0] eq "edf_table.tcl"} {
    set file [lindex $argv 0]
    array set o {-points all -hist "" -label ""}
    array set o [lrange $argv 1 end]
    puts "$o(-label) [file tail $file]"
    puts "| pin | constraint | table | n | signed median ps | worst ps | signed median % | worst % |"
    puts "|---|---|---|---:|---:|---:|---:|---:|"
    foreach r [errors $file $o(-points) $o(-hist)] { puts [fmtrow $r] }
}
