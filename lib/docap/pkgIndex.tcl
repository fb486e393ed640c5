# pkgIndex.tcl -- docap: sky130 standard-cell characterisation with ngspice
package ifneeded docap 0.1 [list source [file join $dir docap.tcl]]
