# gcd_path: timed paths of the routed ORFS gcd (sky130hd)

The combinational part (launching flop's Q net to capturing flop's D net) of
five setup paths of OpenROAD-flow-scripts' `designs/sky130hd/gcd`, routed and
extracted, for timing with OpenSTA under the kit's Liberty and docap's.

## Source

```sh
taskset -c 6,7 make -C $FLOW_HOME DESIGN_CONFIG=$FLOW_HOME/designs/sky130hd/gcd/config.mk \
    WORK_HOME=/tmp/h_gcd/work NUM_CORES=2
```

The default target (`all`, through `finish`) wrote `6_final.v`, `6_final.sdc` and
`6_final.spef` (`scripts/final_report.tcl`, OpenRCX with the platform's
`RCX_RULES`). ORFS at `/opt/orfs/flow` is not a git checkout and printed no
version; tools: OpenROAD 26Q2, Yosys 0.69, OpenSTA 3.1.0. Clock `core_clock`
1.1 ns (propagated, 0.284 ns insertion). ORFS's own finish report: worst slack
-1.53 ns (platform Liberty); with the kit's `sky130_fd_sc_hd__tt_025C_1v80.lib`,
OpenSTA gives -1.6696 ns.

## Paths

These are the worst setup paths to the chosen D endpoints in the full design,
with the kit's tt Liberty. "At D" includes the clock and clock-to-Q. "From Q"
is the D arrival minus the Q arrival.

| end port | start flop (Q edge) | end flop (D edge) | at D | from Q |
|---|---|---|---|---|
| `_044_` | `dpath.a_reg.out[0]$_DFFE_PP_` (^) | `dpath.a_reg.out[0]$_DFFE_PP_` (v), worst path | 2.7798 | 2.0933 |
| `_053_` | same (^) | `dpath.a_reg.out[3]$_DFFE_PP_` (v) | 2.7077 | 2.0212 |
| `_080_` | same (^) | `dpath.a_reg.out[12]$_DFFE_PP_` (v) | 2.6837 | 1.9972 |
| `_088_` | `ctrl.state.out[0]$_DFF_P_` (v) | `dpath.b_reg.out[1]$_DFFE_PP_` (v) | 1.3406 | 0.6908 |
| `_101_` | same (v) | `dpath.b_reg.out[14]$_DFFE_PP_` (v) | 1.3163 | 0.6666 |

Start ports: `_034_` (a_reg.out[0]/Q, edfxtp_1) and `net38` (state.out[0]/Q,
dfxtp_4).

Path cells (23 instances):

- `_044_`: clkinv_1, maj3_2, o21ai_4, buf_6, a21oi_4, o21ai_2, buf_4, a21o_4,
  buf_12 `place139`, mux2i_4 `_127_` (S), o21ai_1.
- `_053_` and `_080_`: the same up to a21o_4, then buf_6 `place141` or buf_12
  `place139`, mux2i_1 (S), o21ai_1.
- `_088_`: buf_12, buf_8 `rebuffer281`, buf_12, mux2_4 (S).
- `_101_`: buf_12, buf_12, buf_6, mux2_4 (S).

Drive strengths on the paths are x1, x2, x4, x6, x8 and x12. The routed design's
combinational cells use x0, 1, 2, 4, 6, 8, 12 and 16. There are two buf_8
instances (`rebuffer281`, `rebuffer352`), one buf_16, and clkbuf_8 in the clock
tree. x8 reaches a flop's D only through `rebuffer281`, which is on the
state.out[0] select paths.

The fixture uses 21 distinct cells (`sky130_fd_sc_hd__` + …):

- On the paths (14): a21o_4, a21oi_4, buf_4, buf_6, buf_8, buf_12, clkinv_1,
  maj3_2, mux2_4, mux2i_1, mux2i_4, o21ai_1, o21ai_2, o21ai_4.
- Only as other loads (7): a221oi_2, nand2b_1, nor2b_1, o211ai_1, o21bai_4,
  or2_4, xnor2_4.

This is more than the ~16 aimed at. The worst path alone, with the real loads of
its nets, already has 17 distinct cells.

## Kept and dropped

- **Kept:**
  - The 25 path nets, with their RC from `6_final.spef`.
  - All 23 path cells.
  - The 36 other loads of those nets, each as its real cell.
  - The fixture has 59 instances.
- **Ports in place of the rest:**
  - Each launching flop becomes an input port on its Q net.
  - Each capturing flop's D becomes an output port on its D net.
  - Side inputs of the path cells and the other loads become input ports. They
    are named after their 6_final nets, have no parasitics, and some are shared.
  - The other loads' outputs become unloaded output ports, also without
    parasitics.
- **Dropped:** the rest of the design.
- **Names:** these are 6_final.v's names, with `/` and other non-identifier
  characters turned into `_`. So `_119___164_` is `_119_/_164_`, an instance of
  the ALU module `_119_`, and `_119___035_` is the net `_119_/_035_`. This keeps
  them plain identifiers for `docap::path::design` and SPEF.
- **SPEF:**
  - Each coupling capacitance is grounded at this net's node, which is OpenSTA's
    default reduction. It is summed with the node's ground cap.
  - The flop pins are mapped to the ports.
  - Total net caps equal the flow's to 3e-6.

## SDC

- **`set_input_transition`:** the start ports' slews are the launching Q pin's
  slew in the full design under the kit's tt Liberty (OpenSTA `get_property`
  `slew_max_rise` and `slew_max_fall`; min is equal):
  - `_034_`: 0.142924 ns rise, 0.121148 ns fall.
  - `net38`: 0.060623 ns rise, 0.043415 ns fall.
- **`set_load`:** the end ports take edfxtp_1 D's `rise_capacitance` 0.00189 pF
  and `fall_capacitance` 0.001718 pF, from the kit's tt Liberty. These are
  fixture inputs, used as-is under any Liberty.
- **`set_case_analysis`:** 24 side inputs of path cells are held at the levels
  that sensitise each arc with the sense OpenSTA reported (non-controlling
  levels; the mux data levels that give the reported select sense).
  - For maj3 `_119_/_160_`, C=0 is the constant the full design itself
    propagates, so B=1.
  - These constants also keep arrivals from side ports out of the end ports'
    min arrivals.
  - The other loads' side inputs are free.
- No clock: arrivals start at 0 at the input ports.

## Files

- `gcd_path.v`, `gcd_path.spef`, `gcd_path.sdc`: the design, read by
  `docap::path::kitpaths` (template `templates/sta_kitpath.tcl`); its end
  ports are the ports the SDC gives a `set_load` (the five D ends above).
  `tclsh scripts/kitpath.tcl` times it under docap's Liberty and the kit's
  (`reports/kitpath.md`).
- `sta_kit.txt`: the arrivals under the kit's tt and ff_n40C_1v95 Liberty files,
  next to the same paths in the full design. They agree within 0.95 % (16.8 ps)
  at tt; the reasons are given in the file. The scripts that cut the fixture
  out of the flow's results were run once and are not kept.
