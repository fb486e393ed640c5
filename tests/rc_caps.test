# rc_caps.test --
#
#	The parts of the magic_rc netlist that follow Magic's run, on small
#	made-up files (no Magic, no ngspice): docap::magic::RcCaps puts the
#	C-only extraction's capacitors on the RC file's nodes (a port net on
#	its own node, a net inside the cell on the piece where the RC file
#	puts the most capacitance), and
#	docap::magic::CheckRc refuses an RC file where a transistor's
#	drain, gate or source is on no resistor (a net extresist did not
#	extract).

source [file join [file dirname [file normalize [info script]]] common.tcl]

set ::rcdir [file join [expr {[info exists ::env(TMPDIR)] && $::env(TMPDIR) ne "" ? $::env(TMPDIR) : "/tmp"}] docap-rccaps-[pid]]
file mkdir $::rcdir

proc rc_write {name text} {
    set p [file join $::rcdir $name]
    set f [open $p w]; puts -nonewline $f $text; close $f
    return $p
}

# an RC file as ext2spice writes it: port Y on its own node, the net
# a_5_7# inside the cell in three pieces (a_5_7.n0, a_5_7.t0, a_5_7.t1;
# "#" dropped) whose own capacitors weigh 3 : 1 : 0, the net a_9_9# in two
# pieces weighing 1 : 1
set ::rcfile {.subckt cellx A Y VGND VNB
X0 Y.t0 A.t0 a_5_7.t0 VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
X1 a_5_7.t1 a_9_9.t0 VGND.t0 VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
R0 Y Y.t0 10
R1 A A.t0 20
R2 a_5_7.t0 a_5_7.n0 30
R3 a_5_7.n0 a_5_7.t1 40
R4 VGND VGND.t0 5
R5 a_9_9.t0 a_9_9.n0 50
C0 a_5_7.n0 VNB 0.3f
C1 a_5_7.t0 VNB 0.1f
C2 a_9_9.t0 VNB 0.2f
C3 a_9_9.n0 VNB 0.2f
C4 Y VNB 9f
.ends
}

# the capacitors of a rewritten file: {name a b farads}, sorted
proc rc_caps {path} {
    set f [open $path]; set t [read $f]; close $f
    lsort [lmap l [regexp -all -inline -line {^C\S* .*$} $t] {
        lassign [regexp -all -inline {\S+} $l] n a b v
        list $n $a $b [format %.4g [expr {[docap::netlist::Value $v] * 1e15}]]
    }]
}

# 1 when a rewritten file keeps the made-up file's other lines (its
# .subckt line, transistors, resistors and .ends) as they were, in order
proc rc_rest {text} {
    set keep {}
    foreach l [split $::rcfile \n] { if {$l ne "" && ![string match C* $l]} { lappend keep $l } }
    set got {}
    foreach l [split $text \n] { if {$l ne "" && ![string match C* $l] && ![string match {\*} [string index $l 0]]} { lappend got $l } }
    expr {$got eq $keep}
}

test rc_caps-1.1 {a port net's capacitor stays on the port's node; one to a net inside the cell goes to its piece with the most of the RC file's own capacitance (3 of 4 fF); the RC file's capacitors are gone, its other lines kept} -body {
    set rc [rc_write c1.spice $::rcfile]
    set co [rc_write c1c.spice ".subckt cellx A Y VGND VNB\nC1 Y VNB 1.5f\nC2 Y a_5_7# 2f\n.ends\n"]
    docap::magic::RcCaps $rc $co
    set f [open $rc]; set t [read $f]; close $f
    list [rc_caps $rc] [rc_rest $t]
} -result {{{C1 Y VNB 1.5} {C2 Y a_5_7.n0 2}} 1}

test rc_caps-1.2 {the same with the ends in the other order: the piece follows the net, not the end} -body {
    set rc [rc_write c2.spice $::rcfile]
    set co [rc_write c2c.spice ".subckt cellx A Y VGND VNB\nC2 a_5_7# Y 2f\n.ends\n"]
    docap::magic::RcCaps $rc $co
    rc_caps $rc
} -result {{C2 a_5_7.n0 Y 2}}

test rc_caps-1.3 {a capacitor between two nets inside the cell: each end on its net's heaviest piece (a_9_9's two equal: the first by name)} -body {
    set rc [rc_write c3.spice $::rcfile]
    set co [rc_write c3c.spice ".subckt cellx A Y VGND VNB\nC7 a_5_7# a_9_9# 8f\n.ends\n"]
    docap::magic::RcCaps $rc $co
    rc_caps $rc
} -result {{C7 a_5_7.n0 a_9_9.n0 8}}

test rc_caps-1.3b {the same capacitor with its nets in the other order: the same pieces, ends swapped} -body {
    set rc [rc_write c3b.spice $::rcfile]
    set co [rc_write c3bc.spice ".subckt cellx A Y VGND VNB\nC7 a_9_9# a_5_7# 8f\n.ends\n"]
    docap::magic::RcCaps $rc $co
    rc_caps $rc
} -result {{C7 a_9_9.n0 a_5_7.n0 8}}

test rc_caps-1.4 {a net whose pieces carry no capacitor in the RC file: the whole capacitor on its first piece in sorted order} -body {
    set rc [rc_write c4.spice [regsub -all -line {^C[0-3] .*\n} $::rcfile ""]]
    set co [rc_write c4c.spice ".subckt cellx A Y VGND VNB\nC5 a_5_7# VGND 2f\n.ends\n"]
    docap::magic::RcCaps $rc $co
    rc_caps $rc
} -result {{C5 a_5_7.n0 VGND 2}}

test rc_caps-1.5 {a net of the C-only extraction that a transistor touches, in neither form in the RC file, is an error naming the capacitor and the net; no capacitor is dropped} -body {
    set rc [rc_write c5.spice $::rcfile]
    set co [rc_write c5c.spice ".subckt cellx A Y VGND VNB\nX0 Y A a_77_7# VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15\nC1 Y VNB 1f\nC6 a_77_7# VNB 2f\n.ends\n"]
    list [catch {docap::magic::RcCaps $rc $co} e] [string match {*net "a_77_7#" of capacitor C6 of the C-only extraction is not in the RC file*} $e]
} -result {1 1}

test rc_caps-1.7 {a net no transistor of the C-only extraction touches (a well with no tap), not in the RC file: its capacitor keeps the C-only node, and the file's note counts it} -body {
    set rc [rc_write c7.spice $::rcfile]
    set co [rc_write c7c.spice ".subckt cellx A Y VGND VNB\nX0 Y A a_5_7# VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15\nC6 w_n38_261# VNB 2f\n.ends\n"]
    docap::magic::RcCaps $rc $co
    set f [open $rc]; set t [read $f]; close $f
    list [rc_caps $rc] [regexp {0 ends on the heaviest piece of a net inside the cell, 1 on nets no transistor touches} $t] [rc_rest $t]
} -result {{{C6 w_n38_261# VNB 2}} 1 1}

test rc_caps-1.6 {a garbled capacitor value is an error, in the C-only file and in the RC file} -body {
    set rc [rc_write c6.spice $::rcfile]
    set co [rc_write c6c.spice ".subckt cellx A Y VGND VNB\nC1 Y VNB lots\n.ends\n"]
    set a [list [catch {docap::magic::RcCaps $rc $co} e] [string match {*capacitor C1 has no value: "lots"*} $e]]
    set rc [rc_write c6b.spice [string map {"C3 a_9_9.n0 VNB 0.2f" "C3 a_9_9.n0 VNB"} $::rcfile]]
    set co [rc_write c6d.spice ".subckt cellx A Y VGND VNB\nC1 Y VNB 1f\n.ends\n"]
    lappend a [catch {docap::magic::RcCaps $rc $co} e] [string match {*capacitor line not understood: "C3 a_9_9.n0 VNB"*} $e]
} -result {1 1 1 1}

# a made-up RC file whose net a_2_2# has ten pieces a_2_2.n0 ... n9 on a
# chain of resistors, piece i carrying weights(i) fF of the RC file's own
# capacitance
proc rc_ten {weights} {
    set t ".subckt celly A Y VGND VNB\nX0 Y A a_2_2.n0 VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15\nR0 Y Y.t0 1\nR1 A A.t0 1\n"
    for {set i 0} {$i < 9} {incr i} { append t "R[expr {$i + 2}] a_2_2.n$i a_2_2.n[expr {$i + 1}] 10\n" }
    set i 0
    foreach w $weights { append t "C$i a_2_2.n$i VNB ${w}f\n"; incr i }
    append t ".ends\n"
}

test rc_caps-1.8 {a net of ten pieces of unequal capacitance: its capacitor goes to the heaviest, whether the weights rise or fall along the pieces' names} -body {
    set out {}
    foreach weights {{1 2 3 4 5 6 7 8 9 10} {10 9 8 7 6 5 4 3 2 1} {1 2 3 4 10 6 7 8 9 5}} {
        set rc [rc_write ten[incr ::rcn].spice [rc_ten $weights]]
        set co [rc_write ten[incr ::rcn]c.spice ".subckt celly A Y VGND VNB\nC1 a_2_2# VGND 52f\n.ends\n"]
        docap::magic::RcCaps $rc $co
        lappend out [lindex [rc_caps $rc] 0 1]
    }
    set out
} -result {a_2_2.n9 a_2_2.n0 a_2_2.n4}

# docap::magic::CheckRc on a netlist dict of the made-up file (a file of
# its own each time: docap::netlist keeps what it read by path, size and
# time)
proc rc_check {text} {
    set p [rc_write chk[incr ::rcn].spice $text]
    docap::magic::CheckRc cellx [docap::netlist::parse $p cellx 1e-6 1]
}

test rc_caps-2.1 {every drain, gate and source on a resistor: accepted} -body {
    rc_check $::rcfile
} -result {}

test rc_caps-2.2 {one transistor of two with its source on no resistor (the net extresist skipped): refused, naming the transistor, the terminal and the net} -body {
    set t [string map {"a_9_9.t0 VGND.t0 VNB" "a_9_9.t0 a_3_3# VNB"} $::rcfile]
    list [catch {rc_check $t} e] $e
} -match glob -result {1 {docap: RC extraction of cellx (*chk*.spice): the source of transistor X1 (net a_3_3#) is on no resistor: extresist did not extract that net}}

test rc_caps-2.3 {a gate on no resistor (a piece of a net that no resistor joins): refused} -body {
    set t [string map {"a_5_7.t1 a_9_9.t0 VGND.t0" "a_5_7.t1 a_9_9.t4 VGND.t0"} $::rcfile]
    list [catch {rc_check $t} e] [string match {*the gate of transistor X1 (net a_9_9.t4)*} $e]
} -result {1 1}

test rc_caps-2.5 {the first transistor of two, its source on no resistor, the second's terminals all on resistors: refused, naming X0} -body {
    set t [string map {"A.t0 a_5_7.t0 VNB" "A.t0 a_5_7.t8 VNB"} $::rcfile]
    list [catch {rc_check $t} e] [string match {*the source of transistor X0 (net a_5_7.t8)*} $e]
} -result {1 1}

test rc_caps-2.4 {a drain on no resistor: refused} -body {
    set t [string map {"X1 a_5_7.t1" "X1 a_6_6#"} $::rcfile]
    list [catch {rc_check $t} e] [string match {*the drain of transistor X1 (net a_6_6#)*} $e]
} -result {1 1}

file delete -force $::rcdir
cleanupTests
