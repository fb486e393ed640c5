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
#
#	This file: design, spef and sta; path_chain.tcl sides and chain,
#	path_check.tcl sdf and check.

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
#	and end edge the latest (max) and the earliest (min) path. An end
#	edge a launch edge cannot give (every cell of the path unate) has
#	no path; each launch edge must give one.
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
    set paths {}; set none {}
    set parts [split [string map {DOCAP-PATH \x01} $out] \x01]
    foreach part [lrange $parts 1 end] {
        set hdr [lindex [split $part \n] 0]
        lassign $hdr from to kind
        if {$from eq "end"} break
        # an end edge the launch edge cannot give (a path of unate
        # cells): counted, and each launch edge must give one of the two
        if {[regexp -line {^No paths found\.$} $part]} {
            lappend none [list $from $to $kind]
            continue
        }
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
    if {[llength $paths] + [llength $none] != 8} {
        return -code error "docap::path::sta: expected 8 path reports, got [expr {[llength $paths] + [llength $none]}]: [string range $out end-600 end]"
    }
    foreach from {rise fall} {
        foreach kind {max min} {
            if {![llength [lmap p $paths {expr {[dict get $p from] eq $from && [dict get $p kind] eq $kind ? 1 : [continue]}}]]} {
                return -code error "docap::path::sta: no $kind path from [dict get $o from] ($from) to [dict get $o to] at either edge in OpenSTA's report"
            }
        }
    }
    return [dict create report $out paths $paths]
}
