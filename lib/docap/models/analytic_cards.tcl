# analytic_cards.tcl --
#
#	Model cards of a cell as ngspice evaluates them (show/showmod), and its
#	nodes: the inputs of the closed forms of analytic.tcl.

# docap::analytic::DevPath --
#
#	The ngspice path of the BSIM4 instance of a netlist device.

proc ::docap::analytic::DevPath {dev} {
    return [string tolower "m.xdut.[dict get $dev name].m[dict get $dev model]"]
}

# docap::analytic::NodeRef --
#
#	The ngspice vector of a cell node: a port by its own name, an internal
#	node inside the instance Xdut.

proc ::docap::analytic::NodeRef {nl node} {
    if {$node in [dict get $nl ports]} { return "v($node)" }
    return "v(xdut.$node)"
}

# docap::analytic::Nodes --
#
#	All nodes of a cell: ports then internal nodes of the devices.

proc ::docap::analytic::Nodes {nl} {
    set nodes [dict get $nl ports]
    foreach d [dict get $nl devices] {
        foreach t {d g s b} {
            set n [dict get $d $t]
            if {$n ni $nodes} { lappend nodes $n }
        }
    }
    foreach c [dict get $nl caps] {
        foreach n [lrange $c 1 2] {
            if {$n ni $nodes && $n ne "0"} { lappend nodes $n }
        }
    }
    return $nodes
}

# docap::analytic::modelcards --
#
#	Model cards of every transistor of a cell, as ngspice evaluates them,
#	and the DC solution of every input vector. One deck (template
#	modelcard.sp), cached like all decks.
#
# Arguments:
#	kit	a kit dict
#	cell	full cell name
#
# Results:
#	dict: deck (path), nodes (list), inputs, vdd, devices (name -> dict:
#	name d g s b model w l ad as pd ps (netlist), type (n/p), inst
#	(show values), card (showmod values), cox (F/m^2, epsrox*eps0/toxe),
#	u0 (binned, at temperature, see Mobility), beta (1/2 u0 Cox
#	Weff/Leff, A/V^2), lov (cgso/Cox, m)), vectors
#	(index -> dict: nodes (node -> V), vth (device -> V)).

proc ::docap::analytic::modelcards {kit cell} {
    variable cards
    variable instparams
    variable modparams
    variable eps0
    set nl [::docap::netlist::get $kit $cell]
    set key [list [dict get $kit netlist] [dict get $kit cell_spice] [dict get $kit model_lib] \
        [dict get $kit model_section] [dict get $kit temp] [dict get $kit vdd] $cell]
    if {[dict exists $cards $key]} { return [dict get $cards $key] }
    set vdd [dict get $kit vdd]
    set ins [dict get $nl inputs]
    set n [llength $ins]
    set devs [dict get $nl devices]
    if {[llength $devs] == 0} {
        return -code error "docap::analytic: cell $cell has no transistors"
    }
    set nodes [Nodes $nl]
    set src {}
    foreach p $ins { lappend src "VIN_$p $p 0 0" }
    set body [list op]
    foreach d $devs {
        set p [DevPath $d]
        lappend body "echo \"DOCAPDEV [dict get $d name] inst\"" \
            "show $p : [join $instparams]" \
            "echo \"DOCAPDEV [dict get $d name] model\"" \
            "showmod $p : [join $modparams]"
    }
    lappend body "echo \"DOCAPDEV end\""
    set nlets {}; set tlets {}
    set k 0
    foreach nd $nodes { lappend nlets "let docap_n$k = [NodeRef $nl $nd]"; incr k }
    set k 0
    foreach d $devs { lappend tlets "let docap_t$k = @[DevPath $d]\[vth\]"; incr k }
    set necho ""; set techo ""
    for {set k 0} {$k < [llength $nodes]} {incr k} { append necho " \$&docap_n$k" }
    for {set k 0} {$k < [llength $devs]} {incr k} { append techo " \$&docap_t$k" }
    for {set v 0} {$v < (1 << $n)} {incr v} {
        for {set i 0} {$i < $n} {incr i} {
            set bit [expr {($v >> ($n-1-$i)) & 1}]
            lappend body "alter VIN_[lindex $ins $i] = [expr {$bit ? $vdd : 0.0}]"
        }
        lappend body op {*}$nlets "echo \"DOCAP n$v$necho\"" {*}$tlets "echo \"DOCAP t$v$techo\""
    }
    set map [::docap::deck::head $kit $nl "model cards of $cell"]
    dict set map HEAD [::docap::deck::fill head $map]
    dict set map INPUTS [join $src \n]
    dict set map BODY [join $body \n]
    set r [lindex [::docap::ngspice::run [list [::docap::deck::fill modelcard $map]] "model cards $cell"] 0]
    set deck [dict get $r deck]
    # show/showmod sections
    set sect ""
    set parsed [dict create]
    foreach line [split [dict get $r text] \n] {
        if {[regexp {^DOCAPDEV (\S+)(?: (\S+))?} $line -> dn what]} {
            set sect [expr {$dn eq "end" ? "" : [list $dn $what]}]
            continue
        }
        if {$sect eq ""} continue
        if {[regexp {^\s+([A-Za-z_][A-Za-z0-9_]*)\s+(\S+)\s*$} $line -> pn pv] && [string is double -strict $pv]} {
            dict set parsed {*}$sect $pn $pv
        }
    }
    set keys {}
    for {set v 0} {$v < (1 << $n)} {incr v} { lappend keys n$v t$v }
    set vals [::docap::ngspice::values $r $keys]
    set devd [dict create]
    foreach d $devs {
        set dn [dict get $d name]
        foreach {what want} [list inst $instparams model $modparams] {
            foreach pn $want {
                if {![dict exists $parsed $dn $what $pn]} {
                    return -code error "docap::analytic: ngspice gave no $what parameter $pn for device $dn ([DevPath $d]) of $cell in deck $deck"
                }
            }
        }
        set inst [dict get $parsed $dn inst]
        set mod [dict get $parsed $dn model]
        set m [string tolower [dict get $d model]]
        if {[string match *pfet* $m] || [string match *pmos* $m]} {
            set type p
        } elseif {[string match *nfet* $m] || [string match *nmos* $m]} {
            set type n
        } else {
            set type [expr {[dict get $mod vth0] < 0 ? "p" : "n"}]
        }
        if {[dict get $mod toxe] <= 0} {
            return -code error "docap::analytic: device $dn of $cell has toxe [dict get $mod toxe] in deck $deck"
        }
        set cox [expr {[dict get $mod epsrox] * $eps0 / [dict get $mod toxe]}]
        set u0 [Mobility $mod $inst [dict get $kit temp]]
        set beta [expr {0.5 * $u0 * $cox * [dict get $inst weff] / [dict get $inst leff]}]
        set e [dict merge $d [dict create type $type inst $inst card $mod cox $cox u0 $u0 beta $beta \
            lov [expr {[dict get $mod cgso] / $cox}]]]
        dict set devd $dn $e
    }
    set vecs [dict create]
    for {set v 0} {$v < (1 << $n)} {incr v} {
        set nv [dict create]
        foreach nd $nodes x [dict get $vals n$v] { dict set nv $nd $x }
        set tv [dict create]
        foreach d $devs x [dict get $vals t$v] { dict set tv [dict get $d name] $x }
        dict set vecs $v [dict create nodes $nv vth $tv]
    }
    set res [dict create deck $deck cell $cell nodes $nodes inputs $ins temp [dict get $kit temp] \
        outputs [dict get $nl outputs] vdd $vdd devices $devd vectors $vecs]
    dict set cards $key $res
    return $res
}

# docap::analytic::Mobility --
#
#	Low-field mobility of an instance as BSIM4 evaluates it from the model
#	card: the binned value u0 + lu0/Leff + wu0/Weff + pu0/(Leff*Weff)
#	(lengths in um when binunit = 1, else m), scaled to the circuit
#	temperature by (T/Tnom)^ute with ute binned the same way, times the
#	instance's mulu0.
#
# Arguments:
#	mod	showmod values
#	inst	show values (weff, leff, mulu0 if present)
#	temp	circuit temperature, degC
#
# Results:
#	Mobility in m^2/Vs; an error when not positive.

proc ::docap::analytic::Mobility {mod inst temp} {
    set le [dict get $inst leff]; set we [dict get $inst weff]
    if {[dict get $mod binunit] == 1} {
        set il [expr {1e-6 / $le}]; set iw [expr {1e-6 / $we}]; set ilw [expr {1e-12 / ($le*$we)}]
    } else {
        set il [expr {1.0 / $le}]; set iw [expr {1.0 / $we}]; set ilw [expr {1.0 / ($le*$we)}]
    }
    set u0 [expr {[dict get $mod u0] + [dict get $mod lu0]*$il + [dict get $mod wu0]*$iw + [dict get $mod pu0]*$ilw}]
    set ute [expr {[dict get $mod ute] + [dict get $mod lute]*$il + [dict get $mod wute]*$iw + [dict get $mod pute]*$ilw}]
    set u [expr {$u0 * pow(($temp + 273.15) / [dict get $mod tnom], $ute)}]
    if {[dict exists $inst mulu0]} { set u [expr {$u * [dict get $inst mulu0]}] }
    if {$u <= 0} {
        return -code error "docap::analytic: binned mobility $u m^2/Vs is not positive (u0 [dict get $mod u0], Leff $le, Weff $we)"
    }
    return $u
}
