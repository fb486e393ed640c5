# seq_power.tcl -- the power view of sequential cells (issue 24) against
# the kit's tables, per class, and the independent clock trains; writes
# reports/seq_power.md.
#
#   DOCAP_JOBS=2 tclsh scripts/seq_power.tcl ?-netlist magic? ?-cells {...}?
#       ?-write {dlclkp_1}? ?-out out/seq_power? ?-report reports/seq_power.md?
#
# The power view of every cell on the kit's whole grids is made by
# docap::seq::power::measure: the points and tables of the
# characterisation (docap::characterise) without its constraints. The
# cells of -write are also characterised whole, written by
# docap::write_liberty and read by OpenSTA and Yosys.

set repo [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $repo lib]
package require docap

set o [docap::util::parseargs seq_power.tcl [dict create netlist magic \
    cells {dfxtp_1 dfxtp_4 edfxtp_1 dfrtp_1 dfstp_1 dlxtp_1 dlclkp_1 sdfxtp_1} \
    write {dlclkp_1} out out/seq_power report reports/seq_power.md] $argv]
set t0 [clock milliseconds]
set k [docap::kit -pdk sky130A -lib sky130_fd_sc_hd -corner tt -netlist [dict get $o netlist]]
set ref [dict get $k liberty]
set cells [lmap c [dict get $o cells] {docap::kit::fullname $k $c}]
proc short {c} { regsub {^.*__} $c {} }
proc pct {x} { format "%.2f %%" [expr {100.0 * $x}] }
proc spct {x} { format "%+.2f %%" [expr {100.0 * $x}] }
set L {}
proc line {args} { lappend ::L {*}$args }

# --- the power view on the whole grids
set pw [docap::seq::power::measure $k $cells]
set es [docap::seq::power::compare::entries $ref $pw]
set sum [docap::seq::power::compare::summary $es]
set classes {clock data async output leakage cell_leakage}

set commit [string trim [exec git -C $repo rev-parse --short HEAD]]
set dirty [expr {[string trim [exec git -C $repo status --porcelain lib scripts templates]] ne "" ? " (with uncommitted changes)" : ""}]
line "# Power of sequential cells against the kit" "" \
    "Every number of ours is from docap's own ngspice runs ([dict get $k netlist] netlists, tt_025C_1v80); the kit's" \
    "Liberty is read as the reference of the comparison only." "" \
    "Reproduce: `DOCAP_JOBS=2 tclsh scripts/seq_power.tcl -netlist [dict get $k netlist]` (commit $commit$dirty)." "" \
    "## Convention" "" \
    "- Input pins: one plain `internal_power` group each, the mean supply energy (VPWR and VPB) of the pin's edge over" \
    "  the vectors at which it moves no output. The clock: next_state = IQ (D = Q), both Q levels. Data, scan and" \
    "  enable pins: the clock at its idle level (a flip-flop's master latch open, a latch closed, a clock gate's latch" \
    "  open). Async pins: deassert, and assert where the output already holds its value." \
    "- Outputs: per related pin, the event's supply energy on the timing tables' own delay points, less the related" \
    "  pin's plain energy of that edge at that slew, less 1/2 C_load Vdd^2, shared by the outputs the event moves." \
    "- Leakage: every reachable state (inputs and the stored state, written through the outputs as the kit does)," \
    "  loaded by the cell's own inputs and held to [docap::util::fmt $docap::seq::leak::tstop] s in a transient (Gear), the currents read at its end at" \
    "  gmin 1e-13 and 1e-14 and extrapolated to 0; cell_leakage_power the mean of the states." \
    "" "## Against the kit's tables" "" \
    "Median and worst of the error relative to the kit's value, per class (entries at equal index values, states" \
    "by their `when`; an entry whose kit value is 0 is not compared)." "" \
    "| cell | clock | data pins | async pins | output increments | leakage states | cell_leakage_power |" \
    "|---|---|---|---|---|---|---|"
proc cell_stats {es cell} {
    set s [short $cell]
    set out [dict create]
    dict for {cl l} $es {
        set mine [lmap e $l {expr {[string match "$s *" [lindex $e 0]] || [string match "$s/*" [lindex $e 0]] || [lindex $e 0] eq $s ? $e : [continue]}}]
        dict set out $cl [docap::compare::stats [lmap e $mine {lindex $e 1}] [lmap e $mine {lindex $e 0}]]
    }
    return $out
}
proc cellcol {st} {
    if {[dict get $st count] == 0} { return "-" }
    if {[dict get $st count] == 1} { return [spct [dict get $st worst]] }
    return "[pct [dict get $st median]] / [spct [dict get $st worst]] ([dict get $st count])"
}
foreach c $cells {
    set cs [cell_stats $es $c]
    line "| [short $c] | [join [lmap cl $classes {cellcol [dict get $cs $cl]}] { | }] |"
}
line "| **all** | [join [lmap cl $classes {cellcol [dict get $sum $cl]}] { | }] |" "" \
    "Each cell: median of |err| / the worst signed error (entries). Pooled input pins (clock, data, async):" \
    "median [pct [dict get $sum input median]] of [dict get $sum input count]; outputs [pct [dict get $sum output median]] of [dict get $sum output count]." ""

# --- the data pins at the clock's other level (the kit's convention)
set alt [dict create]
set all [dict create]; set metas [dict create]
foreach c $cells {
    set f [dict get $pw $c seq]
    if {[dict get $f kind] eq "latch"} continue
    set clk [dict get $f clock]
    set apins [lmap x [dict get $f async] {lindex $x 0}]
    set only [dict create]
    foreach p [dict get $f inputs] {
        if {$p ne $clk && $p ni $apins} { dict set only $p [dict get [lindex [dict get $pw $c inputs $p internal_power] 0] index_1] }
    }
    lassign [docap::seq::power::points $k $c $f $only [expr {1 - [dict get $f idle $clk]}]] pts meta
    dict set all $c $pts; dict set metas $c $meta
}
set vals [docap::seq::deck::run $k $all "data pins at the clock's active level"]
dict for {c meta} $metas {
    set ins [docap::seq::power::inputs $k $meta [dict get $vals $c]]
    set d [dict create seq [dict get $pw $c seq] inputs {} outputs {}]
    dict for {p x} $ins {
        set t [dict get $x table]
        dict set d inputs $p internal_power [list [dict create side {} index_1 [dict get $t slews] \
            tables [dict create rise_power [dict get $t rise_power] fall_power [dict get $t fall_power]]]]
    }
    dict set alt $c $d
}
set ealt [docap::seq::power::compare::entries $ref $alt]
set salt [docap::seq::power::compare::summary $ealt]
line "## Data pins: the master latch" "" \
    "A flip-flop's master latch follows its data while the clock is at its idle level, and an edge there costs the" \
    "master's flip; at the other level the master is closed and flips only at the clock's next inactive edge (when" \
    "the data differs from Q). Our groups hold the idle level (the independent trains below show why). Which level" \
    "the kit's tables fit: the same pins at the clock's active level against the kit (not written, not gated):" "" \
    "| cell | data pins, clock at its active level: median / worst | ours (idle level) |" "|---|---|---|"
foreach c [dict keys $alt] {
    line "| [short $c] | [cellcol [dict get [cell_stats $ealt $c] data]] | [cellcol [dict get [cell_stats $es $c] data]] |"
}
line "| **all** | [cellcol [dict get $salt data]] | [cellcol [dict get $sum data]] |" ""

# --- async pins vector by vector at the smallest slew
set all [dict create]; set metas [dict create]
foreach c $cells {
    set f [dict get $pw $c seq]
    set apins [lmap x [dict get $f async] {lindex $x 0}]
    if {![llength $apins]} continue
    set only [dict create]
    foreach p $apins { dict set only $p [lrange [dict get [lindex [dict get $pw $c inputs $p internal_power] 0] index_1] 0 0] }
    lassign [docap::seq::power::points $k $c [dict get $pw $c seq] $only] pts meta
    dict set all $c $pts; dict set metas $c $meta
}
if {[dict size $all]} {
    set vals [docap::seq::deck::run $k $all "async pins per vector"]
    line "## Async pins vector by vector" "" \
        "Each vector's energy (fJ) at the smallest slew; the group holds their mean. The kit's plain group at that slew." "" \
        "| cell | pin | vector | rise | fall | kit rise | kit fall |" "|---|---|---|---:|---:|---:|---:|"
    dict for {c meta} $metas {
        set kp ""
        foreach m $meta {
            lassign $m id p sl dirs st
            set kg [docap::seq::power::compare::Plain [docap::liberty::cellblock $ref $c] ""]
            foreach q [docap::liberty::groups [docap::liberty::cellblock $ref $c] pin] {
                if {[lindex [dict get $q name] 0] eq $p} { set kg [docap::seq::power::compare::Plain $q ""] }
            }
            set kv {}
            foreach tab {rise_power fall_power} {
                set t [docap::seq::power::compare::Table [lindex [docap::liberty::groups $kg $tab] 0]]
                lappend kv [format %.2f [expr {1000 * [lindex $t 2 0 0]}]]
            }
            set e [dict create]
            foreach d $dirs q [dict get $vals $c $id] { dict set e $d [format %.2f [expr {1000 * [docap::seq::power::Energy $k $q] / [docap::power::escale $k]}]] }
            set vec [docap::liberty::when [dict merge [dict remove $st IQ] [docap::seq::power::outputs [dict get $pw $c seq] $st]]]
            line "| [short $c] | $p | $vec | [expr {[dict exists $e rise] ? [dict get $e rise] : "-"}] | [expr {[dict exists $e fall] ? [dict get $e fall] : "-"}] | [lindex $kv 0] | [lindex $kv 1] |"
        }
    }
    line ""
}

# --- the independent clock trains (dfxtp_1)
set fx [docap::kit::fullname $k dfxtp_1]
if {[dict exists $pw $fx]} {
    set g [docap::kit::grid $k $fx Q CLK]
    set sl [lindex [dict get $g slews] 2]; set ld [lindex [dict get $g loads] 2]
    set trains [dict create \
        "D at CLK low" [list -period 8e-9 -pattern {{{low 1}} {{low 1}} {{low 0}} {{low 1}} {{low 0}} {} {{low 1}} {{low 0}}}] \
        "D at CLK high" [list -period 8e-9 -pattern {{{high 1}} {{high 1}} {{high 0}} {{high 1}} {{high 0}} {} {{high 1}} {{high 0}}}] \
        "D at both levels" [list -period 8e-9 -pattern {{{high 1}} {{low 0}} {{low 1}} {{high 0}} {} {{high 1}} {{low 0}} {}}] \
        "slow clock, 4 ms" [list -period 4e-3 -slow 1 -pattern {{{low 1}} {{low 0}} {} {{low 1}}}]]
    line "## An independent simulation" "" \
        "dfxtp_1 clocked by a train of its own deck (templates/seq_power_check.sp, not the decks of the tables), every" \
        "edge at slew [docap::util::fmt $sl] ns, Q loaded with [docap::util::fmt $ld] pF; the supply energy of each half cycle against what the" \
        "tables predict (CLK's group per edge, Q's increment and 1/2 C Vdd^2 per Q toggle, D's group per D edge, the" \
        "leakage of each state times its time). Gated in tests/seq_power.test: 3 % per half and in total with D at" \
        "CLK low, 5 % in total with D at CLK high, 3 % in total for the slow clock." "" \
        "| train | rise halves | fall halves | total | measured total (pJ) |" "|---|---:|---:|---:|---:|"
    dict for {name opts} $trains {
        set sim [docap::seq::power::check::simulate $k $fx -slew $sl -load $ld {*}$opts]
        set cmp [docap::seq::power::check::compare [docap::seq::power::check::predict $k $sim [dict get $pw $fx]]]
        line "| $name | [spct [dict get $cmp rise err]] | [spct [dict get $cmp fall err]] | [spct [dict get $cmp total err]] | [format %.4f [expr {[dict get $cmp total measured] * 1e12}]] |"
    }
    line "" "With D changing at CLK high the master flips at CLK's fall: the fall halves measure it and the tables count" \
        "it with D's edge in the rise halves; the totals agree." ""
}

# --- leakage: the same models' combinational cells by operating points
set combs [lmap c {inv_1 buf_1 nand2_1 nor2_1} {docap::kit::fullname $k $c}]
set cl [docap::power::leakage::states $k $combs]
line "## Leakage" "" \
    "Our states against the kit's by their `when` above. For scale, combinational cells of the same model library" \
    "by operating points (docap::power::leakage, the combinational view's method), cell_leakage_power ours/kit:" ""
set rs {}
foreach c $combs {
    set vs [lmap s [dict get $cl $c] {dict get $s value}]
    set m [expr {[tcl::mathop::+ {*}$vs] / [llength $vs]}]
    set kv [docap::liberty::attr [docap::liberty::cellblock $ref $c] cell_leakage_power]
    lappend rs "[short $c] [format %.3g [expr {$m / $kv}]]"
}
line "[join $rs {, }]." ""
set ratios [lmap e [dict get $es cell_leakage] {format "%s %.3g" [lindex $e 0] [expr {[lindex $e 2] / [lindex $e 3]}]}]
line "Sequential cells, cell_leakage_power ours/kit: [join $ratios {, }]." ""

# --- written and read
if {[llength [dict get $o write]]} {
    set wc [lmap c [dict get $o write] {docap::kit::fullname $k $c}]
    docap::cells $wc
    set lib [docap::write_liberty -view spice -out [dict get $o out]]
    set sta [docap::sta::check_liberty $lib]
    set y [exec env TMPDIR=/tmp yosys -q -p "read_liberty -lib [file normalize $lib]" 2>@1]
    line "## Written" "" \
        "[join [dict get $o write] {, }] characterised whole (timing, constraints and power) and written by docap::write_liberty:" \
        "OpenSTA [expr {$sta eq "" ? "reads it with no warning" : "warns: $sta"}]; Yosys [expr {[string trim $y] eq "" ? "reads it with no warning" : "says: $y"}]." ""
}

set u $docap::ngspice::usage
line "Run time: [format %.0f [expr {([clock milliseconds] - $t0) / 1000.0}]] s wall, pool of [docap::ngspice::maxjobs];\
    ngspice CPU [format %.0f [expr {[dict get $u cpu] + [dict get $u cachedcpu]}]] s ([dict get $u procs] runs made here,\
    [dict get $u cached] taken from the cache with the CPU they cost when made)."
file mkdir [file dirname [dict get $o report]]
docap::util::write_atomic [dict get $o report] "[join $L \n]\n"
puts "wrote [dict get $o report]"
