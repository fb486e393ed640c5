# common.tcl -- shared set-up of docap's tests: the package from this
# checkout, a kit, and a fresh cache per test run unless DOCAP_CACHE is
# set (CI leaves it unset: every ngspice run is fresh).
package require tcltest 2.5
namespace import -force tcltest::*
set ::repo [file dirname [file dirname [file normalize [info script]]]]
set ::auto_path [linsert $::auto_path 0 [file join $::repo lib]]
package require docap
set ::env(DOCAP_QUIET) 1
if {![info exists ::env(DOCAP_CACHE)] || $::env(DOCAP_CACHE) eq ""} {
    set ::env(DOCAP_CACHE) [file join $::repo out testcache]
}
set ::docap::ngspice::cachedir ""
proc kit_tt {{netlist spice}} {
    return [docap::kit -pdk sky130A -lib sky130_fd_sc_hd -corner tt -netlist $netlist]
}
# Boolean value of a Liberty function string under an assignment
proc libfunc {expr assign} {
    set e [string map {& && | || ! !} $expr]
    foreach {k v} [lsort -stride 2 -index 0 -decreasing $assign] { set e [regsub -all "\\m$k\\M" $e $v] }
    return [expr $e]
}
set ::mission {a2bb2o_1 mux2i_1 fa_1 ebufn_2 nor3_4 xnor2_1 clkinv_8 o311ai_2}
# studylib --
#
#	Every characterised cell of the current selection in one Liberty,
#	written by docap::liberty::write as docap::qualify::write writes its
#	candidate before gate (a) leaves cells out. For the tests whose
#	subject is not gate (a) (conditional groups, power, paths, unseen
#	points), so that they judge every cell they characterise; what
#	docap::write_liberty itself writes is tested in qualify.test.
#
# Arguments:
#	dir	output folder
#	args	docap::characterise's options (-grid)
#
# Results:
#	The path written.
proc studylib {dir args} {
    set k [docap::kit::current]
    set data [docap::characterise {*}$args]
    file mkdir $dir
    return [docap::liberty::write $k spice $data [file join $dir [docap::liberty::libname $k spice].lib]]
}
