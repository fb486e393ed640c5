# deck.tcl --
#
#	SPICE decks from the templates under templates/: placeholders written
#	{{NAME}} are replaced by values computed here; no circuit text is
#	built elsewhere.

namespace eval ::docap::deck {
    namespace export template fill head
    variable templates [dict create]
}

# docap::deck::template --
#
#	The text of a template, read once.
#
# Arguments:
#	name	template name without .sp
#
# Results:
#	The text.

proc ::docap::deck::template {name} {
    variable templates
    if {![dict exists $templates $name]} {
        set p [file join $::docap::home templates $name.sp]
        if {![file exists $p]} {
            return -code error "docap: no deck template $p"
        }
        set f [open $p]; dict set templates $name [read $f]; close $f
    }
    return [dict get $templates $name]
}

# docap::deck::fill --
#
#	Fill a template.
#
# Arguments:
#	name	template name
#	map	dict of placeholder (without braces) -> text
#
# Results:
#	The deck text; an error if a placeholder is left unfilled.

proc ::docap::deck::fill {name map} {
    set m {}
    dict for {k v} $map { lappend m "{{$k}}" $v }
    set text [string map $m [template $name]]
    if {[regexp {\{\{([A-Z_0-9]+)\}\}} $text -> left]} {
        return -code error "docap: template $name: placeholder {{$left}} not filled"
    }
    return $text
}

# docap::deck::head --
#
#	The placeholders every deck shares: models, netlist, temperature,
#	supplies and the cell instance.
#
# Arguments:
#	kit	a kit dict
#	nl	a netlist dict
#	title	a title line
#
# Results:
#	A dict for fill.

proc ::docap::deck::head {kit nl title} {
    set vdd [dict get $kit vdd]
    set sup {}
    foreach p [concat [dict get $nl power] [dict get $nl ground] [dict get $nl wells]] {
        set v [expr {$p in {VGND VSS VNB} ? 0.0 : $vdd}]
        lappend sup "V$p $p 0 $v"
    }
    return [dict create TITLE $title MODEL_LIB [dict get $kit model_lib] \
        SECTION [dict get $kit model_section] NETLIST [dict get $nl file] \
        TEMP [dict get $kit temp] SCALE [dict get $nl scale] \
        SUPPLIES [join $sup \n] \
        DUT "Xdut [join [dict get $nl ports]] [dict get $nl cell]"]
}

# docap::deck::fill_file --
#
#	Fill a template of any kind (Tcl for OpenSTA, Yosys script) named
#	with its extension.
#
# Arguments:
#	name	file name under templates/
#	map	dict of placeholder -> text
#
# Results:
#	The filled text.

proc ::docap::deck::fill_file {name map} {
    set p [file join $::docap::home templates $name]
    if {![file exists $p]} { return -code error "docap: no template $p" }
    set f [open $p]; set t [read $f]; close $f
    set m {}
    dict for {k v} $map { lappend m "{{$k}}" $v }
    return [string map $m $t]
}
