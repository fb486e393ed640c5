# seq_power.test -- the power view of sequential cells (issue 24): leakage
# per state by transient-loaded states (proved against the operating
# points of the combinational view), dfrtp_1 characterised and written
# with internal_power on every pin, leakage per reachable state,
# max_transition and max_capacitance, read by OpenSTA and Yosys; an
# independent clock train (its own deck) against the sum the tables
# predict, with planted faults; the kit's tables as the reference of a
# per-class comparison tied to GAPS.md. Magic netlists, tt; dfxtp_1 on
# three slews and three loads of its grids (docap::seq::power::measure),
# dfrtp_1 whole (its runs are the ones tests/sequential.test makes).
source [file join [file dirname [file normalize [info script]]] common.tcl]

set k [kit_tt magic]
set ref [dict get $k liberty]
proc full {c} { docap::kit::fullname $::k $c }
set fx [full dfxtp_1]
set fr [full dfrtp_1]

# --- leakage: transient-loaded states against operating points
set combs [list [full nand2_1] [full a2bb2o_1]]
proc leakerr {dc tr} {
    # worst relative difference over the states (matched by the inputs)
    set worst 0.0; set where ""
    dict for {c l} $dc {
        foreach a $l {
            set w [docap::liberty::when [dict get $a side]]
            foreach b [dict get $tr $c] {
                if {![string match "$w&*" [docap::liberty::when [dict get $b side]]]} continue
                set e [expr {([dict get $b value] - [dict get $a value]) / [dict get $a value]}]
                if {abs($e) >= abs($worst)} { set worst $e; set where "[regsub {^.*__} $c {}] $w" }
            }
        }
    }
    return [list $worst $where]
}
set dc [docap::power::leakage::states $k $combs]

test seq_power-1.1 {leakage by transient-loaded states equals the operating points on nand2_1 and a2bb2o_1 (20 states), each within 1 % (measured 0.0003 %)} -body {
    set tr [docap::seq::leak::states $k [dict create {*}[concat {*}[lmap c $combs {list $c ""}]]]]
    lassign [leakerr $dc $tr] e w
    puts "  transient against operating points: worst [format %.4f%% [expr {100*$e}]] ($w)"
    expr {abs($e) <= 0.01}
} -result 1

test seq_power-1.2 {planted fault: the trapezoidal rule at long steps (no Gear) rings and misses the operating points by far more than 1 %} -body {
    set o $docap::seq::leak::options
    set docap::seq::leak::options [string map {method=gear method=trap} $o]
    try {
        set tr [docap::seq::leak::states $k [dict create [lindex $combs 0] ""]]
        lassign [leakerr [dict filter $dc key [lindex $combs 0]] $tr] e w
    } on error {msg} {
        # a state that does not balance is an error: caught as well
        set e 1e9
    } finally {
        set docap::seq::leak::options $o
    }
    expr {abs($e) > 0.01}
} -result 1

set fxf [docap::seq::char::Prepare $k $fx]
set lx [dict get [docap::seq::leak::states $k [dict create $fx $fxf]] $fx]
proc leakof {l w} {
    foreach s $l { if {[docap::compare::power::Cond [docap::liberty::when [dict get $s side]]] eq [docap::compare::power::Cond $w]} { return [dict get $s value] } }
    error "no state $w"
}

test seq_power-1.3 {dfxtp_1: the kit's eight states (when over CLK, D and Q), all positive; at CLK&D and !CLK&D, where the kit's two Q values differ by 12 %, ours differ by more than 5 % the same way (Q lower), each tied to GAPS.md as seq-power/leakage-state/<state>} -body {
    set kc [docap::liberty::cellblock $ref $fx]
    set kw [lsort [lmap g [docap::liberty::groups $kc leakage_power] {docap::compare::power::Cond [docap::liberty::attr $g when]}]]
    set ow [lsort [lmap s $lx {docap::compare::power::Cond [docap::liberty::when [dict get $s side]]}]]
    set res [list [expr {$kw eq $ow}] [llength [lmap s $lx {expr {[dict get $s value] > 0 ? 1 : [continue]}}]]]
    foreach v {CLK&D !CLK&D} {
        set q [leakof $lx $v&Q]; set nq [leakof $lx $v&!Q]
        set d "Q [format %.5g $q] nW, !Q [format %.5g $nq] nW ([format %+.1f%% [expr {100*($q-$nq)/$nq}]])"
        puts "  dfxtp_1 $v: $d"
        lappend res [docap::gaps::judge seq-power/leakage-state/$v [expr {($nq - $q) / $nq > 0.05}] $d]
    }
    set res
} -match glob -result {1 8 * met}

test seq_power-1.5 {a leakage deck whose transient stops on a timestep too small runs again with reltol 1e-4, alone; another failure stays an error; a deck without reltol is refused} -body {
    set deck "* t\n.option gmin=1e-15 abstol=1e-16 reltol=1e-5 method=gear\n.end\n"
    rename ::docap::ngspice::run ::docap::ngspice::run_ok
    # the pool as ngspice would: a deck at reltol 1e-5 named stop fails
    proc ::docap::ngspice::run {decks {label ""}} {
        lappend ::seen [llength $decks]
        foreach d $decks {
            if {[string match "*stop*" $d] && [string match "*reltol=1e-5*" $d]} { error "ngspice failed on x: doAnalyses: TRAN:  Timestep too small; time = 7.55613e-10" }
            if {[string match "*bad*" $d]} { error "ngspice failed on y: singular matrix" }
        }
        return [lmap d $decks {dict create text [expr {[string match *reltol=1e-4* $d] ? "relaxed" : "plain"}]}]
    }
    try {
        set ::seen {}
        set a [lmap r [docap::seq::leak::Runs [list "* other\n"] [list $deck "$deck* stop\n"] t] {dict get $r text}]
        set b [catch {docap::seq::leak::Runs {} [list "$deck* bad\n"] t} eb]
    } finally {
        rename ::docap::ngspice::run {}
        rename ::docap::ngspice::run_ok ::docap::ngspice::run
    }
    list $a $::seen $b [string match "*singular matrix*" $eb] \
        [regexp -line {^\.option gmin=1e-15 abstol=1e-16 reltol=1e-4 method=gear$} [docap::seq::leak::Relaxed $deck]] \
        [catch {docap::seq::leak::Relaxed "* t\n.end\n"}]
} -result {{plain plain relaxed} {3 1 1 1 1 1 1} 1 1 1 1}

test seq_power-1.4 {planted fault: a state loaded as its opposite (reach loads 1 - IQ) is an error naming the state} -body {
    rename ::docap::seq::power::reach ::docap::seq::power::reach_ok
    proc ::docap::seq::power::reach {sv f st t} {
        upvar 1 $sv s
        set st [dict replace $st IQ [expr {1 - [dict get $st IQ]}]]
        if {[::docap::seq::power::Forced $f $st] ne ""} { set st [dict replace $st IQ [expr {1 - [dict get $st IQ]}]] }
        return [::docap::seq::power::reach_ok s $f $st $t]
    }
    try {
        list [catch {docap::seq::leak::states $k [dict create $fx $fxf]} msg] [regexp {the state was not loaded} $msg]
    } finally {
        rename ::docap::seq::power::reach {}
        rename ::docap::seq::power::reach_ok ::docap::seq::power::reach
    }
} -result {1 1}

# --- dfrtp_1 characterised and written
set out [makeDirectory seq_power]
docap::cells dfrtp_1
set lib [studylib $out]
set data [docap::characterise -cells dfrtp_1]
set libg [lindex [docap::liberty::parse [docap::liberty::readtext $lib]] 0]
set cg [lindex [docap::liberty::groups $libg cell] 0]
proc pin {g p} { foreach q [docap::liberty::groups $g pin] { if {[lindex [dict get $q name] 0] eq $p} { return $q } }; error "no pin $p" }

test seq_power-2.1 {dfrtp_1 with its power view reads in OpenSTA with no warning and in Yosys with none} -body {
    set y [exec env TMPDIR=/tmp yosys -q -p "read_liberty -lib [file normalize $lib]" 2>@1]
    list [docap::sta::check_liberty $lib] [regexp -all {(?i)warning|error} $y]
} -result {{} 0}

test seq_power-2.2 {dfrtp_1: one plain internal_power on every input (7 slews, rise and fall), Q related to CLK (rise and fall) and RESET_B (fall, the clear), max_transition on every pin} -body {
    set res {}
    foreach p {CLK D RESET_B} {
        set g [docap::liberty::groups [pin $cg $p] internal_power]
        set n [llength [docap::liberty::numbers [docap::liberty::attr [lindex [docap::liberty::groups [lindex $g 0] rise_power] 0] index_1]]]
        lappend res $p [llength $g] [docap::liberty::attr [lindex $g 0] when ""] $n [llength [docap::liberty::groups [lindex $g 0] fall_power]]
    }
    foreach ip [docap::liberty::groups [pin $cg Q] internal_power] {
        lappend res [docap::liberty::attr $ip related_pin] [llength [docap::liberty::groups $ip rise_power]] [llength [docap::liberty::groups $ip fall_power]]
    }
    foreach p {CLK D RESET_B Q} { lappend res [docap::liberty::attr [pin $cg $p] max_transition] }
    set res
} -result {CLK 1 {} 7 1 D 1 {} 7 1 RESET_B 1 {} 7 1 CLK 1 1 RESET_B 0 1 1.5 1.5 1.5 1.5}

# max_capacitance: where our transition reaches max_transition within the
# grid, a fresh run there within 2 % of it; where it does not (dfrtp_1's Q
# on the Magic netlist since its devices carry their length of diffusion,
# docap::lod: 1.44 ns at the grid's last load against 1.5 ns), the grid's
# last load, a fresh run there below max_transition
test seq_power-2.3 {dfrtp_1: leakage_power for its 12 reachable states (the kit's when), cell_leakage_power their mean; max_capacitance where our transition reaches max_transition (a fresh run within 2 % of it), else the grid's last load (a fresh run below it)} -body {
    set kc [docap::liberty::cellblock $ref $fr]
    set kw [lsort [lmap g [docap::liberty::groups $kc leakage_power] {docap::compare::power::Cond [docap::liberty::attr $g when]}]]
    set ow [lsort [lmap g [docap::liberty::groups $cg leakage_power] {docap::compare::power::Cond [docap::liberty::attr $g when]}]]
    set vs [lmap g [docap::liberty::groups $cg leakage_power] {docap::liberty::attr $g value}]
    set mean [expr {[tcl::mathop::+ {*}$vs] / [llength $vs]}]
    set m [dict get $data $fr outputs Q maxcap]
    puts "  dfrtp_1 Q max_capacitance [format %.4g [dict get $m load]] pF: fresh run [format %.4g [dict get $m measured]] ns ([format %+.3f%% [expr {100*[dict get $m err]}]])"
    set last [lindex [dict get [docap::kit::grid $k $fr Q CLK] loads] end]
    set confirmed [expr {[dict get $m reached] ? abs([dict get $m err]) <= 0.02
        : [dict get $m err] <= 0 && abs([dict get $m load] - $last) <= 1e-9 * $last}]
    list [llength $ow] [expr {$kw eq $ow}] [expr {abs([docap::liberty::attr $cg cell_leakage_power] - $mean) <= 1e-5 * $mean}] \
        $confirmed [expr {abs([docap::liberty::attr [pin $cg Q] max_capacitance] - [dict get $m load]) <= 1e-5 * [dict get $m load]}]
} -result {12 1 1 1 1}

test seq_power-2.4 {planted fault: max_capacitance 10 % too large, the fresh run's transition is past max_transition by more than 2 %} -body {
    set m [dict get $data $fr outputs Q maxcap]
    set t [docap::seq::char::delay $k $fr CLK Q [list [dict get $m slew]] [list [expr {1.1 * [dict get $m load]}]]]
    set tab [dict get $m table]
    set x [lindex [dict get $t "rising_edge non_unate" $tab] 0 0]
    set e [expr {($x - [dict get $k default_max_transition]) / [dict get $k default_max_transition]}]
    puts "  at 1.1 x max_capacitance: [format %.4g $x] ns ([format %+.2f%% [expr {100*$e}]])"
    expr {abs($e) > 0.02}
} -result 1

# --- the independent clock train (dfxtp_1, slew and load index 2 of the
# CLK->Q grid; the tables on three slews and loads of the grids)
set g [docap::kit::grid $k $fx Q CLK]
set sl [lindex [dict get $g slews] 2]; set ld [lindex [dict get $g loads] 2]
set pw [dict get [docap::seq::power::measure $k [list $fx] {0 2 6} {0 2 6}] $fx]
# D changes with CLK low (the clock's idle level: the master follows it)
# and, in the second train, with CLK high; 8 cycles, 5 Q toggles, 3 held
# rising edges, 5 D toggles
set idle {{{low 1}} {{low 1}} {{low 0}} {{low 1}} {{low 0}} {} {{low 1}} {{low 0}}}
set high {{{high 1}} {{high 1}} {{high 0}} {{high 1}} {{high 0}} {} {{high 1}} {{high 0}}}
set simi [docap::seq::power::check::simulate $k $fx -slew $sl -load $ld -period 8e-9 -pattern $idle]
set simh [docap::seq::power::check::simulate $k $fx -slew $sl -load $ld -period 8e-9 -pattern $high]
# tolerances, measured first: the idle train's halves and total -0.2 %,
# -1.8 %, -1.0 %; the other train's total -2.7 % (its halves are not
# compared: the master's flip falls at the clock's fall, the tables count
# it with the data edge)
set tol 0.03
set tolh 0.05
proc verdict {pw} {
    set ci [docap::seq::power::check::compare [docap::seq::power::check::predict $::k $::simi $pw]]
    set ch [docap::seq::power::check::compare [docap::seq::power::check::predict $::k $::simh $pw]]
    set ok [expr {abs([dict get $ci worst]) <= $::tol && abs([dict get $ch total err]) <= $::tolh}]
    return [list $ok [format "idle train: rise halves %+.2f %%, fall halves %+.2f %%, total %+.2f %%; other train total %+.2f %%" \
        [expr {100*[dict get $ci rise err]}] [expr {100*[dict get $ci fall err]}] [expr {100*[dict get $ci total err]}] [expr {100*[dict get $ch total err]}]]]
}

test seq_power-3.1 {clock trains against the sum of the tables (CLK's group per edge, Q's increments and 1/2 C Vdd^2 per Q toggle, D's group per edge, leakage per state and time): within 3 % per half and in total (D at CLK low), 5 % in total (D at CLK high)} -body {
    lassign [verdict $pw] ok msg
    puts "  $msg"
    set ok
} -result 1

# planted faults, each caught by the same verdict
proc scaled {pw o f} {
    set gs {}
    foreach gp [dict get $pw outputs $o internal_power] {
        dict for {n rows} [dict get $gp tables] { dict set gp tables $n [lmap r $rows {lmap x $r {expr {$x * $f}}}] }
        lappend gs $gp
    }
    dict set pw outputs $o internal_power $gs
    return $pw
}
test seq_power-3.2 {planted fault: Q's tables x2, caught} -body {
    lassign [verdict [scaled $pw Q 2.0]] ok msg
    puts "  Q x2: $msg"
    set ok
} -result 0

test seq_power-3.3 {planted fault: CLK's rise_power and fall_power swapped, caught} -body {
    set p2 $pw
    set ip [lindex [dict get $pw inputs CLK internal_power] 0]
    set t [dict get $ip tables]
    dict set ip tables [dict create rise_power [dict get $t fall_power] fall_power [dict get $t rise_power]]
    dict set p2 inputs CLK internal_power [list $ip]
    lassign [verdict $p2] ok msg
    puts "  CLK swapped: $msg"
    set ok
} -result 0

test seq_power-3.4 {planted fault: Q's tables hold the whole event (CLK's energy counted twice), caught} -body {
    set p2 $pw
    set ip [lindex [dict get $pw inputs CLK internal_power] 0]
    set gs {}
    foreach gp [dict get $pw outputs Q internal_power] {
        if {[dict get $gp related_pin] eq "CLK"} {
            dict for {n rows} [dict get $gp tables] {
                dict set gp tables $n [lmap s [dict get $gp index_1] r $rows {
                    set e [lindex [dict get $ip tables rise_power] [lsearch -real [dict get $ip index_1] $s]]
                    lmap x $r {expr {$x + $e}}
                }]
            }
        }
        lappend gs $gp
    }
    dict set p2 outputs Q internal_power $gs
    lassign [verdict $p2] ok msg
    puts "  full event: $msg"
    set ok
} -result 0

# a slow clock (4 ms period, Gear, the leakage decks' tolerances): the
# leakage is about 45 % of the energy; measured -0.4 % in total
set sims [docap::seq::power::check::simulate $k $fx -slew $sl -load $ld -period 4e-3 -slow 1 \
    -pattern {{{low 1}} {{low 0}} {} {{low 1}}}]
set tols 0.03
proc slowerr {pw} {
    dict get [docap::seq::power::check::compare [docap::seq::power::check::predict $::k $::sims $pw]] total err
}

test seq_power-4.1 {a slow clock train (leakage a visible share) against the tables: within 3 % in total} -body {
    set e [slowerr $pw]
    set w [docap::seq::power::check::predict $k $sims $pw]
    set lk [tcl::mathop::+ {*}[lmap x $w {dict get $x parts leakage}]]
    set all [tcl::mathop::+ {*}[lmap x $w {dict get $x predicted}]]
    puts "  slow train: total [format %+.2f%% [expr {100*$e}]], leakage [format %.0f%% [expr {100*$lk/$all}]] of the predicted energy"
    expr {abs($e) <= $tols}
} -result 1

test seq_power-4.2 {planted fault: leakage x2, caught by the slow train} -body {
    set p2 $pw
    dict set p2 leakage [lmap x [dict get $pw leakage] {dict replace $x value [expr {2 * [dict get $x value]}]}]
    set e [slowerr $p2]
    puts "  leakage x2: total [format %+.2f%% [expr {100*$e}]]"
    expr {abs($e) <= $tols}
} -result 0

# --- against the kit's tables (dfxtp_1 on its three slews and loads,
# dfrtp_1 whole)
set both [dict create $fx $pw $fr [dict get $data $fr]]
set es [docap::seq::power::compare::entries $ref $both]
set sum [docap::seq::power::compare::summary $es]
proc pct {x} { format "%.2f %%" [expr {100 * $x}] }

foreach {id cl what} {seq-power/input input "input pins" seq-power/output output "outputs (increments)" \
        seq-power/data data "data pins alone" seq-power/leakage leakage "leakage per state"} {
    test seq_power-5.$cl "$what against the kit: median abs error within 10 % (GAPS $id)" -body {
        set s [dict get $sum $cl]
        puts "  $what: median [pct [dict get $s median]] of [dict get $s count] (worst [pct [dict get $s worst]] at [dict get $s where])"
        docap::gaps::judge $id [expr {[dict get $s median] <= 0.10}] "[pct [dict get $s median]] median"
    } -match regexp -result {^(met|listed)$}
}

test seq_power-5.fault {planted fault: every table of ours x2 puts the input and output medians past 10 %} -body {
    set bad $both
    dict for {c d} $both {
        dict for {p pd} [dict get $d inputs] {
            dict set bad $c inputs $p internal_power [lmap ip [dict get $pd internal_power] {
                dict set ip tables [dict map {n r} [dict get $ip tables] {lmap x $r {expr {2 * $x}}}]
            }]
        }
        dict for {o od} [dict get $d outputs] { dict set bad $c outputs $o internal_power [dict get [scaled $d $o 2.0] outputs $o internal_power] }
    }
    set s [docap::seq::power::compare::summary [docap::seq::power::compare::entries $ref $bad]]
    list [expr {[dict get $s input median] > 0.10}] [expr {[dict get $s output median] > 0.10}]
} -result {1 1}

cleanupTests
