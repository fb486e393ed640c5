# One path under every view

OpenSTA, `tests/cases/path5s.v` (clkinv_8, xnor2_1 A, mux2i_1 S, nor3_4 A, ebufn_2 A; the same path checked against one transistor-level netlist in `reports/path_chain.md`), a -> z, input transition 0.05 ns, load 5 fF.

| netlist | view | max arrival (ns) | min arrival (ns) | library |
|---|---|---:|---:|---|
| spice | spice | 0.5441 | 0.4316 | docap_sky130_fd_sc_hd__tt_025C_1v80_spice.lib |
| spice | overlap | 0.5476 | 0.4188 | docap_sky130_fd_sc_hd__tt_025C_1v80_overlap.lib |
| spice | junction | 0.5476 | 0.4188 | docap_sky130_fd_sc_hd__tt_025C_1v80_junction.lib |
| spice | sqlaw | 0.7385 | 0.3555 | docap_sky130_fd_sc_hd__tt_025C_1v80_sqlaw.lib |
| spice | idsat | 0.3035 | 0.2278 | docap_sky130_fd_sc_hd__tt_025C_1v80_idsat.lib |
| magic | spice | 0.7316 | 0.5665 | docap_sky130_fd_sc_hd__tt_025C_1v80_spice_magic.lib |

Reproduce: `./run main` (reports in out/reports/path_<view>_<netlist>.txt).
