# sspfet_cards.tcl --
#
#	The devices behind the readings of scripts/sspfet.tcl: the bins of
#	the cells' pfet_01v8_hvt and nfet_01v8 sizes in the discrete model
#	files and their parameters (text), the continuous set's corner
#	switches, the devices as ngspice evaluates them in the cells
#	(docap::analytic), and a lone pfet_01v8_hvt at the bin edges in
#	plain ngspice.

# sspfet::cards --
#
#	The bins of a model file.
#
# Arguments:
#	path	a discrete model file (sky130_fd_pr__<dev>__<sec>.pm3.spice)
#
# Results:
#	A list of dicts: name, params (lower-case name -> the nominal
#	value: the number an expression starts with).

proc sspfet::cards {path} {
    set out {}
    set cur {}
    foreach l [split [docap::ngspice::Read $path] \n] {
        if {[regexp {^\.model\s+(\S+)} $l -> name]} {
            if {[dict size $cur]} { lappend out $cur }
            set cur [dict create name $name params [dict create]]
            continue
        }
        if {![dict size $cur] || ![string match +* $l]} {
            if {[dict size $cur] && ![string match {\**} $l] && [string trim $l] ne ""} {
                lappend out $cur; set cur {}
            }
            continue
        }
        foreach {- k v} [regexp -all -inline {([A-Za-z0-9_]+)\s*=\s*(\{[^\}]*\}|\S+)} $l] {
            set v [string trim $v "{}"]
            if {[regexp {^\s*([-+]?[0-9.]+(?:[eE][-+]?[0-9]+)?)} $v -> num]} { set v $num }
            dict set cur params [string tolower $k] $v
        }
    }
    if {[dict size $cur]} { lappend out $cur }
    if {![llength $out]} { error "sspfet::cards: no .model in $path" }
    return $out
}

# sspfet::bin --
#
#	The bin a size falls in by the file's ranges (min <= x < max).
#
# Arguments:
#	cards	the bins (sspfet::cards)
#	w, l	the size (m)
#
# Results:
#	The bin's dict, or {} when none holds the size.

proc sspfet::bin {cards w l} {
    foreach c $cards {
        set p [dict get $c params]
        if {![dict exists $p lmin]} continue
        if {$l >= [dict get $p lmin] && $l < [dict get $p lmax] && $w >= [dict get $p wmin] && $w < [dict get $p wmax]} {
            return $c
        }
    }
    return {}
}

# sspfet::readcards --
#
#	The model-card facts read from the kit's files, kept in the data:
#	cards (dev -> section -> W -> the bin's name, ranges and
#	parameters), bins015 (dev -> section -> {name wmin wmax vth0} of
#	every bin holding L 0.15 um), contcards (section -> the continuous
#	set's corner switches at corner_factor = 1) and contpfet (active
#	and commented lines of the continuous pfet_01v8_hvt instance).
#
# Results:
#	None.

proc sspfet::readcards {} {
    variable D
    set kd [docap::kit -corner tt_025C_1v80 -netlist spice -models discrete]
    set spice [file join [dict get $kd pdkdir] libs.ref sky130_fd_pr spice]
    set keys {toxe toxm vth0 k2 voff nfactor u0 ua ub vsat lint wint dlc dwc cgso cgdo a0 ags pclm eta0 kt1 ute}
    foreach dev {pfet_01v8_hvt nfet_01v8} sizes {{1.0 0.79} {0.65 0.52}} {
        foreach sec {tt ss sf fs ff} {
            set c [cards [file join $spice sky130_fd_pr__${dev}__$sec.pm3.spice]]
            foreach w $sizes {
                set b [bin $c [expr {$w * 1e-6}] 0.15e-6]
                if {![dict size $b]} { puts "sspfet: no bin of $dev $sec W=$w"; continue }
                set p [dict get $b params]
                dict set D cards $dev $sec $w name [dict get $b name]
                foreach k [concat {lmin lmax wmin wmax} $keys] {
                    if {[dict exists $p $k]} { dict set D cards $dev $sec $w $k [dict get $p $k] }
                }
            }
            set bl {}
            foreach b $c {
                set p [dict get $b params]
                if {![dict exists $p lmin] || 0.15e-6 < [dict get $p lmin] || 0.15e-6 >= [dict get $p lmax]} continue
                lappend bl [list [dict get $b name] [dict get $p wmin] [dict get $p wmax] [dict get $p vth0]]
            }
            dict set D bins015 $dev $sec $bl
        }
    }
    # the continuous set's corner switches of these devices, and which
    # of its pfet_01v8_hvt instance's lines are in force
    set kc [docap::kit -corner tt_025C_1v80 -netlist spice -models continuous]
    set cdir [file join [file dirname [dict get $kc model_lib]] continuous]
    foreach sec {tt ss sf fs ff} {
        foreach l [split [docap::ngspice::Read [file join $cdir parameters_fet_$sec.spice]] \n] {
            if {[regexp {^\.param\s+(sw_\S+)\s*=\s*\{([-0-9.e]+)\+corner_factor\*([-0-9.e]+)\}} $l -> n a b]} {
                if {[string match *pfet_01v8_hvt $n] || [string match *nfet_01v8 $n] || $n in {sw_tox_lv_corner sw_polycd sw_activecd}} {
                    dict set D contcards $sec $n [expr {$a + $b}]
                }
            }
        }
    }
    set in 0
    set active {}; set commented {}
    foreach l [split [docap::ngspice::Read [file join $cdir models_fet.spice]] \n] {
        if {[string match "Msky130_fd_pr__pfet_01v8_hvt *" $l]} { set in 1; continue }
        if {!$in} continue
        if {[regexp {^\+\s*(\w+)\s*=} $l -> n]} {
            lappend active $n
        } elseif {[regexp {^\*\s*\+\s*(\w+)\s*=} $l -> n]} {
            lappend commented $n
        } else break
    }
    dict set D contpfet [dict create active $active commented $commented]
    save
}

# sspfet::devices --
#
#	The devices of inv_1 (pfet W 1.0, nfet W 0.65) and buf_1 (pfet W
#	0.79, nfet W 0.52), L 0.15 um, as ngspice evaluates them under a
#	kit: docap::analytic::modelcards (show/showmod at the op point, all
#	inputs low) and docap::analytic::idsat (a lone device at |Vgs| =
#	|Vds| = Vdd). Kept in the data under dev (once a key); a cell whose
#	cards are not read is kept under devfailed.
#
# Arguments:
#	key	the reading's key
#	open	docap::kit arguments
#	change	dict replace arguments applied to the kit, or {}
#
# Results:
#	None.

proc sspfet::devices {key open {change {}}} {
    variable o
    variable D
    if {[dict exists $D dev $key]} return
    set k [docap::kit {*}$open -netlist spice -jobs [dict get $o jobs]]
    if {[llength $change]} { set k [dict replace $k {*}$change] }
    foreach cell {inv_1 buf_1} {
        set full [docap::kit::fullname $k $cell]
        if {[catch {docap::analytic::modelcards $k $full} mc]} {
            puts "sspfet: devices $key $cell failed: $mc"
            dict set D devfailed $key $cell $mc
            save
            continue
        }
        set id [dict get [docap::analytic::idsat $k $full] devices]
        dict for {dn d} [dict get $mc devices] {
            set w [format %.2f [expr {[dict get $d w] * 1e6}]]
            dict set D dev $key [dict get $d type] $w [dict create \
                toxe [dict get $d card toxe] vth0 [dict get $d card vth0] \
                vth [dict get $mc vectors 0 vth $dn] u0 [dict get $d u0] \
                weff [dict get $d inst weff] leff [dict get $d inst leff] \
                cgso [dict get $d card cgso] idsat [dict get $id $dn idsat]]
        }
    }
    puts "sspfet: devices $key"
    save
}

# sspfet::loneidsat --
#
#	Idsat of a lone pfet_01v8_hvt (|Vgs| = |Vds| = Vdd, Vbs = 0, L 0.15
#	um) in plain ngspice with the kit's discrete library, in ngspice's
#	default mode (no .spiceinit; in docap's hsa mode a width 0.1 %
#	below a bin edge finds no bin at all). The deck is written under
#	<out>/binedge.
#
# Arguments:
#	sec	the library's section
#	temp	temperature (C)
#	vdd	supply (V)
#	w	width (um)
#
# Results:
#	The current (A); an error when ngspice prints none.

proc sspfet::loneidsat {sec temp vdd w} {
    variable o
    set dir [file join [dict get $o out] binedge]
    file mkdir $dir
    set kd [docap::kit -corner tt_025C_1v80 -netlist spice -models discrete]
    set deck [file join $dir [string map {. p - m} "p_${sec}_${temp}_${vdd}_$w"].sp]
    docap::util::write_atomic $deck [join [list "* lone pfet_01v8_hvt" \
        ".lib \"[dict get $kd model_lib]\" $sec" ".option scale=1e-6" ".temp $temp" \
        "X1 d 0 vp vp sky130_fd_pr__pfet_01v8_hvt w=$w l=0.15" "vp vp 0 $vdd" "vd d 0 0" \
        ".control" "op" "let ida = abs(i(vd))" "echo \"SSPFET \$&ida\"" ".endc" ".end"] \n]\n
    set log [exec [docap::ngspice::binary] -b $deck 2>@1]
    if {![regexp {SSPFET (\S+)} $log -> v] || ![string is double -strict $v] || $v <= 0} {
        error "sspfet::loneidsat: no current in $deck: [string range $log 0 400]"
    }
    return $v
}

# sspfet::devicefacts --
#
#	Section 4 of the report: the cells' pfet (W 1.0) and nfet (W 0.65)
#	at tt, at the focus corners, with the tt section at the same
#	temperature and supply, and with delvto; then the ss card against
#	the tt card at the same conditions.
#
# Arguments:
#	D0	the delvto value shown ("" for none)
#
# Results:
#	{lines summary}: the report's lines, and a conclusion line.

proc sspfet::devicefacts {D0} {
    variable o
    variable D
    set focus [dict get $o focus]
    set L [list "## 4. The devices as ngspice evaluates them" "" \
        "docap::analytic::modelcards (op point: show/showmod) and docap::analytic::idsat (a lone device at |Vgs| = |Vds| = Vdd, Vbs = 0): pfet_01v8_hvt W 1.0 um (inv_1, nand2_1), nfet_01v8 W 0.65 um, L 0.15 um. vth is |vth|; Idsat in µA; / tt: against the same set's tt_025C_1v80. Other widths: the detail tables." "" \
        "| set | reading | pfet toxe nm | pfet vth V | pfet leff um | pfet Idsat | pfet / tt | nfet Idsat | nfet / tt |" \
        "|---|---|---:|---:|---:|---:|---:|---:|---:|"]
    foreach set {discrete continuous} {
        set tt [list $set tt_025C_1v80]
        set keys [list $tt]
        foreach c $focus {
            lappend keys [list $set $c section tt] [list $set $c]
            if {$set eq "discrete" && $D0 ne ""} { lappend keys [list $set $c dvt $D0] }
        }
        foreach key $keys {
            if {[dev $key p 1.00 idsat] eq "" || [dev $key n 0.65 idsat] eq ""} {
                lappend L "| $set | [lrange $key 1 end] | not read | | | | | | |"
                continue
            }
            lappend L "| $set | [lrange $key 1 end] | [format %.3f [expr {[dev $key p 1.00 toxe] * 1e9}]] | [format %.4f [dev $key p 1.00 vth]] | [format %.4f [expr {[dev $key p 1.00 leff] * 1e6}]] | [format %.1f [expr {[dev $key p 1.00 idsat] * 1e6}]] | [format %.3f [expr {[dev $key p 1.00 idsat] / [dev $tt p 1.00 idsat]}]] | [format %.1f [expr {[dev $key n 0.65 idsat] * 1e6}]] | [format %.3f [expr {[dev $key n 0.65 idsat] / [dev $tt n 0.65 idsat]}]] |"
        }
    }
    lappend L "" "The ss card against the tt card at the same temperature and supply (reading \`section tt\`), pfet W 1.0:" "" \
        "| set | corner | \\|Vth\\| ss − tt (mV) | toxe ss / tt | Leff ss − tt (nm) | Idsat ss / tt | delvto $D0 V: \\|Vth\\| − tt (mV) | Idsat / tt |" \
        "|---|---|---:|---:|---:|---:|---:|---:|"
    set summary {}
    foreach set {discrete continuous} {
        foreach c $focus {
            set s [list $set $c]; set t [list $set $c section tt]; set k [list $set $c dvt $D0]
            if {[dev $s p 1.00 idsat] eq "" || [dev $t p 1.00 idsat] eq ""} continue
            set f [list [format %+.1f [expr {1e3 * ([dev $s p 1.00 vth] - [dev $t p 1.00 vth])}]] \
                [format %.4f [expr {[dev $s p 1.00 toxe] / [dev $t p 1.00 toxe]}]] \
                [format %+.1f [expr {1e9 * ([dev $s p 1.00 leff] - [dev $t p 1.00 leff])}]] \
                [format %.3f [expr {[dev $s p 1.00 idsat] / [dev $t p 1.00 idsat]}]] - -]
            if {$set eq "discrete" && [dev $k p 1.00 idsat] ne ""} {
                lset f 4 [format %+.1f [expr {1e3 * ([dev $k p 1.00 vth] - [dev $t p 1.00 vth])}]]
                lset f 5 [format %.3f [expr {[dev $k p 1.00 idsat] / [dev $t p 1.00 idsat]}]]
            }
            lappend L "| $set | $c | [join $f { | }] |"
            lappend summary "$set at $c: |Vth| [lindex $f 0] mV, toxe ×[lindex $f 1], Leff [lindex $f 2] nm, Idsat ×[lindex $f 3][expr {[lindex $f 5] ne "-" ? " (×[lindex $f 5] with delvto $D0 V)" : ""}]"
        }
    }
    if {[dict exists $D contpfet]} {
        lappend L "" "The continuous set's pfet_01v8_hvt instance (\`continuous/models_fet.spice\`): in force [join [dict get $D contpfet active] {, }]; commented out [join [dict get $D contpfet commented] {, }]."
    }
    lappend L ""
    return [list $L "- The ss pfet_01v8_hvt card against the tt card, same temperature and supply: [join $summary {; }]."]
}

# sspfet::binfacts --
#
#	Section 5 of the report: the bins of the cells' widths (by the
#	file's ranges, and the one whose vth0 equals ngspice's showmod
#	vth0), the readings with the width times 0.99999, and a lone pfet
#	across each edge.
#
# Results:
#	{lines summary}

proc sspfet::binfacts {} {
    variable o
    variable D
    set L [list "## 5. Bins" ""]
    if {[dict exists $D cards]} {
        foreach dev {pfet_01v8_hvt nfet_01v8} t {p n} {
            dict for {w p} [dict get $D cards $dev tt] {
                set at {}
                foreach sec {tt ss} key {{discrete tt_025C_1v80} {discrete ss_n40C_1v60}} {
                    set x [dev $key $t [format %.2f $w] vth0]
                    if {$x eq "" || ![dict exists $D bins015 $dev $sec]} continue
                    set names {}
                    foreach b [dict get $D bins015 $dev $sec] {
                        if {abs([lindex $b 3] - $x) <= 5e-6 * abs($x)} { lappend names [regsub {^.*__} [lindex $b 0] {}] }
                    }
                    lappend at "$sec [join $names {, }]"
                }
                lappend L "- $dev W $w: by the file's ranges [regsub {^.*__} [dict get $p name] {}] (W [format %.4g [expr {[dict get $p wmin] * 1e6}]]-[format %.4g [expr {[dict get $p wmax] * 1e6}]], L [format %.4g [expr {[dict get $p lmin] * 1e6}]]-[format %.4g [expr {[dict get $p lmax] * 1e6}]]); the bin whose vth0 is ngspice's showmod vth0: [join $at {; }]."
            }
        }
    }
    set dmax 0.0; set n 0
    foreach c [dict get $o sscorners] {
        foreach ttk {{discrete tt_025C_1v80} {discrete tt_025C_1v80 wbin}} {
            set m1 [medians [list discrete $c wbin] $c $ttk]
            set m0 [medians [list discrete $c] $c {discrete tt_025C_1v80}]
            if {![dict size $m1] || ![dict size $m0]} continue
            incr n
            dict for {tab v} $m1 { set dmax [expr {max($dmax, abs($v - [dict get $m0 $tab]))}] }
        }
    }
    set failed [expr {[dict exists $D failed] ? [lsearch -all -inline -glob [dict keys [dict get $D failed]] {* wbin *}] : {}}]
    set moved [expr {100 * $dmax < 0.005 ? "by less than 0.01 points" : "by at most [format %.2f [expr {100 * $dmax}]] points"}]
    lappend L "- The pfet width × 0.99999 (at ss only, and at ss and tt): $n readings, every median moves $moved. [llength $failed] readings with × 0.999 or × 0.99 failed in docap's decks[expr {[llength $failed] ? " ([why [lindex $failed 0]])" : ""}]." ""
    set steps {}
    if {[dict exists $D binedge]} {
        lappend L "A lone pfet_01v8_hvt in plain ngspice (default mode), Idsat in µA at each width and 0.1 % below, L 0.15 um:" "" \
            "| section, T, Vdd | W 1.0 | W 0.999 | step % | W 0.84 | W 0.839 | step % | W 0.79 | W 0.789 | step % |" \
            "|---|---:|---:|---:|---:|---:|---:|---:|---:|---:|"
        dict for {cond ws} [dict get $D binedge] {
            set r "| [join $cond {, }] |"
            foreach {a b} {1.0 0.999 0.84 0.839 0.79 0.789} {
                set s [expr {100.0 * ([dict get $ws $b] / [dict get $ws $a] - 1)}]
                lappend steps [expr {abs($s)}]
                append r " [format %.2f [expr {[dict get $ws $a] * 1e6}]] | [format %.2f [expr {[dict get $ws $b] * 1e6}]] | [format %+.2f $s] |"
            }
            lappend L $r
        }
        lappend L ""
    }
    set mx [expr {[llength $steps] ? [format %.2f [tcl::mathfunc::max {*}$steps]] : "-"}]
    return [list $L "- Bins: a lone pfet's Idsat steps by at most $mx % across a bin edge; the width × 0.99999 moves every median $moved."]
}

# sspfet::carddetail --
#
#	The detail tables of the model cards (the bin of each cell width
#	and its parameters, the continuous set's switches) and of every
#	device reading, with the devices not read.
#
# Results:
#	A list of Markdown lines.

proc sspfet::carddetail {} {
    variable D
    set L {}
    if {[dict exists $D cards]} {
        lappend L "## 6. Model cards (discrete: the bin each cell width falls in, L 0.15 um)" "" \
            "The bin by the file's ranges (min <= W < max); the bin's base values, without its l/w/p terms." ""
        set keys {toxe vth0 k2 voff nfactor u0 ua ub vsat lint wint dlc dwc cgso}
        foreach dev {pfet_01v8_hvt nfet_01v8} {
            lappend L "### $dev" "" "| section | W um | bin | [join $keys { | }] |" "|---|---|---|[string repeat ---:| [llength $keys]]"
            dict for {sec ws} [dict get $D cards $dev] {
                dict for {w p} $ws {
                    set b "[regsub {^.*__} [dict get $p name] {}] (W [format %.4g [expr {[dict get $p wmin] * 1e6}]]-[format %.4g [expr {[dict get $p wmax] * 1e6}]])"
                    lappend L "| $sec | $w | $b | [join [lmap k $keys { expr {[dict exists $p $k] ? [dict get $p $k] : "-"} }] { | }] |"
                }
            }
            lappend L ""
        }
    }
    if {[dict exists $D contcards]} {
        set secs [dict keys [dict get $D contcards]]
        lappend L "### continuous set: corner switches (value at corner_factor = 1)" "" \
            "| parameter | [join $secs { | }] |" "|---|[string repeat ---:| [llength $secs]]"
        foreach n [dict keys [dict get $D contcards tt]] {
            lappend L "| $n | [join [lmap s $secs { format %.5g [dict get $D contcards $s $n] }] { | }] |"
        }
        lappend L ""
    }
    if {[dict exists $D dev]} {
        lappend L "## 7. The devices as ngspice evaluates them (op point; Idsat at |Vgs| = |Vds| = Vdd, Vbs = 0)" "" \
            "Idsat / tt: against the same set's tt_025C_1v80." "" \
            "| set | reading | device | W um | toxe nm | vth V | u0 cm2/Vs | weff um | leff um | Idsat uA | Idsat / tt |" \
            "|---|---|---|---:|---:|---:|---:|---:|---:|---:|---:|"
        dict for {key td} [dict get $D dev] {
            set set [lindex $key 0]
            foreach t {p n} {
                foreach w [lsort -real -decreasing [dict keys [dict get $td $t]]] {
                    set v [dict get $td $t $w]
                    set r [dict get $D dev [list $set tt_025C_1v80] $t $w idsat]
                    lappend L "| $set | [lrange $key 1 end] | [expr {$t eq "p" ? "pfet_01v8_hvt" : "nfet_01v8"}] | $w | [format %.4f [expr {[dict get $v toxe] * 1e9}]] | [format %.4f [dict get $v vth]] | [format %.1f [expr {[dict get $v u0] * 1e4}]] | [format %.4f [expr {[dict get $v weff] * 1e6}]] | [format %.4f [expr {[dict get $v leff] * 1e6}]] | [format %.1f [expr {[dict get $v idsat] * 1e6}]] | [format %.3f [expr {[dict get $v idsat] / $r}]] |"
                }
            }
        }
        if {[dict exists $D devfailed]} {
            lappend L "" "Not read:"
            dict for {key cd} [dict get $D devfailed] {
                dict for {cell e} $cd { lappend L "- [join $key { }] $cell: [regsub -all {/\S*/} [lindex [split $e \n] 0] {}]" }
            }
        }
        lappend L ""
    }
    return $L
}
