# path_chain.tcl --
#
#	A timed path simulated by ngspice (namespace docap::path, see
#	path.tcl): the side-input levels the path assumes and the design as
#	one transistor-level netlist.

# docap::path::sides --
#
#	The side-input levels a reported path assumes: at each cell of the
#	path, the side vectors of the truth table for which the reported
#	input edge gives the reported output edge. Each side pin must be fed
#	by an input port of the design; a cell with more than one such
#	vector, or two cells asking different levels of one port, is an
#	error.
#
# Arguments:
#	kit	kit dict
#	d	design dict
#	p	one path dict of docap::path::sta
#
# Results:
#	dict port -> 0/1 for every input port but the launching one (ports
#	no cell of the path constrains are held at 0).

proc ::docap::path::sides {kit d p} {
    set byname [dict create]
    foreach inst [dict get $d instances] { dict set byname [dict get $inst name] $inst }
    set nodes [dict get $p nodes]
    set launch [dict get [lindex $nodes 0] net]
    set levels [dict create]
    set why [dict create]
    for {set k 0} {$k < [llength $nodes] - 1} {incr k} {
        set a [lindex $nodes $k]; set b [lindex $nodes [expr {$k+1}]]
        if {[dict get $a inst] eq "" || [dict get $a inst] ne [dict get $b inst]} continue
        set iname [dict get $a inst]
        set inst [dict get $byname $iname]
        set cell [::docap::kit::fullname $kit [dict get $inst cell]]
        set tt [::docap::arcs::truth $kit $cell]
        set ins [dict get $tt inputs]
        set n [llength $ins]
        set i [lsearch -exact $ins [dict get $a port]]
        set col [dict get $tt table [dict get $b port]]
        set m [expr {1 << ($n-1-$i)}]
        set rising [expr {[dict get $a edge] eq "rise"}]
        set want [expr {[dict get $b edge] eq "rise" ? {0 1} : {1 0}}]
        set found {}
        for {set v 0} {$v < (1 << $n)} {incr v} {
            if {$v & $m} continue
            set before [lindex $col [expr {$rising ? $v : $v | $m}]]
            set after [lindex $col [expr {$rising ? $v | $m : $v}]]
            if {[list $before $after] eq $want} { lappend found $v }
        }
        if {[llength $found] != 1} {
            return -code error "docap::path::sides: $iname ($cell) [dict get $a port] [dict get $a edge] -> [dict get $b port] [dict get $b edge]: [llength $found] side vectors give this edge (one is needed)"
        }
        set v [lindex $found 0]
        for {set j 0} {$j < $n} {incr j} {
            if {$j == $i} continue
            set pin [lindex $ins $j]
            set lvl [expr {($v >> ($n-1-$j)) & 1}]
            set net [dict get $inst pins $pin]
            if {$net ni [dict get $d inputs] || $net eq $launch} {
                return -code error "docap::path::sides: side pin $iname/$pin is on net $net, not an input port of [dict get $d top]"
            }
            if {[dict exists $levels $net] && [dict get $levels $net] != $lvl} {
                return -code error "docap::path::sides: port $net must be $lvl for $iname/$pin and [dict get $levels $net] for [dict get $why $net]: the path is not sensitisable"
            }
            dict set levels $net $lvl
            dict set why $net $iname/$pin
        }
    }
    set out [dict create]
    foreach p [dict get $d inputs] {
        if {$p eq $launch} continue
        dict set out $p [expr {[dict exists $levels $p] ? [dict get $levels $p] : 0}]
    }
    return $out
}

# docap::path::chain --
#
#	Simulate paths of a design as one transistor-level netlist.
#
# Arguments:
#	kit	kit dict
#	d	design dict
#	paths	list of path dicts (docap::path::sta), each with a sides dict
#		added (docap::path::sides)
#	load	capacitance on every output port (farads)
#	wirecap	capacitance of every net (farads), as in the SPEF
#	slew	input transition of the launching input (kit time units)
#
# Results:
#	A list, one per path, of dicts net -> {delay slew initial final}:
#	delay from the launching input's threshold to the net's threshold
#	crossing in the reported edge, 20-80 (the kit's slew thresholds)
#	transition divided by the slew derate (seconds), the net's level
#	before the ramp and at the end of the run (volts).

proc ::docap::path::chain {kit d paths load wirecap slew} {
    variable tmax
    variable tafter
    variable retries
    set vdd [dict get $kit vdd]
    set th [::docap::measure::Thresholds $kit]
    set derate [dict get $kit slew_derate_from_library]
    set nets [Nets $kit $d]
    # instances in subcircuit port order
    set files {}; set scales {}; set supplies {}; set lines {}; set loads {}
    foreach inst [dict get $d instances] {
        set cell [::docap::kit::fullname $kit [dict get $inst cell]]
        set nl [::docap::netlist::get $kit $cell]
        if {[dict get $nl file] ni $files} { lappend files [dict get $nl file] }
        if {[dict get $nl scale] ni $scales} { lappend scales [dict get $nl scale] }
        set nodes {}
        foreach p [dict get $nl ports] {
            if {$p in [concat [dict get $nl power] [dict get $nl ground] [dict get $nl wells]]} {
                if {$p ni $supplies} { lappend supplies $p }
                lappend nodes $p
            } elseif {[dict exists $inst pins $p] && [dict get $inst pins $p] ne ""} {
                lappend nodes w_[dict get $inst pins $p]
            } else {
                set nc nc_[dict get $inst name]_$p
                lappend nodes $nc
                lappend loads "C$nc $nc 0 1e-18"
            }
        }
        lappend lines "X[dict get $inst name] [join $nodes] $cell"
    }
    if {[llength $scales] != 1} {
        return -code error "docap::path::chain: the cells' netlists have different scales ([join $scales {, }])"
    }
    set sup [lmap p $supplies {
        string cat "V$p $p 0 " [expr {$p in {VGND VSS VNB} ? 0.0 : $vdd}]
    }]
    set src [lmap p [dict get $d inputs] { string cat "VIN_$p w_$p 0 pwl(0 0 1 0)" }]
    foreach p [dict get $d outputs] { lappend loads "CLOAD_$p w_$p 0 $load" }
    if {$wirecap > 0} {
        foreach n [dict keys $nets] { lappend loads "CW_$n w_$n 0 $wirecap" }
    }
    # one point per path
    set t0 10e-12
    set body {}
    set keys {}
    set j 0
    foreach p $paths {
        set pn [dict get $p nodes]
        set launch [dict get [lindex $pn 0] net]
        set dir [dict get $p from]
        lassign [::docap::measure::ramp $kit $slew $dir $t0] pwl dur
        lappend body "* path $j: [dict get $p kind] $launch $dir -> [dict get $p to]"
        lappend body "alter @VIN_$launch\[pwl\] = \[ $pwl \]"
        dict for {port lvl} [dict get $p sides] {
            set l [expr {$lvl ? $vdd : 0.0}]
            lappend body "alter @VIN_$port\[pwl\] = \[ 0 $l 1 $l \]"
        }
        # the nets the path reaches, in order, each with its edge
        set seq {}
        foreach nd [lrange $pn 1 end] {
            set n [dict get $nd net]
            if {$n eq $launch || [dict exists $seq $n]} continue
            dict set seq $n [dict get $nd edge]
        }
        set cin [expr {$dir eq "rise" ? "rise=1" : "fall=1"}]
        set vin [dict get $th input_threshold_pct_$dir]
        set meas {}; set names {}; set k 0
        dict for {n e} $seq {
            lappend meas {*}[::docap::measure::edgemeas $th "v(w_$launch)" $vin $cin "v(w_$n)" $e dcp_d$k dcp_s$k]
            lappend meas "meas tran dcp_i$k find v(w_$n) at=$t0"
            lappend meas "let dcp_f$k = v(w_$n)\[length(v(w_$n))-1\]"
            lappend names dcp_d$k dcp_s$k dcp_i$k dcp_f$k
            incr k
        }
        set last [lindex [dict keys $seq] end]
        set stop [expr {[dict get $seq $last] eq "rise" ? "stop when v(w_$last) > [expr {0.95*$vdd}]" \
            : "stop when v(w_$last) < [expr {0.05*$vdd}]"}]
        set tstop [expr {$t0 + $dur + $tafter}]
        set init [lmap n $names { string cat "let $n = -1e30" }]
        set cond [join [lmap n [lsearch -all -inline -regexp $names {dcp_[ds]}] {string cat "$n < -1e29"}] " or "]
        lappend body "let dcp_tstop = $tstop" "let dcp_tmax = $tmax" "let dcp_tries = 0" {*}$init \
            "delete all" $stop \
            "while ($cond) and (dcp_tries < $retries)" \
            "tran \$&dcp_tmax \$&dcp_tstop 0 \$&dcp_tmax" \
            {*}$meas \
            "let dcp_tstop = dcp_tstop * 4" "let dcp_tries = dcp_tries + 1" "end" \
            "echo \"DOCAP p$j[join [lmap n $names {string cat " \$&" $n}] {}]\"" \
            "destroy all"
        lappend keys [list p$j [llength $names] [dict keys $seq]]
        incr j
    }
    set map [dict create TITLE "path chain [dict get $d top]" \
        MODEL_LIB [dict get $kit model_lib] SECTION [dict get $kit model_section] \
        INCLUDES [join [lmap f $files {string cat ".include \"$f\""}] \n] \
        TEMP [dict get $kit temp] SCALE [lindex $scales 0] SUPPLIES [join $sup \n] \
        DESIGN "[dict get $d top], [file tail [dict get $d file]]" INSTANCES [join $lines \n] \
        INPUTS [join $src \n] LOADS [join $loads \n] RETRIES $retries BODY [join $body \n]]
    set deck [::docap::deck::fill path_chain $map]
    set r [lindex [::docap::ngspice::run [list $deck] "path chain [dict get $d top]"] 0]
    set out {}
    foreach kc $keys {
        lassign $kc id count order
        set vals [dict get [::docap::ngspice::values $r [list $id] $count] $id]
        set res [dict create]
        set k 0
        foreach n $order {
            lassign [lrange $vals [expr {4*$k}] [expr {4*$k+3}]] dd ss ii ff
            dict set res $n [dict create delay $dd slew [expr {$ss / $derate}] initial $ii final $ff]
            incr k
        }
        lappend out $res
    }
    return [list $out [dict get $r deck]]
}
