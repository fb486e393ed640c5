# liberty_emit.tcl -- a small Liberty emitter for the tests (compare.test,
# three_state.test): the kit's own cells re-emitted, each table scaled by
# a factor the caller gives. Needs ::ref (the kit's Liberty path).

# attributes written in complex form: name ("a", "b");
set complexattrs {index_1 index_2 index_3 values capacitive_load_unit voltage_map technology library_features}

# emit --
#
#	Liberty text of a group tree, each table scaled by the factor that
#	scalefn returns for it.
#
# Arguments:
#	g	a group (from docap::liberty::parse)
#	ind	indentation
#	ctx	dict cell pin timing (the enclosing groups)
#	scalefn	command prefix called with ctx and the table type; returns a factor
#
# Results:
#	Text.

proc emit {g {ind ""} {ctx {}} {scalefn {}}} {
    global complexattrs
    set type [dict get $g type]
    switch -- $type {
        cell { dict set ctx cell [lindex [dict get $g name] 0] }
        pin { dict set ctx pin [lindex [dict get $g name] 0] }
        timing { dict set ctx timing $g }
    }
    set factor 1.0
    if {$type in {cell_rise cell_fall rise_transition fall_transition} && $scalefn ne ""} {
        set factor [{*}$scalefn $ctx $type]
    }
    set args [join [lmap a [dict get $g name] {string cat \" $a \"}] ", "]
    set out "$ind$type ($args) \{\n"
    foreach {k v} [dict get $g attrs] {
        if {$k in $complexattrs} {
            if {$k eq "values" && $factor != 1.0} {
                set v [lmap row $v {
                    join [lmap x [split $row ", "] {
                        if {$x eq ""} continue
                        format %.10g [expr {$x * $factor}]
                    }] ", "
                }]
            }
            append out "$ind    $k ([join [lmap a $v {string cat \" $a \"}] {, }]);\n"
        } else {
            append out "$ind    $k : \"$v\";\n"
        }
    }
    foreach c [dict get $g groups] {
        append out [emit $c "$ind    " $ctx $scalefn]
    }
    append out "$ind\}\n"
    return $out
}

# a Liberty library of kit cells, written to a file
proc kitlib {name cells path {scalefn {}}} {
    global ref
    set t "library (\"$name\") \{\n    delay_model : \"table_lookup\";\n"
    foreach c $cells {
        append t [emit [::docap::liberty::cellblock $ref $c] "    " {} $scalefn]
    }
    append t "\}\n"
    set f [open $path w]; puts -nonewline $f $t; close $f
    return $path
}

