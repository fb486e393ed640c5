# Unseen points on each grid

Worst |error| of the bilinear lookup against fresh ngspice runs at the midpoints of every interval of each grid and 3 random points per arc (gate 5 % on every value); sizes are index_1 x index_2 of each arc's tables.

Reproduce:

    tclsh scripts/validate.tcl -cells {clkinv_8 nand2_1 xnor2_1 ebufn_2 buf_1} -grid {kit dense auto} -seed 1 -random 3 -netlist spice -midpoints all -faults 1 -diagnose 1

## Per arc type

| arc type | arcs | kit delay | kit transition | dense delay | dense transition | auto delay | auto transition |
|---|---:|---:|---:|---:|---:|---:|---:|
| combinational negative_unate | 5 | 30.86% | 8.33% | 59.14% | 4.57% | 4.80% | 4.69% |
| combinational positive_unate | 4 | 5.29% | 3.03% | 1.60% | 0.81% | 4.17% | 3.03% |
| three_state_disable positive_unate | 1 | 23.40% | - | 12.12% | - | 4.97% | - |
| three_state_enable negative_unate | 1 | 2.75% | 2.13% | 0.77% | 0.73% | 2.75% | 2.13% |

## Per arc

| arc | kit size | kit delay | kit transition | dense size | dense delay | dense transition | auto size | auto delay | auto transition |
|---|---|---:|---:|---|---:|---:|---|---:|---:|
| clkinv_8 A->Y combinational negative_unate | 7x7 | 30.86% | 8.33% | 13x13 | 21.67% | 4.57% | 17x17 | 4.28% | 4.69% |
| nand2_1 A->Y combinational negative_unate | 7x7 | 18.50% | 4.22% | 13x13 | 59.14% | 1.55% | 16x17 | 4.13% | 3.82% |
| nand2_1 B->Y combinational negative_unate | 7x7 | 11.35% | 4.03% | 13x13 | 6.20% | 1.14% | 11x12 | 4.80% | 3.32% |
| xnor2_1 A->Y combinational negative_unate | 7x7 | 5.86% | 2.46% | 13x13 | 1.78% | 0.83% | 8x7 | 3.97% | 2.02% |
| xnor2_1 A->Y combinational positive_unate | 7x7 | 4.12% | 2.19% | 13x13 | 1.15% | 0.60% | 7x7 | 4.12% | 2.19% |
| xnor2_1 B->Y combinational negative_unate | 7x7 | 11.43% | 2.99% | 13x13 | 6.08% | 1.06% | 10x12 | 4.76% | 2.89% |
| xnor2_1 B->Y combinational positive_unate | 7x7 | 4.17% | 2.45% | 13x13 | 1.20% | 0.81% | 7x7 | 4.17% | 2.45% |
| ebufn_2 A->Z combinational positive_unate | 7x7 | 2.87% | 3.03% | 13x13 | 0.82% | 0.57% | 7x7 | 2.87% | 3.03% |
| ebufn_2 TE_B->Z three_state_disable positive_unate | 7x7 | 23.40% | - | 13x13 | 12.12% | - | 9x8 | 4.97% | - |
| ebufn_2 TE_B->Z three_state_enable negative_unate | 7x7 | 2.75% | 2.13% | 13x13 | 0.77% | 0.73% | 7x7 | 2.75% | 2.13% |
| buf_1 A->X combinational positive_unate | 7x7 | 5.29% | 2.90% | 13x13 | 1.60% | 0.79% | 8x7 | 3.39% | 2.63% |
