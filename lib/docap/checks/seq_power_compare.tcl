# seq_power_compare.tcl --
#
#	The power view of sequential cells against the kit's shipped tables
#	(read as the reference only), per class: the clock pin's, the data
#	(data, scan, enable) pins' and the async pins' plain internal_power
#	groups, the outputs' groups (per related pin: the increments),
#	leakage per state and cell_leakage_power. Entries are matched at
#	equal index values (a subset of the kit's grid is enough) and by the
#	state's `when` (its terms in any order). Errors are relative to the
#	kit's value; an entry where the kit's value is 0 is not compared.

namespace eval ::docap::seq::power::compare {
    namespace export entries summary
    variable classes {clock data async output leakage cell_leakage}
}

# docap::seq::power::compare::Pos --
#
#	Index of v on an axis (within docap::compare::gridtol), or -1.

proc ::docap::seq::power::compare::Pos {axis v} {
    return [::docap::compare::power::Pos $axis $v]
}

# docap::seq::power::compare::Plain --
#
#	The kit's plain internal_power group of a pin related to rel ("" for
#	an input's own group), or "".

proc ::docap::seq::power::compare::Plain {kp rel} {
    set A ::docap::liberty::attr
    foreach g [::docap::liberty::groups $kp internal_power] {
        if {[$A $g when ""] eq "" && [$A $g related_pin ""] eq $rel} { return $g }
    }
    return ""
}

# docap::seq::power::compare::Table --
#
#	A kit table group as {index_1 index_2 rows} (index_2 empty and rows
#	one row for a 1-D table; "" for a scalar).

proc ::docap::seq::power::compare::Table {g} {
    set A ::docap::liberty::attr
    set i1 [$A $g index_1 ""]
    if {$i1 eq ""} { return "" }
    set i2 [$A $g index_2 ""]
    if {$i2 ne ""} { set i2 [::docap::liberty::numbers $i2] }
    return [list [::docap::liberty::numbers $i1] $i2 [::docap::compare::Rows $g]]
}

# docap::seq::power::compare::entries --
#
#	Our sequential cells' power entries against the kit's.
#
# Arguments:
#	refpath	the kit's Liberty
#	data	dict cell -> characterisation (seq, inputs and outputs with
#		internal_power, leakage, cell_leakage_power: docap::characterise
#		or docap::seq::power::measure)
#
# Results:
#	dict class -> list of {where err ours kit}, classes clock, data,
#	async, output, leakage (per state), cell_leakage.

proc ::docap::seq::power::compare::entries {refpath data} {
    variable classes
    set A ::docap::liberty::attr
    set out [dict create]
    foreach c $classes { dict set out $c {} }
    dict for {cell d} $data {
        if {![dict exists $d seq]} continue
        set kc [::docap::compare::RefCell $refpath $cell]
        if {$kc eq ""} continue
        set f [dict get $d seq]
        set short [regsub {^.*__} $cell ""]
        set apins [lmap x [dict get $f async] {lindex $x 0}]
        set kpins [dict create]
        foreach q [::docap::liberty::groups $kc pin] { dict set kpins [lindex [dict get $q name] 0] $q }
        dict for {p pd} [dict get $d inputs] {
            if {![dict exists $pd internal_power] || ![dict exists $kpins $p]} continue
            set cl [expr {$p eq [dict get $f clock] ? "clock" : ($p in $apins ? "async" : "data")}]
            set kg [Plain [dict get $kpins $p] ""]
            if {$kg eq ""} continue
            foreach g [dict get $pd internal_power] {
                if {[dict size [dict get $g side]]} continue
                foreach tab {rise_power fall_power} {
                    set kt [lindex [::docap::liberty::groups $kg $tab] 0]
                    if {$kt eq "" || ![dict exists $g tables $tab]} continue
                    set t [Table $kt]
                    if {$t eq ""} continue
                    lassign $t ki1 ki2 krows
                    foreach x [dict get $g index_1] v [dict get $g tables $tab] {
                        set i [Pos $ki1 $x]
                        if {$i < 0} continue
                        set kv [lindex $krows 0 $i]
                        set e [::docap::compare::RelErr $v $kv]
                        if {$e ne ""} { dict lappend out $cl [list "$short/$p $tab\[$x\]" $e $v $kv] }
                    }
                }
            }
        }
        dict for {o od} [dict get $d outputs] {
            if {![dict exists $od internal_power] || ![dict exists $kpins $o]} continue
            foreach g [dict get $od internal_power] {
                set rel [dict get $g related_pin]
                set kg [Plain [dict get $kpins $o] $rel]
                if {$kg eq ""} continue
                foreach tab {rise_power fall_power} {
                    set kt [lindex [::docap::liberty::groups $kg $tab] 0]
                    if {$kt eq "" || ![dict exists $g tables $tab]} continue
                    set t [Table $kt]
                    if {$t eq "" || [lindex $t 1] eq ""} continue
                    lassign $t ki1 ki2 krows
                    foreach x [dict get $g index_1] row [dict get $g tables $tab] {
                        set i [Pos $ki1 $x]
                        if {$i < 0} continue
                        foreach y [dict get $g index_2] v $row {
                            set j [Pos $ki2 $y]
                            if {$j < 0} continue
                            set kv [lindex $krows $i $j]
                            set e [::docap::compare::RelErr $v $kv]
                            if {$e ne ""} { dict lappend out output [list "$short/$o/$rel $tab\[$x,$y\]" $e $v $kv] }
                        }
                    }
                }
            }
        }
        if {[dict exists $d leakage]} {
            set kl [dict create]
            foreach g [::docap::liberty::groups $kc leakage_power] {
                dict set kl [::docap::compare::power::Cond [$A $g when ""]] [$A $g value]
            }
            foreach s [dict get $d leakage] {
                set w [::docap::liberty::when [dict get $s side]]
                set key [::docap::compare::power::Cond $w]
                if {![dict exists $kl $key]} continue
                set e [::docap::compare::RelErr [dict get $s value] [dict get $kl $key]]
                if {$e ne ""} { dict lappend out leakage [list "$short $w" $e [dict get $s value] [dict get $kl $key]] }
            }
            set kcl [$A $kc cell_leakage_power ""]
            if {$kcl ne ""} {
                set e [::docap::compare::RelErr [dict get $d cell_leakage_power] $kcl]
                if {$e ne ""} { dict lappend out cell_leakage [list $short $e [dict get $d cell_leakage_power] $kcl] }
            }
        }
    }
    return $out
}

# docap::seq::power::compare::summary --
#
#	Statistics per class (docap::compare::stats: count, median of |err|,
#	mean, p90, worst, where), and the input pins' classes pooled as
#	"input".
#
# Arguments:
#	es	the result of entries
#
# Results:
#	dict class -> stats.

proc ::docap::seq::power::compare::summary {es} {
    set res [dict create]
    dict for {cl l} $es {
        dict set res $cl [::docap::compare::stats [lmap e $l {lindex $e 1}] [lmap e $l {lindex $e 0}]]
    }
    set in [concat [dict get $es clock] [dict get $es data] [dict get $es async]]
    dict set res input [::docap::compare::stats [lmap e $in {lindex $e 1}] [lmap e $in {lindex $e 0}]]
    return $res
}
