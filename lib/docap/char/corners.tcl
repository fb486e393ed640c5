# corners.tcl --
#
#	Several PVT corners at once: every shipped corner of a library (and
#	corners without a shipped Liberty, such as tt at -40 C and 125 C)
#	characterised through one pool of ngspice processes, one Liberty per
#	corner, the derating of each corner against a reference corner, the
#	temperature dependence, and one OpenSTA run timing a path at every
#	corner (define_corners).
#
#	One pool: each corner's characterisation runs in a coroutine of its
#	own; each time one asks ngspice for decks it yields them, and the
#	decks of all corners waiting go to ngspice in a single call. Nothing
#	that depends on the corner is shared: each corner has its own kit
#	dict (section, temperature, supply, header, grids), its decks carry
#	them in their text (the cache key), and the ledger records which
#	cache folder's log each corner read, so a test can show that no
#	corner reads another's.

namespace eval ::docap::corners {
    namespace export resolve kits characterise write ledger failures derate tempdep sta
    # corners without a shipped Liberty that "all" adds (tt at 1.80 V)
    variable extra {tt_n40C_1v80 tt_125C_1v80}
    # corner -> list of {sha256-of-deck-text log-path} that corner read
    variable ledger [dict create]
    # corner -> error message of the corners the last run could not do
    variable failures [dict create]
    # corner -> dict cell -> error: the cells of a written corner whose
    # characterisation failed (left out of its file)
    variable cellfailures [dict create]
    variable serial 0
}

# docap::corners::resolve --
#
#	The corner names of a corner specification.
#
# Arguments:
#	kit	a kit dict (for the library's shipped corners)
#	spec	"all" (every shipped corner plus tt_n40C_1v80 and
#		tt_125C_1v80), "shipped", "extra", or a list of corner names
#		(shipped or not, docap::kit::open checks each)
#
# Results:
#	A list of distinct corner names, in the order given (all: shipped
#	ones sorted, then the extra ones).

proc ::docap::corners::resolve {kit spec} {
    variable extra
    set shipped [::docap::kit::shipped [dict get $kit libdir] [dict get $kit lib]]
    switch -- $spec {
        all { set names [concat $shipped $extra] }
        shipped { set names $shipped }
        extra { set names $extra }
        default { set names $spec }
    }
    if {![llength $names]} {
        return -code error "docap::corners: no corner in \"$spec\", must be all, shipped, extra or a list of corner names"
    }
    set out {}
    foreach n $names { if {$n ni $out} { lappend out $n } }
    # a full name's conditions take docap::kit's range checks, before any run
    foreach n $out { ::docap::kit::CheckCorner docap::corners $n }
    return $out
}

# docap::corners::kits --
#
#	One kit dict per corner, the other options as in a base kit.
#
# Arguments:
#	base	kit options (pdk lib netlist pdk_root models), as docap::kit::open
#	names	corner names
#
# Results:
#	dict corner -> kit dict. The current kit is left as it was; two
#	names of one corner (same section, temperature and supply) are an
#	error.

proc ::docap::corners::kits {base names} {
    set keep $::docap::kit::current
    set out [dict create]
    set seen [dict create]
    try {
        foreach n $names {
            set k [::docap::kit::open [dict merge $base [dict create corner $n temp "" vdd ""]]]
            set oc [dict get $k opcond]
            if {[dict exists $seen $oc]} {
                return -code error "docap::corners: \"$n\" and \"[dict get $seen $oc]\" are the same corner ($oc)"
            }
            dict set seen $oc $n
            dict set out $n $k
        }
    } finally {
        set ::docap::kit::current $keep
    }
    return $out
}

# docap::corners::write --
#
#	Characterise cells at several corners (one pool) and write one
#	Liberty per corner.
#
# Arguments:
#	base	kit options (pdk lib netlist pdk_root models)
#	names	corner names
#	cells	full cell names
#	out	folder
#	grid	kit, dense or sample
#	keepgoing	0: an error naming every corner that failed (after
#		the others are written); 1: those corners are left out of
#		the result (docap::corners::failures says why)
#
# Results:
#	dict corner -> path written. Each corner's result is also kept
#	where docap::characterise keeps it (docap::results).

proc ::docap::corners::write {base names cells out {grid kit} {keepgoing 0}} {
    set kits [kits $base $names]
    set todo [dict create]
    dict for {c k} $kits {
        # each corner's file must take its place before any run
        ::docap::CheckTarget docap::write_liberty [file join $out [::docap::liberty::libname $k spice].lib]
        set key [::docap::ResultKey $k $cells $grid]
        if {![dict exists $::docap::results $key]} { dict set todo $c $k }
    }
    variable cellfailures
    set partial [dict create]
    dict for {c data} [characterise $todo $cells $grid] {
        set k [dict get $kits $c]
        # a corner some of whose cells failed is written without them,
        # and not stored: a later call runs the failed cells again
        if {[dict size [dict get $cellfailures $c]]} {
            dict set partial $c [list $data [dict get $cellfailures $c]]
            continue
        }
        dict set ::docap::results [::docap::ResultKey $k $cells $grid] $data
    }
    set paths [dict create]
    set msg {}
    dict for {c k} $kits {
        if {[dict exists [failures] $c]} continue
        set failed {}
        if {[dict exists $partial $c]} {
            lassign [dict get $partial $c] data failed
        } else {
            set data [dict get $::docap::results [::docap::ResultKey $k $cells $grid]]
        }
        set path [file join $out [::docap::liberty::libname $k spice].lib]
        # a corner none of whose cells meets the accuracy gate is not
        # written: it fails as a corner does
        if {[catch {::docap::qualify::write $k spice $data $path $failed} e]} {
            # failures (corners_pool.tcl) names it with the others
            variable failures
            dict set failures $c $e
            continue
        }
        ::docap::util::progress "wrote $path"
        dict set paths $c $path
        dict for {cell e} $failed { lappend msg "$c: $cell: [regsub {^docap: } $e {}]" }
    }
    dict for {c e} [failures] { lappend msg "$c: $e" }
    if {!$keepgoing && [llength $msg]} {
        return -code error "docap: [dict size [failures]] of [llength $names] corners failed, and [expr {[llength $msg] - [dict size [failures]]}] cell(s) of the written corners (the others are written to $out):\n[join $msg \n]"
    }
    return $paths
}

# docap::corners::Tables --
#
#	The tables and pin capacitances of a written Liberty, by key.
#
# Arguments:
#	path	a Liberty file docap wrote
#
# Results:
#	dict: caps (cell/pin -> capacitance), tables (list of {kind cell
#	key table index_1 index_2 rows}), kind being timing_type (plus
#	timing_sense) of the plain (unconditional) groups, and conditions
#	{process temperature voltage} of its operating_conditions.

proc ::docap::corners::Tables {path} {
    # read afresh (not liberty::readtext's copy): a corner's file may
    # have been rewritten in this process
    if {![file readable $path]} { return -code error "docap::corners: cannot read \"$path\"" }
    set f [open $path]; set text [read $f]; close $f
    set lib [lindex [::docap::liberty::parse $text] 0]
    set caps [dict create]; set tabs {}
    foreach cell [::docap::liberty::groups $lib cell] {
        set cn [lindex [dict get $cell name] 0]
        foreach p [::docap::liberty::groups $cell pin] {
            set pn [lindex [dict get $p name] 0]
            set c [::docap::liberty::attr $p capacitance ""]
            if {$c ne ""} { dict set caps $cn/$pn $c }
            foreach t [::docap::liberty::groups $p timing] {
                if {[::docap::liberty::attr $t when ""] ne ""} continue
                set rel [::docap::liberty::attr $t related_pin]
                set kind [::docap::liberty::attr $t timing_type combinational]
                foreach tab {cell_rise cell_fall rise_transition fall_transition} {
                    foreach g [::docap::liberty::groups $t $tab] {
                        set i1 [::docap::liberty::attr $g index_1 ""]
                        if {$i1 eq ""} continue
                        set i1 [::docap::liberty::numbers $i1]
                        set rows [::docap::liberty::numbers [::docap::liberty::attr $g values]]
                        if {[llength $i1] == 1} { set rows [list $rows] }
                        lappend tabs [list $kind $cn "$rel->$pn [::docap::liberty::attr $t timing_sense {}]" $tab \
                            $i1 [::docap::liberty::numbers [::docap::liberty::attr $g index_2]] $rows]
                    }
                }
            }
        }
    }
    set oc [lindex [::docap::liberty::groups $lib operating_conditions] 0]
    return [dict create caps $caps tables $tabs conditions [list \
        [::docap::liberty::attr $oc process] [::docap::liberty::attr $oc temperature] [::docap::liberty::attr $oc voltage]]]
}

# docap::corners::Interp --
#
#	Bilinear interpolation of a table at (x, y); "" outside its grid.

proc ::docap::corners::Interp {i1 i2 rows x y} {
    set ix [Bracket $i1 $x]; set iy [Bracket $i2 $y]
    if {$ix eq "" || $iy eq ""} { return "" }
    lassign $ix a fx; lassign $iy b fy
    set v00 [lindex $rows $a $b]; set v01 [lindex $rows $a [expr {$b+1}]]
    set v10 [lindex $rows [expr {$a+1}] $b]; set v11 [lindex $rows [expr {$a+1}] [expr {$b+1}]]
    return [expr {(1-$fx)*(1-$fy)*$v00 + (1-$fx)*$fy*$v01 + $fx*(1-$fy)*$v10 + $fx*$fy*$v11}]
}

proc ::docap::corners::Bracket {axis v} {
    set n [llength $axis]
    if {$n < 2} { return "" }
    set tol [expr {1e-9 * max(abs($v), 1e-12)}]
    if {$v < [lindex $axis 0] - $tol || $v > [lindex $axis end] + $tol} { return "" }
    for {set i 0} {$i < $n - 2 && $v > [lindex $axis [expr {$i+1}]]} {incr i} {}
    set lo [lindex $axis $i]; set hi [lindex $axis [expr {$i+1}]]
    return [list $i [expr {min(1.0, max(0.0, ($v - $lo) / ($hi - $lo)))}]]
}

# docap::corners::derate --
#
#	Derating of a corner against a reference corner, both written by
#	docap: per arc kind and table class the median ratio corner /
#	reference over every entry of the corner's grid that lies inside
#	the reference's grid (the reference interpolated bilinearly there),
#	and for pin capacitances.
#
# Arguments:
#	path	the corner's Liberty
#	ref	the reference corner's Liberty
#
# Results:
#	dict "kind class" -> {median min max count}, where kind is the
#	timing_type (combinational, three_state_enable, ...) or "pin" and
#	class delay, slew or cap.

proc ::docap::corners::derate {path ref} {
    set a [Tables $path]; set b [Tables $ref]
    set rtab [dict create]
    foreach t [dict get $b tables] { dict set rtab [lrange $t 1 3] $t }
    set ratios [dict create]
    foreach t [dict get $a tables] {
        lassign $t kind cell key tab i1 i2 rows
        if {![dict exists $rtab [list $cell $key $tab]]} continue
        lassign [dict get $rtab [list $cell $key $tab]] - - - - j1 j2 rrows
        set cl [expr {[string match *transition $tab] ? "slew" : "delay"}]
        foreach x $i1 row $rows {
            foreach y $i2 v $row {
                set r [Interp $j1 $j2 $rrows $x $y]
                if {$r eq "" || $r <= 0 || $v <= 0} continue
                dict lappend ratios "$kind $cl" [expr {$v / $r}]
            }
        }
    }
    dict for {pin c} [dict get $a caps] {
        if {[dict exists $b caps $pin] && [dict get $b caps $pin] > 0} {
            dict lappend ratios "pin cap" [expr {$c / [dict get $b caps $pin]}]
        }
    }
    set out [dict create]
    foreach k [lsort [dict keys $ratios]] {
        set l [lsort -real [dict get $ratios $k]]
        set n [llength $l]
        set med [expr {$n % 2 ? [lindex $l [expr {$n/2}]] : ([lindex $l [expr {$n/2-1}]] + [lindex $l [expr {$n/2}]]) / 2.0}]
        dict set out $k [dict create median $med min [lindex $l 0] max [lindex $l end] count $n]
    }
    return $out
}

# docap::corners::tempdep --
#
#	The temperature dependence of a series of corners at one process
#	section and supply: the median delay ratio of each against the
#	coldest, and whether delays rise with temperature (normal), fall
#	(temperature inversion) or neither (not monotonic).
#
# Arguments:
#	libs	dict corner -> Liberty path, all of one section and supply
#
# Results:
#	dict: temps (sorted), ratios ("kind class" -> list of median ratios
#	against the coldest, one per temperature), trend ("kind class" ->
#	rising, falling (inversion) or mixed).

proc ::docap::corners::tempdep {libs} {
    set byt {}
    dict for {c p} $libs {
        lassign [::docap::kit::CornerConditions $c] t v
        if {$t eq ""} { return -code error "docap::corners::tempdep: \"$c\" is not a full corner name" }
        lappend byt [list $t $p]
    }
    set byt [lsort -real -index 0 $byt]
    set cold [lindex $byt 0 1]
    set ratios [dict create]
    foreach e $byt {
        set d [expr {[lindex $e 1] eq $cold ? "" : [derate [lindex $e 1] $cold]}]
        foreach k [dict keys [derate $cold $cold]] {
            dict lappend ratios $k [expr {$d eq "" ? 1.0 : ([dict exists $d $k] ? [dict get $d $k median] : "")}]
        }
    }
    set trend [dict create]
    dict for {k rs} $ratios {
        set up 1; set down 1
        foreach a [lrange $rs 0 end-1] b [lrange $rs 1 end] {
            if {$a eq "" || $b eq ""} { set up 0; set down 0; break }
            if {!($b > $a)} { set up 0 }
            if {!($b < $a)} { set down 0 }
        }
        dict set trend $k [expr {$up ? "rising" : ($down ? "falling (inversion)" : "mixed")}]
    }
    return [dict create temps [lmap e $byt {lindex $e 0}] ratios $ratios trend $trend]
}

# docap::corners::sta --
#
#	One OpenSTA run timing a path at every corner: define_corners, one
#	Liberty read per corner (templates/sta_corners.tcl).
#
# Arguments:
#	libs	dict corner -> Liberty path
#	args	-verilog FILE -top NAME -from PORT -to PORT -slew S -load C
#
# Results:
#	dict corner -> {max arrival min arrival}, plus report (sta's text)
#	under the key "" .

proc ::docap::corners::sta {libs args} {
    set o [::docap::util::parseargs docap::corners::sta [dict create \
        verilog [file join $::docap::home tests cases path5s.v] top path5s from a to z \
        slew 0.05 load 0.005] $args]
    set reads {}; set reps {}
    dict for {c p} $libs {
        if {![regexp {^[A-Za-z0-9_]+$} $c]} {
            return -code error "docap::corners::sta: bad corner name \"$c\""
        }
        lappend reads "read_liberty -corner $c [file normalize $p]"
        foreach k {max min} {
            lappend reps "puts \"DOCAP-CORNER $c $k\"" \
                "report_checks -from \[get_ports [dict get $o from]\] -to \[get_ports [dict get $o to]\] -path_delay $k -scenes $c -digits 4"
        }
    }
    set s [::docap::deck::fill_file sta_corners.tcl [dict create CORNERS [dict keys $libs] \
        READS [join $reads \n] VERILOG [file normalize [dict get $o verilog]] TOP [dict get $o top] \
        SLEW [dict get $o slew] LOAD [dict get $o load] REPORTS [join $reps \n]]]
    set out [::docap::sta::run_sta $s "[dict size $libs] corners (path [dict get $o top])"]
    set res [dict create "" $out]
    foreach part [lrange [split [string map {DOCAP-CORNER \x01} $out] \x01] 1 end] {
        lassign [lindex [split $part \n] 0] c k
        if {![regexp -line {^\s*([-0-9.]+)\s+data arrival time} $part -> v]} {
            return -code error "docap::corners::sta: no $k arrival for corner $c in OpenSTA's report: [string range $part 0 300]"
        }
        if {![regexp -line "^Corner: $c\$" $part]} {
            return -code error "docap::corners::sta: the $k report for $c is not of corner $c: [string range $part 0 300]"
        }
        dict set res $c $k $v
    }
    dict for {c p} $libs {
        if {![dict exists $res $c max] || ![dict exists $res $c min]} {
            return -code error "docap::corners::sta: OpenSTA reported no path at corner $c"
        }
    }
    return $res
}
