# zload.tcl --
#
#	The load of a three-state output. Liberty's load index is the net's
#	capacitance as a timing tool sums it, and a tool adds the
#	`capacitance` of every pin on the net, the driving three-state pin's
#	own included. The kit's tables of its three-state cells follow this:
#	their load index is the external load plus the output pin's
#	capacitance (ebufn_2: timing index_2 starts at 0.0032537 pF, its
#	power index_2 at 0.0005, its Z pin's capacitance is 0.002754; the
#	same holds for all thirteen ebufn/einvn/einvp cells of hd and none
#	other). A point at load index L is therefore simulated with
#	L - C_Z outside the cell, C_Z being the disabled output's
#	capacitance that docap measures and writes
#	(docap::power::leakage::outcap), so that our tables and our pin
#	capacitance agree the way the kit's do. Simulated with L outside,
#	the einv and ebufn cells' delay and transition came out 15-40 %
#	high on the Magic netlists (reports/library.md, before this fix).

namespace eval ::docap::zload {
    namespace export offsets offset
    # {kit memokey cell output} -> C_Z (library capacitance units)
    variable memo [dict create]
}

# docap::zload::Key --
#
#	The memo key of an output under a kit: its files, section, exact
#	temperature and supply and Liberty (docap::kit::memokey).

proc ::docap::zload::Key {kit cell o} {
    list {*}[::docap::kit::memokey $kit] $cell $o
}

# docap::zload::offsets --
#
#	Measure (one pool round, cached) the disabled capacitance of every
#	three-state output the jobs drive and remember it for the process.
#
# Arguments:
#	kit	kit dict
#	jobs	table jobs (dicts with cell, arc, slews)
#
# Results:
#	Empty; docap::zload::offset answers afterwards.

proc ::docap::zload::offsets {kit jobs} {
    variable memo
    set want {}; set seen [dict create]
    foreach job $jobs {
        set cell [dict get $job cell]
        set o [dict get $job arc pin]
        set key [Key $kit $cell $o]
        if {[dict exists $memo $key] || [dict exists $seen $key]} continue
        dict set seen $key 1
        set fn [::docap::arcs::function $kit $cell $o]
        if {![dict exists $fn three_state] || [dict get $fn three_state] eq ""} {
            dict set memo $key 0.0
            continue
        }
        lappend want [list $cell $o [slew $kit $cell $o]]
    }
    if {![llength $want]} return
    dict for {co c} [::docap::power::leakage::outcap $kit $want] {
        lassign $co cell o
        dict set memo [Key $kit $cell $o] $c
    }
    return
}

# docap::zload::pin --
#
#	The measured capacitance of a three-state output as a pin group
#	holds it (offsets must have seen the output).
#
# Results:
#	dict {capacitance rise_capacitance fall_capacitance}, empty for an
#	output that is not three-state.

proc ::docap::zload::pin {kit cell o} {
    variable memo
    set c [dict get $memo [Key $kit $cell $o]]
    if {$c eq "0.0"} { return {} }
    dict create capacitance [dict get $c capacitance] rise_capacitance [dict get $c rise] \
        fall_capacitance [dict get $c fall]
}

# docap::zload::slew --
#
#	The input slew of a three-state output's capacitance runs: the one
#	of the cell's input-capacitance points (characterise.tcl), on the
#	grid of the first arc into the output.
#
# Arguments:
#	kit	kit dict
#	cell	full cell name
#	o	output pin
#
# Results:
#	The slew in library time units.

proc ::docap::zload::slew {kit cell o} {
    foreach a [::docap::arcs::arcs $kit $cell] {
        if {[dict get $a pin] ne $o} continue
        set g [::docap::kit::grid $kit $cell $o [dict get $a related_pin]]
        return [lindex [dict get $g slews] $::docap::characterise::capslew_index]
    }
    return -code error "docap: $cell has no timing arc into $o"
}

# docap::zload::offset --
#
#	The capacitance to take off a load index of an output (0 unless it
#	is a three-state output); offsets must have seen the output.
#
# Arguments:
#	kit	kit dict
#	cell	full cell name
#	o	output pin
#
# Results:
#	C_Z in library capacitance units.

proc ::docap::zload::offset {kit cell o} {
    variable memo
    set key [Key $kit $cell $o]
    if {![dict exists $memo $key]} {
        return -code error "docap: the three-state load offset of $cell $o was not measured (docap::zload::offsets)"
    }
    set c [dict get $memo $key]
    if {$c eq "0.0"} { return 0.0 }
    dict get $c capacitance
}

# docap::zload::external --
#
#	The load simulated outside the cell for a load index.
#
# Arguments:
#	kit	kit dict
#	cell	full cell name
#	o	output pin
#	index	load index (library units)
#
# Results:
#	index - C_Z; an error naming the cell when the index is not above
#	the output's own capacitance.

proc ::docap::zload::external {kit cell o index} {
    set off [offset $kit $cell $o]
    set c [expr {$index - $off}]
    if {!($c > 0)} {
        return -code error "docap: load index $index of $cell $o is not above the output's own measured capacitance [format %.6g $off]: the point has no external load to simulate"
    }
    return $c
}

# docap::zload::grid --
#
#	The grid of an arc into an output: the kit's (docap::kit::grid), and
#	on a three-state output the load axis made of the kit's external
#	loads (the index_2 of the pin's internal_power tables, which the kit
#	gives without the pin's capacitance) plus our measured C_Z, so
#	that each point is simulated at the kit's external load.
#
# Arguments:
#	kit	kit dict
#	cell	full cell name
#	o	output pin
#	rel	related pin
#
# Results:
#	A grid dict {slews loads}.

proc ::docap::zload::grid {kit cell o rel} {
    set g [::docap::kit::grid $kit $cell $o $rel]
    set fn [::docap::arcs::function $kit $cell $o]
    if {![dict exists $fn three_state] || [dict get $fn three_state] eq ""} { return $g }
    offsets $kit [list [dict create cell $cell arc [dict create pin $o]]]
    set cz [offset $kit $cell $o]
    set ext [External $kit $cell $o]
    if {[llength $ext] != [llength [dict get $g loads]]} {
        return -code error "docap: $cell $o: the kit's power load axis ([llength $ext] values) does not match its timing load axis ([llength [dict get $g loads]])"
    }
    dict set g loads [lmap e $ext {format %.6g [expr {$e + $cz}]}]
    return $g
}

# docap::zload::External --
#
#	The kit's external loads of an output: index_2 of the first
#	internal_power table of the pin in the shipped Liberty.

proc ::docap::zload::External {kit cell o} {
    set c [::docap::liberty::cellblock [dict get $kit liberty] $cell]
    foreach p [::docap::liberty::groups $c pin] {
        if {[lindex [dict get $p name] 0] ne $o} continue
        foreach ip [::docap::liberty::groups $p internal_power] {
            foreach tab {rise_power fall_power} {
                foreach g [::docap::liberty::groups $ip $tab] {
                    return [::docap::liberty::numbers [::docap::liberty::attr $g index_2]]
                }
            }
        }
    }
    return -code error "docap: no internal_power table of $cell $o in [dict get $kit liberty] to give the external loads of a three-state output"
}
