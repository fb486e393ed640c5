* load_pin {{TITLE}}
* The deck of studies/load_pin/run.tcl: one cell, one grid load, either a
* capacitor (i) or real next-stage pins plus a top-up capacitor (ii). The
* kit's tt section of its discrete model set, 25 C, 1.8 V, scale 1e-6, as
* docap's templates/head.sp.
.lib "{{MODEL_LIB}}" {{SECTION}}
.include "{{NETLIST}}"
{{INCLUDES}}
.temp {{TEMP}}
.option scale={{SCALE}}
* supplies
{{SUPPLIES}}
* device under test
{{DUT}}
* stimulus: the related pin a PWL ramp of the kit's normalized driver
* waveform (altered per run), side inputs ideal sources at a sensitising level
{{INPUTS}}
* load on the measured output; other outputs carry a token 1 aF
{{LOAD}}
.control
set noaskquit
* each run: alter the ramp (and the top-up capacitor), run tran, measure
* the 50 % delay (last output crossing) and the 20-80 % transition, the
* charge through VAM (the pins, when there are any) over the whole run,
* and the output's last value; rerun with tstop x3 (at most twice more)
* when the output has not settled to within 0.2 % of its rail.
{{BODY}}
.endc
.end
