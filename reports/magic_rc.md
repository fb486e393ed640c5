# Large drives with wiring resistance (`-netlist magic_rc`)

The C-only Magic extraction (`-netlist magic`) leaves out wiring resistance. On the large drives our outputs therefore come out stronger than the kit's, and twelve of them missed the 10 % gate on delay or transition in the whole-library run (reports/library.md, notes 2). `-netlist magic_rc` extracts each cell with Magic's `extresist` (tolerance 10). It keeps the resistors and takes the capacitors from the C-only extraction (why: README, "Magic with wiring resistance"). The DC leakage runs use the C-only netlist, because the resistors drop nV at pA.

Reproduce: `tclsh scripts/library.tcl -netlist magic_rc -cells {inv_16 buf_16 clkbuf_16 buf_12 inv_12 buf_8 bufbuf_16 bufbuf_8 bufinv_16 bufinv_8 clkinv_16 lpflow_isobufsrc_16 lpflow_isobufsrc_8 nand2_8 ebufn_4 ebufn_8 einvn_4 einvn_8 einvp_4 einvp_8} -steps {run write report gate}`. This is the whole-library machinery on the twenty cells, every table entry included, `when` groups too. Medians of |ours − kit| / kit (%), tt_025C_1v80.

The C-only figures come from two runs. The three-state cells are from the run after the enable fix (reports/three_state.md). The others are from the whole-library run of reports/library.md, whose combinational timing code is the one used here.

| cell | C-only cap | C-only delay | C-only slew | RC cap | RC delay | RC slew | RC drive rise / fall | 10 % gate (RC) |
|---|---:|---:|---:|---:|---:|---:|---:|---|
| inv_16 | 7.8 | 17.6 | 16.5 | 6.4 | 6.7 | 4.2 | 0.956 / 0.946 | met |
| buf_16 | 0.4 | 16.7 | 32.2 | 1.1 | 10.2 | 14.3 | 0.854 / 0.818 | GAPS.md |
| clkbuf_16 | 1.5 | 10.1 | 18.6 | 2.8 | 2.9 | 7.8 | 0.908 / 0.909 | met |
| buf_12 | 0.8 | 8.5 | 16.9 | 2.0 | 2.4 | 3.7 | 0.963 / 1.007 | met |
| inv_12 | 4.0 | 10.7 | 9.7 | 2.8 | 3.3 | 2.4 | 0.998 / 1.027 | met |
| buf_8 | 0.2 | 7.0 | 12.7 | 1.5 | 3.0 | 5.4 | 1.02 / 1.047 | met |
| bufbuf_16 | 3.4 | 13.9 | 34.0 | 4.5 | 7.1 | 17.6 | 0.851 / 0.814 | GAPS.md |
| bufbuf_8 | 1.2 | 4.6 | 15.8 | 1.3 | 5.2 | 2.2 | 0.983 / 0.989 | met |
| bufinv_16 | 0.8 | 15.6 | 32.7 | 0.9 | 6.7 | 15.3 | 0.859 / 0.824 | GAPS.md |
| bufinv_8 | 3.4 | 8.9 | 14.0 | 4.5 | 4.4 | 2.7 | 0.987 / 0.995 | met |
| clkinv_16 | 11.1 | 21.1 | 21.9 | 11.4 | 13.0 | 12.2 | 0.87 / 0.822 | GAPS.md |
| lpflow_isobufsrc_16 | 3.3 | 24.8 | 44.4 | 3.9 | 20.7 | 27.4 | 0.613 / 0.73 | GAPS.md |
| lpflow_isobufsrc_8 | 2.3 | 10.7 | 18.5 | 3.2 | 9.3 | 11.5 | 0.844 / 0.992 | GAPS.md |
| nand2_8 | 2.2 | 12.6 | 15.0 | 1.1 | 5.9 | 3.2 | 0.993 / 0.862 | met |
| ebufn_4 | 4.3 | 13.8 | 14.2 | 5.2 | 13.4 | 5.1 | 0.945 / 0.973 | GAPS.md |
| ebufn_8 | 1.9 | 21.1 | 26.0 | 3.3 | 15.1 | 14.6 | 0.826 / 0.768 | GAPS.md |
| einvn_4 | 3.6 | 11.5 | 9.1 | 4.0 | 10.2 | 2.4 | 0.976 / 0.988 | GAPS.md |
| einvn_8 | 4.7 | 22.2 | 22.1 | 4.3 | 17.7 | 14.6 | 0.83 / 0.797 | GAPS.md |
| einvp_4 | 3.2 | 12.8 | 12.1 | 4.4 | 7.6 | 4.1 | 0.957 / 0.919 | met |
| einvp_8 | 4.7 | 24.8 | 24.5 | 5.1 | 20.3 | 16.7 | 0.822 / 0.753 | GAPS.md |

Over the twenty cells, the median of the per-cell medians:
- delay: 13.3 % C-only, 7.3 % with resistance;
- slew: 17.7 % C-only, 6.6 % with resistance;
- capacitance: 3.3 % C-only, 3.6 % with resistance.

9 of 20 cells meet 10 % on all three with resistance. With C-only extraction none of the twenty did.

- The wiring resistance is what the C-only extraction missed. The drive ratio (our transition slope against load over the kit's) moves from 0.37-0.91 (C-only) to 0.61-1.05, and inv_12, buf_12, buf_8, bufbuf_8, bufinv_8, clkbuf_16, nand2_8, inv_16 and einvp_4 meet 10 %.
- The x16 buffers (buf_16, bufbuf_16, bufinv_16), clkinv_16 and lpflow_isobufsrc_16 are still driven harder than the kit's (drive 0.61-0.87). So are ebufn_8, einvn_8 and einvp_8 (0.75-0.83). Magic at tolerance 10 leaves out resistance that the kit's extraction has, or the kit extracted another way. This is not measured further: a GAPS.md row per cell.
- The three-state cells' worst arc is `three_state_disable`, a convention apart (reports/three_state.md).
- `extresist` as Magic writes it counts each coupling capacitor twice. inv_16 has 20.7 fF of parasitics in the RC file against 9.6 fF C-only, and its pins read 7-13 % above the kit (21 % on clkinv_16) before the capacitors were taken from the C-only extraction (Magic issue 550).
- Cost: the twenty RC cells took 1566 s of wall time on a pool of 3 beside an 8-job corners run. The RC netlists carry 28-340 resistors per cell.
