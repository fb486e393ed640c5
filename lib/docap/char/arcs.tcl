# arcs.tcl --
#
#	Logic function, three-state condition and timing arcs of a cell,
#	derived from the transistor netlist by ngspice DC runs (never copied
#	from a shipped Liberty). A truth table is a dict output -> list of
#	levels (0, 1 or Z), indexed by input vector: bit (n-1-i) of the index is
#	the level of input i in netlist order.

namespace eval ::docap::arcs {
    namespace export truth function arcs minimise alters dcdeck
    variable cache [dict create]
    # a pull of 1 Mohm: leakage of off devices (< 1 nA) moves a driven
    # node by less than 1 mV; a floating node follows the pull.
    variable rpull 1meg
}

# docap::arcs::truth --
#
#	Simulate every input vector of a cell at DC.
#
# Arguments:
#	kit	a kit dict
#	cell	full cell name
#
# Results:
#	dict: inputs, outputs, table (output -> list of 0/1/Z per vector).
#	A level that is neither a rail nor Z is an error naming the vector.

proc ::docap::arcs::truth {kit cell} {
    variable cache
    variable rpull
    set nl [::docap::netlist::get $kit $cell]
    # the corner's section, temperature and supply too: the truth runs of
    # one corner are never replayed for another
    set key [list {*}[::docap::kit::memokey $kit] $cell [dict get $nl file]]
    if {[dict exists $cache $key]} { return [dict get $cache $key] }
    ::docap::topology::check $kit $cell
    set ins [dict get $nl inputs]
    set outs [dict get $nl outputs]
    set n [llength $ins]
    set vdd [dict get $kit vdd]
    set r [lindex [::docap::ngspice::run [list [truthdeck $kit $cell]] "truth $cell"] 0]
    set keys {}
    for {set v 0} {$v < (1 << $n)} {incr v} { lappend keys t${v}_lo t${v}_hi }
    set vals [::docap::ngspice::values $r $keys [llength $outs]]
    set table [dict create]
    set lo [expr {0.1 * $vdd}]; set hi [expr {0.9 * $vdd}]
    set k 0
    foreach o $outs {
        set col {}
        for {set v 0} {$v < (1 << $n)} {incr v} {
            set a [lindex [dict get $vals t${v}_lo] $k]
            set b [lindex [dict get $vals t${v}_hi] $k]
            if {$a < $lo && $b < $lo} { lappend col 0
            } elseif {$a > $hi && $b > $hi} { lappend col 1
            } elseif {$a < $lo && $b > $hi} { lappend col Z
            } else {
                return -code error "docap: $cell output $o is neither driven nor high-impedance at [VectorText $ins $v] (pulled low: [format %.3f $a] V, pulled high: [format %.3f $b] V) in deck [dict get $r deck]"
            }
        }
        dict set table $o $col
        incr k
    }
    set res [dict create inputs $ins outputs $outs table $table]
    Check $cell $res
    dict set cache $key $res
    return $res
}

# docap::arcs::truthdeck --
#
#	The DC deck of a cell's truth table.
#
# Arguments:
#	kit	a kit dict
#	cell	full cell name
#
# Results:
#	The deck text.

proc ::docap::arcs::truthdeck {kit cell} {
    variable rpull
    ::docap::topology::check $kit $cell
    set nl [::docap::netlist::get $kit $cell]
    set ins [dict get $nl inputs]
    set outs [dict get $nl outputs]
    set n [llength $ins]
    set vdd [dict get $kit vdd]
    set src {}; set pulls {}
    foreach p $ins { lappend src "VIN_$p $p 0 0" }
    foreach o $outs { lappend pulls "RPULL_$o $o pull $rpull" }
    set body {}
    set lets {}
    set k 0
    foreach o $outs { lappend lets "let docap_o$k = v($o)"; incr k }
    set echo {}
    for {set k 0} {$k < [llength $outs]} {incr k} { append echo " \$&docap_o$k" }
    for {set v 0} {$v < (1 << $n)} {incr v} {
        lappend body {*}[alters $ins $v $vdd]
        foreach pv [list 0.0 $vdd] tag {lo hi} {
            lappend body "alter VPULL = $pv" "op" {*}$lets "echo \"DOCAP t${v}_$tag$echo\""
        }
    }
    return [dcdeck $kit $nl "truth table of $cell" truth \
        [dict create INPUTS [join $src \n] PULLS [join $pulls \n] BODY [join $body \n]]]
}

# docap::arcs::dcdeck --
#
#	A deck of a cell from a template that starts with {{HEAD}}.
#
# Arguments:
#	kit	a kit dict
#	nl	the cell's netlist dict
#	title	the deck's title line
#	name	template name
#	map	the template's own placeholders
#
# Results:
#	The deck text.

proc ::docap::arcs::dcdeck {kit nl title name map} {
    set head [::docap::deck::head $kit $nl $title]
    dict set map HEAD [::docap::deck::fill head $head]
    return [::docap::deck::fill $name [dict merge $head $map]]
}

# docap::arcs::alters --
#
#	The control lines that set the input sources VIN_<pin> to a vector.
#
# Arguments:
#	ins	input pins (bit n-1-i is ins[i])
#	v	vector index
#	vdd	the high level
#
# Results:
#	A list of "alter" lines.

proc ::docap::arcs::alters {ins v vdd} {
    set n [llength $ins]
    set out {}
    for {set i 0} {$i < $n} {incr i} {
        set bit [expr {($v >> ($n-1-$i)) & 1}]
        lappend out "alter VIN_[lindex $ins $i] = [expr {$bit ? $vdd : 0.0}]"
    }
    return $out
}

# docap::arcs::VectorText --
#
#	"A=1 B=0" for a vector index.

proc ::docap::arcs::VectorText {ins v} {
    set n [llength $ins]
    set s {}
    for {set i 0} {$i < $n} {incr i} {
        lappend s "[lindex $ins $i]=[expr {($v >> ($n-1-$i)) & 1}]"
    }
    return [join $s " "]
}

# docap::arcs::Support --
#
#	Inputs a column depends on: with Z as its own level, or (driven 1)
#	over driven levels only, Z being a don't-care.

proc ::docap::arcs::Support {ins col {driven 0}} {
    set n [llength $ins]
    set sup {}
    for {set i 0} {$i < $n} {incr i} {
        set m [expr {1 << ($n-1-$i)}]
        for {set v 0} {$v < (1 << $n)} {incr v} {
            if {$v & $m} continue
            set a [lindex $col $v]; set b [lindex $col [expr {$v | $m}]]
            if {$driven && ($a eq "Z" || $b eq "Z")} continue
            if {$a ne $b} { lappend sup [lindex $ins $i]; break }
        }
    }
    return $sup
}

# docap::arcs::Check --
#
#	A three-state output must float for a condition on enable inputs
#	alone, and drive a function of the other inputs; anything else (such as
#	a node that floats only for some data values, a broken pull-up or
#	pull-down) is an error.

proc ::docap::arcs::Check {cell res} {
    set ins [dict get $res inputs]
    dict for {o col} [dict get $res table] {
        if {"Z" ni $col} {
            if {[llength [lsort -unique $col]] == 1} {
                return -code error "docap: $cell output $o is constant [lindex $col 0] for every input vector"
            }
            continue
        }
        set zcol {}
        foreach x $col { lappend zcol [expr {$x eq "Z"}] }
        set zsup [Support $ins $zcol]
        # the data function over driven vectors, Z as don't-care: an input
        # it depends on must not also decide Z.
        set n [llength $ins]
        set dsup [Support $ins $col 1]
        set both {}
        foreach p $zsup { if {$p in $dsup} { lappend both $p } }
        if {[llength $both] || [llength $dsup] == 0} {
            set zv {}
            for {set v 0} {$v < (1 << $n)} {incr v} {
                if {[lindex $col $v] eq "Z"} { lappend zv "\{[VectorText $ins $v]\}" }
            }
            return -code error "docap: $cell output $o floats at [join [lrange $zv 0 3] {, }] but not as a three-state output (floating depends on data inputs [join $dsup {, }]): a broken pull-up or pull-down?"
        }
    }
}

# docap::arcs::minimise --
#
#	Minimal sum of products by Quine-McCluskey with a greedy cover.
#
# Arguments:
#	names	input names (bit n-1-i is names[i])
#	ones	minterm indices where the function is 1
#	dc	don't-care indices
#
# Results:
#	A Liberty expression such as "(A&!B) | (C)".

proc ::docap::arcs::minimise {names ones {dc {}}} {
    set n [llength $names]
    if {[llength $ones] == 0} { return "0" }
    if {[llength $ones] + [llength $dc] == (1 << $n)} { return "1" }
    # an implicant is {value mask}: mask bits are "don't care"
    set cur {}
    foreach m [concat $ones $dc] { lappend cur [list $m 0] }
    set cur [lsort -unique $cur]
    set primes {}
    while {[llength $cur]} {
        set next {}
        set used [dict create]
        foreach a $cur {
            foreach b $cur {
                lassign $a va ma; lassign $b vb mb
                if {$ma != $mb || $va >= $vb} continue
                set d [expr {$va ^ $vb}]
                if {$d & ($d - 1)} continue
                lappend next [list [expr {$va & ~$d}] [expr {$ma | $d}]]
                dict set used $a 1; dict set used $b 1
            }
        }
        foreach a $cur { if {![dict exists $used $a]} { lappend primes $a } }
        set cur [lsort -unique $next]
    }
    # cover the ones: essential primes first, then the widest
    set left $ones
    set chosen {}
    while {[llength $left]} {
        set best ""; set bestn -1
        foreach p $primes {
            lassign $p v m
            set c 0
            foreach x $left { if {($x & ~$m) == $v} { incr c } }
            # prefer essential: a one covered only by this prime
            set ess 0
            foreach x $left {
                if {($x & ~$m) != $v} continue
                set others 0
                foreach q $primes {
                    if {$q eq $p} continue
                    lassign $q qv qm
                    if {($x & ~$qm) == $qv} { set others 1; break }
                }
                if {!$others} { set ess 1; break }
            }
            set score [expr {$c + ($ess ? 1000 : 0) + [Popcount $m]*0.01}]
            if {$score > $bestn} { set bestn $score; set best $p }
        }
        lappend chosen $best
        lassign $best v m
        set nl {}
        foreach x $left { if {($x & ~$m) != $v} { lappend nl $x } }
        set left $nl
    }
    set terms {}
    foreach p [lsort -index 0 -integer -decreasing $chosen] {
        lassign $p v m
        set lits {}
        for {set i 0} {$i < $n} {incr i} {
            set b [expr {1 << ($n-1-$i)}]
            if {$m & $b} continue
            lappend lits [expr {$v & $b ? "" : "!"}][lindex $names $i]
        }
        lappend terms "([join $lits &])"
    }
    return [join $terms " | "]
}

proc ::docap::arcs::Popcount {x} {
    set c 0
    while {$x} { incr c [expr {$x & 1}]; set x [expr {$x >> 1}] }
    return $c
}

# docap::arcs::function --
#
#	Liberty function and three_state strings of an output.
#
# Arguments:
#	kit	a kit dict
#	cell	full cell name
#	pin	output pin
#
# Results:
#	dict: function, three_state ("" when the output always drives).

proc ::docap::arcs::function {kit cell pin} {
    set tt [truth $kit $cell]
    if {![dict exists $tt table $pin]} {
        return -code error "docap: \"$pin\" is not an output of $cell (outputs: [join [dict get $tt outputs] {, }])"
    }
    set ins [dict get $tt inputs]
    set col [dict get $tt table $pin]
    set ones {}; set zs {}
    set v 0
    foreach x $col {
        if {$x eq "1"} { lappend ones $v } elseif {$x eq "Z"} { lappend zs $v }
        incr v
    }
    set f [minimise $ins $ones $zs]
    set ts ""
    if {[llength $zs]} { set ts [minimise $ins $zs] }
    return [dict create function $f three_state $ts]
}

# docap::arcs::arcs --
#
#	Timing arcs of a cell.
#
# Arguments:
#	kit	a kit dict
#	cell	full cell name
#
# Results:
#	A list of dicts: related_pin, pin, timing_type (combinational,
#	three_state_enable, three_state_disable), timing_sense
#	(positive_unate, negative_unate), vectors (list of side-input
#	dicts pin -> 0/1, one per sensitising vector), and for each vector the
#	output edge of a rising input (rise, fall, or for three-state
#	arcs z_rise, z_fall, rise_z, fall_z).

proc ::docap::arcs::arcs {kit cell} {
    set tt [truth $kit $cell]
    set ins [dict get $tt inputs]
    set n [llength $ins]
    set out {}
    foreach o [dict get $tt outputs] {
        set col [dict get $tt table $o]
        for {set i 0} {$i < $n} {incr i} {
            set pin [lindex $ins $i]
            set m [expr {1 << ($n-1-$i)}]
            set groups [dict create]
            for {set v 0} {$v < (1 << $n)} {incr v} {
                if {$v & $m} continue
                set a [lindex $col $v]; set b [lindex $col [expr {$v | $m}]]
                if {$a eq $b} continue
                set side [dict create]
                for {set j 0} {$j < $n} {incr j} {
                    if {$j == $i} continue
                    dict set side [lindex $ins $j] [expr {($v >> ($n-1-$j)) & 1}]
                }
                if {$a ne "Z" && $b ne "Z"} {
                    set key [list combinational [expr {$b eq "1" ? "positive_unate" : "negative_unate"}]]
                    set edge [expr {$b eq "1" ? "rise" : "fall"}]
                } elseif {$a eq "Z"} {
                    # input rising takes the output out of Z: enable, positive
                    set key [list three_state_enable positive_unate]
                    set edge z_to_$b
                } else {
                    set key [list three_state_disable negative_unate]
                    set edge ${a}_to_z
                }
                dict lappend groups $key [list $side $edge]
            }
            dict for {key lst} $groups {
                lassign $key type sense
                set vecs {}; set edges {}
                foreach x $lst { lappend vecs [lindex $x 0]; lappend edges [lindex $x 1] }
                lappend out [dict create related_pin $pin pin $o timing_type $type \
                    timing_sense $sense vectors $vecs edges $edges]
            }
        }
    }
    return [Merge3 $out]
}

# docap::arcs::Merge3 --
#
#	Three-state arcs for both edges of an enable pin. The arcs found
#	from a rising input are: three_state_enable (active-high enable,
#	such as einvp's TE: a rising edge enables) or three_state_disable
#	(active-low, TE_B: a rising edge disables). The opposite edge makes
#	the other arc, added here with the per-vector output edges turned
#	round. Liberty's sense of an enable pin is the sense of the edge
#	that makes the arc: for an active-high enable, enable positive_unate
#	and disable negative_unate; for an active-low one, enable
#	negative_unate and disable positive_unate (measure::TablePoints
#	drives the rising input for a positive_unate disable or enable and
#	the falling one otherwise).

proc ::docap::arcs::Merge3 {arcs} {
    set out {}
    foreach a $arcs {
        switch -- [dict get $a timing_type] {
            three_state_enable { dict set a timing_sense positive_unate }
            three_state_disable { dict set a timing_sense positive_unate }
        }
        lappend out $a
    }
    set extra {}
    foreach a $out {
        set type [dict get $a timing_type]
        if {$type eq "combinational"} continue
        set other [expr {$type eq "three_state_enable" ? "three_state_disable" : "three_state_enable"}]
        set has 0
        foreach b $out {
            if {[dict get $b timing_type] eq $other &&
                [dict get $b related_pin] eq [dict get $a related_pin] &&
                [dict get $b pin] eq [dict get $a pin]} { set has 1 }
        }
        if {$has} continue
        set e $a
        dict set e timing_type $other
        dict set e timing_sense negative_unate
        set ed {}
        foreach x [dict get $a edges] {
            if {[regexp {^(.)_to_z$} $x -> lvl]} {
                lappend ed z_to_$lvl
            } elseif {[regexp {^z_to_(.)$} $x -> lvl]} {
                lappend ed ${lvl}_to_z
            } else {
                return -code error "docap: three-state arc [dict get $a related_pin] -> [dict get $a pin] has output edge \"$x\""
            }
        }
        dict set e edges $ed
        lappend extra $e
    }
    return [concat $out $extra]
}
