# sspfet.tcl --
#
#	The ss residual of the pull-up (pfet_01v8_hvt) on the plain netlists,
#	in the ratio view: for each point
#	    (ours at the ss reading / ours at tt_025C_1v80)
#	  / (kit's ss table / kit's tt_025C_1v80 table)
#	same cell, arc, table and grid position [i,j] (the kit's slew and
#	load indices 1, 3, 5: 3x3). The plain netlist's missing wiring
#	cancels in the ratio. Cells inv_1, nand2_1 (A->Y), buf_1 (A->X).
#	Measurement only: lib/ is used as it is.
#
#	Steps:
#	  residual  every shipped ss corner, both model sets
#	  sections  ss_n40C_1v60 and ss_n40C_1v28, discrete set, with the
#	            model library's other sections in place of ss
#	  temp      the same two corners at -40..25 C (discrete)
#	  vdd       the same two corners at other supplies (discrete)
#	  hybrid    a model library made here: the discrete ss section with
#	            pfet_01v8_hvt's card taken from another section (sf)
#	  dvt       a model library made here: the discrete ss section with
#	            delvto on the pfet_01v8_hvt instance, every ss corner
#	  mulu0     the same with mulu0 (the pfet's mobility scaled)
#	  wbin      the pfet width times 0.99999: the bin below the edge
#	  binedge   a lone pfet's Idsat at each width and 0.1 % below (plain ngspice)
#	  devices   toxe, vth, u0, weff, leff, Idsat of the cells' devices (ngspice)
#	  cards     the bins of the cells' pfet/nfet sizes and their
#	            parameters in tt and ss of both sets (text only)
#	  report    markdown tables to <out>/tables.md
#
#	DOCAP_CACHE=/work/runs/sspfet/cache taskset -c 6,7 \
#	  tclsh scripts/sspfet.tcl ?-steps {...}? ?-out /work/runs/sspfet? ?-jobs 2?

set here [file dirname [file normalize [info script]]]
set repo [file dirname $here]
lappend auto_path [file join $repo lib]
package require docap

set o [docap::util::parseargs sspfet.tcl [dict create \
    steps {residual sections temp vdd hybrid dvt mulu0 wbin binedge cards devices report} \
    out /work/runs/sspfet jobs 2 \
    cells {inv_1 nand2_1 buf_1} \
    sscorners {ss_100C_1v40 ss_100C_1v60 ss_n40C_1v28 ss_n40C_1v35 ss_n40C_1v40 ss_n40C_1v44 ss_n40C_1v60 ss_n40C_1v76} \
    focus {ss_n40C_1v60 ss_n40C_1v28} \
    sections {ss sf fs tt ff ll hh hl lh ss_mm sf_mm fs_mm} \
    temps {-40 -30 -25 -20 -15 -10 -5 0 25} \
    dvts {0.01 0.02 0.03 0.04 0.045 0.05} \
    mulu0s {1.1 1.2} \
    wbins {0.99999 0.999 0.99} \
    vdds {ss_n40C_1v60 {1.50 1.55 1.60 1.65 1.70} ss_n40C_1v28 {1.20 1.24 1.28 1.32 1.36}}] $argv]
set out [dict get $o out]
set jobs [dict get $o jobs]
set datafile [file join $out sspfet.data]
set D [dict create]
if {[file exists $datafile]} { set f [open $datafile]; set D [read $f]; close $f }
proc save {} { file mkdir [file dirname $::datafile]; docap::util::write_atomic $::datafile $::D }

set tables {cell_rise rise_transition cell_fall fall_transition}
set idx {1 3 5}

# the output pin and related input of each cell's arc
proc arcpins {cell} { return [expr {$cell eq "buf_1" ? {X A} : {Y A}}] }

# the kit's grid of a cell at a shipped corner, at indices 1 3 5
proc grid3 {kit cell} {
    lassign [arcpins $cell] pin rel
    set g [docap::kit::grid $kit [docap::kit::fullname $kit $cell] $pin $rel]
    return [dict create slews [lmap i $::idx { lindex [dict get $g slews] $i }] \
        loads [lmap i $::idx { lindex [dict get $g loads] $i }]]
}

# the kit's table values at the 3x3 positions: table -> 9 values
proc kitvalues {kit cell} {
    lassign [arcpins $cell] pin rel
    set c [docap::liberty::cellblock [dict get $kit liberty] [docap::kit::fullname $kit $cell]]
    set res [dict create]
    foreach p [docap::liberty::groups $c pin] {
        if {[lindex [dict get $p name] 0] ne $pin} continue
        foreach t [docap::liberty::groups $p timing] {
            if {[docap::liberty::attr $t related_pin ""] ne $rel} continue
            foreach tab $::tables {
                set g [lindex [docap::liberty::groups $t $tab] 0]
                set rows [docap::liberty::numbers [docap::liberty::attr $g values]]
                set v {}
                foreach i $::idx { foreach j $::idx { lappend v [lindex $rows $i $j] } }
                dict set res $tab $v
            }
        }
    }
    return $res
}

# our values for the three cells under a kit dict, on the grids of the
# shipped corner `gridkit`: cell -> table -> 9 values (ns)
proc measure {kit gridkit} {
    set jl {}
    foreach cell [dict get $::o cells] {
        set full [docap::kit::fullname $kit $cell]
        lassign [arcpins $cell] pin rel
        set arc {}
        foreach a [docap::arcs::arcs $kit $full] {
            if {[dict get $a related_pin] eq $rel && [dict get $a pin] eq $pin} { set arc $a; break }
        }
        set g [grid3 $gridkit $cell]
        lappend jl [dict create cell $full arc $arc slews [dict get $g slews] loads [dict get $g loads]]
    }
    set res [docap::measure::arctables $kit $jl]
    set v [dict create]
    foreach cell [dict get $::o cells] per $res {
        set t [dict get $per 0]
        foreach tab $::tables {
            dict set v $cell $tab [concat {*}[dict get $t $tab]]
        }
    }
    return $v
}

# one reading, kept in D under key (a list); kit opened by `open`
# (a docap::kit argument list), then optionally changed by `change`
# (dict replace arguments), its grid from the shipped corner `ref`
proc reading {key open ref {change {}}} {
    if {[dict exists $::D run $key]} return
    set k [docap::kit {*}$open -netlist spice -jobs $::jobs]
    if {[llength $change]} { set k [dict replace $k {*}$change] }
    set gk [docap::kit -corner $ref -netlist spice -models [dict get $k models] -jobs $::jobs]
    set t0 [clock milliseconds]
    if {[catch {measure $k $gk} v]} {
        puts "sspfet: $key failed: $v"
        dict set ::D failed $key $v
    } else {
        dict set ::D run $key $v
        dict set ::D meta $key [dict create open $open change $change ref $ref \
            model_lib [dict get $k model_lib] section [dict get $k model_section] \
            temp [dict get $k temp] vdd [dict get $k vdd] \
            wall [expr {([clock milliseconds] - $t0) / 1000.0}]]
        puts "sspfet: $key done ([dict get $::D meta $key wall] s)"
    }
    save
}

proc kitref {corner} {
    if {[dict exists $::D kit $corner]} return
    set k [docap::kit -corner $corner -netlist spice]
    foreach cell [dict get $::o cells] { dict set ::D kit $corner $cell [kitvalues $k $cell] }
    save
}

set steps [dict get $o steps]
kitref tt_025C_1v80
foreach c [dict get $o sscorners] { kitref $c }

if {"residual" in $steps} {
    foreach set {discrete continuous} {
        reading [list $set tt_025C_1v80] [list -corner tt_025C_1v80 -models $set] tt_025C_1v80
        foreach c [dict get $o sscorners] {
            reading [list $set $c] [list -corner $c -models $set] $c
        }
    }
}

if {"sections" in $steps} {
    foreach c [dict get $o focus] {
        foreach s [dict get $o sections] {
            if {$s eq "ss"} continue
            reading [list discrete $c section $s] [list -corner $c -models discrete] $c [list model_section $s]
        }
    }
}

if {"temp" in $steps} {
    foreach c [dict get $o focus] {
        lassign [docap::kit::CornerConditions $c] ct cv
        foreach t [dict get $o temps] {
            if {abs($t - $ct) < 1e-9} continue
            reading [list discrete $c temp $t] [list -corner ss -temp $t -vdd $cv -models discrete] $c
        }
    }
}

if {"vdd" in $steps} {
    foreach c [dict get $o focus] {
        lassign [docap::kit::CornerConditions $c] ct cv
        foreach v [dict get $o vdds $c] {
            if {abs($v - $cv) < 1e-9} continue
            reading [list discrete $c vdd $v] [list -corner ss -temp $ct -vdd $v -models discrete] $c
        }
    }
}

# a model library beside the data: the discrete ss section whose
# pfet_01v8_hvt card is that of section `from` (the nfet stays ss)
proc hybridlib {from} {
    set kd [docap::kit -corner tt_025C_1v80 -netlist spice -models discrete]
    set mlib [dict get $kd model_lib]
    set cdir [file join [file dirname $mlib] corners]
    set dir [file join $::out models]
    file mkdir $dir
    set f [open [file join $cdir ss.spice]]; set lines [split [read $f] \n]; close $f
    set body {}
    foreach l $lines {
        if {[regexp {^\.include\s+"([^"]+)"} $l -> p]} {
            set p [file normalize [file join $cdir $p]]
            if {[string match *pfet_01v8_hvt__ss.pm3.spice $p]} {
                set p [string map [list __ss.pm3 __$from.pm3] $p]
            }
            set l ".include \"$p\""
        }
        lappend body $l
    }
    set corner [file join $dir ss_p$from.spice]
    docap::util::write_atomic $corner [join $body \n]
    # the rest of the ss section as the library has it, paths made absolute
    set f [open $mlib]; set lines [split [read $f] \n]; close $f
    set in 0; set sec {}
    foreach l $lines {
        if {[regexp {^\.lib ss$} $l]} { set in 1; continue }
        if {$in && [regexp {^\.endl} $l]} break
        if {!$in} continue
        if {[regexp {^\.include\s+"([^"]+)"} $l -> p]} {
            set p [file normalize [file join [file dirname $mlib] $p]]
            if {[string match */corners/ss.spice $p]} { set p $corner }
            set l ".include \"$p\""
        }
        lappend sec $l
    }
    set path [file join $dir hybrid.lib.spice]
    set text ""
    if {[file exists $path]} { set f [open $path]; set text [read $f]; close $f }
    if {![string match "*.lib ss_p$from\n*" $text]} {
        append text ".lib ss_p$from\n[join $sec \n]\n.endl ss_p$from\n\n"
        docap::util::write_atomic $path $text
    }
    return $path
}

# a model library beside the data: the discrete ss section whose
# pfet_01v8_hvt instance carries delvto = dvt (V; BSIM4 adds it to vth0,
# negative for the pfet: dvt > 0 lowers |Vth|), nothing else changed
proc dvtlib {dvt {param delvto} {sec ss}} {
    set kd [docap::kit -corner tt_025C_1v80 -netlist spice -models discrete]
    set mlib [dict get $kd model_lib]
    set cdir [file join [file dirname $mlib] corners]
    set dir [file join $::out models]
    file mkdir $dir
    set tag [string map {. p - m} [format %.3f $dvt]]
    if {$param ne "delvto"} { set tag ${param}[string map {. p - m} $dvt] }
    set name ${sec}_dvt$tag
    set f [open [file join $cdir $sec.spice]]; set lines [split [read $f] \n]; close $f
    set body {}
    foreach l $lines {
        if {[regexp {^\.include\s+"([^"]+)"} $l -> p]} {
            set p [file normalize [file join $cdir $p]]
            if {[string match *pfet_01v8_hvt__$sec.pm3.spice $p]} {
                set g [open $p]; set card [read $g]; close $g
                set n 0
                set out {}
                foreach cl [split $card \n] {
                    if {[string match "msky130_fd_pr__pfet_01v8_hvt *" $cl]} {
                        if {$param eq "wbin"} {
                            # the drawn width times dvt (0.99999: the bin
                            # below a width that sits on a bin edge)
                            if {[string first "w = {w}" $cl] < 0} { error "dvtlib: no w = {w} in $cl" }
                            set cl [string map [list "w = {w}" "w = {w*$dvt}"] $cl]
                        } else {
                            append cl " $param = $dvt"
                        }
                        incr n
                    }
                    lappend out $cl
                }
                if {$n != 1} { error "dvtlib: $n instance lines in $p" }
                set p [file join $dir pfet_01v8_hvt__$name.pm3.spice]
                docap::util::write_atomic $p [join $out \n]
            }
            set l ".include \"$p\""
        }
        lappend body $l
    }
    set corner [file join $dir $name.spice]
    docap::util::write_atomic $corner [join $body \n]
    set f [open $mlib]; set lines [split [read $f] \n]; close $f
    set in 0; set secl {}
    foreach l $lines {
        if {[regexp "^\\.lib $sec\$" $l]} { set in 1; continue }
        if {$in && [regexp {^\.endl} $l]} break
        if {!$in} continue
        if {[regexp {^\.include\s+"([^"]+)"} $l -> p]} {
            set p [file normalize [file join [file dirname $mlib] $p]]
            if {[string match */corners/$sec.spice $p]} { set p $corner }
            set l ".include \"$p\""
        }
        lappend secl $l
    }
    if {![llength $secl]} { error "dvtlib: no section $sec in $mlib" }
    set path [file join $dir dvt.lib.spice]
    set text ""
    if {[file exists $path]} { set f [open $path]; set text [read $f]; close $f }
    if {![string match "*.lib $name\n*" $text]} {
        append text ".lib $name\n[join $secl \n]\n.endl $name\n\n"
        docap::util::write_atomic $path $text
    }
    return [list $path $name]
}

# the pfet's bin: every cell width sits on a bin edge (W 1.0: bins 80
# and the one below; W 0.79: bin 125 and the one below). The width
# times 0.99999 takes the bin below, at ss only and at ss and tt both.
if {"wbin" in $steps} {
    foreach fw [dict get $o wbins] {
        lassign [dvtlib $fw wbin ss] pss secss
        lassign [dvtlib $fw wbin tt] ptt sectt
        set tag [expr {$fw == 0.99999 ? "wbin" : "wbin $fw"}]
        reading [list discrete tt_025C_1v80 {*}$tag] [list -corner tt_025C_1v80 -models discrete] tt_025C_1v80 \
            [list model_lib $ptt model_section $sectt]
        foreach c [expr {$fw == 0.99999 ? [dict get $o sscorners] : [dict get $o focus]}] {
            reading [list discrete $c {*}$tag] [list -corner $c -models discrete] $c \
                [list model_lib $pss model_section $secss]
        }
    }
}

if {"dvt" in $steps} {
    foreach dvt [dict get $o dvts] {
        lassign [dvtlib $dvt] p sec
        foreach c [dict get $o sscorners] {
            reading [list discrete $c dvt $dvt] [list -corner $c -models discrete] $c \
                [list model_lib $p model_section $sec]
        }
    }
}

# the same with mulu0 (the pfet's mobility scaled): a supply-independent
# strength change, against delvto's overdrive change
if {"mulu0" in $steps} {
    foreach m [dict get $o mulu0s] {
        lassign [dvtlib $m mulu0] p sec
        foreach c [dict get $o sscorners] {
            reading [list discrete $c mulu0 $m] [list -corner $c -models discrete] $c \
                [list model_lib $p model_section $sec]
        }
    }
}

if {"hybrid" in $steps} {
    set p [hybridlib sf]
    foreach c [dict get $o focus] {
        reading [list discrete $c hybrid ss_psf] [list -corner $c -models discrete] $c \
            [list model_lib $p model_section ss_psf]
    }
}

# ---- model cards ----------------------------------------------------

# the bins of a model file: list of dicts (name, params: name -> the
# nominal value, the number an expression starts with)
proc cards {path} {
    set f [open $path]; set t [read $f]; close $f
    set out {}
    set cur {}
    foreach l [split $t \n] {
        if {[regexp {^\.model\s+(\S+)} $l -> name]} {
            if {[dict size $cur]} { lappend out $cur }
            set cur [dict create name $name params [dict create]]
            continue
        }
        if {![dict size $cur] || ![string match +* $l]} {
            if {[dict size $cur] && ![string match +* $l] && ![string match {\**} $l] && [string trim $l] ne ""} {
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
    return $out
}

# the bin a size (metres) falls in
proc bin {cards w l} {
    foreach c $cards {
        set p [dict get $c params]
        if {![dict exists $p lmin]} continue
        if {$l >= [dict get $p lmin] && $l < [dict get $p lmax] && $w >= [dict get $p wmin] && $w < [dict get $p wmax]} {
            return $c
        }
    }
    return {}
}

if {"cards" in $steps} {
    set spice /opt/pdk/sky130A/libs.ref/sky130_fd_pr/spice
    if {[info exists ::env(PDK_ROOT)]} { set spice [file join $::env(PDK_ROOT) sky130A libs.ref sky130_fd_pr spice] }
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
        }
    }
    # the continuous set's corner switches of these devices
    set cdir /opt/pdk/sky130A/libs.tech/combined/continuous
    if {[info exists ::env(PDK_ROOT)]} { set cdir [file join $::env(PDK_ROOT) sky130A libs.tech combined continuous] }
    foreach sec {tt ss sf fs ff} {
        set f [open [file join $cdir parameters_fet_$sec.spice]]; set t [read $f]; close $f
        foreach l [split $t \n] {
            if {[regexp {^\.param\s+(sw_\S+)\s*=\s*\{([-0-9.e]+)\+corner_factor\*([-0-9.e]+)\}} $l -> n a b]} {
                if {[string match *pfet_01v8_hvt $n] || [string match *nfet_01v8 $n] || $n in {sw_tox_lv_corner sw_polycd sw_activecd}} {
                    dict set D contcards $sec $n [expr {$a + $b}]
                }
            }
        }
    }
    save
}

# ---- the devices as ngspice evaluates them ----------------------------
# docap::analytic::modelcards (show/showmod at the op point, all inputs
# low) and docap::analytic::idsat (a lone device, |Vgs| = |Vds| = Vdd)
# for inv_1 (pfet W 1.0, nfet W 0.65) and buf_1 (pfet W 0.79, nfet W
# 0.52), L 0.15 um: per device type and width, toxe, the op's vth, the
# binned u0 at temperature, weff, leff, Idsat.

proc devices {key open {change {}}} {
    if {[dict exists $::D dev $key]} return
    set k [docap::kit {*}$open -netlist spice -jobs $::jobs]
    if {[llength $change]} { set k [dict replace $k {*}$change] }
    foreach cell {inv_1 buf_1} {
        set full [docap::kit::fullname $k $cell]
        if {[catch {docap::analytic::modelcards $k $full} mc]} {
            puts "sspfet: devices $key $cell failed: $mc"
            dict set ::D devfailed $key $cell $mc
            save
            continue
        }
        set id [dict get [docap::analytic::idsat $k $full] devices]
        dict for {dn d} [dict get $mc devices] {
            set w [format %.2f [expr {[dict get $d w] * 1e6}]]
            set t [dict get $d type]
            dict set ::D dev $key $t $w [dict create \
                toxe [dict get $d card toxe] vth0 [dict get $d card vth0] \
                vth [dict get $mc vectors 0 vth $dn] u0 [dict get $d u0] \
                weff [dict get $d inst weff] leff [dict get $d inst leff] \
                cgso [dict get $d card cgso] idsat [dict get $id $dn idsat]]
        }
    }
    puts "sspfet: devices $key"
    save
}

if {"devices" in $steps} {
    foreach set {discrete continuous} {
        devices [list $set tt_025C_1v80] [list -corner tt_025C_1v80 -models $set]
        if {$set eq "discrete"} {
            foreach fw [dict get $o wbins] {
                lassign [dvtlib $fw wbin tt] p sec
                devices [list discrete tt_025C_1v80 {*}[expr {$fw == 0.99999 ? "wbin" : "wbin $fw"}]] [list -corner tt_025C_1v80 -models discrete] [list model_lib $p model_section $sec]
            }
        }
        foreach c [dict get $o focus] {
            devices [list $set $c] [list -corner $c -models $set]
            if {$set eq "continuous"} {
                devices [list $set $c section tt] [list -corner $c -models $set] [list model_section tt]
            }
        }
    }
    foreach c [dict get $o focus] {
        foreach s {tt sf fs} {
            devices [list discrete $c section $s] [list -corner $c -models discrete] [list model_section $s]
        }
        devices [list discrete $c temp -10] [list -corner ss -temp -10 -vdd [lindex [docap::kit::CornerConditions $c] 1] -models discrete]
        foreach fw [dict get $o wbins] {
            lassign [dvtlib $fw wbin ss] p sec
            devices [list discrete $c {*}[expr {$fw == 0.99999 ? "wbin" : "wbin $fw"}]] [list -corner $c -models discrete] [list model_lib $p model_section $sec]
        }
        foreach dvt [dict get $o dvts] {
            lassign [dvtlib $dvt] p sec
            devices [list discrete $c dvt $dvt] [list -corner $c -models discrete] [list model_lib $p model_section $sec]
        }
    }
}

# ---- the bin edge, outside docap ------------------------------------
# A lone pfet_01v8_hvt (|Vgs| = |Vds| = Vdd, Vbs = 0) in plain ngspice
# (no .spiceinit: ngspice's default mode, not docap's hsa) with the
# kit's discrete library, at each cell width and 0.1 % below it: in
# docap's hsa mode a width 0.1 % below the edge finds no model bin at
# all ("could not find a valid modelname"), so the step across the edge
# is read here.
proc loneidsat {sec temp vdd w} {
    set dir [file join $::out binedge]
    file mkdir $dir
    set kd [docap::kit -corner tt_025C_1v80 -netlist spice -models discrete]
    set deck [file join $dir [string map {. p - m} "p_${sec}_${temp}_${vdd}_$w"].sp]
    set f [open $deck w]
    puts $f "* lone pfet_01v8_hvt\n.lib \"[dict get $kd model_lib]\" $sec\n.option scale=1e-6\n.temp $temp"
    puts $f "X1 d 0 vp vp sky130_fd_pr__pfet_01v8_hvt w=$w l=0.15\nvp vp 0 $vdd\nvd d 0 0"
    puts $f ".control\nop\nlet ida = abs(i(vd))\necho \"SSPFET \$&ida\"\n.endc\n.end"
    close $f
    set log [exec ngspice -b $deck 2>@1]
    if {![regexp {SSPFET (\S+)} $log -> v] || ![string is double -strict $v] || $v <= 0} {
        error "loneidsat: no current in $deck: [string range $log 0 400]"
    }
    return $v
}
if {"binedge" in $steps} {
    foreach cond {{tt 25 1.8} {ss -40 1.6} {ss -40 1.28}} {
        lassign $cond sec t v
        foreach w {1.0 0.999 0.79 0.789 0.84 0.839} {
            if {[dict exists $D binedge $cond $w]} continue
            dict set D binedge $cond $w [loneidsat $sec $t $v $w]
        }
    }
    save
}

# ---- report ---------------------------------------------------------

proc median {l} {
    set l [lsort -real $l]; set n [llength $l]
    if {!$n} { return "" }
    if {$n % 2} { return [lindex $l [expr {$n / 2}]] }
    return [expr {([lindex $l [expr {$n / 2 - 1}]] + [lindex $l [expr {$n / 2}]]) / 2.0}]
}
proc pct {x} { return [format %+.1f [expr {100.0 * $x}]] }

# ratio-view deviations of a reading against the kit corner `ref`, tt
# reference `ttkey`: table -> list of (ratio - 1), over cells and points
proc devs {key ref ttkey {cells {}}} {
    if {![llength $cells]} { set cells [dict get $::o cells] }
    set res [dict create]
    foreach tab $::tables {
        set d {}
        foreach cell $cells {
            foreach o [dict get $::D run $key $cell $tab] t [dict get $::D run $ttkey $cell $tab] \
                    ks [dict get $::D kit $ref $cell $tab] kt [dict get $::D kit tt_025C_1v80 $cell $tab] {
                lappend d [expr {($o / $t) / ($ks / $kt) - 1.0}]
            }
        }
        dict set res $tab $d
    }
    return $res
}
# the absolute deviation ours/kit - 1 (plain netlist, no wiring)
proc absdevs {key ref} {
    set res [dict create]
    foreach tab $::tables {
        set d {}
        foreach cell [dict get $::o cells] {
            foreach o [dict get $::D run $key $cell $tab] k [dict get $::D kit $ref $cell $tab] {
                lappend d [expr {$o / $k - 1.0}]
            }
        }
        dict set res $tab $d
    }
    return $res
}
proc row {label key ref ttkey} {
    if {![dict exists $::D run $key]} {
        set why [expr {[dict exists $::D failed $key] ? "failed: [string range [lindex [split [dict get $::D failed $key] \n] 0] 0 80]" : "not run"}]
        return "| $label | $why | | | | |"
    }
    set d [devs $key $ref $ttkey]
    set m [dict create]
    foreach tab $::tables { dict set m $tab [median [dict get $d $tab]] }
    set ok [expr {abs([dict get $m cell_rise]) <= 0.05 && abs([dict get $m rise_transition]) <= 0.05 && abs([dict get $m cell_fall]) <= 0.05 ? "yes" : "no"}]
    return "| $label | [join [lmap tab $::tables { pct [dict get $m $tab] }] { | }] | $ok |"
}

if {"report" in $steps} {
    set L {}
    set hdr "| reading | cell_rise % | rise_transition % | cell_fall % | fall_transition % | within 5 % |"
    set sep "|---|---:|---:|---:|---:|:-:|"
    lappend L "## 1. Residual per ss corner (median ratio-view deviation, 27 points: 3 cells x 3x3)" ""
    foreach set {discrete continuous} {
        lappend L "### $set" "" $hdr $sep
        foreach c [dict get $o sscorners] {
            lappend L [row $c [list $set $c] $c [list $set tt_025C_1v80]]
        }
        lappend L ""
    }
    lappend L "### per cell, discrete (cell_rise / rise_transition / cell_fall / fall_transition, median %)" ""
    lappend L "| corner | [join [dict get $o cells] { | }] |" "|---|[string repeat ---:| [llength [dict get $o cells]]]"
    foreach c [dict get $o sscorners] {
        if {![dict exists $D run [list discrete $c]]} continue
        set r "| $c |"
        foreach cell [dict get $o cells] {
            set d [devs [list discrete $c] $c [list discrete tt_025C_1v80] [list $cell]]
            append r " [join [lmap tab $tables { pct [median [dict get $d $tab]] }] { / }] |"
        }
        lappend L $r
    }
    lappend L ""
    lappend L "### absolute ours/kit - 1 (plain netlist, no wiring), median %" "" \
        "| set | corner | cell_rise | rise_transition | cell_fall | fall_transition |" "|---|---|---:|---:|---:|---:|"
    foreach set {discrete continuous} {
        foreach c [concat tt_025C_1v80 [dict get $o focus]] {
            if {![dict exists $D run [list $set $c]]} continue
            set d [absdevs [list $set $c] $c]
            lappend L "| $set | $c | [join [lmap tab $tables { pct [median [dict get $d $tab]] }] { | }] |"
        }
    }
    lappend L ""
    foreach c [dict get $o focus] {
        lassign [docap::kit::CornerConditions $c] ct cv
        set tk [list discrete tt_025C_1v80]
        lappend L "## 2. Readings at $c (discrete set; against the kit's $c tables)" ""
        lappend L "### (a) model sections" "" $hdr $sep
        lappend L [row "ss (the corner)" [list discrete $c] $c $tk]
        foreach s [dict get $o sections] {
            if {$s eq "ss"} continue
            lappend L [row "section $s" [list discrete $c section $s] $c $tk]
        }
        lappend L [row "ss nfet + sf pfet_01v8_hvt (hybrid)" [list discrete $c hybrid ss_psf] $c $tk]
        lappend L "" "### (b) temperature (ss, $cv V)" "" $hdr $sep
        foreach t [lsort -real -unique [concat $ct [dict get $o temps]]] {
            if {abs($t - $ct) < 1e-9} {
                lappend L [row "$t C (the corner)" [list discrete $c] $c $tk]
            } else {
                lappend L [row "$t C" [list discrete $c temp $t] $c $tk]
            }
        }
        lappend L "" "### (c) supply (ss, $ct C)" "" $hdr $sep
        foreach v [dict get $o vdds $c] {
            if {abs($v - $cv) < 1e-9} {
                lappend L [row "$v V (the corner)" [list discrete $c] $c $tk]
            } else {
                lappend L [row "$v V" [list discrete $c vdd $v] $c $tk]
            }
        }
        lappend L ""
    }
    if {"dvt" in $steps} {
        lappend L "## 2d. delvto on the discrete ss pfet_01v8_hvt (every ss corner; |Vth| lowered by delvto)" "" \
            "| corner | delvto V | cell_rise % | rise_transition % | cell_fall % | fall_transition % | within 5 % |" \
            "|---|---:|---:|---:|---:|---:|:-:|"
        foreach c [dict get $o sscorners] {
            foreach dvt [concat 0 [dict get $o dvts]] {
                set key [expr {$dvt == 0 ? [list discrete $c] : [list discrete $c dvt $dvt]}]
                lappend L "| $c [row $dvt $key $c [list discrete tt_025C_1v80]]"
            }
        }
        lappend L ""
    }
    if {"wbin" in $steps} {
        lappend L "## 2f. The pfet's bin below the edge (W x 0.99999), discrete" "" \
            "| corner | bin below at | cell_rise % | rise_transition % | cell_fall % | fall_transition % | within 5 % |" \
            "|---|---|---:|---:|---:|---:|:-:|"
        foreach c [dict get $o sscorners] {
            lappend L "| $c [row "ss only" [list discrete $c wbin] $c [list discrete tt_025C_1v80]]"
            lappend L "| $c [row "ss and tt" [list discrete $c wbin] $c [list discrete tt_025C_1v80 wbin]]"
        }
        foreach fw [lrange [dict get $o wbins] 1 end] {
            foreach c [dict get $o focus] {
                lappend L "| $c [row "W x $fw, ss and tt" [list discrete $c wbin $fw] $c [list discrete tt_025C_1v80 wbin $fw]]"
            }
        }
        lappend L ""
    }
    if {[dict exists $D binedge]} {
        lappend L "## 2g. A lone pfet_01v8_hvt at the bin edge (plain ngspice, default mode; Idsat uA, L 0.15 um)" "" \
            "| section, T, Vdd | W 1.0 | W 0.999 | step % | W 0.84 | W 0.839 | step % | W 0.79 | W 0.789 | step % |" \
            "|---|---:|---:|---:|---:|---:|---:|---:|---:|---:|"
        dict for {cond ws} [dict get $D binedge] {
            set r "| [join $cond {, }] |"
            foreach {a b} {1.0 0.999 0.84 0.839 0.79 0.789} {
                set ia [dict get $ws $a]; set ib [dict get $ws $b]
                append r " [format %.2f [expr {$ia * 1e6}]] | [format %.2f [expr {$ib * 1e6}]] | [format %+.2f [expr {100.0 * ($ib / $ia - 1)}]] |"
            }
            lappend L $r
        }
        lappend L ""
    }
    if {"mulu0" in $steps} {
        lappend L "## 2e. mulu0 on the discrete ss pfet_01v8_hvt (every ss corner; mobility scaled)" "" \
            "| corner | mulu0 | cell_rise % | rise_transition % | cell_fall % | fall_transition % | within 5 % |" \
            "|---|---:|---:|---:|---:|---:|:-:|"
        foreach c [dict get $o sscorners] {
            foreach m [concat 1 [dict get $o mulu0s]] {
                set key [expr {$m == 1 ? [list discrete $c] : [list discrete $c mulu0 $m]}]
                lappend L "| $c [row $m $key $c [list discrete tt_025C_1v80]]"
            }
        }
        lappend L ""
    }
    if {[dict exists $D cards]} {
        lappend L "## 3. Model cards (discrete: the bin each cell size falls in, L = 0.15 um)" "" \
            "The bin by the file's ranges (min <= W < max). Binned parameters (vth0, k2, u0, vsat, ...) are the bin's base values, without its l/w/p terms. ngspice's own choice (showmod vth0, section 4's decks) agrees for the pfet (bins 80 and 125); for the nfet at W 0.65 ngspice takes bin 98 (W 0.64-0.65), not the bin listed here." ""
        set keys {toxe vth0 k2 voff nfactor u0 ua ub vsat lint wint dlc dwc cgso}
        foreach dev {pfet_01v8_hvt nfet_01v8} {
            lappend L "### $dev" "" "| section | W um | bin | [join $keys { | }] |" "|---|---|---|[string repeat ---:| [llength $keys]]"
            dict for {sec ws} [dict get $D cards $dev] {
                dict for {w p} $ws {
                    set b "[dict get $p name] (W [expr {[dict get $p wmin]*1e6}]-[expr {[dict get $p wmax]*1e6}], L [expr {[dict get $p lmin]*1e6}]-[expr {[dict get $p lmax]*1e6}])"
                    lappend L "| $sec | $w | $b | [join [lmap k $keys { expr {[dict exists $p $k] ? [dict get $p $k] : "-"} }] { | }] |"
                }
            }
            lappend L ""
        }
        lappend L "### continuous set: corner switches (value at corner_factor = 1)" "" \
            "| parameter | [join [dict keys [dict get $D contcards]] { | }] |" "|---|[string repeat ---:| [dict size [dict get $D contcards]]]"
        foreach n [dict keys [dict get $D contcards tt]] {
            lappend L "| $n | [join [lmap s [dict keys [dict get $D contcards]] { format %.5g [dict get $D contcards $s $n] }] { | }] |"
        }
        lappend L ""
    }
    if {[dict exists $D dev]} {
        lappend L "## 4. The devices as ngspice evaluates them (op point; Idsat at |Vgs| = |Vds| = Vdd, Vbs = 0)" "" \
            "Idsat ratio: against the same set's tt_025C_1v80." "" \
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
                dict for {cell e} $cd { lappend L "- [join $key { }] $cell: [lindex [split $e \n] 0]" }
            }
        }
        lappend L ""
    }
    set cost 0.0
    dict for {k m} [dict get $D meta] { set cost [expr {$cost + [dict get $m wall]}] }
    lappend L "Readings: [dict size [dict get $D run]], measurement wall time [format %.0f $cost] s (2 ngspice processes)." ""
    docap::util::write_atomic [file join $out tables.md] [join $L \n]
    puts "sspfet: [file join $out tables.md]"
}
