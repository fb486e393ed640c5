# A clocked design's power: docap's Liberty and the kit's against ngspice

Command: `DOCAP_JOBS=2 tclsh scripts/design_power.tcl -netlist magic -freq 250e6`; commit 2368522.

The design: tests/cases/counter4_hd.v, a 4-bit counter with an active-low reset and an enable
mapped onto dfrtp_1, nand2_1, nand3_1, nand4_1, xnor2_1, xor2_1; magic netlists at tt_025C_1v80.
ngspice runs it as one netlist (every instance on supplies of its own, the clock a square wave
of the kit's driver ramps at 250 MHz, slew 0.05 ns, outputs at 5 fF, the reset released before
the first edge, enable held high), one warm-up period and 16 measured ones; OpenSTA's
report_power reads each Liberty with the clock at that period and every net annotated with
the activity the ngspice run gave it, so that the difference is the Liberty's alone.

| Liberty | design, µW | error | flip-flops, µW | error | flip-flop internal, µW | flip-flop leakage, pW |
|---|---:|---:|---:|---:|---:|---:|
| docap | 89.06 | +2.2 % | 74.42 | +2.2 % | 63.61 | 71.4 |
| kit | 77.76 | -10.8 % | 62.63 | -14.0 % | 51.22 | 41.9 |

ngspice: 87.17 µW for the design, 72.80 µW for the flip-flops.

| instance | cell | ngspice, µW | docap's Liberty | kit's Liberty |
|---|---|---:|---:|---:|
| _07_ | nand2_1 | 2.70 | -0.5 % | -1.7 % |
| _08_ | xor2_1 | 2.93 | +21.6 % | -2.1 % |
| _09_ | nand3_1 | 1.69 | -1.7 % | -0.9 % |
| _10_ | xnor2_1 | 3.51 | -6.9 % | +14.0 % |
| _11_ | nand4_1 | 0.94 | +8.8 % | +1.9 % |
| _12_ | xnor2_1 | 1.74 | -6.3 % | +14.7 % |
| _13_ | xnor2_1 | 0.88 | -7.9 % | +12.8 % |
| _14_ | dfrtp_1 | 26.90 | -2.7 % | -17.1 % |
| _15_ | dfrtp_1 | 18.83 | +7.0 % | -14.4 % |
| _16_ | dfrtp_1 | 14.55 | +4.7 % | -11.6 % |
| _17_ | dfrtp_1 | 12.51 | +2.9 % | -9.2 % |

Net activities from the ngspice run (transitions in the 16 periods / duty):

clk 32/0.50, rst_n 0/1.00, en 0/1.00, q0 16/0.50, q1 8/0.50, q2 4/0.50, q3 2/0.50, _04_ 16/0.50, _00_ 16/0.49, _05_ 8/0.75, _01_ 16/0.49, _06_ 4/0.88, _02_ 8/0.50, _03_ 4/0.50
