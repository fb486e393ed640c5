# sspfet_readings.tcl --
#
#	The timing readings of scripts/sspfet.tcl: the kit's tables and ours
#	at the 3x3 points (the kit's slew and load indices 1, 3, 5) of the
#	arcs inv_1 A->Y, nand2_1 A->Y and buf_1 A->X, one reading a kit
#	(a corner, a model section, a temperature, a supply, or a model
#	library made here), and the model libraries made here: the discrete
#	ss section with the pfet_01v8_hvt card of another section, or with
#	the card's instance line changed (delvto, mulu0, the width).

namespace eval sspfet {
    # the options (sspfet.tcl), the measured values and their file
    variable o {}
    variable D {}
    variable datafile {}
    variable tables {cell_rise rise_transition cell_fall fall_transition}
    variable idx {1 3 5}
}

# sspfet::save --
#
#	Write the measured values to the data file.
#
# Results:
#	None.

proc sspfet::save {} {
    variable datafile
    variable D
    docap::util::write_atomic $datafile $D
    return
}

# sspfet::arcpins --
#
#	The output pin and related input of a cell's arc.
#
# Arguments:
#	cell	short cell name (inv_1, nand2_1, buf_1)
#
# Results:
#	{pin related}

proc sspfet::arcpins {cell} {
    return [expr {$cell eq "buf_1" ? {X A} : {Y A}}]
}

# sspfet::grid3 --
#
#	The kit's grid of a cell's arc at the indices read (1, 3, 5).
#
# Arguments:
#	kit	a kit dict of a shipped corner
#	cell	short cell name
#
# Results:
#	dict: slews, loads (library units).

proc sspfet::grid3 {kit cell} {
    variable idx
    lassign [arcpins $cell] pin rel
    set g [docap::kit::grid $kit [docap::kit::fullname $kit $cell] $pin $rel]
    return [dict create slews [lmap i $idx { lindex [dict get $g slews] $i }] \
        loads [lmap i $idx { lindex [dict get $g loads] $i }]]
}

# sspfet::kitvalues --
#
#	The kit's table values of a cell's arc at the 3x3 points.
#
# Arguments:
#	kit	a kit dict of a shipped corner
#	cell	short cell name
#
# Results:
#	dict: table -> 9 values (slew-major), library units.

proc sspfet::kitvalues {kit cell} {
    variable tables
    variable idx
    lassign [arcpins $cell] pin rel
    set c [docap::liberty::cellblock [dict get $kit liberty] [docap::kit::fullname $kit $cell]]
    set res [dict create]
    foreach p [docap::liberty::groups $c pin] {
        if {[lindex [dict get $p name] 0] ne $pin} continue
        foreach t [docap::liberty::groups $p timing] {
            if {[docap::liberty::attr $t related_pin ""] ne $rel} continue
            foreach tab $tables {
                set g [lindex [docap::liberty::groups $t $tab] 0]
                set rows [docap::liberty::numbers [docap::liberty::attr $g values]]
                set v {}
                foreach i $idx { foreach j $idx { lappend v [lindex $rows $i $j] } }
                dict set res $tab $v
            }
        }
    }
    return $res
}

# sspfet::measure --
#
#	Our values of the cells' arcs under a kit, on the grids of a
#	shipped corner (docap::measure::arctables, one job a cell).
#
# Arguments:
#	kit	the kit dict measured
#	gridkit	a kit dict of the shipped corner whose grid is used
#
# Results:
#	dict: cell -> table -> 9 values (ns).

proc sspfet::measure {kit gridkit} {
    variable o
    variable tables
    set jl {}
    foreach cell [dict get $o cells] {
        set full [docap::kit::fullname $kit $cell]
        lassign [arcpins $cell] pin rel
        set arc {}
        foreach a [docap::arcs::arcs $kit $full] {
            if {[dict get $a related_pin] eq $rel && [dict get $a pin] eq $pin} { set arc $a; break }
        }
        set g [grid3 $gridkit $cell]
        lappend jl [dict create cell $full arc $arc slews [dict get $g slews] loads [dict get $g loads]]
    }
    set res [docap::measure::arctables $kit $jl]
    set v [dict create]
    foreach cell [dict get $o cells] per $res {
        set t [dict get $per 0]
        foreach tab $tables {
            dict set v $cell $tab [concat {*}[dict get $t $tab]]
        }
    }
    return $v
}

# sspfet::reading --
#
#	One reading, kept in the data under its key (done once: a key
#	already read is left as it is); a failure is kept under failed.
#
# Arguments:
#	key	the reading's key (a list, e.g. {discrete ss_n40C_1v60 temp -10})
#	open	docap::kit arguments of the kit measured
#	ref	the shipped corner whose grid is used
#	change	dict replace arguments applied to the kit (model_lib,
#		model_section), or {}
#
# Results:
#	None.

proc sspfet::reading {key open ref {change {}}} {
    variable o
    variable D
    if {[dict exists $D run $key]} return
    set jobs [dict get $o jobs]
    set k [docap::kit {*}$open -netlist spice -jobs $jobs]
    if {[llength $change]} { set k [dict replace $k {*}$change] }
    set gk [docap::kit -corner $ref -netlist spice -models [dict get $k models] -jobs $jobs]
    set t0 [clock milliseconds]
    if {[catch {measure $k $gk} v]} {
        puts "sspfet: $key failed: $v"
        dict set D failed $key $v
    } else {
        dict set D run $key $v
        dict set D meta $key [dict create open $open change $change ref $ref \
            model_lib [dict get $k model_lib] section [dict get $k model_section] \
            temp [dict get $k temp] vdd [dict get $k vdd] \
            wall [expr {([clock milliseconds] - $t0) / 1000.0}]]
        puts "sspfet: $key done ([dict get $D meta $key wall] s)"
    }
    save
}

# sspfet::kitref --
#
#	The kit's values of a shipped corner, kept in the data (once).
#
# Arguments:
#	corner	a shipped corner name
#
# Results:
#	None.

proc sspfet::kitref {corner} {
    variable o
    variable D
    if {[dict exists $D kit $corner]} return
    set k [docap::kit -corner $corner -netlist spice]
    foreach cell [dict get $o cells] { dict set D kit $corner $cell [kitvalues $k $cell] }
    save
}

# sspfet::library --
#
#	A model library made beside the data (<out>/models): a section of
#	the kit's discrete library whose corner file loads another
#	pfet_01v8_hvt card, every path made absolute; the section is added
#	to the library file when it is not there yet.
#
# Arguments:
#	file	the library file's name (hybrid.lib.spice, dvt.lib.spice)
#	name	the new section's name
#	sec	the discrete library's section it copies (ss, tt)
#	card	a command prefix: called with the path of the section's
#		pfet_01v8_hvt__<sec>.pm3.spice, returns the card file to load
#
# Results:
#	The library file's path.

proc sspfet::library {file name sec card} {
    variable o
    set kd [docap::kit -corner tt_025C_1v80 -netlist spice -models discrete]
    set mlib [dict get $kd model_lib]
    set cdir [file join [file dirname $mlib] corners]
    set dir [file join [dict get $o out] models]
    file mkdir $dir
    set body {}
    set n 0
    foreach l [split [docap::ngspice::Read [file join $cdir $sec.spice]] \n] {
        if {[regexp {^\.include\s+"([^"]+)"} $l -> p]} {
            set p [file normalize [file join $cdir $p]]
            if {[string match *pfet_01v8_hvt__$sec.pm3.spice $p]} { set p [{*}$card $p]; incr n }
            set l ".include \"$p\""
        }
        lappend body $l
    }
    if {$n != 1} { error "sspfet::library: $n pfet_01v8_hvt cards in [file join $cdir $sec.spice]" }
    set corner [file join $dir $name.spice]
    docap::util::write_atomic $corner [join $body \n]
    # the rest of the section as the library has it, paths made absolute
    set in 0; set secl {}
    foreach l [split [docap::ngspice::Read $mlib] \n] {
        if {[regexp "^\\.lib $sec\$" $l]} { set in 1; continue }
        if {$in && [regexp {^\.endl} $l]} break
        if {!$in} continue
        if {[regexp {^\.include\s+"([^"]+)"} $l -> p]} {
            set p [file normalize [file join [file dirname $mlib] $p]]
            if {[string match */corners/$sec.spice $p]} { set p $corner }
            set l ".include \"$p\""
        }
        lappend secl $l
    }
    if {![llength $secl]} { error "sspfet::library: no section $sec in $mlib" }
    set path [file join $dir $file]
    set text [docap::ngspice::Read $path]
    if {![string match "*.lib $name\n*" $text]} {
        append text ".lib $name\n[join $secl \n]\n.endl $name\n\n"
        docap::util::write_atomic $path $text
    }
    return $path
}

# sspfet::hybridlib --
#
#	The discrete ss section with the pfet_01v8_hvt card of another
#	section (the nfet stays ss): section ss_p<from> of hybrid.lib.spice.
#
# Arguments:
#	from	the section whose pfet card is loaded (sf)
#
# Results:
#	{path section}

proc sspfet::hybridlib {from} {
    set p [library hybrid.lib.spice ss_p$from ss [list string map [list __ss.pm3 __$from.pm3]]]
    return [list $p ss_p$from]
}

# sspfet::dvtlib --
#
#	A section's pfet_01v8_hvt with its instance line changed, nothing
#	else: delvto = v (BSIM4 adds it to vth0, negative for the pfet:
#	v > 0 lowers |Vth| by v), mulu0 = v (the mobility scaled), or the
#	drawn width times v (param wbin; 0.99999: the bin below a width
#	that sits on a bin edge). Section <sec>_dvt<tag> of dvt.lib.spice.
#
# Arguments:
#	v	the value
#	param	delvto, mulu0 or wbin
#	sec	the discrete library's section (ss, tt)
#
# Results:
#	{path section}

proc sspfet::dvtlib {v {param delvto} {sec ss}} {
    set tag [string map {. p - m} [format %.3f $v]]
    if {$param ne "delvto"} { set tag ${param}[string map {. p - m} $v] }
    set name ${sec}_dvt$tag
    set p [library dvt.lib.spice $name $sec [list sspfet::card $v $param $name]]
    return [list $p $name]
}

# sspfet::card --
#
#	A copy of a pfet_01v8_hvt card file (<out>/models) with its one
#	instance line changed (see dvtlib).
#
# Arguments:
#	v	the value
#	param	delvto, mulu0 or wbin
#	name	the section's name (names the copy)
#	path	the kit's card file
#
# Results:
#	The copy's path.

proc sspfet::card {v param name path} {
    variable o
    set n 0
    set lines {}
    foreach cl [split [docap::ngspice::Read $path] \n] {
        if {[string match "msky130_fd_pr__pfet_01v8_hvt *" $cl]} {
            if {$param eq "wbin"} {
                if {[string first "w = {w}" $cl] < 0} { error "sspfet::card: no w = {w} in $cl" }
                set cl [string map [list "w = {w}" "w = {w*$v}"] $cl]
            } else {
                append cl " $param = $v"
            }
            incr n
        }
        lappend lines $cl
    }
    if {$n != 1} { error "sspfet::card: $n instance lines in $path" }
    set copy [file join [dict get $o out] models pfet_01v8_hvt__$name.pm3.spice]
    docap::util::write_atomic $copy [join $lines \n]
    return $copy
}
