# commands_measure.tcl --
#
#	The user commands that measure one input pin or one arc of a cell
#	at a point or over a grid, each printed unless -print 0: pincap,
#	delay (ngspice and the closed forms), bodybias. Their options are
#	checked before any run (commands_check.tcl); the kit, the selection
#	and the library-level commands are in commands.tcl.

namespace eval ::docap {
    namespace export pincap delay bodybias
}

# docap::CheckMethods --
#
#	Validate a method list.

proc ::docap::CheckMethods {cmd methods allowed} {
    foreach m $methods {
        if {$m ni $allowed} {
            return -code error "$cmd: unknown method \"$m\", must be one of [join $allowed {, }]"
        }
    }
}

# docap::GridOf --
#
#	The kit's grid of a cell's arc: the one from the related pin to the
#	output, else the first of the output.

proc ::docap::GridOf {k cell out rel} {
    if {[catch {kit::grid $k $cell $out $rel} g]} { set g [kit::grid $k $cell $out] }
    return $g
}

# docap::pincap --
#
#	Input-pin capacitance by one or more methods.
#
# Arguments:
#	cell pin ?-edge rise|fall|both? ?-method {spice overlap junction}?
#	?-slew S? ?-load C? ?-window ramp|full? ?-print 0|1?
#
# Results:
#	dict method -> edge -> {held switching miller} in the kit's
#	capacitance unit. Printed side by side unless -print 0. A
#	sequential cell's pin (docap::seq::char::pincap): -method spice,
#	held only (the outputs held, as write_liberty measures it), no
#	-load. A bad -slew, -load, -window or -print is an error before
#	any run.

proc ::docap::pincap {cell pin args} {
    set o [util::parseargs docap::pincap {edge both method spice slew "" load "" window ramp print 1} $args]
    CheckMethods docap::pincap [dict get $o method] {spice overlap junction}
    set edge [dict get $o edge]
    if {$edge ni {rise fall both}} {
        return -code error "docap::pincap: unknown edge \"$edge\", must be rise, fall or both"
    }
    set k [kit::current]
    CheckPoint docap::pincap $k $o
    util::checkenum docap::pincap -window [dict get $o window] {ramp full}
    util::checkbool docap::pincap -print [dict get $o print]
    set full [kit::fullname $k $cell]
    set nl [netlist::get $k $full]
    if {$pin ni [dict get $nl inputs]} {
        return -code error "docap::pincap: \"$pin\" is not an input of $full (inputs: [join [dict get $nl inputs] {, }])"
    }
    set edges [expr {$edge eq "both" ? {rise fall} : [list $edge]}]
    set res [dict create]
    set methods [dict get $o method]
    if {[seq::is $k $full]} {
        # a flip-flop's or latch's pin: the charge over the input ramp
        # with the outputs held (load 0), as write_liberty measures it
        SeqOnly docap::pincap $full $o {method spice window ramp load ""}
        set c [seq::char::pincap $k $full $pin [dict get $o slew]]
        set slew [dict get $c slew]; set load 0.0
        foreach e $edges { dict set res spice $e [dict create held [dict get $c $e] switching "" miller ""] }
        set methods {}
    } else {
        set g [GridOf $k $full [lindex [dict get $nl outputs] 0] $pin]
        set slew [dict get $o slew]; set load [dict get $o load]
        if {$slew eq ""} { set slew [lindex [dict get $g slews] $characterise::capslew_index] }
        if {$load eq ""} { set load [lindex [dict get $g loads] $characterise::capload_index] }
    }
    set cs [dict get $k cap_scale]
    foreach m $methods {
        if {$m eq "spice"} {
            set c [dict get [measure::pincap $k [list [list $full $pin]] $slew $load [dict get $o window]] [list $full $pin]]
        } else {
            set c [analytic::pincap $k $full $pin $m]
            # farads to library units
            foreach e {rise fall} {
                foreach kind {held switching miller} {
                    if {[dict exists $c $e $kind]} { dict set c $e $kind [expr {[dict get $c $e $kind] / $cs}] }
                }
            }
        }
        foreach e $edges {
            foreach kind {held switching miller} {
                dict set res $m $e $kind [expr {[dict exists $c $e $kind] ? [dict get $c $e $kind] : ""}]
            }
        }
    }
    if {[dict get $o print]} {
        puts [format "%-10s %-5s %12s %12s %12s   (%s, slew %g, load %g)" method edge held switching miller [dict get $k cap_unit] $slew $load]
        dict for {m d} $res {
            dict for {e v} $d {
                puts [format "%-10s %-5s %12s %12s %12s" $m $e {*}[lmap x [dict values $v] {expr {$x eq "" ? "-" : [format %.6f $x]}}]]
            }
        }
    }
    return $res
}

# docap::delay --
#
#	Delay and output transition of the arcs from one pin to another.
#
# Arguments:
#	cell from to ?-method {spice sqlaw idsat}? ?-slew S? ?-load C?
#	?-table 0|1? ?-print 0|1?
#
# Results:
#	dict method -> "timing_type timing_sense" -> table name -> value (or,
#	with -table 1, the whole grid as rows). A sequential cell's output
#	arcs (clock to output, async pin to output, a latch's data to
#	output) are measured by docap::seq (-method spice); another pair is
#	an error naming the cell's arcs (setup and hold are constraints,
#	written by write_liberty).

proc ::docap::delay {cell from to args} {
    set o [util::parseargs docap::delay {method spice slew "" load "" table 0 print 1} $args]
    CheckMethods docap::delay [dict get $o method] {spice sqlaw sqlaw_ro idsat}
    set k [kit::current]
    CheckPoint docap::delay $k $o
    util::checkbool docap::delay -table [dict get $o table]
    util::checkbool docap::delay -print [dict get $o print]
    set full [kit::fullname $k $cell]
    set seq [seq::is $k $full]
    set arcs {}
    if {$seq} {
        # a flip-flop's or latch's output arcs (clock to output): the
        # runs of docap::seq; an error naming its arcs for another pair
        SeqOnly docap::delay $full $o {method spice}
        set g [seq::char::arcgrid $k $full $from $to]
    } else {
        foreach a [arcs::arcs $k $full] {
            if {[dict get $a related_pin] eq $from && [dict get $a pin] eq $to} { lappend arcs $a }
        }
        if {![llength $arcs]} {
            return -code error "docap::delay: no arc from \"$from\" to \"$to\" in $full"
        }
        # a three-state output's load axis holds its own capacitance
        set g [zload::grid $k $full $to $from]
    }
    set slews [dict get $g slews]; set loads [dict get $g loads]
    if {![dict get $o table]} {
        set slews [list [expr {[dict get $o slew] ne "" ? [dict get $o slew] : [lindex $slews 3]}]]
        set loads [list [expr {[dict get $o load] ne "" ? [dict get $o load] : [lindex $loads 3]}]]
    }
    set res [dict create]
    if {$seq} {
        dict for {key worst} [seq::char::delay $k $full $from $to $slews $loads] {
            if {![dict get $o table]} {
                dict for {tab rows} $worst { dict set worst $tab [lindex $rows 0 0] }
            }
            dict set res spice $key $worst
        }
    }
    set ts [dict get $k time_scale]
    foreach m [expr {$seq ? {} : [dict get $o method]}] {
        foreach a $arcs {
            set key "[dict get $a timing_type] [dict get $a timing_sense]"
            if {$m eq "spice"} {
                set t [lindex [measure::arctables $k [list [dict create cell $full arc $a slews $slews loads $loads]]] 0]
                set worst [characterise::Worst [lmap {vi vt} $t {dict create tables $vt}]]
            } else {
                set worst [dict create]
                foreach s $slews {
                    set rowvals [dict create]
                    foreach c $loads {
                        set d [analytic::delay $k $full $a [expr {$s*$ts}] [expr {$c*[dict get $k cap_scale]}] $m]
                        foreach tab {cell_rise cell_fall rise_transition fall_transition} {
                            if {[dict exists $d $tab]} { dict lappend rowvals $tab [expr {[dict get $d $tab] / $ts}] }
                        }
                    }
                    dict for {tab r} $rowvals { dict lappend worst $tab $r }
                }
            }
            if {![dict get $o table]} {
                dict for {tab rows} $worst { dict set worst $tab [lindex $rows 0 0] }
            }
            dict set res $m $key $worst
        }
    }
    if {[dict get $o print] && ![dict get $o table]} {
        puts [format "%-8s %-36s %10s %10s %10s %10s   (%s, slew %g, load %g)" method arc cell_rise cell_fall rise_tr fall_tr [dict get $k time_unit] [lindex $slews 0] [lindex $loads 0]]
        dict for {m d} $res {
            dict for {key v} $d {
                set vals {}
                foreach tab {cell_rise cell_fall rise_transition fall_transition} {
                    lappend vals [expr {[dict exists $v $tab] ? [format %.5f [dict get $v $tab]] : "-"}]
                }
                puts [format "%-8s %-36s %10s %10s %10s %10s" $m "$from->$to $key" {*}$vals]
            }
        }
    }
    return $res
}

# docap::bodybias --
#
#	Body-bias sweep of an arc: ngspice delay, device vth and Idsat, and
#	the idsat form's prediction at each bias (docap::bodybias::sweep).
#
# Arguments:
#	cell pin out -vnb {VNB-VGND ...} ?-vpb {VPB-VPWR ...}? ?-slew S?
#	?-load L? ?-vector k? ?-outside 0|1? ?-print 0|1?
#
# Results:
#	The sweep dict; printed as a table unless -print 0.

proc ::docap::bodybias {cell pin out args} {
    # -print is this command's; the rest go to the sweep, which parses them
    set print 1; set rest {}
    for {set i 0} {$i < [llength $args]} {incr i} {
        if {[lindex $args $i] eq "-print" && $i + 1 < [llength $args]} {
            set print [lindex $args [incr i]]
        } else {
            lappend rest [lindex $args $i]
        }
    }
    if {![string is boolean -strict $print]} {
        return -code error "docap::bodybias: -print must be 0 or 1, got \"$print\""
    }
    set k [kit::current]
    set r [bodybias::sweep $k [kit::fullname $k $cell] $pin $out {*}$rest]
    if {$print} {
        set ts [dict get $k time_scale]
        puts [format "%-7s %-7s %8s %8s %11s %9s %9s %9s %9s %7s %7s  %s" VNB VPB vthn dvthn Idsatn_A tr_spice tf_spice tr_form tf_form ratio r_form \
            "($pin->$out, delays in [dict get $k time_unit], slew [dict get $r slew], load [dict get $r load], n [format %.3f [dict get $r n]])"]
        foreach p [dict get $r points] {
            puts [format "%-7.3f %-7.3f %8.4f %+8.4f %11.4e %9.5f %9.5f %9.5f %9.5f %7.4f %7.4f  %s" \
                [dict get $p vnb] [expr {[dict get $k vdd] + [dict get $p vpb]}] [dict get $p vthn] [dict get $p dvthn] \
                [dict get $p idsat fall] {*}[lmap x [list [dict get $p delay rise] [dict get $p delay fall] \
                [dict get $p form rise] [dict get $p form fall]] {expr {$x / $ts}}] \
                [dict get $p ratio] [dict get $p ratio_form] \
                [expr {[dict get $p outside] ne "" ? "OUTSIDE: [dict get $p outside]" : ""}]]
        }
    }
    return $r
}
