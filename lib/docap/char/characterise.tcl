# characterise.tcl --
#
#	The spice view of a set of cells: arcs from the truth table, pin
#	capacitances and NLDM tables from transient runs on the kit's grids.
#	The result is a plain dict the Liberty writer and compare read.

namespace eval ::docap::characterise {
    namespace export cells area each
    # input slew and switching load of the pin-capacitance runs, as a
    # fraction of the kit's grid (index into the sorted grid of the kit,
    # also with -grid dense): the middle point. See reports/pincap.md
    # for the measurement behind it.
    variable capslew_index 3
    variable capload_index 3
    # the pin capacitance written to Liberty: held or switching runs,
    # integrated over the input ramp (see reports/pincap.md)
    variable capkind switching
    variable capwindow ramp
}

# docap::characterise::area --
#
#	Cell area from the kit's LEF (SIZE w BY h), in square microns.

proc ::docap::characterise::area {kit cell} {
    set lef [file join [dict get $kit libdir] lef [dict get $kit lib].lef]
    # the LEF docap::kit::views found (hdll ships lef/<lib>_merged.lef)
    if {[dict exists $kit lef] && [dict get $kit lef] ne ""} { set lef [dict get $kit lef] }
    set t [::docap::liberty::readtext $lef]
    set i [string first "MACRO $cell\n" $t]
    if {$i < 0} { return -code error "docap: no MACRO $cell in $lef" }
    if {![regexp -start $i {SIZE\s+([0-9.]+)\s+BY\s+([0-9.]+)} $t -> w h]} {
        return -code error "docap: no SIZE for $cell in $lef"
    }
    return [expr {$w * $h}]
}

# docap::characterise::cells --
#
#	Characterise cells for the spice view.
#
# Arguments:
#	kit	kit dict
#	cells	full cell names
#	grid	kit (the kit's index_1/index_2), dense (docap::kit::dense:
#		the geometric midpoint of every interval added) or auto
#		(docap::grid::auto: the kit's grid refined until fresh runs at
#		the centre of every cell meet the lookup within 5 %)
#
# Results:
#	dict cell -> dict: area, inputs (pin -> {capacitance rise_capacitance
#	fall_capacitance pincap}), outputs (pin -> {function three_state
#	max_capacitance timings}), where a timing is a dict related_pin
#	timing_type timing_sense index_1 index_2 tables (name -> rows, the
#	worst over the sensitising vectors) and vectors (list of {side
#	tables}). docap::power::attach adds the power view: leakage,
#	cell_leakage_power per cell; internal_power and max_transition per
#	pin; max_capacitance from our own tables (maxcap: how it was found);
#	a three-state output's capacitance.

proc ::docap::characterise::cells {kit cells {grid kit}} {
    variable capslew_index
    variable capload_index
    variable capkind
    variable capwindow
    if {$grid ni {kit dense auto sample}} {
        return -code error "docap::characterise: unknown grid \"$grid\", must be kit, dense, auto or sample"
    }
    # constant (tie) cells: their levels from a DC run, no timing
    # (docap::library::constcell), whatever the grid
    set consts [dict create]; set rest {}
    foreach c $cells {
        if {[::docap::library::isconstant $kit $c]} { dict set consts $c [::docap::library::constcell $kit $c] } else { lappend rest $c }
    }
    if {[dict size $consts]} {
        set parts $consts
        if {[llength $rest]} { set parts [dict merge $parts [cells $kit $rest $grid]] }
        return [dict merge [dict create] {*}[lmap c $cells {list $c [dict get $parts $c]}]]
    }
    # sequential cells: docap::seq (seq_run.tcl), on the kit's grid
    set seqc {}; set comb {}
    foreach c $cells {
        if {[::docap::seq::is $kit $c]} { lappend seqc $c } else { lappend comb $c }
    }
    if {[llength $seqc]} {
        set parts [::docap::seq::char::cells $kit $seqc]
        # an isolation latch (docap::isolation, from the netlist's port
        # names and the latch's function)
        foreach c $seqc {
            dict set parts $c isolation [::docap::isolation::of $kit $c [dict get $parts $c seq]]
        }
        if {[llength $comb]} { set parts [dict merge $parts [cells $kit $comb $grid]] }
        return [dict merge [dict create] {*}[lmap c $cells {list $c [dict get $parts $c]}]]
    }
    if {$grid eq "auto"} { return [::docap::grid::auto $kit [cells $kit $cells kit]] }
    # truth tables of all cells in one pool round
    Truths $kit $cells
    set jobs {}; set jobref {}
    set cappins {}
    set cappoint [dict create]
    set pwrpins {}; set pwrslews [dict create]
    foreach cell $cells {
        set nl [::docap::netlist::get $kit $cell]
        # each pin's capacitance point is on the kit's grid of an arc of
        # its own cell (the first arc the pin drives, else the cell's
        # first arc): a cell's result does not depend on what else runs
        set first ""; set own [dict create]
        foreach a [::docap::arcs::arcs $kit $cell] {
            set g [::docap::kit::grid $kit $cell [dict get $a pin] [dict get $a related_pin]]
            if {$first eq ""} { set first $g }
            if {![dict exists $own [dict get $a related_pin]]} { dict set own [dict get $a related_pin] $g }
            # a three-state output's load axis holds its own capacitance
            set g [::docap::zload::grid $kit $cell [dict get $a pin] [dict get $a related_pin]]
            if {$grid eq "dense"} { set g [::docap::kit::dense $g] }
            if {$grid eq "sample"} { set g [::docap::kit::sample $g] }
            lappend jobs [dict create cell $cell arc $a slews [dict get $g slews] loads [dict get $g loads]]
            lappend jobref [list $cell $a $g]
        }
        foreach p [dict get $nl inputs] {
            set g [expr {[dict exists $own $p] ? [dict get $own $p] : $first}]
            if {$g eq ""} {
                return -code error "docap: $cell has no timing arc, so no grid for the capacitance of $p"
            }
            set slew [lindex [dict get $g slews] $capslew_index]
            set load [lindex [dict get $g loads] $capload_index]
            lappend cappins [list $cell $p $slew $load]
            dict set cappoint [list $cell $p] [list $slew $load]
            # input-pin energy on the slews of the same grid (power.tcl)
            lappend pwrpins [list $cell $p [dict get $g slews]]
            dict set pwrslews [list $cell $p] [dict get $g slews]
        }
    }
    # pin-capacitance and delay points of a pin share its decks (one
    # model load), all in one pool round
    lassign [::docap::measure::PincapPoints $kit $cappins] cpoints cmeta
    lassign [::docap::measure::TablePoints $kit $jobs] tpoints tmeta
    lassign [::docap::power::InputPoints $kit $pwrpins] ppoints pmeta
    set vals [::docap::measure::runpoints $kit [concat $cpoints $tpoints $ppoints] "characterisation"]
    set caps [::docap::measure::PincapResult $kit $cmeta $vals $capwindow]
    set tabs [::docap::measure::TableResult $kit $jobs $tmeta $vals]
    set res [dict create]
    foreach cell $cells {
        set nl [::docap::netlist::get $kit $cell]
        dict set res $cell area [area $kit $cell]
        # an isolation cell (docap::isolation: the netlist's port names
        # and the truth table)
        dict set res $cell isolation [::docap::isolation::of $kit $cell]
        dict set res $cell inputs {}
        foreach p [dict get $nl inputs] {
            set c [dict get $caps [list $cell $p]]
            lassign [dict get $cappoint [list $cell $p]] slew load
            set r [PinCap $c rise $capkind]
            set f [PinCap $c fall $capkind]
            dict set res $cell inputs $p [dict create capacitance [expr {($r+$f)/2.0}] \
                rise_capacitance $r fall_capacitance $f pincap $c slew $slew load $load]
        }
        dict set res $cell outputs {}
        foreach o [dict get $nl outputs] {
            set fn [::docap::arcs::function $kit $cell $o]
            dict set res $cell outputs $o [dict merge $fn [dict create max_capacitance "" timings {}]]
            # a three-state output's own capacitance: its tables' load
            # index includes it (docap::zload)
            if {[dict get $fn three_state] ne ""} {
                ::docap::zload::offsets $kit [list [dict create cell $cell arc [dict create pin $o]]]
                dict set res $cell outputs $o [dict merge [dict get $res $cell outputs $o] [::docap::zload::pin $kit $cell $o]]
            }
        }
    }
    foreach jr $jobref t $tabs {
        lassign $jr cell a g
        set o [dict get $a pin]
        set vecs {}
        dict for {vi vt} $t {
            lappend vecs [dict create side [lindex [dict get $a vectors] $vi] tables $vt]
        }
        set worst [Worst $vecs]
        set tm [dict create related_pin [dict get $a related_pin] timing_type [dict get $a timing_type] \
            timing_sense [dict get $a timing_sense] index_1 [dict get $g slews] index_2 [dict get $g loads] \
            tables $worst vectors $vecs]
        set d [dict get $res $cell outputs $o]
        dict lappend d timings $tm
        set mc [lindex [dict get $g loads] end]
        if {[dict get $d max_capacitance] eq "" || $mc < [dict get $d max_capacitance]} {
            dict set d max_capacitance $mc
        }
        dict set res $cell outputs $o $d
    }
    # the power view: internal energies of the same runs, input-pin
    # energies, leakage, limits (docap::power)
    set res [::docap::power::attach $kit $res $jobref \
        [::docap::power::arcenergy $kit $jobs $tmeta $vals] \
        [::docap::power::inputenergy $kit $pmeta $vals] $pwrslews]
    return $res
}

# docap::characterise::each --
#
#	Characterise cells so that a cell that fails fails alone: all in
#	one pool round, and on an error each cell on its own (the decks
#	that ran are read from the cache, so only a failed cell's decks run
#	again).
#
# Arguments:
#	kit	kit dict
#	cells	full cell names
#	grid	as for cells
#
# Results:
#	dict data (cell -> the cell's dict, as cells gives it, for the
#	cells that succeeded, in the order given) and failed (cell -> the
#	error of its characterisation, which names the pin, edge and cause).

proc ::docap::characterise::each {kit cells {grid kit}} {
    if {![catch {cells $kit $cells $grid} data]} {
        return [dict create data $data failed {}]
    }
    if {[llength $cells] == 1} {
        return [dict create data {} failed [dict create [lindex $cells 0] $data]]
    }
    set ok [dict create]; set failed [dict create]
    foreach c $cells {
        if {[catch {cells $kit [list $c] $grid} d]} {
            dict set failed $c $d
            ::docap::util::progress "$c failed: [lindex [split $d \n] 0]"
        } else {
            dict set ok $c [dict get $d $c]
        }
    }
    return [dict create data $ok failed $failed]
}

# docap::characterise::PinCap --
#
#	The capacitance of one edge written to Liberty: the kind asked for,
#	or the switching value where no held vector exists.

proc ::docap::characterise::PinCap {c dir kind} {
    if {[dict exists $c $dir $kind]} { return [dict get $c $dir $kind] }
    return [dict get $c $dir switching]
}

# docap::characterise::Worst --
#
#	Entry-wise maximum of each table over the sensitising vectors.

proc ::docap::characterise::Worst {vecs} {
    set w [dict create]
    foreach v $vecs {
        dict for {name rows} [dict get $v tables] {
            if {![dict exists $w $name]} { dict set w $name $rows; continue }
            set new {}
            foreach ra [dict get $w $name] rb $rows {
                set r {}
                foreach a $ra b $rb { lappend r [expr {max($a, $b)}] }
                lappend new $r
            }
            dict set w $name $new
        }
    }
    return $w
}

# docap::characterise::Truths --
#
#	Truth tables of several cells, their decks run together.

proc ::docap::characterise::Truths {kit cells} {
    # truth runs are single decks; run them concurrently by preparing
    # the decks through the pool first (their cache makes the per-cell
    # calls below immediate).
    set decks {}
    foreach cell $cells { lappend decks [::docap::arcs::truthdeck $kit $cell] }
    ::docap::ngspice::run $decks "truth tables"
    foreach cell $cells { ::docap::arcs::truth $kit $cell }
}
