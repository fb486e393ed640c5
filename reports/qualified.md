# Cells that meet gate (a)

Gate (a) of the specification (`lib/docap/checks/qualify.tcl`): a cell is written only when its median |error| against the kit's tables at the same corner is at most 10 % (Magic netlists) or 25 % (plain) in every class (pin capacitance, delay, transition, constraint); a cell that misses is left out whole and named in the file's header.

Cells: a2bb2o_1, mux2i_1, fa_1, ebufn_2, nor3_4, xnor2_1, clkinv_8, o311ai_2, nand2_1, buf_1. At tt on the three netlists on the kit's grid; at every other shipped corner on the magic_rc netlist on the kit's grid at every other point (9 of 49 points a table, compared with the kit there), for the cost.

Reproduce: `tclsh scripts/qualified.tcl -jobs 5 -gaps 1 -out /tmp/s35/qualified` at commit e5fddb0 (5 jobs, 2943 s wall).

| corner | netlist | grid | qualified | characterised | cells of the kit |
|---|---|---|---:|---:|---:|
| tt_025C_1v80 | spice | kit | 5 | 10 | 428 |
| tt_025C_1v80 | magic | kit | 5 | 10 | 428 |
| tt_025C_1v80 | magic_rc | kit | 10 | 10 | 428 |
| ff_100C_1v65 | magic_rc | sample | 8 | 10 | 428 |
| ff_100C_1v95 | magic_rc | sample | 8 | 10 | 428 |
| ff_n40C_1v56 | magic_rc | sample | 8 | 10 | 428 |
| ff_n40C_1v65 | magic_rc | sample | 8 | 10 | 428 |
| ff_n40C_1v76 | magic_rc | sample | 9 | 10 | 428 |
| ff_n40C_1v95 | magic_rc | sample | 9 | 10 | 428 |
| ss_100C_1v40 | magic_rc | sample | 10 | 10 | 428 |
| ss_100C_1v60 | magic_rc | sample | 10 | 10 | 428 |
| ss_n40C_1v28 | magic_rc | sample | 7 | 10 | 428 |
| ss_n40C_1v35 | magic_rc | sample | 8 | 10 | 428 |
| ss_n40C_1v40 | magic_rc | sample | 8 | 10 | 428 |
| ss_n40C_1v44 | magic_rc | sample | 8 | 10 | 428 |
| ss_n40C_1v60 | magic_rc | sample | 10 | 10 | 428 |
| ss_n40C_1v76 | magic_rc | sample | 10 | 10 | 428 |
| tt_025C_1v80 | magic_rc | sample | 10 | 10 | 428 |
| tt_100C_1v80 | magic_rc | sample | 9 | 10 | 428 |

Left out by gate (a) (their errors in each file's header and in GAPS.md):
- tt_025C_1v80, spice, kit grid: a2bb2o_1, fa_1, ebufn_2, nor3_4, o311ai_2
- tt_025C_1v80, magic, kit grid: ebufn_2, nor3_4, xnor2_1, clkinv_8, o311ai_2
- ff_100C_1v65, magic_rc, sample grid: fa_1, clkinv_8
- ff_100C_1v95, magic_rc, sample grid: fa_1, clkinv_8
- ff_n40C_1v56, magic_rc, sample grid: fa_1, clkinv_8
- ff_n40C_1v65, magic_rc, sample grid: fa_1, clkinv_8
- ff_n40C_1v76, magic_rc, sample grid: fa_1
- ff_n40C_1v95, magic_rc, sample grid: fa_1
- ss_n40C_1v28, magic_rc, sample grid: a2bb2o_1, fa_1, clkinv_8
- ss_n40C_1v35, magic_rc, sample grid: clkinv_8, buf_1
- ss_n40C_1v40, magic_rc, sample grid: clkinv_8, buf_1
- ss_n40C_1v44, magic_rc, sample grid: clkinv_8, buf_1
- tt_100C_1v80, magic_rc, sample grid: clkinv_8
