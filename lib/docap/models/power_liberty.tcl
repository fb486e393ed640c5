# power_liberty.tcl --
#
#	The Liberty lines of the power view (docap::power): power table
#	templates from the shipped header, leakage_power per state,
#	cell_leakage_power, internal_power on outputs (per related pin, and
#	per side vector under `when` where a pin has several) and on inputs
#	(per held vector under `when`), max_transition and the pg_pin
#	groups. Called by docap::liberty::write.

namespace eval ::docap::power::liberty {
    namespace export note templates cell pgpins pin
}

# docap::power::liberty::note --
#
#	The sentence of the file's header comment that states the power
#	convention.
#
# Arguments:
#	kit	kit dict
#
# Results:
#	Text.

proc ::docap::power::liberty::note {kit} {
    set s [::docap::power::settlepct]
    return "Power: internal_power is the energy per event drawn from the supplies at Vdd (VPWR and the n-well VPB), integrated from the start of each delay run until the output is within $s % of its rail, minus 1/2 C_load Vdd^2 (OpenSTA's switching energy of the output net); in library energy units (capacitive_load_unit x voltage_unit^2 = [::docap::util::fmt [expr {[::docap::power::escale $kit] * 1e12}]] pJ). Input pins: the supply energy of an input edge that moves no output, per held side vector (when). leakage_power: Vdd x DC supply current per input state, in leakage_power_unit ([dict get $kit leakage_power_unit]); cell_leakage_power: the mean over the states (a tie cell, whose netlist holds no junction: 0 when every source reads within [::docap::util::fmt $::docap::power::leakage::floor] A). max_capacitance: the load where our own worst output transition reaches max_transition, confirmed by a fresh run."
}

# docap::power::liberty::templates --
#
#	power_lut_template groups: the shipped header's own, and one per
#	other table shape used (named by its grid, as the delay templates).
#
# Arguments:
#	kit	kit dict
#	data	characterisation dict
#
# Results:
#	{lines names}: names a dict {1|2 n m} -> template name.

proc ::docap::power::liberty::templates {kit data} {
    set h [::docap::liberty::header [dict get $kit liberty]]
    set names [dict create]
    set L {}
    foreach g [::docap::liberty::groups $h power_lut_template] {
        set n [lindex [dict get $g name] 0]
        set v1 [::docap::liberty::attr $g variable_1 ""]
        set v2 [::docap::liberty::attr $g variable_2 ""]
        set i1 [::docap::liberty::attr $g index_1 ""]
        set i2 [::docap::liberty::attr $g index_2 ""]
        set n1 [llength [::docap::liberty::numbers $i1]]
        if {$v2 eq ""} {
            if {$v1 ne "input_transition_time"} continue
            set key [list 1 $n1 0]
        } else {
            if {$v1 ne "input_transition_time" || $v2 ne "total_output_net_capacitance"} continue
            set key [list 2 $n1 [llength [::docap::liberty::numbers $i2]]]
        }
        if {[dict exists $names $key]} continue
        dict set names $key $n
        lappend L "    power_lut_template (\"$n\") \{" "        variable_1 : \"$v1\";"
        if {$v2 ne ""} { lappend L "        variable_2 : \"$v2\";" }
        lappend L "        index_1 (\"[lindex $i1 0]\");"
        if {$v2 ne ""} { lappend L "        index_2 (\"[lindex $i2 0]\");" }
        lappend L "    \}"
    }
    # shapes the header has no template for (a dense grid)
    dict for {cell d} $data {
        set shapes {}
        dict for {o od} [dict get $d outputs] {
            foreach ip [Get $od internal_power] {
                lappend shapes [list 2 [llength [dict get $ip index_1]] [llength [dict get $ip index_2]]]
            }
        }
        dict for {p pd} [dict get $d inputs] {
            foreach ip [Get $pd internal_power] { lappend shapes [list 1 [llength [dict get $ip index_1]] 0] }
        }
        foreach key $shapes {
            if {[dict exists $names $key]} continue
            lassign $key dim n m
            set n_ docap_pwr_${n}[expr {$dim == 2 ? "x$m" : ""}]
            dict set names $key $n_
            set idx [Idx $n]
            lappend L "    power_lut_template (\"$n_\") \{" "        variable_1 : \"input_transition_time\";"
            if {$dim == 2} { lappend L "        variable_2 : \"total_output_net_capacitance\";" }
            lappend L "        index_1 (\"$idx\");"
            if {$dim == 2} { lappend L "        index_2 (\"[Idx $m]\");" }
            lappend L "    \}"
        }
    }
    return [list $L $names]
}

proc ::docap::power::liberty::Idx {n} {
    set l {}
    for {set i 1} {$i <= $n} {incr i} { lappend l $i }
    return [join $l ", "]
}

proc ::docap::power::liberty::Get {d key} {
    if {[dict exists $d $key]} { return [dict get $d $key] }
    return {}
}

# docap::power::liberty::cell --
#
#	leakage_power groups (one per input state, with when) and
#	cell_leakage_power of a cell; a cell with no input only the latter.
#
# Arguments:
#	d	the cell's characterisation
#
# Results:
#	A list of lines (none when the cell has no leakage).

proc ::docap::power::liberty::cell {d} {
    set F ::docap::util::fmt
    set L {}
    if {![dict exists $d leakage]} { return $L }
    foreach s [dict get $d leakage] {
        # a cell with no input (a tie cell) has one state and no when:
        # cell_leakage_power only, the kit's form (its conb_1)
        if {![dict size [dict get $s side]]} continue
        lappend L "        leakage_power () \{" \
            "            value : [$F [dict get $s value]];" \
            "            when : \"[::docap::liberty::when [dict get $s side]]\";" "        \}"
    }
    lappend L "        cell_leakage_power : [$F [dict get $d cell_leakage_power]];"
    return $L
}

# docap::power::liberty::pgpins --
#
#	The pg_pin groups of a cell (the kit's four, with the bias pins of
#	the primary supplies and the wells' physical connection).
#
# Results:
#	A list of lines.

proc ::docap::power::liberty::pgpins {} {
    set L {}
    foreach {pg type bias} {VPWR primary_power VPB VGND primary_ground VNB VPB nwell "" VNB pwell ""} {
        lappend L "        pg_pin (\"$pg\") \{" "            pg_type : \"$type\";" \
            "            voltage_name : \"$pg\";"
        if {$bias ne ""} {
            lappend L "            related_bias_pin : \"$bias\";"
        } else {
            lappend L "            physical_connection : \"device_layer\";"
        }
        lappend L "        \}"
    }
    return $L
}

# docap::power::liberty::pin --
#
#	The power lines of a signal pin: max_transition, a three-state
#	output's own capacitance, internal_power groups.
#
# Arguments:
#	pd	the pin's characterisation
#	dir	input or output
#	names	template names of templates
#
# Results:
#	A list of lines.

proc ::docap::power::liberty::pin {pd dir names} {
    set F ::docap::util::fmt
    set L {}
    if {[dict exists $pd max_transition]} {
        lappend L "            max_transition : [$F [dict get $pd max_transition]];"
    }
    if {$dir eq "output" && [dict exists $pd capacitance]} {
        foreach k {capacitance rise_capacitance fall_capacitance} {
            lappend L "            $k : [$F [dict get $pd $k]];"
        }
    }
    foreach ip [Get $pd internal_power] {
        if {$dir eq "output"} {
            set tn [dict get $names [list 2 [llength [dict get $ip index_1]] [llength [dict get $ip index_2]]]]
            lappend L {*}[Group $ip [dict get $ip tables] $tn {}]
            if {[llength [dict get $ip vectors]] > 1} {
                foreach v [dict get $ip vectors] {
                    lappend L {*}[Group $ip [dict get $v tables] $tn [dict get $v side]]
                }
            }
        } else {
            set tn [dict get $names [list 1 [llength [dict get $ip index_1]] 0]]
            lappend L {*}[Group $ip [dict get $ip tables] $tn [dict get $ip side]]
        }
    }
    return $L
}

# docap::power::liberty::Group --
#
#	One internal_power group.
#
# Arguments:
#	ip	dict with index_1, ?index_2?, ?related_pin?
#	tables	rise_power/fall_power -> rows (or one row for an input)
#	tn	the template name
#	side	side vector for when, or empty

proc ::docap::power::liberty::Group {ip tables tn side} {
    set L [list "            internal_power () \{"]
    if {[dict exists $ip related_pin]} {
        lappend L "                related_pin : \"[dict get $ip related_pin]\";"
    }
    if {[dict size $side]} {
        lappend L "                when : \"[::docap::liberty::when $side]\";"
    }
    foreach tab {rise_power fall_power} {
        if {![dict exists $tables $tab]} continue
        lappend L "                $tab (\"$tn\") \{" \
            "                    index_1 (\"[Row [dict get $ip index_1]]\");"
        if {[dict exists $ip index_2]} {
            lappend L "                    index_2 (\"[Row [dict get $ip index_2]]\");"
            set rows [lmap r [dict get $tables $tab] {string cat \" [Row $r] \"}]
            lappend L "                    values ([join $rows ", \\\n                        "]);"
        } else {
            lappend L "                    values (\"[Row [dict get $tables $tab]]\");"
        }
        lappend L "                \}"
    }
    lappend L "            \}"
    return $L
}

proc ::docap::power::liberty::Row {r} {
    return [join [lmap x $r {::docap::util::fmt $x}] ", "]
}
