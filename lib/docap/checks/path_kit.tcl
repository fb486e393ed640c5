# path_kit.tcl --
#
#	A design's timed paths under docap's Liberty against the same
#	design under the kit's shipped Liberty of the same corner (namespace
#	docap::path, see path.tcl): OpenSTA reads the design (a flat
#	structural Verilog netlist of kit cells), its wires (a SPEF) and its
#	conditions (an SDC: input transitions, loads, constant side inputs)
#	once under each Liberty, and every end port's latest and earliest
#	arrival, rising and falling, is compared. The kit's tables are the
#	judge: error = (docap - kit) / kit, judged by gate (c)'s bound
#	(docap::qualify::paths).

namespace eval ::docap::path {
    namespace export arrivals kitpaths
    # the virtual clock's period (ns): far past any arrival of a small
    # design, so that max arrival = period - setup slack
    variable kitperiod 1000.0
}

# docap::path::arrivals --
#
#	Every end port's arrivals of a design under one Liberty.
#
# Arguments:
#	lib	Liberty file
#	design	dict: verilog, top, spef, sdc (files)
#
# Results:
#	dict {port rise|fall max|min} -> arrival (ns). An error when OpenSTA
#	warns or fails, when a line of its report cannot be read, when a
#	slack is not a number (an end port no path reaches), or when no end
#	port is reported.

proc ::docap::path::arrivals {lib design} {
    variable kitperiod
    foreach k {verilog top spef sdc} {
        if {![dict exists $design $k]} {
            return -code error "docap::path::arrivals: the design has no \"$k\""
        }
    }
    foreach k {verilog spef sdc} {
        if {![file readable [dict get $design $k]]} {
            return -code error "docap::path::arrivals: no $k file \"[dict get $design $k]\""
        }
    }
    if {![file readable $lib]} {
        return -code error "docap::path::arrivals: no Liberty file \"$lib\""
    }
    set script [::docap::deck::fill_file sta_kitpath.tcl [dict create \
        LIB [file normalize $lib] VERILOG [file normalize [dict get $design verilog]] \
        TOP [dict get $design top] SPEF [file normalize [dict get $design spef]] \
        SDC [file normalize [dict get $design sdc]] PERIOD $kitperiod]]
    set out [::docap::sta::run_sta $script "[dict get $design top] under $lib"]
    if {![regexp -line {^DOCAP-STA-DONE$} $out]} {
        return -code error "docap::path::arrivals: OpenSTA did not finish [dict get $design top] under $lib: [string range $out end-300 end]"
    }
    set arr [dict create]
    foreach line [split $out \n] {
        if {![string match DOCAP-SLACK* $line]} continue
        if {![regexp {^DOCAP-SLACK (\S+) (rise|fall) (max|min) (\S+)$} $line -> port rf mm s]} {
            return -code error "docap::path::arrivals: cannot read \"$line\" ([dict get $design top] under $lib)"
        }
        if {![string is double -strict $s] || abs($s) > 1e20} {
            return -code error "docap::path::arrivals: $port $rf $mm has slack \"$s\" under $lib: no timed path reaches it"
        }
        dict set arr [list $port $rf $mm] [expr {$mm eq "max" ? $kitperiod - $s : $s}]
    }
    if {![dict size $arr]} {
        return -code error "docap::path::arrivals: OpenSTA reported no end port of [dict get $design top] under $lib"
    }
    return $arr
}

# docap::path::kitpaths --
#
#	A design under docap's Liberty against the kit's.
#
# Arguments:
#	kitlib	the kit's shipped Liberty (the reference)
#	lib	docap's Liberty of the same corner
#	design	dict: verilog, top, spef, sdc, and optionally ends (the end
#		ports judged; default every output port)
#
# Results:
#	dict paths: one dict an end port, edge and bound (from the design's
#	top, to the port, kind "rise max" ..., ours and kit in ns, error
#	(ours - kit) / kit), in docap::qualify::paths's form. An end port
#	the kit's run reports and docap's does not (or the reverse) is an
#	error.

proc ::docap::path::kitpaths {kitlib lib design} {
    set ref [arrivals $kitlib $design]
    set our [arrivals $lib $design]
    set a [lsort [dict keys $ref]]; set b [lsort [dict keys $our]]
    if {$a ne $b} {
        return -code error "docap::path::kitpaths: [dict get $design top] ends differ: {$a} under $kitlib, {$b} under $lib"
    }
    if {[dict exists $design ends]} {
        set keep {}
        foreach port [dict get $design ends] {
            set ks [lsearch -all -inline -index 0 -exact $a $port]
            if {![llength $ks]} {
                return -code error "docap::path::kitpaths: end port \"$port\" is not an output of [dict get $design top]"
            }
            lappend keep {*}$ks
        }
        set a $keep
    }
    set paths {}
    foreach key $a {
        lassign $key port rf mm
        set k [dict get $ref $key]; set o [dict get $our $key]
        if {!($k > 0)} {
            return -code error "docap::path::kitpaths: $port $rf $mm arrives at $k ns under $kitlib: no error relative to it"
        }
        lappend paths [dict create from [dict get $design top] to $port kind "$rf $mm" \
            ours $o kit $k error [expr {($o - $k) / $k}]]
    }
    return [dict create paths $paths]
}
