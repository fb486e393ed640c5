# models.tcl --
#
#	The kit's two model sets side by side (issue 25): the continuous
#	models (libs.tech/combined/sky130.lib.spice) and the discrete,
#	micro-binned ones (libs.tech/ngspice/sky130.lib.spice), same section
#	names. For each set and netlist: the mission cells at every corner
#	(docap::write_liberty -corners, one pool a set and netlist) on the
#	kit's grid at every other point (-grid sample, 3x3 of 7x7), each
#	shipped corner compared with its own tables at those points, signed
#	by output edge, and as the ratio corner / tt_025C_1v80 of ours
#	against the kit's at the same table point (the netlist's own bias
#	cancels); the hdll twins at hdll's three corners; the five-cell
#	path in ngspice at ss, tt and ff against the kit's own Liberty in
#	OpenSTA; the sequential sample at tt (clock-to-Q, setup, hold).
#	Writes reports/models.md and the measured values to
#	<out>/models.data (read back with -steps report).
#
#	tclsh scripts/models.tcl ?-sets {continuous discrete}?
#	?-netlists {spice magic}? ?-corners all? ?-out out/models?
#	?-report reports/models.md? ?-steps {mission hdll path seq load report}?
#	?-jobs N?

set here [file dirname [file normalize [info script]]]
set repo [file dirname $here]
lappend auto_path [file join $repo lib]
package require docap
source [file join $here models_report.tcl]

set o [docap::util::parseargs models.tcl [dict create sets {continuous discrete} \
    netlists {spice magic} corners all \
    cells {a2bb2o_1 mux2i_1 fa_1 ebufn_2 nor3_4 xnor2_1 clkinv_8 o311ai_2 nand2_1 buf_1} \
    hdllcells {a2bb2o_1 mux2i_1 ebufn_2 nor3_4 xnor2_1 clkinv_8 nand2_1 buf_1} \
    hdllcorners {tt_025C_1v80 ss_n40C_1v44 ff_100C_1v95} \
    pathcorners {ss_n40C_1v60 tt_025C_1v80 ff_n40C_1v95} \
    seqcells {dfxtp_1 dfrtp_1 dlxtp_1} \
    out out/models report reports/models.md steps {mission hdll path seq load report} jobs 0] $argv]
set out [dict get $o out]
set datafile [file join $out models.data]
set commit [string trim [exec git -C $repo rev-parse --short HEAD]]
set D [dict create]
if {[file exists $datafile]} {
    set f [open $datafile]; set D [read $f]; close $f
}
# the commit whose code measured: kept with the values, named by the
# report (a later -steps report names the same)
proc save {{part ""}} {
    if {$part eq "load"} {
        dict set ::D load_commit $::commit
    } else {
        dict set ::D commit $::commit
    }
    file mkdir [file dirname $::datafile]
    docap::util::write_atomic $::datafile $::D
}
proc usage {} { return [list [dict get $docap::ngspice::usage cpu] [dict get $docap::ngspice::usage procs]] }

# the signed errors of a written Liberty against the kit's tables of its
# corner, at the points they share: {table cell arc index err} each
proc entries {kitlib path} {
    return [dict get [docap::compare::collect $kitlib $path] entries]
}

# 1. the mission cells at every corner, each set and netlist
foreach set [dict get $o sets] {
    if {"mission" ni [dict get $o steps]} break
    foreach nl [dict get $o netlists] {
        set t0 [clock seconds]; lassign [usage] c0 p0
        set k [docap::kit -corner tt -netlist $nl -models $set -jobs [dict get $o jobs]]
        set names [docap::corners::resolve $k [dict get $o corners]]
        set full [docap::cells [dict get $o cells]]
        set libs [docap::corners::write [dict filter $k key pdk lib netlist pdk_root models] $names \
            $full [file join $out lib $set $nl] sample 1]
        set shipped [docap::kit::shipped [dict get $k libdir] [dict get $k lib]]
        dict for {c p} $libs {
            docap::sta::check_liberty $p
            if {$c ni $shipped} continue
            set kc [docap::kit -corner $c -netlist $nl -models $set]
            dict set D mission $set $nl $c [entries [dict get $kc liberty] $p]
        }
        dict for {c e} [docap::corners::failures] { dict set D failed mission $set $nl $c $e }
        lassign [usage] c1 p1
        dict set D cost mission $set $nl [list [expr {[clock seconds] - $t0}] [expr {$c1 - $c0}] [expr {$p1 - $p0}] [llength $names]]
        save
    }
}

# 2. the hdll twins at hdll's corners
foreach set [dict get $o sets] {
    if {"hdll" ni [dict get $o steps]} break
    foreach nl [dict get $o netlists] {
        set t0 [clock seconds]; lassign [usage] c0 p0
        set k [docap::kit -lib sky130_fd_sc_hdll -corner tt -netlist $nl -models $set -jobs [dict get $o jobs]]
        set full [docap::cells [dict get $o hdllcells]]
        set libs [docap::corners::write [dict filter $k key pdk lib netlist pdk_root models] \
            [dict get $o hdllcorners] $full [file join $out hdll $set $nl] sample 1]
        dict for {c p} $libs {
            docap::sta::check_liberty $p
            set kc [docap::kit -lib sky130_fd_sc_hdll -corner $c -netlist $nl -models $set]
            dict set D hdll $set $nl $c [entries [dict get $kc liberty] $p]
        }
        dict for {c e} [docap::corners::failures] { dict set D failed hdll $set $nl $c $e }
        lassign [usage] c1 p1
        dict set D cost hdll $set $nl [list [expr {[clock seconds] - $t0}] [expr {$c1 - $c0}] [expr {$p1 - $p0}] [llength [dict get $o hdllcorners]]]
        save
    }
}

# 3. the five-cell path in ngspice under each set, timed by OpenSTA with
# the kit's own Liberty of the corner (plain netlists)
foreach set [dict get $o sets] {
    if {"path" ni [dict get $o steps]} break
    foreach c [dict get $o pathcorners] {
        set k [docap::kit -corner $c -netlist spice -models $set -jobs [dict get $o jobs]]
        set r [docap::path::check -liberty [dict get $k liberty] -out [file join $out path $set $c]]
        dict set D path $set $c [lmap p [dict get $r paths] {
            list [dict get $p from] [dict get $p to] [dict get $p sta] [dict get $p spice] [dict get $p error]
        }]
        save
    }
}

# 4. the sequential sample at tt (Magic netlists): clock-to-Q, setup, hold
foreach set [dict get $o sets] {
    if {"seq" ni [dict get $o steps]} break
    set t0 [clock seconds]; lassign [usage] c0 p0
    set k [docap::kit -corner tt -netlist magic -models $set -jobs [dict get $o jobs]]
    set full [docap::cells [dict get $o seqcells]]
    set lib [docap::write_liberty -view spice -out [file join $out seq $set]]
    docap::sta::check_liberty $lib
    set pairs [docap::seq::compare::pairs [dict get $k liberty] $lib $full]
    dict set D seq $set [docap::seq::compare::summary $pairs [dict get $k time_scale] class]
    lassign [usage] c1 p1
    dict set D cost seq $set [list [expr {[clock seconds] - $t0}] [expr {$c1 - $c0}] [expr {$p1 - $p0}] 1]
    save
}

# 5. what loading each set costs ngspice: a deck of one nfet_01v8 and one
# pfet_01v8_hvt at ss (an operating point), with the kit's library file
# itself and with docap's reduced model text; the least of three runs
if {"load" in [dict get $o steps]} {
    set dir [file join $out load]
    file mkdir $dir
    foreach set [dict get $o sets] {
        set k [docap::kit -corner ss_n40C_1v60 -netlist spice -models $set]
        set nl [docap::netlist::get $k sky130_fd_sc_hd__inv_1]
        foreach how {kit reduced} {
            set lib [expr {$how eq "kit" ? [dict get $k model_lib] : [docap::deck::models $k [dict get $nl file]]}]
            set deck [file join $dir $set-$how.sp]
            docap::util::write_atomic $deck "* load\n.lib \"$lib\" ss\n.temp -40\nVd d 0 1.6\nVg g 0 1.2\nX1 d g 0 0 sky130_fd_pr__nfet_01v8 w=0.65 l=0.15\nX2 d g d d sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15\n.control\nop\nprint v(d) i(Vd)\n.endc\n.end\n"
            docap::util::write_atomic [file join $dir .spiceinit] [docap::deck::template spiceinit]
            set best ""
            foreach i {1 2 3} {
                set t0 [clock microseconds]
                set log [exec sh -c "cd [list $dir] && ngspice -b [list $deck] 2>&1"]
                set t [expr {([clock microseconds] - $t0) / 1e6}]
                if {![regexp {i\(vd\) = (\S+)} [string tolower $log] -> cur]} {
                    error "models.tcl: $deck gave no current: [string range $log end-400 end]"
                }
                if {$best eq "" || $t < $best} { set best $t }
            }
            dict set D load $set $how [list $best $cur [file size $lib]]
        }
    }
    save load
}

if {"report" in [dict get $o steps]} {
    docap::util::write_atomic [dict get $o report] [models::report $D $o [expr {[dict exists $D commit] ? [dict get $D commit] : $commit}]]
    puts "models: report [dict get $o report]"
}
