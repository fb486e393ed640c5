# magic.test --
#
#	Tests of docap::magic: Magic extraction of sky130_fd_sc_hd cells with
#	parasitic capacitors (-netlist magic).

package require tcltest
namespace import tcltest::*

set repo [file dirname [file dirname [file normalize [info script]]]]
set auto_path [linsert $auto_path 0 [file join $repo lib]]
package require docap
if {[info commands ::docap::magic::extract] eq ""} {
    source [file join $repo lib docap kit magic.tcl]
}

testConstraint magic [expr {[auto_execok magic] ne "" && [auto_execok ngspice] ne ""
    && [file exists /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/mag]}]

# scratch files go to $TMPDIR (or /tmp), never into the checkout
set tmp [expr {[info exists ::env(TMPDIR)] && $::env(TMPDIR) ne "" ? $::env(TMPDIR) : "/tmp"}]

# a fresh cache for this file
set cache [file join $tmp docap-magic-cache-[pid]]
file delete -force $cache
set ::docap::ngspice::cachedir $cache

if {[testConstraint magic]} {
    set kit [::docap::kit::open {pdk sky130A lib sky130_fd_sc_hd corner tt netlist magic pdk_root "" temp "" vdd ""}]
    set fa sky130_fd_sc_hd__fa_1
}

# snapshot of a folder: sorted {name mtime size} of every file
proc snapshot {dir} {
    set s {}
    foreach p [lsort [glob -nocomplain -directory $dir *]] {
        lappend s [list [file tail $p] [file mtime $p] [file size $p]]
    }
    return $s
}

# the sorted {model W L} of a netlist's transistors, W and L in nm
proc sizes {nl} {
    set s {}
    foreach d [dict get $nl devices] {
        lappend s [list [dict get $d model] [expr {round([dict get $d w]*1e9)}] [expr {round([dict get $d l]*1e9)}]]
    }
    return [lsort $s]
}

# the 50% delay A->Y (rise and fall) of clkinv_1 with a given netlist
proc invdelay {kit nl} {
    set head [::docap::deck::fill head [::docap::deck::head $kit $nl "magic sanity [dict get $nl file]"]]
    set vdd [dict get $kit vdd]
    set h [expr {$vdd/2}]
    set deck "$head
VA A 0 PULSE(0 $vdd 100p 20p 20p 1n 2n)
CL Y 0 2f
.tran 1p 2.2n
.control
set noaskquit
run
meas tran tf trig v(A) val=$h rise=1 targ v(Y) val=$h fall=1
meas tran tr trig v(A) val=$h fall=1 targ v(Y) val=$h rise=1
echo DOCAP tf \$&tf
echo DOCAP tr \$&tr
.endc
.end
"
    set r [lindex [::docap::ngspice::run [list $deck] "magic sanity"] 0]
    set v [::docap::ngspice::values $r {tf tr}]
    return [list [dict get $v tf] [dict get $v tr]]
}

test magic-1.0 {mag folder unchanged by an extraction, none cached} -constraints magic -setup {
    set before [snapshot [dict get $kit mag_dir]]
} -body {
    file delete -force [file join $cache magic]
    ::docap::magic::extract $kit $fa
    ::docap::magic::extract $kit sky130_fd_sc_hd__clkinv_1
    expr {[snapshot [dict get $kit mag_dir]] eq $before}
} -result 1

test magic-1.1 {extraction and Magic's work files are in the cache} -constraints magic -body {
    set n [::docap::magic::extract $kit $fa]
    set dir [file dirname [dict get $n file]]
    list [string equal [file dirname $dir] [file join $cache magic]] \
        [file exists [file join $dir $fa.ext]] [file tail [dict get $n file]]
} -result [list 1 1 sky130_fd_sc_hd__fa_1.spice]

test magic-2.0 {fa_1: ports in the kit's order, C lines, scale} -constraints magic -body {
    set n [::docap::netlist::get $kit $fa]
    set p [::docap::netlist::parse [dict get $kit cell_spice] $fa]
    list [expr {[dict get $n ports] eq [dict get $p ports]}] \
        [expr {[llength [dict get $n caps]] > 10}] \
        [dict get $n scale] [dict get $n inputs] [dict get $n outputs]
} -result {1 1 1e-6 {A B CIN} {COUT SUM}}

test magic-2.1 {fa_1: transistor sizes equal the kit's netlist} -constraints magic -body {
    set n [::docap::magic::extract $kit $fa]
    set p [::docap::netlist::parse [dict get $kit cell_spice] $fa]
    list [llength [dict get $n devices]] [expr {[sizes $n] eq [sizes $p]}] \
        [lindex [sizes $n] 0]
} -result {28 1 {sky130_fd_pr__nfet_01v8 420 150}}

test magic-2.2 {fa_1: junction areas and perimeters present, in m^2 and m} -constraints magic -body {
    set n [::docap::magic::extract $kit $fa]
    set bad {}
    foreach d [dict get $n devices] {
        foreach k {ad as} {
            set v [dict get $d $k]
            if {!($v > 1e-14 && $v < 1e-11)} { lappend bad [dict get $d name] $k $v }
        }
        foreach k {pd ps} {
            set v [dict get $d $k]
            if {!($v > 1e-7 && $v < 1e-5)} { lappend bad [dict get $d name] $k $v }
        }
    }
    set bad
} -result {}

test magic-2.3 {parasitic capacitors are in a sane range} -constraints magic -body {
    set n [::docap::magic::extract $kit $fa]
    set tot 0.0
    foreach c [dict get $n caps] { set tot [expr {$tot + [lindex $c 3]}] }
    expr {$tot > 1e-15 && $tot < 1e-13}
} -result 1

test magic-3.0 {clkinv_1 simulates; extracted delays exceed the plain ones} -constraints magic -body {
    set c sky130_fd_sc_hd__clkinv_1
    set p [::docap::netlist::parse [dict get $kit cell_spice] $c]
    set n [::docap::magic::extract $kit $c]
    lassign [invdelay $kit $p] pf pr
    lassign [invdelay $kit $n] mf mr
    list [expr {$pf > 0 && $pr > 0}] [expr {$mf > $pf && $mr > $pr}] \
        [expr {$mf < 2*$pf && $mr < 2*$pr}]
} -result {1 1 1}

test magic-4.0 {reordered ports are rewritten to the kit's order} -setup {
    set d [file join $tmp docap-magic-rw-[pid]]
    file mkdir $d
    set f [open [file join $d in.spice] w]
    puts $f "* test\n.subckt c1 Y VGND\n+ A VPWR\nX0 Y A VGND VGND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15\nC0 Y A 1f\n.ends"
    close $f
} -body {
    ::docap::magic::Rewrite c1 [file join $d in.spice] [file join $d out.spice] {A VGND VPWR Y}
    dict get [::docap::netlist::parse [file join $d out.spice] c1] ports
} -cleanup {
    file delete -force $d
} -result {A VGND VPWR Y}

test magic-4.1 {a port set that differs is an error} -setup {
    set d [file join $tmp docap-magic-rw-[pid]]
    file mkdir $d
    set f [open [file join $d in.spice] w]
    puts $f ".subckt c1 A Y VSUBS\n.ends"
    close $f
} -body {
    ::docap::magic::Rewrite c1 [file join $d in.spice] [file join $d out.spice] {A Y}
} -cleanup {
    file delete -force $d
} -returnCodes error -result {docap: Magic extraction of c1 has ports {A Y VSUBS}, the kit's netlist {A Y}}

test magic-4.2 {a node only zero-valued capacitors touch, and a resistor from a node to itself, are dropped; other zero capacitors stay} -setup {
    set d [file join $tmp docap-magic-rw-[pid]]
    file mkdir $d
    set f [open [file join $d in.spice] w]
    puts $f ".subckt c1 A Y VGND\nX0 Y A VGND VGND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15\nR0 Y Y sky130_fd_pr__res_generic_m5 w=3.02 l=5m\nC0 pad Y 0\nC1 A pad 0 \$ **FLOATING\nC2 A Y 0\nC3 Y VGND 1f\n.ends"
    close $f
} -body {
    ::docap::magic::Rewrite c1 [file join $d in.spice] [file join $d out.spice] {A Y VGND}
    set f [open [file join $d out.spice]]; set t [read $f]; close $f
    lsort [regexp -all -inline -line {^[XRC]\d+} $t]
} -cleanup {
    file delete -force $d
} -result {C2 C3 X0}

test magic-4.3 {probe_p_8: its leakage operating points balance once the metal-5 pad node and the self-looped resistor are dropped (both states positive; before, a singular matrix and 5.86 pA lost)} -constraints magic -body {
    set k [docap::kit -corner tt -netlist magic]
    set c [docap::kit::fullname $k probe_p_8]
    set l [dict get [docap::power::leakage::states $k [list $c]] $c]
    list [llength $l] [llength [lmap s $l { if {[dict get $s value] > 0} { set s } else continue }]]
} -result {2 2}

# -netlist magic_rc: Magic's extraction with wiring resistance
proc kitvalue {k cell from to tab si ci} {
    set c [docap::liberty::cellblock [dict get $k liberty] $cell]
    foreach p [docap::liberty::groups $c pin] {
        if {[lindex [dict get $p name] 0] ne $to} continue
        foreach t [docap::liberty::groups $p timing] {
            if {[docap::liberty::attr $t related_pin ""] ne $from || [docap::liberty::attr $t when ""] ne ""} continue
            set g [lindex [docap::liberty::groups $t $tab] 0]
            return [lindex [docap::liberty::numbers [lindex [docap::liberty::attr $g values] $si]] $ci]
        }
    }
    error "no $tab $from->$to in $cell"
}

test magic-6.0 {magic_rc: inv_16's file holds wiring resistors, its devices are the kit's, its pins A and Y, its Liberty named _magic_rc} -constraints magic -body {
    set k [docap::kit -corner tt -netlist magic_rc]
    set c [docap::kit::fullname $k inv_16]
    set nl [docap::netlist::get $k $c]
    set f [open [dict get $nl file]]; set nres [regexp -all -line {^R\d+ } [read $f]]; close $f
    set plain [docap::netlist::parse [dict get $k cell_spice] $c]
    list [expr {$nres > 100}] [expr {[sizes $nl] eq [sizes $plain]}] [dict get $nl inputs] [dict get $nl outputs] [docap::liberty::libname $k spice]
} -result {1 1 A Y docap_sky130_fd_sc_hd__tt_025C_1v80_spice_magic_rc}

test magic-6.1 {magic_rc: inv_16 A->Y at the kit's fourth slew and largest load within 10 % of the kit on both edges (tied to GAPS.md as magic_rc/inv_16), where the C-only extraction is more than 10 % fast} -constraints magic -body {
    set res {}
    set rc {}
    foreach net {magic magic_rc} {
        set k [docap::kit -corner tt -netlist $net]
        set c [docap::kit::fullname $k inv_16]
        set g [docap::kit::grid $k $c Y A]
        set si 3; set ci [expr {[llength [dict get $g loads]] - 1}]
        set d [lindex [dict get [docap::delay inv_16 A Y -slew [lindex [dict get $g slews] $si] -load [lindex [dict get $g loads] $ci] -print 0] spice] 1]
        foreach tab {cell_rise cell_fall} {
            set kv [kitvalue $k $c A Y $tab $si $ci]
            set e [expr {([dict get $d $tab] - $kv) / $kv}]
            puts "  inv_16 $net $tab: [format %.4f [dict get $d $tab]] ns, kit [format %.4f $kv] ([format %+.1f [expr {100*$e}]] %)"
            if {$net eq "magic"} {
                lappend res $net $tab [expr {abs($e) <= 0.10}]
            } else {
                lappend rc $tab [format %+.1f%% [expr {100*$e}]] [expr {abs($e) <= 0.10}]
            }
        }
    }
    docap::gaps::judge magic_rc/inv_16 [expr {[lindex $rc 2] && [lindex $rc 5]}] "[lindex $rc 0] [lindex $rc 1], [lindex $rc 3] [lindex $rc 4]"
    set res
} -result {magic cell_rise 0 magic cell_fall 0}

test magic-6.2 {magic_rc: leakage from the C-only extraction's DC runs (nand2_8's 0.021 ohm wiring resistors leave pA unresolved), the same values as -netlist magic} -constraints magic -body {
    set v {}
    foreach net {magic magic_rc} {
        set k [docap::kit -corner tt -netlist $net]
        set c [docap::kit::fullname $k nand2_8]
        dict set v $net [lmap s [dict get [docap::power::leakage::states $k [list $c]] $c] {dict get $s value}]
        dict set d $net [lindex [docap::power::leakage::deck $k $c] 0]
    }
    list [llength [dict get $v magic_rc]] [expr {[dict get $v magic] eq [dict get $v magic_rc]}] [expr {[dict get $d magic] eq [dict get $d magic_rc]}]
} -result {4 1 1}

test magic-5.0 {a cell with no layout is an error naming it} -constraints magic -body {
    ::docap::magic::extract $kit sky130_fd_sc_hd__nosuch_1
} -returnCodes error -match glob -result {docap: no layout for cell "sky130_fd_sc_hd__nosuch_1": *}

test magic-5.1 {a Magic failure is an error naming the cell and Magic's message} -constraints magic -setup {
    set bad [file join $tmp docap-badmag-[pid]]
    file mkdir $bad
    set f [open [file join $bad $fa.mag] w]; puts $f "not a layout"; close $f
    set badkit $kit
    dict set badkit mag_dir $bad
} -body {
    ::docap::magic::extract $badkit $fa
} -cleanup {
    file delete -force $bad
} -returnCodes error -match glob -result {docap: Magic extraction of sky130_fd_sc_hd__fa_1 failed: loaded cell is "*", expected sky130_fd_sc_hd__fa_1 (File sky130_fd_sc_hd__fa_1 contained format error) (log *}

test magic-5.2 {a failed extraction leaves no cache entry} -constraints magic -body {
    glob -nocomplain -directory [file join $cache magic] *.tmp*
} -result {}

test magic-5.3 {a Magic holding the cell's layout open (another docap process extracting it, any Magic on the machine) does not stop the extraction: Magic's file lock made it open the .mag read-only and read no cell ("loaded cell is \"\"")} -constraints magic -setup {
    set cell sky130_fd_sc_hd__inv_2
    set hold [file join $tmp docap-hold-[pid]]
    file mkdir $hold
    set f [open [file join $hold hold.tcl] w]
    puts $f "load [file join [dict get $kit mag_dir] $cell.mag]\nputs DOCAP-HELD\nflush stdout\nafter 8000\nquit -noprompt"
    close $f
    set hpid [exec env PDK_ROOT=[dict get $kit pdk_root] MAGTYPE=mag [::docap::magic::binary] -dnull -noconsole \
        -rcfile [dict get $kit magicrc] < [file join $hold hold.tcl] > [file join $hold hold.log] 2>@1 &]
    for {set i 0} {$i < 300} {incr i} {
        set f [open [file join $hold hold.log]]; set t [read $f]; close $f
        if {[string match *DOCAP-HELD* $t]} break
        after 100
    }
} -body {
    # the layout is locked by the holding Magic while docap extracts it
    # (/proc/locks: a lock on the .mag's inode)
    file stat [file join [dict get $kit mag_dir] $cell.mag] ms
    set f [open /proc/locks]; set locks [read $f]; close $f
    set locked [regexp -line ":$ms(ino) " $locks]
    set nl [::docap::magic::extract $kit $cell]
    list $locked [lsort [dict get $nl ports]]
} -cleanup {
    # the holding Magic ends by itself (a child never reaped stays a
    # zombie: its state Z counts as ended)
    foreach p $hpid {
        for {set i 0} {$i < 150} {incr i} {
            if {[catch {open /proc/$p/stat} f]} break
            set st [lindex [split [read $f]] 2]; close $f
            if {$st eq "Z"} break
            after 200
        }
    }
    file delete -force $hold
} -result {1 {A VGND VNB VPB VPWR Y}}

file delete -force $cache
cleanupTests
