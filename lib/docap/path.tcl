# path.tcl --
#
#	Whole timed paths: a design (a flat structural Verilog netlist of kit
#	cells) timed by OpenSTA under a Liberty docap wrote, against the same
#	design simulated by ngspice as one transistor-level netlist.
#
#	sta	OpenSTA's latest and earliest path from one input to one
#		output for each launch edge and each end edge, with every
#		node's edge, arrival, slew and load.
#	sides	the side-input levels a reported path assumes, from the edges
#		OpenSTA reports at each cell and the cell's truth table.
#	chain	the design as one ngspice netlist (the kit's subcircuits,
#		real fan-out, the launching input driven by the kit's
#		normalized driver waveform, side inputs at those levels, the
#		output load and the SPEF's wire capacitances), every node of
#		each path measured at the kit's thresholds.
#	spef	a SPEF of the design's nets (lumped capacitance on the
#		driver), the one OpenSTA reads and the chain simulates.
#	sdf	the delays OpenSTA computed written as SDF (docap's writer,
#		with input edges) and read back into a fresh OpenSTA.
#	check	all of it: the error of every path, the SDF round trip.

namespace eval ::docap::path {
    namespace export design sta sides chain spef sdf check
    # maximum time step of the chain (seconds). Measured on path5s (eight
    # paths, reports/path_chain.md): the delays at 0.5 ps are within
    # 0.007 % of a 0.1 ps step, which costs 5x the CPU.
    variable tmax 0.5e-12
    # end time after the ramp; a late crossing reruns with x4
    variable tafter 2e-9
    variable retries 3
    # decimals of the SDF delays (ns)
    variable digits 6
}

# docap::path::design --
#
#	Parse a flat structural Verilog module: ports and cell instances
#	with named connections (.PIN(net)).
#
# Arguments:
#	verilog	the file
#	top	module name
#
# Results:
#	dict: top, file, inputs, outputs, instances (list of dicts: name,
#	cell, pins (pin -> net)), nets (net -> {driver {inst pin} loads
#	{{inst pin} ...}}; a port drives or loads as {"" port}).

proc ::docap::path::design {verilog top} {
    if {![file readable $verilog]} {
        return -code error "docap::path::design: no Verilog file \"$verilog\""
    }
    set f [open $verilog]; set t [read $f]; close $f
    regsub -all {//[^\n]*} $t {} t
    regsub -all {/\*.*?\*/} $t {} t
    if {![regexp "module\\s+$top\\s*\\((.*?)\\)\\s*;(.*?)endmodule" $t -> hdr body]} {
        return -code error "docap::path::design: no module \"$top\" in $verilog"
    }
    set inputs {}; set outputs {}
    set dir ""
    foreach item [split [string map {\n " "} $hdr] ,] {
        set w [regexp -all -inline {\S+} $item]
        if {[lindex $w 0] in {input output}} { set dir [lindex $w 0]; set w [lrange $w 1 end] }
        if {[lindex $w 0] eq "wire"} { set w [lrange $w 1 end] }
        if {[llength $w] != 1 || $dir eq "" || [string match {\[*} [lindex $w 0]]} {
            return -code error "docap::path::design: port \"[string trim $item]\" of $top in $verilog is not a scalar input or output"
        }
        lappend ${dir}s [lindex $w 0]
    }
    set instances {}
    foreach stmt [split $body ";"] {
        set stmt [string trim [string map {\n " "} $stmt]]
        if {$stmt eq "" || [regexp {^(wire|input|output)\s} $stmt]} continue
        if {![regexp {^(\S+)\s+(\S+)\s*\((.*)\)$} $stmt -> cell name conns]} {
            return -code error "docap::path::design: cannot read \"$stmt\" in $verilog"
        }
        set pins [dict create]
        foreach {- p n} [regexp -all -inline {\.(\w+)\s*\(\s*([\w\\]*)\s*\)} $conns] {
            dict set pins $p $n
        }
        lappend instances [dict create name $name cell $cell pins $pins]
    }
    return [dict create top $top file [file normalize $verilog] inputs $inputs \
        outputs $outputs instances $instances]
}

# docap::path::Nets --
#
#	Drivers and loads of every net of a design under a kit.
#
# Results:
#	dict net -> {driver {inst pin} loads {{inst pin} ...}}

proc ::docap::path::Nets {kit d} {
    set nets [dict create]
    foreach p [dict get $d inputs] { dict set nets $p driver [list "" $p]; dict set nets $p loads {} }
    foreach p [dict get $d outputs] { dict set nets $p loads [list [list "" $p]] }
    # (an output port's net: its load is the port)
    foreach inst [dict get $d instances] {
        set nl [::docap::netlist::get $kit [dict get $inst cell]]
        dict for {p n} [dict get $inst pins] {
            if {$n eq ""} continue
            if {$p in [dict get $nl outputs]} {
                if {[dict exists $nets $n driver]} {
                    return -code error "docap::path: net $n has two drivers ([join [dict get $nets $n driver] /] and [dict get $inst name]/$p)"
                }
                dict set nets $n driver [list [dict get $inst name] $p]
            } elseif {$p in [dict get $nl inputs]} {
                set l [expr {[dict exists $nets $n loads] ? [dict get $nets $n loads] : {}}]
                dict set nets $n loads [linsert $l end [list [dict get $inst name] $p]]
            } else {
                return -code error "docap::path: [dict get $inst cell] has no signal pin \"$p\" (instance [dict get $inst name])"
            }
        }
    }
    dict for {n v} $nets {
        if {![dict exists $v driver]} { return -code error "docap::path: net $n has no driver" }
        if {![dict exists $v loads]} { dict set nets $n loads {} }
    }
    return $nets
}

# docap::path::LibUnits --
#
#	Time and capacitance units of a Liberty file (seconds and farads per
#	unit), read from its header.

proc ::docap::path::LibUnits {liberty} {
    set f [open $liberty]; set t [read $f 20000]; close $f
    if {![regexp {time_unit\s*:\s*"?1?([a-z]+)"?} $t -> tu] ||
        ![regexp {capacitive_load_unit\s*\(\s*([0-9.eE+-]+)\s*,\s*"?([a-zA-Z]+)"?\s*\)} $t -> cv cu]} {
        return -code error "docap::path: no time_unit or capacitive_load_unit in $liberty"
    }
    return [list [::docap::kit::UnitScale $tu] [expr {$cv * [::docap::kit::UnitScale [string tolower $cu]]}]]
}

# docap::path::spef --
#
#	Write a SPEF of the design's nets: each net a lumped capacitance on
#	its driver, no resistance.
#
# Arguments:
#	kit	kit dict
#	d	design dict (docap::path::design)
#	wirecap	capacitance per net (farads)
#	path	the file to write
#
# Results:
#	The path.

proc ::docap::path::spef {kit d wirecap path} {
    if {![string is double -strict $wirecap] || $wirecap < 0} {
        return -code error "docap::path::spef: wire capacitance must be a number >= 0, got \"$wirecap\""
    }
    set nets [Nets $kit $d]
    set cells [dict create]
    foreach inst [dict get $d instances] { dict set cells [dict get $inst name] [dict get $inst cell] }
    set ports {}
    foreach p [dict get $d inputs] { lappend ports "$p I" }
    foreach p [dict get $d outputs] { lappend ports "$p O" }
    set body {}
    set cff [format %.6g [expr {$wirecap / 1e-15}]]
    dict for {n v} $nets {
        lassign [dict get $v driver] di dp
        set conn {}
        set res {}
        set dnode [expr {$di eq "" ? $dp : "$di:$dp"}]
        if {$di eq ""} { lappend conn "*P $dp I" } else { lappend conn "*I $di:$dp O *D [dict get $cells $di]" }
        foreach l [dict get $v loads] {
            lassign $l li lp
            set lnode [expr {$li eq "" ? $lp : "$li:$lp"}]
            if {$li eq ""} { lappend conn "*P $lp O" } else { lappend conn "*I $li:$lp I *D [dict get $cells $li]" }
            # every load joined to the driver (0 ohm, one node in the
            # chain): without a resistor OpenSTA leaves the load pins out
            # of the net ("partially unannotated", their capacitance lost)
            lappend res "[expr {[llength $res] + 1}] $dnode $lnode 0"
        }
        lappend body "*D_NET $n $cff" "*CONN" {*}$conn "*CAP" "1 $dnode $cff"
        if {[llength $res]} { lappend body "*RES" {*}$res }
        lappend body "*END" ""
    }
    set text [::docap::deck::fill_file path.spef [dict create DESIGN [dict get $d top] \
        PORTS [join $ports \n] NETS [join $body \n]]]
    ::docap::util::write_atomic $path $text
    return $path
}

# docap::path::sta --
#
#	OpenSTA's paths from one input to one output: for each launch edge
#	and end edge the latest (max) and the earliest (min) path.
#
# Arguments:
#	liberty	the Liberty file
#	d	design dict
#	args	-from PORT -to PORT -slew S -load C (Liberty units) -spef FILE
#		-sdf FILE (read instead of computing delays) -digits N
#		-after TEXT (more OpenSTA commands, run after the reports)
#
# Results:
#	dict: report (sta's text), paths (list of dicts: from (rise/fall),
#	to (rise/fall), kind (max/min), arrival, nodes (list of dicts pin,
#	inst, port, net, edge (rise/fall), arrival, slew, cap)).

proc ::docap::path::sta {liberty d args} {
    set o [::docap::util::parseargs docap::path::sta {from a to z slew 0.05 load 0.005
        spef "" sdf "" digits 6 after ""} $args]
    set read {}
    if {[dict get $o spef] ne ""} { lappend read "read_spef [file normalize [dict get $o spef]]" }
    if {[dict get $o sdf] ne ""} { lappend read "read_sdf [file normalize [dict get $o sdf]]" }
    set s [::docap::deck::fill_file sta_path_edges.tcl [dict create LIB [file normalize $liberty] \
        VERILOG [dict get $d file] TOP [dict get $d top] SLEW [dict get $o slew] LOAD [dict get $o load] \
        READ [join $read \n] FROM [dict get $o from] TO [dict get $o to] DIGITS [dict get $o digits] \
        AFTER [dict get $o after]]]
    set out [::docap::sta::run_sta $s "$liberty (design [dict get $d top])"]
    # pin -> net of every instance pin and port
    set netof [dict create]
    foreach p [concat [dict get $d inputs] [dict get $d outputs]] { dict set netof $p $p }
    foreach inst [dict get $d instances] {
        dict for {p n} [dict get $inst pins] { dict set netof [dict get $inst name]/$p $n }
    }
    set paths {}
    set parts [split [string map {DOCAP-PATH \x01} $out] \x01]
    foreach part [lrange $parts 1 end] {
        set hdr [lindex [split $part \n] 0]
        lassign $hdr from to kind
        if {$from eq "end"} break
        set nodes {}
        foreach line [split $part \n] {
            if {![regexp {^\s*((?:-?[0-9.]+\s+)+)([v^])\s+(\S+)\s+\(([^)]+)\)\s*$} $line -> nums e pin what]} continue
            set nums [regexp -all -inline {\S+} $nums]
            set cap [expr {[llength $nums] == 4 ? [lindex $nums 0] : ""}]
            lassign [lrange $nums end-2 end] slew delay time
            set inst ""; set port $pin
            if {[regexp {^(.*)/([^/]+)$} $pin -> inst port]} {}
            if {![dict exists $netof $pin]} {
                return -code error "docap::path::sta: OpenSTA reported pin $pin, which is not in [dict get $d file]"
            }
            lappend nodes [dict create pin $pin inst $inst port $port net [dict get $netof $pin] \
                edge [expr {$e eq "^" ? "rise" : "fall"}] arrival $time slew $slew cap $cap]
        }
        if {![regexp -line {^\s*(-?[0-9.]+)\s+data arrival time} $part -> arr] || ![llength $nodes]} {
            return -code error "docap::path::sta: no $kind path from [dict get $o from] ($from) to [dict get $o to] ($to) in OpenSTA's report: [string range $part 0 400]"
        }
        lappend paths [dict create from $from to $to kind $kind arrival $arr nodes $nodes]
    }
    if {[llength $paths] != 8} {
        return -code error "docap::path::sta: expected 8 path reports, got [llength $paths]: [string range $out end-600 end]"
    }
    return [dict create report $out paths $paths]
}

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

# docap::path::sdf --
#
#	Write OpenSTA's delays of the design as SDF (docap's writer, every
#	IOPATH with its input edge; and OpenSTA's write_sdf for comparison),
#	read each back into a fresh OpenSTA (no SPEF: every delay comes
#	from the SDF) and compare the annotated arrivals with the computed
#	ones.
#
# Arguments:
#	liberty	the Liberty file
#	d	design dict
#	dir	folder for the SDF files
#	args	options of docap::path::sta (-from -to -slew -load -spef)
#
# Results:
#	dict: sdf, sta_sdf (the files), computed, annotated, sta_annotated
#	(lists of arrivals in the order of docap::path::sta's paths),
#	worst (largest |annotated - computed|), sta_worst (the same for
#	OpenSTA's writer), tol (the rounding bound: half a unit of the last
#	SDF decimal per delay on the path, plus two for the reports),
#	cell_arcs and sta_cell_arcs ({annotated total} cell arcs after
#	reading each file).

proc ::docap::path::sdf {liberty d dir args} {
    variable digits
    set o [::docap::util::parseargs docap::path::sdf {from a to z slew 0.05 load 0.005 spef ""} $args]
    file mkdir $dir
    set sdf [file normalize [file join $dir [dict get $d top].sdf]]
    set ssdf [file normalize [file join $dir [dict get $d top]_opensta.sdf]]
    set w [::docap::deck::fill_file sta_sdf.tcl [dict create SDF $sdf STA_SDF $ssdf \
        DIGITS $digits TOP [dict get $d top]]]
    set opts {}
    dict for {k v} [dict remove $o spef] { lappend opts -$k $v }
    set base [sta $liberty $d {*}$opts -spef [dict get $o spef] -digits $digits -after $w]
    if {[string first DOCAP-SDF-WRITTEN [dict get $base report]] < 0} {
        return -code error "docap::path::sdf: OpenSTA did not write $sdf"
    }
    set ann [sta $liberty $d {*}$opts -digits $digits -sdf $sdf -after report_annotated_delay]
    set sann [sta $liberty $d {*}$opts -digits $digits -sdf $ssdf -after report_annotated_delay]
    # cell arcs: total and annotated, as report_annotated_delay counts them
    set counts {}
    foreach r [list $ann $sann] {
        if {![regexp -line {^\s*cell arcs\s+(\d+)\s+(\d+)} [dict get $r report] -> tot an]} {
            return -code error "docap::path::sdf: no cell arc count in OpenSTA's report_annotated_delay"
        }
        lappend counts [list $an $tot]
    }
    set comp [lmap p [dict get $base paths] {dict get $p arrival}]
    set a1 [lmap p [dict get $ann paths] {dict get $p arrival}]
    set a2 [lmap p [dict get $sann paths] {dict get $p arrival}]
    set w1 0.0; set w2 0.0; set tol 0.0
    foreach c $comp x $a1 y $a2 p [dict get $base paths] {
        set w1 [expr {max($w1, abs($x - $c))}]
        set w2 [expr {max($w2, abs($y - $c))}]
        # each node after the launch adds one annotated delay (a wire or
        # a cell arc), each rounded to half a unit of the last decimal
        set n [expr {[llength [dict get $p nodes]] - 1 + 2}]
        set tol [expr {max($tol, $n * 0.5 * 10.0 ** (-$digits))}]
    }
    return [dict create sdf $sdf sta_sdf $ssdf computed $comp annotated $a1 sta_annotated $a2 \
        worst $w1 sta_worst $w2 tol $tol digits $digits \
        cell_arcs [lindex $counts 0] sta_cell_arcs [lindex $counts 1]]
}

# docap::path::check --
#
#	Time a design's paths with OpenSTA under a Liberty and simulate the
#	same paths as one transistor-level netlist.
#
# Arguments:
#	-liberty FILE (written by docap for the current kit)
#	-verilog FILE -top NAME -from PORT -to PORT
#	-slew S -load C (Liberty units) -wirecap C (Liberty units, per net)
#	-out DIR (SPEF, SDF, deck copies)
#
# Results:
#	dict: paths (list of dicts: from, to, kind, sides, sta (arrival),
#	spice (delay, Liberty units), error ((sta - spice) / spice), edge_ok
#	(every node's SPICE edge is the reported one), nodes (per net: sta
#	and spice arrival and slew)), worst (largest |error|), spef, deck.

proc ::docap::path::check {args} {
    set o [::docap::util::parseargs docap::path::check [dict create liberty "" \
        verilog [file join $::docap::home tests cases path5s.v] top path5s from a to z \
        slew 0.05 load 0.005 wirecap 0 out [file join $::docap::home out path]] $args]
    dict with o {}
    if {![file readable $liberty]} {
        return -code error "docap::path::check: no Liberty file \"$liberty\""
    }
    foreach k {slew load wirecap} {
        if {![string is double -strict [set $k]] || [set $k] < 0} {
            return -code error "docap::path::check: -$k must be a number >= 0, got \"[set $k]\""
        }
    }
    set kit [::docap::kit::current]
    set d [design $verilog $top]
    lassign [LibUnits $liberty] ts cs
    set sp [spef $kit $d [expr {$wirecap * $cs}] [file join $out $top.spef]]
    set st [sta $liberty $d -from $from -to $to -slew $slew -load $load -spef $sp \
        -after report_parasitic_annotation]
    # every driver's net read in full from the SPEF
    foreach k {unannotated {partially unannotated}} {
        if {![regexp "Found (\\d+) $k drivers" [dict get $st report] -> nd] || $nd != 0} {
            return -code error "docap::path::check: OpenSTA did not annotate every net from $sp: [regexp -all -inline -line {^Found.*$} [dict get $st report]]"
        }
    }
    set paths {}
    foreach p [dict get $st paths] {
        dict set p sides [sides $kit $d $p]
        lappend paths $p
    }
    # the input slew in the kit's time units for the ramp
    set kslew [expr {$slew * $ts / [dict get $kit time_scale]}]
    lassign [chain $kit $d $paths [expr {$load * $cs}] [expr {$wirecap * $cs}] $kslew] sim deck
    set res {}
    set worst 0.0
    foreach p $paths s $sim {
        set nodes [dict create]
        set ok 1
        foreach nd [lrange [dict get $p nodes] 1 end] {
            set n [dict get $nd net]
            if {![dict exists $s $n] || [dict exists $nodes $n]} continue
            set m [dict get $s $n]
            set vdd [dict get $kit vdd]
            set e [expr {[dict get $m initial] < $vdd/2 && [dict get $m final] > $vdd/2 ? "rise" :
                ([dict get $m initial] > $vdd/2 && [dict get $m final] < $vdd/2 ? "fall" : "none")}]
            if {$e ne [dict get $nd edge]} { set ok 0 }
            dict set nodes $n [dict create edge [dict get $nd edge] spice_edge $e \
                sta [dict get $nd arrival] spice [expr {[dict get $m delay] / $ts}] \
                sta_slew [dict get $nd slew] spice_slew [expr {[dict get $m slew] / $ts}]]
        }
        set end [lindex [dict keys $nodes] end]
        set sv [dict get $nodes $end spice]
        set err [expr {([dict get $p arrival] - $sv) / $sv}]
        set worst [expr {max($worst, abs($err))}]
        lappend res [dict create from [dict get $p from] to [dict get $p to] kind [dict get $p kind] \
            sides [dict get $p sides] sta [dict get $p arrival] spice $sv error $err edge_ok $ok nodes $nodes]
    }
    return [dict create paths $res worst $worst spef $sp deck $deck report [dict get $st report]]
}
