# survey.tcl --
#
#	The balance of docap's leakage decks (docap::power::leakage): for
#	each cell, its leakage deck at both gmin pairs (`gmins` and
#	`fallback`), and for each deck the sum of every source's current per
#	state (what the supplies deliver less what the other sources take),
#	against ulp(Vdd) x G, G the conductance of the body networks on the
#	supplies (docap::power::leakage::Resolution). One line per deck:
#
#	  ROW corner netlist vdd cell pair ga,gb states N nbody D
#	      worst W (take T) ratio R raw M rawratio Q oldfail F newfail G
#	      tinyratio S
#
#	worst/ratio: the largest mismatch beyond 10 % of the take (what the
#	absolute part of the check must cover), in A and in ulp(Vdd) x G;
#	raw/rawratio: the largest mismatch; tinyratio: the largest in a
#	state whose 0 V side takes under 1e-16 A (rounding alone); oldfail:
#	states beyond 1e-15 A + 10 % (the former check); newfail: states
#	beyond Resolution + 10 % (the present one). A cell docap does not
#	take (sequential at that corner) is a SKIP line.
#
#	tclsh studies/leakage_balance/survey.tcl CORNER NETLIST "CELLS"

set here [file dirname [file normalize [info script]]]
lappend auto_path [file join [file dirname [file dirname $here]] lib]
package require docap
set ::env(DOCAP_QUIET) 1
lassign $argv corner netlist cells
docap::kit -corner $corner -netlist $netlist
set k [docap::kit::current]
set vdd [dict get $k vdd]
set decks {}; set infos {}
foreach c $cells {
    set full [docap::kit::fullname $k $c]
    if {[catch {
        foreach pair [list $docap::power::leakage::gmins $docap::power::leakage::fallback] {
            lassign [docap::power::leakage::deck $k $full $pair] text ins srcs keys
            set nsup [llength [docap::power::supplies [docap::netlist::get $k $full]]]
            lappend decks $text; lappend infos [list $c $full $pair $ins $srcs $keys $nsup]
        }
    } err]} { puts "SKIP $c: $err" }
}
# one pool round; a deck that fails is run alone and reported
if {[catch {docap::ngspice::run $decks survey} runs]} {
    set runs {}
    foreach d $decks {
        if {[catch {docap::ngspice::run [list $d] survey} r]} { lappend runs "" } else { lappend runs [lindex $r 0] }
    }
}
foreach r $runs info $infos {
    lassign $info c full pair ins srcs keys nsup
    if {$r eq "" || [docap::power::leakage::NoOp $r] ne ""} { puts "FAIL $c $pair"; continue }
    set res [docap::power::leakage::Resolution $k $full [lrange $srcs 0 $nsup-1] [dict get $r deck]]
    set unit [expr {[dict get $res ulp] * [dict get $res conductance]}]
    set vals [docap::ngspice::values $r [concat {*}[dict values $keys]] [llength $srcs]]
    set worst 0.0; set wtake 0.0; set raw 0.0; set tiny 0.0; set oldfail 0; set newfail 0
    dict for {key is} $vals {
        set take [tcl::mathop::+ 0.0 {*}[lrange $is $nsup end]]
        set give [expr {-1.0 * [tcl::mathop::+ 0.0 {*}[lrange $is 0 $nsup-1]]}]
        set m [expr {abs($give - $take)}]
        if {$m > 1e-15 + 0.1 * abs($take)} { incr oldfail }
        if {$m > [dict get $res current] + 0.1 * abs($take)} { incr newfail }
        if {$m > $raw} { set raw $m }
        if {abs($take) < 1e-16 && $m > $tiny} { set tiny $m }
        set beyond [expr {$m - 0.1 * abs($take)}]
        if {$beyond > $worst} { set worst $beyond; set wtake $take }
    }
    set q [expr {$unit > 0 ? 1.0 / $unit : 0.0}]
    puts [format "ROW %s %s %s %-14s pair %-12s states %3d nbody %3d  worst %.3e (take %.3e) ratio %.2f raw %.3e rawratio %.2f oldfail %d newfail %d tinyratio %.2f" \
        $corner $netlist $vdd $c [join $pair ,] [dict size $vals] [dict get $res devices] $worst $wtake \
        [expr {$worst * $q}] $raw [expr {$raw * $q}] $oldfail $newfail [expr {$tiny * $q}]]
}
