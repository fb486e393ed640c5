# seq_power.tcl --
#
#	The power view of sequential cells (flip-flops, latches, the clock
#	gate), in the conventions of the combinational view (power.tcl):
#	energies drawn from the supplies at Vdd (VPWR and the n-well VPB),
#	Vdd times their charge over a window, in library energy units.
#
#	Convention (also in the written Liberty's header, seq_power_note):
#	OpenSTA sums an input pin's internal_power groups as energy x the
#	group's when-duty x the pin's toggle density (a plain group has duty
#	1), and an output's group related to pin P as energy x the output's
#	toggle density. So:
#	  - every input pin has one plain group (no when): rise_power is the
#	    mean energy of the pin's rising edge over the reachable vectors
#	    (the other pins and the stored state IQ) at which that edge moves
#	    no output, fall_power likewise, at each slew of the pin's grid.
#	    The clock's vectors are also those where the edge keeps the
#	    stored state (next_state = IQ: D = Q, both Q levels); a data,
#	    scan or enable pin's are those with the clock at its idle level
#	    (a flip-flop's clock before its active edge, its master latch
#	    open; a latch closed, as its open-latch edges move Q; a clock
#	    gate's latch open), every level of the other pins and IQ; an
#	    async pin's the edges that move no output (deassert, or assert
#	    when the output already holds the async value), every vector. A
#	    non-async pin's vectors have every async pin inactive, an async
#	    pin's every other one.
#	    Why the idle level for data pins: a flip-flop's master latch
#	    follows D while the clock is idle. Measured on dfxtp_1 (Magic,
#	    tt, slew 0.053 ns): D's edges cost 13.0/17.2 fJ (rise/fall) with
#	    CLK low, -0.5/5.4 fJ with CLK high, where the master flips only
#	    at CLK's next fall (when D differs from Q, a vector the clock's
#	    group, D = Q, leaves out). In synchronous operation every data
#	    toggle that is captured flips the master once, at its own edge
#	    or at that fall: the idle-level energy counts it once. Against an
#	    independent clock train (seq_power_check.tcl, 8 cycles, 5 Q
#	    toggles) the sum predicted with the idle level was -1.0 % off
#	    the simulation with D changing at CLK low and -2.7 % with D
#	    changing at CLK high; with every vector (the mean of both
#	    levels) -7.7 % and -9.3 %, with CLK high alone -14.4 % and
#	    -16.0 %.
#	  - an output's group related to pin P (a clock edge, an async
#	    assert, a latch's data while transparent, a clock gate's CLK) is
#	    the increment of the event that moves it: the supply energy of
#	    that event, measured on the timing tables' own delay points,
#	    minus P's plain-group energy of that edge at that slew (a clock
#	    edge that moves Q is counted once: CLK's group plus Q's
#	    increment), minus 1/2 C_load Vdd^2 (OpenSTA's switching energy of
#	    the output net, as in the combinational view), divided by the
#	    number of outputs the event moves (Q and Q_N share it).
#
#	This file: the function at the level of logic (states, edges) and
#	stimuli that reach a state with the cell's own inputs.
#	seq_power_tables.tcl: the points and tables; seq_leak.tcl: leakage
#	per state; seq_power_limits.tcl: max_transition, max_capacitance.

namespace eval ::docap::seq::power {
    namespace export points windows attach states toggle outputs reach
    # settling after an input edge's ramp inside its energy window (s):
    # the window is [the 50 % time - the ramp's duration, the ramp's end
    # + settle]
    variable settle 1.0e-9
    # a state reached by the cell's own inputs is left this long after
    # its last edge before a measured edge's window opens (s). Measured
    # on dfrtp_1 (Magic, tt) by twins of the points without their
    # measured edges: the energy the twin's window still holds (the
    # loading edges' tail) was up to 0.25 fJ at 0.5 ns (D rising at CLK
    # low, an event of 13 fJ), 0.12 fJ at 1.5 ns (of events from -0.2
    # to 26 fJ). The delay points of the timing tables (seq_char.tcl)
    # open their window 0.5 ns after their own loading edges (plus the
    # output's 4 RC): their twins held at most 0.58 % of the event
    # (dfrtp_1 CLK->Q fall at 0.5 fF, 0.22 fJ of 38 fJ), 0.31 % at
    # 3.4 fF, 0.2 % elsewhere; dlxtp_1 0.39 % at most.
    variable rest 1.5e-9
}

# docap::seq::power::Eval --
#
#	A Liberty expression under a state (IQ and IQ_N included).

proc ::docap::seq::power::Eval {expr st} {
    set a [dict merge $st [dict create IQ_N [expr {1 - [dict get $st IQ]}]]]
    return [::docap::seq::char::Eval $expr $a]
}

# docap::seq::power::Active --
#
#	The async entries ({pin level value}) active in a state.

proc ::docap::seq::power::Active {f st} {
    set l {}
    foreach x [dict get $f async] {
        lassign $x p al av
        if {[dict get $st $p] == $al} { lappend l $x }
    }
    return $l
}

# docap::seq::power::Forced --
#
#	The stored state a state's inputs force: an active async pin's
#	value (both active: clear_preset_var1), an open latch's data, else
#	"" (the state holds).

proc ::docap::seq::power::Forced {f st} {
    set act [Active $f $st]
    if {[llength $act] == 1} { return [lindex $act 0 2] }
    if {[llength $act] > 1} {
        set v [dict get $f clear_preset_var1]
        if {$v ni {H L}} {
            return -code error "docap::seq::power: clear_preset_var1 \"$v\" (clear and preset both active) is not H or L"
        }
        return [expr {$v eq "H"}]
    }
    if {[dict get $f kind] in {latch clock_gate} && [Eval [dict get $f enable] $st]} {
        return [Eval [dict get $f data_in] $st]
    }
    return ""
}

# docap::seq::power::outputs --
#
#	The output levels of a state.
#
# Arguments:
#	f	the function (docap::seq::char::Prepare)
#	st	dict pin -> 0/1 over the inputs, and IQ
#
# Results:
#	dict output -> 0/1 (clear and preset both active:
#	clear_preset_var1/2 for IQ/IQ_N).

proc ::docap::seq::power::outputs {f st} {
    set both [expr {[llength [Active $f $st]] > 1}]
    set out [dict create]
    dict for {o fn} [dict get $f functions] {
        if {$both && $fn in {IQ IQ_N}} {
            set v [dict get $f [expr {$fn eq "IQ" ? "clear_preset_var1" : "clear_preset_var2"}]]
            dict set out $o [expr {$v eq "H"}]
        } else {
            dict set out $o [Eval $fn $st]
        }
    }
    return $out
}

# docap::seq::power::toggle --
#
#	The state after one input toggles.
#
# Arguments:
#	f	the function
#	st	the state before
#	pin	the toggling input
#
# Results:
#	The state after (a forced state takes its forced value; a flip-flop's
#	active clock edge loads next_state from the state before).

proc ::docap::seq::power::toggle {f st pin} {
    set n [dict replace $st $pin [expr {1 - [dict get $st $pin]}]]
    set fo [Forced $f $n]
    if {$fo ne ""} { return [dict replace $n IQ $fo] }
    if {[dict get $f kind] eq "ff" && $pin eq [dict get $f clock] && [dict get $n $pin] == [dict get $f on]} {
        return [dict replace $n IQ [Eval [dict get $f next_state] $st]]
    }
    return $n
}

# docap::seq::power::states --
#
#	Every reachable state: each input vector with each stored state its
#	inputs do not force otherwise.
#
# Arguments:
#	f	the function
#
# Results:
#	A list of state dicts (inputs in netlist order, then IQ).

proc ::docap::seq::power::states {f} {
    return [::docap::seq::char::ChooseAll [concat [dict get $f inputs] IQ] [list apply {{f st} {
        set fo [::docap::seq::power::Forced $f $st]
        expr {$fo eq "" || $fo == [dict get $st IQ]}
    }} $f]]
}

# docap::seq::power::Held --
#
#	The states from which an edge of a pin moves no output, with the
#	other async pins inactive; for the clock, those that also keep the
#	stored state and have next_state (data_in) = IQ; for a data, scan
#	or enable pin, those with the clock at its idle level (see the
#	convention above).
#
# Arguments:
#	f	the function
#	p	the pin
#	dir	rise or fall
#	clev	the clock's level for a data pin ("": its idle level; the
#		other, for a study of the kit's convention)
#
# Results:
#	A list of states (before the edge).

proc ::docap::seq::power::Held {f p dir {clev ""}} {
    if {$clev eq ""} { set clev [dict get $f idle [dict get $f clock]] }
    set from [expr {$dir eq "rise" ? 0 : 1}]
    set clk [dict get $f clock]
    set nexpr [expr {[dict get $f kind] eq "ff" ? [dict get $f next_state] : [dict get $f data_in]}]
    set async [expr {$p in [lmap x [dict get $f async] {lindex $x 0}]}]
    set out {}
    foreach st [states $f] {
        if {[dict get $st $p] != $from} continue
        set n [toggle $f $st $p]
        set other 0
        foreach x [concat [Active $f $st] [Active $f $n]] {
            if {[lindex $x 0] ne $p} { set other 1 }
        }
        if {$other} continue
        if {[outputs $f $n] ne [outputs $f $st]} continue
        if {$p eq $clk && ([dict get $n IQ] != [dict get $st IQ] || [Eval $nexpr $st] != [dict get $st IQ])} continue
        # a data, scan or enable pin: the clock at its idle level
        if {$p ne $clk && !$async && [dict get $st $clk] != $clev} continue
        lappend out $st
    }
    return $out
}

# docap::seq::power::Keep --
#
#	An assignment of the "other" pins under which the state q is kept
#	(next_state or data_in = q with IQ = q).

proc ::docap::seq::power::Keep {f q} {
    set expr [expr {[dict get $f kind] eq "ff" ? [dict get $f next_state] : [dict get $f data_in]}]
    return [::docap::seq::char::Choose [dict get $f others] \
        [list apply {{e q a} {expr {[::docap::seq::power::Eval $e [dict merge $a [list IQ $q]]] == $q}}} $expr $q] \
        "that keeps $q"]
}

# docap::seq::power::reach --
#
#	Edges that bring the cell into a state with its own inputs: the
#	state loaded by a clock pulse (a latch's open pulse; a clock gate's
#	open latch), then the clock to its level with data that keep the
#	state, then the other pins, then the async pins.
#
# Arguments:
#	sv	name of the caller's scenario (docap::seq::char::Sc)
#	f	the function (Prepare)
#	st	the state
#	t	the time of the first edge (s)
#
# Results:
#	The time (s) by which the state is reached and has settled
#	(`rest` after its last edge).

proc ::docap::seq::power::reach {sv f st t} {
    variable rest
    upvar 1 $sv s
    set clk [dict get $f clock]
    set on [dict get $f on]
    set kind [dict get $f kind]
    set others [dict get $f others]
    set q [dict get $st IQ]
    set fo [Forced $f $st]
    if {$fo ne "" && $fo != $q} {
        return -code error "docap::seq::power: the state [::docap::liberty::when [dict remove $st IQ]] forces IQ = $fo, not $q"
    }
    if {$kind eq "clock_gate"} {
        # the latch is open at the clock's idle level
        set b [Keep $f $q]
        foreach p $others { ::docap::seq::char::Set s $p $t [dict get $b $p] }
        set t [expr {$t + 0.3e-9}]
    } else {
        set t [::docap::seq::char::Load s $f $q $t]
    }
    if {[dict get $st $clk] != [lindex [dict get $s $clk] 2]} {
        if {$kind eq "latch"} {
            # opening: the latch takes the state's own data (= q)
            foreach p $others { ::docap::seq::char::Set s $p $t [dict get $st $p] }
        } else {
            set b [Keep $f $q]
            foreach p $others { ::docap::seq::char::Set s $p $t [dict get $b $p] }
        }
        set t [expr {$t + 0.3e-9}]
        ::docap::seq::char::Set s $clk $t [dict get $st $clk]
        set t [expr {$t + 0.3e-9}]
    }
    set last $t
    foreach p $others { ::docap::seq::char::Set s $p $t [dict get $st $p] }
    set t [expr {$t + 0.3e-9}]
    foreach x [dict get $f async] {
        set p [lindex $x 0]
        if {[dict get $st $p] != [lindex [dict get $s $p] 2]} {
            ::docap::seq::char::Set s $p $t [dict get $st $p]
            set last $t
        }
    }
    return [expr {max($last, $t - 0.3e-9) + $rest}]
}

