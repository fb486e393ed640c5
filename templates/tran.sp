{{HEAD}}
* Stimulus: the related pin is driven by the kit's normalized driver
* waveform (a PWL ramp altered per point); side inputs are ideal sources
* at the levels of the point's sensitising vector.
{{INPUTS}}
* Loads: the measured output carries the grid load (altered per point);
* other outputs carry a token 1 aF so that every node has a capacitor.
{{LOADS}}
{{OPTIONS}}
.control
set noaskquit
* Each point: alter the ramp and load, run tran with a bounded maximum
* step, measure at the kit's thresholds; when a crossing lies past
* tstop, run again with tstop x4 (at most {{RETRIES}} times). A measure
* that still fails echoes an empty value and docap raises an error.
{{BODY}}
.endc
.end
