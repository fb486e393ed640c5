# kit_models.tcl --
#
#	The kit's model sets: which model library file a kit's decks load
#	(docap::kit -models), and the default set.

namespace eval ::docap::kit {
    namespace export modelset modelfile
    # the model sets of a sky130 pdk: the set's name -> its library file
    # under libs.tech (both have the sections tt ss ff sf fs). continuous:
    # one BSIM4 card a device whose corners move delvto and the length and
    # width offsets; discrete: the micro-binned cards of each corner (toxe
    # and each bin's fit move with it). The default is the set whose
    # corners reproduce the kit's shipped tables (reports/models.md).
    variable modelsets [dict create \
        continuous [file join libs.tech combined sky130.lib.spice] \
        discrete [file join libs.tech ngspice sky130.lib.spice]]
    variable defaultmodels discrete
}

# docap::kit::modelset --
#
#	The model set a kit opened without -models takes.
#
# Results:
#	A set name (continuous or discrete).

proc ::docap::kit::modelset {} {
    variable defaultmodels
    return $defaultmodels
}

# docap::kit::modelfile --
#
#	The model library file of a model set.
#
# Arguments:
#	pdkdir	the pdk's folder ($PDK_ROOT/<pdk>)
#	models	the set's name: continuous or discrete
#
# Results:
#	The path; an error naming an unknown set or a missing file.

proc ::docap::kit::modelfile {pdkdir models} {
    variable modelsets
    if {![dict exists $modelsets $models]} {
        return -code error "docap::kit: unknown models \"$models\", must be [join [dict keys $modelsets] { or }]"
    }
    set path [file join $pdkdir [dict get $modelsets $models]]
    if {![file exists $path]} {
        return -code error "docap::kit: model library not found: $path (the $models set)"
    }
    return $path
}
