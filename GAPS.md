# GAPS — the one list of unmet figures

Every figure docap gates and has not yet met stands here as a row; CI
(`.ci/run`) prints this list, and the tests tie it to the measurements
both ways (`lib/docap/gaps.tcl`): a miss without a row fails, a row whose
figure is now met fails. No release is cut while the list holds a row
(`./run release`).

| id | requirement | measured | command | reason |
|---|---|---|---|---|
| median/corner-sample/ss_n40C_1v60/magic/delay | median abs delay error <= 10 % against the kit's ss_n40C_1v60 tables, Magic netlists (CI sample nand2_1 buf_1 inv_1 ebufn_2) | 12.6 % | `tclsh tests/all.tcl -file corners.test` | ngspice with the model library's ss section is faster than the kit's ss_n40C_1v60 tables on output-falling arcs (NMOS pull-down): signed median cell_fall -12.7 %, fall_transition -10.1 %, output-rising +5.2 %; capacitance within 3.1 %, so the extracted netlist is not the cause (three_state_disable, a convention, left aside) |
| median/corner-sample/ss_n40C_1v60/magic/slew | median abs transition error <= 10 % against the kit's ss_n40C_1v60 tables, Magic netlists (CI sample) | 11.3 % | `tclsh tests/all.tcl -file corners.test` | as for the delay: fall_transition signed median -10.1 %, rise_transition +4.8 % (the model's ss NMOS is faster than the kit's tables) |
| median/corner-sample/ff_n40C_1v95/magic/delay | median abs delay error <= 10 % against the kit's ff_n40C_1v95 tables, Magic netlists (CI sample) | 25.5 % | `tclsh tests/all.tcl -file corners.test` | ngspice with the model library's ff section is slower than the kit's ff_n40C_1v95 tables, most on output-rising arcs (PMOS pull-up): signed median cell_rise +26.9 %, cell_fall +15.5 %; capacitance within 1.6 % |
| median/corner-sample/ff_n40C_1v95/magic/slew | median abs transition error <= 10 % against the kit's ff_n40C_1v95 tables, Magic netlists (CI sample) | 19.6 % | `tclsh tests/all.tcl -file corners.test` | as for the delay: rise_transition signed median +30.3 %, fall_transition +8.6 % |
