# library_extra.tcl --
#
#	The cells of the whole library that have no timing: the constant
#	levels of a tie cell and the capacitance of a pin wired to a diode
#	only, both from our own ngspice runs on the kit's netlist. A
#	constant cell's characterisation (constcell) is written by
#	docap::liberty::write as every characterised cell is; the Liberty
#	groups of physical-only cells are added to that file
#	(docap::library::write).

namespace eval ::docap::library {
    namespace export write constant constcell constfunction levels netlist passive pincap
    # the ramp of the diode pin's charge runs (s): a junction's charge
    # does not depend on it; the run settles for `settle` after it
    variable pinramp 100e-12
    variable settle 1e-9
}

# docap::library::Nl --
#
#	A netlist dict for docap::deck::head from the kit's own subckt of a
#	cell that docap::netlist cannot parse (no transistor on a port).

proc ::docap::library::Nl {kit cell} {
    set ports [lrange [regexp -all -inline {\S+} [lindex [Subckt $kit $cell] 0]] 2 end]
    set ports [lsearch -all -inline -not -glob $ports *=*]
    set pw {}; set gn {}; set wl {}
    foreach p $ports {
        switch -- $p { VPWR { lappend pw $p } VGND { lappend gn $p } VPB - VNB { lappend wl $p } }
    }
    return [dict create cell $cell file [dict get $kit cell_spice] scale 1e-6 ports $ports \
        power $pw ground $gn wells $wl]
}

# docap::library::constant --
#
#	The constant level of each output of a tie cell, by DC operating
#	points with the output pulled weakly to 0 V and to Vdd.
#
# Arguments:
#	kit	a kit dict
#	cell	full cell name
#	pins	its signal pins
#
# Results:
#	dict pin -> 0 or 1; an error naming the pin and the deck when an
#	output is not held at a rail under both pulls.

proc ::docap::library::constant {kit cell pins} {
    set nl [Nl $kit $cell]
    set vdd [dict get $kit vdd]
    set pulls {}; set lets {}; set echo {}; set k 0
    foreach p $pins {
        lappend pulls "RPULL_$p $p pull $::docap::arcs::rpull"
        lappend lets "let docap_o$k = v($p)"
        append echo " \$&docap_o$k"
        incr k
    }
    set body {}
    foreach pv [list 0.0 $vdd] tag {lo hi} {
        lappend body "alter VPULL = $pv" "op" {*}$lets "echo \"DOCAP $tag$echo\""
    }
    set map [::docap::deck::head $kit $nl "constant outputs of $cell"]
    dict set map HEAD [::docap::deck::fill head $map]
    dict set map PULLS [join $pulls \n]
    dict set map BODY [join $body \n]
    set r [lindex [::docap::ngspice::run [list [::docap::deck::fill library_const $map]] "constant $cell"] 0]
    set v [::docap::ngspice::values $r {lo hi} [llength $pins]]
    set out [dict create]
    foreach p $pins a [dict get $v lo] b [dict get $v hi] {
        if {$a < 0.1 * $vdd && $b < 0.1 * $vdd} { dict set out $p 0
        } elseif {$a > 0.9 * $vdd && $b > 0.9 * $vdd} { dict set out $p 1
        } else {
            return -code error "docap: $cell pin $p is not held at a rail (pulled low: [format %.3f $a] V, pulled high: [format %.3f $b] V) in deck [dict get $r deck]"
        }
    }
    return $out
}

# docap::library::constcell --
#
#	The characterisation of a constant (tie) cell, in the form
#	docap::characterise::cells gives every cell and docap::liberty::write
#	writes: area, no input, each output with its constant function "1"
#	or "0" (constant: a DC run), no timing, and its leakage
#	(docap::power::leakage, the one state of its levels).
#	docap::cells, the corners and the whole-library run all take it
#	from here.
#
# Arguments:
#	kit	a kit dict
#	cell	full cell name (docap::library::isconstant)
#
# Results:
#	dict area, constant 1, inputs {}, outputs (pin -> function
#	three_state "" max_capacitance "" timings {}), leakage (one state,
#	side {}) and cell_leakage_power.

proc ::docap::library::constcell {kit cell} {
    set d [dict create area [::docap::characterise::area $kit $cell] constant 1 inputs {} outputs {}]
    dict for {p v} [levels $kit $cell] {
        dict set d outputs $p [dict create function $v three_state "" max_capacitance "" timings {}]
    }
    # leakage as every cell's (docap::power::leakage: supplies at Vdd,
    # read at the 0 V side, gmin extrapolated), the outputs at their
    # levels: one state, no input
    return [dict get [::docap::power::leakage::attach $kit [dict create $cell $d]] $cell]
}

# docap::library::levels --
#
#	The constant levels of a tie cell's outputs (constant), after
#	checking that classify takes it as constant.
#
# Arguments:
#	kit	a kit dict
#	cell	full cell name
#
# Results:
#	dict pin -> 0 or 1; an error naming the cell's class for a cell
#	that is not constant.

proc ::docap::library::levels {kit cell} {
    set r [classify $kit $cell]
    if {[dict get $r class] ne "constant"} {
        return -code error "docap: $cell is not a constant cell ([dict get $r class]: [dict get $r reason])"
    }
    return [constant $kit $cell [dict get $r pins]]
}

# docap::library::netlist --
#
#	A netlist dict (docap::deck::head's keys) of a cell that
#	docap::netlist cannot parse, on the kit's netlist (-netlist spice) or
#	Magic's extraction of its layout (magic, magic_rc: C-only), as
#	DiodeNetlist writes it.
#
# Arguments:
#	kit	a kit dict
#	cell	full cell name
#
# Results:
#	dict cell file scale ports power ground wells.

proc ::docap::library::netlist {kit cell} {
    return [dict replace [Nl $kit $cell] file [DiodeNetlist $kit $cell]]
}

# docap::library::passive --
#
#	Whether the netlist a cell's DC runs include (netlist) holds no
#	device with a junction: capacitors, resistors (R elements and the
#	kit's res_* subckts) only, as the kit's and Magic's conb_1.
#
# Arguments:
#	kit	a kit dict
#	cell	full cell name (one docap::netlist cannot parse)
#
# Results:
#	1 or 0.

proc ::docap::library::passive {kit cell} {
    set f [open [dict get [netlist $kit $cell] file]]; set t [read $f]; close $f
    regsub -all {\n\+} $t { } t
    set on 0
    foreach l [split $t \n] {
        set l [string trim $l]
        if {[regexp -nocase {^\.subckt\s+(\S+)} $l -> name]} { set on [expr {$name eq $cell}]; continue }
        if {[regexp -nocase {^\.ends} $l]} { set on 0; continue }
        if {!$on || $l eq "" || [string match {[*.]*} $l]} continue
        set w [lsearch -all -inline -not -glob [regexp -all -inline {\S+} $l] *=*]
        switch -glob -nocase -- [lindex $w 0] {
            C* - R* {}
            X* { if {![string match *res_* [lindex $w end]]} { return 0 } }
            default { return 0 }
        }
    }
    return 1
}

# docap::library::constfunction --
#
#	docap::function of a constant cell's output: dict function ("1" or
#	"0") three_state (""); an error naming the outputs for another pin.

proc ::docap::library::constfunction {kit cell pin} {
    set lv [levels $kit $cell]
    if {![dict exists $lv $pin]} {
        return -code error "docap: \"$pin\" is not an output of $cell (outputs: [join [dict keys $lv] {, }])"
    }
    return [dict create function [dict get $lv $pin] three_state ""]
}

# docap::library::pincap --
#
#	The capacitance of a pin with no timing (a diode's), rise and fall,
#	from the charge drawn over a full-swing ramp.
#
# Arguments:
#	kit	a kit dict
#	cell	full cell name
#	pin	the pin
#
# Results:
#	dict rise, fall (library capacitance units); an error when a charge
#	does not have the sign its edge gives it.

proc ::docap::library::pincap {kit cell pin} {
    variable pinramp
    variable settle
    set nl [netlist $kit $cell]
    set vdd [dict get $kit vdd]
    set t0 10e-12
    set t1 [expr {$t0 + $pinramp}]
    set t2 [expr {$t1 + $settle}]
    set t3 [expr {$t2 + $pinramp}]
    set ts [expr {$t3 + $settle}]
    set map [::docap::deck::head $kit $nl "capacitance of $cell pin $pin"]
    dict set map HEAD [::docap::deck::fill head $map]
    foreach {k v} [list PIN $pin T0 $t0 T1 $t1 T2 $t2 T3 $t3 TSTOP $ts VDD $vdd STEP [expr {$pinramp / 100.0}]] {
        dict set map $k $v
    }
    set r [lindex [::docap::ngspice::run [list [::docap::deck::fill library_pin $map]] "pin $cell $pin"] 0]
    lassign [dict get [::docap::ngspice::values $r q 2] q] qr qf
    # the source's current is negative while it charges the pin
    set cs [dict get $kit cap_scale]
    set out [dict create rise [expr {-$qr / $vdd / $cs}] fall [expr {$qf / $vdd / $cs}]]
    dict for {e c} $out {
        if {!($c > 0)} {
            return -code error "docap: $cell pin $pin: the $e charge gives a capacitance that is not positive ([format %.4g $c]) in deck [dict get $r deck]"
        }
    }
    return $out
}

# docap::library::DiodeNetlist --
#
#	The kit's subckt (or Magic's extraction) of a cell docap::netlist
#	cannot parse (a diode cell, a tie cell), with its diodes' geometry
#	in the units the deck's `.option scale=1e-6` expects. The kit (and Magic)
#	write a diode's area and perimeter in picometre units (diode_2:
#	area=4.347e+11, perim=2.64e+06 for a 0.87 x 0.5 um junction): read
#	as written, ngspice scales them to 0.43 m^2 and the pin measures
#	0.43 mF. Area x 1e-12 and perimeter x 1e-6 give um^2 and um, which
#	the scale option turns into metres. Written under the cache folder
#	(its name is the text's sha256, so the run's cache key follows it).

proc ::docap::library::DiodeNetlist {kit cell} {
    set out {}
    set lines [Subckt $kit $cell]
    set from [dict get $kit cell_spice]
    if {[dict get $kit netlist] in {magic magic_rc}} {
        # (C-only: a diode's pin has no wiring worth a resistor)
        set lines [MagicLines $kit $cell]
        set from "Magic's extraction of [dict get $kit mag_dir]/$cell.mag"
    }
    foreach l $lines {
        if {[string match -nocase X* $l] && [string match *diode* $l]} {
            foreach {k f} {area 1e-12 perim 1e-6} {
                if {[regexp "\\m$k=(\\S+)" $l -> v]} {
                    regsub "\\m$k=\\S+" $l "$k=[::docap::util::fmt [expr {[::docap::netlist::Value $v] * $f}]]" l
                }
            }
        }
        lappend out $l
    }
    set text "* $cell from $from, diode geometry in um (docap::library::DiodeNetlist)\n[join $out \n]\n"
    set dir [file join [::docap::ngspice::cachedir] library]
    file mkdir $dir
    set p [file join $dir [sha2::sha256 -hex $text].spice]
    if {![file exists $p]} { ::docap::util::write_atomic $p $text }
    return $p
}

# docap::library::MagicLines --
#
#	The subckt of a cell as Magic extracts it (devices and parasitic
#	capacitors) with docap::magic's own script, for a cell docap::magic
#	cannot take (a port no transistor touches). Kept under the cache by
#	the sha256 of the script and the layout.

proc ::docap::library::MagicLines {kit cell} {
    set mag [file join [dict get $kit mag_dir] $cell.mag]
    set raw $cell.magic.spice
    set text [::docap::magic::script $mag $cell $raw]
    set f [open $mag rb]; set key [sha2::sha256 -hex "$text[read $f]"]; close $f
    set dir [file join [::docap::ngspice::cachedir] library magic-$key]
    set p [file join $dir $raw]
    if {![file exists $p]} {
        set tmp $dir.tmp[pid]
        file delete -force $tmp; file mkdir $tmp
        ::docap::magic::Run $kit $cell $tmp $text $raw
        file rename -force $tmp $dir
    }
    set f [open $p]; set t [read $f]; close $f
    regsub -all {\n\+} $t { } t
    set out {}; set on 0
    foreach l [split $t \n] {
        if {[regexp {^\.subckt\s} $l]} { set on 1 }
        if {$on} { lappend out $l }
        if {[regexp -nocase {^\.ends} $l]} break
    }
    if {![llength $out]} { return -code error "docap: no subckt in Magic's extraction of $cell ($p)" }
    return $out
}

# docap::library::Extra --
#
#	The data of a physical-only or constant cell: area, its pins (with
#	the diode's measured capacitance, a tie cell's levels).

proc ::docap::library::Extra {kit cell r} {
    set d [dict create area [::docap::characterise::area $kit $cell] pins [dict create]]
    switch -- [dict get $r class] {
        constant {
            dict for {p v} [levels $kit $cell] {
                dict set d pins $p [dict create direction output function $v]
            }
        }
        physical {
            foreach p [dict get $r pins] {
                set c [pincap $kit $cell $p]
                dict set d pins $p [dict create direction input rise [dict get $c rise] fall [dict get $c fall]]
            }
        }
    }
    return $d
}

# docap::library::write --
#
#	The Liberty of a whole-library run: the characterised and constant
#	cells by docap::liberty::write, then the physical-only cells (area,
#	pg_pins of their own supplies, their pins) before the library's
#	closing brace.
#
# Arguments:
#	kit	a kit dict
#	res	the result dict of run (extra data added where missing)
#	dir	output folder
#
# Results:
#	The path written.

proc ::docap::library::write {kit res dir} {
    set F ::docap::util::fmt
    set data [dict create]
    set extra {}
    dict for {c r} $res {
        if {[dict exists $r data]} {
            dict set data $c [dict get $r data]
        } elseif {[dict get $r class] eq "constant"} {
            # a constant cell is written as every characterised cell is
            # (docap::liberty::write), from constcell
            dict set data $c [constcell $kit $c]
        } elseif {[dict get $r class] eq "physical"} {
            lappend extra $c [expr {[dict exists $r extra] ? [dict get $r extra] : [Extra $kit $c $r]}]
        }
    }
    set path [file join $dir [::docap::liberty::libname $kit spice].lib]
    # the physical cells' groups, written after the others and judged
    # with them (docap::qualify::write)
    set groups [dict create]
    foreach {c d} $extra {
        set L {}
        set ports [dict get [Nl $kit $c] ports]
        lappend L "    cell (\"$c\") \{" "        area : [$F [dict get $d area]];"
        if {[dict get $res $c class] eq "physical"} { lappend L "        dont_use : true;" "        dont_touch : true;" }
        foreach {pg type bias} {VPWR primary_power VPB VGND primary_ground VNB VPB nwell "" VNB pwell ""} {
            if {$pg ni $ports} continue
            lappend L "        pg_pin (\"$pg\") \{" "            pg_type : \"$type\";" "            voltage_name : \"$pg\";"
            if {$bias ne "" && $bias in $ports} { lappend L "            related_bias_pin : \"$bias\";" }
            if {$bias eq ""} { lappend L "            physical_connection : \"device_layer\";" }
            lappend L "        \}"
        }
        dict for {p pd} [dict get $d pins] {
            lappend L "        pin (\"$p\") \{" "            direction : \"[dict get $pd direction]\";"
            if {"VPWR" in $ports} { lappend L "            related_power_pin : \"VPWR\";" }
            if {"VGND" in $ports} { lappend L "            related_ground_pin : \"VGND\";" }
            if {[dict get $pd direction] eq "input"} {
                set cr [dict get $pd rise]; set cf [dict get $pd fall]
                lappend L "            capacitance : [$F [expr {($cr + $cf) / 2.0}]];" \
                    "            rise_capacitance : [$F $cr];" "            fall_capacitance : [$F $cf];"
            } else {
                lappend L "            function : \"[dict get $pd function]\";"
            }
            lappend L "        \}"
        }
        lappend L "    \}"
        dict set groups $c $L
    }
    return [::docap::qualify::write $kit spice $data $path {} $groups]
}
