# design_power.tcl --
#
#	The power of a clocked design under a written Liberty against the
#	same design simulated by ngspice as one transistor-level netlist
#	(tests/cases/counter4_hd.v: four dfrtp_1 and their next-state
#	logic). The clock is a square wave of the kit's driver ramps at a
#	stated frequency, the asynchronous reset is released before the
#	first clock edge, the other inputs are held; the design runs for a
#	warm-up period and then the measured ones.
#
#	ngspice: the energy each instance draws from its own VPWR and VPB
#	sources over the measured periods, over their time; and for every
#	net its number of transitions (crossings of Vdd/2) and its duty
#	(the time-average of its voltage over Vdd) over the same window.
#	OpenSTA: report_power with the clock defined at that period and
#	every net's pins annotated with the activity ngspice gave it
#	(set_power_activity -pins), so that the comparison is of the
#	Liberty's energies and not of OpenSTA's activity propagation.

namespace eval ::docap::power::design {
    namespace export check
    # maximum time step of the transient (s). Measured on counter4_hd
    # (Magic, tt, 250 MHz, 16 periods): 1, 2 and 4 ps gave the design's
    # energy and the flip-flops' within 0.002 %
    variable tmax 4e-12
}

# docap::power::design::check --
#
#	Compare OpenSTA's report_power of a clocked design with ngspice.
#
# Arguments:
#	-liberty FILE	the Liberty under test
#	-verilog FILE -top NAME	the design (scalar ports)
#	-clock PORT	the clock input
#	-reset PORT	an active-low reset input, low until 0.1 period
#	-levels DICT	the other inputs' constant levels (0/1)
#	-freq HZ	clock frequency
#	-periods N	measured periods (after one warm-up period)
#	-slew S -load C	input slew and output load (Liberty units)
#
# Results:
#	dict: instances (name -> {sta spice err cell}), total {sta spice
#	err}, sequential {sta spice err internal leakage} (the flip-flops:
#	OpenSTA's Sequential group against the flip-flop instances in
#	ngspice), activity (net -> {count duty}), deck, report.

proc ::docap::power::design::check {args} {
    set o [::docap::util::parseargs docap::power::design::check [dict create liberty "" \
        verilog [file join $::docap::home tests cases counter4_hd.v] top counter4_hd \
        clock clk reset rst_n levels {en 1} freq 250e6 periods 16 slew 0.05 load 0.005] $args]
    dict with o {}
    set cmd docap::power::design::check
    if {![file readable $liberty]} {
        return -code error "$cmd: no Liberty file \"$liberty\""
    }
    foreach k {freq slew load} {
        ::docap::util::checknumber $cmd -$k [set $k] "a number" 0
    }
    if {![string is integer -strict $periods] || $periods < 1} {
        return -code error "$cmd: -periods must be an integer >= 1, got \"$periods\""
    }
    set kit [::docap::kit::current]
    set d [::docap::path::design $verilog $top]
    foreach p [concat $clock $reset [dict keys $levels]] {
        if {$p ni [dict get $d inputs]} {
            return -code error "docap::power::design::check: \"$p\" is not an input of $top (inputs: [join [dict get $d inputs] {, }])"
        }
    }
    foreach p [dict get $d inputs] {
        if {$p ni [concat $clock $reset [dict keys $levels]]} {
            return -code error "docap::power::design::check: input $p of $top has no level (-levels)"
        }
    }
    lassign [::docap::path::LibUnits $liberty] ts cs
    set vdd [dict get $kit vdd]
    set T [expr {1.0 / $freq}]
    set kslew [expr {$slew * $ts / [dict get $kit time_scale]}]
    lassign [::docap::power::path::Instances $kit $d] files scale sup lines loads insts
    # the clock rises at a quarter and falls at three quarters of every
    # period: the window's ends (whole periods) fall where it is low and
    # the logic has settled
    set tstop [expr {($periods + 1) * $T}]
    set pwl {0 0}
    for {set k 0} {$k <= $periods} {incr k} {
        foreach {tt dir} [list [expr {($k + 0.25) * $T}] rise [expr {($k + 0.75) * $T}] fall] {
            lassign [::docap::measure::ramp $kit $kslew $dir $tt] r
            lappend pwl {*}[lrange $r 2 end]
        }
    }
    set src [list "VIN_$clock w_$clock 0 pwl([join $pwl { }])"]
    if {$reset ne ""} {
        lassign [::docap::measure::ramp $kit $kslew rise [expr {0.1 * $T}]] r
        lappend src "VIN_$reset w_$reset 0 pwl([join $r { }])"
    }
    dict for {p l} $levels { lappend src "VIN_$p w_$p 0 [expr {$l ? $vdd : 0.0}]" }
    foreach p [dict get $d outputs] { lappend loads "CLOAD_$p w_$p 0 [expr {$load * $cs}]" }
    # every net with its driver and loads (docap::path::Nets)
    set drv [::docap::path::Nets $kit $d]
    set nets [dict keys $drv]
    variable tmax
    set t0 [format %.6g $T]; set t1 [format %.6g $tstop]
    set body [list "tran $tmax $t1 0 $tmax" "let dcp_m = time ge $t0" "let dcp_n = length(time)"]
    set k 0
    foreach in $insts {
        lassign $in name vs
        lappend body "let dcp_i$k = [join [lmap v $vs {string cat i($v)}] +]" \
            "meas tran dcp_e$k integ dcp_i$k from=$t0 to=$t1" "echo \"DOCAP e$k \$&dcp_e$k\""
        incr k
    }
    set k 0
    foreach n $nets {
        lappend body "let dcp_b = v(w_$n) gt [expr {$vdd / 2.0}]" \
            "let dcp_c = mean(abs(dcp_b\[1,dcp_n-1\] - dcp_b\[0,dcp_n-2\]) * dcp_m\[1,dcp_n-1\]) * (dcp_n - 1)" \
            "meas tran dcp_v$k integ v(w_$n) from=$t0 to=$t1" "echo \"DOCAP n$k \$&dcp_c \$&dcp_v$k\""
        incr k
    }
    # the kit's whole model library: the cells' netlists use different
    # devices (dfrtp_1's Magic netlist a special nfet)
    set deck [::docap::power::path::Deck $kit design_power "power of [dict get $d top], clock [::docap::util::fmt $freq] Hz" \
        [dict get $kit model_lib] $d [list $files $scale $sup $lines] $src $loads $body]
    set r [lindex [::docap::ngspice::run [list $deck] "design power [dict get $d top]"] 0]
    set keys {}
    for {set k 0} {$k < [llength $insts]} {incr k} { lappend keys e$k }
    set vals [::docap::ngspice::values $r $keys 1]
    set nkeys {}
    for {set k 0} {$k < [llength $nets]} {incr k} { lappend nkeys n$k }
    set nv [::docap::ngspice::values $r $nkeys 2]
    set win [expr {$tstop - $T}]
    set sp [dict create]
    set k 0
    foreach in $insts {
        dict set sp [lindex $in 0] [expr {-$vdd * [dict get $vals e$k] / $win}]
        incr k
    }
    # activities: transitions per library time unit, duty
    set act [dict create]
    set k 0
    foreach n $nets {
        lassign [dict get $nv n$k] c v
        dict set act $n [dict create count [expr {round($c)}] duty [expr {$v / $vdd / $win}]]
        incr k
    }
    set ann {}
    dict for {n a} $act {
        if {$n eq $clock} continue
        set dens [expr {[dict get $a count] / ($win / $ts)}]
        set duty [format %.6g [dict get $a duty]]
        if {$n in [dict get $d inputs]} {
            lappend ann "set_power_activity -input_ports \[get_ports $n\] -density $dens -duty $duty"
        }
        # the net's instance pins, its driver's and its loads', as OpenSTA
        # names them (inst/pin); the ports' own entries have no instance
        set pins {}
        foreach ip [concat [list [dict get $drv $n driver]] [dict get $drv $n loads]] {
            lassign $ip inst pin
            if {$inst ne ""} { lappend pins $inst/$pin }
        }
        if {[llength $pins]} {
            lappend ann "set_power_activity -pins \[get_pins {$pins}\] -density $dens -duty $duty"
        }
    }
    set period [expr {$T / $ts}]
    set cases [list "create_clock -name $clock -period [::docap::util::fmt $period] -waveform {[::docap::util::fmt [expr {0.25 * $period}]] [::docap::util::fmt [expr {0.75 * $period}]]} \[get_ports $clock\]" \
        "set_clock_transition $slew \[get_clocks $clock\]"]
    set st [::docap::power::path::Sta $liberty $d $slew $load $cases [join $ann \n]]
    set res [dict create activity $act deck [dict get $r deck] report [dict get $st report]]
    set tsta 0.0; set tsp 0.0; set fsta 0.0; set fsp 0.0
    set per [dict create]
    foreach x [dict get $d instances] {
        set name [dict get $x name]
        set v [dict get $st instances $name total]
        set w [dict get $sp $name]
        dict set per $name [dict create sta $v spice $w err [expr {($v - $w) / $w}] cell [dict get $x cell]]
        set tsta [expr {$tsta + $v}]; set tsp [expr {$tsp + $w}]
        if {[::docap::seq::is $kit [::docap::kit::fullname $kit [dict get $x cell]]]} {
            set fsta [expr {$fsta + $v}]; set fsp [expr {$fsp + $w}]
        }
    }
    dict set res instances $per
    dict set res total [dict create sta $tsta spice $tsp err [expr {($tsta - $tsp) / $tsp}]]
    if {![regexp -line {^Sequential\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)} [dict get $st report] -> si ss sl stot]} {
        return -code error "docap::power::design::check: no Sequential row in OpenSTA's report_power of $top"
    }
    set e [expr {$fsp > 0 ? ($fsta - $fsp) / $fsp : 0.0}]
    dict set res sequential [dict create sta $fsta spice $fsp err $e internal $si switching $ss leakage $sl total $stot]
    return $res
}
