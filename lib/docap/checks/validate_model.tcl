# validate_model.tcl --
#
#	Planted netlist and model faults: one transistor length doubled in a
#	copy of the netlist, the Miller doubling dropped from the overlap model.

# docap::validate::LengthFault --
#
#	Planted netlist fault: the drawn length of one transistor doubled in
#	a copy of the kit's cell netlist, the arc re-characterised at three
#	grid points (smallest slew and largest load, the middle, largest
#	slew and load) and compared with the written tables. The device is
#	the one, among those gated by an arc's related pin with a diffusion
#	on its output, that carries the largest share of the width of its
#	kind there (a lone series device rather than one finger of eight).
#
# Arguments:
#	kit	kit dict (plain netlist)
#	lib	Library of the written file
#	combo	the combinational Timings entries with cell_rise and cell_fall
#	kts	library time unit / kit time unit
#	dir base	where the faulty netlist goes, and its name's stem
#
# Results:
#	A fault row (see faults).

proc ::docap::validate::LengthFault {kit lib combo kts dir base} {
    variable tol
    variable delaytabs
    if {[dict get $kit netlist] ne "spice"} {
        return -code error "docap::validate::faults: the length fault edits the kit's SPICE netlist: use a kit with -netlist spice, not \"[dict get $kit netlist]\""
    }
    set best ""
    foreach t $combo {
        set nl [::docap::netlist::get $kit [dict get $t cell]]
        set rp [dict get $t related_pin]; set op [dict get $t pin]
        set on [lmap d [dict get $nl devices] {
            if {[dict get $d g] ne $rp || ([dict get $d d] ne $op && [dict get $d s] ne $op)} continue
            set d
        }]
        foreach d $on {
            set wsum 0.0
            foreach e $on { if {[dict get $e model] eq [dict get $d model]} { set wsum [expr {$wsum + [dict get $e w]}] } }
            set share [expr {[dict get $d w] / $wsum}]
            if {$best eq "" || $share > [lindex $best 2] + 1e-9} { set best [list $t $d $share] }
        }
    }
    if {$best eq ""} {
        return -code error "docap::validate::faults: no arc whose related pin gates a transistor on its output"
    }
    lassign $best t dev share
    set cell [dict get $t cell]
    set nl [::docap::netlist::get $kit $cell]
    # the subcircuit's text with the one device line edited
    set lines {}; set done 0
    foreach l [split [dict get $nl text] \n] {
        set w [regexp -all -inline {\S+} $l]
        if {[lindex $w 0] eq [dict get $dev name]} {
            if {![regexp -nocase -indices {\ml=([-+0-9.eE]+)} $l -> ni]} {
                return -code error "docap::validate::faults: no l= on device [dict get $dev name] of $cell"
            }
            set l [string replace $l {*}$ni [expr {2.0 * [string range $l {*}$ni]}]]
            set done 1
        }
        lappend lines $l
    }
    if {!$done} { return -code error "docap::validate::faults: device [dict get $dev name] not found in $cell" }
    set short [dict get $t short]
    set copy [file normalize [file join $dir ${base}_length_$short.spice]]
    ::docap::util::write_atomic $copy "* docap planted fault: L of [dict get $dev name] doubled\n.subckt $cell [join [dict get $nl ports]]\n[join $lines \n]\n.ends\n"
    set fk $kit
    dict set fk cell_spice $copy
    set fnl [::docap::netlist::get $fk $cell]
    set fdev [lsearch -inline -index 1 [lmap d [dict get $fnl devices] {list $d [dict get $d name]}] [dict get $dev name]]
    if {abs([dict get [lindex $fdev 0] l] - 2.0*[dict get $dev l]) > 1e-12} {
        return -code error "docap::validate::faults: the faulty netlist $copy does not double L of [dict get $dev name]"
    }
    lassign [dict get $t tables cell_rise] i1 i2
    set a [expr {[llength $i1]-1}]; set b [expr {[llength $i2]-1}]
    set pts [lsort -unique [list [list 0 $b] [list [expr {$a/2}] [expr {$b/2}]] [list $a $b]]]
    set kcs [expr {[dict get $lib cs] / [dict get $kit cap_scale]}]
    set reqs [lmap ij $pts {
        lassign $ij i j
        dict create t $t slews [list [expr {[lindex $i1 $i]*$kts}]] loads [list [expr {[lindex $i2 $j]*$kcs}]]
    }]
    set n [llength $pts]
    set clean [TableCheck $t $pts [Simulate $kit $reqs] $kts $delaytabs]
    set w [TableCheck $t $pts [Simulate $fk $reqs] $kts $delaytabs]
    set where [format "%s %s at slew %s load %s (L of %s, %s, doubled to %s um in %s)" [dict get $t name] \
        [dict get $w table] [::docap::util::fmt [dict get $w slew] 4] [::docap::util::fmt [dict get $w load] 4] \
        [dict get $dev name] [dict get $dev model] [::docap::util::fmt [expr {2e6*[dict get $dev l]}] 4] [file tail $copy]]
    return [dict create fault length arc $where value [dict get $w lib] ref [dict get $w sim] \
        error [dict get $w error] tolerance $tol \
        caught [expr {[dict get $w error] > $tol && [dict get $clean error] <= $tol}] \
        clean [dict get $clean error] copy $copy]
}

# docap::validate::MillerFault --
#
#	Planted model fault: the Miller factors dropped (every overlap
#	counted once) in the overlap method, on the input pin of the cells
#	where overlap is the largest share of the overlap method's
#	capacitance. Judged against SPICE, not against the model itself:
#	the value is the faulty capacitance as the overlap view writes it
#	(mean of rise and fall switching), the reference the fresh SPICE
#	switching capacitance of the pin as the spice view writes it. It is
#	caught when its |error| against SPICE is beyond millertol (the
#	capacitance gate of the spice comparison on the Magic netlist; the
#	plain netlist's 25 % gate covers the wiring capacitance that netlist
#	lacks, which the overlap model lacks as well) and beyond the view's
#	own error spread (the largest |error| of the unfaulted overlap view
#	against SPICE over every input pin of the cells): a fault no larger
#	than the view's usual error is not caught.
#
# Arguments:
#	kit	kit dict
#	cells	full cell names
#
# Results:
#	A fault row (see faults) with clean (the unfaulted overlap value's
#	|error| against SPICE on the same pin), spread (the unfaulted
#	view's largest |error| over the pins, and where), move (faulty -
#	unfaulted, F) and spice (the SPICE value, F).

proc ::docap::validate::MillerFault {kit cells} {
    variable millertol
    set best ""
    set pins {}; set views [dict create]
    foreach c $cells {
        foreach p [dict get [::docap::netlist::get $kit $c] inputs] {
            set r [::docap::analytic::pincap $kit $c $p overlap]
            set ov 0.0; set tot 0.0
            dict for {n d} [dict get $r devices] {
                set ov [expr {$ov + [dict get $d ov_s] + [dict get $d ov_d]}]
                set tot [expr {$tot + [dict get $d total]}]
            }
            set share [expr {$tot > 0 ? $ov / $tot : 0.0}]
            if {$best eq "" || $share > [lindex $best 2]} { set best [list $c $p $share] }
            lappend pins [list $c $p]
            dict set views [list $c $p] [ViewCap $r]
        }
    }
    lassign $best c p share
    set good [dict get $views [list $c $p]]
    set bad [ViewCap [::docap::analytic::pincap $kit $c $p overlap -miller 0]]
    set sims [PinCaps $kit $pins]
    set sim [dict get $sims [list $c $p]]
    # the unfaulted view's spread against SPICE
    set spread -1; set at ""
    foreach cp $pins {
        set e [Err [dict get $views $cp] [dict get $sims $cp]]
        if {$e > $spread} { set spread $e; set at [join [list [regsub "^[dict get $kit lib]__" [lindex $cp 0] ""] [lindex $cp 1]] /] }
    }
    set e [Err $bad $sim]
    set e0 [Err $good $sim]
    set short [regsub "^[dict get $kit lib]__" $c ""]
    set move [expr {$bad - $good}]
    set where [format "%s/%s capacitance, overlap view (overlap %.1f %% of it), farads, against fresh SPICE switching %s fF: unfaulted %s fF (%+.2f %%), Miller dropped %s fF (%+.2f %%), a move of %+.3f fF (%+.2f %% of SPICE); the view's own spread over %d pins: %s (%s)" \
        $short $p [expr {100*$share}] [::docap::util::fmt [expr {$sim*1e15}] 4] \
        [::docap::util::fmt [expr {$good*1e15}] 4] [expr {100*($good-$sim)/$sim}] \
        [::docap::util::fmt [expr {$bad*1e15}] 4] [expr {100*($bad-$sim)/$sim}] \
        [expr {$move*1e15}] [expr {100*$move/$sim}] [llength $pins] [Pct $spread] $at]
    return [dict create fault miller arc $where value $bad ref $sim error $e tolerance $millertol \
        caught [expr {$e > $millertol && $e > $spread && $e0 <= $millertol}] clean $e0 copy "" \
        spice $sim spread $spread move $move pin $short/$p]
}

# docap::validate::ViewCap --
#
#	The capacitance an analytic view writes for a pin: the mean of its
#	rise and fall switching values (F).

proc ::docap::validate::ViewCap {r} {
    return [expr {([dict get $r rise switching] + [dict get $r fall switching]) / 2.0}]
}
