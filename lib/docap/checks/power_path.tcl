# power_path.tcl --
#
#	The power of a whole design under our Liberty against the same
#	design simulated by ngspice as one transistor-level netlist: one
#	input toggling at a stated frequency (a square wave of the kit's
#	driver ramps), the side inputs at the levels that sensitise the path
#	OpenSTA reports (docap::path::sides), the output port loaded.
#	ngspice: the energy each instance draws from its own VPWR and VPB
#	sources over whole periods after the first, over their time; and
#	the static power of each instance with the toggling input held at 0
#	and at 1 (operating points). OpenSTA: report_power with the same
#	density on the input and the other inputs held by case analysis;
#	and with every input held (no activity, duty at its level), its
#	leakage.

namespace eval ::docap::power::path {
    namespace export check
    # maximum time step of the transient (as docap::path::tmax)
    variable tmax 0.5e-12
}

# docap::power::path::check --
#
#	Compare OpenSTA's report_power with ngspice, per instance and in
#	total, dynamic (at the frequency) and static (each level of the
#	toggling input).
#
# Arguments:
#	-liberty FILE -verilog FILE -top NAME -from PORT (the toggling input)
#	-to PORT (end of the path whose side levels are used) -freq HZ
#	-slew S -load C (Liberty units) -periods N (simulated; the first is
#	left out)
#
# Results:
#	dict: freq, sides, dynamic (dict inst -> {sta spice err}, plus
#	total), static0, static1 (the same for the leakage), periods
#	(spice energy of the design in each measured period), worst
#	(largest |err| over the totals), deck, sta (OpenSTA's dynamic
#	report).

proc ::docap::power::path::check {args} {
    variable tmax
    set o [::docap::util::parseargs docap::power::path::check [dict create liberty "" \
        verilog [file join $::docap::home tests cases path5s.v] top path5s from a to z \
        freq 100e6 slew 0.05 load 0.005 periods 3] $args]
    dict with o {}
    if {![file readable $liberty]} {
        return -code error "docap::power::path::check: no Liberty file \"$liberty\""
    }
    foreach k {freq slew load} {
        if {![string is double -strict [set $k]] || [set $k] <= 0} {
            return -code error "docap::power::path::check: -$k must be a number > 0, got \"[set $k]\""
        }
    }
    if {![string is integer -strict $periods] || $periods < 2} {
        return -code error "docap::power::path::check: -periods must be an integer >= 2, got \"$periods\""
    }
    set kit [::docap::kit::current]
    set d [::docap::path::design $verilog $top]
    lassign [::docap::path::LibUnits $liberty] ts cs
    set st [::docap::path::sta $liberty $d -from $from -to $to -slew $slew -load $load]
    set sides [::docap::path::sides $kit $d [lindex [dict get $st paths] 0]]
    set vdd [dict get $kit vdd]
    # ngspice
    set T [expr {1.0 / $freq}]
    set kslew [expr {$slew * $ts / [dict get $kit time_scale]}]
    lassign [Instances $kit $d] files scale sup lines loads insts
    # the toggling input: a rising ramp at T/4 and a falling one at 3T/4
    # of every period
    set pwl {0 0}
    for {set k 0} {$k < $periods} {incr k} {
        foreach {tt dir} [list [expr {($k + 0.25) * $T}] rise [expr {($k + 0.75) * $T}] fall] {
            lassign [::docap::measure::ramp $kit $kslew $dir $tt] r
            lappend pwl {*}[lrange $r 2 end]
        }
    }
    set src {}
    foreach p [dict get $d inputs] {
        if {$p eq $from} {
            lappend src "VIN_$p w_$p 0 pwl([join $pwl { }])"
        } else {
            lappend src "VIN_$p w_$p 0 [expr {[dict get $sides $p] ? $vdd : 0.0}]"
        }
    }
    foreach p [dict get $d outputs] { lappend loads "CLOAD_$p w_$p 0 [expr {$load * $cs}]" }
    set tstop [expr {$periods * $T}]
    set body [list "tran $tmax $tstop 0 $tmax"]
    set k 0
    foreach in $insts {
        lassign $in name vs
        lappend body "let dcp_i$k = [join [lmap v $vs {string cat i($v)}] +]" \
            "meas tran dcp_e$k integ dcp_i$k from=$T to=$tstop"
        set e "DOCAP e$k \$&dcp_e$k"
        for {set j 1} {$j < $periods} {incr j} {
            lappend body "meas tran dcp_p${k}_$j integ dcp_i$k from=[expr {$j * $T}] to=[expr {($j + 1) * $T}]"
            append e " \$&dcp_p${k}_$j"
        }
        lappend body "echo \"$e\""
        incr k
    }
    # the static points with the leakage decks' tolerances (the default
    # gmin, 1e-12 S on every node, is of the leakage's own size)
    lappend body "destroy all" "option $::docap::power::leakage::options"
    foreach lvl {0 1} {
        lappend body "alter @VIN_$from\[pwl\] = \[ 0 [expr {$lvl * $vdd}] 1 [expr {$lvl * $vdd}] \]" "op"
        set k 0
        foreach in $insts {
            lassign $in name vs
            lappend body "let dcp_s$k = [join [lmap v $vs {string cat i($v)}] +]" "echo \"DOCAP s${lvl}_$k \$&dcp_s$k\""
            incr k
        }
        lappend body "destroy all"
    }
    set deck [Deck $kit path_power "power of [dict get $d top] at [::docap::util::fmt $freq] Hz" \
        [::docap::deck::models $kit [lindex $files 0]] $d [list $files $scale $sup $lines] $src $loads $body]
    set r [lindex [::docap::ngspice::run [list $deck] "path power [dict get $d top]"] 0]
    set n [llength $insts]
    set keys {}
    for {set k 0} {$k < $n} {incr k} { lappend keys e$k s0_$k s1_$k }
    set vals [::docap::ngspice::values $r $keys]
    set sp [dict create]; set s0 [dict create]; set s1 [dict create]
    set per [lrepeat [expr {$periods - 1}] 0.0]
    set k 0
    foreach in $insts {
        set name [lindex $in 0]
        set ev [dict get $vals e$k]
        dict set sp $name [expr {-$vdd * [lindex $ev 0] / ($tstop - $T)}]
        set per [lmap a $per b [lrange $ev 1 end] {expr {$a - $vdd * $b}}]
        dict set s0 $name [expr {-$vdd * [dict get $vals s0_$k]}]
        dict set s1 $name [expr {-$vdd * [dict get $vals s1_$k]}]
        incr k
    }
    # OpenSTA: the density in transitions per library time unit
    set density [expr {2.0 * $freq * $ts}]
    # held inputs: no activity, duty their level (OpenSTA's power does not
    # read case analysis: an input without an activity gets its default
    # 0.1 per ns, measured with set_debug power)
    set cases [lmap {p v} $sides {string cat "set_power_activity -input_ports \[get_ports $p\] -density 0 -duty $v"}]
    set dyn [Sta $liberty $d $slew $load $cases \
        "set_power_activity -input_ports \[get_ports $from\] -density $density -duty 0.5"]
    set st0 [Sta $liberty $d $slew $load $cases "set_power_activity -input_ports \[get_ports $from\] -density 0 -duty 0"]
    set st1 [Sta $liberty $d $slew $load $cases "set_power_activity -input_ports \[get_ports $from\] -density 0 -duty 1"]
    set res [dict create freq $freq density $density sides $sides deck [dict get $r deck] \
        periods $per sta [dict get $dyn report]]
    set worst 0.0
    foreach {key s p comp} [list dynamic $sp $dyn total static0 $s0 $st0 leakage static1 $s1 $st1 leakage] {
        set t [dict create]
        set ssum 0.0; set tsum 0.0
        dict for {name w} $s {
            set x [dict get $p instances $name]
            set v [dict get $x $comp]
            dict set t $name [dict create sta $v spice $w err [expr {($v - $w) / $w}] \
                internal [dict get $x internal] switching [dict get $x switching] leakage [dict get $x leakage]]
            set ssum [expr {$ssum + $w}]; set tsum [expr {$tsum + $v}]
        }
        set e [expr {($tsum - $ssum) / $ssum}]
        dict set t total [dict create sta $tsum spice $ssum err $e]
        set worst [expr {max($worst, abs($e))}]
        dict set res $key $t
    }
    dict set res worst $worst
    return $res
}

# docap::power::path::Instances --
#
#	The instances of a design for a power deck: each instance on
#	supplies of its own at Vdd (its VPWR and VPB sources, so that its
#	power is measured apart), the rails at 0 V shared, its pins on nodes
#	w_<net>, an open pin on a node of its own with 1 aF.
#
# Arguments:
#	kit	kit dict
#	d	design dict (docap::path::design)
#
# Results:
#	{files scale supplies lines loads insts}: the netlist files to
#	include, their common scale, the supply and instance lines, the
#	open pins' loads, and per instance {name sources-at-Vdd}.

proc ::docap::power::path::Instances {kit d} {
    set vdd [dict get $kit vdd]
    set files {}; set scales {}; set sup {}; set lines {}; set loads {}; set insts {}
    foreach inst [dict get $d instances] {
        set name [dict get $inst name]
        set cell [::docap::kit::fullname $kit [dict get $inst cell]]
        set nl [::docap::netlist::get $kit $cell]
        if {[dict get $nl file] ni $files} { lappend files [dict get $nl file] }
        if {[dict get $nl scale] ni $scales} { lappend scales [dict get $nl scale] }
        set atvdd [::docap::power::supplies $nl]
        set nodes {}
        foreach p [dict get $nl ports] {
            if {"V$p" in $atvdd} {
                lappend nodes ${p}_$name
                lappend sup "V${p}_$name ${p}_$name 0 $vdd"
            } elseif {$p in [concat [dict get $nl power] [dict get $nl ground] [dict get $nl wells]]} {
                lappend nodes $p
                if {"V$p $p 0 0.0" ni $sup} { lappend sup "V$p $p 0 0.0" }
            } elseif {[dict exists $inst pins $p] && [dict get $inst pins $p] ne ""} {
                lappend nodes w_[dict get $inst pins $p]
            } else {
                lappend nodes nc_${name}_$p
                lappend loads "Cnc_${name}_$p nc_${name}_$p 0 1e-18"
            }
        }
        lappend lines "X$name [join $nodes] $cell"
        lappend insts [list $name [lmap v $atvdd {string cat $v _$name}]]
    }
    if {[llength $scales] != 1} {
        return -code error "docap::power: the cells' netlists of [dict get $d top] have different scales ([join $scales {, }])"
    }
    return [list $files [lindex $scales 0] $sup $lines $loads $insts]
}

# docap::power::path::Deck --
#
#	A design's power deck from a template (path_power, design_power).
#
# Arguments:
#	kit	kit dict
#	template	the template's name under templates/
#	title	the deck's title
#	modellib	the model library file (the kit's, or a reduced one)
#	d	design dict
#	parts	{files scale supplies lines} of Instances
#	src loads body	input sources, loads and control lines
#
# Results:
#	The deck text.

proc ::docap::power::path::Deck {kit template title modellib d parts src loads body} {
    lassign $parts files scale sup lines
    return [::docap::deck::fill $template [dict create TITLE $title \
        MODEL_LIB $modellib SECTION [dict get $kit model_section] \
        INCLUDES [join [lmap f $files {string cat ".include \"$f\""}] \n] \
        TEMP [dict get $kit temp] SCALE $scale SUPPLIES [join $sup \n] \
        DESIGN "[dict get $d top], [file tail [dict get $d file]]" INSTANCES [join $lines \n] \
        INPUTS [join $src \n] LOADS [join $loads \n] BODY [join $body \n]]]
}

# docap::power::path::Sta --
#
#	OpenSTA's report_power of a design, per instance (W).
#
# Results:
#	dict: report, instances (name -> {internal switching leakage total}).

proc ::docap::power::path::Sta {liberty d slew load cases activity} {
    set s [::docap::deck::fill_file sta_power.tcl [dict create LIB [file normalize $liberty] \
        VERILOG [dict get $d file] TOP [dict get $d top] SLEW $slew LOAD $load \
        CASES [join $cases \n] ACTIVITY $activity]]
    set out [::docap::sta::run_sta $s "$liberty (power of [dict get $d top])"]
    if {![regexp {DOCAP-POWER-INSTANCES(.*)DOCAP-POWER-END} $out -> part]} {
        return -code error "docap::power::path: no instance power in OpenSTA's output: [string range $out end-400 end]"
    }
    set inst [dict create]
    foreach line [split $part \n] {
        set w [regexp -all -inline {\S+} $line]
        if {[llength $w] == 5 && [string is double -strict [lindex $w 0]]} {
            lassign $w i s l t name
            dict set inst $name [dict create internal $i switching $s leakage $l total $t]
        }
    }
    foreach x [dict get $d instances] {
        if {![dict exists $inst [dict get $x name]]} {
            return -code error "docap::power::path: OpenSTA reported no power for instance [dict get $x name]: $part"
        }
    }
    return [dict create report $out instances $inst]
}
