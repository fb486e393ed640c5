# kit_tables.tcl -- the kit's three_state_disable tables of a cell, for
# release.tcl and plain.tcl beside this file (sourced).

# the kit's disable tables of a cell: table name -> rows
proc kittables {k cell} {
    set out [dict create]
    foreach p [docap::liberty::groups [docap::liberty::cellblock [dict get $k liberty] $cell] pin] {
        foreach t [docap::liberty::groups $p timing] {
            if {[docap::liberty::attr $t timing_type ""] ne "three_state_disable"} continue
            foreach tab {cell_rise cell_fall} {
                set g [lindex [docap::liberty::groups $t $tab] 0]
                dict set out $tab [lmap s [docap::liberty::attr $g values] {docap::liberty::numbers [list $s]}]
            }
        }
    }
    if {![dict size $out]} { return -code error "kit_tables.tcl: $cell has no three_state_disable table in [dict get $k liberty]" }
    return $out
}
