# compare_power.tcl --
#
#	The power view of a written Liberty against the kit's shipped one:
#	internal_power tables of outputs (per related pin; a group under
#	`when` against the kit's group with the same condition, a plain one
#	against the kit's plain group) and of inputs (each of our groups
#	against the kit's group with its condition, else the kit's plain
#	one), entry by entry at equal index values; leakage per state and
#	cell_leakage_power as ratios ours/kit. The kit's values enter only
#	these statistics. Reuses docap::compare's statistics, grid matching
#	and histograms.

namespace eval ::docap::compare::power {
    namespace export collect run
}

# docap::compare::power::collect --
#
#	Entries of one written library against the kit.
#
# Arguments:
#	refpath	the kit's Liberty
#	path	our Liberty
#
# Results:
#	dict: library, out (list of {cell where err ours kit}), in (the
#	same for input pins), leak (list of {cell when ours kit}), cell_leak
#	(list of {cell ours kit}), skips (count of groups with no kit
#	counterpart or no common grid).

proc ::docap::compare::power::collect {refpath path} {
    set A ::docap::liberty::attr
    set lib [lindex [::docap::liberty::parse [::docap::liberty::readtext $path]] 0]
    set out {}; set in {}; set leak {}; set cleak {}; set skips 0; set moved {}
    foreach c [::docap::liberty::groups $lib cell] {
        set cell [lindex [dict get $c name] 0]
        set k [::docap::compare::RefCell $refpath $cell]
        if {$k eq ""} { incr skips; continue }
        # leakage per state
        set kl [dict create]
        foreach g [::docap::liberty::groups $k leakage_power] { dict set kl [Cond [$A $g when ""]] [$A $g value] }
        foreach g [::docap::liberty::groups $c leakage_power] {
            set w [Cond [$A $g when ""]]
            if {[dict exists $kl $w]} { lappend leak [list $cell $w [$A $g value] [dict get $kl $w]] } else { incr skips }
        }
        set ours [$A $c cell_leakage_power ""]
        set kits [$A $k cell_leakage_power ""]
        if {$ours ne "" && $kits ne ""} { lappend cleak [list $cell $ours $kits] }
        foreach p [::docap::liberty::groups $c pin] {
            set pn [lindex [dict get $p name] 0]
            set kp ""
            foreach q [::docap::liberty::groups $k pin] { if {[lindex [dict get $q name] 0] eq $pn} { set kp $q } }
            if {$kp eq ""} { incr skips; continue }
            set dir [$A $p direction]
            set kg [dict create]
            foreach g [::docap::liberty::groups $kp internal_power] {
                dict set kg [list [$A $g related_pin ""] [Cond [$A $g when ""]]] $g
            }
            foreach g [::docap::liberty::groups $p internal_power] {
                set key [list [$A $g related_pin ""] [Cond [$A $g when ""]]]
                if {![dict exists $kg $key]} {
                    # an input's conditional group against the kit's plain one
                    set key [list [lindex $key 0] ""]
                }
                if {![dict exists $kg $key]} { incr skips; continue }
                set where "$cell/$pn[expr {[lindex $key 0] ne "" ? "/[lindex $key 0]" : ""}][expr {[$A $g when ""] ne "" ? " when [$A $g when]" : ""}]"
                foreach tab {rise_power fall_power} {
                    set a [lindex [::docap::liberty::groups $g $tab] 0]
                    set b [lindex [::docap::liberty::groups [dict get $kg $key] $tab] 0]
                    if {$a eq "" || $b eq ""} { incr skips; continue }
                    if {$dir eq "output"} { set a [External $a $p $b] }
                    set es [Entries $a $b "$where $tab"]
                    if {$es eq ""} { incr skips; continue }
                    if {$dir eq "output"} { lappend out {*}$es } else { lappend in {*}$es }
                    # the kit's convention, for the report: the related
                    # input's held energy (its groups' mean) moved out of
                    # the output's table
                    if {$dir eq "output"} {
                        set m [Moved $c $p [lindex $key 0] $tab $a]
                        if {$m ne ""} {
                            set es [Entries $m $b "$where $tab"]
                            if {$es ne ""} { lappend moved {*}$es }
                        }
                    }
                }
            }
        }
    }
    return [dict create library [lindex [dict get $lib name] 0] out $out in $in leak $leak cell_leak $cleak skips $skips moved $moved]
}

# docap::compare::power::Moved --
#
#	An output power table of ours with the related input's held energy
#	taken out, row by row (the input edge that gives this output edge:
#	the timing sense; a non-unate pin, or one with no held vector, gives
#	"").
#
# Arguments:
#	c	our cell group
#	p	our output pin group
#	rel	the related pin
#	tab	rise_power or fall_power
#	a	our table group
#
# Results:
#	A table group like a, or "".

proc ::docap::compare::power::Moved {c p rel tab a} {
    set A ::docap::liberty::attr
    set senses [lsort -unique [lmap t [::docap::liberty::groups $p timing] {
        expr {[$A $t related_pin ""] eq $rel && [$A $t timing_type combinational] eq "combinational" ? [$A $t timing_sense] : ""}
    }]]
    set senses [lsearch -all -inline -not $senses ""]
    if {[llength $senses] != 1 || [lindex $senses 0] ni {positive_unate negative_unate}} { return "" }
    set oedge [expr {$tab eq "rise_power" ? "rise" : "fall"}]
    set iedge [expr {[lindex $senses 0] eq "positive_unate" ? $oedge : ($oedge eq "rise" ? "fall" : "rise")}]
    set ip ""
    foreach q [::docap::liberty::groups $c pin] { if {[lindex [dict get $q name] 0] eq $rel} { set ip $q } }
    if {$ip eq ""} { return "" }
    set rows {}
    foreach g [::docap::liberty::groups $ip internal_power] {
        set t [lindex [::docap::liberty::groups $g ${iedge}_power] 0]
        if {$t ne ""} { lappend rows [lindex [::docap::compare::Rows $t] 0] }
    }
    if {![llength $rows]} { return "" }
    set n [llength $rows]
    set mean [lindex $rows 0]
    foreach r [lrange $rows 1 end] { set mean [lmap x $mean y $r {expr {$x + $y}}] }
    set mean [lmap x $mean {expr {$x / $n}}]
    set ra [::docap::compare::Rows $a]
    if {[llength $mean] != [llength $ra]} { return "" }
    set vals [lmap r $ra e $mean {lmap x $r {expr {$x - $e}}}]
    set attrs [dict get $a attrs]
    set na {}
    foreach {k v} $attrs {
        if {$k eq "values"} { set v [lmap r $vals {join $r ", "}] }
        lappend na $k $v
    }
    dict set a attrs $na
    return $a
}

# docap::compare::power::Cond --
#
#	A when condition in a canonical form (its terms sorted), so that
#	"B&!A" and "!A&B" match.

proc ::docap::compare::power::Cond {w} {
    set w [string map {" " ""} $w]
    if {$w eq ""} { return "" }
    return [join [lsort [split $w &]] &]
}

# docap::compare::power::Entries --
#
#	Signed relative errors of one table against the kit's at the kit's
#	index values (1-D or 2-D tables).
#
# Results:
#	A list of {where err ours kit}, or "" when a kit index value is not
#	in ours.

proc ::docap::compare::power::Entries {a b where} {
    set ra [::docap::compare::Rows $a]
    set rb [::docap::compare::Rows $b]
    set i2 [::docap::liberty::attr $b index_2 ""]
    if {$i2 eq ""} {
        # 1-D: map the kit's index_1 into ours
        set x [::docap::liberty::numbers [::docap::liberty::attr $a index_1 {}]]
        set y [::docap::liberty::numbers [::docap::liberty::attr $b index_1 {}]]
        set va [lindex $ra 0]; set vb [lindex $rb 0]
        if {[llength $ra] == 1 && [llength [lindex $ra 0]] > 1} { set va [lindex $ra 0] }
        set out {}
        foreach v $y kv $vb {
            set p [Pos $x $v]
            if {$p < 0} { return "" }
            set e [::docap::compare::RelErr [lindex $va $p] $kv]
            if {$e ne ""} { lappend out [list "$where\[$p\]" $e [lindex $va $p] $kv] }
        }
        return $out
    }
    set m [::docap::compare::GridMap $a $b]
    if {$m eq ""} { return "" }
    lassign $m rows cols
    set out {}
    foreach r $rows kr $rb {
        foreach c $cols kv $kr {
            set v [lindex $ra $r $c]
            set e [::docap::compare::RelErr $v $kv]
            if {$e ne ""} { lappend out [list "$where\[$r,$c\]" $e $v $kv] }
        }
    }
    return $out
}

# docap::compare::power::External --
#
#	An output power table of ours on the kit's load axis. On a
#	three-state output our index_2 is the net's capacitance with the
#	pin's own (docap::power::PowerLoads), the kit's the external load
#	alone: ours less our pin `capacitance` is the external load, and a
#	value within 1e-3 of one of the kit's is that load (both printed
#	to 7 digits). Other outputs: as they are.
#
# Arguments:
#	a	our table group
#	p	our pin group
#	b	the kit's table group
#
# Results:
#	The table group, index_2 replaced on a three-state output.

proc ::docap::compare::power::External {a p b} {
    set A ::docap::liberty::attr
    if {[$A $p three_state ""] eq "" || [$A $a index_2 ""] eq ""} { return $a }
    set c [$A $p capacitance ""]
    if {![string is double -strict $c]} {
        return -code error "docap::compare::power: three-state pin [lindex [dict get $p name] 0] has no capacitance to align its power index"
    }
    set kx [::docap::liberty::numbers [$A $b index_2 ""]]
    set ix {}
    foreach v [::docap::liberty::numbers [$A $a index_2]] {
        set u [expr {$v - $c}]
        foreach k $kx {
            if {abs($u - $k) <= 1e-3 * max(abs($u), abs($k))} { set u $k; break }
        }
        lappend ix [format %.7g $u]
    }
    set as {}
    foreach {k v} [dict get $a attrs] {
        if {$k eq "index_2"} { set v [list [join $ix ", "]] }
        lappend as $k $v
    }
    dict set a attrs $as
    return $a
}

proc ::docap::compare::power::Pos {x v} {
    set i 0
    foreach u $x {
        if {abs($u - $v) <= $::docap::compare::gridtol * max(abs($u), abs($v), 1e-12)} { return $i }
        incr i
    }
    return -1
}

# docap::compare::power::run --
#
#	Compare the power view of written libraries with the kit.
#
# Arguments:
#	refpath	the kit's Liberty
#	libs	dict label -> our Liberty path
#	histdir	folder for histograms ("" for none)
#	args	-gate dict label -> bound on the median |err| of output and
#		of input internal power (fraction); -gaps ID: each gated
#		figure ID/<label>/output and ID/<label>/input is judged by
#		docap::gaps::judge
#
# Results:
#	dict label -> {out in leak cell_leak (statistics of
#	docap::compare::stats; leak and cell_leak of the ratio ours/kit:
#	median, min, max), moved (output tables with the related input's
#	held energy taken out: the kit's convention, for the report),
#	ratios (cell -> cell_leakage ratio), gate, met (both classes),
#	out_met, in_met, out_verdict, in_verdict, verdict (met, or listed
#	when a class is a listed miss), png, skips}.

proc ::docap::compare::power::run {refpath libs histdir args} {
    set o [::docap::util::parseargs docap::compare::power::run {gate {} gaps ""} $args]
    set res [dict create]
    dict for {label path} $libs {
        set c [collect $refpath $path]
        set r [dict create library [dict get $c library] skips [dict get $c skips]]
        foreach cl {out in moved} {
            set es [dict get $c $cl]
            dict set r $cl [::docap::compare::stats [lmap e $es {lindex $e 1}] [lmap e $es {lindex $e 0}]]
            dict set r ${cl}_errs [lmap e $es {lindex $e 1}]
        }
        set ratios [lmap e [dict get $c leak] {expr {[lindex $e 2] / [lindex $e 3]}}]
        dict set r leak [Ratio $ratios]
        set cr [dict create]
        foreach e [dict get $c cell_leak] { dict set cr [lindex $e 0] [expr {[lindex $e 1] / [lindex $e 2]}] }
        dict set r cell_leak [Ratio [dict values $cr]]
        dict set r ratios $cr
        dict set r png ""
        if {$histdir ne ""} {
            file mkdir $histdir
            dict set r png [::docap::compare::Histogram $histdir [dict get $c library] internal_power [dict get $r out_errs]]
        }
        dict set r verdict ""
        dict set r met 1
        if {[dict exists [dict get $o gate] $label]} {
            set b [dict get $o gate $label]
            dict set r gate $b
            set vs {}
            foreach cl {out in} what {output input} {
                set med [dict get $r $cl median]
                set met [expr {$med <= $b}]
                dict set r ${cl}_met $met
                if {!$met} { dict set r met 0 }
                if {[dict get $o gaps] ne ""} {
                    set v [::docap::gaps::judge [dict get $o gaps]/$label/$what $met \
                        "median |err| of $what internal power [::docap::compare::Pct $med] (bound [::docap::compare::Pct $b])"]
                    dict set r ${cl}_verdict $v
                    lappend vs $v
                }
            }
            if {[llength $vs]} { dict set r verdict [expr {"listed" in $vs ? "listed" : "met"}] }
        }
        dict set res $label $r
    }
    return $res
}

# docap::compare::power::Ratio --
#
#	median, min, max of a list of ratios (0 0 0 when empty).

proc ::docap::compare::power::Ratio {l} {
    if {![llength $l]} { return [dict create count 0 median 0.0 min 0.0 max 0.0] }
    set s [lsort -real $l]
    return [dict create count [llength $s] median [::docap::compare::Median $s] min [lindex $s 0] max [lindex $s end]]
}
