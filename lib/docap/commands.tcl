# commands.tcl --
#
#	The user commands of docap, in OpenSTA's manner: keyed arguments are
#	parsed once, then a thin call goes into the work.

namespace eval ::docap {
    namespace export kit cells pincap delay write_liberty compare arcs function characterise bodybias
    variable selected {}
    variable results [dict create]
}

# docap::kit --
#
#	Open a kit and make it the current one.
#
# Arguments:
#	-pdk sky130A -lib sky130_fd_sc_hd -corner tt -netlist spice|magic
#	-temp T -vdd V -pdk_root DIR -jobs N
#
# Results:
#	The kit dict.

proc ::docap::kit {args} {
    set o [util::parseargs docap::kit {pdk sky130A lib sky130_fd_sc_hd corner tt
        netlist spice temp "" vdd "" pdk_root "" jobs 0} $args]
    if {![string is integer -strict [dict get $o jobs]] || [dict get $o jobs] < 0} {
        return -code error "docap::kit: -jobs must be a whole number, got \"[dict get $o jobs]\""
    }
    # a finite number in range (NaN and Inf are refused); a corner name's
    # own conditions take the same check (docap::kit::open)
    foreach key {temp vdd} { kit::CheckCondition docap::kit $key [dict get $o $key] }
    set ngspice::jobs [dict get $o jobs]
    return [kit::open $o]
}

# docap::cells --
#
#	Select cells by short or full name.
#
# Arguments:
#	names	list of names (fa_1 or sky130_fd_sc_hd__fa_1; a cell named
#		twice is selected once, in first-seen order), or "all":
#		every cell of the library classified and characterised in
#		one pooled run (docap::library::cells; args -only
#		classify|all, -save DIR)
#
# Results:
#	The full names; an error listing near names for an unknown one, and
#	an error for a cell docap cannot characterise (physical-only or
#	sequential, docap::topology::check). With "all": dict cell -> class,
#	reason and data (docap::library::run); the characterised cells are
#	selected.

proc ::docap::cells {names args} {
    variable selected
    if {$names eq "all"} { return [library::cells {*}$args] }
    if {[llength $args]} { return -code error "docap::cells: options are for \"all\" only, got \"$args\"" }
    set k [kit::current]
    # a cell named twice (short and full name too) is selected once
    set full [util::unique [lmap n $names {kit::fullname $k $n}]]
    # a sequential cell goes to docap::seq (seq_run.tcl), a constant
    # cell to its DC run (docap::library::constcell), not refused
    foreach c $full { Check $k $c }
    set selected $full
    return $selected
}

# docap::arcs --
#
#	Timing arcs of a cell derived from its netlist (none for a tie
#	cell).

proc ::docap::arcs {cell} {
    set k [kit::current]
    set out {}
    # a constant (tie) cell has no arc
    if {[library::isconstant $k [kit::fullname $k $cell]]} { return {} }
    foreach a [arcs::arcs $k [kit::fullname $k $cell]] {
        lappend out [dict create related_pin [dict get $a related_pin] pin [dict get $a pin] \
            timing_type [dict get $a timing_type] timing_sense [dict get $a timing_sense] \
            vectors [dict get $a vectors]]
    }
    return $out
}

# docap::function --
#
#	Liberty function (and three_state) of an output pin (a tie cell's:
#	"1" or "0").

proc ::docap::function {cell pin} {
    set k [kit::current]
    set full [kit::fullname $k $cell]
    # a constant (tie) cell: its level from a DC run
    if {[library::isconstant $k $full]} { return [library::constfunction $k $full $pin] }
    return [arcs::function $k $full $pin]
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

# docap::characterise --
#
#	Characterise the selected cells (or those given) for the spice view;
#	results are kept for write_liberty.
#
# Arguments:
#	?-cells {...}? ?-grid kit|dense|auto? (dense: docap::kit::dense, the
#	geometric midpoint of every interval of the kit's grid added; auto:
#	docap::grid::auto, the kit's grid refined where fresh runs at a
#	cell's centre miss its lookup by more than 5 %)

proc ::docap::characterise {args} {
    variable selected
    variable results
    set o [util::parseargs docap::characterise [dict create cells $selected grid kit] $args]
    set grid [dict get $o grid]
    if {$grid ni {kit dense auto}} {
        return -code error "docap::characterise: unknown grid \"$grid\", must be kit, dense or auto"
    }
    set k [kit::current]
    set cells [Selection docap::characterise $k [dict get $o cells]]
    lassign [Characterised $k $cells $grid] data failed
    if {[dict size $failed]} {
        return -code error [FailedCells docap::characterise $failed [llength $cells] ""]
    }
    return $data
}

# docap::Characterised --
#
#	The characterisation of cells, taken from this process's stored
#	results or made (docap::characterise::each: a cell that fails fails
#	alone). Only a whole success is stored.
#
# Results:
#	{data failed}: dict cell -> characterisation of the cells that
#	succeeded, dict cell -> error of those that failed.

proc ::docap::Characterised {k cells grid} {
    variable results
    set key [ResultKey $k $cells $grid]
    if {[dict exists $results $key]} { return [list [dict get $results $key] {}] }
    set r [characterise::each $k $cells $grid]
    if {![dict size [dict get $r failed]]} { dict set results $key [dict get $r data] }
    return [list [dict get $r data] [dict get $r failed]]
}

# docap::FailedCells --
#
#	The error of a call some of whose cells failed: each failed cell
#	with its error (which names the pin, edge, slew, load and cause).

proc ::docap::FailedCells {cmd failed total where} {
    set msg "$cmd: [dict size $failed] of $total cell(s) failed[expr {$where ne "" ? " (the others are written to $where)" : ""}]:"
    dict for {c e} $failed {
        append msg "\n$c: [regsub {^docap: } $e {}]"
    }
    return $msg
}

# docap::write_liberty --
#
#	Write one view of the selected cells as a Liberty library.
#
# Arguments:
#	-view spice|overlap|junction|sqlaw|idsat -out DIR ?-cells {...}?
#	?-grid kit|dense? (the grid of the characterisation, see
#	docap::characterise)
#	?-corners {...}? several corners at once (all, shipped, extra or a
#	list of names, see docap::corners::resolve), the current kit's pdk,
#	lib and netlist, one pool for all; spice view only
#
# Results:
#	The path written; with -corners a dict corner -> path.

proc ::docap::write_liberty {args} {
    variable selected
    set o [util::parseargs docap::write_liberty [dict create view spice out out/lib cells $selected grid kit corners ""] $args]
    set view [dict get $o view]
    set views {spice overlap junction sqlaw idsat}
    if {[llength $view] != 1 || $view ni $views} {
        return -code error "docap::write_liberty: unknown view \"$view\", must be one of [join $views {, }]"
    }
    set k [kit::current]
    # the output folder must take a file before any simulation starts
    CheckWritable docap::write_liberty [dict get $o out]
    if {[dict get $o corners] ne ""} {
        if {$view ne "spice"} {
            return -code error "docap::write_liberty: -corners writes the spice view only, got -view $view"
        }
        if {[dict get $o grid] ni {kit dense}} {
            return -code error "docap::write_liberty: unknown grid \"[dict get $o grid]\", must be kit or dense"
        }
        set cells [Selection docap::write_liberty $k [dict get $o cells] 0]
        set base [dict filter $k key pdk lib netlist pdk_root]
        return [corners::write $base [corners::resolve $k [dict get $o corners]] $cells [dict get $o out] [dict get $o grid]]
    }
    set path [file join [dict get $o out] [liberty::libname $k $view].lib]
    CheckTarget docap::write_liberty $path
    if {[dict get $o grid] ni {kit dense auto}} {
        return -code error "docap::write_liberty: unknown grid \"[dict get $o grid]\", must be kit, dense or auto"
    }
    set cells [Selection docap::write_liberty $k [dict get $o cells]]
    # a cell that fails fails alone: the others are written, the file's
    # header lists it, and the call ends in an error naming it
    lassign [Characterised $k $cells [dict get $o grid]] data failed
    if {![dict size $data]} {
        return -code error [FailedCells docap::write_liberty $failed [llength $cells] ""]
    }
    if {$view ne "spice"} {
        set data [analytic::view $k $view $data]
    }
    liberty::write $k $view $data $path $failed
    util::progress "wrote $path"
    if {[dict size $failed]} {
        return -code error [FailedCells docap::write_liberty $failed [llength $cells] $path]
    }
    return $path
}

# docap::CheckWritable --
#
#	An error naming the folder when a file cannot be written there.

proc ::docap::CheckWritable {cmd dir} {
    if {[catch {file mkdir $dir} err]} {
        return -code error "$cmd: cannot create the output folder \"$dir\": $err"
    }
    set probe [file join $dir .docap-probe[pid]]
    if {[catch {close [open $probe w]} err]} {
        return -code error "$cmd: cannot write into the output folder \"$dir\": $err"
    }
    file delete -force $probe
}

# docap::compare --
#
#	Compare written libraries against the kit's shipped tables.
#
# Arguments:
#	-ref shipped -libs {paths} -hist DIR -report FILE
#	-gate {cap 0.25 delay 0.25 slew 0.25} (the default) or none (report only)
#	-gaps ID (each gated class tied to GAPS.md, see docap::compare::run)
#
# Results:
#	The comparison dict; an error naming the worst arcs when a gate fails.

proc ::docap::compare {args} {
    set o [util::parseargs docap::compare {ref shipped libs "" hist out/hist report "" gate default gaps ""} $args]
    if {[dict get $o ref] ne "shipped"} {
        return -code error "docap::compare: unknown reference \"[dict get $o ref]\", must be shipped"
    }
    set k [kit::current]
    if {[dict get $k liberty_corner] eq ""} {
        return -code error "docap::compare: corner [dict get $k opcond] has no shipped Liberty, so no tables to compare with (its header is [dict get $k header_corner]'s)"
    }
    set libs [dict get $o libs]
    if {![llength $libs]} { return -code error "docap::compare: no library given (-libs)" }
    set extra {}
    if {[dict get $o report] ne ""} { lappend extra -report [dict get $o report] }
    if {[dict get $o gaps] ne ""} { lappend extra -gaps [dict get $o gaps] }
    # -gate default: median cap, delay and slew within 25 %; -gate none: report only
    switch -- [dict get $o gate] {
        none { lappend extra -gate {} }
    }
    if {[dict get $o gate] ni {default none}} { lappend extra -gate [dict get $o gate] }
    return [compare::check [dict get $k liberty] $libs [dict get $o hist] {*}$extra]
}
