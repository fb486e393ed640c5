# cdl.tcl --
#
#	A library shipped as CDL (sky130_fd_sc_hdll: `M` devices named after
#	the bare device, nfet_01v8 / pfet_01v8_hvt, W and L in microns,
#	`m=` multiplicity, `*.PININFO` port directions) turned into the plain
#	SPICE netlist docap reads: every M device becomes an instance of the
#	kit's model subcircuit (sky130_fd_pr__nfet_01v8 ...), one instance per
#	unit of m, with the W and L of the CDL under .option scale=1e-6 (the
#	convention of the kit's hd netlists, so netlist::parse reads both with
#	scale 1e-6).
#
#	Geometry: w, l and nf=1 are written. ad/as/pd/ps are left at the
#	model's 0, as in the kit's hd plain netlists (the CDL's area=0.063
#	perim=1.14 are one placeholder for every device, not its diffusions).
#	The CDL's sa/sb/sd (length of diffusion) are dropped by default, as
#	the hd plain netlists carry none: the plain netlist of either library
#	is the kit's devices without layout geometry, and the Magic
#	extractions carry the layout's own per finger (docap::lod). Kept,
#	they move the DC transfer curve of clkinvlp_2 off hd's
#	(tests/hdll.test hdll-2.6); -lod 1 keeps them.
#
#	The file is written once in docap's cache, keyed by the sha256 of the
#	CDL text and of this translator's settings; the kit is never written.

namespace eval ::docap::cdl {
    namespace export translate parse models
    # CDL device name -> kit model subcircuit
    variable models {
        nfet_01v8 sky130_fd_pr__nfet_01v8
        nfet_01v8_lvt sky130_fd_pr__nfet_01v8_lvt
        pfet_01v8 sky130_fd_pr__pfet_01v8
        pfet_01v8_hvt sky130_fd_pr__pfet_01v8_hvt
        pfet_01v8_lvt sky130_fd_pr__pfet_01v8_lvt
    }
    # the translator's version: part of the cache key
    variable version 1
}

# docap::cdl::parse --
#
#	The subcircuits of a CDL text.
#
# Arguments:
#	text	the CDL text
#
# Results:
#	A list of dicts: name, ports, pininfo (port -> I/O/B), devices (list
#	of dicts: name d g s b model m params, params a dict of the other
#	key=value words in the CDL's spelling), untranslated (the lines of
#	other elements: resistors, diodes, instances).

proc ::docap::cdl::parse {text} {
    regsub -all {\n\+} $text { } text
    set cells {}
    set cur ""
    set n 0
    foreach line [split $text \n] {
        incr n
        set l [string trim $line]
        if {$l eq ""} continue
        set w [regexp -all -inline {\S+} $l]
        set k [string toupper [lindex $w 0]]
        if {$k eq ".SUBCKT"} {
            if {$cur ne ""} {
                return -code error "docap::cdl: .SUBCKT [lindex $w 1] opened inside [dict get $cur name] (line $n)"
            }
            set cur [dict create name [lindex $w 1] ports [lrange $w 2 end] pininfo {} devices {} untranslated {}]
        } elseif {$k eq ".ENDS"} {
            if {$cur eq ""} { return -code error "docap::cdl: .ENDS without .SUBCKT (line $n)" }
            lappend cells $cur
            set cur ""
        } elseif {$cur eq ""} {
            continue
        } elseif {$k eq "*.PININFO"} {
            foreach p [lrange $w 1 end] {
                if {![regexp {^(.+):([IOB])$} $p -> pn dir]} {
                    return -code error "docap::cdl: bad *.PININFO entry \"$p\" in [dict get $cur name] (line $n)"
                }
                dict set cur pininfo $pn $dir
            }
        } elseif {[string index $k 0] eq "*"} {
            continue
        } elseif {[string index $k 0] eq "M"} {
            set nodes {}; set params [dict create]
            foreach x [lrange $w 1 end] {
                if {[regexp {^([^=]+)=(.*)$} $x -> pk pv]} {
                    dict set params [string tolower $pk] $pv
                } else { lappend nodes $x }
            }
            if {[llength $nodes] != 5} {
                return -code error "docap::cdl: device [lindex $w 0] of [dict get $cur name] has [llength $nodes] nodes and model, must be d g s b model (line $n)"
            }
            lassign $nodes d g s b model
            set m 1
            foreach mk {m mult} {
                if {[dict exists $params $mk]} {
                    set v [dict get $params $mk]
                    if {![string is integer -strict $v] || $v < 1} {
                        return -code error "docap::cdl: device [lindex $w 0] of [dict get $cur name] has $mk=$v, must be a whole number >= 1"
                    }
                    set m [expr {$m * $v}]
                    dict unset params $mk
                }
            }
            dict lappend cur devices [dict create name [lindex $w 0] d $d g $g s $s b $b \
                model $model m $m params $params]
        } else {
            # a resistor, diode or instance: docap has no translation
            dict lappend cur untranslated $l
        }
    }
    if {$cur ne ""} {
        return -code error "docap::cdl: .SUBCKT [dict get $cur name] has no .ENDS"
    }
    return $cells
}

# docap::cdl::subckt --
#
#	The SPICE text of one parsed CDL cell with the kit's model
#	subcircuits.
#
# Arguments:
#	cell	a cell dict of docap::cdl::parse
#	lod	1: keep sa/sb/sd; 0: drop them
#
# Results:
#	The text, from .subckt to .ends (a cell holding another element than
#	M devices: a stub with a "* docap-untranslated:" line naming it,
#	which docap::netlist::get refuses); an error naming a device with an
#	unknown model or without w/l, or a *.PININFO port not in the header.

proc ::docap::cdl::subckt {cell lod} {
    variable models
    set name [dict get $cell name]
    foreach p [dict keys [dict get $cell pininfo]] {
        if {$p ni [dict get $cell ports]} {
            return -code error "docap::cdl: $name: *.PININFO names \"$p\", not a port of \{[dict get $cell ports]\}"
        }
    }
    set out [list ".subckt $name [join [dict get $cell ports]]"]
    if {[llength [dict get $cell untranslated]]} {
        # kept as a stub that netlist::get refuses, naming the element
        lappend out "* docap-untranslated: [lindex [dict get $cell untranslated] 0]" .ends
        return [join $out \n]
    }
    if {[dict size [dict get $cell pininfo]]} {
        lappend out "*.PININFO [join [lmap {p d} [dict get $cell pininfo] {string cat $p : $d}]]"
    }
    foreach dev [dict get $cell devices] {
        set dn [dict get $dev name]
        set model [dict get $dev model]
        if {![dict exists $models $model]} {
            return -code error "docap::cdl: device $dn of $name is a \"$model\", not one of [join [dict keys $models] {, }]"
        }
        set p [dict get $dev params]
        set geo {}
        foreach k {w l} {
            if {![dict exists $p $k] || ![string is double -strict [dict get $p $k]] || [dict get $p $k] <= 0} {
                return -code error "docap::cdl: device $dn of $name has no positive $k (got \"[expr {[dict exists $p $k] ? [dict get $p $k] : {}}]\")"
            }
            lappend geo $k=[dict get $p $k]
        }
        lappend geo nf=1
        if {$lod} {
            foreach k {sa sb sd} {
                if {[dict exists $p $k]} { lappend geo $k=[dict get $p $k] }
            }
        }
        set m [dict get $dev m]
        if {$m > 1} { lappend out "* docap: $dn m=$m -> $m instances" }
        for {set i 1} {$i <= $m} {incr i} {
            set inst [expr {$m > 1 ? "X${dn}_$i" : "X$dn"}]
            lappend out "$inst [dict get $dev d] [dict get $dev g] [dict get $dev s] [dict get $dev b] [dict get $models $model] [join $geo]"
        }
    }
    lappend out .ends
    return [join $out \n]
}

# docap::cdl::translate --
#
#	The plain SPICE netlist of a CDL library, written once in the cache.
#
# Arguments:
#	path	the CDL file
#	args	-lod 0|1 (keep the CDL's sa/sb/sd, default 0), -dir DIR (the
#		folder to write in, default <cache>/cdl)
#
# Results:
#	The path of the SPICE file (every cell of the CDL, .subckt names as
#	in the CDL).

proc ::docap::cdl::translate {path args} {
    variable version
    set o [::docap::util::parseargs docap::cdl::translate {lod 0 dir ""} $args]
    if {[dict get $o lod] ni {0 1}} {
        return -code error "docap::cdl::translate: -lod must be 0 or 1, got \"[dict get $o lod]\""
    }
    if {![file readable $path]} {
        return -code error "docap::cdl: CDL file not found: $path"
    }
    set f [open $path]; set text [read $f]; close $f
    set key [sha2::sha256 -hex "$version [dict get $o lod]\n$text"]
    set dir [dict get $o dir]
    if {$dir eq ""} { set dir [file join [::docap::ngspice::cachedir] cdl] }
    set out [file join $dir [string range $key 0 15] [file rootname [file tail $path]].spice]
    if {[file exists $out]} { return $out }
    set parts [list "* docap: plain netlist translated from $path (sha256 $key)" \
        "* devices -> kit model subcircuits, W/L in microns under .option scale=1e-6, m expanded, lod [dict get $o lod]"]
    foreach cell [parse $text] {
        lappend parts "" [subckt $cell [dict get $o lod]]
    }
    file mkdir [file dirname $out]
    ::docap::util::write_atomic $out "[join $parts \n]\n"
    return $out
}
