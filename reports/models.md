# The kit's two model sets: continuous and discrete

Command: `tclsh scripts/models.tcl` (pool of 6 beside other runs); commit ee0729a.

- **continuous**: `libs.tech/combined/sky130.lib.spice`, one BSIM4 card a device; its corners move `delvto` and the length and width offsets.
- **discrete**: `libs.tech/ngspice/sky130.lib.spice`, the micro-binned cards of each corner (180 bins of `nfet_01v8`, 198 of `pfet_01v8_hvt`, each refitted per corner, `toxe` moving with it).

Both are loaded as docap loads any model library (docap::deck::models): the section, its includes inlined, reduced to the devices of the netlist with all their bins and to the parameters those use.
Cells: the mission cells (a2bb2o_1, mux2i_1, fa_1, ebufn_2, nor3_4, xnor2_1, clkinv_8, o311ai_2, nand2_1, buf_1) at every corner of `docap::corners::resolve all`, both netlists; the kit's grid at every other point (`-grid sample`: slews and loads 2, 4 and 6 of 7, so 9 of 49 points a table, the same points for both sets); each shipped corner compared with its own tables at those points.
Errors are (ours − kit) / kit. The columns named for a table are the median signed error of that table; the *ratio* columns divide each point's error by the same point's error at tt_025C_1v80 (same set, netlist, arc and grid position), so that what the netlist adds or lacks at every corner alike (the plain netlist has no wiring) cancels and only the corner's move is compared.
A `(miss)` marks a median above the gate of corners.md (25 % plain, 10 % Magic) at the sample points.

## Summary: mission cells, every shipped corner

| models | netlist | corners | delay median met | slew median met | delay median over corners | slew median over corners | worst delay median |
|---|---|---:|---:|---:|---:|---:|---|
| continuous | spice | 16 | 8 | 11 | 21.9 | 19.0 | ss_100C_1v60 28.1 % |
| discrete | spice | 16 | 16 | 15 | 18.9 | 21.0 | tt_100C_1v80 23.7 % |
| continuous | magic | 16 | 3 | 4 | 13.0 | 13.5 | ff_100C_1v65 22.8 % |
| discrete | magic | 16 | 16 | 10 | 8.0 | 9.6 | ss_n40C_1v28 9.9 % |

The sample's delay medians track the whole grid's (continuous set; whole grid: reports/corners.md at commit 749409c): tt_025C_1v80 magic 6.7 against 6.8; ff_n40C_1v95 magic 19.9 against 19.6; ss_n40C_1v60 magic 10.6 against 11.4; tt_025C_1v80 spice 17.4 against 17.2; ss_n40C_1v44 spice 27.3 against 27.1 %.

**Choice.** The discrete set is docap's default (`docap::kit::modelset`): on Magic netlists it meets the delay gate at every shipped corner and the transition gate at most, and it reproduces each corner's move from tt (the ratio columns) within a few per cent except the ss pull-up; the continuous set's ff corners are 12–18 % too slow and its ss corners 15–23 % too fast on falling arcs in that view. What the discrete set leaves is in GAPS.md: the ss pull-up at low supply (reports/models_sspfet.md) and falling transitions 10–12 % fast at every corner.

## Mission cells, spice netlists

| corner | models | delay \|err\| | slew \|err\| | cap \|err\| | cell_rise | cell_fall | rise_transition | fall_transition | ratio cell_rise | ratio cell_fall | ratio rise_transition | ratio fall_transition |
|---|---|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|
| ff_100C_1v65 | continuous | 12.3 | 11.9 | 19.3 | +0.1 | +1.8 | +4.5 | -5.4 | +16.2 | +19.2 | +16.8 | +12.4 |
| ff_100C_1v65 | discrete | 20.3 | 20.3 | 15.5 | -19.1 | -20.7 | -18.3 | -21.6 | -0.4 | +0.9 | -2.0 | +1.3 |
| ff_100C_1v95 | continuous | 12.7 | 12.3 | 18.5 | +0.9 | -2.1 | +6.7 | -7.3 | +17.4 | +15.5 | +19.2 | +9.1 |
| ff_100C_1v95 | discrete | 21.6 | 21.0 | 15.0 | -19.7 | -21.1 | -20.0 | -21.7 | -1.4 | +1.5 | -4.6 | +1.9 |
| ff_n40C_1v56 | continuous | 10.8 | 11.4 | 20.7 | -1.5 | +1.2 | +0.7 | -7.3 | +13.6 | +18.5 | +15.1 | +9.0 |
| ff_n40C_1v56 | discrete | 17.9 | 21.0 | 15.8 | -15.6 | -19.9 | -15.8 | -23.0 | +3.4 | +3.0 | +3.9 | +0.8 |
| ff_n40C_1v65 | continuous | 10.9 | 11.6 | 20.1 | -1.7 | +0.3 | +1.8 | -7.8 | +13.9 | +17.9 | +14.5 | +7.7 |
| ff_n40C_1v65 | discrete | 18.7 | 20.7 | 15.5 | -16.6 | -20.3 | -16.6 | -22.3 | +2.3 | +2.5 | +2.0 | +1.3 |
| ff_n40C_1v76 | continuous | 11.1 | 11.9 | 19.5 | -1.6 | -1.0 | +1.9 | -8.1 | +14.5 | +16.9 | +14.8 | +6.9 |
| ff_n40C_1v76 | discrete | 19.4 | 20.2 | 15.7 | -17.1 | -20.8 | -17.0 | -21.6 | +1.5 | +2.1 | +0.5 | +1.6 |
| ff_n40C_1v95 | continuous | 12.0 | 12.9 | 18.9 | -1.2 | -3.5 | +4.5 | -8.4 | +15.8 | +14.5 | +17.4 | +5.6 |
| ff_n40C_1v95 | discrete | 20.7 | 20.2 | 16.3 | -18.6 | -20.8 | -18.5 | -21.1 | +0.3 | +2.1 | -1.7 | +2.4 |
| ss_100C_1v40 | continuous | 27.7 (miss) | 27.8 (miss) | 24.5 | -20.0 | -33.6 | -14.3 | -32.0 | -7.2 | -20.1 | -7.0 | -22.1 |
| ss_100C_1v40 | discrete | 16.8 | 18.0 | 17.1 | -11.6 | -19.7 | -6.3 | -20.1 | +8.7 | +5.0 | +11.8 | +5.0 |
| ss_100C_1v60 | continuous | 28.1 (miss) | 24.7 | 24.2 | -22.4 | -33.5 | -16.7 | -28.7 | -9.8 | -19.0 | -9.9 | -17.8 |
| ss_100C_1v60 | discrete | 19.2 | 18.9 | 16.6 | -14.8 | -21.5 | -10.4 | -21.6 | +5.0 | +3.2 | +7.5 | +3.5 |
| ss_n40C_1v28 | continuous | 27.7 (miss) | 32.1 (miss) | 23.7 | -18.9 | -34.6 | -12.8 | -38.6 | -4.6 | -21.2 | -1.6 | -29.5 |
| ss_n40C_1v28 | discrete | 18.0 | 26.1 (miss) | 15.6 | -11.4 | -21.3 | -3.9 | -27.6 | +9.7 | +3.2 | +25.4 | -1.6 |
| ss_n40C_1v35 | continuous | 25.6 (miss) | 26.5 (miss) | 24.2 | -15.9 | -31.2 | -14.8 | -33.2 | -2.4 | -16.5 | -0.9 | -23.9 |
| ss_n40C_1v35 | discrete | 16.1 | 22.5 | 15.9 | -7.3 | -19.8 | -5.0 | -22.9 | +13.7 | +6.3 | +25.6 | +3.5 |
| ss_n40C_1v40 | continuous | 25.7 (miss) | 25.6 (miss) | 24.5 | -16.7 | -29.9 | -16.8 | -30.7 | -3.5 | -15.1 | -3.2 | -21.1 |
| ss_n40C_1v40 | discrete | 16.1 | 21.4 | 16.2 | -7.5 | -19.9 | -6.8 | -22.8 | +13.2 | +6.0 | +22.6 | +3.5 |
| ss_n40C_1v44 | continuous | 27.3 (miss) | 27.1 (miss) | 24.3 | -19.8 | -31.8 | -20.5 | -31.5 | -7.3 | -18.1 | -7.7 | -22.0 |
| ss_n40C_1v44 | discrete | 17.7 | 22.4 | 16.0 | -10.6 | -21.9 | -10.9 | -24.9 | +9.1 | +3.3 | +16.2 | +0.2 |
| ss_n40C_1v60 | continuous | 25.3 (miss) | 23.5 | 24.6 | -19.7 | -29.6 | -18.1 | -25.8 | -7.7 | -15.3 | -8.5 | -15.5 |
| ss_n40C_1v60 | discrete | 17.1 | 20.2 | 16.0 | -11.1 | -20.6 | -10.0 | -24.0 | +8.4 | +4.1 | +12.5 | +2.3 |
| ss_n40C_1v76 | continuous | 28.0 (miss) | 24.7 | 24.5 | -23.3 | -30.9 | -22.4 | -27.3 | -12.1 | -16.2 | -12.4 | -15.0 |
| ss_n40C_1v76 | discrete | 21.0 | 24.5 | 15.4 | -16.4 | -24.0 | -14.6 | -27.4 | +2.3 | +0.2 | +4.4 | -1.8 |
| tt_025C_1v80 | continuous | 17.4 | 14.5 | 22.5 | -14.2 | -18.3 | -9.9 | -16.6 | - | - | - | - |
| tt_025C_1v80 | discrete | 23.2 | 23.4 | 15.6 | -19.1 | -25.3 | -17.5 | -26.1 | - | - | - | - |
| tt_100C_1v80 | continuous | 18.4 | 14.5 | 21.8 | -15.7 | -18.8 | -11.0 | -16.6 | -1.6 | -0.7 | -1.8 | -0.1 |
| tt_100C_1v80 | discrete | 23.7 | 23.0 | 15.9 | -20.1 | -25.7 | -18.2 | -25.8 | -1.2 | -0.1 | -1.6 | +0.5 |

## Mission cells, magic netlists

| corner | models | delay \|err\| | slew \|err\| | cap \|err\| | cell_rise | cell_fall | rise_transition | fall_transition | ratio cell_rise | ratio cell_fall | ratio rise_transition | ratio fall_transition |
|---|---|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|
| ff_100C_1v65 | continuous | 22.8 (miss) | 16.9 (miss) | 2.7 | +22.1 | +23.1 | +23.7 | +10.5 | +14.9 | +17.7 | +15.4 | +10.5 |
| ff_100C_1v65 | discrete | 9.3 | 9.7 | 4.7 | -0.9 | -3.8 | -5.5 | -11.3 | -1.0 | +0.0 | -3.2 | +0.2 |
| ff_100C_1v95 | continuous | 22.2 (miss) | 14.4 (miss) | 2.2 | +23.2 | +19.6 | +23.7 | +5.9 | +15.6 | +13.5 | +16.4 | +6.0 |
| ff_100C_1v95 | discrete | 9.6 | 10.6 (miss) | 4.5 | -3.3 | -4.7 | -9.4 | -11.7 | -2.9 | -0.7 | -6.5 | -0.4 |
| ff_n40C_1v56 | continuous | 22.3 (miss) | 14.8 (miss) | 2.3 | +20.5 | +24.0 | +21.4 | +9.9 | +12.9 | +17.5 | +15.0 | +10.3 |
| ff_n40C_1v56 | discrete | 8.3 | 8.4 | 5.1 | +2.3 | -1.3 | +0.7 | -10.4 | +2.0 | +1.8 | +3.3 | +1.3 |
| ff_n40C_1v65 | continuous | 21.4 (miss) | 13.8 (miss) | 2.2 | +20.3 | +22.9 | +19.8 | +7.8 | +12.5 | +17.0 | +14.0 | +8.0 |
| ff_n40C_1v65 | discrete | 8.7 | 8.8 | 4.8 | +1.2 | -2.5 | -0.9 | -10.7 | +0.6 | +0.9 | +0.9 | +1.0 |
| ff_n40C_1v76 | continuous | 20.7 (miss) | 13.1 (miss) | 2.0 | +20.1 | +21.0 | +21.6 | +5.5 | +12.4 | +15.7 | +13.4 | +5.8 |
| ff_n40C_1v76 | discrete | 8.9 | 9.2 | 4.5 | -0.7 | -3.1 | -3.1 | -11.3 | -0.3 | +0.6 | -0.9 | +0.8 |
| ff_n40C_1v95 | continuous | 19.9 (miss) | 14.5 (miss) | 1.9 | +20.0 | +18.0 | +22.6 | +3.9 | +13.4 | +12.5 | +15.1 | +3.3 |
| ff_n40C_1v95 | discrete | 9.2 | 9.4 | 4.1 | -2.2 | -3.7 | -5.9 | -11.3 | -1.7 | -0.1 | -3.9 | +0.5 |
| ss_100C_1v40 | continuous | 13.3 (miss) | 12.2 (miss) | 4.5 | -5.6 | -19.8 | -3.2 | -23.3 | -10.1 | -22.6 | -8.8 | -24.0 |
| ss_100C_1v40 | discrete | 7.0 | 9.9 | 4.7 | +5.1 | -4.4 | +5.4 | -10.6 | +6.1 | +3.4 | +10.1 | +3.2 |
| ss_100C_1v60 | continuous | 12.8 (miss) | 11.0 (miss) | 4.3 | -5.8 | -17.0 | -3.8 | -18.9 | -11.4 | -20.5 | -11.5 | -20.3 |
| ss_100C_1v60 | discrete | 6.1 | 6.5 | 4.8 | +3.8 | -4.4 | +2.6 | -10.8 | +3.8 | +2.8 | +6.1 | +2.4 |
| ss_n40C_1v28 | continuous | 14.5 (miss) | 19.9 (miss) | 4.2 | +0.7 | -18.6 | +14.0 | -18.7 | -4.8 | -19.2 | +6.0 | -20.7 |
| ss_n40C_1v28 | discrete | 9.9 | 13.3 (miss) | 6.8 | +11.8 | -3.1 | +28.0 | -7.0 | +12.9 | +6.3 | +32.2 | +6.2 |
| ss_n40C_1v35 | continuous | 12.8 (miss) | 18.6 (miss) | 3.9 | -1.5 | -17.7 | +4.2 | -19.2 | -6.0 | -17.7 | +0.1 | -21.8 |
| ss_n40C_1v35 | discrete | 8.2 | 12.9 (miss) | 7.1 | +9.2 | -2.2 | +15.8 | -8.7 | +9.5 | +5.1 | +26.2 | +4.0 |
| ss_n40C_1v40 | continuous | 11.9 (miss) | 14.5 (miss) | 4.0 | -3.0 | -17.3 | +1.1 | -18.2 | -7.4 | -17.3 | -3.5 | -21.2 |
| ss_n40C_1v40 | discrete | 7.8 | 12.5 (miss) | 6.9 | +7.3 | -2.9 | +13.3 | -9.7 | +8.4 | +4.6 | +22.2 | +3.7 |
| ss_n40C_1v44 | continuous | 12.5 (miss) | 12.5 (miss) | 4.0 | -3.6 | -17.4 | -0.7 | -17.4 | -8.3 | -17.8 | -6.7 | -19.4 |
| ss_n40C_1v44 | discrete | 7.5 | 12.4 (miss) | 6.2 | +6.9 | -2.7 | +9.5 | -10.2 | +7.6 | +3.9 | +19.0 | +3.3 |
| ss_n40C_1v60 | continuous | 10.6 (miss) | 9.7 | 4.3 | -4.5 | -14.8 | -3.4 | -12.6 | -10.2 | -16.4 | -9.0 | -15.5 |
| ss_n40C_1v60 | discrete | 6.6 | 10.2 (miss) | 6.2 | +4.4 | -3.5 | +7.1 | -10.1 | +5.3 | +3.2 | +11.9 | +2.4 |
| ss_n40C_1v76 | continuous | 9.8 | 6.9 | 4.3 | -4.1 | -11.9 | -2.8 | -8.1 | -10.5 | -15.0 | -10.9 | -11.2 |
| ss_n40C_1v76 | discrete | 5.7 | 8.2 | 5.7 | +2.7 | -3.3 | +4.7 | -10.2 | +3.7 | +2.1 | +7.5 | +2.2 |
| tt_025C_1v80 | continuous | 6.7 | 7.6 | 3.0 | +6.1 | +3.5 | +7.8 | -0.2 | - | - | - | - |
| tt_025C_1v80 | discrete | 6.1 | 8.5 | 4.5 | -0.7 | -6.5 | -2.9 | -12.2 | - | - | - | - |
| tt_100C_1v80 | continuous | 5.8 | 6.9 | 3.0 | +5.5 | +2.5 | +6.7 | -0.7 | -1.1 | -0.8 | -1.9 | -0.7 |
| tt_100C_1v80 | discrete | 6.3 | 8.8 | 4.3 | -1.4 | -6.5 | -4.7 | -12.5 | -0.7 | -0.2 | -1.6 | -0.0 |

What the discrete set leaves at ss, the pull-up (`pfet_01v8_hvt`) slow against the kit's ss tables and more so at low supply, is measured per ss corner with the readings that might remove it (other model sections, temperature, supply, the pfet's threshold and mobility, the bins) in reports/models_sspfet.md (`tclsh scripts/sspfet.tcl`).

## sky130_fd_sc_hdll, the twins at hdll's corners

Cells: a2bb2o_1, mux2i_1, ebufn_2, nor3_4, xnor2_1, clkinv_8, nand2_1, buf_1; corners tt_025C_1v80, ss_n40C_1v44, ff_100C_1v95 (hdll ships no other).

| models | netlist | corners | delay median met | slew median met | delay median over corners | slew median over corners | worst delay median |
|---|---|---:|---:|---:|---:|---:|---|
| continuous | spice | 3 | 3 | 2 | 15.2 | 15.3 | ss_n40C_1v44 24.2 % |
| discrete | spice | 3 | 3 | 3 | 23.7 | 24.1 | ff_100C_1v95 24.0 % |
| continuous | magic | 3 | 2 | 2 | 8.5 | 9.5 | ff_100C_1v95 16.5 % |
| discrete | magic | 3 | 3 | 2 | 7.1 | 9.2 | ss_n40C_1v44 7.9 % |

### spice netlists

| corner | models | delay \|err\| | slew \|err\| | cap \|err\| | cell_rise | cell_fall | rise_transition | fall_transition | ratio cell_rise | ratio cell_fall | ratio rise_transition | ratio fall_transition |
|---|---|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|
| ff_100C_1v95 | continuous | 8.7 | 12.0 | 15.5 | -2.0 | -5.8 | -0.9 | -11.8 | +10.0 | +11.0 | +8.4 | +8.6 |
| ff_100C_1v95 | discrete | 24.0 | 24.1 | 16.1 | -20.5 | -25.1 | -19.3 | -26.8 | -1.0 | -0.4 | -3.3 | +1.7 |
| ss_n40C_1v44 | continuous | 24.2 | 25.4 (miss) | 21.2 | -10.4 | -29.6 | -8.9 | -32.9 | -0.8 | -15.5 | +6.9 | -19.9 |
| ss_n40C_1v44 | discrete | 17.2 | 21.1 | 17.0 | -11.0 | -21.2 | -12.3 | -27.4 | +7.5 | +3.2 | +14.2 | +2.0 |
| tt_025C_1v80 | continuous | 15.2 | 15.3 | 19.1 | -12.8 | -15.5 | -9.4 | -18.2 | - | - | - | - |
| tt_025C_1v80 | discrete | 23.7 | 24.8 | 17.7 | -19.0 | -25.2 | -16.2 | -28.1 | - | - | - | - |

### magic netlists

| corner | models | delay \|err\| | slew \|err\| | cap \|err\| | cell_rise | cell_fall | rise_transition | fall_transition | ratio cell_rise | ratio cell_fall | ratio rise_transition | ratio fall_transition |
|---|---|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|
| ff_100C_1v95 | continuous | 16.5 (miss) | 9.5 | 4.1 | +16.5 | +15.8 | +13.5 | +4.3 | +9.1 | +9.3 | +5.6 | +4.6 |
| ff_100C_1v95 | discrete | 7.1 | 9.2 | 3.8 | -3.9 | -8.0 | -7.3 | -13.3 | -2.9 | -2.9 | -5.2 | -0.7 |
| ss_n40C_1v44 | continuous | 8.5 | 15.6 (miss) | 3.3 | +2.5 | -8.5 | +14.0 | -17.6 | -2.9 | -15.4 | +7.5 | -16.6 |
| ss_n40C_1v44 | discrete | 7.9 | 12.3 (miss) | 5.7 | +5.9 | +1.0 | +11.6 | -12.3 | +6.7 | +6.0 | +14.4 | +2.5 |
| tt_025C_1v80 | continuous | 7.7 | 5.2 | 3.4 | +7.8 | +6.4 | +6.8 | -0.9 | - | - | - | - |
| tt_025C_1v80 | discrete | 5.1 | 8.1 | 4.1 | -1.0 | -5.2 | -3.0 | -13.1 | - | - | - | - |

## The five-cell path in ngspice under each set

`tests/cases/path5s.v`, a -> z, input slew 0.05 ns, load 5 fF, plain netlists: the transistor-level chain (docap::path::check) against OpenSTA with the kit's own Liberty of the corner. Max over the paths.

| corner | models | SPICE (ns) | kit's Liberty in OpenSTA (ns) | kit against SPICE | SPICE / tt_025C_1v80 | kit / tt_025C_1v80 |
|---|---|---:|---:|---:|---:|---:|
| ss_n40C_1v60 | continuous | 0.9961 | 1.6034 | +61.0 % | 1.85 | 2.301 |
| tt_025C_1v80 | continuous | 0.5386 | 0.6967 | +29.4 % | 1.0 | 1.0 |
| ff_n40C_1v95 | continuous | 0.4029 | 0.4378 | +8.7 % | 0.748 | 0.628 |
| ss_n40C_1v60 | discrete | 1.2078 | 1.6034 | +32.8 % | 2.386 | 2.301 |
| tt_025C_1v80 | discrete | 0.5061 | 0.6967 | +37.7 % | 1.0 | 1.0 |
| ff_n40C_1v95 | discrete | 0.3092 | 0.4378 | +41.6 % | 0.611 | 0.628 |

## Sequential sample at tt_025C_1v80 (Magic netlists)

Cells: dfxtp_1, dfrtp_1, dlxtp_1, on the kit's grid (docap::seq); per class the median of the signed error (% of the kit's value, and ps) and of its magnitude.

| class | models | entries | signed median (%) | median \|err\| (%) | signed median (ps) | median \|err\| (ps) |
|---|---|---:|---:|---:|---:|---:|
| async | continuous | 49 | -0.2 | 0.6 | -1.1 | 1.7 |
| async | discrete | 49 | -8.0 | 8.0 | -22.4 | 22.4 |
| async_transition | continuous | 49 | -1.0 | 3.5 | -0.5 | 1.6 |
| async_transition | discrete | 49 | -13.0 | 13.0 | -10.1 | 10.1 |
| clk2q | continuous | 294 | +4.5 | 4.6 | +17.5 | 18.3 |
| clk2q | discrete | 294 | -2.6 | 2.9 | -11.4 | 12.2 |
| clk2q_transition | continuous | 294 | +9.1 | 9.1 | +2.3 | 5.8 |
| clk2q_transition | discrete | 294 | -3.6 | 6.2 | -0.9 | 3.3 |
| data2q | continuous | 98 | +6.4 | 6.4 | +18.3 | 18.3 |
| data2q | discrete | 98 | -1.4 | 2.6 | -6.8 | 9.7 |
| data2q_transition | continuous | 98 | +8.7 | 8.7 | +1.7 | 5.0 |
| data2q_transition | discrete | 98 | -3.6 | 3.6 | -1.0 | 1.4 |
| hold | continuous | 54 | +1.1 | 10.5 | +1.1 | 14.0 |
| hold | discrete | 54 | +4.4 | 12.7 | +5.3 | 17.3 |
| min_pulse_width | continuous | 18 | +0.0 | 0.0 | +0.0 | 0.0 |
| min_pulse_width | discrete | 18 | +0.0 | 0.0 | +0.0 | 0.0 |
| recovery | continuous | 9 | +15.1 | 15.1 | +55.2 | 55.2 |
| recovery | discrete | 9 | +23.9 | 23.9 | +70.5 | 70.5 |
| removal | continuous | 9 | -1.9 | 2.1 | -10.8 | 14.6 |
| removal | discrete | 9 | -4.4 | 4.4 | -33.1 | 33.1 |
| setup | continuous | 54 | +10.9 | 17.1 | +18.9 | 22.2 |
| setup | discrete | 54 | +7.9 | 16.5 | +15.7 | 19.6 |

## What loading a set costs ngspice

Measured by `tclsh scripts/models.tcl -steps load` at commit 39b6065. One `nfet_01v8` and one `pfet_01v8_hvt` at ss_n40C_1v60 (an operating point), `ngspice -b` with docap's `.spiceinit`; the least wall time of three runs. *kit*: the kit's library file itself (`.lib FILE ss`: every device of the section); *reduced*: docap's model text (docap::deck::models: the section's devices that inv_1 uses, all their bins, and the `.param` statements their text names). The current through the drain source shows both measure the same.

| models | model text | load and solve (s) | file size (bytes) | I(Vd) (A) |
|---|---|---:|---:|---:|
| continuous | kit | 6.42 | - | -8.58723415e-05 |
| continuous | reduced | 0.05 | 712460 | -8.58723415e-05 |
| discrete | kit | 24.43 | - | -6.99896244e-05 |
| discrete | reduced | 0.17 | 2580308 | -6.99896244e-05 |

## Cost

| part | models | netlist | corners | wall (s) | ngspice CPU (s) | ngspice runs |
|---|---|---|---:|---:|---:|---:|
| mission | continuous | spice | 18 | 1077 | 6241 | 2039 |
| mission | continuous | magic | 18 | 1225 | 6962 | 2486 |
| mission | discrete | spice | 18 | 938 | 5427 | 1914 |
| mission | discrete | magic | 18 | 1277 | 6828 | 2491 |
| hdll | continuous | spice | 3 | 81 | 408 | 157 |
| hdll | continuous | magic | 3 | 190 | 472 | 164 |
| hdll | discrete | spice | 3 | 133 | 393 | 157 |
| hdll | discrete | magic | 3 | 268 | 417 | 164 |
| seq | continuous | magic | 1 | 555 | 1866 | 90 |
| seq | discrete | magic | 1 | 416 | 1710 | 90 |

