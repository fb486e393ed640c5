# path_check.tcl --
#
#	The SDF round trip and the whole check of timed paths (namespace
#	docap::path, see path.tcl).

# docap::path::sdf --
#
#	Write OpenSTA's delays of the design as SDF (docap's writer, every
#	IOPATH with its input edge; and OpenSTA's write_sdf for comparison),
#	read each back into a fresh OpenSTA (no SPEF: every delay comes
#	from the SDF) and compare the annotated arrivals with the computed
#	ones.
#
# Arguments:
#	liberty	the Liberty file
#	d	design dict
#	dir	folder for the SDF files
#	args	options of docap::path::sta (-from -to -slew -load -spef)
#
# Results:
#	dict: sdf, sta_sdf (the files), computed, annotated, sta_annotated
#	(lists of arrivals in the order of docap::path::sta's paths),
#	worst (largest |annotated - computed|), sta_worst (the same for
#	OpenSTA's writer), tol (the rounding bound: half a unit of the last
#	SDF decimal per delay on the path, plus two for the reports),
#	cell_arcs and sta_cell_arcs ({annotated total} cell arcs after
#	reading each file).

proc ::docap::path::sdf {liberty d dir args} {
    variable digits
    set o [::docap::util::parseargs docap::path::sdf {from a to z slew 0.05 load 0.005 spef ""} $args]
    file mkdir $dir
    set sdf [file normalize [file join $dir [dict get $d top].sdf]]
    set ssdf [file normalize [file join $dir [dict get $d top]_opensta.sdf]]
    set w [::docap::deck::fill_file sta_sdf.tcl [dict create SDF $sdf STA_SDF $ssdf \
        DIGITS $digits TOP [dict get $d top]]]
    set opts {}
    dict for {k v} [dict remove $o spef] { lappend opts -$k $v }
    set base [sta $liberty $d {*}$opts -spef [dict get $o spef] -digits $digits -after $w]
    if {[string first DOCAP-SDF-WRITTEN [dict get $base report]] < 0} {
        return -code error "docap::path::sdf: OpenSTA did not write $sdf"
    }
    set ann [sta $liberty $d {*}$opts -digits $digits -sdf $sdf -after report_annotated_delay]
    set sann [sta $liberty $d {*}$opts -digits $digits -sdf $ssdf -after report_annotated_delay]
    # cell arcs: total and annotated, as report_annotated_delay counts them
    set counts {}
    foreach r [list $ann $sann] {
        if {![regexp -line {^\s*cell arcs\s+(\d+)\s+(\d+)} [dict get $r report] -> tot an]} {
            return -code error "docap::path::sdf: no cell arc count in OpenSTA's report_annotated_delay"
        }
        lappend counts [list $an $tot]
    }
    set comp [lmap p [dict get $base paths] {dict get $p arrival}]
    set a1 [lmap p [dict get $ann paths] {dict get $p arrival}]
    set a2 [lmap p [dict get $sann paths] {dict get $p arrival}]
    set w1 0.0; set w2 0.0; set tol 0.0
    foreach c $comp x $a1 y $a2 p [dict get $base paths] {
        set w1 [expr {max($w1, abs($x - $c))}]
        set w2 [expr {max($w2, abs($y - $c))}]
        # each node after the launch adds one annotated delay (a wire or
        # a cell arc), each rounded to half a unit of the last decimal
        set n [expr {[llength [dict get $p nodes]] - 1 + 2}]
        set tol [expr {max($tol, $n * 0.5 * 10.0 ** (-$digits))}]
    }
    return [dict create sdf $sdf sta_sdf $ssdf computed $comp annotated $a1 sta_annotated $a2 \
        worst $w1 sta_worst $w2 tol $tol digits $digits \
        cell_arcs [lindex $counts 0] sta_cell_arcs [lindex $counts 1]]
}

# docap::path::check --
#
#	Time a design's paths with OpenSTA under a Liberty and simulate the
#	same paths as one transistor-level netlist.
#
# Arguments:
#	-liberty FILE (written by docap for the current kit)
#	-verilog FILE -top NAME -from PORT -to PORT
#	-slew S -load C (Liberty units) -wirecap C (Liberty units, per net)
#	-out DIR (SPEF, SDF, deck copies)
#
# Results:
#	dict: paths (list of dicts: from, to, kind, sides, sta (arrival),
#	spice (delay, Liberty units), error ((sta - spice) / spice), edge_ok
#	(every node's SPICE edge is the reported one), nodes (per net: sta
#	and spice arrival and slew)), worst (largest |error|), spef, deck.

proc ::docap::path::check {args} {
    set o [::docap::util::parseargs docap::path::check [dict create liberty "" \
        verilog [file join $::docap::home tests cases path5s.v] top path5s from a to z \
        slew 0.05 load 0.005 wirecap 0 out [file join $::docap::home out path]] $args]
    dict with o {}
    if {![file readable $liberty]} {
        return -code error "docap::path::check: no Liberty file \"$liberty\""
    }
    foreach k {slew load wirecap} {
        if {![string is double -strict [set $k]] || [set $k] < 0} {
            return -code error "docap::path::check: -$k must be a number >= 0, got \"[set $k]\""
        }
    }
    set kit [::docap::kit::current]
    set d [design $verilog $top]
    lassign [LibUnits $liberty] ts cs
    set sp [spef $kit $d [expr {$wirecap * $cs}] [file join $out $top.spef]]
    set st [sta $liberty $d -from $from -to $to -slew $slew -load $load -spef $sp \
        -after report_parasitic_annotation]
    # every driver's net read in full from the SPEF
    foreach k {unannotated {partially unannotated}} {
        if {![regexp "Found (\\d+) $k drivers" [dict get $st report] -> nd] || $nd != 0} {
            return -code error "docap::path::check: OpenSTA did not annotate every net from $sp: [regexp -all -inline -line {^Found.*$} [dict get $st report]]"
        }
    }
    set paths {}
    foreach p [dict get $st paths] {
        dict set p sides [sides $kit $d $p]
        lappend paths $p
    }
    # the input slew in the kit's time units for the ramp
    set kslew [expr {$slew * $ts / [dict get $kit time_scale]}]
    lassign [chain $kit $d $paths [expr {$load * $cs}] [expr {$wirecap * $cs}] $kslew] sim deck
    set res {}
    set worst 0.0
    foreach p $paths s $sim {
        set nodes [dict create]
        set ok 1
        foreach nd [lrange [dict get $p nodes] 1 end] {
            set n [dict get $nd net]
            if {![dict exists $s $n] || [dict exists $nodes $n]} continue
            set m [dict get $s $n]
            set vdd [dict get $kit vdd]
            set e [expr {[dict get $m initial] < $vdd/2 && [dict get $m final] > $vdd/2 ? "rise" :
                ([dict get $m initial] > $vdd/2 && [dict get $m final] < $vdd/2 ? "fall" : "none")}]
            if {$e ne [dict get $nd edge]} { set ok 0 }
            dict set nodes $n [dict create edge [dict get $nd edge] spice_edge $e \
                sta [dict get $nd arrival] spice [expr {[dict get $m delay] / $ts}] \
                sta_slew [dict get $nd slew] spice_slew [expr {[dict get $m slew] / $ts}]]
        }
        set end [lindex [dict keys $nodes] end]
        set sv [dict get $nodes $end spice]
        set err [expr {([dict get $p arrival] - $sv) / $sv}]
        set worst [expr {max($worst, abs($err))}]
        lappend res [dict create from [dict get $p from] to [dict get $p to] kind [dict get $p kind] \
            sides [dict get $p sides] sta [dict get $p arrival] spice $sv error $err edge_ok $ok nodes $nodes]
    }
    return [dict create paths $res worst $worst spef $sp deck $deck report [dict get $st report]]
}
