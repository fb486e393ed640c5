# Choosing the three_state_disable measurement

docap's `three_state_disable` delay is the time the driver takes to let go
(`docap::measure`, release points): the output is held by a source
`zhold` x Vdd away from its driven level toward the other rail (0.5: half
the supply; 1: the other rail), and the delay runs from the enable input's
threshold to the last time the current the driver pushes into that source
falls past `zrelease` of its value before the edge. This study chose the
two numbers by running `release.tcl` (beside this file) at each pair and
comparing every disable table with the kit's, entry by entry at equal
external load. Each cell is the median |ours - kit| / kit (%) of one
table over its 49 entries; "worst" is the largest of a row.

Criterion: the smallest "worst" over the five cells on the Magic netlist at
tt, the kit having been characterised on extracted netlists. It picks
half the supply and 7.5 % (worst 21.4 %, ebufn_8; ebufn_2 2.7 % and
3.0 %). The five cells are therefore tuned on. The other tables below
were not used to choose: the plain netlist, two other corners, and eight
other cells of the family.

Every table was made at commit e1cc047 by the command above it.

Findings:
- Rows are flat in load by construction (the held output carries no
  current into its load).
- The `cell_fall` tables of ebufn and einvn (1 to Z: a pull-up whose gate
  is the enable input itself) are sensitive to the fraction below about
  10 %: after a fast fall the current stays near 5-10 % of its held value
  while the node inside the pull-up stack empties into the output, and a
  fraction inside that shoulder moves a table by tens of points
  (ebufn_1 cell_fall at half the supply: 33.9 % at 8 %, 17.9 % at 7.5 %,
  13.2 % at 7 %, 83.4 % at 6.5 %). At ss_n40C_1v60 and ff_n40C_1v95 the
  shoulder sits elsewhere: ebufn_1's `cell_fall` at 7.5 % is 100.5 % and
  39.5 % from the kit there. No single fraction of those tried keeps
  every table within 10 % at the three corners.
- On the plain netlist every 0 to Z table (cell_rise of ebufn and einvn)
  is 27-44 % early at every pair tried: the plain netlist's enable
  inverter has no wiring capacitance (reports/three_state.md).

## tt, Magic netlists (the choice)

`tclsh studies/three_state_release/release.tcl -netlist magic -holds {0.25 0.5 0.75 1.0} -fractions {0.15 0.1 0.09 0.08 0.075 0.07 0.065 0.06 0.05}`

| held level | fraction | ebufn_1 cell_rise | ebufn_1 cell_fall | ebufn_2 cell_rise | ebufn_2 cell_fall | ebufn_8 cell_rise | ebufn_8 cell_fall | einvp_1 cell_rise | einvp_1 cell_fall | einvn_1 cell_rise | einvn_1 cell_fall | worst |
|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|
| 0.25 | 0.15 | 19.8 | 83.6 | 22.8 | 80.6 | 27.8 | 89.3 | 91.8 | 9.7 | 19.3 | 88.5 | 91.8 |
| 0.25 | 0.1 | 13.0 | 55.1 | 13.7 | 56.0 | 24.1 | 54.4 | 38.2 | 3.1 | 10.1 | 39.4 | 56.0 |
| 0.25 | 0.09 | 10.1 | 51.1 | 11.5 | 49.4 | 23.4 | 51.6 | 31.8 | 1.2 | 8.2 | 36.6 | 51.6 |
| 0.25 | 0.08 | 8.4 | 43.4 | 9.3 | 36.6 | 22.2 | 49.2 | 33.6 | 2.0 | 6.5 | 34.6 | 49.2 |
| 0.25 | 0.075 | 7.6 | 33.9 | 8.2 | 36.0 | 19.9 | 48.5 | 29.4 | 3.3 | 5.5 | 32.3 | 48.5 |
| 0.25 | 0.07 | 6.6 | 37.5 | 7.0 | 35.4 | 18.1 | 46.8 | 28.0 | 4.2 | 4.5 | 31.0 | 46.8 |
| 0.25 | 0.065 | 5.5 | 35.2 | 5.8 | 33.3 | 16.1 | 45.5 | 27.7 | 5.7 | 3.6 | 29.7 | 45.5 |
| 0.25 | 0.06 | 4.6 | 32.8 | 4.6 | 31.9 | 13.9 | 44.8 | 26.1 | 7.4 | 2.4 | 30.9 | 44.8 |
| 0.25 | 0.05 | 2.4 | 41.1 | 1.8 | 28.9 | 9.7 | 37.9 | 23.6 | 11.3 | 4.1 | 26.2 | 41.1 |
| 0.5 | 0.15 | 16.9 | 57.1 | 17.5 | 59.9 | 24.7 | 76.3 | 76.5 | 5.1 | 15.4 | 61.8 | 76.5 |
| 0.5 | 0.1 | 9.5 | 65.0 | 9.1 | 21.9 | 20.8 | 48.2 | 16.4 | 4.0 | 6.4 | 24.9 | 65.0 |
| 0.5 | 0.09 | 7.0 | 55.0 | 6.7 | 23.4 | 19.9 | 35.3 | 8.8 | 5.9 | 3.9 | 16.0 | 55.0 |
| 0.5 | 0.08 | 4.2 | 33.9 | 4.1 | 13.7 | 17.5 | 23.3 | 10.3 | 7.7 | 1.5 | 8.9 | 33.9 |
| 0.5 | 0.075 | 3.2 | 17.9 | 2.7 | 3.0 | 15.8 | 21.4 | 5.3 | 8.9 | 1.7 | 12.6 | 21.4 |
| 0.5 | 0.07 | 2.0 | 13.2 | 1.4 | 12.8 | 13.9 | 20.9 | 11.0 | 10.5 | 3.2 | 22.7 | 22.7 |
| 0.5 | 0.065 | 2.1 | 83.4 | 2.2 | 35.6 | 12.7 | 16.5 | 17.3 | 12.0 | 4.0 | 51.1 | 83.4 |
| 0.5 | 0.06 | 2.3 | 91.8 | 2.5 | 55.0 | 10.5 | 14.4 | 24.5 | 13.9 | 4.6 | 73.8 | 91.8 |
| 0.5 | 0.05 | 5.0 | 112.1 | 6.2 | 77.6 | 5.7 | 9.5 | 38.2 | 18.6 | 8.0 | 122.2 | 122.2 |
| 0.75 | 0.15 | 17.3 | 67.4 | 17.4 | 68.5 | 24.8 | 82.4 | 80.1 | 7.7 | 16.0 | 72.5 | 82.4 |
| 0.75 | 0.1 | 10.2 | 35.1 | 9.2 | 33.6 | 20.6 | 55.1 | 19.4 | 1.5 | 6.8 | 33.1 | 55.1 |
| 0.75 | 0.09 | 7.8 | 58.3 | 6.9 | 15.4 | 19.4 | 47.5 | 10.3 | 4.2 | 4.2 | 24.5 | 58.3 |
| 0.75 | 0.08 | 5.0 | 49.0 | 4.4 | 13.6 | 16.8 | 29.0 | 10.5 | 6.3 | 1.5 | 15.1 | 49.0 |
| 0.75 | 0.075 | 3.5 | 32.6 | 3.0 | 16.0 | 15.3 | 26.1 | 4.4 | 7.1 | 2.2 | 11.5 | 32.6 |
| 0.75 | 0.07 | 2.2 | 15.5 | 1.6 | 5.2 | 13.6 | 24.0 | 10.2 | 8.5 | 3.8 | 14.1 | 24.0 |
| 0.75 | 0.065 | 2.4 | 11.2 | 3.3 | 10.9 | 12.4 | 22.8 | 16.8 | 10.2 | 3.8 | 24.9 | 24.9 |
| 0.75 | 0.06 | 2.6 | 76.6 | 3.7 | 26.6 | 10.4 | 16.9 | 24.2 | 11.9 | 5.7 | 36.1 | 76.6 |
| 0.75 | 0.05 | 5.6 | 95.3 | 6.0 | 61.7 | 5.6 | 13.9 | 41.8 | 16.2 | 7.9 | 99.6 | 99.6 |
| 1.0 | 0.15 | 17.9 | 72.1 | 18.7 | 73.1 | 25.3 | 86.1 | 85.0 | 8.9 | 16.8 | 79.2 | 86.1 |
| 1.0 | 0.1 | 11.4 | 35.5 | 10.5 | 38.2 | 21.1 | 59.3 | 28.5 | 1.1 | 8.3 | 37.9 | 59.3 |
| 1.0 | 0.09 | 9.1 | 36.2 | 8.2 | 29.1 | 20.1 | 51.9 | 11.9 | 2.4 | 5.6 | 30.1 | 51.9 |
| 1.0 | 0.08 | 6.4 | 47.8 | 5.6 | 19.3 | 18.2 | 32.3 | 15.1 | 5.5 | 2.7 | 19.1 | 47.8 |
| 1.0 | 0.075 | 4.8 | 42.3 | 4.2 | 13.7 | 16.8 | 29.4 | 8.5 | 6.3 | 1.3 | 14.5 | 42.3 |
| 1.0 | 0.07 | 3.3 | 24.9 | 2.8 | 8.5 | 15.1 | 27.0 | 4.4 | 7.2 | 2.3 | 11.8 | 27.0 |
| 1.0 | 0.065 | 2.0 | 6.8 | 1.5 | 6.4 | 13.3 | 24.9 | 10.6 | 8.9 | 4.0 | 17.2 | 24.9 |
| 1.0 | 0.06 | 2.7 | 16.7 | 3.6 | 15.9 | 12.0 | 21.4 | 17.8 | 10.7 | 4.1 | 30.9 | 30.9 |
| 1.0 | 0.05 | 4.5 | 85.9 | 6.3 | 51.0 | 7.2 | 16.4 | 35.5 | 14.4 | 8.0 | 85.0 | 85.9 |

## tt, plain netlists

`tclsh studies/three_state_release/release.tcl -netlist spice -holds {0.5 1.0} -fractions {0.15 0.1 0.09 0.08 0.075 0.07 0.065 0.06 0.05}`

| held level | fraction | ebufn_1 cell_rise | ebufn_1 cell_fall | ebufn_2 cell_rise | ebufn_2 cell_fall | ebufn_8 cell_rise | ebufn_8 cell_fall | einvp_1 cell_rise | einvp_1 cell_fall | einvn_1 cell_rise | einvn_1 cell_fall | worst |
|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|
| 0.5 | 0.15 | 43.6 | 77.5 | 43.4 | 82.3 | 41.5 | 87.4 | 89.2 | 26.6 | 43.5 | 73.6 | 89.2 |
| 0.5 | 0.1 | 37.9 | 28.0 | 38.7 | 45.0 | 38.3 | 61.2 | 28.8 | 20.9 | 38.3 | 31.5 | 61.2 |
| 0.5 | 0.09 | 36.4 | 28.9 | 37.8 | 34.2 | 37.5 | 42.4 | 26.8 | 19.2 | 36.7 | 36.6 | 42.4 |
| 0.5 | 0.08 | 34.7 | 32.2 | 36.7 | 21.4 | 36.7 | 31.4 | 26.6 | 17.4 | 35.2 | 24.2 | 36.7 |
| 0.5 | 0.075 | 33.8 | 16.1 | 36.1 | 14.6 | 36.2 | 29.0 | 24.1 | 16.2 | 34.6 | 45.7 | 45.7 |
| 0.5 | 0.07 | 32.6 | 19.3 | 35.3 | 11.9 | 35.6 | 26.8 | 20.2 | 15.2 | 33.5 | 62.2 | 62.2 |
| 0.5 | 0.065 | 31.5 | 33.4 | 34.6 | 15.0 | 34.1 | 26.8 | 15.1 | 14.0 | 32.6 | 69.3 | 69.3 |
| 0.5 | 0.06 | 30.1 | 54.7 | 33.4 | 19.2 | 32.6 | 19.5 | 9.0 | 12.8 | 31.8 | 94.7 | 94.7 |
| 0.5 | 0.05 | 27.5 | 91.0 | 30.3 | 45.3 | 29.4 | 3.3 | 20.4 | 9.5 | 29.3 | 113.0 | 113.0 |
| 1.0 | 0.15 | 44.0 | 93.1 | 42.8 | 94.0 | 42.0 | 95.8 | 96.7 | 29.0 | 44.4 | 92.0 | 96.7 |
| 1.0 | 0.1 | 39.1 | 46.7 | 38.6 | 59.2 | 38.5 | 71.1 | 43.3 | 23.6 | 39.7 | 36.6 | 71.1 |
| 1.0 | 0.09 | 37.4 | 33.5 | 37.6 | 49.4 | 37.7 | 64.0 | 22.7 | 22.1 | 38.0 | 27.5 | 64.0 |
| 1.0 | 0.08 | 35.4 | 25.8 | 36.6 | 37.7 | 36.8 | 40.7 | 30.5 | 20.4 | 35.9 | 30.2 | 40.7 |
| 1.0 | 0.075 | 34.3 | 30.2 | 36.0 | 22.0 | 36.3 | 37.0 | 27.9 | 19.3 | 34.9 | 13.9 | 37.0 |
| 1.0 | 0.07 | 33.1 | 27.4 | 34.9 | 15.0 | 35.8 | 34.7 | 23.6 | 18.2 | 33.9 | 27.3 | 35.8 |
| 1.0 | 0.065 | 31.9 | 12.5 | 33.7 | 15.1 | 34.9 | 32.2 | 17.4 | 17.0 | 32.7 | 52.4 | 52.4 |
| 1.0 | 0.06 | 30.6 | 24.5 | 32.4 | 11.7 | 33.5 | 32.4 | 10.6 | 15.6 | 31.7 | 59.5 | 59.5 |
| 1.0 | 0.05 | 27.8 | 71.9 | 29.3 | 31.1 | 30.2 | 15.2 | 38.8 | 12.6 | 28.8 | 98.1 | 98.1 |

## ss_n40C_1v60 and ff_n40C_1v95, Magic netlists

`tclsh studies/three_state_release/release.tcl -netlist magic -corner ss_n40C_1v60 -holds 0.5 -fractions {0.1 0.08 0.075 0.07}` (and `-corner ff_n40C_1v95`)

| held level | fraction | ebufn_1 cell_rise | ebufn_1 cell_fall | ebufn_2 cell_rise | ebufn_2 cell_fall | ebufn_8 cell_rise | ebufn_8 cell_fall | einvp_1 cell_rise | einvp_1 cell_fall | einvn_1 cell_rise | einvn_1 cell_fall | worst |
|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|
| 0.5 | 0.1 | 5.5 | 19.7 | 5.7 | 14.3 | 13.7 | 16.9 | 16.0 | 8.4 | 2.3 | 14.5 | 19.7 |
| 0.5 | 0.08 | 3.8 | 78.1 | 3.0 | 8.3 | 10.7 | 3.4 | 7.4 | 14.1 | 4.3 | 5.1 | 78.1 |
| 0.5 | 0.075 | 4.2 | 100.5 | 3.1 | 7.6 | 10.3 | 3.4 | 10.7 | 15.8 | 4.4 | 10.2 | 100.5 |
| 0.5 | 0.07 | 3.9 | 122.5 | 4.2 | 16.0 | 8.0 | 5.5 | 15.4 | 17.6 | 6.0 | 16.8 | 122.5 |

| held level | fraction | ebufn_1 cell_rise | ebufn_1 cell_fall | ebufn_2 cell_rise | ebufn_2 cell_fall | ebufn_8 cell_rise | ebufn_8 cell_fall | einvp_1 cell_rise | einvp_1 cell_fall | einvn_1 cell_rise | einvn_1 cell_fall | worst |
|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|
| 0.5 | 0.1 | 17.4 | 54.1 | 14.9 | 38.6 | 26.2 | 60.4 | 9.1 | 2.8 | 15.2 | 32.7 | 60.4 |
| 0.5 | 0.08 | 13.9 | 66.8 | 11.8 | 16.5 | 23.1 | 35.5 | 10.8 | 6.9 | 11.7 | 15.6 | 66.8 |
| 0.5 | 0.075 | 12.8 | 39.5 | 10.5 | 18.4 | 22.0 | 32.3 | 9.0 | 8.0 | 10.1 | 13.6 | 39.5 |
| 0.5 | 0.07 | 11.0 | 11.1 | 9.1 | 4.4 | 20.5 | 29.2 | 8.0 | 9.4 | 8.5 | 20.5 | 29.2 |

## Eight other cells of the family, tt, Magic netlists

`tclsh studies/three_state_release/release.tcl -netlist magic -cells {ebufn_4 einvn_0 einvn_2 einvn_4 einvn_8 einvp_2 einvp_4 einvp_8} -holds 0.5 -fractions {0.1 0.08 0.075 0.07}`

| held level | fraction | ebufn_4 cell_rise | ebufn_4 cell_fall | einvn_0 cell_rise | einvn_0 cell_fall | einvn_2 cell_rise | einvn_2 cell_fall | einvn_4 cell_rise | einvn_4 cell_fall | einvn_8 cell_rise | einvn_8 cell_fall | einvp_2 cell_rise | einvp_2 cell_fall | einvp_4 cell_rise | einvp_4 cell_fall | einvp_8 cell_rise | einvp_8 cell_fall | worst |
|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|
| 0.5 | 0.1 | 14.0 | 29.6 | 8.1 | 25.5 | 12.4 | 26.3 | 17.5 | 26.0 | 25.7 | 44.4 | 29.4 | 8.0 | 48.7 | 0.9 | 63.1 | 6.4 | 63.1 |
| 0.5 | 0.08 | 9.1 | 15.4 | 4.4 | 8.6 | 7.9 | 11.3 | 13.4 | 9.3 | 22.0 | 20.2 | 13.2 | 16.5 | 25.5 | 7.7 | 46.0 | 2.2 | 46.0 |
| 0.5 | 0.075 | 7.8 | 11.8 | 3.3 | 7.4 | 6.5 | 12.0 | 12.1 | 6.9 | 20.7 | 13.7 | 9.0 | 19.2 | 20.4 | 9.9 | 42.4 | 3.9 | 42.4 |
| 0.5 | 0.07 | 6.4 | 11.0 | 2.2 | 17.2 | 5.0 | 12.3 | 10.6 | 17.6 | 19.3 | 12.4 | 6.5 | 22.1 | 15.6 | 12.5 | 38.5 | 5.7 | 38.5 |

## Why the plain netlist's 0 to Z is early (ebufn_2, tt)

`tclsh studies/three_state_release/plain.tcl -cell ebufn_2 -nodes {a_214_47#}`
(commit 71f437c; the release convention chosen above,
half the supply and 7.5 %). The kit's plain subcircuit gives no drain and
source areas or perimeters (ngspice reads them as 0: no junction
capacitance) and no wiring capacitors. Each row adds one of Magic's to it;
`cnode` is Magic's capacitors on the enable inverter's output a_214_47#
(about 1 fF in all), the gate node of the pull-down stack that 0 to Z turns
off. Median |ours - kit| / kit % (median signed error %):

| netlist | cell_rise | cell_fall |
|---|---:|---:|
| plain | 36.1 (-36.1) | 14.6 (+2.9) |
| plain+geom | 28.9 (-28.9) | 34.4 (+34.4) |
| plain+cnode | 10.7 (-10.7) | 30.7 (-30.7) |
| plain+both | 4.2 (-4.2) | 11.5 (-8.4) |
| magic | 2.7 (-2.7) | 3.0 (-0.5) |

The wiring capacitance on a_214_47# alone takes `cell_rise` from 36.1 % to
10.7 %; with the junction capacitance of Magic's diffusion geometry, to
4.2 %. The plain netlist's early 0 to Z is therefore the capacitance the
kit's plain subcircuit does not carry, not the reading: no reading of the
driver's current can be later than the enable inverter that turns the
stack off. (`cell_fall` moves the other way with each single addition:
the pull-up's node a_320_309# is not given Magic's capacitors here.)
