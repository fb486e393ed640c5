# power.test -- the power view and the limits (issue 14) on the sample of
# liberty.test (same cells, same decks, shared cache): internal power on
# every output and held input, leakage per state, max_transition,
# max_capacitance confirmed by a fresh run, the three-state output's
# capacitance, pg_pin groups; OpenSTA reads it silently, report_power
# gives non-zero internal and leakage power, report_check_types checks
# real limits; output internal power against the kit (25 % median,
# plain netlists); the energy window against a long one; the five-cell
# path's power against ngspice (10 %); a planted fault (the load's
# energy not subtracted) caught by a value; leakage at cold corners
# (Magic), its balance against the solve's resolution at Vdd, and a
# planted leak path it catches. Gated figures are tied to GAPS.md with
# docap::gaps::judge.
source [file join [file dirname [file normalize [info script]]] common.tcl]

set outdir [makeDirectory power]
set k [kit_tt]
set sample {clkinv_8 xnor2_1 mux2i_1 nor3_4 ebufn_2 nand2_1 buf_1}
docap::cells $sample
set data [docap::characterise]
set lib [studylib $outdir]
set libg [lindex [docap::liberty::parse [docap::liberty::readtext $lib]] 0]
set ref [dict get $k liberty]
proc cellg {c} {
    foreach g [docap::liberty::groups $::libg cell] {
        if {[lindex [dict get $g name] 0] eq "sky130_fd_sc_hd__$c"} { return $g }
    }
    error "no cell $c"
}
proc ping {g p} {
    foreach q [docap::liberty::groups $g pin] { if {[lindex [dict get $q name] 0] eq $p} { return $q } }
    error "no pin $p"
}

test power-1.1 {OpenSTA reads the power view with no warning} -body {
    docap::sta::check_liberty $lib
} -result {}

test power-1.2 {leakage_power for every input state, cell_leakage_power their mean, all positive} -body {
    set bad {}
    foreach c $sample {
        set g [cellg $c]
        set n [llength [dict get [docap::netlist::get $k sky130_fd_sc_hd__$c] inputs]]
        set vs [lmap x [docap::liberty::groups $g leakage_power] {docap::liberty::attr $x value}]
        set ws [lsort -unique [lmap x [docap::liberty::groups $g leakage_power] {docap::liberty::attr $x when}]]
        set mean [expr {[tcl::mathop::+ {*}$vs] / [llength $vs]}]
        set cl [docap::liberty::attr $g cell_leakage_power]
        if {[llength $vs] != (1 << $n) || [llength $ws] != (1 << $n)} { lappend bad "$c: [llength $vs] states" }
        if {abs($cl - $mean) > 1e-5 * $mean} { lappend bad "$c: cell_leakage_power $cl, mean $mean" }
        foreach v $vs { if {!($v > 0)} { lappend bad "$c: leakage $v" } }
    }
    set bad
} -result {}

test power-1.3 {internal_power on every output for every related pin of its timing, max_transition on every pin, pg_pins with bias pins} -body {
    set bad {}
    foreach c $sample {
        set g [cellg $c]
        foreach p [docap::liberty::groups $g pin] {
            set pn [lindex [dict get $p name] 0]
            if {[docap::liberty::attr $p max_transition ""] != [dict get $k default_max_transition]} { lappend bad "$c/$pn max_transition" }
            if {[docap::liberty::attr $p related_power_pin ""] ne "VPWR" || [docap::liberty::attr $p related_ground_pin ""] ne "VGND"} { lappend bad "$c/$pn related pins" }
            if {[docap::liberty::attr $p direction] ne "output"} continue
            set rel [lsort -unique [lmap t [docap::liberty::groups $p timing] {docap::liberty::attr $t related_pin}]]
            set prel [lsort -unique [lmap t [docap::liberty::groups $p internal_power] {docap::liberty::attr $t related_pin}]]
            if {$rel ne $prel} { lappend bad "$c/$pn internal_power for {$prel}, timing for {$rel}" }
            foreach ip [docap::liberty::groups $p internal_power] {
                if {![llength [docap::liberty::groups $ip rise_power]] && ![llength [docap::liberty::groups $ip fall_power]]} { lappend bad "$c/$pn empty group" }
            }
        }
        set pg [lmap x [docap::liberty::groups $g pg_pin] {list [lindex [dict get $x name] 0] [docap::liberty::attr $x pg_type] [docap::liberty::attr $x related_bias_pin ""]}]
        if {$pg ne {{VPWR primary_power VPB} {VGND primary_ground VNB} {VPB nwell {}} {VNB pwell {}}}} { lappend bad "$c pg_pins $pg" }
    }
    set bad
} -result {}

test power-1.4 {input internal power under when on held vectors only: nand2_1 A when !B, none on an inverter} -body {
    set a [ping [cellg nand2_1] A]
    set i [ping [cellg clkinv_8] A]
    list [lmap x [docap::liberty::groups $a internal_power] {docap::liberty::attr $x when}] \
        [llength [docap::liberty::groups $i internal_power]]
} -result {!B 0}

test power-1.5 {ebufn_2 Z: its own capacitance when disabled, within 10 % of the enabled input A's order (0.5-5 fF)} -body {
    set c [docap::liberty::attr [ping [cellg ebufn_2] Z] capacitance]
    puts "  ebufn_2 Z capacitance (disabled): $c pF"
    expr {$c > 0.0005 && $c < 0.005}
} -result 1

test power-2.1 {max_capacitance: our worst transition reaches max_transition there, a fresh run within 2 % (GAPS power/maxcap)} -body {
    set worst 0.0; set where ""
    dict for {cell d} $data {
        dict for {o od} [dict get $d outputs] {
            if {![dict exists $od maxcap]} continue
            set m [dict get $od maxcap]
            if {![dict get $m reached]} continue
            if {abs([dict get $m err]) > abs($worst)} { set worst [dict get $m err]; set where $cell/$o }
        }
    }
    puts "  max_capacitance: worst fresh-run error [format %.3f%% [expr {100*$worst}]] ($where)"
    docap::gaps::judge power/maxcap [expr {abs($worst) <= 0.02}] "[format %.3f%% [expr {100*$worst}]] at $where"
} -match regexp -result {^(met|listed)$}

test power-2.2 {max_capacitance below the grid's last load where our tables pass max_transition (the issue's buf/nor3 outputs)} -body {
    set n 0
    dict for {cell d} $data {
        dict for {o od} [dict get $d outputs] {
            if {[dict exists $od maxcap] && [dict get $od maxcap reached]} { incr n }
        }
    }
    expr {$n > 0}
} -result 1

set pathres ""
test power-3.1 {path5s: report_power gives internal, switching and leakage power; totals (at f, and leakage at a=0 and a=1) within 10 % of ngspice (GAPS power/path), each instance at f (GAPS power/path-instance)} -body {
    set ::pathres [docap::power::path::check -liberty $lib]
    set s [dict create internal 0 switching 0 leakage 0]
    dict for {n x} [dict get $::pathres dynamic] {
        if {$n eq "total"} continue
        foreach c {internal switching leakage} { dict set s $c [expr {[dict get $s $c] + [dict get $x $c]}] }
    }
    foreach key {dynamic static0 static1} {
        set t [dict get $::pathres $key total]
        puts "  path power $key: OpenSTA [dict get $t sta] W, ngspice [dict get $t spice] W, [format %.2f%% [expr {100*[dict get $t err]}]]"
    }
    set v [docap::gaps::judge power/path [expr {[dict get $::pathres worst] <= 0.10}] "worst [format %.2f%% [expr {100*[dict get $::pathres worst]}]]"]
    # each instance at f: its own supply against OpenSTA's instance total
    set wi 0.0; set wn ""
    dict for {n x} [dict get $::pathres dynamic] {
        if {$n ne "total" && abs([dict get $x err]) > abs($wi)} { set wi [dict get $x err]; set wn $n }
    }
    puts "  path power per instance at f: worst [format %.2f%% [expr {100*$wi}]] ($wn); [join [lmap {n x} [dict get $::pathres dynamic] {
        expr {$n eq "total" ? [continue] : "$n [format %+.2f%% [expr {100*[dict get $x err]}]]"}
    }] {, }]"
    set vi [docap::gaps::judge power/path-instance [expr {abs($wi) <= 0.10}] "worst [format %.2f%% [expr {100*$wi}]] ($wn)"]
    list [expr {[dict get $s internal] > 0}] [expr {[dict get $s switching] > 0}] [expr {[dict get $s leakage] > 0}] $v $vi
} -match regexp -result {^1 1 1 (met|listed) (met|listed)$}

test power-3.2 {report_check_types checks real limits: a 0.2 pF load and 2 ns inputs violate both} -body {
    set s [docap::deck::fill_file sta_read.tcl [dict create LIB [file normalize $lib]]]
    append s "\nread_verilog [file join $::repo tests cases path5s.v]\nlink_design path5s\nset_load 0.2 \[get_ports z\]\nset_input_transition 2.0 \[all_inputs\]\nreport_check_types -max_slew -max_capacitance -violators\n"
    set out [docap::sta::run_sta $s $lib]
    list [regexp {max slew} $out] [regexp {max capacitance} $out] [regexp {VIOLATED} $out]
} -result {1 1 1}

test power-4.1 {output and input internal power against the kit: median |err| <= 25 % on plain netlists (GAPS power/sample/spice/output, .../input)} -body {
    set r [docap::compare::power::run $ref [dict create spice $lib] "" -gate {spice 0.25} -gaps power/sample]
    set s [dict get $r spice]
    puts "  internal power vs kit: output median [format %.2f%% [expr {100*[dict get $s out median]}]] ([dict get $s out count]), input median [format %.2f%% [expr {100*[dict get $s in median]}]], leakage ratio median [format %.3f [dict get $s leak median]]"
    list [dict get $s out_verdict] [dict get $s in_verdict]
} -match regexp -result {^(met|listed) (met|listed)$}

test power-4.2 {planted fault: the load's energy not subtracted is caught by the compare's median} -body {
    rename ::docap::power::arcenergy ::docap::power::arcenergy_ok
    proc ::docap::power::arcenergy {kit jobs meta vals} {
        set res [::docap::power::arcenergy_ok $kit $jobs $meta $vals]
        set vdd [dict get $kit vdd]
        set f [expr {0.5 * [dict get $kit cap_scale] * $vdd * $vdd / [::docap::power::escale $kit]}]
        set out {}
        foreach job $jobs per $res {
            dict for {vi tabs} $per {
                dict for {n rows} $tabs {
                    dict set per $vi $n [lmap r $rows {lmap x $r l [dict get $job loads] {expr {$x + $f * $l}}}]
                }
            }
            lappend out $per
        }
        return $out
    }
    try {
        set bad [docap::characterise::cells $k [lmap c $sample {docap::kit::fullname $k $c}]]
    } finally {
        rename ::docap::power::arcenergy {}
        rename ::docap::power::arcenergy_ok ::docap::power::arcenergy
    }
    set badlib [docap::liberty::write $k spice $bad [file join $outdir fault.lib]]
    set r [docap::compare::power::run $ref [dict create fault $badlib] ""]
    set m [dict get $r fault out median]
    puts "  planted fault: median [format %.1f%% [expr {100*$m}]]"
    expr {$m > 0.25}
} -result 1

test power-5.1 {energy window against a long one on nand2_1 and ebufn_2: combinational arcs and input pins within 2 % of the event's energy (GAPS power/window), three-state arcs (GAPS power/window-three-state)} -body {
    set ws [docap::power::window::study $k [lmap c {nand2_1 ebufn_2} {docap::kit::fullname $k $c}] {0 6}]
    set res {}
    foreach {id key} {power/window worst_out power/window-three-state worst_z} {
        lassign [dict get $ws $key] where e
        set ok [expr {abs($e) <= 0.02}]
        if {$key eq "worst_out"} {
            lassign [dict get $ws worst_in] wi ei
            set ok [expr {$ok && abs($ei) <= 0.02}]
            append where "; inputs [format %.3f%% [expr {100*$ei}]] at $wi"
        }
        puts "  window $key: [format %.3f%% [expr {100*$e}]] at $where"
        lappend res [docap::gaps::judge $id $ok "[format %.3f%% [expr {100*$e}]] at $where"]
    }
    set res
} -match regexp -result {^(met|listed) (met|listed)$}

# Leakage read at the 0 V sources (docap::power::leakage): at a cold slow
# corner the supplies' own currents carry the rounding of the pfets'
# body resistors at Vdd (-2.7e-16 W read for clkinv_8 !A, which refused
# the corner); the ground side is stable across the gmin pairs
set kc [docap::kit -pdk sky130A -lib sky130_fd_sc_hd -corner ss_n40C_1v40 -netlist magic]
set cinv [docap::kit::fullname $kc clkinv_8]

test power-6.1 {leakage at ss_n40C_1v40 (Magic): clkinv_8 positive in both states, the deck's gmin pair and the fallback pair within 1 % of each other} -body {
    set a [dict get [docap::power::leakage::states $kc [list $cinv]] $cinv]
    lassign [docap::power::leakage::deck $kc $cinv $docap::power::leakage::fallback] text ins srcs keys
    set r [lindex [docap::ngspice::run [list $text] "leakage, fallback pair"] 0]
    set b [docap::power::leakage::Judge $kc $r [list $cinv $ins $srcs $keys 2]]
    set bad {}
    foreach x $a y $b {
        set va [dict get $x value]; set vb [dict get $y value]
        puts "  clkinv_8 [docap::liberty::when [dict get $x side]]: [format %.4g $va] / [format %.4g $vb] nW"
        if {!($va > 0) || abs($va - $vb) > 0.01 * $va} { lappend bad "[dict get $x side]: $va $vb" }
    }
    set bad
} -result {}

test power-6.2 {planted fault: a leakage run whose ground current is lost (VGND's column zeroed) does not balance and is an error naming the deck} -body {
    lassign [docap::power::leakage::deck $kc $cinv] text ins srcs keys
    set r [lindex [docap::ngspice::run [list $text] "leakage"] 0]
    set g [lsearch -exact $srcs VVGND]
    set lines {}
    foreach line [split [dict get $r text] \n] {
        if {[regexp {^DOCAP l} $line]} { set line [lreplace $line [expr {$g + 2}] [expr {$g + 2}] 0] }
        lappend lines $line
    }
    dict set r text [join $lines \n]
    list [catch {docap::power::leakage::Judge $kc $r [list $cinv $ins $srcs $keys 2]} msg] [regexp {does not balance} $msg] [regexp {in deck \S+deck\.sp} $msg]
} -result {1 1 1}

# The balance of the two sides judged against what the solve resolves at
# Vdd (docap::power::leakage::Resolution), not a fixed current: o311ai_4
# on the Magic netlist at ss_n40C_1v60, whose n-well reads +1.24e-15 A
# where the 0 V side takes 1.4e-17 A (the rounding across its 20 pfets'
# body networks), balances; the same deck with a leak path to node 0,
# past every source, does not.
set ks [docap::kit -pdk sky130A -lib sky130_fd_sc_hd -corner ss_n40C_1v60 -netlist magic]
set co [docap::kit::fullname $ks o311ai_4]
lassign [docap::power::leakage::deck $ks $co] otext oins osrcs okeys

test power-6.3 {o311ai_4 at ss_n40C_1v60 (Magic): every state balances within 10 % and the solve's resolution at Vdd; 32 states, all positive} -body {
    set r [lindex [docap::ngspice::run [list $otext] "leakage"] 0]
    set l [docap::power::leakage::Judge $ks $r [list $co $oins $osrcs $okeys 2]]
    set res [docap::power::leakage::Resolution $ks $co [lrange $osrcs 0 1] [dict get $r deck]]
    set worst 0.0
    dict for {key is} [docap::ngspice::values $r [concat {*}[dict values $okeys]] [llength $osrcs]] {
        set m [expr {abs([tcl::mathop::+ {*}$is])}]
        if {$m > $worst} { set worst $m }
    }
    puts "  o311ai_4 ss_n40C_1v60 Magic: worst sum of the sources' currents [format %.4g $worst] A, resolution [format %.4g [dict get $res current]] A ([dict get $res devices] devices on the supplies)"
    list [llength $l] [llength [lmap s $l {expr {[dict get $s value] > 0 ? 1 : [continue]}}]]
} -result {32 32}

test power-6.4 {planted leak path: the same deck with 1e-14 A drawn from Y to node 0, seen by no source, does not balance; the error names the currents compared} -body {
    set vdd [dict get $ks vdd]
    set line "VZO_Y zo_Y 0 0\n"
    if {[string first $line $otext] < 0} { error "no output hold in the deck" }
    set planted [string map [list $line "${line}RLEAK Y 0 [expr {$vdd / 1e-14}]\n"] $otext]
    set r [lindex [docap::ngspice::run [list $planted] "leakage, planted leak path"] 0]
    list [catch {docap::power::leakage::Judge $ks $r [list $co $oins $osrcs $okeys 2]} msg] \
        [regexp {does not balance: the supplies deliver \S+ A \(VVPWR \S+, VVPB \S+\) and the other sources take \S+ A \(VVGND} $msg] \
        [regexp {A apart, more than the \S+ A allowed} $msg]
} -result {1 1 1}

cleanupTests
