# isolation.tcl --
#
#	Isolation cells: which cells are, and which pin is the enable and
#	which the data, read from the netlist and our own truth table (or a
#	latch's function from docap::seq), never from the shipped Liberty.
#
#	What tells an isolation cell from an AND gate is not in its devices:
#	lpflow_inputiso0p_1's subckt is and2b_1's device for device, SLEEP
#	where and2b_1 has A_N, and lpflow_isobufsrc_1 is an AND of A and
#	!SLEEP as and2b is. It is the name of the port on the netlist's
#	.subckt line: the kit's power-management enables SLEEP (active high)
#	and SLEEP_B (active low). That name says which pin is the enable and
#	its active level; the cell's own behaviour then has to agree, or the
#	cell is an error: at the enable's active level every output is one
#	constant whatever the data pins (a combinational cell's truth table),
#	or the output holds its state whatever the data (a latch whose
#	enable that pin is: lpflow_inputisolatch_1, closed while SLEEP_B is
#	low); at the other level the data pins reach the output. The other
#	inputs are the data pins.

namespace eval ::docap::isolation {
    namespace export of
    # enable port names of the kit's netlists -> their active level
    variable enables {SLEEP 1 SLEEP_B 0}
}

# docap::isolation::of --
#
#	The isolation role of a cell's pins.
#
# Arguments:
#	kit	a kit dict
#	cell	full cell name
#	seqf	the function of a sequential cell (docap::seq::function), or
#		"" for a combinational cell (its truth table is read)
#
# Results:
#	"" for a cell that is not an isolation cell, else a dict enable
#	(pin), active (its isolating level) and data (the other inputs); an
#	error naming the cell and pin when the enable's name and the cell's
#	behaviour disagree.

proc ::docap::isolation::of {kit cell {seqf ""}} {
    variable enables
    set ins [dict get [::docap::netlist::get $kit $cell] inputs]
    set en ""
    foreach p $ins {
        if {[dict exists $enables $p]} {
            if {$en ne ""} {
                return -code error "docap: $cell has two isolation enables ($en, $p)"
            }
            set en $p
        }
    }
    if {$en eq ""} { return "" }
    set act [dict get $enables $en]
    set data [lsearch -all -inline -not -exact $ins $en]
    set short [regsub "^[dict get $kit lib]__" $cell ""]
    set why "pin $en of $short is named as an isolation enable active [expr {$act ? "high" : "low"}]"
    if {$seqf ne ""} {
        # a latch closed (holding) at the enable's active level
        if {[dict get $seqf kind] ne "latch" || [dict get $seqf clock] ne $en} {
            return -code error "docap: $why, but the cell is a [dict get $seqf kind] clocked by [dict get $seqf clock]"
        }
        set open [expr {[dict get $seqf edge] eq "rise" ? 1 : 0}]
        if {$open == $act} {
            return -code error "docap: $why, but the latch is open (follows its data) while $en is $act"
        }
        return [dict create enable $en active $act data [dict get $seqf data]]
    }
    set tt [::docap::arcs::truth $kit $cell]
    set n [llength $ins]
    set i [lsearch -exact $ins $en]
    set m [expr {1 << ($n - 1 - $i)}]
    dict for {o col} [dict get $tt table] {
        set forced {}; set free {}
        for {set v 0} {$v < (1 << $n)} {incr v} {
            if {(($v & $m) != 0) == $act} { lappend forced [lindex $col $v] } else { lappend free [lindex $col $v] }
        }
        set lv [lsort -unique $forced]
        if {[llength $lv] != 1 || $lv ni {0 1}} {
            return -code error "docap: $why, but output $o is not one constant while $en is $act (levels [join $lv {, }])"
        }
        if {[llength [lsort -unique $free]] < 2} {
            return -code error "docap: $why, but output $o does not follow the data while $en is [expr {1 - $act}]"
        }
    }
    return [dict create enable $en active $act data $data]
}
