# docap: extract {{CELL}} with resistance as well as capacitance (Magic's
# extresist), for the whole-library report's study of large drives
# (scripts/library_rc.tcl). Same load and settings as magic_extract.tcl
# otherwise.
if {[catch {
    {{LOAD}}
    if {[cellname list self] ne "{{CELL}}"} {
        error "loaded cell is \"[cellname list self]\", expected {{CELL}}"
    }
    extract path .
    extract do capacitance
    extract do coupling
    extract do resistance
    extract all
    ext2sim labels on
    ext2sim
    extresist tolerance 10
    extresist all
    ext2spice lvs
    ext2spice cthresh 0
    ext2spice scale off
    ext2spice subcircuit top on
    ext2spice extresist on
    ext2spice -o {{OUT}}
    if {![file exists {{OUT}}]} {
        error "ext2spice wrote no {{OUT}}"
    }
} err]} {
    puts "DOCAP-ERROR: $err"
} else {
    puts "DOCAP-OK"
}
quit -noprompt
