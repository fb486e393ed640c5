# docap: extract {{CELL}} with C-only parasitics (no resistance).
# Magic runs with its working directory in docap's work folder; every path
# written below is relative to it, so nothing lands next to the .mag file.
# The cell is loaded from its .mag file, or for a library without mag/
# views read from the GDS with every label made a port
# (docap::magic::LoadLines fills the first lines of the catch).
# After the extraction each transistor line of the .ext file is given the
# device's length of diffusion from the layout (sa, sb, sd: docap::lod,
# lib/docap/kit/lod.tcl, whose text docap puts on the next line), read from
# the cell as Magic holds it, saved to the work folder; ext2spice passes
# them on to the SPICE instances.
{{LOD}}
if {[catch {
    {{LOAD}}
    if {[cellname list self] ne "{{CELL}}"} {
        error "loaded cell is \"[cellname list self]\", expected {{CELL}}"
    }
    extract path .
    extract do capacitance
    extract do coupling
    extract no resistance
    extract all
    cellname filepath {{CELL}} [pwd]
    save
    puts "DOCAP-LOD [::docap::lod::patch {{CELL}}.ext {{CELL}}.mag [cif scale out]]"
    ext2spice lvs
    ext2spice cthresh 0
    ext2spice scale off
    ext2spice subcircuit top on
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
