# library.tcl --
#
#	The whole library at one corner: every cell of the kit's netlist is
#	put in exactly one class, decided from its netlist and our own
#	ngspice runs, never from its name or the shipped Liberty:
#
#	- combinational: characterised by docap::characterise::cells;
#	- sequential: a cell whose outputs hold state (docap::topology),
#	  characterised by docap::seq::char::cells;
#	- physical: no signal pin (tap, fill, decap), or a pin wired to a
#	  diode only (the antenna diode): written with area and pins, no
#	  timing; the diode's pin capacitance is measured (library_extra.tcl);
#	- constant: outputs tied to a rail through a resistor (conb):
#	  function "1"/"0" from a DC run;
#	- refused: what docap cannot characterise, with the capability that
#	  is missing (a second supply, a macro of cells, an input that drives
#	  no output); a cell whose characterisation fails is refused too, its
#	  error kept as the reason, and nothing of it is written.
#
#	The run is pooled: the state checks of every cell with a feedback
#	loop in one pool round, the truth tables in another, then the cells
#	in batches whose decks share the pool; a batch that fails is run
#	again cell by cell (the decks that ran are read from the cache), so
#	one bad cell never stops the others.

namespace eval ::docap::library {
    namespace export classify all run family capability missing capable
    # supplies other than VPWR/VGND/VPB/VNB, and what a cell with one
    # needs that docap lacks
    variable extrasupply {
        KAPWR    "a keep-alive supply (KAPWR) beside VPWR: multi-supply power domains not supported"
        LOWLVPWR "a second, low input supply (LOWLVPWR): level shifters not supported"
        VPWRIN   "a second input supply (VPWRIN): level shifters not supported"
    }
    # cells per batch of one pool round (combinational, sequential)
    variable batch {combinational 12 sequential 6}
    # cells run first (the misses issue 17 names), then the families in
    # turn, so that a run stopped early has covered every family
    variable first {einvp_1 einvn_1 einvn_0 inv_16 clkbuf_16 mux4_1 inv_1 ebufn_1 einvp_8 einvn_8}
    variable progress [dict create]
    # kit files and cell -> what `missing` found (dropped with the
    # other memos when another kit is opened, docap::kit::Forget)
    variable missingmemo [dict create]
}

# docap::library::all --
#
#	Every cell of the kit's netlist.
#
# Arguments:
#	kit	a kit dict
#
# Results:
#	Sorted full names.

proc ::docap::library::all {kit} {
    return [::docap::kit::cellnames $kit]
}

# docap::library::Subckt --
#
#	The kit's subckt text of a cell (plain netlist), as lines.

proc ::docap::library::Subckt {kit cell} {
    set p [dict get $kit cell_spice]
    set out {}; set on 0
    foreach l [::docap::netlist::Lines $p] {
        if {!$on && [regexp "^\\.subckt\\s+[string map {. \\.} $cell]\\s" $l]} { set on 1 }
        if {$on} {
            lappend out $l
            if {[regexp -nocase {^\.ends} $l]} break
        }
    }
    if {![llength $out]} { return -code error "docap: no subckt \"$cell\" in $p" }
    return $out
}

# docap::library::Elements --
#
#	A cell's elements other than transistors, from its kit subckt:
#	a list of {kind nodes model}, kind resistor, diode or cell (an
#	instance of another cell of the library).

proc ::docap::library::Elements {kit cell} {
    set lib [dict get $kit lib]
    set els {}
    foreach l [lrange [Subckt $kit $cell] 1 end-1] {
        set w [regexp -all -inline {\S+} $l]
        if {![string match -nocase X* [lindex $w 0]]} continue
        set nodes {}
        foreach x [lrange $w 1 end] { if {[string first = $x] < 0} { lappend nodes $x } }
        set model [lindex $nodes end]
        set nodes [lrange $nodes 0 end-1]
        if {[string match ${lib}__* $model]} { lappend els [list cell $nodes $model]
        } elseif {[string match *res_* $model]} { lappend els [list resistor $nodes $model]
        } elseif {[string match *diode* $model]} { lappend els [list diode $nodes $model] }
    }
    return $els
}

# docap::library::classify --
#
#	The class of one cell.
#
# Arguments:
#	kit	a kit dict
#	cell	full cell name
#
# Results:
#	dict: class (combinational sequential physical constant refused),
#	reason (why, for every class but combinational), pins (for a
#	physical or constant cell: ports that are not supplies).

proc ::docap::library::classify {kit cell} {
    lassign [Ports $kit $cell] ports signal
    if {![llength $signal]} {
        return [dict create class physical pins {} reason "no signal pins (tap, fill, decap): area and supplies only"]
    }
    # a capability docap lacks: the rule every entry point shares
    set why [missing $kit $cell]
    if {$why ne ""} { return [dict create class refused reason $why pins $signal] }
    set kinds [lsort -unique [lmap e [Elements $kit $cell] {lindex $e 0}]]
    if {[catch {::docap::netlist::get $kit $cell} nl]} {
        # a port no transistor touches: a diode-only pin (physical), a
        # resistor to a rail (constant), else refused with the error
        if {$kinds eq "diode"} {
            return [dict create class physical pins $signal reason "antenna diode: a pin wired to a diode only, no timing (its capacitance measured)"]
        }
        if {$kinds eq "resistor"} {
            return [dict create class constant pins $signal reason "outputs tied to the rails through resistors: constant levels from a DC run"]
        }
        return [dict create class refused pins $signal reason "netlist not read: $nl"]
    }
    if {![llength [dict get $nl inputs]] && ![llength [dict get $nl outputs]]} {
        return [dict create class physical pins {} reason "no signal pins (tap, fill, decap): area and supplies only"]
    }
    if {[catch {::docap::topology::check $kit $cell} err]} {
        if {[string match "*sequential cell*" $err]} {
            regexp {\((.*)\)$} $err -> detail
            return [dict create class sequential pins $signal reason "output holds state ($detail): docap::seq"]
        }
        return [dict create class refused pins $signal reason [regsub {^docap: } $err ""]]
    }
    return [dict create class combinational pins $signal reason ""]
}

# docap::library::Ports --
#
#	A cell's ports in its kit subckt, and those of them that are not
#	supplies: {ports signal}.

proc ::docap::library::Ports {kit cell} {
    set ports [lrange [regexp -all -inline {\S+} [lindex [Subckt $kit $cell] 0]] 2 end]
    set ports [lsearch -all -inline -not -glob $ports *=*]
    set pg $::docap::netlist::pgpins
    return [list $ports [lmap p $ports {expr {$p in $pg ? [continue] : $p}}]]
}

# docap::library::missing --
#
#	The capability docap lacks to characterise a cell, read from its
#	netlist alone, before any simulation: a supply beside VPWR, VGND,
#	VPB and VNB (`extrasupply`: a level shifter's second input supply,
#	a keep-alive supply), a macro of library cells, or an input that
#	drives no output pin. The one rule of every entry point: classify
#	(the whole-library run) and capable (docap::cells,
#	docap::characterise, docap::write_liberty with or without -corners,
#	and every measure through docap::topology::check).
#
# Arguments:
#	kit	a kit dict
#	cell	full cell name
#
# Results:
#	The reason, naming what is missing, or "" (a cell with no signal
#	pin is physical-only, not refused: "").

proc ::docap::library::missing {kit cell} {
    variable missingmemo
    set key [list {*}[::docap::kit::memokey $kit 0] $cell]
    if {![dict exists $missingmemo $key]} {
        dict set missingmemo $key [Missing $kit $cell]
    }
    return [dict get $missingmemo $key]
}

proc ::docap::library::Missing {kit cell} {
    variable extrasupply
    # the kit's subckt; for a cell that is not the kit's (a netlist
    # given by docap::netlist::put) the netlist docap reads
    if {![catch {Ports $kit $cell} pp]} {
        set els [Elements $kit $cell]
    } elseif {![catch {::docap::netlist::get $kit $cell} nl]} {
        set pg $::docap::netlist::pgpins
        set pp [list [dict get $nl ports] [lmap p [dict get $nl ports] {expr {$p in $pg ? [continue] : $p}}]]
        set els {}
    } else {
        return ""
    }
    lassign $pp ports signal
    if {![llength $signal]} { return "" }
    foreach {s why} $extrasupply {
        if {$s in $ports} { return $why }
    }
    set subs [lsort -unique [lmap e $els {expr {[lindex $e 0] eq "cell" ? [lindex $e 2] : [continue]}}]]
    if {[llength $subs]} {
        return "a macro of [llength [lsearch -all -index 0 $els cell]] instances of library cells ([join [lmap s $subs {Short $kit $s}] {, }]), not one cell: hierarchical macros not supported"
    }
    # a netlist docap cannot read is classify's to judge (a diode, a tie
    # cell's resistors): not a capability missing
    if {[catch {::docap::netlist::get $kit $cell} nl]} { return "" }
    if {[llength [dict get $nl inputs]] && ![llength [dict get $nl outputs]]} {
        return "input [join [dict get $nl inputs] {, }] drives no output pin (a supply bleeder switch): no timing arc, its leakage role not modelled"
    }
    return ""
}

# docap::library::capable --
#
#	An error for a cell docap lacks a capability for (missing), the
#	same message from every entry point.
#
# Arguments:
#	kit	a kit dict
#	cell	full cell name
#
# Results:
#	Empty; an error naming the cell and what is missing.

proc ::docap::library::capable {kit cell} {
    set why [missing $kit $cell]
    if {$why ne ""} {
        return -code error "docap: [Short $kit $cell] refused: $why"
    }
}

# docap::library::isconstant --
#
#	Whether a cell is a constant (tie) cell, by classify's own rule: its
#	netlist cannot be read as transistors on every port, and what is on
#	its ports is resistors to the rails. The one test docap::cells,
#	docap::characterise and the whole-library run share.
#
# Arguments:
#	kit	a kit dict
#	cell	full cell name
#
# Results:
#	1 or 0.

proc ::docap::library::isconstant {kit cell} {
    if {![catch {::docap::netlist::get $kit $cell}]} { return 0 }
    if {[catch {classify $kit $cell} r]} { return 0 }
    return [expr {[dict get $r class] eq "constant"}]
}

# docap::library::Prefetch --
#
#	Run the state checks of every cell with a feedback loop in one pool
#	round, so that classify reads them from the cache. A failure here is
#	ignored: classify runs the cell's decks again and keeps the error.

proc ::docap::library::Prefetch {kit cells} {
    set decks {}
    foreach c $cells {
        # a cell refused for a missing capability needs no state check
        if {[catch {missing $kit $c} why] || $why ne ""} continue
        if {[catch {::docap::netlist::get $kit $c} nl]} continue
        if {![llength [dict get $nl outputs]]} continue
        set loops [::docap::topology::loops $nl]
        if {![llength $loops]} continue
        lappend decks [::docap::topology::holddeck $kit $c $loops 0.0] \
            [::docap::topology::holddeck $kit $c $loops [dict get $kit vdd]]
    }
    if {[llength $decks]} { catch {::docap::ngspice::run $decks "state checks"} }
}

# docap::library::run --
#
#	Classify and characterise cells; every cell ends in one class.
#
# Arguments:
#	kit	a kit dict
#	cells	full cell names
#	args	-only classify (DC and topology only: no transient) or all;
#		-save DIR (each cell's result written as DIR/<cell>.dict as
#		soon as its batch ends)
#
# Results:
#	dict cell -> dict class, reason, data (the characterisation, for
#	characterised cells), seconds (wall time of its batch share).

proc ::docap::library::run {kit cells args} {
    variable batch
    variable progress
    set o [::docap::util::parseargs docap::library::run {only all save ""} $args]
    ::docap::util::checkenum docap::cells -only [dict get $o only] {classify all}
    variable savedir [dict get $o save]
    variable savekit $kit
    set t0 [clock milliseconds]
    set progress [dict create]
    Prefetch $kit $cells
    set res [dict create]
    foreach c $cells { dict set res $c [classify $kit $c] }
    if {[dict get $o only] eq "classify"} { return $res }
    # truth tables of the combinational cells in one round; a cell whose
    # truth table or arcs fail is refused with that error
    set comb {}; set seq {}
    set decks {}
    dict for {c r} $res {
        switch -- [dict get $r class] {
            combinational {
                if {[catch {::docap::arcs::truthdeck $kit $c} d]} {
                    Refuse res $c $d
                } else { lappend decks $d; lappend comb $c }
            }
            sequential { lappend seq $c }
        }
    }
    catch {::docap::ngspice::run $decks "truth tables"}
    # physical-only cells: the diode's capacitance; constant cells: a tie
    # cell's levels, its characterisation as docap::characterise gives
    # it (library_extra.tcl)
    dict for {c r} $res {
        switch -- [dict get $r class] {
            physical {
                if {[catch {Extra $kit $c $r} d]} { Refuse res $c $d } else { dict set res $c extra $d }
            }
            constant {
                if {[catch {constcell $kit $c} d]} { Refuse res $c $d } else { dict set res $c data $d }
            }
        }
    }
    set ok {}
    foreach c $comb {
        if {[catch {::docap::arcs::arcs $kit $c} err]} { Refuse res $c $err } else { lappend ok $c }
    }
    set comb [Order $kit $ok]
    set seq [Order $kit $seq]
    set progress [dict create t0 $t0 total [llength $cells] done 0 runs 0 trans 0 cell ""]
    dict for {c r} $res {
        if {[dict get $r class] ni {combinational sequential}} { dict incr progress done }
    }
    dict set progress done0 [dict get $progress done]
    set ::docap::ngspice::onprogress ::docap::library::Progress
    try {
        foreach {kind list} [list combinational $comb sequential $seq] {
            set n [dict get $batch $kind]
            for {set i 0} {$i < [llength $list]} {incr i $n} {
                set part [lrange $list $i [expr {$i + $n - 1}]]
                Batch $kit $kind $part res [dict get $o save]
            }
        }
    } finally {
        set ::docap::ngspice::onprogress ""
    }
    ::docap::util::progress_line [Line] 1
    return $res
}

# docap::library::Order --
#
#	The order of the run: the cells of `first`, then one cell of each
#	family in turn (family by name: scheduling only, nothing measured
#	depends on the order).

proc ::docap::library::Order {kit cells} {
    variable first
    set out {}
    set by [dict create]
    foreach c $cells {
        set s [Short $kit $c]
        if {$s in $first} continue
        dict lappend by [family $s combinational] $c
    }
    foreach s $first {
        set c [dict get $kit lib]__$s
        if {$c in $cells} { lappend out $c }
    }
    while {[dict size $by]} {
        dict for {f cs} $by {
            lappend out [lindex $cs 0]
            if {[llength $cs] > 1} { dict set by $f [lrange $cs 1 end] } else { dict unset by $f }
        }
    }
    return $out
}

# docap::library::Batch --
#
#	Characterise a batch of cells of one kind in one pool round; on an
#	error, each cell alone (cached decks are not run again).

proc ::docap::library::Batch {kit kind part resVar save} {
    upvar 1 $resVar res
    variable progress
    set t [clock milliseconds]
    dict set progress cell [Short $kit [lindex $part 0]]..[Short $kit [lindex $part end]]
    if {[catch {Char $kit $kind $part} data]} {
        foreach c $part {
            dict set progress cell [Short $kit $c]
            set t1 [clock milliseconds]
            if {[catch {Char $kit $kind [list $c]} d]} {
                Refuse res $c $d
            } else {
                Done res $c [dict get $d $c] [expr {([clock milliseconds] - $t1) / 1000.0}] $save $kit
            }
        }
        return
    }
    set each [expr {([clock milliseconds] - $t) / 1000.0 / [llength $part]}]
    foreach c $part { Done res $c [dict get $data $c] $each $save $kit }
}

proc ::docap::library::Char {kit kind cells} {
    # both kinds through docap::characterise::cells, which sends a
    # sequential cell to docap::seq and adds what the selection path adds
    # (an isolation latch's pins)
    return [::docap::characterise::cells $kit $cells kit]
}

# docap::library::Done --
#
#	Record a characterised cell (and write it under -save).

proc ::docap::library::Done {resVar c data secs save kit} {
    upvar 1 $resVar res
    variable progress
    dict set res $c data $data
    dict set res $c seconds $secs
    dict incr progress done
    if {$save ne ""} {
        file mkdir $save
        ::docap::util::write_atomic [file join $save [Short $kit $c].dict] [dict get $res $c]\n
    }
    dict set progress cell [Short $kit $c]
    if {![::docap::util::tty]} { ::docap::util::progress_line [Line] }
}

# docap::library::Refuse --
#
#	A cell that failed: refused with its error, nothing of it written.

proc ::docap::library::Refuse {resVar c err} {
    upvar 1 $resVar res
    variable progress
    set msg [string map {\n "; "} [regsub {^docap: } $err ""]]
    dict set res $c class refused
    dict set res $c reason "characterisation failed: $msg"
    dict unset res $c data
    # saved as a characterised cell is: a run stopped later keeps it
    variable savedir
    variable savekit
    if {[info exists savedir] && $savedir ne ""} {
        file mkdir $savedir
        ::docap::util::write_atomic [file join $savedir [Short $savekit $c].dict] [dict get $res $c]\n
    }
    if {[dict exists $progress done]} { dict incr progress done }
}

proc ::docap::library::Short {kit c} { return [regsub "^[dict get $kit lib]__" $c ""] }

# docap::library::Progress --
#
#	The ngspice pool's hook: count runs and transients, and redraw the
#	line on a terminal.

proc ::docap::library::Progress {label ndone total elapsed texts} {
    variable progress
    dict incr progress runs [llength $texts]
    foreach t $texts { dict incr progress trans [regexp -all -line {^tran } $t] }
    if {[::docap::util::tty]} { ::docap::util::progress_line "[Line] ($label $ndone/$total)" }
}

# docap::library::Line --
#
#	cells done/total, ngspice runs and transients done, elapsed and the
#	remaining time estimated from the cells done so far.

proc ::docap::library::Line {} {
    variable progress
    set el [expr {([clock milliseconds] - [dict get $progress t0]) / 1000.0}]
    set d [dict get $progress done]; set n [dict get $progress total]
    # the remaining time from the cells that needed transients so far
    set d0 [expr {[dict exists $progress done0] ? [dict get $progress done0] : 0}]
    set eta [expr {$d > $d0 ? $el / ($d - $d0) * ($n - $d) : 0}]
    return [format "library: %d/%d cells, %d ngspice runs, %d transients, %s elapsed, ~%s left (%s)" \
        $d $n [dict get $progress runs] [dict get $progress trans] [Hms $el] [Hms $eta] [dict get $progress cell]]
}

proc ::docap::library::Hms {s} {
    set s [expr {int($s)}]
    return [format %d:%02d:%02d [expr {$s / 3600}] [expr {$s / 60 % 60}] [expr {$s % 60}]]
}

# docap::library::capability --
#
#	The missing capability a refusal names, as a short key (the id of
#	its GAPS.md row, library/refused/<key>).
#
# Arguments:
#	reason	the refusal's reason
#
# Results:
#	level-shifter, keep-alive, macro, no-output, failed or other.

proc ::docap::library::capability {reason} {
    foreach {pat key} {
        "*level shifters not supported*" level-shifter
        "*keep-alive supply*" keep-alive
        "*hierarchical macros not supported*" macro
        "*drives no output pin*" no-output
        "characterisation failed:*" failed
    } {
        if {[string match $pat $reason]} { return $key }
    }
    return other
}

# docap::library::family --
#
#	The report's family of a cell, by its name (for grouping the report
#	only: nothing docap simulates or writes depends on it).
#
# Arguments:
#	short	the short cell name (nand2_1)
#	class	the cell's class
#
# Results:
#	A family label.

proc ::docap::library::family {short class} {
    switch -- $class {
        physical { return "physical-only" }
        constant { return "constant" }
        refused { return "refused" }
        sequential { return "sequential" }
    }
    set b [regsub {_[0-9]+$} $short ""]
    foreach {re fam} {
        {^(clkbuf|clkinv|clkinvlp|lpflow_clkbuf|lpflow_clkinv)} "clock cells"
        {^(clkdlybuf|dlygate|dlymetal)} "delay cells"
        {^(inv|buf|bufbuf|bufinv|probe_p|probec_p|lpflow_isobufsrc)$} "inverters/buffers"
        {^(einv|ebuf)} "tristate"
        {^(x(n)?or)} "XOR/XNOR"
        {^mux} "MUX"
        {^(fa|fah|fahcin|fahcon|ha)$} "adders"
        {^maj} "majority"
        {^(nand|nor|and|or)} "NAND/NOR/AND/OR"
        {^[ao][0-9]} "AOI/OAI"
        {^lpflow_inputiso} "isolation"
    } {
        if {[regexp $re $b]} { return $fam }
    }
    return "other"
}

# docap::library::cells --
#
#	docap::cells all: every cell of the current kit.
#
# Arguments:
#	args	-only classify|all, -save DIR (see run)
#
# Results:
#	The result dict of run; the characterised cells become the
#	selection (docap::write_liberty, docap::characterise).

proc ::docap::library::cells {args} {
    variable last
    set k [::docap::kit::current]
    set last [run $k [all $k] {*}$args]
    set ::docap::selected [lmap {c r} $last {expr {[dict exists $r data] ? $c : [continue]}}]
    return $last
}
