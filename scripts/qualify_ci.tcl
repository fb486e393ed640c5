# qualify_ci.tcl --
#
#	The libraries CI's gate (a) tests write, written here the same way
#	(docap::write_liberty, the kit's grid), and GAPS.md's out/ rows made
#	from their headers (scripts/gaps_out.tcl): the cells each leaves out.
#	  tt, plain and Magic: the CI sample (validate.test validate-4)
#	  ss_n40C_1v60 and ff_n40C_1v95, plain and Magic: corners.test's sample
#	  hdll tt, plain and Magic: hdll.test's two cells
#	  tt, plain: library.test's physical and constant cells (library-1.6)
#	  tt, plain, every other grid point: the mission cells (qualify.test
#	  qualify-4.0)
#	The mission cells on the Magic netlist at every other grid point
#	(qualify-4.1) are scripts/qualified.tcl's tt_025C_1v80 sample library.
#
#	tclsh scripts/qualify_ci.tcl ?-out DIR? ?-jobs N?

set here [file dirname [file normalize [info script]]]
lappend auto_path [file join [file dirname $here] lib]
package require docap
set o [docap::util::parseargs qualify_ci.tcl {out out/qualify_ci jobs 0} $argv]
set out [dict get $o out]
set libs {}
foreach nl {spice magic} {
    docap::kit -corner tt -netlist $nl -jobs [dict get $o jobs]
    docap::cells {clkinv_8 nand2_1 xnor2_1 ebufn_2 buf_1}
    lappend libs [docap::write_liberty -view spice -out [file join $out sample_$nl]]
    docap::cells {nand2_1 buf_1 inv_1 ebufn_2}
    lappend libs {*}[dict values [docap::write_liberty -corners {ss_n40C_1v60 ff_n40C_1v95} -out [file join $out corners_$nl]]]
    docap::kit -lib sky130_fd_sc_hdll -corner tt -netlist $nl -jobs [dict get $o jobs]
    docap::cells {nand2_1 xnor2_1}
    lappend libs [docap::write_liberty -view spice -out [file join $out hdll_$nl]]
}
set k [docap::kit -corner tt -netlist spice -jobs [dict get $o jobs]]
set res [docap::library::run $k [lmap c {inv_1 tap_1 conb_1 diode_2} {docap::kit::fullname $k $c}]]
lappend libs [docap::library::write $k $res [file join $out library]]
# the mission cells, plain, every other grid point (qualify.test qualify-4.0)
docap::cells {a2bb2o_1 mux2i_1 fa_1 ebufn_2 nor3_4 xnor2_1 clkinv_8 o311ai_2}
set sample [docap::write_liberty -view spice -grid sample -out [file join $out mission_sample]]
set argv [list -libs $libs -command "tclsh scripts/qualify_ci.tcl"]
source [file join $here gaps_out.tcl]
set argv [list -libs [list $sample] -command "tclsh scripts/qualify_ci.tcl" -grid sample]
source [file join $here gaps_out.tcl]
