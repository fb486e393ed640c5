# liberty_write.tcl --
#
#	The Liberty writer (namespace docap::liberty, see liberty.tcl): the
#	views docap characterises, their timing groups and when/sdf_cond
#	conditions.

# docap::liberty::libname --
#
#	The name of a written library: never the kit's own.
#
# Arguments:
#	kit	kit dict
#	view	spice, overlap, junction, sqlaw, idsat
#
# Results:
#	e.g. docap_sky130_fd_sc_hd__tt_025C_1v80_spice

proc ::docap::liberty::libname {kit view} {
    set n docap_[dict get $kit lib]__[dict get $kit opcond]_$view
    if {[dict get $kit netlist] ne "spice"} { append n _[dict get $kit netlist] }
    return $n
}

# docap::liberty::FailedNote --
#
#	The header comment's list of cells not written because their
#	characterisation failed, each with its cause ("" when none).

proc ::docap::liberty::FailedNote {failed} {
    if {![dict size $failed]} { return "" }
    set t "\n   Not written, [dict size $failed] cell(s) whose characterisation failed:"
    dict for {c why} $failed {
        set why [string map {"*/" "* /" \n "; "} [regsub {^docap: } $why ""]]
        append t "\n   - $c: $why"
    }
    return $t
}

# docap::liberty::write --
#
#	Write a Liberty library of characterised cells.
#
# Arguments:
#	kit	kit dict
#	view	the view's name
#	data	dict cell -> characterisation (see docap::characterise::cells)
#	path	the file to write (through a temporary file and a rename)
#	failed	dict cell -> error: cells left out, listed in the header
#		comment with their causes
#	note	more of the header comment (docap::qualify::Note: the
#		accuracy gate and the cells it left out)
#
# Results:
#	The path.

proc ::docap::liberty::write {kit view data path {failed {}} {note ""}} {
    set F ::docap::util::fmt
    set name [libname $kit $view]
    # the power view is measured by ngspice: the closed-form views have none
    if {$view ne "spice"} {
        set data [::docap::power::strip $data]
    } else {
        # a cell with no power view yet (a sequential cell) is written
        # without power; the other cells keep theirs
        dict for {cell d} $data {
            if {![dict exists $d leakage]} {
                dict set data $cell [dict get [::docap::power::strip [dict create $cell $d]] $cell]
            }
        }
    }
    set L {}
    lappend L "/* Written by docap [set ::docap::version] from its own ngspice runs: view $view," \
        "   netlist [dict get $kit netlist], models [expr {[dict exists $kit models] ? "[dict get $kit models] " : ""}][dict get $kit model_lib] section [dict get $kit model_section]," \
        "   corner [dict get $kit opcond] ([dict get $kit temp] C, [dict get $kit vdd] V). [HeaderNote $kit][ThreeStateNote $data][::docap::seq::liberty::headernote $data]" \
        "   [expr {[Powered $data] ? [::docap::power::liberty::note $kit] : {No power view.}}][::docap::seq::power::note $data][FailedNote $failed][string map {*/ {* /}} $note] */" \
        "library (\"$name\") \{"
    lappend L "    technology (\"cmos\");" "    delay_model : \"table_lookup\";" \
        "    time_unit : \"[dict get $kit time_unit]\";" \
        "    voltage_unit : \"[dict get $kit voltage_unit]\";" \
        "    current_unit : \"[dict get $kit current_unit]\";" \
        "    pulling_resistance_unit : \"[dict get $kit pulling_resistance_unit]\";" \
        "    leakage_power_unit : \"[dict get $kit leakage_power_unit]\";"
    lassign [dict get $kit cap_unit] cv cu
    lappend L "    capacitive_load_unit ([$F $cv], \"$cu\");"
    foreach k {input_threshold_pct_rise input_threshold_pct_fall
               output_threshold_pct_rise output_threshold_pct_fall
               slew_lower_threshold_pct_rise slew_lower_threshold_pct_fall
               slew_upper_threshold_pct_rise slew_upper_threshold_pct_fall
               slew_derate_from_library} {
        lappend L "    $k : [$F [dict get $kit $k]];"
    }
    set oc [dict get $kit opcond]
    lappend L "    nom_process : [$F [dict get $kit nom_process]];" \
        "    nom_temperature : [$F [dict get $kit temp]];" \
        "    nom_voltage : [$F [dict get $kit vdd]];" \
        "    default_operating_conditions : \"$oc\";" \
        "    operating_conditions (\"$oc\") \{" \
        "        process : [$F [dict get $kit nom_process]];" \
        "        temperature : [$F [dict get $kit temp]];" \
        "        voltage : [$F [dict get $kit vdd]];" \
        "    \}"
    set vdd [dict get $kit vdd]
    foreach {vn vv} {VPWR 1 VGND 0 VPB 1 VNB 0} {
        lappend L "    voltage_map (\"$vn\", [$F [expr {$vv * $vdd}]]);"
    }
    # the power view (docap::power): max_transition default and the
    # power table templates of the shipped header
    set pnames {}
    if {[Powered $data]} {
        lappend L "    default_max_transition : [$F [dict get $kit default_max_transition]];"
        lassign [::docap::power::liberty::templates $kit $data] pl pnames
        lappend L {*}$pl
    }
    # table templates, one per grid, named by the grid itself (a cell's
    # group does not depend on which other cells are in the library)
    set templates [dict create]
    dict for {cell d} $data {
        dict for {o od} [dict get $d outputs] {
            foreach t [dict get $od timings] {
                set g [list [dict get $t index_1] [dict get $t index_2]]
                if {![dict exists $templates $g]} {
                    dict set templates $g docap_del_[llength [dict get $t index_1]]x[llength [dict get $t index_2]]_[string range [sha2::sha256 -hex $g] 0 7]
                }
            }
        }
    }
    dict for {g tn} $templates {
        lassign $g i1 i2
        lappend L "    lu_table_template (\"$tn\") \{" \
            "        variable_1 : \"input_net_transition\";" \
            "        variable_2 : \"total_output_net_capacitance\";" \
            "        index_1 (\"[Row $i1]\");" "        index_2 (\"[Row $i2]\");" "    \}"
    }
    # constraint templates of sequential cells (seq_liberty.tcl)
    lappend L {*}[::docap::seq::liberty::templates $data]
    dict for {cell d} $data {
        lappend L "    cell (\"$cell\") \{" "        area : [$F [dict get $d area]];"
        # an isolation cell (docap::isolation): its enable and data pins
        set iso [expr {[dict exists $d isolation] ? [dict get $d isolation] : ""}]
        if {$iso ne ""} { lappend L "        is_isolation_cell : true;" }
        lappend L {*}[::docap::seq::liberty::celllines $d]
        lappend L {*}[::docap::power::liberty::cell $d] {*}[::docap::power::liberty::pgpins]
        dict for {p pd} [dict get $d inputs] {
            lappend L "        pin (\"$p\") \{" "            direction : \"input\";" \
                "            related_power_pin : \"VPWR\";" "            related_ground_pin : \"VGND\";"
            foreach k {capacitance rise_capacitance fall_capacitance} {
                lappend L "            $k : [$F [dict get $pd $k]];"
            }
            if {$iso ne "" && $p eq [dict get $iso enable]} { lappend L "            isolation_cell_enable_pin : true;" }
            if {$iso ne "" && $p in [dict get $iso data]} { lappend L "            isolation_cell_data_pin : true;" }
            lappend L {*}[::docap::seq::liberty::pinlines $d $p]
            lappend L {*}[::docap::power::liberty::pin $pd input $pnames] "        \}"
        }
        dict for {o od} [dict get $d outputs] {
            lappend L "        pin (\"$o\") \{" "            direction : \"output\";" \
                "            related_power_pin : \"VPWR\";" "            related_ground_pin : \"VGND\";" \
                "            function : \"[dict get $od function]\";"
            lappend L {*}[::docap::seq::liberty::outlines $d $o]
            if {[dict get $od three_state] ne ""} {
                lappend L "            three_state : \"[dict get $od three_state]\";"
            }
            # a constant output (a tie cell) has no timing table, so no
            # load range of ours to bound
            if {[dict get $od max_capacitance] ne ""} {
                lappend L "            max_capacitance : [$F [dict get $od max_capacitance]];"
            }
            lappend L {*}[::docap::power::liberty::pin $od output $pnames]
            # sensitising vectors per related pin over all its groups
            # (an xnor2's positive and negative groups have one each)
            set nvec [dict create]
            foreach t [dict get $od timings] {
                if {[dict exists $t vectors]} {
                    dict incr nvec [dict get $t related_pin] [llength [dict get $t vectors]]
                }
            }
            foreach t [dict get $od timings] {
                set tn [dict get $templates [list [dict get $t index_1] [dict get $t index_2]]]
                # the plain group: the entry-wise worst over the
                # sensitising vectors, the bound for a tool without case
                # analysis
                lappend L {*}[TimingGroup $t [dict get $t tables] $tn {}]
                # a pin pair whose timing depends on the side inputs
                # (several vectors in all): one group per vector with its
                # own tables under when/sdf_cond, in the group of its
                # sense and type
                if {[dict exists $t vectors] && [dict get $nvec [dict get $t related_pin]] > 1} {
                    foreach v [dict get $t vectors] {
                        lappend L {*}[TimingGroup $t [dict get $v tables] $tn [dict get $v side]]
                    }
                }
            }
            lappend L "        \}"
        }
        lappend L "    \}"
    }
    lappend L "\}"
    ::docap::util::write_atomic $path "[join $L \n]\n"
    return $path
}

# docap::liberty::Powered --
#
#	Whether any cell of a characterisation carries the power view
#	(docap::power): the library then declares its power templates.

proc ::docap::liberty::Powered {data} {
    dict for {cell d} $data {
        if {[dict exists $d leakage]} { return 1 }
    }
    return 0
}

# docap::liberty::HeaderNote --
#
#	Where a written library's header, thresholds, grids and driver
#	waveform come from: the corner's own shipped Liberty, or for a
#	corner with none the nearest shipped corner's (docap::kit::nearest).
#
# Arguments:
#	kit	kit dict
#
# Results:
#	A sentence for the file's comment.

proc ::docap::liberty::HeaderNote {kit} {
    set src [file tail [dict get $kit liberty]]
    if {[dict exists $kit liberty_corner] && [dict get $kit liberty_corner] eq ""} {
        return "No shipped Liberty for this corner: header, thresholds, grids and driver waveform from the nearest shipped corner [dict get $kit header_corner] ($src)."
    }
    return "Header, thresholds, grids and driver waveform from $src."
}

# docap::liberty::ThreeStateNote --
#
#	The header's statement of the three-state conventions, when the
#	library holds a three-state output ("" otherwise).
#
# Arguments:
#	data	dict cell -> characterisation

proc ::docap::liberty::ThreeStateNote {data} {
    set any 0
    dict for {cell d} $data {
        dict for {o od} [dict get $d outputs] {
            if {[dict exists $od three_state] && [dict get $od three_state] ne ""} { set any 1 }
        }
    }
    if {!$any} { return "" }
    set h [expr {100.0 * $::docap::measure::zhold}]
    set f [expr {100.0 * $::docap::measure::zrelease}]
    set r [::docap::util::fmt [expr {1.0 / $::docap::measure::zholdg}]]
    return "\n   Three-state: three_state_disable cell_rise (0 to Z) and cell_fall (1 to Z) run from the enable input's threshold to the last fall of the current the driver pushes into its output, held [::docap::util::fmt $h] % of the supply away from its driven level through $r ohm, past [::docap::util::fmt $f] % of its value before the edge (the time the driver takes to let go; the held output carries no current into its load, so each row is one run written at every load; transitions scalar 0). three_state_enable from Z (held at the other rail by [::docap::util::fmt [expr {[::docap::measure::ZPull] / 1e3}]] kohm until the enabling edge starts) to the output threshold. A three-state output's load index, timing and internal_power alike, is the external load plus the pin's capacitance, the net's capacitance as OpenSTA sums it."
}

# docap::liberty::TimingGroup --
#
#	The lines of one timing group.
#
# Arguments:
#	t	a timing (related_pin timing_type timing_sense index_1 index_2)
#	tables	name -> rows: the tables to write (the worst over the
#		vectors, or one vector's own)
#	tn	the lu_table_template's name
#	side	the side-input vector (dict pin -> 0/1) of a conditional
#		group, or empty for the plain group
#
# Results:
#	A list of lines.

proc ::docap::liberty::TimingGroup {t tables tn side} {
    set L {}
    lappend L "            timing () \{" \
        "                related_pin : \"[dict get $t related_pin]\";" \
        "                timing_sense : \"[dict get $t timing_sense]\";" \
        "                timing_type : \"[dict get $t timing_type]\";"
    if {[dict size $side]} {
        lappend L "                when : \"[when $side]\";" \
            "                sdf_cond : \"[sdf_cond $side]\";"
    }
    set names {cell_rise cell_fall rise_transition fall_transition}
    if {[dict get $t timing_type] eq "three_state_disable"} {
        # cell_rise/cell_fall: the time the driver takes to let go
        # (docap::measure, release points). A
        # disabled output drives nothing, so it has no transition of its
        # own: zero by definition, as scalar tables (readers require the
        # group): both in the plain group, in a conditional one those of
        # the output edges it has.
        set names {cell_rise cell_fall}
        foreach {cn tab} {cell_rise rise_transition cell_fall fall_transition} {
            if {[dict size $side] && ![dict exists $tables $cn]} continue
            lappend L "                $tab (\"scalar\") \{" \
                "                    values (\"0\");" "                \}"
        }
    }
    foreach tab $names {
        if {![dict exists $tables $tab]} continue
        lappend L "                $tab (\"$tn\") \{" \
            "                    index_1 (\"[Row [dict get $t index_1]]\");" \
            "                    index_2 (\"[Row [dict get $t index_2]]\");"
        set rows {}
        foreach r [dict get $tables $tab] { lappend rows "\"[Row $r]\"" }
        lappend L "                    values ([join $rows ", \\\n                        "]);" "                \}"
    }
    lappend L "            \}"
    return $L
}

# docap::liberty::when --
#
#	A side-input vector as a Liberty boolean ("&" between the pins in
#	the vector's order, "!" before a pin at 0).
#
# Arguments:
#	side	dict pin -> 0/1
#
# Results:
#	e.g. A0&!A1

proc ::docap::liberty::when {side} {
    set terms {}
    dict for {p v} $side {
        CondLevel $p $v
        lappend terms [expr {$v ? $p : "!$p"}]
    }
    return [join $terms &]
}

# docap::liberty::sdf_cond --
#
#	A side-input vector as an SDF condition, in the form of the kit's
#	own Liberty files (sky130_fd_io): "X==1'b1 & Y==1'b0".
#
# Arguments:
#	side	dict pin -> 0/1
#
# Results:
#	e.g. A0==1'b1 & A1==1'b0

proc ::docap::liberty::sdf_cond {side} {
    set terms {}
    dict for {p v} $side {
        CondLevel $p $v
        lappend terms "$p==1'b$v"
    }
    return [join $terms " & "]
}

proc ::docap::liberty::CondLevel {p v} {
    if {$v ni {0 1}} {
        return -code error "liberty: the level of $p in a condition must be 0 or 1, got \"$v\""
    }
}

proc ::docap::liberty::Row {r} {
    return [join [lmap x $r {::docap::util::fmt $x}] ", "]
}
