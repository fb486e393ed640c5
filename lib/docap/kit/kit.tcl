# kit.tcl --
#
#	The process kit: where the models, cell netlists and shipped Liberty
#	files of a PDK/library/corner are, and what the shipped Liberty header
#	says (units, thresholds, driver waveform, nominal conditions). The
#	shipped tables are read for their grids only.

namespace eval ::docap::kit {
    namespace export open current cellnames fullname grid dense sample shipped nearest memokey
    variable current {}
    variable cellnames_cache [dict create]
}

# docap::kit::open --
#
#	Resolve a kit and make it the current one.
#
# Arguments:
#	opts	dict: pdk lib corner netlist pdk_root temp vdd, and models
#		(the model set, docap::kit::modelset; the default when absent)
#
# Results:
#	The kit dict: pdk, lib, corner, netlist, pdk_root, models, model_lib,
#	model_section, cell_spice, liberty, temp, vdd, units and thresholds,
#	driver_waveform, mag_dir, magicrc, stamp (the content of its files,
#	docap::kit::Track). Opening a kit of another root, pdk or library, or
#	one whose files changed, drops the process memos (kit_state.tcl).

proc ::docap::kit::open {opts} {
    variable current
    set root [dict get $opts pdk_root]
    if {$root eq ""} {
        set root [expr {[info exists ::env(PDK_ROOT)] && $::env(PDK_ROOT) ne "" ? $::env(PDK_ROOT) : "/opt/pdk"}]
    }
    set pdk [dict get $opts pdk]
    set lib [dict get $opts lib]
    set corner [dict get $opts corner]
    set netlist [dict get $opts netlist]
    if {$netlist ni {spice magic magic_rc}} {
        return -code error "docap::kit: unknown netlist \"$netlist\", must be spice, magic or magic_rc"
    }
    set pdkdir [file join $root $pdk]
    if {![file isdirectory $pdkdir]} {
        set have [lsort [glob -nocomplain -tails -directory $root -type d *]]
        return -code error "docap::kit: unknown pdk \"$pdk\": no folder $pdkdir (have: [join $have {, }])"
    }
    set models [expr {[dict exists $opts models] ? [dict get $opts models] : ""}]
    if {$models eq ""} { set models [modelset] }
    set modlib [modelfile $pdkdir $models]
    # the library inside libs.ref or beside the pdk, its views (kit_hdll.tcl)
    set views [views $root $pdkdir $lib]
    set libdir [dict get $views libdir]
    set cellspice [dict get $views cell_spice]
    # The corner: a full Liberty corner name (tt_025C_1v80), shipped or
    # not (tt_n40C_1v80: process section, temperature and supply from the
    # name), or a process corner (tt, ss, ff, sf, fs) with the conditions
    # given by -temp/-vdd or, for tt, the kit's nominal Liberty.
    set names [shipped $libdir $lib]
    set temp [dict get $opts temp]
    set vdd [dict get $opts vdd]
    foreach {k v} [list temp $temp vdd $vdd] { CheckCondition docap::kit $k $v }
    set section ""
    set libname ""
    lassign [CornerConditions $corner] ct cv
    if {$ct ne ""} {
        # the conditions a name carries take the options' range checks
        CheckCorner docap::kit $corner
        # a full name: -temp/-vdd may only repeat what it says
        foreach {k v n} [list temp $temp $ct vdd $vdd $cv] {
            if {$v ne "" && abs($v - $n) > 1e-9} {
                return -code error "docap::kit: -$k $v contradicts corner \"$corner\" ($k $n); give the process corner ([string range $corner 0 1]) with -temp and -vdd instead"
            }
        }
        set section [lindex [split $corner _] 0]
        if {$section ni {tt ss ff sf fs}} {
            return -code error "docap::kit: unknown process section \"$section\" in corner \"$corner\", must be one of tt ss ff sf fs"
        }
        set temp $ct; set vdd $cv
        if {$corner in $names} { set libname $corner }
    } elseif {$corner in {tt ss ff sf fs}} {
        set section $corner
        set cands {}
        foreach c [lsort $names] {
            if {![string match ${corner}_* $c]} continue
            lassign [CornerConditions $c] ct cv
            if {$temp ne "" && abs($ct - $temp) > 1e-9} continue
            if {$vdd ne "" && abs($cv - $vdd) > 1e-9} continue
            lappend cands $c
        }
        if {$corner eq "tt" && $temp eq "" && $vdd eq "" && "tt_025C_1v80" in $cands} {
            set cands tt_025C_1v80
        }
        if {[llength $cands] == 1} {
            set libname [lindex $cands 0]
        } elseif {[llength $cands] > 1} {
            return -code error "docap::kit: corner \"$corner\" is ambiguous in $lib: [join $cands {, }]; give -temp and -vdd or a full corner name"
        } elseif {$temp eq "" || $vdd eq ""} {
            return -code error "docap::kit: no shipped Liberty for corner \"$corner\" of $lib (looked for [file join $libdir lib ${lib}__${corner}_*.lib]); give -temp and -vdd explicitly"
        }
    } else {
        return -code error "docap::kit: unknown corner \"$corner\", must be one of tt ss ff sf fs, a full name such as tt_n40C_1v80, or [join [lsort $names] {, }]"
    }
    # Header of the shipped Liberty: the corner's own, or for a corner
    # with none the nearest shipped one (docap::kit::nearest), whose
    # thresholds, grids and driver waveform are then used
    set hdrlib [expr {$libname ne "" ? $libname : [nearest $names $section $temp $vdd]}]
    set libpath [libertyfile $libdir $lib $hdrlib]
    if {![file exists $libpath]} {
        return -code error "docap::kit: shipped Liberty not found: $libpath"
    }
    set kit [dict create pdk $pdk lib $lib corner $corner netlist $netlist \
        pdk_root $root pdkdir $pdkdir libdir $libdir models $models \
        model_lib $modlib model_section $section cell_spice $cellspice \
        liberty $libpath liberty_corner $libname header_corner $hdrlib \
        mag_dir [dict get $views mag_dir] gds [dict get $views gds] \
        lef [dict get $views lef] verilog [dict get $views verilog] \
        netlist_source [dict get $views netlist_source] \
        views [dict filter $views key found missing] \
        magicrc [file join $pdkdir libs.tech magic $pdk.magicrc]]
    # the kit's files against the memos (before the header is read from
    # the Liberty memo): their stamp is part of every memo key
    # (docap::kit::memokey) and of the stored results (docap::ResultKey)
    set stamp [Track $kit]
    set kit [dict merge $kit [ReadHeader $libpath]]
    if {$libname ne ""} {
        # a shipped corner: its name, its header's nominal conditions and
        # its operating_conditions must agree
        lassign [CornerConditions $libname] ct cv
        if {abs([dict get $kit nom_temperature] - $ct) > 1e-9 || abs([dict get $kit nom_voltage] - $cv) > 1e-9} {
            return -code error "docap::kit: $libpath says nom_temperature [dict get $kit nom_temperature], nom_voltage [dict get $kit nom_voltage], its name $ct C, $cv V"
        }
        if {$temp eq ""} { set temp $ct }
        if {$vdd eq ""} { set vdd $cv }
    }
    dict set kit temp [expr {double($temp)}]
    dict set kit vdd [expr {double($vdd)}]
    dict set kit opcond [OpcondName $section $temp $vdd]
    dict set kit stamp $stamp
    set current $kit
    return $kit
}

# docap::kit::shipped --
#
#	The corners of a library that ship a Liberty file (the ccsnoise
#	variants left out: the same corners with noise data).
#
# Arguments:
#	libdir	the library's folder (libs.ref/<lib>)
#	lib	the library's name
#
# Results:
#	A sorted list of corner names such as ss_n40C_1v60.

proc ::docap::kit::shipped {libdir lib} {
    set names {}
    set d [libertydir $libdir $lib]
    if {$d eq ""} { return {} }
    foreach l [glob -nocomplain -tails -directory $d ${lib}__*.lib ${lib}__*.lib.gz] {
        if {[regexp "^[string map {. \\.} $lib]__(.*)\\.lib(\\.gz)?\$" $l -> c] && ![string match *ccsnoise* $c]} {
            lappend names $c
        }
    }
    return [lsort $names]
}

# docap::kit::nearest --
#
#	The shipped corner whose header and grids serve a corner that has
#	no Liberty of its own: the same process section if it ships one,
#	then the nearest supply, then the nearest temperature (the grids
#	follow the supply: the slow corners' slews are longer).
#
# Arguments:
#	names	shipped corner names (docap::kit::shipped)
#	section	process section (tt, ss, ...)
#	temp	temperature (C)
#	vdd	supply (V)
#
# Results:
#	A corner name; an error when none ships.

proc ::docap::kit::nearest {names section temp vdd} {
    if {![llength $names]} {
        return -code error "docap::kit: no shipped Liberty to take a header from"
    }
    set same [lsearch -all -inline -glob $names ${section}_*]
    if {![llength $same]} { set same $names }
    set scored {}
    foreach c $same {
        lassign [CornerConditions $c] ct cv
        lappend scored [list $c [expr {round(abs($cv - $vdd) * 1000)}] [expr {abs($ct - $temp)}]]
    }
    # lsort is a merge sort (stable): supply first, then temperature, then name
    set scored [lsort -real -index 2 [lsort -index 0 $scored]]
    return [lindex [lsort -integer -index 1 $scored] 0 0]
}

# docap::kit::OpcondName --
#
#	The corner name in the kit's convention (tt_025C_1v80).

proc ::docap::kit::OpcondName {section temp vdd} {
    set t [expr {round($temp)}]
    if {$t < 0} {
        set ts n[format %02d [expr {-$t}]]
    } else {
        set ts [format %03d $t]
    }
    set vs [string map {. v} [format %.2f $vdd]]
    return ${section}_${ts}C_$vs
}

# docap::kit::CornerConditions --
#
#	Temperature and voltage from a corner name such as ss_n40C_1v60.
#
# Arguments:
#	name	corner name
#
# Results:
#	{temp vdd}

proc ::docap::kit::CornerConditions {name} {
    if {![regexp {^[a-z]+_(n?)(\d+)C_(\d+)v(\d+)$} $name -> neg t vi vf]} {
        return {{} {}}
    }
    set t [scan $t %d]
    if {$neg ne ""} { set t [expr {-$t}] }
    return [list $t [expr {double("$vi.$vf")}]]
}

# docap::kit::ReadHeader --
#
#	Units, thresholds, nominal conditions and driver waveform of a
#	shipped Liberty header.
#
# Arguments:
#	path	the Liberty file
#
# Results:
#	A dict.

proc ::docap::kit::ReadHeader {path} {
    set h [::docap::liberty::header $path]
    set d [dict create]
    foreach k {time_unit voltage_unit current_unit pulling_resistance_unit
               leakage_power_unit nom_voltage nom_temperature nom_process
               input_threshold_pct_rise input_threshold_pct_fall
               output_threshold_pct_rise output_threshold_pct_fall
               slew_lower_threshold_pct_rise slew_lower_threshold_pct_fall
               slew_upper_threshold_pct_rise slew_upper_threshold_pct_fall
               slew_derate_from_library default_max_transition} {
        set v [::docap::liberty::attr $h $k ""]
        if {$v eq ""} {
            return -code error "docap::kit: shipped Liberty $path has no header attribute $k"
        }
        dict set d $k [string trim $v]
    }
    foreach k {nom_voltage nom_temperature nom_process slew_derate_from_library default_max_transition} {
        dict set d $k [expr {double([dict get $d $k])}]
    }
    foreach k [dict keys $d *_pct_*] { dict set d $k [expr {double([dict get $d $k])}] }
    lassign [::docap::liberty::attr $h capacitive_load_unit] cv cu
    dict set d cap_unit "[expr {double($cv)}] [string tolower $cu]"
    dict set d cap_scale [expr {double($cv) * [UnitScale [string tolower $cu]]}]
    dict set d time_scale [UnitScale [dict get $d time_unit]]
    # normalized driver waveform: slews and the times of each voltage point
    set wf {}
    foreach g [::docap::liberty::groups $h normalized_driver_waveform] {
        set wf [dict create \
            slews [::docap::liberty::numbers [::docap::liberty::attr $g index_1]] \
            volts [::docap::liberty::numbers [::docap::liberty::attr $g index_2]] \
            times [::docap::liberty::numbers [::docap::liberty::attr $g values]]]
    }
    if {$wf eq ""} {
        # none (sky130_fd_sc_hdll): the linear ramp of the header's own
        # slew thresholds and derate (kit_hdll.tcl), or an error
        set wf [rampwaveform $d $path]
        dict set d driver_waveform_source ramp
    } else {
        dict set d driver_waveform_source shipped
    }
    dict set d driver_waveform $wf
    set vm {}
    foreach {k v} [dict get $h attrs] {
        if {$k eq "voltage_map"} { lappend vm [lindex $v 0] [expr {double([lindex $v 1])}] }
    }
    dict set d voltage_map $vm
    return $d
}

# docap::kit::UnitScale --
#
#	SI scale of a unit string such as 1ns, pf, 1ff.

proc ::docap::kit::UnitScale {u} {
    set u [string tolower $u]
    regexp {^([0-9.]*)(.*)$} $u -> n s
    if {$n eq ""} { set n 1 }
    set m [dict create ns 1e-9 ps 1e-12 us 1e-6 s 1.0 pf 1e-12 ff 1e-15 nf 1e-9]
    if {![dict exists $m $s]} {
        return -code error "docap::kit: unknown unit \"$u\""
    }
    return [expr {$n * [dict get $m $s]}]
}

# docap::kit::current --
#
#	The current kit; an error when none was opened.

proc ::docap::kit::current {} {
    variable current
    if {$current eq ""} {
        return -code error "docap: no kit; call docap::kit first"
    }
    return $current
}

# docap::kit::cellnames --
#
#	All cell names of the kit's netlist file.
#
# Arguments:
#	kit	a kit dict
#
# Results:
#	A sorted list of full cell names.

proc ::docap::kit::cellnames {kit} {
    variable cellnames_cache
    set p [dict get $kit cell_spice]
    if {![dict exists $cellnames_cache $p]} {
        set f [::open $p]; set t [read $f]; close $f
        set names {}
        foreach {- n} [regexp -all -inline -line {^\.subckt\s+(\S+)} $t] { lappend names $n }
        dict set cellnames_cache $p [lsort -unique $names]
    }
    return [dict get $cellnames_cache $p]
}

# docap::kit::fullname --
#
#	The full name of a cell given by short name (fa_1) or in full.
#
# Arguments:
#	kit	a kit dict
#	name	short or full name
#
# Results:
#	The full name; an error listing near names when unknown.

proc ::docap::kit::fullname {kit name} {
    set lib [dict get $kit lib]
    set all [cellnames $kit]
    foreach c [list $name ${lib}__$name] {
        if {$c in $all} { return $c }
    }
    set short {}
    foreach c $all { lappend short [regsub "^${lib}__" $c ""] }
    set near [::docap::util::nearnames $name $short]
    return -code error "docap: unknown cell \"$name\" in $lib; near names: [join $near {, }]"
}

# docap::kit::grid --
#
#	The index_1/index_2 grid of a pin's timing tables in the shipped
#	Liberty (values are never read).
#
# Arguments:
#	kit	a kit dict
#	cell	full cell name
#	pin	output pin
#	related	related input pin ("" for the first timing group)
#
# Results:
#	dict: slews (index_1), loads (index_2), both in library units.

proc ::docap::kit::grid {kit cell pin {related ""}} {
    set c [::docap::liberty::cellblock [dict get $kit liberty] $cell]
    foreach p [::docap::liberty::groups $c pin] {
        if {[lindex [dict get $p name] 0] ne $pin} continue
        foreach t [::docap::liberty::groups $p timing] {
            if {$related ne "" && [::docap::liberty::attr $t related_pin ""] ne $related} continue
            foreach tab {cell_rise cell_fall rise_transition fall_transition} {
                foreach g [::docap::liberty::groups $t $tab] {
                    return [dict create \
                        slews [::docap::liberty::numbers [::docap::liberty::attr $g index_1]] \
                        loads [::docap::liberty::numbers [::docap::liberty::attr $g index_2]]]
                }
            }
        }
        return -code error "docap::kit: no timing table for $cell/$pin related to \"$related\" in [dict get $kit liberty]"
    }
    return -code error "docap::kit: no pin \"$pin\" of $cell in [dict get $kit liberty]"
}

# docap::kit::dense --
#
#	A denser grid: the geometric midpoint sqrt(a*b) of every interval
#	of both axes inserted between the kit's own values, which stay in
#	the grid (compare matches tables at equal index values). The new
#	values are rounded to the 6 significant digits the Liberty writer
#	prints, so the written index is the value simulated.
#
# Arguments:
#	g	a grid dict of docap::kit::grid (slews, loads)
#
# Results:
#	A grid dict of the same form, 2n-1 values per axis of n.

proc ::docap::kit::dense {g} {
    set out [dict create]
    foreach axis {slews loads} {
        set v [dict get $g $axis]
        set d [list [lindex $v 0]]
        foreach a [lrange $v 0 end-1] b [lrange $v 1 end] {
            if {!($a > 0 && $b > $a)} {
                return -code error "docap::kit::dense: the $axis axis must be positive and increasing, got \"$v\""
            }
            lappend d [expr {double([::docap::util::fmt [expr {sqrt($a * $b)}]])}] $b
        }
        dict set out $axis $d
    }
    return $out
}

# docap::kit::sample --
#
#	A sparser grid on the kit's own points: every other value of both
#	axes from the second (of 7 values the 2nd, 4th and 6th: 3x3). A
#	quick look for studies over many corners and model sets
#	(scripts/models.tcl), compared with the kit at those points
#	(docap::compare::collect); the last load is not the kit's largest,
#	so max_capacitance is that of the sample.
#
# Arguments:
#	g	a grid dict of docap::kit::grid (slews, loads)
#
# Results:
#	A grid dict of the same form; an error for an axis of fewer than 3
#	values.

proc ::docap::kit::sample {g} {
    set out [dict create]
    foreach axis {slews loads} {
        set v [dict get $g $axis]
        if {[llength $v] < 3} {
            return -code error "docap::kit::sample: the $axis axis needs 3 values or more, got \"$v\""
        }
        set s {}
        for {set i 1} {$i < [llength $v]} {incr i 2} { lappend s [lindex $v $i] }
        dict set out $axis $s
    }
    return $out
}
