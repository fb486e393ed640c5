* docap {{TITLE}}
* A whole timed path as one transistor-level netlist: every instance of
* the design with its real fan-out, side inputs at the levels that
* sensitise the path OpenSTA reported, the launching input driven by the
* kit's normalized driver waveform, the end loaded as in OpenSTA.
.lib "{{MODEL_LIB}}" {{SECTION}}
{{INCLUDES}}
.temp {{TEMP}}
.option scale={{SCALE}}
* supplies
{{SUPPLIES}}
* the design ({{DESIGN}})
{{INSTANCES}}
* inputs: PWL sources altered per path (a ramp on the launching input,
* constant levels on the others)
{{INPUTS}}
* loads: the output port load and the wire capacitance of each net (the
* values of the SPEF that OpenSTA reads)
{{LOADS}}
.control
set noaskquit
* Each path: alter the sources, run tran with a bounded maximum step until
* the end node is past 95 % of its swing, measure every node of the path
* at the kit's thresholds; a crossing past tstop reruns the path with
* tstop x4 (at most {{RETRIES}} times). A measure that still fails echoes
* an empty value and docap raises an error.
{{BODY}}
.endc
.end
