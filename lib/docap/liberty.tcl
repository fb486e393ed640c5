# liberty.tcl --
#
#	Liberty reading and writing. The reader turns a Liberty text (or one
#	cell group cut out of a large file) into a tree of groups; the writer
#	emits the views docap characterises. Shipped Liberty files are read
#	for the header (units, thresholds, driver waveform) and the grids of
#	the tables, and as the reference in compare; never as a source of
#	values for an output.

namespace eval ::docap::liberty {
    namespace export parse cellblock header attr groups find write when sdf_cond
    variable textcache [dict create]
}

# docap::liberty::parse --
#
#	Parse Liberty text into a group tree.
#
# Arguments:
#	text	Liberty text (a whole library or any sequence of groups)
#
# Results:
#	A list of groups; each group is a dict with keys type, name (list of
#	arguments), attrs (a flat key/value list in file order; simple
#	attributes give a string, complex ones a list of arguments) and groups.

proc ::docap::liberty::parse {text} {
    regsub -all {/\*.*?\*/} $text { } text
    regsub -all {\\\r?\n} $text { } text
    set toks [regexp -all -inline {"[^"]*"|[^\s{}():;,"]+|[{}():;,]} $text]
    set pos 0
    set out {}
    while {$pos < [llength $toks]} {
        set st [Statement $toks pos]
        if {[lindex $st 0] eq "group"} { lappend out [lindex $st 1] }
    }
    return $out
}

proc ::docap::liberty::Unquote {t} {
    if {[string index $t 0] eq "\""} { return [string range $t 1 end-1] }
    return $t
}

proc ::docap::liberty::Statement {toks posVar} {
    upvar 1 $posVar pos
    set name [lindex $toks $pos]; incr pos
    set next [lindex $toks $pos]
    if {$next eq ":"} {
        incr pos
        set v {}
        while {$pos < [llength $toks] && [lindex $toks $pos] ni {; \}}} {
            lappend v [Unquote [lindex $toks $pos]]; incr pos
        }
        if {[lindex $toks $pos] eq ";"} { incr pos }
        return [list attr $name [join $v " "]]
    }
    if {$next eq "("} {
        incr pos
        set args {}
        while {$pos < [llength $toks] && [lindex $toks $pos] ne ")"} {
            set t [lindex $toks $pos]
            if {$t ne ","} { lappend args [Unquote $t] }
            incr pos
        }
        incr pos
        if {[lindex $toks $pos] eq "\{"} {
            incr pos
            set g [dict create type $name name $args attrs {} groups {}]
            set attrs {}; set groups {}
            while {$pos < [llength $toks] && [lindex $toks $pos] ne "\}"} {
                set st [Statement $toks pos]
                if {$st eq ""} continue
                if {[lindex $st 0] eq "attr"} {
                    lappend attrs [lindex $st 1] [lindex $st 2]
                } else {
                    lappend groups [lindex $st 1]
                }
            }
            incr pos
            dict set g attrs $attrs
            dict set g groups $groups
            return [list group $g]
        }
        if {[lindex $toks $pos] eq ";"} { incr pos }
        return [list attr $name $args]
    }
    # stray token (e.g. a lone ';')
    return ""
}

# docap::liberty::attr --
#
#	The first value of an attribute in a group.
#
# Arguments:
#	g	a group
#	key	attribute name
#	default	returned when absent; without it, absence is an error
#
# Results:
#	The attribute's value.

proc ::docap::liberty::attr {g key args} {
    foreach {k v} [dict get $g attrs] {
        if {$k eq $key} { return $v }
    }
    if {[llength $args]} { return [lindex $args 0] }
    return -code error "liberty: no attribute \"$key\" in [dict get $g type] ([dict get $g name])"
}

# docap::liberty::groups --
#
#	Child groups of a given type.
#
# Arguments:
#	g	a group
#	type	group type (pin, timing, cell_rise, ...)
#
# Results:
#	A list of groups.

proc ::docap::liberty::groups {g type} {
    set out {}
    foreach c [dict get $g groups] {
        if {[dict get $c type] eq $type} { lappend out $c }
    }
    return $out
}

# docap::liberty::numbers --
#
#	Numbers of a complex attribute such as index_1 or values.
#
# Arguments:
#	v	the attribute's value (list of quoted strings)
#
# Results:
#	A list of numbers (a list of rows for values with several strings).

proc ::docap::liberty::numbers {v} {
    set rows {}
    foreach s $v {
        set r {}
        foreach x [split $s ", "] { if {$x ne ""} { lappend r [expr {double($x)}] } }
        lappend rows $r
    }
    if {[llength $rows] == 1} { return [lindex $rows 0] }
    return $rows
}

# docap::liberty::readtext --
#
#	Read a Liberty file (plain, or gzipped when its name ends in .gz)
#	once per process.
#
# Arguments:
#	path	the file
#
# Results:
#	Its text.

proc ::docap::liberty::readtext {path} {
    variable textcache
    if {![dict exists $textcache $path]} {
        if {![file readable $path]} {
            return -code error "liberty: cannot read \"$path\""
        }
        set f [open $path]
        if {[string match *.gz $path]} {
            # a gzipped Liberty (sky130_fd_sc_hdll's nldm/*.lib.gz)
            fconfigure $f -translation binary
            zlib push gunzip $f
            fconfigure $f -translation auto -encoding utf-8
        }
        if {[catch {read $f} t]} {
            close $f
            return -code error "liberty: cannot read \"$path\": $t"
        }
        close $f
        dict set textcache $path $t
    }
    return [dict get $textcache $path]
}

# docap::liberty::cellblock --
#
#	Cut one cell group out of a Liberty file and parse it.
#
# Arguments:
#	path	the Liberty file
#	cell	full cell name
#
# Results:
#	The cell group, or an error when the file has no such cell.

proc ::docap::liberty::cellblock {path cell} {
    variable blockcache
    if {![info exists blockcache]} { set blockcache [dict create] }
    set key [list $path $cell]
    if {[dict exists $blockcache $key]} { return [dict get $blockcache $key] }
    dict set blockcache $key [CellBlock $path $cell]
    return [dict get $blockcache $key]
}

# docap::liberty::CellBlock --
#
#	The parsed cell group (cellblock's work, memoised there).

proc ::docap::liberty::CellBlock {path cell} {
    set t [readtext $path]
    set i [string first "cell (\"$cell\")" $t]
    if {$i < 0} { set i [string first "cell(\"$cell\")" $t] }
    if {$i < 0} { set i [string first "cell ($cell)" $t] }
    if {$i < 0} {
        return -code error "liberty: no cell \"$cell\" in $path"
    }
    set j [closebrace $t $i]
    return [lindex [parse [string range $t $i $j]] 0]
}

# docap::liberty::closebrace --
#
#	Index of the brace closing the first group opened at or after i.
#
# Arguments:
#	text	Liberty text
#	i	where to start
#
# Results:
#	The index; an error on unbalanced braces.

proc ::docap::liberty::closebrace {text i} {
    set open [string first "\{" $text $i]
    set depth 0
    set n [string length $text]
    for {set j $open} {$j < $n} {incr j} {
        set c [string index $text $j]
        if {$c eq "\{"} { incr depth } elseif {$c eq "\}"} {
            incr depth -1
            if {$depth == 0} { return $j }
        }
    }
    return -code error "liberty: unbalanced braces after offset $i"
}

# docap::liberty::header --
#
#	Parse the library header of a Liberty file: everything before the
#	first cell group (units, thresholds, operating conditions, templates,
#	the normalized driver waveform).
#
# Arguments:
#	path	the Liberty file
#
# Results:
#	The library group with the header's attributes and groups.

proc ::docap::liberty::header {path} {
    set t [readtext $path]
    set i [string first "\n    cell (" $t]
    if {$i < 0} { set i [regexp -indices -inline {\n\s*cell\s*\(} $t]; set i [lindex $i 0 0] }
    return [lindex [parse "[string range $t 0 $i]\}"] 0]
}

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

# docap::liberty::write --
#
#	Write a Liberty library of characterised cells.
#
# Arguments:
#	kit	kit dict
#	view	the view's name
#	data	dict cell -> characterisation (see docap::characterise::cells)
#	path	the file to write (through a temporary file and a rename)
#
# Results:
#	The path.

proc ::docap::liberty::write {kit view data path} {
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
        "   netlist [dict get $kit netlist], models [dict get $kit model_lib] section [dict get $kit model_section]," \
        "   corner [dict get $kit opcond] ([dict get $kit temp] C, [dict get $kit vdd] V). [HeaderNote $kit][::docap::seq::liberty::headernote $data]" \
        "   [expr {[Powered $data] ? [::docap::power::liberty::note $kit] : {No power view.}}] */" \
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
        lappend L {*}[::docap::seq::liberty::celllines $d]
        lappend L {*}[::docap::power::liberty::cell $d] {*}[::docap::power::liberty::pgpins]
        dict for {p pd} [dict get $d inputs] {
            lappend L "        pin (\"$p\") \{" "            direction : \"input\";" \
                "            related_power_pin : \"VPWR\";" "            related_ground_pin : \"VGND\";"
            foreach k {capacitance rise_capacitance fall_capacitance} {
                lappend L "            $k : [$F [dict get $pd $k]];"
            }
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
            lappend L "            max_capacitance : [$F [dict get $od max_capacitance]];"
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
        # cell_rise/cell_fall: the time to a 10 % move under the pull. A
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
