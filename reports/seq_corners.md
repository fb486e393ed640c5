# The flow's gcd flip-flops and tie cell at three corners

Command: `DOCAP_JOBS=4 tclsh scripts/seq_corners.tcl -netlist magic`; commit 9d95c27.
Cells: dfxtp_1, dfxtp_4, edfxtp_1, conb_1; netlist magic; corners tt_025C_1v80, ss_n40C_1v60, ff_n40C_1v95;
one pool over the corners, 4566 s wall on this run (a warm cache gives less).
Every number is from our own ngspice runs; the kit's Liberty of each corner is read for
its header and grids and as the reference of the comparison.

| corner | file | OpenSTA warnings | Yosys | cells written | cells failed |
|---|---|---:|---|---:|---|
| tt_025C_1v80 | `docap_sky130_fd_sc_hd__tt_025C_1v80_spice_magic.lib` | 0 | read | 4 |  |
| ss_n40C_1v60 | `docap_sky130_fd_sc_hd__ss_n40C_1v60_spice_magic.lib` | 0 | read | 4 |  |
| ff_n40C_1v95 | `docap_sky130_fd_sc_hd__ff_n40C_1v95_spice_magic.lib` | 0 | read | 4 |  |

## Against the kit's tables, per corner and arc class

Delays and transitions in % of the kit's value; constraints (which cross zero) in ps.

| corner | class | points | median abs | worst abs | median % | signed median |
|---|---|---:|---:|---:|---:|---:|
| tt_025C_1v80 | min_pulse_width | 18 | 0.0 ps | 217.8 ps | 0.0 % | +0.0 ps (+0.0 %) |
| tt_025C_1v80 | setup | 72 | 25.2 ps | 168.4 ps | 17.5 % | +25.2 ps (+17.5 %) |
| tt_025C_1v80 | hold | 72 | 16.0 ps | 122.9 ps | 10.7 % | -8.4 ps (-6.5 %) |
| tt_025C_1v80 | clk2q | 294 | 16.8 ps | 237.8 ps | 3.4 % | +14.8 ps (+3.1 %) |
| tt_025C_1v80 | clk2q_transition | 294 | 5.2 ps | 314.6 ps | 6.1 % | +1.9 ps (+5.4 %) |
| ss_n40C_1v60 | min_pulse_width | 18 | 0.1 ps | 600.0 ps | 0.0 % | +0.0 ps (+0.0 %) |
| ss_n40C_1v60 | setup | 72 | 140.7 ps | 727.3 ps | 15.2 % | +96.4 ps (+11.4 %) |
| ss_n40C_1v60 | hold | 72 | 140.3 ps | 578.3 ps | 17.2 % | -58.1 ps (-8.7 %) |
| ss_n40C_1v60 | clk2q | 294 | 139.0 ps | 1094.8 ps | 11.7 % | -135.6 ps (-11.7 %) |
| ss_n40C_1v60 | clk2q_transition | 294 | 13.8 ps | 912.6 ps | 11.1 % | -7.8 ps (-11.1 %) |
| ff_n40C_1v95 | min_pulse_width | 18 | 0.0 ps | 44.7 ps | 0.0 % | +0.0 ps (+0.0 %) |
| ff_n40C_1v95 | setup | 72 | 26.6 ps | 177.1 ps | 17.9 % | +26.6 ps (+17.9 %) |
| ff_n40C_1v95 | hold | 72 | 12.3 ps | 110.1 ps | 11.8 % | -2.9 ps (-2.6 %) |
| ff_n40C_1v95 | clk2q | 294 | 40.8 ps | 512.8 ps | 15.6 % | +40.8 ps (+15.6 %) |
| ff_n40C_1v95 | clk2q_transition | 294 | 6.3 ps | 662.1 ps | 14.5 % | +5.8 ps (+14.5 %) |
