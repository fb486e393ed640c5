# One path under every library written

OpenSTA times a path, a -> z, input transition 0.05 ns, load 5 fF, no wire capacitance, under each library `./run main` writes: `tests/cases/path5s.v` (clkinv_8, xnor2_1 A, mux2i_1 S, nor3_4 A, ebufn_2 A) under the closed-form views (the plain netlist's cells, written whole: their errors are reported, not gated) and under the spice view of each netlist where gate (a) kept its five cells; where it did not, `tests/cases/path4s.v` (inv_1, nand2_1 A, mux2i_1 S, buf_1 A), the small cells the sample adds, when gate (a) kept those. Each arrival is set beside the same chain simulated by ngspice as one transistor-level netlist of that netlist's cells (docap::path::check; the side inputs that sensitise the path OpenSTA reported). Error = (OpenSTA - SPICE) / SPICE.

| netlist | view | design | launch a | end z | path | OpenSTA (ns) | SPICE (ns) | error | library |
|---|---|---|---|---|---|---:|---:|---:|---|
| magic_rc | spice | path5s | rise | rise | max | 0.6769 | 0.6952 | -2.63% | docap_sky130_fd_sc_hd__tt_025C_1v80_spice_magic_rc.lib |
| magic_rc | spice | path5s | rise | rise | min | 0.6396 | 0.6637 | -3.63% | docap_sky130_fd_sc_hd__tt_025C_1v80_spice_magic_rc.lib |
| magic_rc | spice | path5s | rise | fall | max | 0.7256 | 0.7225 | +0.42% | docap_sky130_fd_sc_hd__tt_025C_1v80_spice_magic_rc.lib |
| magic_rc | spice | path5s | rise | fall | min | 0.6004 | 0.6273 | -4.29% | docap_sky130_fd_sc_hd__tt_025C_1v80_spice_magic_rc.lib |
| magic_rc | spice | path5s | fall | rise | max | 0.6337 | 0.6256 | +1.30% | docap_sky130_fd_sc_hd__tt_025C_1v80_spice_magic_rc.lib |
| magic_rc | spice | path5s | fall | rise | min | 0.5905 | 0.6162 | -4.17% | docap_sky130_fd_sc_hd__tt_025C_1v80_spice_magic_rc.lib |
| magic_rc | spice | path5s | fall | fall | max | 0.6823 | 0.6614 | +3.16% | docap_sky130_fd_sc_hd__tt_025C_1v80_spice_magic_rc.lib |
| magic_rc | spice | path5s | fall | fall | min | 0.5513 | 0.5801 | -4.96% | docap_sky130_fd_sc_hd__tt_025C_1v80_spice_magic_rc.lib |
| magic | spice | path4s | rise | rise | max | 0.3646 | 0.3556 | +2.53% | docap_sky130_fd_sc_hd__tt_025C_1v80_spice_magic.lib |
| magic | spice | path4s | rise | rise | min | 0.3549 | 0.3556 | -0.21% | docap_sky130_fd_sc_hd__tt_025C_1v80_spice_magic.lib |
| magic | spice | path4s | rise | fall | max | 0.2415 | 0.2448 | -1.36% | docap_sky130_fd_sc_hd__tt_025C_1v80_spice_magic.lib |
| magic | spice | path4s | rise | fall | min | 0.2370 | 0.2448 | -3.17% | docap_sky130_fd_sc_hd__tt_025C_1v80_spice_magic.lib |
| magic | spice | path4s | fall | rise | max | 0.3382 | 0.3350 | +0.95% | docap_sky130_fd_sc_hd__tt_025C_1v80_spice_magic.lib |
| magic | spice | path4s | fall | rise | min | 0.3301 | 0.3350 | -1.48% | docap_sky130_fd_sc_hd__tt_025C_1v80_spice_magic.lib |
| magic | spice | path4s | fall | fall | max | 0.2900 | 0.2972 | -2.43% | docap_sky130_fd_sc_hd__tt_025C_1v80_spice_magic.lib |
| magic | spice | path4s | fall | fall | min | 0.2872 | 0.2972 | -3.36% | docap_sky130_fd_sc_hd__tt_025C_1v80_spice_magic.lib |
| spice | spice | path4s | rise | rise | max | 0.2714 | 0.2681 | +1.24% | docap_sky130_fd_sc_hd__tt_025C_1v80_spice.lib |
| spice | spice | path4s | rise | rise | min | 0.2676 | 0.2681 | -0.17% | docap_sky130_fd_sc_hd__tt_025C_1v80_spice.lib |
| spice | spice | path4s | rise | fall | max | 0.1845 | 0.1860 | -0.82% | docap_sky130_fd_sc_hd__tt_025C_1v80_spice.lib |
| spice | spice | path4s | rise | fall | min | 0.1805 | 0.1860 | -2.94% | docap_sky130_fd_sc_hd__tt_025C_1v80_spice.lib |
| spice | spice | path4s | fall | rise | max | 0.2621 | 0.2633 | -0.49% | docap_sky130_fd_sc_hd__tt_025C_1v80_spice.lib |
| spice | spice | path4s | fall | rise | min | 0.2595 | 0.2633 | -1.45% | docap_sky130_fd_sc_hd__tt_025C_1v80_spice.lib |
| spice | spice | path4s | fall | fall | max | 0.2235 | 0.2276 | -1.80% | docap_sky130_fd_sc_hd__tt_025C_1v80_spice.lib |
| spice | spice | path4s | fall | fall | min | 0.2209 | 0.2276 | -2.97% | docap_sky130_fd_sc_hd__tt_025C_1v80_spice.lib |
| spice | overlap | path5s | rise | rise | max | 0.4493 | 0.4539 | -1.03% | docap_sky130_fd_sc_hd__tt_025C_1v80_overlap.lib |
| spice | overlap | path5s | rise | rise | min | 0.4186 | 0.4227 | -0.97% | docap_sky130_fd_sc_hd__tt_025C_1v80_overlap.lib |
| spice | overlap | path5s | rise | fall | max | 0.5089 | 0.5061 | +0.55% | docap_sky130_fd_sc_hd__tt_025C_1v80_overlap.lib |
| spice | overlap | path5s | rise | fall | min | 0.4291 | 0.4405 | -2.59% | docap_sky130_fd_sc_hd__tt_025C_1v80_overlap.lib |
| spice | overlap | path5s | fall | rise | max | 0.4113 | 0.3953 | +4.05% | docap_sky130_fd_sc_hd__tt_025C_1v80_overlap.lib |
| spice | overlap | path5s | fall | rise | min | 0.3883 | 0.3953 | -1.77% | docap_sky130_fd_sc_hd__tt_025C_1v80_overlap.lib |
| spice | overlap | path5s | fall | fall | max | 0.4709 | 0.4584 | +2.73% | docap_sky130_fd_sc_hd__tt_025C_1v80_overlap.lib |
| spice | overlap | path5s | fall | fall | min | 0.3994 | 0.4125 | -3.17% | docap_sky130_fd_sc_hd__tt_025C_1v80_overlap.lib |
| spice | junction | path5s | rise | rise | max | 0.4493 | 0.4539 | -1.03% | docap_sky130_fd_sc_hd__tt_025C_1v80_junction.lib |
| spice | junction | path5s | rise | rise | min | 0.4186 | 0.4227 | -0.97% | docap_sky130_fd_sc_hd__tt_025C_1v80_junction.lib |
| spice | junction | path5s | rise | fall | max | 0.5089 | 0.5061 | +0.55% | docap_sky130_fd_sc_hd__tt_025C_1v80_junction.lib |
| spice | junction | path5s | rise | fall | min | 0.4291 | 0.4405 | -2.59% | docap_sky130_fd_sc_hd__tt_025C_1v80_junction.lib |
| spice | junction | path5s | fall | rise | max | 0.4113 | 0.3953 | +4.05% | docap_sky130_fd_sc_hd__tt_025C_1v80_junction.lib |
| spice | junction | path5s | fall | rise | min | 0.3883 | 0.3953 | -1.77% | docap_sky130_fd_sc_hd__tt_025C_1v80_junction.lib |
| spice | junction | path5s | fall | fall | max | 0.4709 | 0.4584 | +2.73% | docap_sky130_fd_sc_hd__tt_025C_1v80_junction.lib |
| spice | junction | path5s | fall | fall | min | 0.3994 | 0.4125 | -3.17% | docap_sky130_fd_sc_hd__tt_025C_1v80_junction.lib |
| spice | sqlaw | path5s | rise | rise | max | 0.3541 | 0.4539 | -21.99% | docap_sky130_fd_sc_hd__tt_025C_1v80_sqlaw.lib |
| spice | sqlaw | path5s | rise | rise | min | 0.3173 | 0.4227 | -24.92% | docap_sky130_fd_sc_hd__tt_025C_1v80_sqlaw.lib |
| spice | sqlaw | path5s | rise | fall | max | 0.5088 | 0.5061 | +0.52% | docap_sky130_fd_sc_hd__tt_025C_1v80_sqlaw.lib |
| spice | sqlaw | path5s | rise | fall | min | 0.4323 | 0.4405 | -1.85% | docap_sky130_fd_sc_hd__tt_025C_1v80_sqlaw.lib |
| spice | sqlaw | path5s | fall | rise | max | 0.3112 | 0.3953 | -21.28% | docap_sky130_fd_sc_hd__tt_025C_1v80_sqlaw.lib |
| spice | sqlaw | path5s | fall | rise | min | 0.2871 | 0.3948 | -27.28% | docap_sky130_fd_sc_hd__tt_025C_1v80_sqlaw.lib |
| spice | sqlaw | path5s | fall | fall | max | 0.4658 | 0.4584 | +1.62% | docap_sky130_fd_sc_hd__tt_025C_1v80_sqlaw.lib |
| spice | sqlaw | path5s | fall | fall | min | 0.4021 | 0.4125 | -2.54% | docap_sky130_fd_sc_hd__tt_025C_1v80_sqlaw.lib |
| spice | idsat | path5s | rise | rise | max | 0.2502 | 0.4227 | -40.82% | docap_sky130_fd_sc_hd__tt_025C_1v80_idsat.lib |
| spice | idsat | path5s | rise | rise | min | 0.2471 | 0.4539 | -45.55% | docap_sky130_fd_sc_hd__tt_025C_1v80_idsat.lib |
| spice | idsat | path5s | rise | fall | max | 0.2893 | 0.5061 | -42.84% | docap_sky130_fd_sc_hd__tt_025C_1v80_idsat.lib |
| spice | idsat | path5s | rise | fall | min | 0.2650 | 0.4405 | -39.85% | docap_sky130_fd_sc_hd__tt_025C_1v80_idsat.lib |
| spice | idsat | path5s | fall | rise | max | 0.2322 | 0.3953 | -41.26% | docap_sky130_fd_sc_hd__tt_025C_1v80_idsat.lib |
| spice | idsat | path5s | fall | rise | min | 0.2280 | 0.3948 | -42.24% | docap_sky130_fd_sc_hd__tt_025C_1v80_idsat.lib |
| spice | idsat | path5s | fall | fall | max | 0.2744 | 0.4584 | -40.15% | docap_sky130_fd_sc_hd__tt_025C_1v80_idsat.lib |
| spice | idsat | path5s | fall | fall | min | 0.2428 | 0.4125 | -41.14% | docap_sky130_fd_sc_hd__tt_025C_1v80_idsat.lib |

Gate (c) (worst |error| of a timed path <= 10 %) is met on every spice view's path timed above.

Reproduce: `./run main` at commit af3af76 (the decks and SPEF in out/reports/path_<view>_<netlist>/).
