# device.tcl --
#
#	Two hypotheses at the level of one device, for the widths the nine
#	cells use (tclsh studies/fidelity_hyp/device.tcl ?-corner tt?):
#	- the model bin: the saturation current (|Vgs| = |Vds| = Vdd,
#	  Vbs = 0) of each width as drawn and 0.01 % either side, so that a
#	  width on a bin's edge is simulated in each of the two bins;
#	- the source/drain resistance: the same device with nrs/nrd of a
#	  shared (0.14 um) and an end (0.265 um) diffusion.
#	Each device carries the length of diffusion of an end finger
#	(sa = sb = 0.265 um, sd = 0.28 um) and Magic's areas for it. One
#	ngspice run (-b) of one deck with the kit's models as docap's decks
#	use them (docap::kit's model library and section, .option
#	scale=1e-6).

set here [file dirname [file normalize [info script]]]
lappend auto_path [file join [file dirname [file dirname $here]] lib]
package require docap
set o [docap::util::parseargs device.tcl {corner tt dir /tmp/docap-fidelity-device} $argv]
set k [docap::kit -corner [dict get $o corner] -netlist spice]
set vdd [dict get $k vdd]
file mkdir [dict get $o dir]

set devs {
    nfet_01v8 0.42 nfet_01v8 0.52 nfet_01v8 0.65
    pfet_01v8_hvt 0.42 pfet_01v8_hvt 0.79 pfet_01v8_hvt 1.0
}
set L [list "* device.tcl: saturation current per width, bin and nrs/nrd" \
    ".lib \"[dict get $k model_lib]\" [dict get $k model_section]" \
    ".temp [dict get $k temp]" ".option scale=1e-6" "vdd vdd 0 $vdd"]
set names {}
set n 0
foreach {m w} $devs {
    set p [string match p* $m]
    foreach {var f nrs} {drawn 1 {} lo 0.9999 {} hi 1.0001 {} rshared 1 0.14 rend 1 0.265} {
        set ww [format %.6g [expr {$w * $f}]]
        set ar [format %.6g [expr {$ww * 0.265}]]
        set pr [format %.6g [expr {2 * (0.265 + $ww)}]]
        set extra ""
        if {$nrs ne ""} {
            set sq [format %.4g [expr {$nrs / $ww}]]
            set extra " nrs=$sq nrd=$sq"
        }
        incr n
        # drain node through its own 0 V source, the current read there
        if {$p} {
            lappend L "vm$n d$n 0 0" "X$n d$n 0 vdd vdd sky130_fd_pr__$m w=$ww l=0.15 ad=$ar as=$ar pd=$pr ps=$pr sa=0.265 sb=0.265 sd=0.28$extra"
        } else {
            lappend L "vm$n vdd d$n 0" "X$n d$n vdd 0 0 sky130_fd_pr__$m w=$ww l=0.15 ad=$ar as=$ar pd=$pr ps=$pr sa=0.265 sb=0.265 sd=0.28$extra"
        }
        lappend names [list $n $m $w $var]
    }
}
lappend L ".control" "op"
foreach r $names { lappend L "echo DEV [lindex $r 0] \$&i(vm[lindex $r 0])" }
lappend L ".endc" ".end"
set deck [file join [dict get $o dir] device.sp]
set f [open $deck w]; puts $f [join $L \n]; close $f
set out [exec ngspice -b $deck 2>@1]
if {[regexp -nocase -line {^.*(warning|error).*$} $out bad]} {
    puts stderr "device.tcl: ngspice on $deck: $bad"; exit 1
}
set id [dict create]
foreach {- i v} [regexp -all -inline -line {^DEV (\d+) (\S+)} $out] { dict set id $i [expr {abs($v)}] }
if {[dict size $id] != [llength $names]} {
    puts stderr "device.tcl: $deck gave [dict size $id] of [llength $names] currents"; exit 1
}
set commit [string trim [exec git -C [file dirname [file dirname $here]] rev-parse --short HEAD]]
puts "Saturation current (uA) at [dict get $k corner] ([dict get $k model_section]), |Vgs| = |Vds| = $vdd V; change against the width as drawn. Made by `tclsh studies/fidelity_hyp/device.tcl [join $argv]` at commit $commit.\n"
puts "| device | W (um) | drawn | W -0.01 % | W +0.01 % | nrs=nrd 0.14/W | nrs=nrd 0.265/W |"
puts "|---|---:|---:|---:|---:|---:|---:|"
foreach {m w} $devs {
    set rows [lmap r $names {expr {[lindex $r 1] eq $m && [lindex $r 2] eq $w ? [lindex $r 0] : [continue]}}]
    set i0 [dict get $id [lindex $rows 0]]
    set line "| $m | $w | [format %.2f [expr {$i0 * 1e6}]]"
    foreach r [lrange $rows 1 end] {
        append line [format " | %+.3f %%" [expr {100.0 * ([dict get $id $r] - $i0) / $i0}]]
    }
    puts "$line |"
}
