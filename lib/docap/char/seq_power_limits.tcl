# seq_power_limits.tcl --
#
#	The last pool round of a sequential cell's power view: leakage per
#	state (seq_leak.tcl) and the design-rule limits, as the
#	combinational view sets them (power_limits.tcl): max_transition on
#	every pin is the header's default_max_transition; max_capacitance of
#	an output is the load at which our own worst output transition over
#	its arcs and the slews up to max_transition reaches max_transition
#	(docap::power::limits::fromtables), confirmed by a fresh delay run of
#	that arc at that load and slew (the grid's last load where the tables
#	never reach it).

namespace eval ::docap::seq::power::limits {
    namespace export attach
}

# docap::seq::power::limits::attach --
#
#	Leakage, cell_leakage_power and max_capacitance of sequential cells,
#	their runs in one pool round.
#
# Arguments:
#	kit	kit dict
#	res	dict cell -> characterisation (outputs with timings)
#	fs	dict cell -> function (docap::seq::char::Prepare)
#
# Results:
#	The dict with leakage and cell_leakage_power per cell, and
#	max_capacitance and maxcap (fromtables's dict plus measured, the
#	fresh run's transition, and err, its relative distance from
#	max_transition) per output.

proc ::docap::seq::power::limits::attach {kit res fs} {
    set mt [dict get $kit default_max_transition]
    set ts [dict get $kit time_scale]
    set derate [dict get $kit slew_derate_from_library]
    set cells [dict keys $res]
    # confirmation points, one deck per cell
    set decks {}; set cinfo {}
    foreach cell $cells {
        set f [dict get $fs $cell]
        set pts {}; set refs {}; set n 0
        dict for {o od} [dict get $res $cell outputs] {
            if {![llength [dict get $od timings]]} continue
            set m [::docap::power::limits::fromtables [dict get $od timings] $mt]
            set t [lindex [dict get $od timings] [dict get $m ti]]
            lassign [::docap::seq::char::Points $kit $cell $f [dict create out $o rel [dict get $t related_pin] \
                slews [list [dict get $m slew]] loads [list [dict get $m load]]]] p1 m1
            incr n
            set ids {}
            foreach pt $p1 mm $m1 {
                set where [lindex $mm 1]
                if {[lindex $where 3] ne [dict get $t timing_type] || [lindex $where 4] ne [dict get $t timing_sense]} continue
                set oe [lindex $mm 2]
                if {($oe eq "rise") != ([dict get $m table] eq "rise_transition")} continue
                dict set pt id m${n}_[dict get $pt id]
                lappend pts $pt
                lappend ids [dict get $pt id]
            }
            lappend refs [list $o $m $ids]
        }
        if {[llength $pts]} {
            lappend decks [lindex [::docap::seq::deck::deck $kit [::docap::netlist::get $kit $cell] $pts "$cell max_capacitance confirmation"] 0]
            lappend cinfo [list $cell $refs]
        }
    }
    lassign [::docap::seq::leak::infos $kit [dict filter $fs script {c f} {expr {$c in $cells}}]] ldecks linfos
    set runs [::docap::seq::leak::Runs $decks $ldecks "sequential leakage and max_capacitance"]
    set leak [::docap::seq::leak::Collect $kit [lrange $runs [llength $decks] end] $linfos]
    foreach r [lrange $runs 0 [expr {[llength $decks] - 1}]] ci $cinfo {
        lassign $ci cell refs
        foreach ref $refs {
            lassign $ref o m ids
            set x ""
            foreach id $ids {
                set tr [expr {[lindex [dict get [::docap::ngspice::values $r [list $id] 2] $id] 1] / $ts / $derate}]
                if {$x eq "" || $tr > $x} { set x $tr }
            }
            dict set m measured $x
            dict set m err [expr {($x - $mt) / $mt}]
            dict set res $cell outputs $o max_capacitance [dict get $m load]
            dict set res $cell outputs $o maxcap $m
        }
    }
    foreach cell $cells {
        set l [dict get $leak $cell]
        dict set res $cell leakage $l
        set vs [lmap s $l {dict get $s value}]
        dict set res $cell cell_leakage_power [expr {[::tcl::mathop::+ {*}$vs] / [llength $vs]}]
    }
    return $res
}
