# edf_hist.tcl -- which history sets each entry, how far apart the
# histories are, and the error against the kit with one vector or one
# clock phase alone, from edf_run.tcl's result files.
#   tclsh studies/edfxtp_setup/edf_hist.tcl FILE ?-points {{i j} ...}?
source [file join [file dirname [file normalize [info script]]] edf_table.tcl]
set file [lindex $argv 0]
array set o {-points all}
array set o [lrange $argv 1 end]
set fh [open $file]; set d [read $fh]; close $fh
set ts [dict get $d ts]
# the vector of a history (its side pins and IQ), its phase
proc vec {h} { regexp {history ([^,]*),} $h -> v; return $v }
proc phase {h} { return [expr {[string match "*short*" $h] ? "short" : "long"}] }
set acc [dict create]
foreach r [dict get $d records] {
    if {$o(-points) ne "all" && [list [dict get $r i] [dict get $r j]] ni $o(-points)} continue
    set key [list [dict get $r pin] [regsub {_rising} [dict get $r type] ""] [regsub {_constraint} [dict get $r table] ""]]
    dict lappend acc $key $r
}
puts "[file tail $file]: per table, the history that sets the entry (count), the spread between"
puts "histories (max - min, median / worst, ps), and the signed median / worst error (ps) against the"
puts "kit of docap's worst and of each vector or phase alone"
puts ""
puts "| pin | constraint | table | sets the entry | spread median / worst | all histories | vector A | vector B | least of the vectors | long phase only | short phase only |"
puts "|---|---|---|---|---:|---:|---:|---:|---:|---:|---:|"
dict for {key rs} $acc {
    set sets [dict create]; set spread {}
    set err [dict create]
    foreach r $rs {
        set k [dict get $r kit]; set v [dict get $r ours]
        set hs [dict get $r histories]
        set best ""; set bv -1e9; set vals {}
        foreach h $hs {
            lassign $h name x
            lappend vals $x
            if {$x > $bv} { set bv $x; set best $name }
            dict lappend byvec([vec $name]) $key $x
        }
        dict incr sets "[vec $best], [phase $best]"
        lappend spread [expr {([tcl::mathfunc::max {*}$vals] - [tcl::mathfunc::min {*}$vals]) * $ts / 1e-12}]
        dict lappend err all [expr {($v - $k) * $ts / 1e-12}]
        # per vector and per phase: the worst of those histories
        set pv [dict create]; set pp [dict create]
        foreach h $hs {
            lassign $h name x
            set a [vec $name]; set p [phase $name]
            if {![dict exists $pv $a] || $x > [dict get $pv $a]} { dict set pv $a $x }
            if {![dict exists $pp $p] || $x > [dict get $pp $p]} { dict set pp $p $x }
        }
        dict for {a x} $pv { dict lappend err "vec $a" [expr {($x - $k) * $ts / 1e-12}] }
        # the least of the vectors (each the worst of its phases)
        dict lappend err least [expr {([tcl::mathfunc::min {*}[dict values $pv]] - $k) * $ts / 1e-12}]
        dict for {p x} $pp { dict lappend err $p [expr {($x - $k) * $ts / 1e-12}] }
    }
    set vecs [lsort [lsearch -all -inline [dict keys $err] "vec *"]]
    if {[llength $vecs] < 2} { lappend vecs - }
    set cols {}
    foreach c [list all {*}$vecs least long short] {
        if {![dict exists $err $c]} { lappend cols "-"; continue }
        set l [dict get $err $c]
        lappend cols [format "%s%+.1f / %+.1f" [expr {[string match "vec *" $c] ? "[string range $c 4 end]: " : ""}] [median $l] [worst $l]]
    }
    set s [join [lmap {a n} $sets {string cat "$a ($n)"}] "; "]
    puts [format "| %s | %s | %s | %s | %.1f / %.1f | %s |" {*}$key $s [median $spread] [tcl::mathfunc::max {*}$spread] [join $cols { | }]]
}
