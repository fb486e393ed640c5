# mapcheck.test -- the specification's check that Yosys maps a small
# design with a library alone (docap::sta::mapcheck): the kinds of cell
# it reads from a cell's function, and its verdict on libraries cut from
# the kit's own tt Liberty (read as a reference library of known cells,
# no value of it used as docap's): without an inverter ABC crashes, without
# a NAND2 it stops on an assertion, and each verdict names the kind the
# library lacks; with an inverter, a buffer and a NAND2 it maps. No
# ngspice run.
source [file join [file dirname [file normalize [info script]]] common.tcl]

set outdir [makeDirectory mapcheck]
set k [kit_tt]
set ref [dict get $k liberty]

test mapcheck-1.0 {the kind of a cell from its inputs and function} -body {
    lmap f {
        {A (!A)} {A !A} {A (A)} {A A} {{A B} {(!A) | (!B)}} {{A B} !(A&B)} {{A B} (A&B)}
        {{A B} A*B} {{A B} (A|B)} {{A B} !(A|B)} {{A B} (A^B)} {{A B C} (A&B&C)} {A (!B)} {{A B} (A&B} {}
    } {docap::sta::KindOf $f}
} -result {inverter inverter buffer buffer nand2/and2 nand2/and2 nand2/and2 nand2/and2 {} {} {} {} {} {} {}}

# cut --
#	A copy of the kit's tt Liberty with the named cells only (its
#	library attributes and templates kept).
proc cut {name cells} {
    set f [open $::ref]; set t [read $f]; close $f
    set head [string range $t 0 [expr {[string first "    cell (" $t] - 1}]]
    set body {}
    foreach c $cells {
        set i [string first "cell (\"sky130_fd_sc_hd__$c\")" $t]
        if {$i < 0} { return -code error "cut: no cell $c in $::ref" }
        append body "    " [string range $t $i [docap::liberty::closebrace $t $i]] \n
    }
    set p [file join $::outdir $name.lib]
    set f [open $p w]; puts -nonewline $f "$head$body\}\n"; close $f
    return $p
}

test mapcheck-2.0 {the kit's cells a2bb2o_1, nand2_1, buf_1 (no inverter): not mapped, ABC's crash and the missing inverter named} -body {
    set m [docap::sta::mapcheck [cut noinv {a2bb2o_1 nand2_1 buf_1}]]
    puts "  [dict get $m text]"
    list [dict get $m mapped] [dict get $m abc] [dict get $m missing] [string match "*ABC crashed*no inverter*" [dict get $m text]]
} -result {0 crash inverter 1}

test mapcheck-2.1 {the same with inv_1: mapped} -body {
    set m [docap::sta::mapcheck [cut withinv {a2bb2o_1 nand2_1 buf_1 inv_1 fa_1}]]
    list [dict get $m mapped] [expr {[dict get $m cells] > 0}] [dict get $m missing]
} -result {1 1 {}}

test mapcheck-2.2 {the kit's cells a2bb2o_1, fa_1, nand2_1, inv_1 (no buffer): not mapped, the missing buffer named} -body {
    set m [docap::sta::mapcheck [cut nobuf {a2bb2o_1 fa_1 nand2_1 inv_1}]]
    puts "  [dict get $m text]"
    list [dict get $m mapped] [dict get $m missing] [string match "*no buffer*" [dict get $m text]]
} -result {0 buffer 1}

test mapcheck-2.3 {the kit's cells a2bb2o_1, buf_1, inv_1 (no NAND2 or AND2): not mapped, ABC's assertion and the missing kind named} -body {
    set m [docap::sta::mapcheck [cut nonand {a2bb2o_1 buf_1 inv_1}]]
    puts "  [dict get $m text]"
    list [dict get $m mapped] [dict get $m abc] [dict get $m missing]
} -result {0 abort nand2/and2}

test mapcheck-2.4 {a file Yosys cannot read as Liberty: not mapped, never a pass} -body {
    set p [file join $outdir garbled.lib]
    set f [open $p w]; puts $f "library (x) \{ cell (y) \{ pin (A) \{ direction : input"; close $f
    set m [docap::sta::mapcheck $p]
    list [dict get $m mapped] [string match "Yosys cannot map*" [dict get $m text]]
} -result {0 1}

removeDirectory mapcheck
cleanupTests
