# One path under every view

OpenSTA, `tests/cases/path5s.v` (clkinv_8, xnor2_1 A, mux2i_1 S, nor3_4 A, ebufn_2 A; the same path checked against one transistor-level netlist in `reports/path_chain.md`), a -> z, input transition 0.05 ns, load 5 fF.

| netlist | view | max arrival (ns) | min arrival (ns) | library |
|---|---|---:|---:|---|
| spice | spice | 0.5341 | 0.4091 | docap_sky130_fd_sc_hd__tt_025C_1v80_spice.lib |
| spice | overlap | 0.5471 | 0.4187 | docap_sky130_fd_sc_hd__tt_025C_1v80_overlap.lib |
| spice | junction | 0.5471 | 0.4187 | docap_sky130_fd_sc_hd__tt_025C_1v80_junction.lib |
| spice | sqlaw | 0.7428 | 0.4121 | docap_sky130_fd_sc_hd__tt_025C_1v80_sqlaw.lib |
| spice | idsat | 0.3124 | 0.2484 | docap_sky130_fd_sc_hd__tt_025C_1v80_idsat.lib |
| magic | spice | 0.7144 | 0.5493 | docap_sky130_fd_sc_hd__tt_025C_1v80_spice_magic.lib |
| magic_rc | spice | 0.7641 | 0.5891 | docap_sky130_fd_sc_hd__tt_025C_1v80_spice_magic_rc.lib |

Reproduce: `./run main` (reports in out/reports/path_<view>_<netlist>.txt).
