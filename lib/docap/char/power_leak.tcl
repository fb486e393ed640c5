# power_leak.tcl --
#
#	Leakage power per input state from DC operating points at the
#	corner's temperature and supply (templates/leakage.sp), and the
#	capacitance of a disabled three-state output measured as an input's
#	(templates/outcap.sp).
#
#	Leakage of a state: the power the supplies at Vdd (VPWR and the
#	n-well VPB) deliver, read where the solver resolves it: at the
#	sources at 0 V. By Kirchhoff's current law over the whole circuit
#	the current the supplies deliver is the current the ground, the
#	p-well and the input and output sources take, and the power is Vdd
#	times that current less what the sources at Vdd other than the
#	supplies deliver (an output held at Vdd). Read at the supplies
#	themselves it carries the rounding of the models' body-resistor
#	networks at Vdd (rbodymod = 1, nodes at 1.4-1.95 V): 2e-16 to
#	4e-16 A that move with gmin and abstol and break the current law by
#	as much, measured on clkinv_8 at ss_n40C_1v40 (Magic; A = 0: VPB
#	+2.1e-16 .. +3.9e-16 A over gmin 0 .. 1e-13 and abstol 1e-16 ..
#	1e-22, VGND 1.1481e-18 A at every setting). There the supplies read
#	-2.7e-16 W for a state whose ground takes 1.1e-18 A. The supply side
#	is kept as a check: the two sides must agree within `balance` of
#	the leakage plus the solve's resolution at Vdd (Resolution).
#	Outputs are held at their level (a disabled output: the mean of
#	the state at 0 V and at Vdd).
#	cell_leakage_power: the mean over every state of the truth table,
#	the kit's convention (its nand2_1: the mean of its four
#	leakage_power values, 0.00211796 nW, is its cell_leakage_power;
#	reports/power.md checks this on every mission cell).

namespace eval ::docap::power::leakage {
    namespace export deck states attach outcap
    # simulator options of the DC runs: leakages are pA; ngspice's
    # default abstol (1 pA) and gmin (1e-12 S across every junction)
    # are of that size. Measured on the mission cells (reports/power.md):
    # these settings against gmin 1e-18, abstol 1e-21.
    # abstol 1e-18 made clkinv_8's A=0 point fail to converge (gmin and
    # source stepping failed, 51 nA read), hence 1e-16.
    variable options "gmin=1e-15 abstol=1e-16 reltol=1e-5"
    # gmin puts a conductance across every junction, so a supply current
    # is I0 + k*gmin; each state is solved at the two gmins below and
    # extrapolated to gmin = 0. At gmin 1e-15 the Magic netlist of
    # a2bb2o_1 at tt -40 C (B1&B2) and mux2i_1 at ff -40 C found no
    # operating point (ngspice's transient fallback then read 60 nA
    # for 2.3 pA); at 1e-13 and 1e-14 both converge. Measured on
    # a2bb2o_1's 16 states at tt -40 C: the current is linear in gmin
    # (VGND 2.4284, 2.26644, 2.25045 pA at 1e-13, 1e-14, 1e-15), the
    # extrapolation 2.2484 pA, the 1e-15 run's own gmin share 0.002 pA.
    # A deck where some state still finds no operating point is run
    # again at the second pair (fa_1, a2bb2o_1, nor3_4 Magic at ff -40 C
    # 1.56-1.76 V: converged there; the current stays linear, fa_1 !A&!B&
    # !CIN VGND 1.42286, 1.00187 pA at 1e-13, 1e-14 and 5.63517 at 1e-12:
    # both pairs extrapolate to 0.9551 pA).
    # The extrapolation is done inside ngspice, in double precision:
    # the gmin share of the well currents (1e-12 A at gmin 1e-13) is a
    # million times a cold corner's leakage, beyond the six digits
    # ngspice echoes.
    variable gmins {1e-13 1e-14}
    variable fallback {1e-12 1e-13}
    # The supplies' own currents are kept as a check: they must agree
    # with the 0 V side within `balance` (a fraction of the leakage)
    # plus the solve's resolution (Resolution, `ulps`), or the
    # operating point is not a measurement (a transient fallback, a node
    # left floating: tens of nA). They cannot be held closer: their
    # current crosses the pfets' body resistors (tens of ohm), where the
    # solver's voltage tolerance is current. Measured: a2bb2o_1 at
    # ff_n40C_1v95 (Magic) !A1_N&A2_N&!B1&!B2 read 1.025e-11 A at the
    # supplies, 9.605e-12 A at VGND (6.6 %); solved afresh at each gmin
    # both sides give 9.605e-12 A, and VGND reads 9.60494e-12 A at
    # vntol 1e-6, 1e-9 and 1e-12 while the supplies' reading moves with
    # it. Its state !A1_N&A2_N&B1&B2 read 11 % apart: that deck ran
    # again at the fallback gmins, where every state balanced.
    variable balance 0.1
    # The absolute part of the balance: what the solve resolves at the
    # supplies, not a fixed current. Both sides are read from one
    # solution of one linear system, in which every device puts into
    # the nodes it joins the currents it takes from them: Kirchhoff's
    # law holds in it to the rounding of the solve, whatever gmin and
    # abstol (they set how close the solution is to the device
    # equations, not whether its currents balance). The rounding that
    # shows is at the n-well: every pfet's body network (the models'
    # rbodymod = 1: rbpb, rbpd, rbps, rbdb and rbsb, 50 ohm each in
    # every card of the kit, between four nodes) sits at Vdd, where a
    # double resolves ulp(Vdd) (2.2e-16 V for 1 <= Vdd < 2), and the
    # current across a conductance g there is known to g x the ulps its
    # two ends are off by; the p-well's network sits at 0 V, where
    # doubles are dense. With every node of the networks within `ulps`
    # ulp(Vdd) of exact, the supplies read within 2 x ulps x ulp(Vdd) x
    # G, G the conductance of the networks on the supplies (the devices
    # whose bulk is a supply at Vdd, 5 / rb each), and the extrapolation
    # to gmin 0 (i_b - (i_a - i_b) g_b / (g_a - g_b)) carries that times
    # up to (g_a + g_b) / (g_a - g_b), 11/9 for a decade.
    # Measured on o311ai_4 (Magic, ss_n40C_1v60, !A1&!A2&!A3&!B1&!C1:
    # the 0 V side takes 1.373e-17 A, VPB reads +1.24e-15 A): the sum of
    # all currents is 1.09e-15 to 1.22e-15 A at gmin 1e-18 .. 1e-12 and
    # the same at abstol 1e-20 and at reltol 1e-7 (no gmin or abstol
    # term); 7.1e-15 to 7.8e-15 A with the body resistors at 5 ohm, and
    # 1e-18 A with rbodymod = 0. Over the 308 combinational cells at
    # five corners (studies/leakage_balance: 2892 decks, both netlists
    # at the cold slow corners, both gmin pairs) the worst mismatch
    # beyond 10 % of the take is 4.08 ulp(Vdd) x G (clkinv_16, Magic,
    # ss_n40C_1v28), in a state whose 0 V side takes under 1e-16 A:
    # node errors of 1.7 ulp; `ulps` is over twice that. The fixed
    # 1e-15 A this replaces refused 11 of the 110 cells of drive 4 and
    # more there at ss_n40C_1v60 (o311ai_4, o2111ai_4, o41ai_4, ...);
    # this bound refuses none, and still catches 1e-14 A drawn from
    # o311ai_4's output past every source (tests/power.test).
    variable ulps 4
    # A netlist with no junction (a tie cell's: resistors and
    # capacitors only) has no DC path between the rails while its
    # outputs sit at their levels: its sources read the rounding of the
    # node voltages through its resistors, measured on conb_1 (both
    # netlists, five corners): VPWR 0 or +-5.55e-17 A (ulp(Vdd) over
    # its 4.5 ohm), the 0 V side 0 to 7.9e-31 A of either sign. Every
    # source of such a state within the deck's abstol (`floor`, A) of
    # zero is a leakage of 0; any source above it is read as every
    # cell's state is.
    variable floor 1e-16
}

# docap::power::leakage::deck --
#
#	The DC deck of one cell: every input vector, one operating point
#	each.
#
# Arguments:
#	kit	kit dict
#	cell	full cell name
#
# Results:
#	{deck-text ins srcs keys}: ins the input pins (bit n-1-i of a
#	vector is ins[i]), srcs the deck's sources in the order each state
#	echoes their currents (extrapolated to gmin 0; the supplies first),
#	keys vector -> the keys of its states.

proc ::docap::power::leakage::deck {kit cell {gmins ""}} {
    variable options
    if {$gmins eq ""} { set gmins $::docap::power::leakage::gmins }
    # -netlist magic_rc: the DC runs on the C-only extraction. Its wiring
    # resistors drop nV at the cell's pA, and Newton cannot resolve pA
    # through them: the current through R ohm between nodes near Vdd is
    # rounded to Vdd x 2.2e-16 / R, 3.5e-15 A for einvn_8's 0.114 ohm and
    # 1.9e-14 A for nand2_8's 0.021 ohm (at abstol 1e-16 neither found an
    # operating point; at an abstol above that rounding nand2_8's
    # supplies and ground disagreed by 11 %). Where they converged
    # (einvn_8, einvp_4, inv_16) the two extractions' states agreed
    # within 0.2 %.
    if {[dict get $kit netlist] eq "magic_rc"} { set kit [dict replace $kit netlist magic] }
    lassign [Cell $kit $cell] nl tt
    set ins [dict get $tt inputs]
    set outs [dict get $tt outputs]
    set vdd [dict get $kit vdd]
    set src [lmap p $ins {string cat "VIN_$p $p 0 0"}]
    # a disabled output is held through 1 kohm, in turn at 0 V and at Vdd
    # (a floating node's DC level is ill-posed: with gmin 1e-18 the
    # operating point of ebufn_2 A&TE_B did not converge, tens of nA in
    # the wells; through 1 ohm the current of the hold at Vdd is
    # rounded to 2.2e-16 A, ebufn_2 at ss_n40C_1v40, and 1 kohm moves the
    # node by pV at its pA); a driven one sees 1e15 ohm to its own level (held
    # firmly it would take the leakage from its driver: measured, nand2_1
    # !A&!B then drew nothing from VPWR)
    foreach o $outs { lappend src "RZO_$o $o zo_$o 1" "VZO_$o zo_$o 0 0" }
    set sup [::docap::power::supplies $nl]
    # every source of the deck: the supplies at Vdd, then the ground and
    # p-well, the inputs and the output holds
    set gnd [lmap p [concat [dict get $nl power] [dict get $nl ground] [dict get $nl wells]] {
        if {"V$p" in $sup} continue; string cat V$p }]
    set srcs [concat $sup $gnd [lmap p $ins {string cat VIN_$p}] [lmap o $outs {string cat VZO_$o}]]
    set body {}; set keys {}
    for {set v 0} {$v < (1 << [llength $ins])} {incr v} {
        set zs {}
        foreach o $outs { if {[lindex [dict get $tt table $o] $v] eq "Z"} { lappend zs $o } }
        set levels [expr {[llength $zs] ? {0 1} : {-}}]
        foreach zl $levels {
            lappend body {*}[::docap::arcs::alters $ins $v $vdd]
            foreach o $outs {
                set b [lindex [dict get $tt table $o] $v]
                set r 1e15
                if {$b eq "Z"} { set b $zl; set r 1e3 }
                lappend body "alter VZO_$o = [expr {$b ? $vdd : 0.0}]" "alter RZO_$o = $r"
            }
            set key l${v}[expr {$zl eq "-" ? "" : "_z$zl"}]
            # both gmins, the second plot extrapolating from the first
            lassign $gmins ga gb
            lappend body "option gmin=$ga" "op"
            set k 0
            foreach vs $srcs { lappend body "let dcp_a$k = i($vs)"; incr k }
            lappend body "set dcp_pa = \$curplot" "option gmin=$gb" "op"
            set echo "DOCAP $key"
            set k 0
            foreach vs $srcs {
                lappend body "let dcp_i$k = i($vs) - (\{\$dcp_pa\}.dcp_a$k - i($vs)) * $gb / ($ga - $gb)"
                append echo " \$&dcp_i$k"
                incr k
            }
            lappend body "echo \"$echo\"" "destroy all"
            dict lappend keys $v $key
        }
    }
    set map [::docap::deck::head $kit $nl "leakage of $cell"]
    dict set map HEAD [::docap::deck::fill head $map]
    dict set map INPUTS [join $src \n]
    dict set map OPTIONS $options
    dict set map BODY [join $body \n]
    return [list [::docap::deck::fill leakage $map] $ins $srcs $keys]
}

# docap::power::leakage::Cell --
#
#	The netlist and truth table a cell's leakage deck is built from. A
#	constant (tie) cell (docap::library::isconstant), whose ports no
#	transistor touches: the kit's subckt or Magic's extraction of it
#	(docap::library::netlist), no input and its outputs at the levels
#	of its DC run (docap::library::levels), one state.
#
# Arguments:
#	kit	kit dict
#	cell	full cell name
#
# Results:
#	{nl tt}: a netlist dict (docap::netlist::get's keys cell file
#	scale ports power ground wells) and a truth table (inputs, outputs,
#	table: output -> level per input vector).

proc ::docap::power::leakage::Cell {kit cell} {
    if {![::docap::library::isconstant $kit $cell]} {
        return [list [::docap::netlist::get $kit $cell] [::docap::arcs::truth $kit $cell]]
    }
    set lv [::docap::library::levels $kit $cell]
    return [list [::docap::library::netlist $kit $cell] \
        [dict create inputs {} outputs [dict keys $lv] table [dict map {p v} $lv {list $v}]]]
}

# docap::power::leakage::states --
#
#	Leakage of every input state of cells, one DC deck per cell, all in
#	one pool round.
#
# Arguments:
#	kit	kit dict
#	cells	full cell names
#
# Results:
#	dict cell -> list of dicts {side value}: value the leakage
#	(leakage_power_unit). A state whose supplies deliver no positive
#	power, or whose two sides disagree beyond `balance`, is an error
#	naming the deck.

proc ::docap::power::leakage::states {kit cells} {
    set decks {}; set infos {}
    foreach cell $cells {
        lassign [deck $kit $cell] text ins srcs keys
        set nsup [llength [::docap::power::supplies [lindex [Cell $kit $cell] 0]]]
        lappend decks $text; lappend infos [list $cell $ins $srcs $keys $nsup]
    }
    set res [::docap::ngspice::run $decks "leakage"]
    return [Judged $kit $res $infos [list ::docap::power::leakage::Judge $kit] \
        [list apply {{kit info} {
            lindex [::docap::power::leakage::deck $kit [lindex $info 0] $::docap::power::leakage::fallback] 0
        }} $kit] "leakage, fallback gmins"]
}

# docap::power::leakage::Judged --
#
#	The states of leakage runs: a deck with a state that found no
#	operating point, or one that does not balance, runs once more at
#	the fallback pair of gmins and is judged again.
#
# Arguments:
#	kit	kit dict
#	res	the runs (docap::ngspice::run)
#	infos	per run, the info its judge takes ({cell ...})
#	judge	command prefix called with r info: the run's states or an
#		error
#	remake	command prefix called with info: the deck at the fallback
#		gmins
#	label	progress label of the second round
#
# Results:
#	dict cell -> the judge's result.

proc ::docap::power::leakage::Judged {kit res infos judge remake label} {
    set again {}; set idx {}
    set i 0
    foreach r $res info $infos {
        if {[catch {{*}$judge $r $info}]} {
            lappend again [{*}$remake $info]; lappend idx $i
        }
        incr i
    }
    if {[llength $again]} {
        foreach r [::docap::ngspice::run $again $label] i $idx {
            lset res $i $r
        }
    }
    set out [dict create]
    foreach r $res info $infos {
        dict set out [lindex $info 0] [{*}$judge $r $info]
    }
    return $out
}

# docap::power::leakage::Judge --
#
#	The states of one leakage run.
#
# Arguments:
#	kit	kit dict
#	r	the run (docap::ngspice::run)
#	info	{cell ins srcs keys nsup} of its deck
#
# Results:
#	List of dicts {side value}, or an error naming the deck: no
#	operating point, a state that does not balance, or no positive
#	power. A state of a netlist with no junction
#	(docap::library::passive) whose every source reads within `floor`
#	of zero has the value 0.

proc ::docap::power::leakage::Judge {kit r info} {
    variable balance
    variable floor
    lassign $info cell ins srcs keys nsup
    set passive [expr {[::docap::library::isconstant $kit $cell] && [::docap::library::passive $kit $cell]}]
    set vdd [dict get $kit vdd]
    set ps [::docap::power::pscale $kit]
    set n [llength $ins]
    # an operating point ngspice could not find is not a measurement
    if {[set bad [NoOp $r]] ne ""} {
        return -code error "docap: leakage of $cell: ngspice found no operating point in deck [dict get $r deck]: $bad"
    }
    set vals [::docap::ngspice::values $r [concat {*}[dict values $keys]] [llength $srcs]]
    set res [Resolution $kit $cell [lrange $srcs 0 $nsup-1] [dict get $r deck]]
    set l {}
    dict for {v ks} $keys {
        set side [dict create]
        for {set i 0} {$i < $n} {incr i} { dict set side [lindex $ins $i] [expr {($v >> ($n-1-$i)) & 1}] }
        # i(V) is positive into the source's + node: what the 0 V
        # sources and the input and output sources take is what the
        # supplies deliver. A disabled output: the mean of its two
        # levels
        set p 0.0
        set none $passive
        foreach k $ks {
            set is [dict get $vals $k]
            # a state of a netlist with no junction whose every source
            # reads within `floor` of zero: nothing flows, nothing to
            # balance
            set quiet $passive
            foreach i $is { if {abs($i) > $floor} { set none 0; set quiet 0 } }
            set take [::tcl::mathop::+ 0.0 {*}[lrange $is $nsup end]]
            set give [expr {-1.0 * [::tcl::mathop::+ 0.0 {*}[lrange $is 0 $nsup-1]]}]
            set allowed [expr {$balance * abs($take) + [dict get $res current]}]
            if {!$quiet && !(abs($give - $take) <= $allowed)} {
                return -code error "docap: leakage of $cell at [::docap::liberty::when $side] in deck [dict get $r deck]: the operating point does not balance: the supplies deliver [format %.4g $give] A ([Readings $srcs $is 0 $nsup-1]) and the other sources take [format %.4g $take] A ([Readings $srcs $is $nsup end]), [format %.4g [expr {abs($give - $take)}]] A apart, more than the [format %.4g $allowed] A allowed ([format %g [expr {100 * $balance}]] % of the take and the solve's resolution at Vdd [format %.4g [dict get $res current]] A: [ResolutionText $res])"
            }
            set p [expr {$p + $vdd * $take / $ps / [llength $ks]}]
        }
        if {$none} {
            set p 0.0
        } elseif {!($p > 0)} {
            return -code error "docap: leakage of $cell at [::docap::liberty::when $side] in deck [dict get $r deck]: the supplies deliver [format %.4g [expr {$p * $ps}]] W, not a positive power"
        }
        lappend l [dict create side $side value $p]
    }
    return $l
}

# docap::power::leakage::Readings --
#
#	The sources' readings of a state as text: "VVPWR -1.865e-17, VVPB
#	1.241e-15" (A, positive into the source's + node).

proc ::docap::power::leakage::Readings {srcs is from to} {
    return [join [lmap s [lrange $srcs $from $to] i [lrange $is $from $to] {format "%s %.4g" $s $i}] ", "]
}

# docap::power::leakage::Resolution --
#
#	The current the solve of a leakage deck resolves at its supplies:
#	a mismatch of the two sides within it is rounding, not a leak (the
#	reasoning and the measurements at `ulps`).
#
# Arguments:
#	kit	kit dict
#	cell	full cell name
#	sups	the supplies' sources (V<pin>)
#	deck	the run's deck (its .lib line names the model file)
#
# Results:
#	dict: current (A); devices (those whose bulk is a supply at Vdd),
#	rbody (ohm, the smallest body resistance of the model file),
#	conductance (S, of their body networks), ulp (of Vdd, V), factor
#	(of the extrapolation to gmin 0).

proc ::docap::power::leakage::Resolution {kit cell sups deck} {
    variable ulps
    variable gmins
    variable fallback
    set vdd [dict get $kit vdd]
    # the netlist the deck includes (deck: the C-only extraction for
    # magic_rc; a tie cell's own subckt)
    if {[dict get $kit netlist] eq "magic_rc"} { set kit [dict replace $kit netlist magic] }
    set devs {}
    if {![::docap::library::isconstant $kit $cell]} {
        set devs [dict get [::docap::netlist::get $kit $cell] devices]
    }
    set pins [lmap s $sups {string range $s 1 end}]
    set nd 0
    foreach d $devs { if {[dict get $d b] in $pins} { incr nd } }
    set rb [expr {$nd ? [BodyResistance $deck] : 0.0}]
    set g [expr {$nd ? 5.0 * $nd / $rb : 0.0}]
    set ulp [expr {2.0 ** (floor(log($vdd) / log(2.0)) - 52)}]
    set factor 1.0
    foreach pair [list $gmins $fallback] {
        lassign $pair ga gb
        set factor [expr {max($factor, ($ga + $gb) / abs($ga - $gb))}]
    }
    return [dict create current [expr {$factor * 2.0 * $ulps * $ulp * $g}] devices $nd \
        rbody $rb conductance $g ulp $ulp factor $factor]
}

# docap::power::leakage::ResolutionText --
#
#	How Resolution's current is made, for a message.

proc ::docap::power::leakage::ResolutionText {res} {
    variable ulps
    dict with res {
        return "2 x $ulps ulp(Vdd) = [format %.3g [expr {2 * $ulps * $ulp}]] V across the body networks of $devices device(s) on the supplies, five resistors of [format %g $rbody] ohm each, [format %.4g $conductance] S, times [format %.4g $factor] for the extrapolation to gmin 0"
    }
}

# docap::power::leakage::BodyResistance --
#
#	The smallest body resistance (rbpb, rbpd, rbps, rbdb, rbsb) of the
#	model file a deck loads; BSIM4's default, 50 ohm, where the file
#	sets none.
#
# Arguments:
#	deck	a deck's path
#
# Results:
#	Ohm.

proc ::docap::power::leakage::BodyResistance {deck} {
    variable rbodies
    set f [open $deck]; set t [read $f]; close $f
    if {![regexp -line {^\.lib\s+"?([^"\s]+)"?} $t -> lib]} {
        return -code error "docap: no .lib line in the leakage deck $deck"
    }
    if {![info exists rbodies]} { set rbodies [dict create] }
    set key [list $lib [file size $lib] [file mtime $lib]]
    if {![dict exists $rbodies $key]} {
        set f [open $lib]; set m [read $f]; close $f
        set rs {}
        foreach {- v} [regexp -all -inline -nocase {\mrb(?:pb|pd|ps|db|sb)\s*=\s*([-+0-9.eE]+)} $m] {
            if {[string is double -strict $v] && $v > 0} { lappend rs $v }
        }
        dict set rbodies $key [expr {[llength $rs] ? [::tcl::mathfunc::min {*}$rs] : 50.0}]
    }
    return [dict get $rbodies $key]
}

# docap::power::leakage::NoOp --
#
#	The line of a DC run's log that says an operating point was not
#	found, or "".

proc ::docap::power::leakage::NoOp {r} {
    if {[regexp -line {^.*(?:source stepping failed|aborted|singular matrix).*$} [dict get $r text] bad]} {
        return [string trim $bad]
    }
    return ""
}

# docap::power::leakage::attach --
#
#	Leakage states, cell_leakage_power and the three-state outputs'
#	capacitance into a characterisation.
#
# Arguments:
#	kit	kit dict
#	res	characterisation dict
#
# Results:
#	The dict with leakage, cell_leakage_power per cell and capacitance
#	(rise, fall, mean) on each three-state output.

proc ::docap::power::leakage::attach {kit res} {
    set cells [dict keys $res]
    set leak [states $kit $cells]
    foreach cell $cells {
        set l [dict get $leak $cell]
        dict set res $cell leakage $l
        set vs [lmap s $l {dict get $s value}]
        dict set res $cell cell_leakage_power [expr {[::tcl::mathop::+ {*}$vs] / [llength $vs]}]
    }
    set zs {}
    foreach cell $cells {
        dict for {o od} [dict get $res $cell outputs] {
            if {[dict get $od three_state] eq ""} continue
            # at the slew of the runs that set its tables' load offset
            lappend zs [list $cell $o [::docap::zload::slew $kit $cell $o]]
        }
    }
    if {[llength $zs]} {
        set caps [outcap $kit $zs]
        dict for {co c} $caps {
            lassign $co cell o
            dict set res $cell outputs $o capacitance [dict get $c capacitance]
            dict set res $cell outputs $o rise_capacitance [dict get $c rise]
            dict set res $cell outputs $o fall_capacitance [dict get $c fall]
        }
    }
    return $res
}

# docap::power::leakage::outcap --
#
#	Capacitance of disabled three-state outputs: for every input vector
#	that leaves the output at Z, the output driven by the kit's ramp at
#	the slew of the inputs' capacitance runs, rise and fall; the charge
#	over the ramp over Vdd, as docap::measure::pincap does for inputs.
#
# Arguments:
#	kit	kit dict
#	outs	list of {cell output slew}
#
# Results:
#	dict {cell output} -> {rise C fall C capacitance C vectors n} in
#	library capacitance units (means over the disabled vectors).

proc ::docap::power::leakage::outcap {kit outs} {
    set vdd [dict get $kit vdd]
    set cs [dict get $kit cap_scale]
    set decks {}; set infos {}
    foreach x $outs {
        lassign $x cell o slew
        set nl [::docap::netlist::get $kit $cell]
        set tt [::docap::arcs::truth $kit $cell]
        set ins [dict get $tt inputs]
        set n [llength $ins]
        set src [lmap p $ins {string cat "VIN_$p $p 0 0"}]
        set body {}; set keys {}
        set t0 10e-12
        for {set v 0} {$v < (1 << $n)} {incr v} {
            if {[lindex [dict get $tt table $o] $v] ne "Z"} continue
            foreach dir {rise fall} {
                lassign [::docap::measure::ramp $kit $slew $dir $t0] pwl dur
                set tend [expr {$t0 + $dur}]
                set tmax [::docap::measure::tstep $dur]
                lappend body {*}[::docap::arcs::alters $ins $v $vdd] \
                    "alter @VOUT_$o\[pwl\] = \[ $pwl \]" \
                    "let dcp_q = -1e30" \
                    "tran $tmax [expr {$tend + 0.3e-9}] 0 $tmax" \
                    "meas tran dcp_q integ i(VOUT_$o) from=$t0 to=$tend" \
                    "echo \"DOCAP z${v}_$dir \$&dcp_q\"" "destroy all"
                lappend keys [list z${v}_$dir $dir]
            }
        }
        if {![llength $keys]} {
            return -code error "docap: $cell output $o is never at Z in its truth table"
        }
        set map [::docap::deck::head $kit $nl "disabled output capacitance of $cell $o"]
        dict set map HEAD [::docap::deck::fill head $map]
        dict set map INPUTS [join $src \n]
        dict set map OUT $o
        dict set map BODY [join $body \n]
        lappend decks [::docap::deck::fill outcap $map]
        lappend infos [list $cell $o $keys]
    }
    set res [::docap::ngspice::run $decks "three-state output capacitance"]
    set out [dict create]
    foreach r $res info $infos {
        lassign $info cell o keys
        set vals [::docap::ngspice::values $r [lmap k $keys {lindex $k 0}] 1]
        set sum [dict create rise 0.0 fall 0.0]; set cnt [dict create rise 0 fall 0]
        foreach k $keys {
            lassign $k key dir
            set q [dict get $vals $key]
            # a rising ramp delivers charge: negative current into the source
            set c [expr {($dir eq "rise" ? -$q : $q) / $vdd / $cs}]
            if {!($c > 0)} {
                return -code error "docap: capacitance of $cell $o at point $key in deck [dict get $r deck] is [format %.4g $c], not positive"
            }
            dict set sum $dir [expr {[dict get $sum $dir] + $c}]
            dict incr cnt $dir
        }
        set ri [expr {[dict get $sum rise] / [dict get $cnt rise]}]
        set fa [expr {[dict get $sum fall] / [dict get $cnt fall]}]
        dict set out [list $cell $o] [dict create rise $ri fall $fa capacitance [expr {($ri + $fa) / 2.0}] vectors [dict get $cnt rise]]
    }
    return $out
}
