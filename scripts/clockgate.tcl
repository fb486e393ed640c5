# clockgate.tcl -- the setup of clock gates' enables and of a latch's data
# (issue 33, item 4), written by docap and checked by an independent deck
# (tests/setup_check.tcl, templates/setup_check.sp):
#   - docap's written value at each grid point, with every history's own
#     value (docap::seq::char::entries);
#   - the independent deck at the written value, + delta and - delta from
#     each of its histories (held, clocked, set, clocked_new): the
#     output's peak (% of Vdd) where it must stay low, pass/fail where it
#     must move;
#   - with -bisect 1, each independent history's own limit, by bisection
#     of the independent deck to 0.25 ps within the written value +- 60 ps.
#
#   DOCAP_JOBS=4 tclsh scripts/clockgate.tcl ?-cells {sdlclkp_1 dlclkp_1 dlxtp_1}?
#       ?-points {{0 0} {1 1} {2 2}}? ?-tables {fall_constraint rise_constraint}?
#       ?-netlist spice? ?-delta 5e-12? ?-bisect 0? ?-lib DIR?
#   -lib takes docap from another checkout (the values written before a
#   change); the independent deck is always this checkout's.
#   Prints one markdown table row per entry.

set repo [file dirname [file dirname [file normalize [info script]]]]
set o [dict create cells {sdlclkp_1 dlclkp_1 dlxtp_1} points {{0 0} {1 1} {2 2}} \
    tables {fall_constraint rise_constraint} netlist spice delta 5e-12 bisect 0 lib [file join $repo lib]]
source [file join $repo scripts seq_common.tcl]
set o [seqopts clockgate.tcl $o $argv]
source [file join $repo tests setup_check.tcl]

set k [docap::kit -pdk sky130A -lib sky130_fd_sc_hd -corner tt -netlist [dict get $o netlist]]
set ts [dict get $k time_scale]
set delta [dict get $o delta]
set dps [format %.0f [expr {$delta / 1e-12}]]

# each history's limit by the independent deck (s): bisection between lo
# and hi, every history in one pool round a step
proc limits {k cell p d sc sd lo hi} {
    set st [dict create]
    foreach h $::setupcheck::histories { dict set st $h [list $lo $hi] }
    while 1 {
        set runs {}
        dict for {h b} $st { lassign $b l u; if {$u - $l > 0.25e-12} { lappend runs [list $h [expr {($l + $u) / 2}]] } }
        if {![llength $runs]} break
        foreach r [setupcheck::check $k $cell $p $d $sc $sd $runs] {
            lassign $r h x pass
            lassign [dict get $st $h] l u
            if {$pass} { set u $x } else { set l $x }
            dict set st $h [list $l $u]
        }
    }
    dict map {h b} $st { format %.1f [expr {[lindex $b 1] / 1e-12}] }
}

puts "| cell | pin | table | (i,j) CLK/pin slew | written (ps) | docap's histories (ps) | independent + $dps ps | independent at the value | independent - $dps ps | verdict |[expr {[dict get $o bisect] ? " independent limits (ps) |" : ""}]"
puts "|---|---|---|---|---:|---|---|---|---|---|[expr {[dict get $o bisect] ? "---|" : ""}]"
foreach cell [dict get $o cells] {
    set full [docap::kit::fullname $k $cell]
    set c [dict get $::setupcheck::cells $cell]
    set type [expr {[dict get $c kind] eq "gate" ? "setup_rising" : "setup_falling"}]
    foreach p [dict get $c enables] {
        lassign [docap::seq::char::CGrid $k $full $p [dict get $c clock] $type] i1 i2
        foreach tab [dict get $o tables] {
            set d [expr {$tab eq "rise_constraint"}]
            set stay [expr {[dict get $c kind] eq "gate" && !$d}]
            set ents [docap::seq::char::entries $k $full [dict create pin $p type $type table $tab points [dict get $o points]]]
            foreach e [lsort -command {apply {{a b} {expr {10 * ([dict get $a i] - [dict get $b i]) + [dict get $a j] - [dict get $b j]}}}} $ents] {
                set i [dict get $e i]; set j [dict get $e j]
                set sc [lindex $i1 $i]; set sd [lindex $i2 $j]
                set v [expr {[dict get $e value] * $ts}]
                set hs [join [lmap h [dict get $e histories] {format %.1f [expr {[lindex $h 1] * $ts / 1e-12}]}] " / "]
                set r [setupcheck::limit $k $cell $p $d $sc $sd $v $delta]
                set cols {{} {} {}}
                dict for {h xs} [dict get $r histories] {
                    foreach x $xs n {0 1 2} {
                        if {$stay} {
                            lset cols $n end+1 "$h [format %.1f [expr {100 * [lindex $x 2]}]] %"
                        } else {
                            lset cols $n end+1 "$h [expr {[lindex $x 1] ? "pass" : "fail"}]"
                        }
                    }
                }
                set verdict [expr {[dict get $r pass] && [dict get $r fail] ? "decides at its limit" : [dict get $r pass] ? "- $dps ps passes everywhere" : "fails at the value or + $dps ps"}]
                set row "| $cell | $p | $tab | ($i,$j) $sc/$sd | [format %.3f [expr {$v / 1e-12}]] | $hs | [join [lmap col $cols {join $col {, }}] { | }] | $verdict |"
                if {[dict get $o bisect]} {
                    set lim [limits $k $cell $p $d $sc $sd [expr {$v - 60e-12}] [expr {$v + 60e-12}]]
                    append row " [join [lmap {h x} $lim {string cat "$h $x"}] {, }] |"
                }
                puts $row
                flush stdout
            }
        }
    }
}
