# kitref.tcl -- the kit's function, three_state and arc set of a cell, read
# from its shipped Liberty as the reference of a test (never used by docap
# itself), and docap's own, in the same form.

# kitcell --
#	dict funcs (output -> {function three_state}) and arcs (list of
#	{related_pin pin timing_sense timing_type}) of the kit's Liberty.
proc kitcell {k cell} {
    set c [docap::liberty::cellblock [dict get $k liberty] $cell]
    set out [dict create funcs {} arcs {}]
    foreach p [docap::liberty::groups $c pin] {
        set name [lindex [dict get $p name] 0]
        if {[docap::liberty::attr $p direction] ne "output"} continue
        dict set out funcs $name [list [docap::liberty::attr $p function ""] [docap::liberty::attr $p three_state ""]]
        foreach t [docap::liberty::groups $p timing] {
            dict lappend out arcs [list [docap::liberty::attr $t related_pin] $name \
                [docap::liberty::attr $t timing_sense] [docap::liberty::attr $t timing_type combinational]]
        }
    }
    return $out
}

# ourarcs --
#	docap's arcs of a cell of the current kit, in kitcell's form, sorted.
proc ourarcs {cell} {
    set ours {}
    foreach a [docap::arcs $cell] {
        lappend ours [list [dict get $a related_pin] [dict get $a pin] [dict get $a timing_sense] [dict get $a timing_type]]
    }
    return [lsort -unique $ours]
}

# samearcs --
#	"equal", or both arc sets when they differ.
proc samearcs {k cell} {
    set ref [lsort -unique [dict get [kitcell $k [docap::kit::fullname $k $cell]] arcs]]
    set ours [ourarcs $cell]
    expr {$ours eq $ref ? "equal" : "ours $ours kit $ref"}
}

# equal_functions --
#	"equal" when two Liberty functions agree on every vector of ins.
proc equal_functions {ins f g} {
    # Liberty's postfix complement (TE') as a prefix one
    set f [regsub -all {(\w+)'} $f {!\1}]
    set g [regsub -all {(\w+)'} $g {!\1}]
    set n [llength $ins]
    for {set v 0} {$v < (1 << $n)} {incr v} {
        set a {}
        for {set i 0} {$i < $n} {incr i} { lappend a [lindex $ins $i] [expr {($v >> ($n-1-$i)) & 1}] }
        if {$f eq "" && $g eq ""} continue
        if {[libfunc $f $a] != [libfunc $g $a]} { return "differ at $a" }
    }
    return equal
}

# samefunctions --
#	"equal", or what differs, for every output of a cell.
proc samefunctions {k cell} {
    set full [docap::kit::fullname $k $cell]
    set ins [dict get [docap::netlist::get $k $full] inputs]
    set res {}
    dict for {o fs} [dict get [kitcell $k $full] funcs] {
        set ours [docap::function $cell $o]
        foreach x {function three_state} ref $fs {
            set r [equal_functions $ins [dict get $ours $x] $ref]
            if {$r ne "equal"} { lappend res "$o $x: ours [dict get $ours $x], kit $ref, $r" }
        }
    }
    expr {[llength $res] ? [join $res "; "] : "equal"}
}
