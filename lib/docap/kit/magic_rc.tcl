# magic_rc.tcl --
#
#	The parts of a Magic extraction with wiring resistance (-netlist
#	magic_rc) that follow Magic's run (docap::magic::extract): the
#	capacitors of the C-only extraction put on the RC file's nodes, and
#	the check that extresist extracted every net a transistor touches.

# docap::magic::RcCaps --
#
#	The capacitors of an RC extraction replaced by those of the C-only
#	extraction of the same cell. extresist moves every coupling
#	capacitor to the substrate on both of its nets and ext2spice keeps
#	the original coupling capacitor where a piece of the net keeps the
#	net's name, so the RC file counts coupling twice on the port nets
#	(Magic issue 550): inv_16 reads 20.7 fF of parasitics against 9.6 fF
#	C-only, and its input pin 7-13 % above the kit where the C-only
#	extraction is within 8 %. Each end of a C-only capacitor goes to the
#	node of the RC file that bears its net's name (a port: the label is
#	the network's drive point). A net inside the cell has no such node:
#	ext2spice names its pieces <net>.n0, <net>.t0, ... with the net's
#	trailing "#" dropped; the end goes to the piece on which the RC file
#	itself puts the most capacitance (the first by name of equal ones, or
#	of all where the RC file puts none). Sharing the capacitor out over
#	a net's eight heaviest pieces instead, in proportion, moved no
#	measured value of mux2i_4, a221oi_2 or fa_1 by more than 0.03 % and
#	took mux2i_4's runs 44 % more CPU (reports/fidelity.md, section 11).
#	A net that no transistor of the C-only netlist touches (a well with
#	no tap, as in lpflow_lsbuf_lh_isowell_4) keeps its own node, as in
#	the C-only netlist; any other net found in neither form is an error:
#	no capacitor is dropped.
#
# Arguments:
#	path	the RC netlist (rewritten in place)
#	conly	the C-only netlist of the cell
#
# Results:
#	None; an error naming the capacitor whose net the RC file lacks.

proc ::docap::magic::RcCaps {path conly} {
    set f [open $path]; set lines [split [read $f] \n]; close $f
    set kept {}; set nodes [dict create]; set weight [dict create]
    foreach l $lines {
        set w [Words $l]
        set kind [string toupper [string index [lindex $w 0] 0]]
        if {$kind eq "C"} {
            if {[llength $w] < 4 || [catch {::docap::netlist::Value [lindex $w 3]} v]} {
                return -code error "docap: RC extraction $path: capacitor line not understood: \"$l\""
            }
            foreach n [lrange $w 1 2] {
                dict set weight $n [expr {([dict exists $weight $n] ? [dict get $weight $n] : 0.0) + $v}]
            }
            continue
        }
        if {[string match -nocase .subckt* $l]} {
            foreach n [lrange $w 2 end] { if {[string first = $n] < 0} { dict set nodes $n 1 } }
        } elseif {$kind eq "R"} {
            foreach n [lrange $w 1 2] { dict set nodes $n 1 }
        } elseif {$kind in {X M}} {
            foreach n [lrange $w 1 4] { dict set nodes $n 1 }
        }
        lappend kept $l
    }
    # one pass over the C-only netlist: its capacitor lines, and the nets
    # that touch a transistor
    set f [open $conly]; set ct [read $f]; close $f
    set clines {}; set devnets [dict create]
    foreach l [split $ct \n] {
        set w [Words $l]
        set kind [string toupper [string index [lindex $w 0] 0]]
        if {$kind in {X M}} {
            foreach n [lrange $w 1 4] { dict set devnets $n 1 }
        } elseif {$kind eq "C" && [llength $w] >= 4} {
            lappend clines $w
        }
    }
    set caps {}; set ninner 0; set nalone 0
    foreach w $clines {
        if {[catch {::docap::netlist::Value [lindex $w 3]}]} {
            return -code error "docap: C-only extraction $conly: capacitor [lindex $w 0] has no value: \"[lindex $w 3]\""
        }
        set ends {}
        foreach n [lrange $w 1 2] {
            if {[dict exists $nodes $n]} {
                lappend ends $n
                continue
            }
            set p [Heaviest $nodes $weight $n]
            if {$p ne ""} {
                lappend ends $p
                incr ninner
            } elseif {![dict exists $devnets $n]} {
                # a net no transistor touches (a well with no tap):
                # extresist has nothing to write for it; it keeps its
                # node as in the C-only netlist
                lappend ends $n
                incr nalone
            } else {
                return -code error "docap: RC extraction $path: net \"$n\" of capacitor [lindex $w 0] of the C-only extraction is not in the RC file"
            }
        }
        lappend caps "[lindex $w 0] [lindex $ends 0] [lindex $ends 1] [lindex $w 3]"
    }
    set end [lsearch -regexp -nocase $kept {^\.ends}]
    set note "* docap: capacitors of the C-only extraction in place of the RC file's ($ninner ends on the heaviest piece of a net inside the cell, $nalone on nets no transistor touches)"
    set kept [linsert $kept $end $note {*}$caps]
    ::docap::util::write_atomic $path [join $kept \n]
}

# docap::magic::Heaviest --
#
#	The piece of net n (in the RC file, named <n>.<...> or, with n's
#	trailing "#" dropped, <stem>.<...>) on which the RC file puts the
#	most capacitance; the first by name of equal ones, or of all when
#	none carries any; "" when the RC file has no piece of n.

proc ::docap::magic::Heaviest {nodes weight n} {
    set pieces {}
    foreach stem [lsort -unique [list $n [string trimright $n #]]] {
        set pat [string map {* \\* ? \\? [ \\[ ] \\] \\ \\\\} $stem].*
        lappend pieces {*}[lsearch -all -inline -glob [dict keys $nodes] $pat]
    }
    set best ""; set most -1.0
    foreach p [lsort -unique $pieces] {
        set c [expr {[dict exists $weight $p] ? [dict get $weight $p] : 0.0}]
        if {$c > $most} { set best $p; set most $c }
    }
    return $best
}

# docap::magic::CheckRc --
#
#	An RC extraction has wiring resistance on every net a transistor
#	touches: each drain, gate and source of the file's transistors is a
#	node of a resistor network (extresist names them <net>.t<i>). A
#	terminal on no resistor is a net extresist did not extract (as when
#	it ran on no cell, and only extract's own pass over the port nets
#	put resistors in the file).
#
# Arguments:
#	cell	full cell name
#	nl	the RC netlist dict
#
# Results:
#	None; an error naming the first terminal on no resistor.

proc ::docap::magic::CheckRc {cell nl} {
    set onr [dict create]; set devs {}
    foreach l [split [dict get $nl text] \n] {
        set w [Words $l]
        switch -- [string toupper [string index [lindex $w 0] 0]] {
            R { foreach n [lrange $w 1 2] { dict set onr $n 1 } }
            X - M { lappend devs [lrange $w 0 3] }
        }
    }
    foreach d $devs {
        foreach n [lrange $d 1 3] t {drain gate source} {
            if {![dict exists $onr $n]} {
                return -code error "docap: RC extraction of $cell ([dict get $nl file]): the $t of transistor [lindex $d 0] (net $n) is on no resistor: extresist did not extract that net"
            }
        }
    }
}
