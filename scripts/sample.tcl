# sample.tcl -- write the small committed Liberty sample (samples/): the
# spice view of three cells (inverter, binate xnor2, three-state buffer) on
# Magic netlists at tt, from the cache of ./run main.
set here [file dirname [file normalize [info script]]]
lappend auto_path [file join [file dirname $here] lib]
package require docap
docap::kit -netlist magic
set k [docap::kit::current]
set data [docap::characterise::cells $k [docap::cells {clkinv_8 xnor2_1 ebufn_2}]]
docap::liberty::write $k spice $data [file join [file dirname $here] samples [docap::liberty::libname $k spice]_sample.lib]
