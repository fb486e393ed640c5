# docap.tcl --
#
#	Characterisation of sky130A standard cells with ngspice: input-pin
#	capacitance, NLDM delay tables, logic function and arcs, Liberty views
#	and comparison against the kit's shipped tables.
#
#	The package is one file per concern, grouped by stage: kit/ (kit,
#	netlists, topology), engine/ (decks, ngspice pool, cache,
#	measurements), char/ (arcs, characterisation, power, sequential
#	cells, grids, corners, the whole library), models/ (Liberty reader
#	and writers, analytic models, fits), checks/ (compare, validation,
#	paths, STA, gaps). util.tcl and commands*.tcl (the user-level commands
#	that parse keyed arguments once and call into the work) stay here;
#	this file loads them all, in the order below.

package require Tcl 8.6
package require sha256

namespace eval ::docap {
    variable home [file dirname [file dirname [file dirname [file normalize [info script]]]]]
    variable libdir [file join $home lib docap]
    variable version 0.1
    namespace export kit cells pincap delay write_liberty compare arcs function
}

foreach ::docap::_f {
    util checks/gaps models/liberty models/liberty_write kit/kit
    kit/kit_state kit/kit_models kit/kit_hdll kit/cdl kit/netlist kit/lod kit/magic kit/magic_rc engine/deck engine/ngspice
    engine/outcome engine/cache char/arcs kit/topology char/zload engine/measure
    engine/measure_run engine/measure_points char/characterise char/power
    char/power_leak char/power_limits models/power_liberty
    char/power_window checks/power_path checks/design_power char/seq char/seq_walk char/seq_deck
    char/seq_time char/seq_char char/seq_out char/seq_cons char/seq_gate char/seq_nonseq char/seq_run char/seq_hist
    char/seq_power char/seq_power_tables char/seq_leak char/seq_power_limits models/seq_liberty
    checks/seq_compare checks/seq_reg checks/seq_power_check checks/seq_power_compare models/fit models/analytic
    models/analytic_cards models/analytic_cap models/analytic_runs
    models/analytic_delay models/analytic_view checks/compare
    checks/compare_report checks/compare_tables checks/compare_when
    checks/compare_power checks/compare_disable checks/qualify checks/qualify_study checks/qualify_path checks/twins checks/sta commands commands_measure commands_check checks/validate
    checks/validate_unseen checks/validate_faults checks/validate_sense
    checks/validate_model checks/validate_report char/grid checks/path
    checks/path_chain checks/path_check checks/path_kit models/playback char/corners char/corners_pool
    models/bodybias char/library char/library_extra checks/library_report
    char/isolation
} {
    set ::docap::_p [file join $::docap::libdir $::docap::_f.tcl]
    # a missing file is an error: a loader that skips one hides it
    source $::docap::_p
}
unset ::docap::_f ::docap::_p

package provide docap $::docap::version
