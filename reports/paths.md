# One path under every view

OpenSTA, `tests/cases/path5s.v` (clkinv_8, xnor2_1 A, mux2i_1 S, nor3_4 A, ebufn_2 A; the same path checked against one transistor-level netlist in `reports/path_chain.md`), a -> z, input transition 0.05 ns, load 5 fF.

| netlist | view | max arrival (ns) | min arrival (ns) | library |
|---|---|---:|---:|---|
| spice | spice | 0.5006 | 0.3817 | docap_sky130_fd_sc_hd__tt_025C_1v80_spice.lib |
| spice | overlap | 0.5089 | 0.3883 | docap_sky130_fd_sc_hd__tt_025C_1v80_overlap.lib |
| spice | junction | 0.5089 | 0.3883 | docap_sky130_fd_sc_hd__tt_025C_1v80_junction.lib |
| spice | sqlaw | 0.5088 | 0.2871 | docap_sky130_fd_sc_hd__tt_025C_1v80_sqlaw.lib |
| spice | idsat | 0.2893 | 0.2280 | docap_sky130_fd_sc_hd__tt_025C_1v80_idsat.lib |
| magic | spice | 0.6594 | 0.5021 | docap_sky130_fd_sc_hd__tt_025C_1v80_spice_magic.lib |
| magic_rc | spice | 0.7183 | 0.5481 | docap_sky130_fd_sc_hd__tt_025C_1v80_spice_magic_rc.lib |

Reproduce: `./run main` (reports in out/reports/path_<view>_<netlist>.txt).
