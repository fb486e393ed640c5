# areas.tcl --
#
#	Hypothesis: the drain and source areas and perimeters Magic writes.
#	For each cell's C-only Magic extraction (docap's, from the cache),
#	each node's diffusion area and perimeter as Magic's .ext file states
#	them for the node (its resistance classes of n and p diffusion)
#	against the sum of the ad/as and pd/ps that the SPICE devices on the
#	node carry. A shortfall is diffusion of the layout that no device
#	terminal carries, so its junction capacitance is simulated by no
#	one. Prints a Markdown table (tclsh studies/fidelity_hyp/areas.tcl
#	?-cells {...}?).

set here [file dirname [file normalize [info script]]]
lappend auto_path [file join [file dirname [file dirname $here]] lib]
package require docap
set o [docap::util::parseargs areas.tcl {
    cells {nor3_4 clkinv_8 o311ai_2 xnor2_1 mux2i_1 nand2_1 a2bb2o_1 fa_1 buf_1}} $argv]
set k [docap::kit -corner tt -netlist magic]

# ExtNodes --
#
#	Diffusion area (um^2) and perimeter (um) of each node of a .ext
#	file: the resistance classes named in its "resistclasses" order
#	whose layer names are n or p diffusion, from the tech's class
#	order (Magic's sky130A tech: class 4 ndiff, class 5 pdiff).

proc ExtNodes {ext} {
    set f [open $ext]; set t [read $f]; close $f
    if {![regexp -line {^scale (\S+) (\S+) (\S+)$} $t -> rs cs ls]} {
        error "areas.tcl: no scale line in $ext"
    }
    # lscale: centimicrons a unit
    set u [expr {$ls / 100.0 / 1e3 / 1e3}]
    set nodes [dict create]
    foreach line [split $t \n] {
        if {![string match "node *" $line]} continue
        set w [regexp -all -inline {\S+} $line]
        set name [string trim [lindex $w 1] \"]
        set ap [lrange $w 7 end]
        set a 0.0; set p 0.0
        foreach i {4 5} {
            set a [expr {$a + [lindex $ap [expr {2*$i}]] * $u * $u}]
            set p [expr {$p + [lindex $ap [expr {2*$i+1}]] * $u}]
        }
        dict set nodes $name [list $a $p]
    }
    return $nodes
}

set commit [string trim [exec git -C [file dirname [file dirname $here]] rev-parse --short HEAD]]
puts "Diffusion of each node in Magic's .ext (n and p diffusion classes) against the sum of its devices' ad/as and pd/ps in the extracted SPICE (C-only, tt). Made by `tclsh studies/fidelity_hyp/areas.tcl[expr {[llength $argv] ? " $argv" : ""}]` at commit $commit.\n"
puts "| cell | nodes with diffusion | layout area (um^2) | devices' area | area no device carries | layout perimeter (um) | devices' perimeter | nodes short |"
puts "|---|---:|---:|---:|---:|---:|---:|---|"
foreach c [dict get $o cells] {
    set full [docap::kit::fullname $k $c]
    set nl [docap::netlist::get $k $full]
    set dir [file dirname [dict get $nl file]]
    set ext [file join $dir $full.ext]
    if {![file readable $ext]} { error "areas.tcl: no $ext beside [dict get $nl file]" }
    set lay [ExtNodes $ext]
    # devices' terminals from the SPICE lines as written (um, um^2)
    set dev [dict create]
    set f [open [dict get $nl file]]; set t [read $f]; close $f
    foreach line [split $t \n] {
        if {![regexp {^X\S+\s+(\S+)\s+\S+\s+(\S+)\s+\S+\s+sky130_fd_pr__\S+(.*)$} $line -> dn sn params]} continue
        set p [dict create]
        foreach kv [regexp -all -inline {\S+=\S+} $params] { lassign [split $kv =] kk vv; dict set p $kk $vv }
        foreach {n a pp} [list $dn [dict get $p ad] [dict get $p pd] $sn [dict get $p as] [dict get $p ps]] {
            lassign [expr {[dict exists $dev $n] ? [dict get $dev $n] : {0 0}}] a0 p0
            dict set dev $n [list [expr {$a0 + $a}] [expr {$p0 + $pp}]]
        }
    }
    set la 0; set lp 0; set da 0; set dp 0; set short {}; set n 0
    dict for {node ap} $lay {
        lassign $ap a p
        if {$a <= 0} continue
        incr n
        lassign [expr {[dict exists $dev $node] ? [dict get $dev $node] : {0 0}}] a2 p2
        set la [expr {$la + $a}]; set lp [expr {$lp + $p}]
        set da [expr {$da + $a2}]; set dp [expr {$dp + $p2}]
        if {$a - $a2 > 1e-4} { lappend short [format "%s %.4f of %.4f" $node [expr {$a - $a2}] $a] }
    }
    puts [format "| %s | %d | %.4f | %.4f | %.4f (%.1f %%) | %.3f | %.3f | %s |" $c $n $la $da [expr {$la-$da}] [expr {100*($la-$da)/$la}] $lp $dp [join $short {; }]]
}
