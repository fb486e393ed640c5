# tolerance.tcl -- hypothesis: extresist's tolerance. docap's magic_rc
# runs "extresist tolerance 10"; here the extraction script asks for the
# tolerance in the environment variable FIDELITY_TOLERANCE (e.g. 1 or
# 1000). Magic keeps a net's resistor network where its delay is above
# 1/tolerance of the driving devices' own, so a larger tolerance keeps
# more of the wiring. The C-only netlist is not touched.
if {![info exists ::env(FIDELITY_TOLERANCE)] || ![string is double -strict $::env(FIDELITY_TOLERANCE)]} {
    error "tolerance.tcl: set FIDELITY_TOLERANCE to a number"
}
rename ::docap::magic::script ::docap::magic::FidelityScript
proc ::docap::magic::script {args} {
    set text [::docap::magic::FidelityScript {*}$args]
    if {[string match "*extresist tolerance 10\n*" $text]} {
        set text [string map [list "extresist tolerance 10\n" "extresist tolerance $::env(FIDELITY_TOLERANCE)\n"] $text]
    } elseif {[string match "*extresist*" $text]} {
        error "tolerance.tcl: the extraction script has no \"extresist tolerance 10\" line to change"
    }
    return $text
}
