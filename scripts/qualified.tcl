# qualified.tcl --
#
#	The cells gate (a) lets into docap's libraries (docap::qualify): the
#	mission cells written at tt on the plain and both Magic netlists
#	(the kit's grid), and at every shipped corner on the default
#	netlist (-netlist, magic_rc: Magic's extraction with wiring
#	resistance)
#	(-cornergrid: the kit's grid at every other point by default, for the
#	cost; the cells compared with the kit at those points), one Liberty
#	a corner. Writes the qualified-count table per corner and netlist
#	and the cells left out with their errors to -report, with the
#	command and commit; with -gaps 1 also GAPS.md's out/ rows of these
#	libraries (scripts/gaps_out.tcl).
#
#	tclsh scripts/qualified.tcl ?-cells {...}? ?-corners shipped|{names}?
#	?-cornergrid sample|kit? ?-netlist magic_rc|magic? ?-out DIR?
#	?-report FILE? ?-gaps 0|1? ?-jobs N?

set here [file dirname [file normalize [info script]]]
lappend auto_path [file join [file dirname $here] lib]
package require docap

set o [docap::util::parseargs qualified.tcl {
    cells {a2bb2o_1 mux2i_1 fa_1 ebufn_2 nor3_4 xnor2_1 clkinv_8 o311ai_2 nand2_1 buf_1}
    corners shipped cornergrid sample netlist magic_rc out out/qualified report reports/qualified.md gaps 0 jobs 0} $argv]
set cnl [dict get $o netlist]
set commit [string trim [exec git -C [file dirname $here] rev-parse --short HEAD]]
set cmd "tclsh scripts/qualified.tcl[expr {[llength $argv] ? " $argv" : ""}]"
set t0 [clock seconds]
set pairs {}
set tt {}
foreach nl {spice magic magic_rc} {
    set k [docap::kit -corner tt -netlist $nl -jobs [dict get $o jobs]]
    docap::cells [dict get $o cells]
    set p [docap::write_liberty -view spice -out [file join [dict get $o out] tt_$nl]]
    lappend pairs [list $k $p kit]
    lappend tt $p
}
set k [docap::kit -corner tt -netlist $cnl -jobs [dict get $o jobs]]
set names [docap::corners::resolve $k [dict get $o corners]]
set full [docap::cells [dict get $o cells]]
# a corner none of whose cells meets the gate is not written: it is
# named, and the others are kept
set paths [docap::corners::write [dict filter $k key pdk lib netlist pdk_root models] $names $full \
    [file join [dict get $o out] corners_$cnl] [dict get $o cornergrid] 1]
set failed [docap::corners::failures]
set corner {}
foreach c $names {
    if {![dict exists $paths $c]} continue
    lappend pairs [list [docap::kit -corner $c -netlist $cnl] [dict get $paths $c] [dict get $o cornergrid]]
    lappend corner [dict get $paths $c]
}
set wall [expr {[clock seconds] - $t0}]
set L [list "# Cells that meet gate (a)" "" \
    "Gate (a) of the specification (\`lib/docap/checks/qualify.tcl\`): a cell is written only when its median |error| against the kit's tables at the same corner is at most 10 % (Magic netlists) or 25 % (plain) in every class (pin capacitance, delay, transition, constraint); a cell that misses is left out whole and named in the file's header." "" \
    "Cells: [join [dict get $o cells] {, }]. At tt on the three netlists on the kit's grid; at every other shipped corner on the $cnl netlist on [expr {[dict get $o cornergrid] eq "sample" ? "the kit's grid at every other point (9 of 49 points a table, compared with the kit there), for the cost" : "the kit's grid"}]." "" \
    "Reproduce: \`$cmd\` at commit $commit ([docap::ngspice::maxjobs] jobs, $wall s wall)." "" \
    {*}[docap::qualify::table $pairs]]
if {[dict size $failed]} {
    lappend L "" "Not written:"
    dict for {c e} $failed { lappend L "- $c: [lindex [split $e \n] 0]" }
}
file mkdir [file dirname [dict get $o report]]
docap::util::write_atomic [dict get $o report] "[join $L \n]\n"
puts [join $L \n]
if {[dict get $o gaps]} {
    # gaps_out.tcl's own options replace this script's
    set cg [dict get $o cornergrid]
    set argv [list -libs $tt -command $cmd]
    source [file join $here gaps_out.tcl]
    set argv [list -libs $corner -command $cmd -grid $cg]
    source [file join $here gaps_out.tcl]
}
