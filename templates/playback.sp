{{HEAD}}
* Playback of docap's square-law model (Kurnaz et al. eq. 1) against the
* transistor-level cell in one deck. The related pin is driven by the
* kit's normalized driver waveform (a PWL ramp altered per point); side
* inputs are held at the arc's sensitising vector; the cell output and
* the equivalent circuits read the same input node.
{{INPUTS}}
{{LOAD}}
* Equivalent circuits: per output edge and per coupling between stages,
* one capacitor per stage with the square-law device current as a
* behavioural source (templates/playback_stage.sp).
{{EQUIV}}
.control
set noaskquit
* Each point: alter the ramp, the load and the output-stage capacitors,
* run tran with a bounded maximum step, measure the cell and both
* playbacks at the kit's thresholds; when a crossing lies past tstop, run
* again with tstop x4 (at most {{RETRIES}} times). A measure that still
* fails echoes an empty value and docap raises an error.
{{BODY}}
.endc
.end
