# seq_liberty.tcl --
#
#	Liberty lines of sequential cells, called by docap::liberty::write:
#	the ff / latch group (or a clock gate's clock_gating_integrated_cell
#	with its latch: _precontrol with a test pin, docap::seq::TestPin),
#	clock and clock-gate pin attributes (clock_gate_test_pin), and the
#	constraint timing groups (setup, hold, recovery, removal,
#	non_seq_setup, non_seq_hold on 3x3 templates of
#	related_pin_transition x constrained_pin_transition;
#	min_pulse_width on 1-D templates of related_pin_transition) with
#	their templates. A cell without a seq key gives no lines.

namespace eval ::docap::seq::liberty {
    namespace export templates celllines pinlines outlines
}

# docap::seq::liberty::TemplateName --
#
#	The name of a constraint template, from its grid.

proc ::docap::seq::liberty::TemplateName {i1 i2} {
    set h [string range [sha2::sha256 -hex [list $i1 $i2]] 0 7]
    if {[llength $i2]} { return docap_con_[llength $i1]x[llength $i2]_$h }
    return docap_mpw_[llength $i1]_$h
}

# docap::seq::liberty::templates --
#
#	Template groups for every constraint grid of the library.
#
# Arguments:
#	data	dict cell -> characterisation
#
# Results:
#	A list of lines.

proc ::docap::seq::liberty::templates {data} {
    set seen [dict create]
    set L {}
    dict for {cell d} $data {
        if {![dict exists $d seq]} continue
        dict for {p pd} [dict get $d inputs] {
            foreach c [dict get $pd constraints] {
                set i1 [dict get $c index_1]; set i2 [dict get $c index_2]
                set n [TemplateName $i1 $i2]
                if {[dict exists $seen $n]} continue
                dict set seen $n 1
                lappend L "    lu_table_template (\"$n\") \{" \
                    "        variable_1 : \"related_pin_transition\";"
                if {[llength $i2]} { lappend L "        variable_2 : \"constrained_pin_transition\";" }
                lappend L "        index_1 (\"[::docap::liberty::Row $i1]\");"
                if {[llength $i2]} { lappend L "        index_2 (\"[::docap::liberty::Row $i2]\");" }
                lappend L "    \}"
            }
        }
    }
    return $L
}

# docap::seq::liberty::headernote --
#
#	The constraint criterion and resolution, for the file's comment
#	("" without sequential cells).

proc ::docap::seq::liberty::headernote {data} {
    set pct ""
    dict for {cell d} $data {
        if {[dict exists $d seq pct]} { set pct [dict get $d seq pct] }
    }
    if {$pct eq ""} { return "" }
    set g [::docap::util::fmt [expr {100 * $::docap::seq::deck::glitch}]]
    set r [::docap::util::fmt [expr {$::docap::seq::deck::resolution / 1e-12}]]
    return "\n   Sequential constraints: the smallest skew at which the output still ends right\
        within [::docap::util::fmt $pct] % clock-to-output push-out\n   (the kit's violation_delay_degrade_pct),\
        or within a glitch of $g % of Vdd where it must hold, found by bisection\n   in ngspice to $r ps;\
        min_pulse_width is at least the pulse's two full ramps."
}

# docap::seq::liberty::celllines --
#
#	The cell-level group of a sequential cell.
#
# Arguments:
#	d	the cell's characterisation
#
# Results:
#	A list of lines.

proc ::docap::seq::liberty::celllines {d} {
    if {![dict exists $d seq]} { return {} }
    set f [dict get $d seq]
    set L {}
    switch -- [dict get $f kind] {
        ff {
            lappend L "        ff (\"IQ\", \"IQ_N\") \{" \
                "            clocked_on : \"[dict get $f clocked_on]\";" \
                "            next_state : \"[dict get $f next_state]\";"
        }
        latch - clock_gate {
            if {[dict get $f kind] eq "clock_gate"} {
                set ty [expr {[dict get $f edge] eq "rise" ? "latch_posedge" : "latch_negedge"}]
                # a test pin ORed before the latch (docap::seq::TestPin)
                if {[Test $f] ne ""} { append ty _precontrol }
                lappend L "        clock_gating_integrated_cell : \"$ty\";"
            }
            lappend L "        latch (\"IQ\", \"IQ_N\") \{" \
                "            enable : \"[dict get $f enable]\";" \
                "            data_in : \"[dict get $f data_in]\";"
        }
    }
    foreach k {clear preset clear_preset_var1 clear_preset_var2} {
        if {[dict get $f $k] ne ""} { lappend L "            $k : \"[dict get $f $k]\";" }
    }
    lappend L "        \}"
    return $L
}

# docap::seq::liberty::pinlines --
#
#	An input pin's clock attributes and constraint groups.
#
# Arguments:
#	d	the cell's characterisation
#	p	the input pin
#
# Results:
#	A list of lines.

proc ::docap::seq::liberty::pinlines {d p} {
    if {![dict exists $d seq]} { return {} }
    set f [dict get $d seq]
    set pd [dict get $d inputs $p]
    set L {}
    lappend L "            clock : \"[expr {[dict get $pd clock] ? "true" : "false"}]\";"
    if {[dict get $f kind] eq "clock_gate"} {
        if {$p eq [dict get $f clock]} { lappend L "            clock_gate_clock_pin : \"true\";" }
        if {$p eq [Test $f]} {
            lappend L "            clock_gate_test_pin : \"true\";"
        } elseif {$p in [dict get $f data]} {
            lappend L "            clock_gate_enable_pin : \"true\";"
        }
    }
    foreach c [dict get $pd constraints] {
        set i1 [dict get $c index_1]; set i2 [dict get $c index_2]
        set tn [TemplateName $i1 $i2]
        lappend L "            timing () \{" \
            "                related_pin : \"[dict get $c related_pin]\";" \
            "                timing_type : \"[dict get $c timing_type]\";"
        foreach tab {rise_constraint fall_constraint} {
            if {![dict exists $c tables $tab]} continue
            lappend L "                $tab (\"$tn\") \{" \
                "                    index_1 (\"[::docap::liberty::Row $i1]\");"
            set rows [dict get $c tables $tab]
            if {[llength $i2]} {
                lappend L "                    index_2 (\"[::docap::liberty::Row $i2]\");"
                set vals [lmap r $rows {string cat \" [::docap::liberty::Row $r] \"}]
            } else {
                set vals [list "\"[::docap::liberty::Row $rows]\""]
            }
            lappend L "                    values ([join $vals ", \\\n                        "]);" "                \}"
        }
        lappend L "            \}"
    }
    return $L
}

# docap::seq::liberty::Test --
#
#	A clock gate's test pin (docap::seq::TestPin), "" when none.

proc ::docap::seq::liberty::Test {f} {
    return [expr {[dict exists $f test] ? [dict get $f test] : ""}]
}

# docap::seq::liberty::outlines --
#
#	An output pin's clock-gate attribute.

proc ::docap::seq::liberty::outlines {d o} {
    if {![dict exists $d seq] || [dict get $d seq kind] ne "clock_gate"} { return {} }
    return [list "            clock_gate_out_pin : \"true\";"]
}
