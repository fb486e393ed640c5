# topology.tcl --
#
#	What kind of cell a netlist is, before docap reads a truth table from
#	it: a cell with no signal pins (tap, decap, fill) is physical-only and
#	is not simulated; a cell whose outputs hold state (latch, flip-flop) is
#	not supported yet. Both are decided from the netlist and our own
#	ngspice runs, never from the cell's name or the shipped Liberty.
#
#	Sequential detection has two steps. The netlist is split into
#	channel-connected components (nodes joined through a device's drain
#	and source, the rails excluded); component X drives component Y when a
#	node of X is the gate of a device of Y. A strongly connected set of
#	components with an edge inside it is a feedback loop. For a cell with
#	loops, one node of every loop is held by .ic at 0 V in one deck and at
#	Vdd in the other during the operating point that starts a transient,
#	then released, for every input vector: an output that ends at a
#	different rail in the two decks keeps its previous value. A loop that
#	forgets the held level at every vector is harmless and the cell is
#	read as combinational.

namespace eval ::docap::topology {
    namespace export check loops holds
    variable cache [dict create]
    # settling time after the held node is released (s): several gate
    # delays of the slowest hd cell, far below any leakage time constant
    variable settle 2e-9
}

# docap::topology::check --
#
#	Refuse a cell docap cannot characterise yet.
#
# Arguments:
#	kit	a kit dict
#	cell	full cell name
#
# Results:
#	Empty for a combinational cell; an error for a physical-only cell
#	("tapvpwrvgnd_1: physical-only cell (no signal pins): not
#	simulated"), a sequential one ("dlxtp_1: sequential cell (output
#	holds state): not supported yet", with the vector and the loop), or
#	one docap lacks a capability for (docap::library::capable).

proc ::docap::topology::check {kit cell} {
    variable cache
    set nl [::docap::netlist::get $kit $cell]
    # a capability docap lacks (a second supply, a macro, an input that
    # drives no output): the message every entry point gives
    ::docap::library::capable $kit $cell
    set key [list {*}[::docap::kit::memokey $kit] [dict get $nl file] $cell]
    if {![dict exists $cache $key]} {
        dict set cache $key [Classify $kit $cell $nl]
    }
    lassign [dict get $cache $key] kind detail
    set short [regsub "^[dict get $kit lib]__" $cell ""]
    switch -- $kind {
        physical {
            return -code error "docap: $short: physical-only cell (no signal pins): not simulated"
        }
        sequential {
            return -code error "docap: $short: sequential cell (output holds state): not supported yet ($detail)"
        }
    }
    return
}

# docap::topology::Classify --
#
#	{kind detail}: kind is combinational, physical or sequential.

proc ::docap::topology::Classify {kit cell nl} {
    if {![llength [dict get $nl inputs]] && ![llength [dict get $nl outputs]]} {
        return [list physical ""]
    }
    set loops [loops $nl]
    if {![llength $loops]} { return [list combinational ""] }
    set h [holds $kit $cell $loops]
    if {$h eq ""} { return [list combinational ""] }
    return [list sequential "$h; feedback through [join [lmap l $loops {join [lrange $l 0 5] ,}] { and }]"]
}

# docap::topology::loops --
#
#	Feedback loops of a netlist.
#
# Arguments:
#	nl	a netlist dict
#
# Results:
#	A list, one per loop (a strongly connected set of channel-connected
#	components with an edge inside it), of its nodes sorted, the node
#	held in simulation first: a node of the loop that gates a device of
#	the loop. Empty for a feedback-free netlist.

proc ::docap::topology::loops {nl} {
    set rails [concat [dict get $nl power] [dict get $nl ground] [dict get $nl wells]]
    # channel-connected components by union-find over drain-source
    set par [dict create]
    foreach d [dict get $nl devices] {
        foreach t {d s} {
            set n [dict get $d $t]
            if {$n ni $rails && ![dict exists $par $n]} { dict set par $n $n }
        }
        set a [dict get $d d]; set b [dict get $d s]
        if {$a ni $rails && $b ni $rails} {
            set ra [Find $par $a]; set rb [Find $par $b]
            if {$ra ne $rb} { dict set par $ra $rb }
        }
    }
    set comp [dict create]
    dict for {n -} $par { dict set comp $n [Find $par $n] }
    # edges: the component of a gate node -> the component of the device
    set succ [dict create]
    dict for {n c} $comp { dict set succ $c {} }
    set gates [dict create]
    foreach d [dict get $nl devices] {
        set g [dict get $d g]
        if {![dict exists $comp $g]} continue
        set to ""
        foreach t {d s} {
            if {[dict exists $comp [dict get $d $t]]} { set to [dict get $comp [dict get $d $t]] }
        }
        if {$to eq ""} continue
        set from [dict get $comp $g]
        if {$to ni [dict get $succ $from]} { dict lappend succ $from $to }
        dict lappend gates [list $from $to] $g
    }
    set out {}
    foreach scc [Tarjan $succ] {
        # the gate nodes on edges inside the set; none: no loop
        set held {}
        foreach a $scc {
            foreach b $scc {
                if {[dict exists $gates [list $a $b]]} { lappend held {*}[dict get $gates [list $a $b]] }
            }
        }
        if {![llength $held]} continue
        set first [lindex [lsort -dictionary -unique $held] 0]
        set nodes {}
        dict for {n c} $comp { if {$c in $scc && $n ne $first} { lappend nodes $n } }
        lappend out [concat [list $first] [lsort -dictionary $nodes]]
    }
    return $out
}

# docap::topology::Find --
#
#	Union-find root of a node.

proc ::docap::topology::Find {par n} {
    while {[dict get $par $n] ne $n} { set n [dict get $par $n] }
    return $n
}

# docap::topology::Tarjan --
#
#	Strongly connected components of a graph (dict node -> successors).

proc ::docap::topology::Tarjan {succ} {
    set index [dict create]; set low [dict create]
    set stack {}; set on [dict create]; set out {}
    set i 0
    dict for {v -} $succ {
        if {[dict exists $index $v]} continue
        # iterative depth-first search: frames {node next-successor-index}
        set frames [list [list $v 0]]
        dict set index $v $i; dict set low $v $i; incr i
        lappend stack $v; dict set on $v 1
        while {[llength $frames]} {
            lassign [lindex $frames end] u k
            set ss [dict get $succ $u]
            if {$k < [llength $ss]} {
                lset frames end 1 [expr {$k + 1}]
                set w [lindex $ss $k]
                if {![dict exists $index $w]} {
                    dict set index $w $i; dict set low $w $i; incr i
                    lappend stack $w; dict set on $w 1
                    lappend frames [list $w 0]
                } elseif {[dict exists $on $w]} {
                    dict set low $u [expr {min([dict get $low $u], [dict get $index $w])}]
                }
                continue
            }
            set frames [lrange $frames 0 end-1]
            if {[llength $frames]} {
                set p [lindex $frames end 0]
                dict set low $p [expr {min([dict get $low $p], [dict get $low $u])}]
            }
            if {[dict get $low $u] == [dict get $index $u]} {
                set c {}
                while 1 {
                    set w [lindex $stack end]
                    set stack [lrange $stack 0 end-1]
                    dict unset on $w
                    lappend c $w
                    if {$w eq $u} break
                }
                lappend out $c
            }
        }
    }
    return $out
}

# docap::topology::holds --
#
#	Simulate whether an output keeps its previous value.
#
# Arguments:
#	kit	a kit dict
#	cell	full cell name
#	loops	the result of loops (the first node of each is held)
#
# Results:
#	"" when every output settles to the same level whichever level the
#	loops started from; else a text naming the first output and vector
#	that keep it ("Q is 0 or 1 as before at D=0 GATE=0").

proc ::docap::topology::holds {kit cell loops} {
    set nl [::docap::netlist::get $kit $cell]
    set ins [dict get $nl inputs]
    set outs [dict get $nl outputs]
    set n [llength $ins]
    set vdd [dict get $kit vdd]
    set decks [list [holddeck $kit $cell $loops 0.0] [holddeck $kit $cell $loops $vdd]]
    set rs [::docap::ngspice::run $decks "state check $cell"]
    set keys {}
    for {set v 0} {$v < (1 << $n)} {incr v} { lappend keys h$v }
    set lo [::docap::ngspice::values [lindex $rs 0] $keys [llength $outs]]
    set hi [::docap::ngspice::values [lindex $rs 1] $keys [llength $outs]]
    for {set v 0} {$v < (1 << $n)} {incr v} {
        foreach o $outs a [dict get $lo h$v] b [dict get $hi h$v] {
            if {abs($a - $b) > 0.5 * $vdd} {
                return "$o is [Level $a $vdd] or [Level $b $vdd] as before at [::docap::arcs::VectorText $ins $v]"
            }
        }
    }
    return ""
}

proc ::docap::topology::Level {x vdd} {
    return [expr {$x < 0.5 * $vdd ? 0 : 1}]
}

# docap::topology::holddeck --
#
#	The deck of holds for one starting level.
#
# Arguments:
#	kit	a kit dict
#	cell	full cell name
#	loops	the result of loops
#	level	the voltage the first node of each loop starts from
#
# Results:
#	The deck text.

proc ::docap::topology::holddeck {kit cell loops level} {
    variable settle
    set nl [::docap::netlist::get $kit $cell]
    set ins [dict get $nl inputs]
    set outs [dict get $nl outputs]
    set n [llength $ins]
    set vdd [dict get $kit vdd]
    set src {}
    foreach p $ins { lappend src "VIN_$p $p 0 0" }
    # a weak pull to mid-rail: a floating output reads the same in both
    foreach o $outs { lappend src "RPULL_$o $o mid 1meg" }
    lappend src "VMID mid 0 [expr {0.5 * $vdd}]"
    set ic {}
    foreach l $loops { lappend ic ".ic v(xdut.[lindex $l 0])=$level" }
    set lets {}; set echo {}
    set k 0
    foreach o $outs {
        lappend lets "meas tran docap_o$k find v($o) at=$settle"
        append echo " \$&docap_o$k"
        incr k
    }
    set body {}
    for {set v 0} {$v < (1 << $n)} {incr v} {
        lappend body {*}[::docap::arcs::alters $ins $v $vdd]
        lappend body "tran [expr {$settle / 200.0}] $settle" {*}$lets \
            "echo \"DOCAP h$v$echo\"" "destroy all"
    }
    return [::docap::arcs::dcdeck $kit $nl "state check of $cell, loops start at $level V" hold \
        [dict create INPUTS [join $src \n] IC [join $ic \n] BODY [join $body \n]]]
}
