# docap.tcl --
#
#	Characterisation of sky130A standard cells with ngspice: input-pin
#	capacitance, NLDM delay tables, logic function and arcs, Liberty views
#	and comparison against the kit's shipped tables.
#
#	The package is one file per concern (kit, netlist, deck, ngspice,
#	measure, arcs, fit, liberty, compare, sta); this file loads them and
#	holds the user-level commands that parse keyed arguments once and call
#	into the work.

package require Tcl 8.6
package require sha256

namespace eval ::docap {
    variable home [file dirname [file dirname [file dirname [file normalize [info script]]]]]
    variable libdir [file join $home lib docap]
    variable version 0.1
    namespace export kit cells pincap delay write_liberty compare arcs function
}

foreach ::docap::_f {util gaps liberty liberty_write kit kit_hdll cdl netlist magic deck ngspice cache arcs topology zload measure measure_run measure_points characterise power power_leak power_limits power_liberty power_window power_path seq seq_deck seq_char seq_cons seq_run seq_liberty seq_compare seq_reg fit analytic analytic_cards analytic_cap analytic_runs analytic_delay analytic_view compare compare_report compare_tables compare_when compare_power twins sta commands validate validate_unseen validate_faults validate_sense validate_model validate_report grid path path_chain path_check playback corners bodybias library library_extra library_report} {
    set ::docap::_p [file join $::docap::libdir $::docap::_f.tcl]
    # a missing file is an error: a loader that skips one hides it
    source $::docap::_p
}
unset ::docap::_f ::docap::_p

package provide docap $::docap::version
