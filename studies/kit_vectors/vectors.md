# The kit's tables against docap's side vectors

Made by `tclsh studies/kit_vectors/vectors.tcl -ours {/tmp/s35/after2/docap_sky130_fd_sc_hd__tt_025C_1v80_spice_magic_rc.lib /tmp/s35/after2/docap_sky130_fd_sc_hd__ff_n40C_1v95_spice_magic_rc.lib}` on the script as committed with this file, at e5fddb0's `lib/` (the script is the study's own). docap's Liberty files: `tclsh scripts/fidelity.tcl -cells '<the 26 cells of reports/fidelity.md, section 11>' -netlists magic_rc -corners 'tt ff_n40C_1v95' -out /tmp/s35/after2 -jobs 4` on e5fddb0's `lib/`, every cell written on the kit's grid.

For each arc where the kit has one table and docap one per side vector: the vector whose values are nearest the kit's (median over the grid of docap / kit), and docap's default table (the worst vector) by the same median.

- tt: 152 arcs; docap's default (worst) over the kit's, median 1.030; 10 arcs off by more than 10 %, on 9 of them another vector within 10 %
- ff_n40C_1v95: 152 arcs; docap's default (worst) over the kit's, median 1.070; 58 arcs off by more than 10 %, on 56 of them another vector within 10 %

The arcs whose default table is off the kit's by more than 10 % (median ratio), with the vector nearest the kit's:

| corner | cell | pin | related | sense | table | default (worst) ratio | nearest vector | its ratio |
|---|---|---|---|---|---|---:|---|---:|
| tt | a221oi_2 | Y | A1 | negative_unate | fall_transition | 1.107 | `A2&!B1&B2&!C1` | 0.990 |
| tt | a221oi_2 | Y | A2 | negative_unate | fall_transition | 1.121 | `A1&!B1&B2&!C1` | 0.982 |
| tt | fa_1 | SUM | A | negative_unate | fall_transition | 1.116 | `!B&CIN` | 1.052 |
| tt | fa_1 | SUM | B | negative_unate | fall_transition | 1.101 | `!A&CIN` | 1.046 |
| tt | mux2i_1 | Y | A0 | negative_unate | rise_transition | 1.125 | `A1&!S` | 1.046 |
| tt | mux2i_1 | Y | A0 | negative_unate | fall_transition | 1.116 | `!A1&!S` | 0.996 |
| tt | mux2i_1 | Y | A1 | negative_unate | rise_transition | 1.201 | `A0&S` | 1.008 |
| tt | mux2i_4 | Y | A0 | negative_unate | rise_transition | 1.147 | `A1&!S` | 1.009 |
| tt | mux2i_4 | Y | A1 | negative_unate | rise_transition | 1.151 | `A0&S` | 1.008 |
| tt | xnor2_4 | Y | B | positive_unate | fall_transition | 0.897 | `A` | 0.897 |
| ff_n40C_1v95 | a221oi_2 | Y | A1 | negative_unate | cell_rise | 1.238 | `A2&!B1&!B2&!C1` | 1.031 |
| ff_n40C_1v95 | a221oi_2 | Y | A1 | negative_unate | rise_transition | 1.270 | `A2&!B1&!B2&!C1` | 1.033 |
| ff_n40C_1v95 | a221oi_2 | Y | A1 | negative_unate | fall_transition | 1.145 | `A2&!B1&B2&!C1` | 1.029 |
| ff_n40C_1v95 | a221oi_2 | Y | A2 | negative_unate | cell_rise | 1.218 | `A1&!B1&!B2&!C1` | 1.032 |
| ff_n40C_1v95 | a221oi_2 | Y | A2 | negative_unate | rise_transition | 1.300 | `A1&!B1&!B2&!C1` | 1.040 |
| ff_n40C_1v95 | a221oi_2 | Y | A2 | negative_unate | fall_transition | 1.149 | `A1&!B1&B2&!C1` | 1.035 |
| ff_n40C_1v95 | a221oi_2 | Y | B1 | negative_unate | cell_rise | 1.232 | `!A1&!A2&B2&!C1` | 1.022 |
| ff_n40C_1v95 | a221oi_2 | Y | B1 | negative_unate | rise_transition | 1.259 | `!A1&!A2&B2&!C1` | 1.023 |
| ff_n40C_1v95 | a221oi_2 | Y | B1 | negative_unate | fall_transition | 1.142 | `!A1&A2&B2&!C1` | 1.017 |
| ff_n40C_1v95 | a221oi_2 | Y | B2 | negative_unate | cell_rise | 1.254 | `!A1&!A2&B1&!C1` | 1.032 |
| ff_n40C_1v95 | a221oi_2 | Y | B2 | negative_unate | rise_transition | 1.274 | `!A1&!A2&B1&!C1` | 1.043 |
| ff_n40C_1v95 | a221oi_2 | Y | B2 | negative_unate | fall_transition | 1.126 | `!A1&A2&B1&!C1` | 1.015 |
| ff_n40C_1v95 | a221oi_2 | Y | C1 | negative_unate | cell_rise | 1.575 | `!A1&!A2&!B1&!B2` | 1.037 |
| ff_n40C_1v95 | a221oi_2 | Y | C1 | negative_unate | rise_transition | 1.636 | `!A1&!A2&!B1&!B2` | 1.037 |
| ff_n40C_1v95 | a221oi_2 | Y | C1 | negative_unate | fall_transition | 1.238 | `!A1&A2&!B1&B2` | 1.004 |
| ff_n40C_1v95 | fa_1 | COUT | B | positive_unate | cell_fall | 1.155 | `A&!CIN` | 1.058 |
| ff_n40C_1v95 | fa_1 | COUT | CIN | positive_unate | cell_rise | 1.125 | `A&!B` | 1.076 |
| ff_n40C_1v95 | fa_1 | COUT | CIN | positive_unate | rise_transition | 1.108 | `A&!B` | 1.071 |
| ff_n40C_1v95 | fa_1 | SUM | A | positive_unate | cell_rise | 1.132 | `!B&!CIN` | 1.063 |
| ff_n40C_1v95 | fa_1 | SUM | A | positive_unate | cell_fall | 1.215 | `B&CIN` | 1.020 |
| ff_n40C_1v95 | fa_1 | SUM | A | positive_unate | fall_transition | 1.246 | `B&CIN` | 1.050 |
| ff_n40C_1v95 | fa_1 | SUM | A | negative_unate | cell_fall | 1.138 | `B&!CIN` | 1.072 |
| ff_n40C_1v95 | fa_1 | SUM | B | positive_unate | cell_rise | 1.134 | `!A&!CIN` | 1.060 |
| ff_n40C_1v95 | fa_1 | SUM | B | positive_unate | cell_fall | 1.355 | `A&CIN` | 1.048 |
| ff_n40C_1v95 | fa_1 | SUM | B | positive_unate | fall_transition | 1.341 | `A&CIN` | 1.057 |
| ff_n40C_1v95 | fa_1 | SUM | B | negative_unate | cell_rise | 1.178 | `A&!CIN` | 1.097 |
| ff_n40C_1v95 | fa_1 | SUM | B | negative_unate | cell_fall | 1.173 | `A&!CIN` | 1.072 |
| ff_n40C_1v95 | fa_1 | SUM | CIN | positive_unate | cell_rise | 1.158 | `!A&!B` | 1.073 |
| ff_n40C_1v95 | fa_1 | SUM | CIN | positive_unate | cell_fall | 1.417 | `A&B` | 1.047 |
| ff_n40C_1v95 | fa_1 | SUM | CIN | positive_unate | fall_transition | 1.291 | `A&B` | 1.047 |
| ff_n40C_1v95 | fa_1 | SUM | CIN | negative_unate | cell_rise | 1.105 | `A&!B` | 1.088 |
| ff_n40C_1v95 | fa_1 | SUM | CIN | negative_unate | cell_fall | 1.157 | `A&!B` | 1.072 |
| ff_n40C_1v95 | a2bb2o_1 | X | A1_N | negative_unate | cell_fall | 1.426 | `!A2_N&!B1&!B2` | 1.079 |
| ff_n40C_1v95 | a2bb2o_1 | X | A1_N | negative_unate | fall_transition | 1.244 | `!A2_N&!B1&!B2` | 1.039 |
| ff_n40C_1v95 | a2bb2o_1 | X | A2_N | negative_unate | cell_fall | 1.450 | `!A1_N&!B1&!B2` | 1.087 |
| ff_n40C_1v95 | a2bb2o_1 | X | A2_N | negative_unate | fall_transition | 1.245 | `!A1_N&!B1&!B2` | 1.040 |
| ff_n40C_1v95 | mux2i_1 | Y | A0 | negative_unate | cell_rise | 1.157 | `!A1&!S` | 1.041 |
| ff_n40C_1v95 | mux2i_1 | Y | A0 | negative_unate | cell_fall | 1.151 | `A1&!S` | 1.042 |
| ff_n40C_1v95 | mux2i_1 | Y | A1 | negative_unate | cell_rise | 1.129 | `!A0&S` | 1.012 |
| ff_n40C_1v95 | mux2i_1 | Y | A1 | negative_unate | cell_fall | 1.183 | `A0&S` | 1.021 |
| ff_n40C_1v95 | o311ai_2 | Y | B1 | negative_unate | cell_fall | 1.603 | `A1&A2&A3&C1` | 1.013 |
| ff_n40C_1v95 | o311ai_2 | Y | B1 | negative_unate | rise_transition | 1.231 | `A1&A2&A3&C1` | 1.002 |
| ff_n40C_1v95 | o311ai_2 | Y | B1 | negative_unate | fall_transition | 1.436 | `A1&A2&A3&C1` | 1.039 |
| ff_n40C_1v95 | o311ai_2 | Y | C1 | negative_unate | cell_fall | 1.531 | `A1&A2&A3&B1` | 1.006 |
| ff_n40C_1v95 | o311ai_2 | Y | C1 | negative_unate | rise_transition | 1.265 | `!A1&A2&A3&B1` | 1.022 |
| ff_n40C_1v95 | o311ai_2 | Y | C1 | negative_unate | fall_transition | 1.392 | `A1&A2&A3&B1` | 1.022 |
| ff_n40C_1v95 | mux2i_4 | Y | A0 | negative_unate | cell_rise | 1.129 | `!A1&!S` | 1.000 |
| ff_n40C_1v95 | mux2i_4 | Y | A0 | negative_unate | cell_fall | 1.156 | `A1&!S` | 0.999 |
| ff_n40C_1v95 | mux2i_4 | Y | A1 | negative_unate | cell_rise | 1.148 | `!A0&S` | 1.004 |
| ff_n40C_1v95 | mux2i_4 | Y | A1 | negative_unate | cell_fall | 1.142 | `A0&S` | 0.979 |
| ff_n40C_1v95 | xnor2_4 | Y | A | negative_unate | cell_fall | 0.887 | `!B` | 0.887 |
| ff_n40C_1v95 | xnor2_4 | Y | B | positive_unate | fall_transition | 0.900 | `A` | 0.900 |
| ff_n40C_1v95 | a21oi_4 | Y | B1 | negative_unate | cell_rise | 1.320 | `!A1&!A2` | 0.997 |
| ff_n40C_1v95 | a21oi_4 | Y | B1 | negative_unate | rise_transition | 1.352 | `!A1&!A2` | 0.991 |
| ff_n40C_1v95 | a21oi_4 | Y | B1 | negative_unate | fall_transition | 1.168 | `!A1&!A2` | 1.002 |
| ff_n40C_1v95 | o21ai_4 | Y | B1 | negative_unate | cell_fall | 1.292 | `A1&A2` | 0.988 |
| ff_n40C_1v95 | o21ai_4 | Y | B1 | negative_unate | rise_transition | 1.220 | `A1&A2` | 0.991 |
| ff_n40C_1v95 | o21ai_4 | Y | B1 | negative_unate | fall_transition | 1.246 | `A1&A2` | 1.000 |
