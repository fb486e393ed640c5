# kit_hdll.tcl --
#
#	Where a library's views are, wherever the machine keeps it: inside the
#	pdk's libs.ref (sky130A/libs.ref/sky130_fd_sc_hd, with spice/, lib/,
#	mag/, lef/) or beside the pdk under $PDK_ROOT (sky130_fd_sc_hdll, with
#	cdl/, nldm/*.lib.gz, gds/, lef/*_merged.lef). docap::kit::open asks
#	`views` for the library folder, the cell netlist, the layout and the
#	LEF, and `libertyfile` for a corner's shipped Liberty (plain or
#	gzipped; docap::liberty::readtext reads both). A CDL netlist is
#	translated to the kit's model subcircuits in docap's cache
#	(docap::cdl::translate). Models come from the pdk's model set
#	either way.

namespace eval ::docap::kit {
    namespace export views libertyfile libertydir describe
    # the library folders whose views were announced (once per process)
    variable announced {}
}

# docap::kit::views --
#
#	Find a library and its views.
#
# Arguments:
#	root	$PDK_ROOT
#	pdkdir	the pdk's folder ($PDK_ROOT/<pdk>)
#	lib	the library's name
#
# Results:
#	A dict: libdir, cell_spice (the plain SPICE netlist docap reads: the
#	kit's own, or the CDL translated in the cache), netlist_source
#	({spice path} or {cdl path}), liberty_dir, mag_dir (the folder
#	Magic's views would be in, present or not), gds, lef and verilog (""
#	when missing), found (list of {view path}) and missing
#	(list of {view looked-for}). An error when the library or its cell
#	netlist is nowhere.

proc ::docap::kit::views {root pdkdir lib} {
    set cands [list [file join $pdkdir libs.ref $lib] [file join $root $lib]]
    set libdir ""
    foreach c $cands {
        if {[file isdirectory $c]} { set libdir $c; break }
    }
    if {$libdir eq ""} {
        set have [glob -nocomplain -tails -directory [file join $pdkdir libs.ref] -type d *]
        foreach d [glob -nocomplain -tails -directory $root -type d *] {
            if {[file isdirectory [file join $root $d cdl]] || [file isdirectory [file join $root $d nldm]]} {
                lappend have $d
            }
        }
        return -code error "docap::kit: unknown lib \"$lib\": no folder [join $cands { nor }] (have: [join [lsort -unique $have] {, }])"
    }
    set found {}; set missing {}
    # cell netlist: the kit's SPICE, else its CDL
    set spice [file join $libdir spice $lib.spice]
    set cdl [file join $libdir cdl $lib.cdl]
    if {[file exists $spice]} {
        set src [list spice $spice]
        set cellspice $spice
        lappend found [list netlist $spice]
    } elseif {[file exists $cdl]} {
        set src [list cdl $cdl]
        set cellspice [::docap::cdl::translate $cdl]
        lappend found [list netlist "$cdl (translated: $cellspice)"]
        lappend missing [list spice $spice]
    } else {
        return -code error "docap::kit: cell netlist not found: neither $spice nor $cdl"
    }
    # Liberty
    set libd [libertydir $libdir $lib]
    if {$libd ne ""} {
        lappend found [list liberty $libd]
    } else {
        lappend missing [list liberty "[file join $libdir lib] or [file join $libdir nldm] (${lib}__*.lib or .lib.gz)"]
    }
    # layout: Magic's mag/ view, else the GDS
    set mag [file join $libdir mag]
    set gds [file join $libdir gds $lib.gds]
    if {[file isdirectory $mag]} { lappend found [list mag $mag] } else { lappend missing [list mag $mag] }
    if {[file exists $gds]} { lappend found [list gds $gds] } else { lappend missing [list gds $gds]; set gds "" }
    # LEF (area) and Verilog
    set lef ""
    foreach c [list [file join $libdir lef $lib.lef] [file join $libdir lef ${lib}_merged.lef]] {
        if {[file exists $c]} { set lef $c; break }
    }
    if {$lef ne ""} { lappend found [list lef $lef] } else {
        lappend missing [list lef "[file join $libdir lef $lib.lef] or ${lib}_merged.lef"]
    }
    set v [file join $libdir verilog $lib.v]
    if {[file exists $v]} { lappend found [list verilog $v] } else { lappend missing [list verilog $v]; set v "" }
    variable announced
    if {[llength $missing] && $libdir ni $announced} {
        # say once which views this library has and which it lacks
        lappend announced $libdir
        ::docap::util::progress "$lib at $libdir: found [join [lmap f $found {lindex $f 0}] {, }]; missing [join [lmap m $missing {lindex $m 0}] {, }] (docap::kit::describe names the paths)"
    }
    return [dict create libdir $libdir cell_spice $cellspice netlist_source $src \
        liberty_dir $libd mag_dir $mag gds $gds lef $lef verilog $v \
        found $found missing $missing]
}

# docap::kit::libertydir --
#
#	The folder of a library's shipped Liberty files: lib/ (the pdk's
#	libs.ref layout) or nldm/ (the library's own release).
#
# Arguments:
#	libdir	the library's folder
#	lib	the library's name
#
# Results:
#	The folder, or "" when neither holds a ${lib}__*.lib(.gz).

proc ::docap::kit::libertydir {libdir lib} {
    foreach d {lib nldm} {
        set p [file join $libdir $d]
        if {[llength [glob -nocomplain -directory $p ${lib}__*.lib ${lib}__*.lib.gz]]} {
            return $p
        }
    }
    return ""
}

# docap::kit::libertyfile --
#
#	The shipped Liberty of one corner, plain or gzipped.
#
# Arguments:
#	libdir	the library's folder
#	lib	the library's name
#	corner	a full corner name (tt_025C_1v80)
#
# Results:
#	The path; when none exists, the plain path in lib/ (the caller's
#	"not found" error names it).

proc ::docap::kit::libertyfile {libdir lib corner} {
    set d [libertydir $libdir $lib]
    if {$d ne ""} {
        foreach ext {.lib .lib.gz} {
            set p [file join $d ${lib}__$corner$ext]
            if {[file exists $p]} { return $p }
        }
    }
    return [file join $libdir lib ${lib}__$corner.lib]
}

# docap::kit::describe --
#
#	Which views of a kit were found and which are missing, as text.
#
# Arguments:
#	kit	a kit dict
#
# Results:
#	Lines "found VIEW: PATH" and "missing VIEW (looked for ...)".

proc ::docap::kit::describe {kit} {
    set out {}
    foreach f [dict get $kit views found] {
        lappend out "found [lindex $f 0]: [lindex $f 1]"
    }
    foreach m [dict get $kit views missing] {
        lappend out "missing [lindex $m 0] (looked for [lindex $m 1])"
    }
    return [join $out \n]
}

# docap::kit::rampwaveform --
#
#	The driver waveform of a Liberty header that ships none
#	(sky130_fd_sc_hdll: driver_model snps_predriver, no
#	normalized_driver_waveform): the linear ramp whose time between the
#	header's slew thresholds is the table slew times
#	slew_derate_from_library, so it goes rail to rail in
#	slew * derate * 100 / (upper - lower). With hd's header (20/80 %,
#	derate 1) this is hd's shipped "ramp" waveform (0, s/1.2, s/0.6).
#
# Arguments:
#	d	the header dict read so far (thresholds, derate)
#	path	the Liberty file, for messages
#
# Results:
#	A waveform dict: slews, volts, times (times linear in the slew, so
#	two rows serve every slew); an error when the rise and fall
#	thresholds differ (one ramp would not honour both).

proc ::docap::kit::rampwaveform {d path} {
    set lo [dict get $d slew_lower_threshold_pct_rise]
    set hi [dict get $d slew_upper_threshold_pct_rise]
    if {$lo != [dict get $d slew_lower_threshold_pct_fall] || $hi != [dict get $d slew_upper_threshold_pct_fall]} {
        return -code error "docap::kit: $path has no normalized_driver_waveform and different rise/fall slew thresholds ($lo/$hi rise, [dict get $d slew_lower_threshold_pct_fall]/[dict get $d slew_upper_threshold_pct_fall] fall): no single ramp honours both"
    }
    if {!($hi > $lo)} {
        return -code error "docap::kit: $path has no normalized_driver_waveform and slew thresholds $lo/$hi"
    }
    set full [expr {[dict get $d slew_derate_from_library] * 100.0 / ($hi - $lo)}]
    return [dict create slews {0.0 1.0} volts {0.0 0.5 1.0} \
        times [list {0.0 0.0 0.0} [list 0.0 [expr {$full / 2}] $full]]]
}
