# netlist.tcl --
#
#	Cell netlists: the kit's SPICE subcircuits (-netlist spice) or a Magic
#	extraction with parasitic capacitors (-netlist magic, see magic.tcl),
#	or with capacitors and wiring resistors (-netlist magic_rc).
#	A parsed netlist is a dict: cell, file (the file a deck includes),
#	ports (in order), inputs, outputs, power, ground, wells, devices (list
#	of dicts: name d g s b model w l ad as pd ps sa sb sd, sizes in
#	metres and square metres), caps (list of {name n1 n2 value}), text (the subckt).

namespace eval ::docap::netlist {
    namespace export get put parse
    variable cache [dict create]
    variable pgpins {VPWR VGND VPB VNB KAPWR VPWRIN LOWLVPWR VSS}
}

# docap::netlist::put --
#
#	Give a cell's netlist dict for a kit, where get finds it: a netlist
#	that is not the kit's (a study's variant of a cell, a test's broken
#	netlist).
#
# Arguments:
#	kit	kit dict
#	cell	the cell's name
#	nl	its netlist dict (docap::netlist::parse)

proc ::docap::netlist::put {kit cell nl} {
    variable cache
    dict set cache [list {*}[::docap::kit::memokey $kit 0] $cell] $nl
    return $nl
}

# docap::netlist::get --
#
#	The parsed netlist of a cell for the kit's netlist kind.
#
# Arguments:
#	kit	a kit dict
#	cell	full cell name
#
# Results:
#	A netlist dict.

proc ::docap::netlist::get {kit cell} {
    variable cache
    # the kit's files and their content (docap::kit::memokey), not its
    # conditions: a netlist is the same at every corner
    set key [list {*}[::docap::kit::memokey $kit 0] $cell]
    if {[dict exists $cache $key]} { return [dict get $cache $key] }
    set plain [parse [dict get $kit cell_spice] $cell]
    if {[dict get $kit netlist] in {magic magic_rc}} {
        set n [::docap::magic::extract $kit $cell]
        if {[dict get $n ports] ne [dict get $plain ports]} {
            return -code error "docap: Magic extraction of $cell has ports \{[dict get $n ports]\}, the kit's netlist \{[dict get $plain ports]\}"
        }
    } else {
        set n $plain
    }
    dict set cache $key $n
    return $n
}

# docap::netlist::Lines --
#
#	A SPICE file's lines with continuations joined, read once per file
#	(size and mtime) in a process: the kit's netlist holds every cell.

proc ::docap::netlist::Lines {path} {
    variable lines
    if {![info exists lines]} { set lines [dict create] }
    set key [list $path [file size $path] [file mtime $path]]
    if {![dict exists $lines $key]} {
        set f [open $path]; set t [read $f]; close $f
        regsub -all {\n\+} $t { } t
        dict set lines $key [split $t \n]
    }
    return [dict get $lines $key]
}

# docap::netlist::Start --
#
#	The line index of a subcircuit's .subckt line in a file, -1 when
#	there is none (an index of every subcircuit, built once per file).

proc ::docap::netlist::Start {path cell} {
    variable starts
    if {![info exists starts]} { set starts [dict create] }
    set key [list $path [file size $path] [file mtime $path]]
    if {![dict exists $starts $key]} {
        set idx [dict create]
        set i 0
        foreach l [Lines $path] {
            if {[regexp -nocase {^\.subckt\s+(\S+)} $l -> name]} {
                set name [string tolower $name]
                if {![dict exists $idx $name]} { dict set idx $name $i }
            }
            incr i
        }
        dict set starts $key $idx
    }
    set name [string tolower $cell]
    return [expr {[dict exists $starts $key $name] ? [dict get $starts $key $name] : -1}]
}

# docap::netlist::parse --
#
#	Parse one subcircuit of a SPICE file.
#
# Arguments:
#	path	the SPICE file
#	cell	subcircuit name
#	scale	length scale of w/l/ad/... (the kit's netlists are written for
#		.option scale=1e-6)
#	merge	1: read devices and capacitors on the nets that the file's
#		resistors join (an RC extraction)
#
# Results:
#	A netlist dict.

proc ::docap::netlist::parse {path cell {scale 1e-6} {merge 0}} {
    variable pgpins
    if {![file readable $path]} {
        return -code error "docap: netlist file not found: $path"
    }
    set lines [Lines $path]
    set start [Start $path $cell]
    if {$start < 0} {
        return -code error "docap: no subckt \"$cell\" in $path"
    }
    set hdr [lindex $lines $start]
    set ports {}
    foreach w [lrange [regexp -all -inline {\S+} $hdr] 2 end] {
        if {[string first = $w] >= 0} break
        lappend ports $w
    }
    set devices {}; set caps {}; set res {}; set body {}
    for {set i [expr {$start+1}]} {$i < [llength $lines]} {incr i} {
        set l [string trim [lindex $lines $i]]
        if {[regexp -nocase {^\.ends} $l]} break
        lappend body $l
        if {$l eq "" || [string index $l 0] eq "*"} continue
        set w [regexp -all -inline {\S+} $l]
        switch -glob -- [string toupper [string index $l 0]] {
            X - M {
                set params [dict create]
                set nodes {}
                foreach x [lrange $w 1 end] {
                    if {[regexp {^([^=]+)=(.*)$} $x -> k v]} {
                        dict set params [string tolower $k] $v
                    } else { lappend nodes $x }
                }
                if {[llength $nodes] < 5} continue
                lassign $nodes d g s b model
                if {![string match *fet* $model]} continue
                set dev [dict create name [lindex $w 0] d $d g $g s $s b $b model $model]
                foreach k {w l} {
                    if {![dict exists $params $k]} {
                        return -code error "docap: device [lindex $w 0] of $cell in $path has no $k"
                    }
                    dict set dev $k [expr {[Value [dict get $params $k]] * $scale}]
                }
                foreach k {ad as} {
                    dict set dev $k [expr {[dict exists $params $k] ? [Value [dict get $params $k]]*$scale*$scale : 0.0}]
                }
                # lengths: the junction perimeters, and the length of
                # diffusion (sa, sb, sd: 0 where the netlist gives none,
                # BSIM4's "not given")
                foreach k {pd ps sa sb sd} {
                    dict set dev $k [expr {[dict exists $params $k] ? [Value [dict get $params $k]]*$scale : 0.0}]
                }
                lappend devices $dev
            }
            C {
                lappend caps [list [lindex $w 0] [lindex $w 1] [lindex $w 2] [Value [lindex $w 3]]]
            }
            R {
                lappend res [lrange $w 1 2]
            }
        }
    }
    if {$merge && [llength $res]} {
        # an RC extraction (-netlist magic_rc): the wiring resistors split
        # each net into pieces (Y.t2, Y.n5, ...); the devices and
        # capacitors are read on the nets the resistors join (each named
        # by its port where it has one), so that pins, arcs and the
        # topology are the cell's. The file keeps the resistors.
        set up [dict create]
        foreach p $ports { dict set up $p $p }
        foreach r $res {
            lassign $r a b
            set ra [Root up $a]; set rb [Root up $b]
            if {$ra eq $rb || ($ra in $ports && $rb in $ports)} continue
            if {$rb in $ports} { dict set up $ra $rb } else { dict set up $rb $ra }
        }
        set devices [lmap d $devices {
            foreach t {d g s b} { dict set d $t [Root up [dict get $d $t]] }
            set d
        }]
        set caps [lmap c $caps { lreplace $c 1 2 [Root up [lindex $c 1]] [Root up [lindex $c 2]] }]
    }
    if {[regexp -line {^\* docap-untranslated: (.*)$} [join $body \n] -> what]} {
        # a CDL cell with an element docap::cdl does not translate
        return -code error "docap: cell $cell in $path holds an element docap cannot translate from the CDL: \"$what\""
    }
    # Inputs drive gates only; outputs are the other signal ports.
    set gates {}
    foreach d $devices { lappend gates [dict get $d g] }
    set inputs {}; set outputs {}; set power {}; set ground {}; set wells {}
    foreach p $ports {
        if {$p in {VPWR KAPWR VPWRIN LOWLVPWR}} { lappend power $p; continue }
        if {$p in {VGND VSS}} { lappend ground $p; continue }
        if {$p in {VPB VNB}} { lappend wells $p; continue }
        set isgate [expr {$p in $gates}]
        set issd 0
        foreach d $devices {
            if {[dict get $d d] eq $p || [dict get $d s] eq $p} { set issd 1; break }
        }
        if {$isgate && !$issd} { lappend inputs $p } elseif {$issd} { lappend outputs $p } else {
            return -code error "docap: port $p of $cell is connected to no device"
        }
    }
    return [dict create cell $cell file $path scale $scale ports $ports inputs $inputs \
        outputs $outputs power $power ground $ground wells $wells \
        devices $devices caps $caps text [join $body \n]]
}

# docap::netlist::Root --
#
#	The net a node belongs to in a union-find dict (path halving).

proc ::docap::netlist::Root {var n} {
    upvar 1 $var up
    if {![dict exists $up $n]} { dict set up $n $n; return $n }
    while {[dict get $up $n] ne $n} {
        set p [dict get $up [dict get $up $n]]
        dict set up $n $p
        set n $p
    }
    return $n
}

# docap::netlist::Value --
#
#	A SPICE number with its scale suffix.

proc ::docap::netlist::Value {s} {
    set s [string tolower $s]
    if {![regexp {^([-+0-9.eE]+)(meg|[afpnumkgt]?)} $s -> n suf]} {
        return -code error "docap: not a SPICE number: \"$s\""
    }
    set m [dict create "" 1 a 1e-18 f 1e-15 p 1e-12 n 1e-9 u 1e-6 m 1e-3 k 1e3 meg 1e6 g 1e9 t 1e12]
    return [expr {double($n) * [dict get $m $suf]}]
}
