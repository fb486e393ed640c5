# Three-state enable: the pull released at the enabling edge

`three_state_enable` is measured from Z to a driven level. The output
starts at the rail opposite the level it will be driven to, held there by
a 100 kΩ pull (docap::measure::ZPull). Until commit 0bf87bc the pull
stayed connected through the edge, so the driver had to work against it
as a DC load that no design has. From this commit on, the pull is
released as the enabling input edge starts (the deck's pull is a
conductance set by a source, `VGZ_<out>`, stepped to 0 at the start of
the ramp). After that the output is left to its driver and its load.
`three_state_disable` keeps the pull, since a disabled output only moves
because of it.

## At tt, against the kit (Magic netlists)

Median |error| and mean signed error (%), (ours − kit) / kit, per arc
kind. "Delay" covers `cell_rise`/`cell_fall` and "slew" covers
`*_transition`. Both tables are the output of the same script on the same
cells. The first ran at commit 0bf87bc, the parent (command run in a
worktree of that commit, with the script copied in). The second ran at
this commit.

Before (pull kept through the edge):

| cell | enable delay median | mean signed | enable slew median | mean signed | data arcs delay median | mean signed | data arcs slew median | mean signed | disable delay median | mean signed |
|---|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|
| ebufn_1 | 9.5 | +11.0 | 19.6 | +23.4 | 6.2 | +3.8 | 5.7 | +5.8 | 164.7 | +438.1 |
| ebufn_2 | 6.6 | +2.9 | 2.9 | +3.6 | 7.2 | +0.7 | 6.0 | -3.0 | 238.9 | +42.5 |
| einvn_0 | 11.6 | +14.9 | 38.8 | +44.4 | 10.6 | +5.6 | 4.1 | +7.0 | 210.2 | +585.0 |
| einvn_1 | 10.5 | +10.1 | 26.0 | +26.8 | 8.3 | +7.7 | 8.8 | +8.2 | 176.9 | +265.0 |
| einvp_1 | 5.6 | -27.4 | 33.8 | +26.1 | 7.6 | +5.6 | 5.2 | +6.3 | 76.5 | +478.4 |
| all | 9.2 | +2.3 | 17.6 | +24.9 | 7.2 | +4.7 | 5.8 | +4.9 | 183.1 | +361.8 |

After (pull released at the enabling edge):

| cell | enable delay median | mean signed | enable slew median | mean signed | data arcs delay median | mean signed | data arcs slew median | mean signed | disable delay median | mean signed |
|---|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|
| ebufn_1 | 6.0 | +6.7 | 5.0 | +4.6 | 6.2 | +3.8 | 5.7 | +5.8 | 164.7 | +438.1 |
| ebufn_2 | 7.7 | +1.0 | 5.8 | -4.7 | 7.2 | +0.7 | 6.0 | -3.0 | 238.9 | +42.5 |
| einvn_0 | 6.8 | +7.4 | 4.7 | +6.8 | 10.6 | +5.6 | 4.1 | +7.0 | 210.2 | +585.0 |
| einvn_1 | 7.4 | +5.9 | 8.8 | +7.9 | 8.3 | +7.7 | 8.8 | +8.2 | 176.9 | +265.0 |
| einvp_1 | 3.0 | -3.7 | 5.8 | +6.4 | 7.6 | +5.6 | 5.2 | +6.3 | 76.5 | +478.4 |
| all | 6.3 | +3.5 | 6.0 | +4.2 | 7.2 | +4.7 | 5.8 | +4.9 | 183.1 | +361.8 |

Reproduce: `tclsh scripts/three_state.tcl` (cells ebufn_1 ebufn_2 einvn_0
einvn_1 einvp_1, tt, Magic), at each commit.

- With the pull kept, the enable transitions were 18 % too slow on
  average, and up to 44 % on einvn_0 (mean signed +24.9 %). The smaller
  the driver, the larger the error: einvn_0, einvp_1, einvn_1 and ebufn_1
  were worst and ebufn_2 least. Released, the enable arcs sit where the
  same cells' data arcs sit (delay 6.3 % against 7.2 %, slew 6.0 %
  against 5.8 %, with the same sign). The kit's enable tables therefore
  carry no resistive load either.
- The data arcs and the disable arcs are identical in both tables, to
  the digit. The change touches the enable points only.
- `three_state_disable` is a convention apart (a 10 % move under the
  pull, which grows with the load where the kit's does not; GAPS.md
  rows `unseen/.../three_state_disable`, library notes). It is not
  changed here.

## At the corners

- **ss_n40C_1v28**, the slowest shipped corner. With the pull kept,
  ebufn_2's enabled output settled below 80 % of 1.28 V against
  100 kΩ. Its rise transition could not be measured (the `-1e30`
  placeholder), and the corner was refused on both netlists. Released,
  it is measured (`tests/corners.test` corners-10.0: ebufn_2 TE_B->Z at
  slew 1.5 ns, every table positive).
- **CI sample** (nand2_1 buf_1 inv_1 ebufn_2, Magic, `tclsh
  tests/all.tcl -file corners.test`). These are transition medians
  against each corner's own tables.
  - ff_n40C_1v95: 13.0 % before, 8.6 % after (met).
  - ss_n40C_1v60: 7.4 % before, 11.55 % after (a GAPS.md row).
  - At ss, ebufn_2's enable transitions now follow its A->Z arc (mean
    signed −17.0 % and −15.1 %, against −17.6 % for A->Z). This is the
    ss model section against the kit's ss tables, which every arc shows
    (GAPS.md `median/corner-sample/ss_n40C_1v60/magic/delay`). With the
    pull kept, it had slowed the enable edges toward the kit's ss
    numbers by accident.

## The whole three-state family at tt (Magic), after

`tclsh scripts/library.tcl -netlist magic -cells {ebufn_1 ebufn_2 ebufn_4 ebufn_8 einvn_0 einvn_1 einvn_2 einvn_4 einvn_8 einvp_1 einvp_2 einvp_4 einvp_8} -out out/tristate -steps {run write report gate}`.
This is the whole-library machinery on the 13 cells. Every table entry is included, `when` groups as well. The per-cell medians are gated at 10 % and tied to GAPS.md (`library/magic/cell/<cell>`). `reports/library.md` has the same family before the fix: 13.2 % delay and 9.8 % slew medians, with ebufn_1, einvn_0, einvn_1 and einvp_1 missing.

| cell | cap median | delay median | slew median | drive rise | drive fall | 10 % gate |
|---|---:|---:|---:|---:|---:|---|
| ebufn_1 | 1.86 | 7.51 | 5.46 | 1.085 | 1.058 | met |
| ebufn_2 | 1.57 | 9.77 | 5.92 | 0.92 | 0.933 | met |
| ebufn_4 | 4.31 | 13.82 | 14.18 | 0.808 | 0.828 | GAPS.md |
| ebufn_8 | 1.89 | 21.09 | 25.98 | 0.702 | 0.638 | GAPS.md |
| einvn_0 | 6.32 | 12.40 | 4.43 | 1.148 | 1.003 | GAPS.md |
| einvn_1 | 8.39 | 9.08 | 8.77 | 1.086 | 1.103 | met |
| einvn_2 | 5.65 | 7.47 | 3.92 | 0.968 | 0.942 | met |
| einvn_4 | 3.56 | 11.45 | 9.05 | 0.91 | 0.847 | GAPS.md |
| einvn_8 | 4.69 | 22.18 | 22.10 | 0.762 | 0.651 | GAPS.md |
| einvp_1 | 9.90 | 8.29 | 5.27 | 1.118 | 1.033 | met |
| einvp_2 | 3.87 | 10.05 | 1.79 | 1.005 | 0.875 | GAPS.md |
| einvp_4 | 3.24 | 12.78 | 12.06 | 0.877 | 0.806 | GAPS.md |
| einvp_8 | 4.72 | 24.77 | 24.55 | 0.75 | 0.628 | GAPS.md |

Family: cap 4.1 %, delay 12.3 % and slew 8.3 % medians (p90 10.5, 890.8 and 24.6 %). The delay p90 is the disable convention. The enable fix alone brings ebufn_1, einvn_1 and einvp_1 within 10 %, and einvn_0's slew from 14.9 % to 4.4 %. einvp_2 misses by 0.05 points (10.049 %). The gate used to read it as 10.0 % from a one-decimal CSV; the CSV now has three decimals.

Drive is the slope of the output transition against load, ours over the kit's, as in reports/library.md. The _4 and _8 cells that still miss are driven harder than the kit's (drive 0.63-0.91): that is the wiring resistance the C-only extraction leaves out (`-netlist magic_rc`, README). einvn_0 (delay 12.4 %) is the opposite case, a weaker pull-up (drive rise 1.15). This is the small cells' bias that inv_1 shows too.
